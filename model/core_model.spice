* Model of the drawn core, pin for pin. The .model cards ccta1_model and
* ccta2_model and the extra node admittances come from the characterisation
* (model_params.spice in the bench's run folder).

.subckt core_model VCM X1 XS1 ZP1 ON1 X2 XS2 ON2 ZP2 ZN2 OUT CA CB IS1 IS2 IB2 IB3 EN3 PDA CLAMP VDD VSS

* CONVEYOR TRANSCONDUCTANCE AMPLIFIERS
* ccta1 has one Z copy, so its two inverted copies are parked on VCM with zero gain.
N1 VCM X1 ZP1 VCM VCM ON1 IS1 EN3 VDD VSS ccta1_model
N2 VCM X2 ZP2 ZN2 OUT ON2 IS2 VDD VDD VSS ccta2_model

* INTEGRATING CAPACITORS
XC1A CA VSS sky130_fd_pr__cap_mim_m3_1 W=24.75 L=24.75 ; C1 unit 1 of 8, the drawn core's units, 9.8 pF in all
XC1B CA VSS sky130_fd_pr__cap_mim_m3_1 W=24.75 L=24.75 ; unit 2 of 8
XC1C CA VSS sky130_fd_pr__cap_mim_m3_1 W=24.75 L=24.75 ; unit 3 of 8
XC1D CA VSS sky130_fd_pr__cap_mim_m3_1 W=24.75 L=24.75 ; unit 4 of 8
XC1E CA VSS sky130_fd_pr__cap_mim_m3_1 W=24.75 L=24.75 ; unit 5 of 8
XC1F CA VSS sky130_fd_pr__cap_mim_m3_1 W=24.75 L=24.75 ; unit 6 of 8
XC1G CA VSS sky130_fd_pr__cap_mim_m3_1 W=24.75 L=24.75 ; unit 7 of 8
XC1H CA VSS sky130_fd_pr__cap_mim_m3_1 W=24.75 L=24.75 ; unit 8 of 8
XC2A CB VSS sky130_fd_pr__cap_mim_m3_1 W=24.75 L=24.75 ; C2 unit 1 of 8, equal to C1 for Q = 1 at equal codes
XC2B CB VSS sky130_fd_pr__cap_mim_m3_1 W=24.75 L=24.75 ; unit 2 of 8
XC2C CB VSS sky130_fd_pr__cap_mim_m3_1 W=24.75 L=24.75 ; unit 3 of 8
XC2D CB VSS sky130_fd_pr__cap_mim_m3_1 W=24.75 L=24.75 ; unit 4 of 8
XC2E CB VSS sky130_fd_pr__cap_mim_m3_1 W=24.75 L=24.75 ; unit 5 of 8
XC2F CB VSS sky130_fd_pr__cap_mim_m3_1 W=24.75 L=24.75 ; unit 6 of 8
XC2G CB VSS sky130_fd_pr__cap_mim_m3_1 W=24.75 L=24.75 ; unit 7 of 8
XC2H CB VSS sky130_fd_pr__cap_mim_m3_1 W=24.75 L=24.75 ; unit 8 of 8

* EXTRA NODE ADMITTANCES
* Wiring, clamps and couplings of A and B that no CCTA pin carries. They are
* the admittances of A and B at f0 on the extracted core, with every terminal
* held and the loops open, less the cards' pin admittances and the capacitor.
CXA CA VSS {cxa}
GXA CA VCM CA VCM {gxa}
CXB CB VSS {cxb}
GXB CB VCM CB VCM {gxb}
CXBA CB CA {cxba}

* PINS WITH NO MODEL
* The bias inputs see a diode-like load and the sense and control pins a leak,
* so every pin of the drawn core has a DC path.
RIB2 IB2 VSS 150k ; DC path for the bias current, which the model takes in its cards
RIB3 IB3 VSS 150k ; as RIB2
RXS1 XS1 VSS 1G ; leak only, no load on the sense pin
RXS2 XS2 VSS 1G ; as RXS1
RPDA PDA VSS 1G ; leak only, the model has no power-down
RCLAMP CLAMP VSS 1G ; leak only, the model has no clamp

.ends core_model
