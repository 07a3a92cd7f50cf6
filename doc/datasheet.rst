kulbiquad datasheet
===================

kulbiquad is a current-mode bandpass filter macro on SKY130 (sky130A, 1.8 V
devices) for the receive channel of a bioimpedance front end. It takes the
electrode sense current at IN and delivers the filtered current at OUT into
the diode-connected NMOS input of the next stage. The centre frequency f0 is
tuned from 250 kHz to 1 MHz at Q = 1 by two 7-bit current DACs. The macro
powers down between measurements and raises READY once the filter has
settled after a wake-up.

The filter is the three-input, single-output universal biquad built from two
current conveyor transconductance amplifiers (CCTAs) and two grounded MIM
capacitors, after Tomar et al., "Current Processing Current Tunable Universal
Biquad Filter Employing Two CCTAs and Two Grounded Capacitors" (Circuits and
Systems, 2013), section 2. A splitter routes the input current to the node of
the selected response.

Design
------

::

   electrode  IN --> splitter --I1--> X2 (ccta2) <-- ON2 (ccta2)
   current           EN1..EN3 --I2--> node A (C1) <-- ON1 (ccta1), ZP2 (ccta2)
                              --I3--> X1 (ccta1)
   CM <-- class-AB driver             node B (C2) <-- ZP1 (ccta1), ZN2 (ccta2)
                                      OUT <-- ZN2' (ccta2) --> next stage

   IREF --> bias --> reference currents, VCM (Y of both CCTAs), CM
   D1_0..D1_6 --> idac1 --> IS1 (ccta1 tail)
   D2_0..D2_6 --> idac2 --> IS2 (ccta2 tail)
   CLK, PD --> sequencer --> PDA, CLAMP, READY

With C1 on node A and C2 on node B, the BP response is

.. math::

   \frac{I_{out}}{I_{in}} = \frac{s C_2 g_{m2}}{s^2 C_1 C_2 + s C_2 g_{m2} + g_{m1} g_{m2}},
   \qquad f_0 = \frac{1}{2\pi}\sqrt{\frac{g_{m1} g_{m2}}{C_1 C_2}},
   \qquad Q = \sqrt{\frac{C_1 g_{m1}}{C_2 g_{m2}}}

and its gain at f0 is +1. C1 and C2 are both 9.8 pF, so equal codes on the
two DACs give Q = 1. The OTA transconductances follow the tail currents IS1
and IS2, which are the code times one DAC unit (IREF / 7). The 1 MHz, Q = 1
code is 26 on both DACs at tt.

The filter core (both CCTAs, C1 and C2) is drawn and its capacitance
extraction is simulated. The splitter, bias and DACs are simulated as
schematic netlists with estimated wire loads. The sequencer is synthesised
to the kit's sky130_fd_sc_hd cells.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 18 16 66

   * - Pin
     - Type
     - Description
   * - IN
     - current input
     - Electrode sense current. It is held near VCM by the splitter's
       regulated input.
   * - CM
     - voltage output
     - Electrode return, driven by its own class-AB driver.
   * - OUT
     - current output
     - Filtered current into the next stage's diode-connected NMOS input
       (load at OUT in the operating conditions).
   * - IREF
     - current input
     - 5 uA reference current sourced into the pin.
   * - PD
     - digital input
     - Power-down, active high. It is asserted asynchronously.
   * - CLK
     - digital input
     - 8 MHz clock for the wake-up counts. It is gated off inside the macro
       while PD is high.
   * - EN1, EN2, EN3
     - digital inputs
     - Splitter selection: BP 010, LP 001, BR 101 (HP 100 and AP 111 also work).
   * - D1_0 to D1_6
     - digital inputs
     - IS1 code, binary, D1_0 is the LSB.
   * - D2_0 to D2_6
     - digital inputs
     - IS2 code, binary, D2_0 is the LSB.
   * - F1_0 to F1_6
     - digital inputs
     - IS1 fine code, binary, F1_0 is the LSB. It adds f / 64 of a unit to
       the D1 code, so IS1 = (c + f / 64) IREF / 7, and spans two units.
   * - F2_0 to F2_6
     - digital inputs
     - IS2 fine code, as F1.
   * - READY
     - digital output
     - High once the filter has settled after PD falls.
   * - VDD, VSS
     - supply
     - Analog and sequencer supply, and ground.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Condition
     - Range
     - Note
   * - Supply VDD
     - 1.71 to 1.89 V
     -
   * - Temperature
     - -20 to 85 C
     -
   * - IREF
     - 5 uA
     - from the host
   * - CLK
     - 8 MHz
     - sets the wake-up times
   * - Source at IN
     - 100 kOhm in parallel with 5 pF, returned to CM
     - the electrode
   * - Load from CM to VSS
     - 0 to 20 pF
     - besides the electrode
   * - Load at OUT
     - nfet_01v8 diode, W = 2 um, L = 1 um, fed 10 uA; OUT at 0.75 V
       (ff_hot) to 0.82 V (ss_cold), operating points of the thd bench
       copies at code pairs 52 and 64 on commit d19bec9 (Tuning and code
       map), extracted core
     - the next stage as the benches draw it; the THD figures and permitted
       peaks hold for this load
   * - Codes D1 and D2
     - 1 to 127
     - equal codes for Q = 1
   * - Input peak at f0
     - below the permitted peak of the code
     - the code map up to code pair 26 (0.2 uA at 1, 7.3 uA at 26); 2.4 uA
       above 26

Use rules
---------

- PD must be held high while VDD ramps. The sequencer is cleared only by PD,
  so a ramp with PD low can leave READY high on an unbiased filter.
- Both codes must stay within 1 to 127. A code of zero starves one CCTA and
  rails nodes A and B.
- The load from CM to VSS must stay within 0 to 20 pF, because the CM driver
  is compensated for that range with the electrode attached.
- The input peak at f0 must stay below the permitted peak of the selected
  code. Up to code pair 26 that is the code map's figure (Tuning and code
  map); the conveyors and transconductors run on the tail current, so the
  usable input falls at low codes (0.2 uA at code pair 1). Above code pair
  26 the map's peaks are not met on transistors (the THD misses -36 dB at
  code pairs 32, 37, 52 and 64 at ss_cold and at 64 at ff_hot, the pairs
  run above 26), so the input is held there to the transistor figure of
  code pair 127, 2.4 uA over all corners, until transistor runs replace
  the map.
- The THD figures and the permitted peaks hold for the load at OUT of the
  operating conditions, the benches' diode.
- After an input above the permitted peak, the gain holds to its figures
  again only after a PD cycle. A large input at f0 drives the gates of the
  splitter's gated NMOS cascodes (NG1 to NG3) above their bias, and the
  small pass devices that return them conduct weakly at slow corners, so
  the gain stays in error after the overload ends; power-down pulls those
  gates to VSS. In one ngspice run at ss_cold on commit d19bec9 (a deck
  not kept as a bench: schematic core, BP at code pair 26, 30 uA at
  850 kHz for 15 us, then 1 uA), NG2 rose from 1.09 V to 1.47 V on
  average, and the output read 3.9 % high 1 us after the overload, 1.1 %
  after 5 us, 0.2 % after 10 us and 0.01 % after 15 us, against the same
  deck with 1 uA throughout. Larger or longer overloads and other corners
  were not run.
- The wake timing is shown by the wake runs in BP mode at the 1 MHz and
  250 kHz codes (26 and 2). A change of code or mode while PD is low does
  not lower READY, so the host must then allow the filter to settle itself.

Wake-up
-------

When PD falls, the sequencer releases PDA after two CLK cycles, which
synchronise the release. CLAMP holds nodes A and B at VCM while the bias
starts and is released 4 us (32 CLK cycles) after PD falls. READY rises
12 us (96 CLK cycles) after PD falls. PD high at any time powers down every
block and clears the sequencer.

.. figure:: wake.png

   PD, READY and the output current for a 1 uA input at 1 MHz, code 26,
   tt (signoff sim signoff/datasheet/datasheet.toml wake --corner tt
   --samples 0, 2026-12-24). Nodes A and B start at VSS.

Electrical characteristics
--------------------------

Every figure is in BP mode at the 1 MHz, Q = 1 code pair (26, 26) unless the
row names another, with the bench source and load of the operating
conditions. The corners are tt (1.8 V, 27 C), ss_cold (1.71 V, -20 C, high
resistors and capacitors) and ff_hot (1.89 V, 85 C, low resistors and
capacitors). Limits are the specification's, except the rows marked as our
own. Mismatch is taken at tt with 30 fixed seeds.

In the source column, extracted means the drawn core from its capacitance
extraction with the splitter, bias and DACs as schematic netlists (signoff
labels such a mixed netlist schematic). The runs are:

- S: the signoff run of signoff/kulbiquad.toml in .ci/run on a clean clone of
  commit c22d129, 2026-12-25
- N: signoff sim signoff/datasheet/datasheet.toml noise --corner
  tt,ss_cold,ff_hot --samples 0, 2026-12-24
- M: the model bench in the same run as S (commit c22d129), at tt, ss_cold
  and ff_hot
- B: signoff sim signoff/kulbiquad.toml ac_br --corner tt, ss_cold and
  ff_hot, each alone, on commit d19bec9, 2026-12-25. The bench takes the
  least gain on a sweep of 4000 points a decade from half to twice the
  null's place; the null lies at 945.6, 823.6 and 1087.6 kHz, a little
  below f0.

The plots are drawn by ``make datasheet`` from the runs named in their
captions.

.. list-table::
   :header-rows: 1
   :widths: 30 20 11 11 11 10 7

   * - Parameter
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Source
     - Run
   * - f0 at code pair 1
     - at most 250 kHz
     - 141.0 kHz
     - 139.6 kHz
     - 138.5 kHz
     - extracted
     - S
   * - f0 at code pair 127
     - at least 1000 kHz
     - 1402 kHz
     - 1185 kHz
     - 1700 kHz
     - extracted
     - S
   * - f0 at code pair 26
     - 950 to 1050 kHz, tt
     - 980.8 kHz
     - 846.1 kHz
     - 1146.8 kHz
     - extracted
     - S
   * - Q at code pair 26
     - 0.85 to 1.2
     - 0.977
     - 0.973
     - 0.972
     - extracted
     - S
   * - Gain at f0
     - -2 to +1 dB
     - +0.10 dB
     - -0.14 dB
     - +0.25 dB
     - extracted
     - S
   * - Rejection at 5 f0
     - at least 12 dB (own row)
     - 13.2 dB
     - 13.3 dB
     - 13.2 dB
     - extracted
     - S
   * - Q, each of 30 mismatch samples
     - 0.85 to 1.2, tt (own row)
     - 0.940 to 1.007
     -
     -
     - extracted
     - S
   * - Gain at f0, each of 30 mismatch samples
     - -2 to +1 dB, tt (own row)
     - -0.49 to +0.52 dB
     -
     -
     - extracted
     - S
   * - Output offset current, mean + 3 sigma of 30 samples
     - at most 400 nA, tt (stretch 150 nA)
     - 204 nA
     -
     -
     - extracted
     - S
   * - THD, 5 uA peak at f0, code pair 26
     - at most -36 dB
     - -45.9 dB
     - -42.4 dB
     - -43.2 dB
     - extracted
     - S
   * - THD, 5 uA peak at f0, code pair 26, slow devices at 1.71 V and 85 C,
       high resistors and capacitors
     - at most -36 dB (own row)
     -
     - -47.1 dB (at 85 C)
     -
     - extracted
     - S
   * - THD, 5 uA peak at f0, code pair 127
     - at most -36 dB (own row)
     - -32.6 dB
     - -29.9 dB
     - -35.7 dB
     - extracted
     - S
   * - READY after PD falls, code pair 26
     - at most 20 us
     - 12.00 us
     - 12.00 us
     - 12.00 us
     - extracted
     - S
   * - Amplitude error at READY, code pair 26
     - at most 2 %
     - 0.00001 %
     - 0.0024 %
     - 0.0001 %
     - extracted
     - S
   * - READY after PD falls, code pair 2 (250 kHz)
     - at most 20 us (own row)
     - 12.00 us
     - 12.00 us
     - 12.00 us
     - extracted
     - S
   * - Amplitude error at READY, code pair 2 (250 kHz)
     - at most 2 % (own row)
     - 0.155 %
     - 0.123 %
     - 0.159 %
     - extracted
     - S
   * - Power-down supply current, CLK running
     - at most 200 nA
     - 5.7 nA
     - 1.0 nA
     - 16.9 nA
     - extracted
     - S
   * - Active power, code pair 26
     - at most 500 uW, tt
     - 388 uW
     -
     -
     - extracted
     - S
   * - Least phase margin, 0 to 20 pF from CM to VSS
     - at least 45 deg
     - 64.6 deg
     - 63.6 deg
     - 61.4 deg
     - extracted
     - S
   * - Bias start-up after PD falls or VDD ramps
     - at most 5 us
     - 3.97 us
     - 3.94 us
     - 4.01 us
     - extracted
     - S
   * - LP gain at f0/10
     - -2 to +1 dB (own row)
     - -0.11 dB
     - -0.14 dB
     - -0.15 dB
     - extracted
     - S
   * - LP phase at f0/10
     - 160 to 180 deg (own row)
     - 173.1 deg
     - 171.9 deg
     - 173.8 deg
     - extracted
     - S
   * - BR gain at f0/10
     - -2 to +1 dB (own row)
     - -0.20 dB
     - -0.27 dB
     - -0.22 dB
     - extracted
     - S
   * - BR gain at 3 f0
     - -2 to +1 dB (own row)
     - +0.40 dB
     - +0.22 dB
     - +0.55 dB
     - extracted
     - S
   * - BR notch depth below the f0/10 gain
     - at least 20 dB (own row)
     - 25.4 dB
     - 29.7 dB
     - 21.7 dB
     - extracted
     - B
   * - DAC error at code 127, output at 0.15 V
     - -2 to +2 % (own row)
     - -0.80 %
     - -0.74 %
     - -0.98 %
     - schematic
     - S
   * - Output noise density at 1 MHz, code pair 26
     - none
     - 17.2 pA/rtHz
     - 15.5 pA/rtHz
     - 18.1 pA/rtHz
     - extracted, estimate
     - N
   * - Output noise, 10 kHz to 10 MHz, code pair 26
     - none
     - 33.4 nA rms
     - 28.9 nA rms
     - 39.6 nA rms
     - extracted, estimate
     - N
   * - Model f0, code pair 26
     - 950 to 1050 kHz, tt (own row)
     - 976.7 kHz
     - 843.4 kHz
     - 1139.8 kHz
     - model
     - M
   * - Model f0 against the extracted core, code pair 26
     - at most 5 %
     - 0.41 %
     - 0.32 %
     - 0.61 %
     - model
     - M
   * - f0 shift for Q from 1 to 2 at constant IS1 IS2
     - at most 3 % (stretch)
     - 23.3 %
     - 24.6 %
     - 20.0 %
     - model
     - M

Three figures miss. THD at the top code pair for a 5 uA peak is -32.6 dB at
tt, -29.9 dB at ss_cold and -35.7 dB at ff_hot. Our own row holds the top code to the
specification's -36 dB, and it misses because the transconductor half tails
run near triode at code 127 and add second harmonic. The permitted input peak
therefore falls below 5 uA at the high codes. This row stands in the
project's pending list with its three attempts. The stretch offset (150 nA)
is missed at 204 nA, and the stretch Q shift (3 %) at 20 to 25 % on code
pairs inside the range, because the degenerated Gm does not follow the
tail. Stretch rows gate nothing but are printed by every run. The model's Q
at code 127 reads 5.9 % above the extracted core at ff_hot (3.2 % at tt),
against our own 5 % row, which stands in the pending list.

Tuning and code map
-------------------

f0 and the permitted input peak for every code pair come from the Verilog-A
model of the drawn core, characterised on its extraction at each corner
(``doc/model.rst``). The code map was made on 2026-12-24 from the model bench
runs at tt, ss_cold and ff_hot on commit 0798021, followed by ``python3
model/codemap.py build/codemap`` as in commit f286008 (the steps of ``make
codemap``). Its f0 is within 2.5 % of the transistors at code pairs 1, 26 and
127 at every corner.

.. figure:: f0_codes.png

   f0 at the Q = 1 code pairs at tt, ss_cold and ff_hot, model (the code map
   of 2026-12-24).

The permitted input peak is the peak at f0 that gives a THD of -36 dB. The
model includes the class-A limit of the Z copies and the second-order term of
the transconductors, whose half tails leave saturation at high codes.

.. list-table:: Permitted input peak at f0, model (code map of 2026-12-24); the rows above code pair 26 are the model's alone and fail on transistors at code pairs 32 to 64 (below)
   :header-rows: 1

   * - Code pair
     - f0 at tt (kHz)
     - tt (uA)
     - ss_cold (uA)
     - ff_hot (uA)
   * - 1, 1
     - 143.35
     - 0.205
     - 0.202
     - 0.19
   * - 2, 2
     - 255.98
     - 0.571
     - 0.584
     - 0.52
   * - 3, 3
     - 346.56
     - 0.958
     - 0.977
     - 0.879
   * - 4, 4
     - 421.41
     - 1.31
     - 1.33
     - 1.23
   * - 6, 6
     - 538.6
     - 2.02
     - 2.03
     - 1.93
   * - 8, 8
     - 626.81
     - 2.68
     - 2.7
     - 2.58
   * - 10, 10
     - 696.15
     - 3.35
     - 3.36
     - 3.25
   * - 13, 13
     - 776.88
     - 4.32
     - 4.32
     - 4.23
   * - 16, 16
     - 839.15
     - 5.25
     - 5.24
     - 5.17
   * - 20, 20
     - 903.76
     - 6.35
     - 6.29
     - 6.3
   * - 26, 26
     - 976.23
     - 7.25
     - 7.12
     - 7.31
   * - 32, 32, model only
     - 1030.9
     - 7.44
     - 7.27
     - 7.54
   * - 37, 37, model only
     - 1067.9
     - 7.46
     - 7.28
     - 7.56
   * - 52, 52, model only
     - 1151.6
     - 7.3
     - 7.11
     - 7.4
   * - 64, 64, model only
     - 1201.7
     - 7.1
     - 6.75
     - 7.23
   * - 80, 80, model only
     - 1256
     - 6.54
     - 5.94
     - 7.03
   * - 100, 100, model only
     - 1312
     - 5.64
     - 4.79
     - 6.53
   * - 127, 127, model only
     - 1375.8
     - 4.53
     - 3.7
     - 5.9
   * - 127, 127, transistors
     - 1398
     - 3.5
     - 2.4 (estimate)
     - 4.8 (estimate)

The transistor row is the check of the map at the top code. At tt it is
interpolated between the 2 uA and 5 uA points of the THD sweep below. At
ss_cold and ff_hot only the 5 uA figure of the sign-off run exists (-29.9 dB
and -35.7 dB in the CI run of c22d129), and the values assume that the THD
falls by 6 dB for each halving of the peak, as a second harmonic does. The
model reads the top-code peak 1.0 uA (tt), 1.3 uA (ss_cold) and 1.1 uA
(ff_hot) high, mostly from the input fixture that the map leaves out.

Above code pair 26 the map's peaks are not met on transistors. Copies of the
thd bench with the code pair and the peak of the map changed, run on the
extracted core on commit d19bec9 (``signoff sim signoff/kulbiquad.toml thd
--corner C`` in a copy of the tree, 2026-12-25), give the THD at the map's
own peak below. Up to code pair 26 the map's figure holds at the pairs run;
above it the THD misses -36 dB at every pair run at ss_cold and at code pair
64 at ff_hot. There the integrator holds the input to the transistor figure
of code pair 127, 2.4 uA over all corners, until transistor runs replace the
map. At code pair 26 the map is also on the safe side of the transistors at
tt (7.3 uA against about 8.2 uA).

.. list-table:: THD at the map's permitted peak, extracted core
   :header-rows: 1

   * - Code pair
     - Corner
     - Map's peak
     - THD
   * - 20, 20
     - ss_cold
     - 6.29 uA
     - -40.5 dB
   * - 26, 26
     - ss_cold
     - 7.12 uA
     - -37.3 dB
   * - 26, 26
     - ff_hot
     - 7.31 uA
     - -37.5 dB
   * - 32, 32
     - ss_cold
     - 7.27 uA
     - -35.6 dB
   * - 37, 37
     - ss_cold
     - 7.28 uA
     - -34.6 dB
   * - 52, 52
     - ss_cold
     - 7.11 uA
     - -32.5 dB
   * - 64, 64
     - ss_cold
     - 6.75 uA
     - -31.8 dB
   * - 64, 64
     - ff_hot
     - 7.23 uA
     - -35.9 dB

No pair above 26 was run at tt, no pair between 26 and 127 other than 64 at
ff_hot, and no pair below 20 in these copies.

The map's Q at the lowest codes reads lower than the transistors (0.86
against 0.97 at code pair 1, tt), because it drives node A with an ideal
current and leaves out the splitter. Only its f0 and permitted peak are used
here.

.. figure:: bp_response.png

   BP response at the code pairs 1, 6, 13, 26, 52 and 127, extracted core, tt
   (signoff sim signoff/datasheet/datasheet.toml bp_codes --corner tt
   --samples 0, 2026-12-24).

.. list-table:: BP response at the code pairs of the figure, extracted core, tt
   :header-rows: 1

   * - Code pair
     - f0 (kHz)
     - Q
     - Gain at f0 (dB)
   * - 1, 1
     - 141.4
     - 0.974
     - -0.07
   * - 6, 6
     - 539.6
     - 1.014
     - +0.23
   * - 13, 13
     - 781.2
     - 1.002
     - +0.21
   * - 26, 26
     - 981.0
     - 0.985
     - +0.12
   * - 52, 52
     - 1153.9
     - 0.967
     - -0.01
   * - 127, 127
     - 1398.2
     - 0.936
     - -0.21

f0 rises steeply at low codes and flattens above code 26, because the
degeneration of the OTAs caps their transconductance. Q falls slightly at the
top codes. Far above f0 the response has a shoulder near 25 MHz, about 27 dB
(code 127) to 38 dB (code 1) below the gain at f0.

Distortion
----------

The THD at f0 was run on the transistors at three code pairs and six input
peaks, at tt (signoff sim signoff/datasheet/datasheet.toml thd_sweep
--corner tt --samples 0, 2026-12-24). Each tone runs for 20 periods and the
THD is taken over the last 10, up to the tenth harmonic. The deck has since
been made to clear its test frequency and waveforms between runs, and a
shortened copy of it, at code pair 26 with 1 and 5 uA, gave the same
-60.0 dB and -45.5 dB.

.. list-table:: THD at f0 against the input peak, extracted core, tt
   :header-rows: 1

   * - Input peak
     - Code pair 1, 141 kHz
     - Code pair 26, 976 kHz
     - Code pair 127, 1395 kHz
   * - 0.25 uA
     - -34.7 dB
     - -72.0 dB
     - -59.2 dB
   * - 0.5 uA
     - -27.4 dB
     - -66.0 dB
     - -53.2 dB
   * - 1 uA
     - -17.2 dB
     - -60.0 dB
     - -47.2 dB
   * - 2 uA
     - -11.1 dB
     - -54.0 dB
     - -41.1 dB
   * - 5 uA
     - -8.8 dB
     - -45.5 dB
     - -32.7 dB
   * - 8 uA
     - -8.1 dB
     - -36.7 dB
     - -27.0 dB

At the 1 MHz code the 5 uA peak of the specification has 9.5 dB of margin
at tt. At the top code the THD grows by 6 dB for each doubling of the peak,
as a second harmonic does, and crosses -36 dB between 2 and 5 uA (near
3.6 uA by interpolation). At code pair 1 each tail carries about 0.7 uA, and
even 0.25 uA misses -36 dB, so the permitted peak there is below 0.25 uA
(0.2 uA in the code map).

.. figure:: thd_peak.png

   THD against the input peak at f0 of the code pairs 1, 26 and 127,
   extracted core, tt (signoff sim signoff/datasheet/datasheet.toml thd_sweep
   --corner tt --samples 0, 2026-12-24).

Noise
-----

The output noise is an estimate from a small-signal .noise analysis about
the operating point at code pair 26. ngspice has no periodic noise analysis
and its devices are silent in transient, so neither the clock nor large
signals are accounted for. The electrode's 100 kOhm is included and adds
0.41 pA/rtHz at the input. The totals in the table are integrated from
10 kHz to 10 MHz.

- The density peaks near f0 at about 17 pA/rtHz (tt) and falls to a floor of
  about 8 to 11 pA/rtHz above 5 MHz, so a wider bandwidth after the filter
  adds noise.
- Against a 5 uA peak input (3.5 uA rms) the total gives about 40 dB of
  signal to noise at tt and 39 dB at ff_hot.

.. figure:: noise.png

   Output noise current density at the code pair 26, extracted core, an
   estimate from .noise (signoff sim signoff/datasheet/datasheet.toml noise
   --corner tt,ss_cold,ff_hot --samples 0, 2026-12-24).
