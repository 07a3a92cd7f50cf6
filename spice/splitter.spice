.subckt splitter IN INS EN1 EN2 EN3 PDA CLAMP I1 I2 I3 VCM IB VDD VSS

* POWER SWITCH
* Every analog PMOS runs from VDDI, so this standard-VT header is the off device in each supply
* path when PDA is high. The lvt PMOS alone would leak tens of nA at ff_hot.
XHDR VDDI PDA VDD VDD sky130_fd_pr__pfet_01v8 W=40 L=0.5 ad=11.6 as=11.6 pd=80.6 ps=80.6 ; 10 mV drop at 35 uA

* CONTROL PHASES
XIP1 PDB PDA VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; logic inverter
XIN1 PDB PDA VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; logic inverter
XAP1 ACT1 CLAMP VDD VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.5 ad=0.49 as=0.49 pd=3.94 ps=3.94 ; NOR of CLAMP and PDA, stacked pull-up
XAP2 ACT PDA ACT1 VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.5 ad=0.49 as=0.49 pd=3.94 ps=3.94 ; stacked pull-up
XAN1 ACT CLAMP VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; pull-down
XAN2 ACT PDA VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; pull-down
XE1P1 OFF1 EN1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; NAND of EN1 and ACT
XE1P2 OFF1 ACT VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; NAND
XE1N1 OFF1 EN1 NE1 VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; stacked pull-down
XE1N2 NE1 ACT VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; stacked pull-down
XE1P3 ON1 OFF1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; inverter
XE1N3 ON1 OFF1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; inverter
XE2P1 OFF2 EN2 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; NAND of EN2 and ACT
XE2P2 OFF2 ACT VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; NAND
XE2N1 OFF2 EN2 NE2 VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; stacked pull-down
XE2N2 NE2 ACT VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; stacked pull-down
XE2P3 ON2 OFF2 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; inverter
XE2N3 ON2 OFF2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; inverter
XE3P1 OFF3 EN3 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; NAND of EN3 and ACT
XE3P2 OFF3 ACT VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; NAND
XE3N1 OFF3 EN3 NE3 VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; stacked pull-down
XE3N2 NE3 ACT VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; stacked pull-down
XE3P3 ON3 OFF3 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; inverter
XE3N3 ON3 OFF3 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; inverter

* NMOS REFERENCE FROM IB
XMR0 IB IB NS0 VSS sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 5 uA diode, long L for match
XMR0S NS0 PDB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; source switch, a few mV
XMRPD IB PDA VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; holds the bias line low in power-down

* PMOS REFERENCE
XMP0 PR IB NP0 VSS sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 5 uA into the PMOS diode
XMP0S NP0 PDB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; matches the diode switch
XMP1 PR PR VDDI VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 5 uA PMOS diode
XMPPD PR PDB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; PMOS mirror off in power-down

* CASCODE BIASES
XMC1 NCB NCB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; weak NMOS diode, cascode gate about 0.25 V above the sinks
XMC2 NCB PR VDDI VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1.25 uA into the NMOS cascode diode
XMC3 PCB PCB VDDI VDD sky130_fd_pr__pfet_01v8_lvt W=0.5 L=2 ad=0.15 as=0.15 pd=1.58 ps=1.58 ; weak PMOS diode, cascode gate low enough for the sources
XMC4 PCB IB NC4 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=4 ad=0.15 as=0.15 pd=1.58 ps=1.58 ; 1.25 uA into the PMOS cascode diode
XMC4S NC4 PDB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; matches the diode switch
XMCPD1 PCB PDB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; cascode gate to VDD in power-down
XMCPD2 NCB PDA VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; cascode gate to VSS in power-down

* INPUT BIAS SOURCE
XMB1 PB1 PR VDDI VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=2 ad=2.32 as=2.32 pd=16.6 ps=16.6 ; 10 uA, 2x the PMOS diode
XMB2 IN PCB PB1 VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6 ; cascode

* REGULATED COMMON-GATE INPUT
XM1 ND G1 IN VDD sky130_fd_pr__pfet_01v8_lvt W=40 L=0.35 nf=4 ad=11.6 as=11.6 pd=80.6 ps=80.6 ; weak inversion, gm about 200 uS at 10 uA
XMDC ND NCB NDS VSS sky130_fd_pr__nfet_01v8 W=8 L=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6 ; input cascode, gives the diode the copies' drain voltage
XMD NDS ND VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.6 ps=16.6 ; input diode, 8 um2 per copy
XMDPD ND PDA VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; copies off in power-down

* REGULATION AMPLIFIER AND LEVEL SHIFT
XMA1 DA VCM TA VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; gm about 50 uS at 2 uA
XMA2 GA INS TA VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; matched to XMA1
XMA3 DA DA VDDI VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; short L keeps the gain near 5 and the pole high
XMA4 GA DA VDDI VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; mirror load
XMAT TA IB NAT VSS sky130_fd_pr__nfet_01v8 W=1.6 L=4 ad=0.46 as=0.46 pd=3.86 ps=3.86 ; 4 uA tail
XMATS NAT PDB VSS VSS sky130_fd_pr__nfet_01v8 W=3.2 L=0.15 ad=0.93 as=0.93 pd=6.98 ps=6.98 ; matches the diode switch
XMF G1 GA VDDI VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; source follower, shifts the amplifier output down to the input gate
XMFT G1 IB NFT VSS sky130_fd_pr__nfet_01v8 W=0.8 L=4 ad=0.23 as=0.23 pd=2.18 ps=2.18 ; 2 uA follower sink
XMFTS NFT PDB VSS VSS sky130_fd_pr__nfet_01v8 W=1.6 L=0.15 ad=0.46 as=0.46 pd=3.86 ps=3.86 ; matches the diode switch
XRA GA RA VSS sky130_fd_pr__res_high_po_0p35 L=140 ; 140 kOhm, amplifier gain near 5 above 1 MHz
XCA RA VSS sky130_fd_pr__cap_mim_m3_1 W=27 L=27 ; 1.5 pF, zero near 0.8 MHz, full gain below it for DC accuracy
XCG GA VSS sky130_fd_pr__cap_mim_m3_1 W=5 L=5 ; 60 fF, amplifier pole near 15 MHz
XMAPD GA PDB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; amplifier output to VDD in power-down
XMG1PD G1 PDB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; input device off in power-down

* OUTPUT I1
XN1 NA1 ND VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.6 ps=16.6 ; 1:1 copy of the input diode
XN1C I1 NG1 NA1 VSS sky130_fd_pr__nfet_01v8 W=8 L=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6 ; gated cascode
XP1 PA1 PR VDDI VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=2 ad=2.32 as=2.32 pd=16.6 ps=16.6 ; 10 uA cancel source, matched to the input bias
XP1C I1 PG1 PA1 VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6 ; gated cascode
XT1P PG1 ON1 PCB VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; passes the PMOS cascode bias
XT1PU PG1 ON1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; cascode off to VDD
XT1N NG1 ON1 NCB VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; passes the NMOS cascode bias
XT1ND NG1 OFF1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; cascode off to VSS

* OUTPUT I2
XN2 NA2 ND VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.6 ps=16.6 ; 1:1 copy of the input diode
XN2C I2 NG2 NA2 VSS sky130_fd_pr__nfet_01v8 W=8 L=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6 ; gated cascode
XP2 PA2 PR VDDI VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=2 ad=2.32 as=2.32 pd=16.6 ps=16.6 ; 10 uA cancel source, matched to the input bias
XP2C I2 PG2 PA2 VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6 ; gated cascode
XT2P PG2 ON2 PCB VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; passes the PMOS cascode bias
XT2PU PG2 ON2 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; cascode off to VDD
XT2N NG2 ON2 NCB VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; passes the NMOS cascode bias
XT2ND NG2 OFF2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; cascode off to VSS

* OUTPUT I3
XN3 NA3 ND VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.6 ps=16.6 ; 1:1 copy of the input diode
XN3C I3 NG3 NA3 VSS sky130_fd_pr__nfet_01v8 W=8 L=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6 ; gated cascode
XP3 PA3 PR VDDI VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=2 ad=2.32 as=2.32 pd=16.6 ps=16.6 ; 10 uA cancel source, matched to the input bias
XP3C I3 PG3 PA3 VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6 ; gated cascode
XT3P PG3 ON3 PCB VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; passes the PMOS cascode bias
XT3PU PG3 ON3 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; cascode off to VDD
XT3N NG3 ON3 NCB VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; passes the NMOS cascode bias
XT3ND NG3 OFF3 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; cascode off to VSS
.ends splitter
