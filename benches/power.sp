kulbiquad power: supply power in BP at the 1 MHz, Q = 1 code, after wake-up
.include spice/kulbiquad.spice
.param en1=0 en2=1 en3=0 code1=26 code2=26 fine1=0 fine2=0
VDD vdd 0 {vdd}
.include benches/fixture.inc
.include benches/clocked.inc
VPD pds 0 pwl(0 {vdd} 0.2u {vdd} 0.201u 0)
ISIG in cm dc 0

XDUT in cm out iref pd clk en1 en2 en3 d10 d11 d12 d13 d14 d15 d16 d20 d21 d22 d23 d24 d25 d26
+ f10 f11 f12 f13 f14 f15 f16 f20 f21 f22 f23 f24 f25 f26
+ ready vdd 0 kulbiquad

.control
tran 2n 5.5u 0 2n
let clamp_frac = v(xdut.clamp)/v(vdd)
meas tran tclamp when clamp_frac=0.5 fall=1
meas tran idd avg i(vdd) from=4.9u to=5.5u
meas tran vsupply avg v(vdd) from=4.9u to=5.5u

* The window starts 0.8 us after CLAMP's release at 4.1 us, more than two envelope
* time constants of the filter. The counter still runs there, so its clocked current
* is counted too. tclamp enters the figure so that a run in which
* CLAMP never falls is void.
let p_uw = -idd*vsupply*1e6 + 0*tclamp
print p_uw
.endc
.end
