kulbiquad ac: BP response at the 1 MHz, Q = 1 code
.include spice/kulbiquad.spice
.param en1=0 en2=1 en3=0 code1=26 code2=26 fine1=0 fine2=0
VDD vdd 0 {vdd}
.include benches/fixture.inc
.include benches/static.inc
ISIG in cm dc 0 ac 1

.control
op
ac dec 50 10k 100meg
let hr = real(i(vout))
let hi = imag(i(vout))
set wr_singlescale
set wr_vecnames
wrdata ac.txt hr hi
.endc
.end
