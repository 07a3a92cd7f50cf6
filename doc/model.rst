Verilog-A model
===============

The model stands in for the drawn core in records too long for the
transistors: the code-by-code tuning map and the permitted input peak of the
datasheet. Each CCTA is one instance of the module ``ccta`` in
``model/ccta.va``, compiled by OpenVAF into ``build/model/ccta.osdi`` as part
of ``make build``. ``model/core_model.spice`` wires two of them, the kit's MIM
units of C1 and C2 and the extra node admittances into ``core_model``, which
has the pins of the drawn ``core``. A deck gets the model filter by defining
``core`` as ``core_model`` and including ``spice/filter.spice``, so the
splitter, bias and DACs stay transistors.

Every parameter is taken from the extracted core at the corner being run, by
the command bench ``model`` (``model/characterise.py``). Nothing is carried
over from one corner to another, and nothing is tuned to make the model
filter agree with the transistor filter: the comparison at the end of the
bench is a check.

Equations
---------

X port. X follows Y through a resistance and the impedance of the X loop's
falling gain, an inductance L_X that turns into the port's open-loop
resistance R_XP at high frequency, so R_XP is across L_X:

.. math::

   V_X = V_Y + V_{OX} + r_X I_X + \left(s L_X \parallel R_{XP}\right) I_X

Without R_XP the port and the capacitance on X2 made a resonance near 40 MHz
with a Q near 90, which stopped the code map's transients.

Z copies. The sense device carries the class-A bias ``ib`` plus I_X and
cannot go below zero, so every copy follows I_X down to ``-ib`` only. A smooth
maximum with a knee of 0.1 ``ib`` makes the limit, and its slope at rest is
scaled back to one. One pole ``tz`` stands for the X-to-Z transfer, and the ZP
copy, which runs through a PMOS inversion mirror in ccta2, has a further pole
``tzp``. Each copy k then has its own gain, DC error, conductance and
capacitance:

.. math::

   s(u) = \tfrac{1}{2}\left(u + \sqrt{u^2 + 0.01}\right), \qquad
   I_C = I_B \frac{s(1 + I_X/I_B) - s(1)}{s'(1)}

.. math::

   (1 + s\,t_Z)\,I'_C = I_C, \qquad (1 + s\,t_{ZP})\,I''_C = I'_C

.. math::

   I_{Zk} = \alpha_k I'_C + E_k - g_{Zk}(V_{Zk} - V_Y) - C_{Zk}\frac{dV_{Zk}}{dt}

with I''_C in place of I'_C for ZP.

Tail. The IS pin is the common source of the two half tails, whose gates sit
at Y, so its voltage is a gate-source voltage below Y that runs from weak
inversion to the square law. The DAC sets the current, so the pin is written
as a voltage source from VDD whose value follows its own current I_S:

.. math::

   V_{IS} = V_{IS0} - n U_T \ln\frac{I_S}{1\,\mu A} - k_S \sqrt{I_S} - r_S I_S

Transconductor. Gm is a smooth function of I_S with a weak-inversion, a
square-law, a degeneration and a high-current term. The output saturates
through a tanh whose linear range V_L is ``kvl`` I_S / G_m, and ``kvl`` is the
output at 0.4 V of input over I_S, so it is the saturated output over I_S
where 0.4 V steers the whole tail (below about 20 uA) and falls above. The
input offset is the output imbalance at zero input over Gm:

.. math::

   \frac{1}{G_m} = \frac{a}{I_S} + \frac{b}{\sqrt{I_S}} + R + c\sqrt{I_S}, \qquad
   k_{VL} = k_a + k_b\sqrt{I_S} + k_c I_S, \qquad
   V_L = \frac{k_{VL} I_S}{G_m}

.. math::

   V_{OS} = \frac{i_a + i_b\sqrt{I_S} + i_c I_S + i_d I_S^2}{G_m}

The output conductance and the mirror pole follow the current in each half:
g_O grows with I_S and more steeply at the top codes, where the half tails
leave saturation, and t_P is a capacitance over the mirror's
transconductance, from weak inversion to the square law:

.. math::

   g_O = g_a I_S + g_b \sqrt{I_S} + g_c + g_d I_S^2, \qquad
   t_P = \frac{t_a}{I_S} + \frac{t_b}{\sqrt{I_S}} + t_c + t_d I_S

Both are held just above zero by a smooth maximum. The soft maximum on 1/Gm
keeps it positive where the fitted square-root term turns the sum negative,
far past the top code. It tends to zero as the sum falls, so it is no floor,
and it is within 0.1 % of the sum above 1.6 kOhm.

The half tails leave saturation at high I_S, and the one whose drain falls
then carries less than half the tail, so the OTA gains a second-order term
h_2 that grows with I_S. It is written on the tanh, so it fades as the pair
steers fully, and its product with V_L is held below 1.5 to keep the
transfer monotonic where the fit of h_2 is extrapolated:

.. math::

   h_2 = \frac{h_a}{\sqrt{I_S}} + h_b + h_c\sqrt{I_S} + h_d I_S, \qquad
   k = \frac{h_2 V_L}{\left(1 + (h_2 V_L / 1.5)^4\right)^{1/4}}, \qquad
   t = \tanh\frac{V_Y - V_{ZP} - V_{OS}}{V_L}

.. math::

   (1 + s\,t_P)\,I_O = G_m V_L \left(t + k\,t^2 (1 - t^2)^2\right), \qquad
   I_{ON} = I_O - g_O(V_{ON} - V_Y) - C_O\frac{dV_{ON}}{dt} - C_F\frac{d(V_{ON} - V_{ZP})}{dt}

For small inputs this is G_m v_d + G_m h_2 v_d^2, with v_d = V_Y - V_ZP - V_OS.
C_F is the input device's gate-drain capacitance from ZP to ON.

The pole is carried on an internal node as a fixed capacitance of 1 ns over
1 Ohm (``lag_time``) with a conductance of ``lag_time`` / t_P, which is the
same equation. Written as t_P times the node's derivative, with t_P a
function of the tail, it made OpenVAF add an implicit equation for the
node's slope, and the code map's transients stalled on it.

ccta1's conveyor runs only with EN3 set, as in the circuit. The model has no
power-down and ignores PDA and CLAMP. The bias current into IB2 and IB3 is
not modelled, because the conveyors' bias is in ``ib`` and the copies, but it
is measured in the transistor filter and fed to every characterisation deck.

Characterisation
----------------

The bench first runs the transistor filter exactly as the ac bench does (code
26 on both DACs, BP mode) and keeps its f0 and operating point, with the bias
currents into IB2 and IB3 read through the core's probes. Then it drives the
pins of the extracted core with ideal sources at that operating point, both
CCTAs open-loop, in one deck. The tail sweeps step I_S evenly in log from 0.5
to 250 uA, and every fit is made over 0.6 to 100 uA (codes 1 to 127 with
margin):

- Gm from a sweep at +2 mV and -2 mV of input (41 tails), with the four
  terms fitted for relative error. The same sweep gives the output at zero
  input, which gives the offset terms (fitted for error in input voltage),
  and the IS pin voltage, whose four terms are fitted for error in volts.
- h_2 from a sweep at -20, 0 and +20 mV (17 tails), as the second difference
  over the first, fitted for absolute error because h_2 changes sign near
  code 15.
- ``kvl`` from a sweep at -0.4 and +0.4 V (17 tails), from the odd part of
  the output, fitted for relative error.
- g_O, C_O, C_F and t_P from two AC runs at each of 12 tails from 0.6 to
  100 uA: one driving ZP with ON held, one driving ON with ZP held. g_O is the
  ON conductance at 1 kHz, and C_F the current into ZP for the ON drive. The
  ZP drive gives the transfer, from which the feedthrough through C_F is
  taken out. t_P is the lag of what is left, read at the f0 of the equal-code
  filter for that tail (the f0 of code 26 scaled by Gm). g_O and t_P are
  fitted for relative error. C_O and C_F are taken at the code 26 tail.
- rX, V_OX, the copy gains, the copy DC errors and ``ib`` from a DC sweep of
  I_X from -16 to +12 uA with every Z pin held at its operating voltage
  (ccta1 with EN3 set).
- Z conductances at 1 kHz and capacitances at f0 from an AC run on each Z
  pin. C_F is taken off the ZP capacitance, which was measured with ON held.
  L_X and R_XP from the X impedance at f0 less its value at 1 kHz, as the
  parallel pair that gives both its real and its imaginary part.
- ``tz`` from the phase of the copy that closes each loop (ZN of ccta2, ZP
  of ccta1) against I_X, and ``tzp`` of ccta2 from the phase of its ZP copy
  less ``tz``.

Extra node admittances
~~~~~~~~~~~~~~~~~~~~~~

A and B also carry the wiring and couplings of the extracted core that no
CCTA pin holds. Their admittances at f0 are measured on the extracted core
with A and B held by voltage sources, driven one at a time. Every other pin is
held at its operating voltage as in the filter, except that ON2 is held apart
from X2, so the damping loop through ccta2's conveyor is open and neither node
sees a transconductance of its own. The current into B for a drive at A is
then coupling alone. A second source drives one capacitor of eight MIM units,
as in the model core. From these:

- ``cxba``, the capacitance from B to A, is the coupling less ccta1's C_F,
  which the card carries.
- ``cxa`` and ``gxa`` are A's admittance less ccta1's ON pin (g_O at the
  operating tail, C_O and C_F), ccta2's ZP pin, the capacitor and ``cxba``.
- ``cxb`` and ``gxb`` likewise for B, less ccta1's ZP pin and ccta2's ZN pin.

Nothing of the filter's loops enters these figures, so a tracking error of
the model shows in its f0 and Q rows and is not taken up here.

Bench figures
~~~~~~~~~~~~~

The bench writes the model cards to ``model_params.spice`` and every fitted
value, fit error and measured point to ``model_params.txt`` in its run folder.
It runs the transistor filter at codes 1, 2 and 127 (both DACs alike) and the
model filter at codes 1, 2, 26 and 127 in the ac bench's deck, with the
sweep from 10 kHz to 10 MHz. A failed simulation, an unparsed file or a
missing value stops it with a non-zero exit. The Q shift is a stretch figure,
so a failure on its code pairs is logged and leaves only its two figures out,
and its row then reads as not measured.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
     - Row
   * - ``f0_model_khz``
     - model f0 at code 26
     - ``model_f0_own``, 950 to 1050 kHz at tt
   * - ``f0_err_pct``
     - magnitude of the model's f0 error at code 26
     - ``model_f0``, at most 5 %
   * - ``q_model``, ``q_err_pct``
     - model Q at code 26 and the magnitude of its error
     - none
   * - ``f0_err_cN_pct``, ``q_err_cN_pct``
     - magnitude of the model's f0 and Q error at code N (1, 2, 127)
     - ``model_f0_codeN``, ``model_q_codeN``, at most 5 %
   * - ``qshift_pct``
     - f0 shift from Q = 1 to Q = 2, or to ``qshift_q_reached``
     - ``model_qshift``, at most 3 %, stretch
   * - ``qshift_q_reached``
     - the Q that the shift is taken to
     - none

In the runs below the bench took 2.1 minutes at tt, 1.8 at ss_cold and 3.8
at ff_hot, where every DC point needs gmin stepping, with two ngspice
processes on a machine shared with other work. The runs of commit 37759f3
inside ``make codemap`` took about 2.5, 2.5 and 4.2 minutes.

Parameters per corner
---------------------

From ``signoff sim signoff/kulbiquad.toml model --corner CORNER`` at tt,
ss_cold and ff_hot, commit 5b06e22, 2026-12-25, on the extracted core. The
OTAs and the copies of both CCTAs are drawn alike and the extraction holds no
resistance, so their DC fits agree to every printed digit, and the table gives
ccta1's where one figure stands for both. The fit errors are the largest over
codes 1 to 127.

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - ss_cold
     - ff_hot
   * - rX of ccta1, ccta2 (Ohm)
     - 282, 228
     - 192, 188
     - 437, 341
   * - L_X of ccta1, ccta2 (uH)
     - 76, 75
     - 61, 69
     - 92, 91
   * - R_XP of ccta1, ccta2 (kOhm)
     - 10.7, 5.9
     - 7.9, 4.1
     - 16.7, 9.0
   * - class-A bias ``ib`` (uA)
     - 8.26
     - 7.92
     - 8.56
   * - bias current into IB2 and IB3 (uA)
     - 5.057, 5.057
     - 5.020, 5.020
     - 5.093, 5.093
   * - copy gains of ccta2 (ZP, ZN, ZN2)
     - 1.001, -1.000, -1.000
     - 0.999, -1.000, -1.000
     - 1.001, -1.000, -1.000
   * - copy conductances of ccta2 (ZP, ZN, ZN2, nS)
     - 27, 16, 16
     - 34, 21, 20
     - 23, 14, 16
   * - ``tz`` of ccta1, ccta2, ``tzp`` of ccta2 (ns)
     - 4.8, 0.09, 5.2
     - 4.2, 0.07, 4.6
     - 5.9, 0.13, 6.3
   * - Gm terms a (V), b (V/A^0.5), R (kOhm), c (kOhm/A^0.5)
     - 0.0669, 0.731, 13.6, -316
     - 0.0573, 0.801, 14.6, -350
     - 0.0789, 1.159, 12.3, -266
   * - Gm fit error, codes 1 to 127
     - 0.38 %
     - 0.26 %
     - 0.39 %
   * - IS pin terms V_IS0 (V), nU_T (mV), k_S (V/A^0.5), r_S (Ohm)
     - 0.362, 32.5, 3.57, 174
     - 0.317, 28.5, 4.09, 123
     - 0.414, 38.1, 2.99, 218
   * - IS pin fit error (mV)
     - 0.16
     - 0.21
     - 0.16
   * - offset fit error (mV)
     - 0.40
     - 0.51
     - 0.30
   * - ``kvl`` terms k_a, k_b (1/A^0.5), k_c (1/A)
     - 0.999, 21.2, -6886
     - 0.985, 23.8, -6954
     - 1.012, 18.7, -6974
   * - ``kvl`` fit error
     - 3.8 %
     - 4.1 %
     - 3.5 %
   * - g_O at 0.6, 15.6 and 100 uA (uS)
     - 0.17, 1.32, 3.95
     - 0.18, 1.29, 4.30
     - 0.18, 1.40, 3.93
   * - g_O fit error
     - 3.2 %
     - 2.3 %
     - 4.1 %
   * - t_P of ccta1 at 0.6, 15.6 and 100 uA (ns)
     - 34.8, 3.39, 0.34
     - 32.5, 2.74, 0.29
     - 37.1, 4.08, 0.64
   * - t_P fit error, ccta1, ccta2
     - 3.1 %, 3.0 %
     - 6.8 %, 6.7 %
     - 2.9 %, 2.8 %
   * - C_O, C_F of ccta1 (fF)
     - 136, 61
     - 145, 59
     - 124, 64
   * - h_2 fit error, codes 1 to 127 (1/V)
     - 0.025
     - 0.012
     - 0.050
   * - ``cxa`` (fF), ``gxa`` (nS)
     - 149, 19.7
     - 150, 14.4
     - 148, 30.9
   * - ``cxb`` (fF), ``gxb`` (nS)
     - 180, -7.2
     - 181, -4.0
     - 179, -10.5
   * - ``cxba`` (fF)
     - 36
     - 36
     - 36

``cxa``, ``cxb`` and ``cxba`` are the wiring, clamps and couplings of the
extracted core that the design review expected (about 0.2 pF on B and 50 fF
from B to A). They are now positive, where the residual of the transistor and
model filters had given -209 fF on A. That residual had taken up ccta2's ZP
copy lag (``tzp``), which the model then lacked (Design failures, Model).

Comparison with the transistors
-------------------------------

Model filter against the transistor filter in the ac bench's deck, both DACs
on the same code, from the three runs above. The limit on every f0 and Q error
is 5 % (``model_f0`` at code 26, the own rows at codes 1, 2 and 127).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - f0 at code 1, transistors and model (kHz)
     - 141.0, 141.5
     - 139.4, 139.4
     - 138.7, 141.5
   * - f0 error at code 1
     - 0.40 %
     - 0.01 %
     - 2.06 %
   * - Q at code 1, transistors and model
     - 0.974, 0.982
     - 0.958, 0.953
     - 0.956, 0.967
   * - Q error at code 1
     - 0.79 %
     - 0.58 %
     - 1.14 %
   * - f0 at code 2, transistors and model (kHz)
     - 254.1, 255.7
     - 247.2, 248.4
     - 257.4, 260.2
   * - f0 error at code 2
     - 0.61 %
     - 0.49 %
     - 1.07 %
   * - Q at code 2, transistors and model
     - 1.006, 1.007
     - 0.988, 0.986
     - 1.004, 1.006
   * - Q error at code 2
     - 0.16 %
     - 0.22 %
     - 0.23 %
   * - f0 at code 26, transistors and model (kHz)
     - 978.2, 975.7
     - 845.0, 843.1
     - 1141.0, 1137.4
   * - f0 error at code 26
     - 0.25 %
     - 0.22 %
     - 0.32 %
   * - Q at code 26, transistors and model
     - 0.985, 0.991
     - 0.976, 0.980
     - 0.990, 1.000
   * - Q error at code 26
     - 0.66 %
     - 0.45 %
     - 0.95 %
   * - f0 at code 127, transistors and model (kHz)
     - 1394.1, 1370.0
     - 1182.1, 1150.3
     - 1680.8, 1659.4
   * - f0 error at code 127
     - 1.73 %
     - 2.69 %
     - 1.28 %
   * - Q at code 127, transistors and model
     - 0.936, 0.951
     - 0.934, 0.943
     - 0.932, 0.957
   * - Q error at code 127
     - 1.63 %
     - 0.93 %
     - 2.67 %

Every row is met at every corner in these runs, which were made before
ccta2's sense device and copies moved to two fingers of W = 1, L = 4 for the
offset. On the core with those copies (CI run of commit 89d6cb1) the Q error
at code 127 reads 3.4 % at tt, 2.0 % at ss_cold and 6.1 % at ff_hot, where
the transistors' Q falls to 0.898 against the model's 0.953. That row is
open and stands in the pending list, and the failure notes list what was
varied to find its cause. In the runs above the largest errors are at code 127, where
the model's f0 reads 1.3 to 2.7 % low, and at code 1 at ff_hot (2.1 % high).
Before R_XP was in the X port, the same runs at commit 6dad59e gave every
figure of this table within 0.1 % of those above. The runs of commit 37759f3,
where the OTA pole is written without an implicit equation, agree with both
tables to every printed digit, so the tables stand for that commit too. The
transistors' f0 at code 1 at ff_hot, which had been printed here as 138.6 kHz,
reads 138.7 kHz in them, as its 2.06 % error already implied.

A tracking error of the model now shows in these rows. With ccta2's ZP copy
gain cut by 10 % in the model card of the tt run above (1.0005 to 0.9005)
and the model filter run again on it at the four codes, in a scratch copy of
that run's folder, Q read 1.107, 1.094, 1.125 and 1.057 at codes 26, 1, 2 and
127, which is 12 to 13 % above the transistors. The f0 moved by 0.4 % or less.

Planted fault
-------------

The own row ``model_f0_own`` holds the model's f0 at tt to 950 to 1050 kHz,
the band of ``main_f0``. The model is characterised on whatever core is
drawn, so its errors stay small under a circuit slip, while its own f0 moves
with the core. The planted fault ``ccta2_degeneration_half`` draws ccta2's
degeneration resistor at half length. It was applied to a copy of the project
at commit 5b06e22 (``patch -p1``, ``make build``), and ``signoff sim
signoff/kulbiquad.toml model --corner tt`` (2026-12-25) gave a model f0 of
1227.0 kHz against 1231.3 kHz on the transistors, so ``model_f0_own`` is
missed while ``model_f0`` reads 0.35 %. The model's Q follows the transistors'
too (0.803 against 0.792 at code 26), and every own row of the model's errors
is met (the largest is Q at code 127, 3.4 %).

Q shift at constant IS1 IS2
---------------------------

The bench runs the model filter in the ac bench's deck, with the DACs as
transistors, on code pairs whose product is 144: (12, 12), (16, 9), (18, 8),
(24, 6), (36, 4), (48, 3) and (72, 2). Q rises along them from about 1, and
the f0 at Q = 2 is interpolated on log Q between the two pairs that straddle
it. Where the last pair stays below Q = 2, the shift is taken at that pair and
``qshift_q_reached`` is its Q. Nothing is run past the top code.

.. list-table::
   :header-rows: 1

   * - Corner
     - Q and f0 at (12, 12)
     - Q and f0 at (48, 3)
     - Q and f0 at (72, 2)
     - Q reached
     - Q shift (stretch limit 3 %)
   * - tt
     - 1.007, 753.6 kHz
     - 1.792, 622.8 kHz
     - 2.120, 556.0 kHz
     - 2
     - 23.3 %
   * - ss_cold
     - 0.994, 672.3 kHz
     - 1.643, 564.3 kHz
     - 1.908, 507.1 kHz
     - 1.91
     - 24.6 %
   * - ff_hot
     - 1.015, 843.3 kHz
     - 1.952, 687.7 kHz
     - 2.334, 611.8 kHz
     - 2
     - 19.7 %

The stretch row is missed by a factor of seven to eight. Q = 2 needs gm1 four
times gm2, and the degenerated Gm grows far more slowly than I_S (about as
1/(a/I_S + R)), so the codes must part by a factor of 16 to 36 instead of 4,
and at a constant product the geometric mean of the two Gm falls, and f0 with
it. Only a transconductor whose Gm is proportional to I_S over the whole
range would hold f0 at a constant product. At ss_cold the codes reach only
Q 1.91. The row is a stretch row, so it gates nothing and has no pending
entry.

Even order of the transconductor
--------------------------------

The figures of this section come from the model of commit 0798021, before
g_O, t_P, ``kvl``, the offset and the IS pin followed the tail. The h_2 fits
and their sweeps have not changed since, and the runs of this section were not
repeated.

The transistors' THD at code 127 rises 6 dB for each doubling of the input
peak, so it is second order. We looked for its source with open-loop DC
sweeps at tt, with the tail held at code 1, 26 and 127 (0.72, 18.7 and
91.5 uA) and ZP swept over +-100 mV against Y. Each transfer was fitted
with a fifth-order polynomial over +-60 mV, and h_2 is its second-order
coefficient over the first. The decks were run once each with ngspice in a
scratch folder, and none of them is kept in the project:

- ccta2 on the extracted core, wired as in the characterisation deck, and
  its Z copies with I_X swept over +-8 uA
- the same deck with the model core in place of the extracted one
- ccta2 alone from its schematic, with Y fixed (single-ended, as in the
  filter) and with Y and ZP moved by half the input each (balanced)
- the same with the four half-tail devices replaced by ideal 45.75 uA sinks
- the splitter from IN to node A in the macro fixture at code 127, with the
  core pins held at VCM and the input swept over +-8 uA

.. list-table::
   :header-rows: 1

   * - h_2 (1/V)
     - code 1
     - code 26
     - code 127
   * - extracted core, single-ended
     - -0.77
     - 0.037
     - 0.443
   * - model, single-ended
     - -0.83
     - 0.024
     - 0.442
   * - schematic, single-ended
     -
     -
     - 0.443
   * - schematic, balanced
     -
     -
     - 0.447
   * - schematic, ideal half tails, single-ended and balanced
     -
     -
     - -0.026, -0.012

The HD2 comes from the half tails. With ideal sinks in their place h_2 falls
by a factor of 17. The balanced input gives the same h_2 as the
single-ended one, so the term is in the OTA's transfer against its
differential input and not in a dependence on the input common mode. At
code 127 the IS pin sits at 0.165 V and the source nodes TS1 and TS2 swing
between 0.33 and 0.50 V, so the half tail on the falling side leaves
saturation and carries less than half of IS. The Z copies are not the
source, as their second-order term is 1e-4 of the fundamental at 5 uA. That
of the splitter at DC is 2e-4.

Before the term was added the model's h_2 was zero at every tail, because
the tanh is odd.

Against the transistors
~~~~~~~~~~~~~~~~~~~~~~~

The THD at f0 was run at tt on the model core inside the macro fixture, with
the splitter, bias and DACs as transistors, in a copy of the ``thd_sweep``
deck (20 periods at 400 points, THD from the last 10) with the parameters of
the model bench runs of commit 0798021, 2026-12-24. The transistor figures are those of
``signoff sim signoff/datasheet/datasheet.toml thd_sweep --corner tt
--samples 0``.

.. list-table::
   :header-rows: 1

   * - THD at tt (dB)
     - 0.25 uA
     - 5 uA
   * - code 1, transistors
     - -34.7
     - -8.8
   * - code 1, model with h_2
     - -33.2
     - -8.3
   * - code 26, transistors
     - -72.0
     - -45.5
   * - code 26, model without h_2
     - -70.3
     - -41.0
   * - code 26, model with h_2
     - -67.7
     - -39.8
   * - code 127, transistors
     - -59.2
     - -32.7
   * - code 127, model without h_2
     - -67.2
     - -39.9
   * - code 127, model with h_2
     - -58.3
     - -31.9

At code 127 the model core is within 0.9 dB of the transistors, and the
even-order term accounts for 8 dB of that. At code 1 it is within 1.5 dB. At
code 26 it reads 4 to 6 dB more THD than the transistors with or without the
term, so the difference there is not in h_2. At that tail the tanh gives the
model's OTA a third-order coefficient of -3.8/V^2 over the first, against
-0.7/V^2 on the extracted core, and from the DC fits alone that is about
-44 dB of HD3 at 5 uA against about -59 dB. The excess at 0.25 uA was not
traced.

Code map
--------

``make codemap`` (outside CI) runs the model bench at tt, ss_cold and ff_hot,
copies each run's parameters to ``build/codemap/CORNER`` and runs
``model/codemap.py``. That script drives the model core alone with ideal tails
(code times the DAC unit, which is the code 26 tail over 26 at that corner),
the bias current into IB2 and IB3 that the bench measured, and an ideal input
current into node A, with two ngspice processes. It writes
``build/codemap/codemap.csv`` for the corners it is given (all three by
default):

.. list-table::
   :header-rows: 1

   * - Column
     - Meaning
   * - corner
     - tt, ss_cold or ff_hot
   * - code1, code2
     - DAC codes. Equal codes for every code 1 to 127 (Q = 1 pairs), then
       every pair with code1 above code2 whose product is nearest a square
       code and whose Q is at most 2
   * - f0_khz, q, gain_db
     - BP response at OUT
   * - peak_ua
     - input peak at f0 for a THD of -36 dB (Q = 1 pairs only), from
       transients at 20 amplitudes between 0.05 and 50 uA, interpolated on
       log amplitude

The map below was made by ``make codemap`` on commit 37759f3, 2026-12-25.
It ran to its end at the three corners in 15.2 minutes: 9.3 for the three
model bench runs and 5.8 for ``model/codemap.py``, with two ngspice
processes on a machine shared with other work. It holds 127 Q = 1 rows at
each corner and 2623, 2631 and 2614 Q pairs at tt, ss_cold and ff_hot.

With the tail fits of commit 2d3fdeb the map had not run to its end until
then. It stopped at code 94 with "timestep too small" until R_XP was added to
the X port (commit 5b06e22), and then a transient at code 92 ran without end,
because of the way the OTA pole was written (Design failures, Model).

The earlier map is that of the model of commit 0798021, made by ``python3
model/codemap.py build/codemap`` from that commit's model bench runs,
2026-12-24. The transistor figures are those of the model bench runs of
commit 37759f3 (f0, Q and gain) and of the ``signoff run
signoff/kulbiquad.toml`` of commit e40e147 (THD). The earlier map has no
figure at code 64.

.. list-table::
   :header-rows: 1

   * - Check
     - tt
     - ss_cold
     - ff_hot
   * - f0 at code 1, transistors, earlier map and map (kHz)
     - 141.0, 143.1, 143.5
     - 139.4, 141.8, 142.9
     - 138.7, 142.4, 142.0
   * - f0 at code 26, transistors, earlier map and map (kHz)
     - 978.2, 976.2, 977.1
     - 845.0, 844.1, 844.5
     - 1141.0, 1137.3, 1139.0
   * - f0 at code 64, map (kHz)
     - 1199.9
     - 1014.4
     - 1441.8
   * - f0 at code 127, transistors, earlier map and map (kHz)
     - 1394.1, 1376, 1372.9
     - 1182.1, 1155, 1152.2
     - 1680.8, 1665, 1665.5
   * - Q at code 26, transistors, earlier map and map
     - 0.985, 1.002, 0.998
     - 0.976, 0.997, 0.993
     - 0.990, 1.009, 1.003
   * - gain at f0 at code 26, transistors, earlier map and map (dB)
     - +0.11, +0.21, +0.18
     - -0.15, +0.10, +0.08
     - +0.30, +0.36, +0.33
   * - THD for 5 uA at f0 of code 127, transistors, earlier map and map (dB)
     - -32.7, -35.1, -35.5
     - -29.8, -33.3, -33.7
     - -38.3, -37.7, -38.1
   * - permitted peak at code 1, earlier map and map (uA)
     - 0.21, 0.156
     - 0.20, 0.173
     - 0.19, 0.128
   * - permitted peak at code 26, earlier map and map (uA)
     - 7.3, 7.19
     - 7.1, 7.06
     - 7.3, 7.23
   * - permitted peak at code 64, map (uA)
     - 7.34
     - 7.00
     - 7.65
   * - permitted peak at code 127, earlier map and map (uA)
     - 4.5, 4.72
     - 3.7, 3.84
     - 5.9, 6.2
   * - largest permitted peak, earlier map and map (uA at code)
     - 7.5 at 37, 7.64 at 43
     - 7.3 at 37, 7.36 at 41
     - 7.6 at 37, 7.85 at 45

The map's f0 rises with the code at every step and every corner, by 0.15 %
at the smallest step (codes 125 to 127). It stays within 2.6 % of the
transistors at codes 1, 26 and 127 at every corner, and within 0.8 % of the
earlier map. Its Q and gain at code 26 read a little higher than in the
model bench, because the map drives node A with an ideal current and leaves
out the splitter. Over codes 1 to 127 the Q runs from 1.03 down to 0.95 at
every corner. At the one pair that the design review worked by hand,
(52, 13), the map gives Q 1.21 and f0 946.4 kHz at tt, 3.1 % below code 26
(Q 1.22 and 943.5 kHz in the earlier map).

The permitted peak rises with the code to its largest value near code 43 and
then falls as h_2 grows. At codes 26 and 127 it is within 0.3 uA of the
earlier map. At code 1 it fell from 0.21 to 0.16 uA at tt, because the
present model reads 2.2 dB more THD there at 0.25 uA than the earlier one.
Every peak lies inside the map's amplitudes, so none is written as a bound.

The THD rows at the datasheet's amplitudes come from the map's THD check,
``python3 model/codemap.py --thd build/codemap_thd``, run on the parameter
files of the same ``make codemap`` (commit 37759f3, 2026-12-25). It runs the
transients of the map at codes 1, 26 and 127 only, takes a few seconds, and
gives the same f0 and peaks as the full map. The transistor figures are
those of ``signoff sim signoff/datasheet/datasheet.toml thd_sweep --corner tt
--samples 0``.

.. list-table::
   :header-rows: 1

   * - THD at tt, map and transistors (dB)
     - code 1
     - code 26
     - code 127
   * - 0.25 uA
     - -32.1, -34.7
     - -77.1, -72.0
     - -61.6, -59.2
   * - 0.5 uA
     - -25.5, -27.4
     - -71.0, -66.0
     - -55.6, -53.2
   * - 1 uA
     - -16.6, -17.2
     - -64.5, -60.0
     - -49.5, -47.2
   * - 2 uA
     - -11.2, -11.1
     - -57.0, -54.0
     - -43.5, -41.1
   * - 5 uA
     - -8.4, -8.8
     - -43.6, -45.5
     - -35.5, -32.7
   * - 8 uA
     - -7.8, -8.1
     - -32.5, -36.7
     - -30.3, -27.0

At code 127 the map reads 2.3 to 2.8 dB less THD than the transistors at tt
up to 5 uA. For 5 uA it reads 3.9 dB less at ss_cold and 0.2 dB more at
ff_hot. Most of the difference at tt comes from the macro fixture, which the
map leaves out by driving node A with an ideal current. In the fixture the
model core is within 0.9 dB of the transistors at code 127 (see Even order of
the transconductor). The splitter's DC transfer is not the cause, and the
fixture's own HD2 source has not been found. The map's permitted peak at
code 127 (4.7 uA at tt, 3.8 uA at ss_cold) is therefore still above the
transistors' (about 3.5 uA at tt, interpolated on log amplitude between 2
and 5 uA), so it must not go into the datasheet at high codes as it is.

At code 1 the map reads up to 2.6 dB more THD than the transistors (at
0.25 uA) and never more than 0.1 dB less, so its peak there is on the safe
side. Both are past -36 dB at 0.25 uA.

At code 26 the map reads 3.0 to 5.1 dB less THD than the transistors from
0.25 to 2 uA, where h_2 is small (it changes sign near code 15). At 5 and
8 uA it reads 1.9 and 4.2 dB more, where the tanh and the class-A limit of
the copies (``ib`` of 8.3 uA) set the model's distortion. Its peak at code 26
(7.2 uA) is on the safe side of the transistors' (above 8 uA).
