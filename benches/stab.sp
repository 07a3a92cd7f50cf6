kulbiquad stab: loop gain of every regulating amplifier, BR and BP modes, three CM loads
.include spice/kulbiquad.spice
.param en1=1 en2=0 en3=1 code1=26 code2=26 fine1=0 fine2=0
VDD vdd 0 {vdd}
.include benches/fixture.inc
VPDA pdas 0 0
VCLAMP clamps 0 0
RPDA pdas pda 1k
RCLAMP clamps clamp 1k
ISIG in cm dc 0

XDUT in s_in cm s_cm out iref en1 en2 en3 d10 d11 d12 d13 d14 d15 d16 d20 d21 d22 d23 d24 d25 d26
+ f10 f11 f12 f13 f14 f15 f16 f20 f21 f22 f23 f24 f25 f26
+ pda clamp vcm s_vcm x1 s_x1 x2 s_x2 vdd 0 kulbiquad_core

* CM LOAD
* Capacitance from CM to VSS beside the electrode, stepped by alter below
.param ccm=0
CCM cm 0 {ccm}

* LOOP BREAKS
VT_IN s_in in dc 0 ac 0
VT_X1 s_x1 x1 dc 0 ac 0
VT_X2 s_x2 x2 dc 0 ac 0
VT_VCM s_vcm vcm dc 0 ac 0
VT_CM s_cm cm dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames

* BR MODE, ELECTRODE ONLY
op
foreach loop x1 x2 vcm cm in
  alter vt_$loop ac=1
  ac dec 20 1k 1g
  let t = -v($loop)/v(s_$loop)
  let tr = real(t)
  let ti = imag(t)
  wrdata loop_{$loop}_br.txt tr ti
  alter vt_$loop ac=0
end

* BP MODE, EVERY CM LOAD
* ccta1's conveyor is off in BP, so its loop is measured in BR only. The X loops
* do not see the CM load, so they are measured at the lightest one.
alterparam en1=0
alterparam en2=1
alterparam en3=0
reset
op
alter vt_x2 ac=1
ac dec 20 1k 1g
let t = -v(x2)/v(s_x2)
let tr = real(t)
let ti = imag(t)
wrdata loop_x2_bp.txt tr ti
alter vt_x2 ac=0
foreach load 0 5 20
  alter ccm = $load * 1e-12
  foreach loop vcm cm in
    alter vt_$loop ac=1
    ac dec 20 1k 1g
    let t = -v($loop)/v(s_$loop)
    let tr = real(t)
    let ti = imag(t)
    wrdata loop_{$loop}_bp_{$load}p.txt tr ti
    alter vt_$loop ac=0
  end
end
.endc
.end
