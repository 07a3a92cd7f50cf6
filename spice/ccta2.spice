.subckt ccta2 Y X XS ZP ZN ZN2 ON IS PDA CLAMP IB VDD VSS

* CONTROL
XMI1P PDAB PDA VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; long L for leakage
XMI1N PDAB PDA VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; long L for leakage
XMI3P CLAMPB CLAMP VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; long L for leakage
XMI3N CLAMPB CLAMP VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; long L for leakage

* BIAS FROM IB
XMB1 IB IB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 5 uA reference diode, about 0.75 V
XMB2 IB PDAB VBN VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; pass switch, carries no DC current
XMB3 VBN PDA VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; holds the conveyor sinks off
XMB4 VBP VBN VSS VSS sky130_fd_pr__nfet_01v8 W=2.3 L=4 ad=0.667 as=0.667 pd=5.18 ps=5.18 ; 2.5 uA into the PMOS diode
XMB5 NB5 VBP VDD VDD sky130_fd_pr__pfet_01v8 W=7.5 L=8 ad=2.175 as=2.175 pd=15.58 ps=15.58 ; PMOS reference diode, 60 um2
XMB13 VBP VCP NB5 VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; cascode, diode drain at the copy voltage
XMB6 VBP PDAB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; holds the PMOS sources off
XMB7 VCN VBP VDD VDD sky130_fd_pr__pfet_01v8 W=3.75 L=8 ad=1.087 as=1.087 pd=8.08 ps=8.08 ; 1.25 uA for the NMOS cascode bias
XMB8 VCN VCN VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; weak diode, NMOS cascode gate near 0.95 V
XMB9 VCN PDA VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; holds the NMOS cascodes off
XMB10 VCP VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1.25 uA for the PMOS cascode bias
XMB11 VCP VCP VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; wide standard-VT diode, lvt cascode sources near VDD - 0.45 V
XMB12 VCP PDAB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; holds the PMOS cascodes off

* X STAGE
* The sense device is NMOS with a PMOS bias source, so the copies that set the
* output offset are standard-VT NMOS and the large devices are static sources.
XMX1 NXS VBP VDD VDD sky130_fd_pr__pfet_01v8 W=24 L=8 ad=6.96 as=6.96 pd=48.58 ps=48.58 ; 8 uA class-A bias into X, ratio 8/5 to the diode
XMX2 X VCP NXS VDD sky130_fd_pr__pfet_01v8_lvt W=16 L=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; cascode
XMSA NMS G VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; sense device, finger 1 of 2, same size as each copy; W/L 0.25 a finger for a low gm/ID, so a threshold mismatch between the copies gives less current
XMSB NMS G VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; finger 2 of 2
XMSC X VCN NMS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; cascode, matches the copy drain voltage
XME1 EA XS ET VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; error amplifier, XS on the diode side
XME2 EB Y ET VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; error amplifier
XME7 ED VCN EA VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; cascode, keeps the pair drains matched
XME8 G VCN EB VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; cascode, its source takes the compensation current
XME9 EA VBN VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 10 uA more through the cascode
XME10 EB VBN VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 10 uA more through the cascode, so the feedforward through the compensation capacitor stays below the loop gain
XME0 EV PDA VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; supply switch, else the pair feeds the gate pull-down; wide, so its 32 uA drop stays near 50 mV and the sense gate keeps its swing at 1.71 V
XME3 ED ED EV VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; mirror load, 15 uA each
XME4 G ED EV VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; mirror load
XME5 ET VBN VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 10 uA tail, twice ccta1 because four copies load the gate node
XME6 G PDA VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; holds the sense gate off
XRC X NCC VSS sky130_fd_pr__res_high_po_0p35 l=6 ; damping resistor, its zero adds phase near the crossover
XCC NCC EB sky130_fd_pr__cap_mim_m3_1 w=19 l=19 ; compensation into the cascode source, 0.72 pF for the slower sense devices, crossover near 10 MHz, tuned on the drawn core's extraction

* INVERTED COPIES
XMN1A1 N1A G VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 8 um2 copy, finger 1 of 2, sets the output offset with its twin
XMN1A2 N1A G VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; finger 2 of 2
XMN1B ZN VCN N1A VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; cascode
XMN1C1 N1C VBP VDD VDD sky130_fd_pr__pfet_01v8 W=18 L=12 ad=5.22 as=5.22 pd=36.58 ps=36.58 ; 432 um2 static cancel source, area for offset, finger 1 of 2
XMN1C2 N1C VBP VDD VDD sky130_fd_pr__pfet_01v8 W=18 L=12 ad=5.22 as=5.22 pd=36.58 ps=36.58 ; finger 2 of 2
XMN1D ZN VCP N1C VDD sky130_fd_pr__pfet_01v8_lvt W=16 L=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; cascode
XMN2A1 N2A G VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 8 um2 copy, finger 1 of 2, sets the output offset with its twin
XMN2A2 N2A G VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; finger 2 of 2
XMN2B ZN2 VCN N2A VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; cascode
XMN2C1 N2C VBP VDD VDD sky130_fd_pr__pfet_01v8 W=18 L=12 ad=5.22 as=5.22 pd=36.58 ps=36.58 ; 432 um2 static cancel source, area for offset, finger 1 of 2
XMN2C2 N2C VBP VDD VDD sky130_fd_pr__pfet_01v8 W=18 L=12 ad=5.22 as=5.22 pd=36.58 ps=36.58 ; finger 2 of 2
XMN2D ZN2 VCP N2C VDD sky130_fd_pr__pfet_01v8_lvt W=16 L=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; cascode

* NON-INVERTED COPY
XMP1A P1 G VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; copy of the sense device, finger 1 of 2
XMP1B P1 G VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; finger 2 of 2
XMP2 PD VCN P1 VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; cascode
XMP10 PS PDA VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; standard-VT switch, the lvt mirror below leaks in power-down
XMP3 P3 PD PS VDD sky130_fd_pr__pfet_01v8_lvt W=16 L=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; inversion diode
XMP9 PD VCP P3 VDD sky130_fd_pr__pfet_01v8_lvt W=16 L=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; cascode, diode drain at the copy voltage
XMP4 P4 PD PS VDD sky130_fd_pr__pfet_01v8_lvt W=16 L=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; inversion copy
XMP5 ZP VCP P4 VDD sky130_fd_pr__pfet_01v8_lvt W=16 L=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; cascode
XMP6A P6 RD VSS VSS sky130_fd_pr__nfet_01v8 W=3.075 L=4 ad=0.892 as=0.892 pd=6.73 ps=6.73 ; cancel sink, two units of the replica diode, so it follows the PMOS bias it cancels
XMP6B P6 RD VSS VSS sky130_fd_pr__nfet_01v8 W=3.075 L=4 ad=0.892 as=0.892 pd=6.73 ps=6.73 ; second unit
XMP11 RS VBP VDD VDD sky130_fd_pr__pfet_01v8 W=12 L=8 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; half of the class-A bias source, same L
XMP12 RD VCP RS VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; cascode, as on the bias source
XMP13 RD RD VSS VSS sky130_fd_pr__nfet_01v8 W=3.075 L=4 ad=0.892 as=0.892 pd=6.73 ps=6.73 ; replica diode for the cancel sink
XMP7 ZP VCN P6 VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; cascode
XMP8 PD PDAB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; holds the inversion mirror off

* TRANSCONDUCTOR
* Each half tail takes half of IS and the resistor between the sources sets Gm,
* so the degeneration costs no tail headroom at the top code.
XMT0 TV PDA VDD VDD sky130_fd_pr__pfet_01v8 W=40 L=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; power-down switch, standard VT for leakage
XMT1A TD Y TS1 VSS sky130_fd_pr__nfet_01v8_lvt W=24 L=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58 ; wide pair keeps IS near 0.14 V at code 127, ss_cold, finger 1 of 8
XMT1B TD Y TS1 VSS sky130_fd_pr__nfet_01v8_lvt W=24 L=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58 ; finger 2 of 8
XMT1C TD Y TS1 VSS sky130_fd_pr__nfet_01v8_lvt W=24 L=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58 ; finger 3 of 8
XMT1D TD Y TS1 VSS sky130_fd_pr__nfet_01v8_lvt W=24 L=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58 ; finger 4 of 8
XMT1E TD Y TS1 VSS sky130_fd_pr__nfet_01v8_lvt W=24 L=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58 ; finger 5 of 8
XMT1F TD Y TS1 VSS sky130_fd_pr__nfet_01v8_lvt W=24 L=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58 ; finger 6 of 8
XMT1G TD Y TS1 VSS sky130_fd_pr__nfet_01v8_lvt W=24 L=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58 ; finger 7 of 8
XMT1H TD Y TS1 VSS sky130_fd_pr__nfet_01v8_lvt W=24 L=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58 ; finger 8 of 8
XMT2A ON ZP TS2 VSS sky130_fd_pr__nfet_01v8_lvt W=24 L=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58 ; ZP on the output side, finger 1 of 8
XMT2B ON ZP TS2 VSS sky130_fd_pr__nfet_01v8_lvt W=24 L=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58 ; finger 2 of 8
XMT2C ON ZP TS2 VSS sky130_fd_pr__nfet_01v8_lvt W=24 L=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58 ; finger 3 of 8
XMT2D ON ZP TS2 VSS sky130_fd_pr__nfet_01v8_lvt W=24 L=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58 ; finger 4 of 8
XMT2E ON ZP TS2 VSS sky130_fd_pr__nfet_01v8_lvt W=24 L=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58 ; finger 5 of 8
XMT2F ON ZP TS2 VSS sky130_fd_pr__nfet_01v8_lvt W=24 L=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58 ; finger 6 of 8
XMT2G ON ZP TS2 VSS sky130_fd_pr__nfet_01v8_lvt W=24 L=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58 ; finger 7 of 8
XMT2H ON ZP TS2 VSS sky130_fd_pr__nfet_01v8_lvt W=24 L=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58 ; finger 8 of 8
XMTD1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=24 L=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58 ; dummy finger at the row end, keeps the edge fingers' surroundings equal
XMTD2 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=24 L=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58 ; dummy finger at the other row end
XMT3A TS1 Y IS VSS sky130_fd_pr__nfet_01v8 W=5 L=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; half tail, splits IS, finger 1 of 2
XMT3B TS1 Y IS VSS sky130_fd_pr__nfet_01v8 W=5 L=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; finger 2 of 2
XMT4A TS2 Y IS VSS sky130_fd_pr__nfet_01v8 W=5 L=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; half tail, splits IS, finger 1 of 2
XMT4B TS2 Y IS VSS sky130_fd_pr__nfet_01v8 W=5 L=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; finger 2 of 2
XRT TS1 TS2 VSS sky130_fd_pr__res_high_po_0p35 l=20 ; 21 kOhm degeneration, 65 uS at 21 uA
XMT5 TD TD TV VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; mirror load, small for a high mirror pole
XMT6 ON TD TV VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; mirror load, small for a high mirror pole

* WAKE CLAMP
XMK1 ZP CLAMP Y VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; lvt so it conducts at ss_cold
XMK2 ZP CLAMPB Y VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; lvt so it conducts at ss_cold

.ends ccta2
