.subckt bias IREF PDA VCM VCMS CM CMS IB1 IB2 IB3 IU1 IU2 VDD VSS

* POWER SWITCH
* Every branch of the block runs from VDDI, so this one standard-VT header is the off device
* in each supply path when PDA is high. The lvt devices below leak far more at ff_hot.
XHDR VDDI PDA VDD VDD sky130_fd_pr__pfet_01v8 W=60 L=0.5 ad=17.4 as=17.4 pd=120.6 ps=120.6 ; 0.4 kOhm on, 20 mV drop at full load
XINVN PDAB PDA VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; PDA inverter
XINVP PDAB PDA VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; PDA inverter, L = 0.5 for low leakage

* POWER-DOWN CLAMPS
XUP VP PDAB VDDI VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; holds the mirror gates at VDDI
XUC VPC PDAB VDDI VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; holds the cascode gates at VDDI
XUQ VQ PDAB VDDI VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; holds the class-AB source gates at VDDI
XUG GP PDAB VDDI VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; holds the CM pull-up gate at VDDI
XDG GN PDA VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; holds the CM pull-down gate at VSS

* REFERENCE INPUT
XNR0 IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; diode half, 2.5 uA per 4/8 unit
XNR1 IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; diode half, 2.5 uA per 4/8 unit
XNPASS VN PDAB IREF VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; connects the sink gates, no DC current
XNOFF VN PDA VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; sink gates to VSS in power-down

* NMOS SINKS
XNS0 VP VN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; unit, 2.5 uA into the PMOS reference
XNS1 VPC VN VSS VSS sky130_fd_pr__nfet_01v8 W=1.6 L=8 ad=0.464 as=0.464 pd=3.78 ps=3.78 ; 1 uA for the cascode bias stack
XNS2 VBT VN VSS VSS sky130_fd_pr__nfet_01v8 W=9.6 L=8 ad=2.784 as=2.784 pd=19.78 ps=19.78 ; 6 uA VCM amplifier tail, sets gm of the first stage
XNS3 AT VN VSS VSS sky130_fd_pr__nfet_01v8 W=8.8 L=8 ad=2.552 as=2.552 pd=18.18 ps=18.18 ; 5.5 uA CM driver input tail, fast class-AB gate nodes
XNS4 GN VN VSS VSS sky130_fd_pr__nfet_01v8 W=1.6 L=8 ad=0.464 as=0.464 pd=3.78 ps=3.78 ; 1 uA class-AB bottom source
XNS5 VBP2 VN VSS VSS sky130_fd_pr__nfet_01v8 W=0.8 L=8 ad=0.232 as=0.232 pd=2.18 ps=2.18 ; 0.5 uA PMOS class-AB bias stack
XNS8 GR VN VSS VSS sky130_fd_pr__nfet_01v8 W=1.6 L=8 ad=0.464 as=0.464 pd=3.78 ps=3.78 ; 1 uA CM driver gate-line replica

* PMOS REFERENCE AND CASCODE BIAS
XPR PR VP VDDI VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; unit, 2.5 uA at gm/ID near 9 for copy match
XPRC VP VPC PR VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; wide cascode, low Vdsat
* VDDI steps up within a few ns when the header closes. This capacitor lifts VP with it, so
* the mirrors restart from off instead of passing a current spike to every output.
XCVP VP VDDI sky130_fd_pr__cap_mim_m3_1 W=22 L=22 ; 1 pF, twice the VP gate load
XPK1 VPC VPC VDDI VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=6 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; weak diode, copy drains sit 0.3 V below VDDI

* OUTPUT COPIES
XPO0A PO0 VP VDDI VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; unit, two per 5 uA output
XPO0B PO0 VP VDDI VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; unit, two per 5 uA output
XPO0C IB1 VPC PO0 VDD sky130_fd_pr__pfet_01v8_lvt W=16 L=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; cascode, holds the copy drain off the load voltage
XPO1A PO1 VP VDDI VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; unit, two per 5 uA output
XPO1B PO1 VP VDDI VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; unit, two per 5 uA output
XPO1C IB2 VPC PO1 VDD sky130_fd_pr__pfet_01v8_lvt W=16 L=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; cascode, holds the copy drain off the load voltage
XPO2A PO2 VP VDDI VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; unit, two per 5 uA output
XPO2B PO2 VP VDDI VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; unit, two per 5 uA output
XPO2C IB3 VPC PO2 VDD sky130_fd_pr__pfet_01v8_lvt W=16 L=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; cascode, holds the copy drain off the load voltage
XPO3A PO3 VP VDDI VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; unit, two per 5 uA output
XPO3B PO3 VP VDDI VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; unit, two per 5 uA output
XPO3C IU1 VPC PO3 VDD sky130_fd_pr__pfet_01v8_lvt W=16 L=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; cascode, holds the copy drain off the load voltage
XPO4A PO4 VP VDDI VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; unit, two per 5 uA output
XPO4B PO4 VP VDDI VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; unit, two per 5 uA output
XPO4C IU2 VPC PO4 VDD sky130_fd_pr__pfet_01v8_lvt W=16 L=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; cascode, holds the copy drain off the load voltage

* VCM REFERENCE
XPV PV VP VDDI VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; unit, 2.5 uA
XPVC VR VPC PV VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; cascode unit
* A long lvt diode run just above its zero-TC density gives about 0.95 V that follows the
* lvt threshold across process, so the OTA tail keeps its headroom at ss_cold.
XVR VR VR VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=11 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; W/L = 0.09 puts 2.5 uA near 0.95 V

* VCM AMPLIFIER
* Two stages, loaded by a series RC at VCM instead of a Miller capacitor. The 10 pF holds the
* dominant pole at VCM and its resistor gives the zero, so the loop gain stays high and the output
* impedance low through 3 MHz. The sense input sits on the diode side because the output stage inverts.
XV1 VBD VCMS VBT VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; input pair, sense side
XV2 V1 VR VBT VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; input pair, reference side
XV3 VBD VBD VDDI VDD sky130_fd_pr__pfet_01v8 W=6 L=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; mirror load at the XV6 density, so V1 rests at VBD
XV4 V1 VBD VDDI VDD sky130_fd_pr__pfet_01v8 W=6 L=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; mirror load at the XV6 density, so V1 rests at VBD
* Standard VT for the mirror and the output on purpose. An lvt output would sit at 0.25 V VSG at
* ff_hot and push XV4 out of saturation. With all three at one density VCM lands on VR within 1 mV.
XV6 VCM V1 VDDI VDD sky130_fd_pr__pfet_01v8 W=20 L=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; output, 10 uA
XNS7 VCM VN VSS VSS sky130_fd_pr__nfet_01v8 W=16 L=8 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; 10 uA output sink
XRSN VCM VSN VSS sky130_fd_pr__res_high_po_0p69 L=1 ; 1 kOhm, zero near 10 MHz, loop crossover 20 to 40 MHz
XCSN VSN VSS sky130_fd_pr__cap_mim_m3_1 W=89 L=89 ; 16 pF, dominant pole at VCM
XV5 VCM PDA VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; pulls VCM low in power-down

* CM DRIVER INPUT STAGE
* The reference is VR, not VCM. Through the Cgd of XA2 the high-gain node GP fed back onto VCM,
* which gave the opened VCM loop right-half-plane poles at ss_cold.
XA1 AD CMS AT VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; input pair, sense side
XA2 GP VR AT VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; input pair, reference side
XA3 AD AD VDDI VDD sky130_fd_pr__pfet_01v8_lvt W=12.8 L=1 ad=3.712 as=3.712 pd=26.18 ps=26.18 ; mirror load, L = 1 for first-stage gain
XA4 GP AD VDDI VDD sky130_fd_pr__pfet_01v8_lvt W=12.8 L=1 ad=3.712 as=3.712 pd=26.18 ps=26.18 ; mirror load, L = 1 for first-stage gain

* CM DRIVER CLASS-AB CONTROL
XNS6 VQ VN VSS VSS sky130_fd_pr__nfet_01v8 W=1.6 L=8 ad=0.464 as=0.464 pd=3.78 ps=3.78 ; copy of XNS4, so the top and bottom sources match
XPQ VQ VQ VDDI VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; weak inversion, its drain sits near the XT drain
XT GP VQ VDDI VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 1 uA top source, saturated at the small XOP VSG
XF1 GP VBN2 GN VSS sky130_fd_pr__nfet_01v8_lvt W=1.5 L=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; floating source, 1.5x the stack density
XF2 GN VBP2 GP VDD sky130_fd_pr__pfet_01v8_lvt W=3 L=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; floating source, 1.5x the stack density
XSP VBN2 VQ VDDI VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 0.5 uA NMOS stack source
XS1 VBN2 VBN2 NB1 VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; replica of XF1
XS2 NB1 NB1 VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1.75 L=0.7 ad=0.5075 as=0.5075 pd=4.08 ps=4.08 ; replica of XON, sets 6 uA idle
XS3 VBP2 VBP2 NP1 VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; replica of XF2
XS4 NP1 NP1 VDDI VDD sky130_fd_pr__pfet_01v8_lvt W=1.4 L=0.7 ad=0.406 as=0.406 pd=3.38 ps=3.38 ; replica of XOP

* CM DRIVER OUTPUT
* The capacitor sits on CM with no series resistor, so CM is the dominant pole for any load from
* 0 to 20 pF. A load capacitor only lowers the crossover, and CM stays resistive through 1 MHz.
XOP CM GP VDDI VDD sky130_fd_pr__pfet_01v8_lvt W=14 L=0.7 ad=4.06 as=4.06 pd=28.58 ps=28.58 ; 6 uA idle, narrow for a small GP capacitance
XON CM GN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=7 L=0.7 ad=2.03 as=2.03 pd=14.58 ps=14.58 ; 6 uA idle, narrow for a small GN capacitance
XCSC CM VSS sky130_fd_pr__cap_mim_m3_1 W=70 L=70 ; 10 pF, least CM capacitance
* GP is loaded by a resistor to a diode replica of XOP at its idle density. This flattens the
* first stage to a gain near 11 and keeps its pole near 10 MHz. The replica sits at the idle GP
* voltage, so the resistor carries almost no DC and adds about 2 mV of offset.
XRGP GP GR VSS sky130_fd_pr__res_high_po_0p35 L=110 ; 111 kOhm, with the replica's 1/gm sets the first-stage gain
XPGR GR GR VDDI VDD sky130_fd_pr__pfet_01v8_lvt W=2.5 L=0.7 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; replica of XOP, 1 uA at its density
XCMD CM PDA VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; pulls CM low in power-down

.ends bias
