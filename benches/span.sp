kulbiquad span: f0 at the lowest and highest Q = 1 code pairs
.include spice/kulbiquad.spice
.param en1=0 en2=1 en3=0 code1=1 code2=1 fine1=0 fine2=0
VDD vdd 0 {vdd}
.include benches/fixture.inc
.include benches/static.inc
ISIG in cm dc 0 ac 1

.control
set wr_singlescale
set wr_vecnames
op
ac dec 50 10k 100meg
let hr = real(i(vout))
let hi = imag(i(vout))
wrdata span_lo.txt hr hi

alterparam code1=127
alterparam code2=127
reset
op
ac dec 50 10k 100meg
let hr = real(i(vout))
let hi = imag(i(vout))
wrdata span_hi.txt hr hi
.endc
.end
