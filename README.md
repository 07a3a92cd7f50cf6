# kulbiquad

kulbiquad is a current-mode bandpass filter macro for the bioimpedance receive channel of a wearable chip, on SKY130 (sky130A, 1.8 V devices). It takes the electrode sense current, filters it with a centre frequency tunable from 250 kHz to 1 MHz at Q = 1, and hands a current to the next stage's diode-connected input. It powers down between measurements and wakes to a defined ready point.

The filter is the three-input, single-output universal biquad of two current conveyor transconductance amplifiers (CCTAs) and two grounded capacitors (Tomar et al. 2013, section 2). Two 7-bit current DACs set the transconductor tails IS1 and IS2, each with a 7-bit fine DAC that adds steps of a unit / 64 over two units, and a splitter routes the input to the BP, LP or BR node. The fine codes keep the f0 step below 1 % near 250 kHz, where one coarse step moves f0 by 35 to 80 %, for the f0 calibration that comes later. Every analog block is a transistor netlist on the kit's devices, and the wake-up sequencer is synthesisable SystemVerilog mapped to the kit's standard cells.

## Block diagram

```
 electrode             +-----------+ I1 ----------------------------> X2 --+
 i_s || 100k || 5p     | splitter  | I2 ------> node A (C1) <--- ZP2      |  ccta2
 IN <---------- CM  -->| EN1..EN3  | I3 --> X1 --+                ON2 --> X2
                       +-----------+             | ccta1          ZN2 --> node B
                                                 +-> ZP1 --> node B (C2)
                                      node A <-- ON1              ZN2' --> OUT --> next stage
 IREF --> bias --> IB1..IB3, IU1, IU2, VCM (Y of both CCTAs), CM (electrode return)
 D1[6:0] F1[6:0] --> idac1 --> IS1 (ccta1 tail)      D2[6:0] F2[6:0] --> idac2 --> IS2 (ccta2 tail)
 CLK, PD --> seq --> PDA (power-down of every block), CLAMP (A and B held at VCM), READY
```

With C1 on node A and C2 on node B, f0 = sqrt(gm1 gm2 / (C1 C2)) / 2 pi, Q = sqrt(C1 gm1 / (C2 gm2)) and the BP gain at f0 is +1. C1 and C2 are 9.8 pF MIM capacitors, so equal codes give Q = 1.

## Results

The filter core (both CCTAs, C1 and C2) is drawn by `layout/core.py` from Magic's own device cells, placed and wired with gdstk. It passes Magic and KLayout DRC with no error and matches its schematic in Netgen LVS, and every figure below marked extracted runs on its capacitance extraction, with the other blocks as schematic netlists. The figures come from `.ci/run` on a clean clone of commit c22d129 (2026-12-25, 8 cores), which ran `signoff run` on `signoff/core.toml` (SIGNOFF PASS) and on `signoff/kulbiquad.toml`. Rows marked model are figures of the Verilog-A model (`doc/model.rst`), characterised in the same run on the extracted core at the same corner, and compared there with the extracted core at coarse codes 1, 2, 26 and 127. Corners: tt is 1.8 V and 27 C, ss_cold is 1.71 V and -20 C with high resistors and capacitors, ff_hot is 1.89 V and 85 C with low ones. The 1 MHz, Q = 1 code is 26 on both DACs, with the fine codes at 0.

![drawn core](doc/core_layout.png)

| figure | limit | tt | ss_cold | ff_hot | source |
|---|---|---|---|---|---|
| f0 at code 1 | at most 250 kHz | 141 kHz | 140 kHz | 139 kHz | extracted |
| f0 at code 127 | at least 1000 kHz | 1402 kHz | 1185 kHz | 1700 kHz | extracted |
| f0 at the 1 MHz code | 950 to 1050 kHz, tt | 981 kHz |  |  | extracted |
| Q | 0.85 to 1.2 | 0.977 | 0.973 | 0.972 | extracted |
| Q of the drawn core's own configuration | 0.85 to 1.2 | 0.977 | 0.973 | 0.972 | extracted |
| gain at f0 | -2 to +1 dB | +0.10 dB | -0.14 dB | +0.25 dB | extracted |
| offset, mean + 3 sigma of 30 seeds | 400 nA, tt (stretch 150 nA) | 204 nA (sigma 66 nA) |  |  | extracted (the core's mismatch is the schematic's) |
| offset, mean + 3 sigma of 100 seeds | 400 nA, tt (own row) | 219 nA (sigma 71 nA) |  |  | extracted |
| THD, 5 uA peak at f0 | at most -36 dB | -45.9 dB | -42.4 dB | -43.2 dB | extracted |
| THD, 5 uA peak at f0, slow devices at 1.71 V and 85 C with high resistors and capacitors | at most -36 dB (own row) |  | -47.1 dB (at 85 C) |  | extracted |
| READY after PD falls | at most 20 us | 12.00 us | 12.00 us | 12.00 us | extracted |
| amplitude error at READY | at most 2 % | 9e-06 % | 0.002 % | 8e-05 % | extracted |
| power-down current | at most 200 nA | 5.7 nA | 1.0 nA | 16.9 nA | extracted |
| active power | at most 500 uW, tt | 388 uW |  |  | extracted |
| least phase margin, CM load 0 to 20 pF | at least 45 deg | 64.6 deg | 63.6 deg | 61.4 deg | extracted |
| bias start-up | at most 5 us | 3.97 us | 3.94 us | 4.01 us | extracted |
| BP rejection at 5 f0 | at least 12 dB (own row) | 13.2 dB | 13.3 dB | 13.2 dB | extracted |
| Q, each of 30 seeds | 0.85 to 1.2, tt (own row) | 0.940 to 1.007 |  |  | extracted |
| gain at f0, each of 30 seeds | -2 to +1 dB, tt (own row) | -0.49 to +0.52 dB |  |  | extracted |
| LP gain at f0/10 | -2 to +1 dB (own row) | -0.11 dB | -0.14 dB | -0.15 dB | extracted |
| LP phase at f0/10 | 160 to 180 deg (own row) | 173.1 deg | 171.9 deg | 173.8 deg | extracted |
| BR gain at f0/10 | -2 to +1 dB (own row) | -0.20 dB | -0.27 dB | -0.22 dB | extracted |
| BR gain at 3 f0 | -2 to +1 dB (own row) | +0.40 dB | +0.22 dB | +0.55 dB | extracted |
| BR notch depth below the f0/10 passband, least gain from half to twice the null's place | at least 20 dB (own row) | 25.4 dB | 29.7 dB | 21.7 dB | extracted (ac_br runs of d19bec9) |
| READY, 250 kHz code | at most 20 us (own row) | 12.00 us | 12.00 us | 12.00 us | extracted |
| amplitude error at READY, 250 kHz code | at most 2 % (own row) | 0.155 % | 0.123 % | 0.159 % | extracted |
| THD, 5 uA at f0 of code 127 | at most -36 dB (own row, open) | -32.6 dB | -29.9 dB | -35.7 dB | extracted |
| DAC error at code 127, tail at 0.15 V | -2 to +2 % (own row) | -0.80 % | -0.74 % | -0.98 % | schematic |
| f0 step from fine code 63 to 64 on coarse code 1 | at most 1 % (own row) | 0.61 % | 0.57 % | 0.64 % | extracted |
| largest gap between the DAC currents a coarse-then-fine search reaches, each of 30 seeds | at most 2.5 %, tt (own row) | 1.49 to 1.63 % |  |  | schematic |
| model f0 at the 1 MHz code | 950 to 1050 kHz, tt (own row) | 976.7 kHz | 843.4 kHz | 1139.8 kHz | model |
| model f0 against the transistors at the 1 MHz code | at most 5 % | 0.41 % | 0.32 % | 0.61 % | model |
| model f0 against the transistors at code 1, 2, 127 | at most 5 % (own rows) | 0.38, 0.60, 2.10 % | 0.01, 0.47, 2.88 % | 2.03, 1.06, 2.00 % | model |
| model Q against the transistors at code 1, 2, 127 | at most 5 % (own rows; code 127 open) | 0.73, 0.18, 3.24 % | 0.57, 0.19, 1.78 % | 1.02, 0.26, 5.91 % | model |
| f0 shift for Q from 1 to 2 at constant IS1 IS2, on code pairs (Q reached) | at most 3 % (stretch) | 23.3 % (2) | 24.6 % (1.91) | 20.0 % (2) | model |

The offset statistic of 30 samples spreads from draw to draw. Three other fixed-seed draws of 30 at tt gave mean + 3 sigma of 195, 290 and 292 nA (sigma 62, 93 and 84 nA; `signoff sim signoff/kulbiquad.toml offset --corner tt --samples 30 --seed N` with N = 2, 3 and 4, commit 51d5b09), against 204 nA on CI's draw. The 100-sample row (sigma 71 nA) is the one we hold the design to.

The BR notch row comes from `signoff sim signoff/kulbiquad.toml ac_br --corner C` at the three corners on commit d19bec9, whose bench takes the least gain on a sweep of 4000 points a decade from half to twice the null's place. The null lies at 945.6 kHz at tt, 823.6 kHz at ss_cold and 1087.6 kHz at ff_hot, a little below f0, and the row's 20 dB holds by 1.7 dB at ff_hot.

Two rows are open and listed in `signoff/pending` with their figures: the THD of a 5 uA input at the top code, and the model's Q at code 127 at ff_hot, where the transistors' Q falls to 0.899 since ccta2's copies were made longer for the offset. Stretch rows gate nothing and are printed as notes. The offset stretch (150 nA) and the Q shift (3 %) are both missed, as the table shows.

With fine codes other than 0 the wake still holds: copies of the wake benches at coarse code 25 and at coarse code 1, both with fine code 127, gave READY at 12.00 us with amplitude errors of 0.002 % and 0.005 % at ss_cold. They ran once, on commit 1bdb842, whose DACs are those of 89d6cb1 but whose CCTAs predate the offset change, and are not kept as benches. The strings of the fine bits load the DAC's gate line, so the tails settle later at large fine codes (2.7 us against 1.0 us to 95 %, `doc/failures.rst`).

### Bench times

The clean-clone `.ci/run` of 89d6cb1 took 1545 s on 8 cores. The table gives each bench's longest single run in it, at its slowest corner or sample, taken from the run folders' file times while the benches ran side by side. A mismatch bench runs once for each sample.

| bench | longest run | where |
|---|---|---|
| startup | 541 s | ss_cold |
| thd_hi | 378 s | ff_hot |
| power | 350 s | tt |
| thd | 323 s | tt |
| pd | 275 s | ff_hot |
| model | 226 s | ff_hot |
| wake | 216 s | ff_hot |
| wake_low | 191 s | ff_hot |
| stab | 154 s | ff_hot |
| flow | 87 s | no corner |
| span | 47 s | tt |
| fine_step | 45 s | tt |
| ac | 36 s | tt, a mismatch sample |
| ac_br | 22 s | ss_cold |
| offset | 20 s | tt, a mismatch sample |
| ac_lp | 19 s | ss_cold |
| fine_gap | 18 s | tt, a mismatch sample |
| idac | 4 s | ss_cold |
| seq | 1 s | no corner |

The own row thd_slow_hot, added since that run, runs the thd bench at ss_cold moved to 85 C, which took 375 s in the clean-clone `.ci/run` of c22d129. That run took 1954 s in all, with `make crossings` running beside it at the lowest priority, so its other bench times are not tabled.

The start-up bench now runs with 20 ns steps over 10 us and the power bench averages over 0.6 us from 4.9 us. At tt, alone on the machine, they took 4.9 and 3.1 min against 8.4 and 4.5 min before, for the same start-up time (3.965 us) and 387.9 against 388.2 uW (`signoff sim` at commit 14251b2 with the decks changed).

### Sequencer

The sequencer has its own checks, which no analog corner bears on. `tb/seq_tb.sv` wraps it in a model of the filter's settling at the 250 kHz code (tau = 1.27 us from the moment CLAMP falls and the bias is up) and checks every sequence with exact cycle timing: a single release in either CLK phase, PD raised again at every stage of a wake, a PD pulse shorter than a clock period, CLK stopped in power-down, during a wake and after READY, and PD held high from time zero. A PD that falls while CLK is high passes an early edge as the flops leave reset, and the bench accepts the sequence with or without that edge counted. It runs on the RTL and on the netlist mapped by `make seq`, with the kit's cell models at zero delay. `tb/seq_reset_tb.sv` holds PD high from time zero and counts every unknown output after the first CLK edge. `flow/seq.sh` runs the stock OpenROAD flow for sky130hd on a 60 x 60 um die with the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) corners and a 5 % derate, and times each corner again on its own from the routed database.

| figure | limit | result | run |
|---|---|---|---|
| failed checks of the bench | 0 | 0 | `signoff sim signoff/kulbiquad.toml seq`, 2026-12-24 |
| unknown outputs in the reset test | 0 | 0 | `signoff sim signoff/kulbiquad.toml seq`, 2026-12-24 |
| worst setup slack, both corners | at least 0 ns | 97.26 ns | `signoff sim signoff/kulbiquad.toml flow`, 2026-12-24 |
| worst hold slack, both corners | at least 0 ns | 0.100 ns | `signoff sim signoff/kulbiquad.toml flow`, 2026-12-24 |
| routing violations | 0 | 0 | `signoff sim signoff/kulbiquad.toml flow`, 2026-12-24 |

The planted logic fault (`tests/faults/seq_ready_early.patch`, READY one count early) gives 80 failed checks, 40 on the RTL and 40 on the mapped netlist. The same figures came again in the CI run of c22d129.

Four planted faults are caught. In the CI run of c22d129 the DAC fault (`tests/faults/idac_reference_units.patch`) is caught by the DAC row (+15.5 to +15.8 %), the degeneration fault (`tests/faults/ccta2_degeneration_half.patch`, ccta2's degeneration resistor drawn at half length) by the model's own f0 row, and the logic fault by the sequencer bench. The layout fault (`tests/faults/core_c2_unit_open.patch`, one C2 unit left open) is caught by the core's LVS in the run of `signoff/core.toml`. The degeneration fault moves the transistors and the model together, so the model's f0 error stays small (0.64 %) while its own f0 leaves its band (1229 kHz at tt). The crossings of the supply, temperature and process ranges are recorded in `doc/crossings.rst`. What is not built yet, and every row not met, is listed in `signoff/pending`, which CI prints.

## Use

| command | what it does |
|---|---|
| `make sim` | builds the sequencer and the tables, then runs the whole circuit at the 1 MHz, Q = 1 code at tt and prints f0, Q, gain at f0, THD and power |
| `make test` | builds everything from source, runs pytest and `signoff run` on each configuration in `signoff/`; this is what `.ci/run` calls |
| `make logic` | runs the sequencer's bench and reset test in Icarus, on the RTL and on the mapped netlist (the command bench `seq`) |
| `make flow` | runs the stock OpenROAD flow on the sequencer into `build/flow` and prints its slack and routing violations (the command bench `flow`) |
| `make layout` | draws the filter core into `build/gds/core.gds` (also part of `make build`) |
| `make picture` | renders `doc/core_layout.png` from the built GDS with KLayout |
| `make crossings` | runs each block's short bench and the thd bench once at the crossings of the supply, temperature and process ranges, outside CI (`doc/crossings.rst`) |
| `make codemap` | characterises the Verilog-A model on the extracted core at tt, ss_cold and ff_hot and runs it over every code, outside CI, into `build/codemap/codemap.csv` (`doc/model.rst`) |
| `make datasheet` | runs the curve benches of `signoff/datasheet/datasheet.toml` outside CI and draws the plots of `doc/datasheet.rst` from them and from the code map |

The targets need ngspice, Yosys (with `read_slang`), Icarus Verilog, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, Magic, Netgen, KLayout, Python 3 with numpy, gdstk and pytest (and matplotlib for `make datasheet`), and the sky130A kit under `$PDK_ROOT`. They also need `signoff`, the project's sign-off tool, installed on the machine. The macro is signed off only when the last line of `signoff run` is `SIGNOFF PASS`; `SIGNOFF OPEN` means that every failing item is listed in `signoff/pending`.

## Pins

| pin | direction | description |
|---|---|---|
| IN | input, current | electrode sense current, held at VCM by the splitter's regulated input |
| CM | output, voltage | electrode return, driven to the reference by a class-AB driver; designed for the electrode (100 kOhm in parallel with 5 pF to IN) plus 0 to 20 pF from CM to VSS |
| OUT | output, current | filtered current into the next stage's diode-connected NMOS input. The benches' load is an nfet_01v8 diode, W = 2 um and L = 1 um, fed 10 uA, which holds OUT at 0.75 V at ff_hot to 0.82 V at ss_cold (operating points of the thd bench copies at code pairs 52 and 64 on commit d19bec9, extracted core, datasheet, Tuning and code map); the THD figures and permitted peaks hold for that load |
| IREF | input, current | 5 uA reference current sourced into the pin |
| PD | input | power-down, high while VDD ramps; asserts asynchronously |
| CLK | input | 8 MHz clock for the wake-up counts; gated off while PD is high |
| EN1, EN2, EN3 | input | splitter selection: BP 010, LP 001, BR 101 (HP 100 and AP 111 also work) |
| D1_0 to D1_6 | input | IS1 code, binary, 1 to 127; one unit is IREF / 7 |
| D2_0 to D2_6 | input | IS2 code, binary, 1 to 127 |
| F1_0 to F1_6 | input | IS1 fine code, binary, 0 to 127, added to the D1 code in steps of a unit / 64, so it spans two units |
| F2_0 to F2_6 | input | IS2 fine code, as F1 |
| READY | output | rises 12 us after PD falls, once the filter has settled |
| VDD, VSS | supply | 1.71 to 1.89 V |

The input peak at f0 must stay below the permitted peak of the code. Up to code pair 26 it is the code map's figure, tabled in the datasheet (Tuning and code map): about 0.2 uA at code 1 and 7.3 uA at code 26. Above code pair 26 the map's peaks are not met on transistors (the THD misses -36 dB at code pairs 32, 37, 52 and 64 at ss_cold and at 64 at ff_hot, the pairs run above 26, datasheet, Tuning and code map), so there the input is held to the transistor figure of code pair 127, 2.4 uA over all corners, until transistor runs replace the map. At the top codes even 5 uA exceeds the THD limit, as the pending list records. After an input above the permitted peak, the gain holds again only after a PD cycle.

## Layout of the project

| folder | contents |
|---|---|
| `spice/` | one subcircuit per block (`splitter`, `ccta1`, `ccta2`, `idac`, `bias`), the drawn leaf `core` (both CCTAs, C1 and C2) and the top `kulbiquad.spice` |
| `layout/` | the gdstk script that draws the core from Magic's device generators (`core.py`, with the CCTA regions and the capacitor array) |
| `model/` | the Verilog-A CCTA model, the model core netlist, the model bench's characterisation script and the code map script |
| `rtl/` | the wake-up sequencer |
| `tb/` | the sequencer's self-checking bench with its settling model, the reset test and the script that runs both |
| `flow/` | the sequencer's OpenROAD flow configuration, constraints and script |
| `benches/` | ngspice decks, one per figure group, and their shared fixture |
| `meas/` | measurement code for the benches' data files, with tests in `tests/` |
| `tools/` | the gm/ID table extractor, the DAC netlist generator, the sequencer's netlister and the layout picture script |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | datasheet, model, design review, crossings and design-failure notes |

`spice/idac.spice` is typed out by `tools/gen_idac.py`, which holds the sizes and their reasons; `make test` checks that the committed netlist equals its output. The CCTA netlists are hand-written, one instance per drawn finger.
