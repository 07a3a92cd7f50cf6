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
over from one corner to another.

Equations
---------

X port. X follows Y through a resistance and an inductance. The inductance is
the X loop's falling gain seen from the port, taken at f0:

.. math::

   V_X = V_Y + V_{OX} + r_X I_X + L_X \frac{dI_X}{dt}

Z copies. The sense device carries the class-A bias ``ib`` plus I_X and
cannot go below zero, so every copy follows I_X down to ``-ib`` only. A smooth
maximum with a knee of 0.1 ``ib`` makes the limit, and its slope at rest is
scaled back to one. One pole ``tz`` stands for the X-to-Z transfer, then each
copy k has its own gain, DC error, conductance and capacitance:

.. math::

   s(u) = \tfrac{1}{2}\left(u + \sqrt{u^2 + 0.01}\right), \qquad
   I_C = I_B \frac{s(1 + I_X/I_B) - s(1)}{s'(1)}

.. math::

   (1 + s\,t_Z)\,I'_C = I_C, \qquad
   I_{Zk} = \alpha_k I'_C + E_k - g_{Zk}(V_{Zk} - V_Y) - C_{Zk}\frac{dV_{Zk}}{dt}

Transconductor. The tail current I_S comes from the IS pin, which the DAC
pulls down from ``vtail`` through ``rtail``. Gm is a smooth function of I_S
with a weak-inversion, a square-law, a degeneration and a high-current term.
The output saturates at ``kvl`` I_S through a tanh, and one pole ``tp`` stands
for the mirror:

.. math::

   \frac{1}{G_m} = \frac{a}{I_S} + \frac{b}{\sqrt{I_S}} + R + c\sqrt{I_S}, \qquad
   V_L = \frac{k_{VL} I_S}{G_m}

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
   I_{ON} = I_O - g_O(V_{ON} - V_Y) - C_O\frac{dV_{ON}}{dt}

For small inputs this is G_m v_d + G_m h_2 v_d^2, with v_d = V_Y - V_ZP - V_OS.

ccta1's conveyor runs only with EN3 set, as in the circuit. The model has no
power-down and ignores PDA and CLAMP.

Characterisation
----------------

The bench first runs the transistor filter exactly as the ac bench does (code
26 on both DACs, BP mode) and keeps its f0 and operating point. Then it drives
the pins of the extracted core with ideal sources at that operating point,
both CCTAs open-loop, in one deck:

- Gm against I_S from one DC sweep of each tail, stepped evenly in log I_S
  from 0.5 to 250 uA at +2 mV and -2 mV of input. The four Gm terms are fitted
  for relative error from 0.6 to 100 uA (codes 1 to 127).
- h_2 against I_S from a second tail sweep at -20, 0 and +20 mV of input,
  as the second difference over the first. The four terms are fitted for
  absolute error from 0.6 to 100 uA, because h_2 changes sign near code 15.
  The 20 mV step keeps the second difference well above the solver's
  tolerance. The tail takes 17 points here instead of 81, because every DC
  point of the deck needs gmin stepping at ff_hot. The two sweeps then take
  38 s at ff_hot and 14 s at ss_cold.
- ``kvl`` and ``vos`` from a DC sweep of the input over +-0.4 V at the code 26
  tail.
- rX, V_OX, the copy gains, the copy DC errors and ``ib`` from a DC sweep of
  I_X from -16 to +12 uA with every Z pin held at its operating voltage
  (ccta1 with EN3 set).
- Conductances at 1 kHz and capacitances at f0 from an AC run on each Z and O
  pin. L_X from the X impedance at f0.
- ``tp`` from the phase of each OTA's transfer at f0, and ``tz`` from the
  phase of the copy that closes each loop (ZN of ccta2, ZP of ccta1) against
  I_X.

The admittance of nodes A and B at f0 is then taken twice, once on the
extracted core and once on the model without extra admittances, with A and B
held by voltage sources and every other pin wired as in ``kulbiquad_core``.
The difference is put into the model as a capacitance and a conductance on A
and on B, and a capacitance from B to A (``cxa``, ``gxa``, ``cxb``, ``gxb``,
``cxba``).

The bench writes the fitted model cards to ``model_params.spice`` and every
figure to ``model_params.txt`` in its run folder, then runs the model filter
in the ac bench's deck and prints its f0 (``f0_model_khz``), the f0 error
against the transistors (``f0_err_pct``), its Q (``q_model``) and the Q shift
(``qshift_pct``). A failed simulation, an unparsed file or a missing value
stops it with a non-zero exit. The Q shift is a stretch figure, so a failure
there is logged and leaves only that figure out.

Parameters per corner
---------------------

From ``signoff sim signoff/kulbiquad.toml model --corner CORNER`` at tt,
ss_cold and ff_hot, 2026-12-24, on the extracted core. The h_2 rows, the
comparison and the Q shift below come from the runs after the even-order term
was added, the rest from the runs before it, whose sweeps did not change. The
OTAs and the copies of both CCTAs are drawn alike and the extraction holds no
resistance, so their DC fits agree to every printed digit.

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - ss_cold
     - ff_hot
   * - rX of ccta1, ccta2 (Ohm)
     - 293, 235
     - 195, 189
     - 459, 356
   * - L_X of ccta1, ccta2 (uH)
     - 78, 77
     - 62, 68
     - 96, 94
   * - class-A bias ``ib`` (uA)
     - 8.16
     - 7.89
     - 8.40
   * - copy gains of ccta2 (ZP, ZN, ZN2)
     - 1.001, -1.000, -1.000
     - 0.999, -1.000, -1.000
     - 1.001, -1.000, -1.000
   * - copy DC errors of ccta2 (ZP, ZN, ZN2, nA)
     - 23, 44, 47
     - 45, 49, 52
     - 29, 40, 43
   * - copy conductances of ccta2 (ZP, ZN, ZN2, nS)
     - 26, 15, 16
     - 34, 21, 20
     - 23, 13, 15
   * - Gm terms a (V), b (V/A^0.5), R (kOhm), c (kOhm/A^0.5)
     - 0.0668, 0.871, 13.5, -312
     - 0.0573, 0.872, 14.6, -348
     - 0.0788, 1.32, 12.2, -261
   * - Gm fit error, codes 1 to 127
     - 0.44 %
     - 0.29 %
     - 0.46 %
   * - Gm error of the fitted form at 250 uA
     - 24 %
     - 74 %
     - 2.1 %
   * - h_2 terms h_a (A^0.5/V), h_b (1/V), h_c (1/(V A^0.5)), h_d (1/(V A))
     - -1.05e-3, 0.520, -102, 1.10e4
     - -4.74e-4, 0.411, -113, 1.38e4
     - -1.27e-3, 0.348, -30.2, 4.39e3
   * - h_2 fit error, codes 1 to 127 (1/V)
     - 0.025
     - 0.012
     - 0.050
   * - h_2 at 100 uA, extracted core (1/V)
     - 0.51
     - 0.52
     - 0.43
   * - ``kvl``, V_OS (mV)
     - 0.989, -1.6
     - 0.989, 3.8
     - 0.987, -7.2
   * - g_O (uS), C_O of ccta1 (fF)
     - 1.42, 196
     - 1.39, 204
     - 1.51, 187
   * - ``tp`` of ccta1, ccta2 (ns)
     - 3.9, 4.0
     - 3.3, 3.4
     - 4.5, 4.7
   * - ``tz`` of ccta1, ccta2 (ns)
     - 4.8, 0.09
     - 4.2, 0.07
     - 6.0, 0.14
   * - ``cxa`` (fF), ``gxa`` (nS)
     - -209, 118
     - -158, 136
     - -297, 70
   * - ``cxb`` (fF), ``gxb`` (nS)
     - 149, -7.0
     - 151, -3.8
     - 148, -10
   * - ``cxba`` (fF)
     - 67
     - 66
     - 68

``cxb`` and ``cxba`` are the OTA gates, drains, clamps and wiring that the
design review expected (about 0.2 pF on B and 50 fF from B to A). ``cxa`` comes
out negative, because node A also carries the damping loop through ccta2's X
port, and what is left of that loop's phase lag at f0 reads as a negative
capacitance. It is kept as measured.

Comparison with the transistors
-------------------------------

At the 1 MHz code (26 on both DACs), model filter against the transistor
filter in the same deck, from the three runs above:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - f0, transistors (kHz)
     - 981.0
     - 847.2
     - 1144.8
   * - f0, model (kHz)
     - 977.8
     - 845.0
     - 1139.5
   * - f0 error (limit 5 %)
     - 0.33 %
     - 0.26 %
     - 0.46 %
   * - f0, model without extra admittances (kHz)
     - 981.2
     - 849.6
     - 1138.0
   * - Q, transistors and model
     - 0.985, 0.996
     - 0.976, 0.985
     - 0.991, 1.006
   * - gain at f0, transistors and model (dB)
     - +0.12, +0.13
     - -0.15, -0.13
     - +0.30, +0.31

Before the OTA and copy poles were in the model, Q read 0.949 against 0.985 at
tt, because the loop's excess phase was missing. The f0 error was 0.23 % then.

The own row ``model_f0_own`` holds the model's f0 at tt to 950 to 1050 kHz,
the band of ``main_f0``. The model is characterised on whatever core is
drawn, so its f0 error stays small under a circuit slip, while its own f0
moves with the core. The planted fault ``ccta2_degeneration_half`` draws
ccta2's degeneration resistor at half length. With the patch applied to a
copy of the project and ``make layout`` run, ``signoff sim
signoff/kulbiquad.toml model --corner tt`` (2026-12-24) gave a transistor f0
of 1235.0 kHz and a model f0 of 1228.1 kHz, so ``model_f0_own`` is missed
while the f0 error stays at 0.55 %. The transistor Q in the same run is 0.79,
below the lower limit of the ``q`` row (0.85), though the ac bench itself was
not run on the fault.

Even order of the transconductor
--------------------------------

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
the model bench runs above, 2026-12-24. The transistor figures are those of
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

Q shift at constant IS1 IS2
---------------------------

No code pair reaches Q = 2 at constant IS1 IS2, so the bench runs the model
core alone, as the code map does, with ideal tails and an ideal input current
into node A. It searches the ratio IS1/IS2 with the product held at
the code 26 value, by a secant on the log of the ratio, limited to 12 steps,
once for Q = 1 and once for Q = 2, and prints the f0 shift between them.

.. list-table::
   :header-rows: 1

   * - Corner
     - IS1/IS2 at Q = 1
     - f0 at Q = 1 (kHz)
     - IS1/IS2 at Q = 2
     - f0 at Q = 2 (kHz)
     - Q shift (stretch limit 3 %)
   * - tt
     - 0.99
     - 976.3
     - 66.8
     - 739.2
     - 24.3 %
   * - ss_cold
     - 1.03
     - 844.0
     - 94.2
     - 639.7
     - 24.2 %
   * - ff_hot
     - 0.95
     - 1137.4
     - 45.3
     - 867.0
     - 23.8 %

The stretch row is missed by a factor of eight. Q = 2 needs gm1 four times
gm2, and the degenerated Gm grows far more slowly than I_S (about as
1/(a/I_S + R)), so the ratio of the tails must be 45 to 94 instead of 4. At
a constant product the geometric mean of the two Gm then falls, and f0 with
it. Only a transconductor whose Gm is proportional to I_S over the whole
range would hold f0 at a constant product. Note
that the Q = 2 points put one tail at about 130 to 180 uA, past the top code, where
the Gm form is extrapolated (errors in the table above), so these shifts are
the model's and not a transistor figure. The row is a stretch row, so it
gates nothing and has no pending entry.

Code map
--------

``make codemap`` (outside CI) runs the model bench at tt, ss_cold and ff_hot,
copies each run's parameters to ``build/codemap/CORNER`` and runs
``model/codemap.py``. That script drives the model core alone with ideal tails
(code times the DAC unit, which is the code 26 tail over 26 at that corner)
and an ideal input current into node A, and writes
``build/codemap/codemap.csv``:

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

The map was made from the three model bench runs above (their parameter
files copied to ``build/codemap``) by ``python3 model/codemap.py
build/codemap``, 2026-12-24. It holds 127 Q = 1 rows and about 2600 Q pairs at
each corner and took 5 minutes. The transistor figures are those of the
``signoff run signoff/kulbiquad.toml`` of commit e40e147 (span and thd_hi) and
of the model bench runs above (code 26).

.. list-table::
   :header-rows: 1

   * - Check
     - tt
     - ss_cold
     - ff_hot
   * - f0 at code 1, transistors and model (kHz)
     - 141, 143.1
     - 140, 141.8
     - 139, 142.4
   * - f0 at code 26, transistors and model (kHz)
     - 981.0, 976.2
     - 847.2, 844.1
     - 1144.8, 1137.3
   * - f0 at code 127, transistors and model (kHz)
     - 1398, 1376
     - 1185, 1155
     - 1686, 1665
   * - Q at code 26, transistors and model
     - 0.985, 1.002
     - 0.976, 0.997
     - 0.991, 1.009
   * - gain at f0 at code 26, transistors and model (dB)
     - +0.12, +0.21
     - -0.15, +0.10
     - +0.30, +0.36
   * - THD for 5 uA at f0 of code 127, transistors and model (dB)
     - -32.7, -35.1
     - -29.8, -33.3
     - -38.3, -37.7
   * - permitted peak at code 1, 26 and 127, model (uA)
     - 0.21, 7.3, 4.5
     - 0.20, 7.1, 3.7
     - 0.19, 7.3, 5.9

The map's f0 stays within 2.5 % of the transistors at codes 1, 26 and 127, at
every corner. Its Q and gain at code 26 read a little higher than in the model
bench, because the map drives node A with an ideal current and leaves out the
splitter. At the one pair that the design review worked by hand, (52, 13), the
map gives Q 1.22 and f0 943.5 kHz at tt, 3.4 % below code 26.

The THD rows come from the map's THD check, ``python3 model/codemap.py --thd
build/codemap_thd CORNER``, run on the parameter files of the model bench runs
after the even-order term was added (2026-12-24). It runs the transients of
the map at codes 1, 26 and 127 only and takes a few seconds. The other rows
are from the full map before the term, which does not change them.

.. list-table::
   :header-rows: 1

   * - THD at tt, model and transistors (dB)
     - code 1
     - code 26
     - code 127
   * - 0.25 uA
     - -34.3, -34.7
     - -77.3, -72.0
     - -61.3, -59.2
   * - 0.5 uA
     - -28.0, -27.4
     - -71.2, -66.0
     - -55.3, -53.2
   * - 1 uA
     - -18.4, -17.2
     - -64.7, -60.0
     - -49.3, -47.2
   * - 2 uA
     - -11.7, -11.1
     - -57.3, -54.0
     - -43.3, -41.1
   * - 5 uA
     - -8.3, -8.8
     - -44.2, -45.5
     - -35.1, -32.7
   * - 8 uA
     - -7.7, -8.1
     - -32.3, -36.7
     - -27.9, -27.0

At code 127 the map now reads 2.1 to 2.4 dB less THD than the transistors at
tt up to 5 uA. For 5 uA it reads 3.5 dB less at ss_cold and 0.6 dB less at
ff_hot. Most of the difference at tt comes from the macro fixture, which the
map leaves out by driving node A with an ideal current. In the fixture the
model core is within 0.9 dB of the transistors at code 127 (see Even order of
the transconductor). The splitter's DC transfer
is not the cause, and the fixture's own HD2 source has not been found. The
map's permitted peak at code 127 (4.5 uA at tt, 3.7 uA at ss_cold) is
therefore still above the transistors' (about 3.5 uA at tt, interpolated on
log amplitude between 2 and 5 uA), so it must not go into the datasheet at
high codes as it is.

The whole map was run again on the same parameter files (``python3
model/codemap.py build/codemap_thd``, 2026-12-24, about 6 minutes with two
ngspice processes) and gives the same figures at codes 1, 26 and 127. The
permitted peak now rises with the code to its largest value at code 37
(7.5 uA at tt, 7.3 uA at ss_cold, 7.6 uA at ff_hot) and then falls as h_2
grows, to 4.5, 3.7 and 5.9 uA at code 127.

At code 1 the map is within 1.2 dB of the transistors at every amplitude.
Both are past -36 dB at 0.25 uA. The map's amplitudes now start at 0.05 uA,
and its permitted peak at code 1 is 0.21 uA at tt, 0.20 uA at ss_cold and
0.19 uA at ff_hot (code map of 2026-12-24, made from the model bench runs of
commit 0798021). A peak below the lowest amplitude would be written as
<0.05.

At code 26 the map reads 3.3 to 5.3 dB less THD than the transistors from
0.25 to 2 uA, where h_2 is small (it changes sign near code 15). At 8 uA it
reads 4.4 dB more, where the tanh and the class-A limit of the copies
(``ib`` of 8.2 uA) set the model's distortion. Its peak at code 26 (7.3 uA) is on the safe side of
the transistors' (above 8 uA).
