kulbiquad ac_br: BR response at the 1 MHz, Q = 1 code
.include spice/kulbiquad.spice
.param en1=1 en2=0 en3=1 code1=26 code2=26 fine1=0 fine2=0
VDD vdd 0 {vdd}
.include benches/fixture.inc
.include benches/static.inc
ISIG in cm dc 0 ac 1

.control
op
ac dec 200 10k 100meg
let h = i(vout)
let gain = mag(h)
meas ac br_low_db find vdb(h) at=100k
meas ac br_high_db find vdb(h) at=3meg
let floor = vecmin(gain)
let br_notch_db = br_low_db - 20*log10(floor)
print br_low_db br_high_db br_notch_db
.endc
.end
