* FILTER CORE WITH OPEN SENSE PINS
.subckt kulbiquad_core IN INS CM CMS OUT IREF EN1 EN2 EN3
+ D1_0 D1_1 D1_2 D1_3 D1_4 D1_5 D1_6 D2_0 D2_1 D2_2 D2_3 D2_4 D2_5 D2_6
+ PDA CLAMP VCM VCMS X1 XS1 X2 XS2 VDD VSS

* BIAS AND TUNING
XBIAS IREF PDA VCM VCMS CM CMS IB1 IB2 IB3 IU1 IU2 VDD VSS bias
XDAC1 D1_0 D1_1 D1_2 D1_3 D1_4 D1_5 D1_6 IU1 IS1 PDA VDD VSS idac
XDAC2 D2_0 D2_1 D2_2 D2_3 D2_4 D2_5 D2_6 IU2 IS2 PDA VDD VSS idac

* SIGNAL PATH
XSPL IN INS EN1 EN2 EN3 PDA CLAMP X2 A X1 VCM IB1 VDD VSS splitter
XCC1 VCM X1 XS1 B A IS1 EN3 PDA CLAMP IB2 VDD VSS ccta1
XCC2 VCM X2 XS2 A B OUT X2 IS2 PDA CLAMP IB3 VDD VSS ccta2

* INTEGRATING CAPACITORS
XC1 A VSS sky130_fd_pr__cap_mim_m3_1 W=70 L=70 ; 9.8 pF, 63 uS gives 1 MHz
XC2 B VSS sky130_fd_pr__cap_mim_m3_1 W=70 L=70 ; matched to C1 for Q = 1 at equal codes

* ESTIMATED WIRE LOADS
CWA A VSS 60f
CWB B VSS 60f
CWX1 X1 VSS 30f
CWX2 X2 VSS 40f
CWIN IN VSS 80f
CWOUT OUT VSS 50f
CWVCM VCM VSS 150f
CWCM CM VSS 50f
CWIS1 IS1 VSS 20f
CWIS2 IS2 VSS 20f
.ends kulbiquad_core

* MACRO, ANALOG PART
.subckt kulbiquad_analog IN CM OUT IREF EN1 EN2 EN3
+ D1_0 D1_1 D1_2 D1_3 D1_4 D1_5 D1_6 D2_0 D2_1 D2_2 D2_3 D2_4 D2_5 D2_6
+ PDA CLAMP VDD VSS
XCORE IN IN CM CM OUT IREF EN1 EN2 EN3
+ D1_0 D1_1 D1_2 D1_3 D1_4 D1_5 D1_6 D2_0 D2_1 D2_2 D2_3 D2_4 D2_5 D2_6
+ PDA CLAMP VCM VCM X1 X1 X2 X2 VDD VSS kulbiquad_core
.ends kulbiquad_analog

* MACRO
* The sequencer is the Yosys mapping of rtl/seq.sv to kit cells, built by make into build/seq.
.include build/seq/seq.spice
.subckt kulbiquad IN CM OUT IREF PD CLK EN1 EN2 EN3
+ D1_0 D1_1 D1_2 D1_3 D1_4 D1_5 D1_6 D2_0 D2_1 D2_2 D2_3 D2_4 D2_5 D2_6
+ READY VDD VSS
XSEQ CLK PD PDA CLAMP READY VDD VSS seq
XANA IN CM OUT IREF EN1 EN2 EN3
+ D1_0 D1_1 D1_2 D1_3 D1_4 D1_5 D1_6 D2_0 D2_1 D2_2 D2_3 D2_4 D2_5 D2_6
+ PDA CLAMP VDD VSS kulbiquad_analog
CWPDA PDA VSS 30f
CWCLAMP CLAMP VSS 30f
.ends kulbiquad
