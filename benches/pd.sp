kulbiquad pd: supply current in power-down with CLK running
.include spice/kulbiquad.spice
.param en1=0 en2=1 en3=0 code1=26 code2=26 fine1=0 fine2=0
VDD vdd 0 {vdd}
.include benches/fixture.inc
.include benches/clocked.inc
VPD pds 0 {vdd}
ISIG in cm dc 0

XDUT in cm out iref pd clk en1 en2 en3 d10 d11 d12 d13 d14 d15 d16 d20 d21 d22 d23 d24 d25 d26
+ f10 f11 f12 f13 f14 f15 f16 f20 f21 f22 f23 f24 f25 f26
+ ready vdd 0 kulbiquad

.control
tran 1n 6u 0 1n
meas tran idd avg i(vdd) from=2u to=6u
let idd_na = -idd*1e9
print idd_na
.endc
.end
