* LEAF BLOCKS
* Every leaf is included here, because a configuration that draws the core supplies only that cell.
.include spice/splitter.spice
.include spice/ccta1.spice
.include spice/ccta2.spice
.include spice/core.spice
.include spice/idac.spice
.include spice/bias.spice

* FILTER AND ANALOG PART
* Kept apart from the leaves, so that a deck with its own core (the model bench) can include it.
.include spice/filter.spice

* MACRO
* The sequencer is the Yosys mapping of rtl/seq.sv to kit cells, built by make into build/seq.
.include build/seq/seq.spice
.subckt kulbiquad IN CM OUT IREF PD CLK EN1 EN2 EN3
+ D1_0 D1_1 D1_2 D1_3 D1_4 D1_5 D1_6 D2_0 D2_1 D2_2 D2_3 D2_4 D2_5 D2_6
+ F1_0 F1_1 F1_2 F1_3 F1_4 F1_5 F1_6 F2_0 F2_1 F2_2 F2_3 F2_4 F2_5 F2_6
+ READY VDD VSS
XSEQ CLK PD PDA CLAMP READY VDD VSS seq
XANA IN CM OUT IREF EN1 EN2 EN3
+ D1_0 D1_1 D1_2 D1_3 D1_4 D1_5 D1_6 D2_0 D2_1 D2_2 D2_3 D2_4 D2_5 D2_6
+ F1_0 F1_1 F1_2 F1_3 F1_4 F1_5 F1_6 F2_0 F2_1 F2_2 F2_3 F2_4 F2_5 F2_6
+ PDA CLAMP VDD VSS kulbiquad_analog
CWPDA PDA VSS 30f
CWCLAMP CLAMP VSS 30f
.ends kulbiquad
