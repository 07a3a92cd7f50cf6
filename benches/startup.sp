kulbiquad startup: bias currents after a supply ramp with PD high and after PD falls, BR mode
.include spice/kulbiquad.spice
.param en1=1 en2=0 en3=1 code1=26 code2=26 fine1=0 fine2=0
.include benches/fixture.inc
.include benches/clocked.inc
ISIG in cm dc 0

* BR mode sets EN3, so the conveyor of ccta1 and the I1 and I3 copies start up as well.
* VDD ramps in 2 us with PD held high through it, then PD falls at 3 us.
VDD vdd 0 pwl(0 0 2u {vdd})
VPD pds 0 pwl(0 0 2u {vdd} 3u {vdd} 3.001u 0)

* Currents read through 0 V sources drift with trapezoidal integration.
.option method=gear

XDUT in cm out iref pd clk en1 en2 en3 d10 d11 d12 d13 d14 d15 d16 d20 d21 d22 d23 d24 d25 d26
+ f10 f11 f12 f13 f14 f15 f16 f20 f21 f22 f23 f24 f25 f26
+ ready vdd 0 kulbiquad

.control
set wr_singlescale
set wr_vecnames
save @m.xdut.xana.xcore.xspl.xmr0.msky130_fd_pr__nfet_01v8[id]
save @m.xdut.xana.xcore.xdac1.xrl0.msky130_fd_pr__nfet_01v8[id]
save @m.xdut.xana.xcore.xdac2.xrl0.msky130_fd_pr__nfet_01v8[id]
save i(v.xdut.xana.xcore.vpib2) i(v.xdut.xana.xcore.vpib3)
save i(v.xdut.xana.xcore.vpis1) i(v.xdut.xana.xcore.vpis2) i(v.xdut.xana.xcore.vpvdd)
save v(vdd) v(pd)
tran 20n 10u 0 20n
let ib_splitter = @m.xdut.xana.xcore.xspl.xmr0.msky130_fd_pr__nfet_01v8[id]
let iu_idac1 = @m.xdut.xana.xcore.xdac1.xrl0.msky130_fd_pr__nfet_01v8[id]
let iu_idac2 = @m.xdut.xana.xcore.xdac2.xrl0.msky130_fd_pr__nfet_01v8[id]

* The core is read at its pins, because extraction renumbers the devices inside it.
let ib_ccta1 = i(v.xdut.xana.xcore.vpib2)
let ib_ccta2 = i(v.xdut.xana.xcore.vpib3)
let tail_ccta1 = i(v.xdut.xana.xcore.vpis1)
let tail_ccta2 = i(v.xdut.xana.xcore.vpis2)
let idd_core = i(v.xdut.xana.xcore.vpvdd)
wrdata startup.txt ib_splitter ib_ccta1 ib_ccta2 iu_idac1 iu_idac2 tail_ccta1 tail_ccta2 idd_core
.endc
.end
