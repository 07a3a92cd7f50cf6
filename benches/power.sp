kulbiquad power: supply power in BP at the 1 MHz, Q = 1 code, after wake-up
.include spice/kulbiquad.spice
.param en1=0 en2=1 en3=0 code1=27 code2=27
.include benches/fixture.inc
.include benches/clocked.inc
VPD pds 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
ISIG in cm dc 0

XDUT in cm out iref pd clk en1 en2 en3 d10 d11 d12 d13 d14 d15 d16 d20 d21 d22 d23 d24 d25 d26
+ ready vdd 0 kulbiquad

.control
tran 1n 16u 0 1n
let ready_frac = v(ready)/v(vdd)
meas tran tready when ready_frac=0.5 rise=1
meas tran idd avg i(vdd) from=14u to=16u
meas tran vsupply avg v(vdd) from=14u to=16u

* tready enters the figure so that a run in which READY never rises is void
let p_uw = -idd*vsupply*1e6 + 0*tready
print p_uw
.endc
.end
