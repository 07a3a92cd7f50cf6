* Wiring of the filter: the drawn core, splitter, bias and DACs, and the analog
* part of the macro. The leaves are included by spice/kulbiquad.spice, or by a
* deck that brings its own core.

* FILTER CORE WITH OPEN SENSE PINS
.subckt kulbiquad_core IN INS CM CMS OUT IREF EN1 EN2 EN3
+ D1_0 D1_1 D1_2 D1_3 D1_4 D1_5 D1_6 D2_0 D2_1 D2_2 D2_3 D2_4 D2_5 D2_6
+ F1_0 F1_1 F1_2 F1_3 F1_4 F1_5 F1_6 F2_0 F2_1 F2_2 F2_3 F2_4 F2_5 F2_6
+ PDA CLAMP VCM VCMS X1 XS1 X2 XS2 VDD VSS

* BIAS AND TUNING
XBIAS IREF PDA VCM VCMS CM CMS IB1 IB2 IB3 IU1 IU2 VDD VSS bias
XDAC1 D1_0 D1_1 D1_2 D1_3 D1_4 D1_5 D1_6
+ F1_0 F1_1 F1_2 F1_3 F1_4 F1_5 F1_6 IU1 IS1 PDA VDD VSS idac
XDAC2 D2_0 D2_1 D2_2 D2_3 D2_4 D2_5 D2_6
+ F2_0 F2_1 F2_2 F2_3 F2_4 F2_5 F2_6 IU2 IS2 PDA VDD VSS idac

* SIGNAL PATH
XSPL IN INS EN1 EN2 EN3 PDA CLAMP X2 A X1 VCM IB1 VDD VSS splitter

* DRAWN CORE
* Each conveyor terminal is a pin of its own, so the loops close here.
XCORE VCM X1 XS1 B A X2 XS2 X2 A B OUT A B IS1C IS2C IB2C IB3C EN3 PDA CLAMP VDDC VSS core

* CORE CURRENT PROBES
* Extraction renumbers the devices inside the core, so the start-up bench reads
* its bias, tail and supply currents through these 0 V sources.
VPIS1 IS1C IS1 0
VPIS2 IS2C IS2 0
VPIB2 IB2 IB2C 0
VPIB3 IB3 IB3C 0
VPVDD VDD VDDC 0

* ESTIMATED WIRE LOADS
* A, B, X1 and X2 are joined here, between the core's pins and the splitter, so
* their wires are estimated here too. The wires inside the core are in its extraction.
CWA A VSS 20f
CWB B VSS 25f
CWAB A B 8f
CWX1 X1 VSS 20f
CWX2 X2 VSS 20f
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
+ F1_0 F1_1 F1_2 F1_3 F1_4 F1_5 F1_6 F2_0 F2_1 F2_2 F2_3 F2_4 F2_5 F2_6
+ PDA CLAMP VDD VSS
XCORE IN IN CM CM OUT IREF EN1 EN2 EN3
+ D1_0 D1_1 D1_2 D1_3 D1_4 D1_5 D1_6 D2_0 D2_1 D2_2 D2_3 D2_4 D2_5 D2_6
+ F1_0 F1_1 F1_2 F1_3 F1_4 F1_5 F1_6 F2_0 F2_1 F2_2 F2_3 F2_4 F2_5 F2_6
+ PDA CLAMP VCM VCM X1 X1 X2 X2 VDD VSS kulbiquad_core
.ends kulbiquad_analog
