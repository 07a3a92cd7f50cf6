.subckt core VCM X1 XS1 ZP1 ON1 X2 XS2 ON2 ZP2 ZN2 OUT CA CB IS1 IS2 IB2 IB3 EN3 PDA CLAMP VDD VSS

* CONVEYOR TRANSCONDUCTANCE AMPLIFIERS
XCC1 VCM X1 XS1 ZP1 ON1 IS1 EN3 PDA CLAMP IB2 VDD VSS ccta1
XCC2 VCM X2 XS2 ZP2 ZN2 OUT ON2 IS2 PDA CLAMP IB3 VDD VSS ccta2

* INTEGRATING CAPACITORS
* Each is eight equal units of one common-centroid array, so Q rests on their ratio.
XC1A CA VSS sky130_fd_pr__cap_mim_m3_1 W=24.75 L=24.75 ; 1.23 pF unit, eight make 9.8 pF and 63 uS gives 1 MHz
XC1B CA VSS sky130_fd_pr__cap_mim_m3_1 W=24.75 L=24.75 ; unit of C1
XC1C CA VSS sky130_fd_pr__cap_mim_m3_1 W=24.75 L=24.75 ; unit of C1
XC1D CA VSS sky130_fd_pr__cap_mim_m3_1 W=24.75 L=24.75 ; unit of C1
XC1E CA VSS sky130_fd_pr__cap_mim_m3_1 W=24.75 L=24.75 ; unit of C1
XC1F CA VSS sky130_fd_pr__cap_mim_m3_1 W=24.75 L=24.75 ; unit of C1
XC1G CA VSS sky130_fd_pr__cap_mim_m3_1 W=24.75 L=24.75 ; unit of C1
XC1H CA VSS sky130_fd_pr__cap_mim_m3_1 W=24.75 L=24.75 ; unit of C1
XC2A CB VSS sky130_fd_pr__cap_mim_m3_1 W=24.75 L=24.75 ; unit of C2, equal to C1 for Q = 1 at equal codes
XC2B CB VSS sky130_fd_pr__cap_mim_m3_1 W=24.75 L=24.75 ; unit of C2
XC2C CB VSS sky130_fd_pr__cap_mim_m3_1 W=24.75 L=24.75 ; unit of C2
XC2D CB VSS sky130_fd_pr__cap_mim_m3_1 W=24.75 L=24.75 ; unit of C2
XC2E CB VSS sky130_fd_pr__cap_mim_m3_1 W=24.75 L=24.75 ; unit of C2
XC2F CB VSS sky130_fd_pr__cap_mim_m3_1 W=24.75 L=24.75 ; unit of C2
XC2G CB VSS sky130_fd_pr__cap_mim_m3_1 W=24.75 L=24.75 ; unit of C2
XC2H CB VSS sky130_fd_pr__cap_mim_m3_1 W=24.75 L=24.75 ; unit of C2

.ends core
