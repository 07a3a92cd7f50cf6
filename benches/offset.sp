kulbiquad offset: output current at rest in BP at the 1 MHz, Q = 1 code
.include spice/kulbiquad.spice
.param en1=0 en2=1 en3=0 code1=26 code2=26 fine1=0 fine2=0
VDD vdd 0 {vdd}
.include benches/fixture.inc
.include benches/static.inc
ISIG in cm dc 0

.control
op
let iout_na = i(vout)*1e9
print iout_na
.endc
.end
