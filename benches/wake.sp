kulbiquad wake: PD release to READY, with the sequencer RTL in the loop
.include spice/kulbiquad.spice
.include benches/seq_cosim.inc
.param en1=0 en2=1 en3=0 code1=26 code2=26 fine1=0 fine2=0 fsig=1meg
VDD vdd 0 {vdd}
.include benches/fixture.inc
.include benches/clocked.inc
VPD pds 0 pwl(0 {vdd} 2u {vdd} 2.001u 0)
ISIG in cm dc 0 sin(0 1u {fsig})

XSEQ clk pd pda clamp ready vdd 0 seq_rtl
XDUT in cm out iref en1 en2 en3 d10 d11 d12 d13 d14 d15 d16 d20 d21 d22 d23 d24 d25 d26
+ f10 f11 f12 f13 f14 f15 f16 f20 f21 f22 f23 f24 f25 f26
+ pda clamp vdd 0 kulbiquad_analog

* Nodes A and B start at VSS, as after a long power-down.
.ic v(xdut.xcore.a)=0 v(xdut.xcore.b)=0

.control
set wr_singlescale
set wr_vecnames
tran 5n 24u 0 5n
let pd = v(pd)
let ready = v(ready)
let iout = i(vout)
wrdata wake.txt pd ready iout
.endc
.end
