kulbiquad idac: DAC current at the top code with the OTA tail at 0.15 V
VDD vdd 0 {vdd}
VBENCH vb 0 {vdd}
IREF vb iref 5u
VPDA pda 0 0

XBIAS iref pda vcm vcm cm cm ib1 ib2 ib3 iu1b iu2 vdd 0 bias
VIU iu1b iu1 0
XDAC1 d10 d11 d12 d13 d14 d15 d16 fine fine fine fine fine fine fine iu1 is1 pda vdd 0 idac
XDAC2 d20 d21 d22 d23 d24 d25 d26 fine fine fine fine fine fine fine iu2 is2 pda vdd 0 idac

* UNUSED BIAS OUTPUTS INTO DIODE LOADS
XL1 ib1 ib1 0 0 sky130_fd_pr__nfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XL2 ib2 ib2 0 0 sky130_fd_pr__nfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XL3 ib3 ib3 0 0 sky130_fd_pr__nfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
RCM cm 0 1meg

* CODE PINS
VD10 d10 0 {vdd}
VD11 d11 0 {vdd}
VD12 d12 0 {vdd}
VD13 d13 0 {vdd}
VD14 d14 0 {vdd}
VD15 d15 0 {vdd}
VD16 d16 0 {vdd}
VD20 d20 0 {vdd}
VD21 d21 0 0
VD22 d22 0 0
VD23 d23 0 0
VD24 d24 0 0
VD25 d25 0 0
VD26 d26 0 0
VFINE fine 0 0

* OTA TAILS HELD AT THEIR LOWEST VOLTAGE
VIS1 is1 0 0.15
VIS2 is2 0 0.15

.control
op
* one unit is a seventh of the reference current that idac1 receives
let unit = i(viu)/7
let top = -i(vis1)
let idac_err_pct = 100*(top/(127*unit) - 1)
print idac_err_pct
.endc
.end
