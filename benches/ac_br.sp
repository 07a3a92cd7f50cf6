kulbiquad ac_br: BR response at the 1 MHz, Q = 1 code
.include spice/kulbiquad.spice
.param en1=1 en2=0 en3=1 code1=26 code2=26 fine1=0 fine2=0
VDD vdd 0 {vdd}
.include benches/fixture.inc
.include benches/static.inc
ISIG in cm dc 0 ac 1

.control
op
* Passband points on a coarse sweep: a tenth of f0 and three times f0.
ac dec 200 10k 100meg
let h = i(vout)
meas ac low_db find vdb(h) at=100k
meas ac high_db find vdb(h) at=3meg
* The null lies near f0; the coarse sweep only places it between the two
* passband points. Above three times f0 the gain falls with frequency, so
* the least gain of the whole sweep is its end, not the notch.
meas ac f_rough min_at vdb(h) from=100k to=3meg
set br_low = "$&low_db"
set br_high = "$&high_db"
let f_lo = f_rough/2
let f_hi = f_rough*2
set f_lo = "$&f_lo"
set f_hi = "$&f_hi"
* Fine sweep over half to twice the null's place (about f0/2 to 2 f0):
* 4000 points a decade, 0.06 % steps, resolve a null of 60 dB.
ac dec 4000 $f_lo $f_hi
let h = i(vout)
meas ac br_null_db min vdb(h)
meas ac br_null_hz min_at vdb(h)
let br_low_db = $br_low
let br_high_db = $br_high
let br_null_khz = br_null_hz/1000
let br_notch_db = br_low_db - br_null_db
print br_low_db br_high_db br_null_khz br_notch_db
.endc
.end
