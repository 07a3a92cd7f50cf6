kulbiquad ac_lp: LP response at the 1 MHz, Q = 1 code
.include spice/kulbiquad.spice
.param en1=0 en2=0 en3=1 code1=26 code2=26 fine1=0 fine2=0
VDD vdd 0 {vdd}
.include benches/fixture.inc
.include benches/static.inc
ISIG in cm dc 0 ac 1

.control
op
ac dec 50 10k 100meg
let h = i(vout)
meas ac lp_gain_db find vdb(h) at=100k
meas ac lp_phase find vp(h) at=100k
let lp_phase_deg = abs(lp_phase)*180/pi
print lp_gain_db lp_phase_deg
.endc
.end
