kulbiquad fine_step: f0 step at the fine carry from 63 to 64 on coarse code 1, Q = 1
.include spice/kulbiquad.spice
.param en1=0 en2=1 en3=0 code1=1 code2=1 fine1=63 fine2=63
VDD vdd 0 {vdd}
.include benches/fixture.inc
.include benches/static.inc
ISIG in cm dc 0 ac 1

* Coarse code 1 with fine code 64 is two units, the code pair nearest 250 kHz. Every fine
* step is one LSB by design, but from 63 to 64 all seven fine bits change at once, so
* this step carries the weight errors of every bit and is the one that can be widest.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
ac dec 200 50k 2.5meg
let hr = real(i(vout))
let hi = imag(i(vout))
wrdata fine_63.txt hr hi

alterparam fine1=64
alterparam fine2=64
reset
op
ac dec 200 50k 2.5meg
let hr = real(i(vout))
let hi = imag(i(vout))
wrdata fine_64.txt hr hi
.endc
.end
