Design review
=============

The plan was reviewed before design work by reviewers who took no part in it.
They worked concrete cases through it by hand and reported only faults they
could show. A second review of the plan added three cases, and a third took
the drawn core, the model and the sequencer flow. The tables keep each failing
case, its severity, the fix we took and the run that covers it. The figures of
the first two tables come from the ``signoff run`` of commit e5d2b65, on
schematic netlists. Those of the third come from the ``signoff run`` of commit
e40e147, with the core drawn and extracted.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - #
     - Failing case
     - Severity
     - Fix taken
     - Covering run, figure at tt
   * - R1
     - With the 1 MHz code at 40 of 63, the top code gives only 0.80 to
       0.92 MHz at ss_cold, and less at ss 85 C.
     - blocks f0_top
     - 7-bit DACs (codes 1 to 127) and a 1 MHz code of 26. The transconductor
       degeneration carries no DC, so it costs no tail headroom. In the biquad
       block runs, 1 MHz was reached at code 54 at ss_cold and at code 79 at
       ss 85 C.
     - span bench at every corner: f0 at code 127 is 1500 kHz (1277 kHz at
       ss_cold), at code 1 it is 142 kHz. The ss 85 C and ff -20 C crossings
       are not yet run as whole-circuit benches (pending).
   * - R2
     - d_cosim draws no supply current, so a power-down bench built on it would
       pass a sequencer whose clocked flops draw microamps.
     - blocks pd_current, false pass
     - CLK is gated by PD at the pin and the flops are held in reset. The pd
       bench runs the Yosys mapping of the sequencer as kit cell netlists with
       CLK at 8 MHz.
     - pd bench: 1.3 nA at tt, 12.2 nA at ff_hot.
   * - R3
     - Four non-dominant poles at 30 MHz add 7.6 degrees of loop lag, and the
       regulated input's inductive impedance adds up to 0.7 dB, so Q and the
       gain at f0 run high at ff_hot.
     - blocks main_gain
     - The series Rz was left out, because it lowered Q to 0.89 (failure
       notes). The core's non-dominant poles did not come out above 30 MHz:
       the conveyor's X-to-Z current transfer peaked +26 % at 7.4 MHz, with the
       X loops crossing over at 7 to 11 MHz (third review, D6). The X loops
       were made faster, and on the drawn core they cross over at 16 to
       29 MHz. The peaking at f0 came from the VCM and CM drivers and the
       input loop, and those were rebuilt (failure notes).
     - ac bench at every corner: Q 0.95, gain +0.23 dB (+0.44 dB at ff_hot).
   * - R4
     - A large, slow output copy carrying 5 uA on about 8 uA gives HD2 of -32
       to -38 dB at ff_hot.
     - blocks thd
     - The two Z- copies share the sense gate, each copy is 25 um2 at W/L = 1,
       and the large devices are the static cancel sources.
     - thd bench at every corner: -46.4 dB (-41.5 dB at ff_hot).
   * - R5
     - The offset budget added to 349 nA and a design on budget fails one 30
       sample run in eight.
     - degrades margin
     - The offset is the mismatch of the two Z- paths only, with standard-VT
       NMOS copies and 432 um2 PMOS cancel sources.
     - offset bench, 30 seeds at tt: mean + 3 sigma 184 nA.
   * - R6
     - At ss_cold and codes 63 to 127 a cascoded DAC sink is in triode under
       the OTA tail and IS falls short.
     - blocks f0_top
     - DAC units are uncascoded pairs of a wide lvt device over a standard-VT
       device on one gate, which saturate at 0.12 V. VCM sits at 0.95 V.
     - idac bench with the tail held at 0.15 V, code 127: -0.80 % (-0.74 % at
       ss_cold). The span bench covers the top code in the whole circuit.
   * - R7
     - If the electrode returned to VCM, its 5 uA at f0 would ripple every
       reference and Y input.
     - blocks thd or gain
     - A separate class-AB CM driver takes the electrode return; VCM drives
       gates only.
     - ac and thd benches with the source returned to CM; the stab bench
       measures the CM loop: 48 degrees at tt, 45.4 degrees at ff_hot.
   * - R8
     - A VDD ramp with PD low clears no flop, so READY can rise on an unbiased
       filter.
     - degrades margin
     - Use rule: PD is high while VDD ramps.
     - startup bench ramps VDD with PD high and then releases PD: 4.4 us to
       settle. The sequencer's reset test holds PD high from time zero in
       Icarus, on the RTL and on the mapped cells: no unknown output
       (``signoff sim signoff/kulbiquad.toml seq``, 2026-12-24).
   * - R9
     - 5 uA peak at the 250 kHz code clips both OTAs, whose tails are 1.3 to
       5 uA.
     - outside the binding rows
     - The permitted input peak is about IS/4 per code and never above 5 uA.
     - Code map of 2026-12-24 (model bench runs of commit 0798021): the
       permitted peak is 0.21 uA at code 1, 0.57 uA at code 2 (the 250 kHz
       code) and 7.3 uA at code 26 at tt, tabled per code in the
       datasheet. The top-code case is covered below.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - #
     - Failing case
     - Severity
     - Fix taken
     - Covering run, figure at tt
   * - 1
     - Only the splitter could clamp at wake-up, and node B, left at VSS after
       a long power-down, slews for microseconds after CLAMP falls. The 250 kHz
       code is then not settled at READY.
     - blocks ready_settled at low codes
     - Both CCTAs have a CLAMP switch from ZP to Y, so nodes A and B start at
       VCM. The splitter's outputs are off while CLAMP is high.
     - wake_low bench, the 250 kHz code (2) with A and B starting at VSS:
       READY at 12.0 us, amplitude error 0.15 % (worst corner).
   * - 2
     - No bench ran LP or BR, so a wrong-polarity conveyor copy or a dead I1
       or I3 gate would ship with every row met.
     - blocks LP and BR
     - ac_lp and ac_br benches at every corner; the stab bench measures every
       loop in BR with EN3 set, and the startup bench runs in BR.
     - ac_lp: 0.00 dB and 173.6 degrees at a tenth of f0. ac_br: -0.09 dB at
       a tenth of f0 and a 57 dB notch; +1.25 dB at three times f0, which
       misses its +1 dB limit (pending).
   * - 3
     - The IS/4 rule permits input peaks that cut off the fixed class-A stages
       at high codes.
     - blocks THD at high codes
     - The use rule caps the peak at 5 uA whatever the code.
     - thd_hi bench, 5 uA at f0 of code 127: -33.1 dB at tt, -30.6 dB at
       ss_cold. The cap is not enough at the top codes, so the case is still
       open and listed.

Third review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - #
     - Failing case
     - Severity
     - Fix taken
     - Covering run, figure
   * - D1
     - The startup bench read device currents inside the core, which
       extraction renumbers, so every run on the drawn core would be void.
     - blocks startup
     - 0 V probes on the core's IB2, IB3, IS1, IS2 and VDD pins in the top
       netlist; the bench reads those.
     - startup bench on the extracted core: 3.96 us at tt, 3.99 us at ff_hot.
   * - D2
     - About 0.2 pF on A and B beyond C1 and C2 is missing from a model with
       only Z conductances, so its f0 reads about 3 % high.
     - degrades model_f0
     - The model bench measures each integrating node's admittance at f0 on
       the extracted core, less the model's own, and puts the difference into
       the model.
     - model bench in the ``signoff run`` of commit a15c592: 149 fF on B and
       67 fF from B to A at tt; model f0 within 0.32 % of the transistors
       (0.25 % at ss_cold, 0.46 % at ff_hot).
   * - D3
     - No in-range code pair reaches Q = 2, and a linear Z copy would permit
       5 uA at code 127.
     - stretch row and datasheet
     - Q shift with continuous tails, and Z copies that saturate, in the
       model.
     - model bench of commit 0798021 at every corner: Q shift 24.3 % at tt
       (23.8 to 24.2 % elsewhere), missed and recorded. Code map of the same
       runs: 4.5 uA permitted at code 127 at tt against about 3.5 uA on the
       transistors, so the datasheet takes the transistor figure above code
       64. thd_hi on the drawn core: -32.7 dB at tt, -29.8 dB at ss_cold
       (open, listed).
   * - D4
     - MIM top plates wired in met1 to met3 stay open, since sky130A contacts
       them from met4 only.
     - blocks lvs
     - Every top plate, C1, C2 and both compensation capacitors, is reached
       through via3 and met4, and other met3 keeps 1.6 um or more from a MIM.
     - drc and lvs of ``signoff/core.toml``: no error in Magic or KLayout, 182
       devices and 22 ports match.
   * - D5
     - A fault aimed at model_f0 moves model and transistors together, and a
       common-centroid slip is invisible to a capacitance extraction.
     - a fault that cannot be caught
     - The layout fault leaves one C2 unit open and is aimed at LVS. The
       model-moving fault comes with the model.
     - faults check of ``signoff/core.toml``: caught by lvs. faults check of
       the ``signoff run`` of commit a15c592: ccta2's degeneration resistor
       at half length is caught by the model's own f0 row (1228 kHz against
       950 to 1050 kHz at tt).
   * - D6
     - Both X loops crossed over at 7 to 11 MHz, so the BP response flattened
       above f0 and BR at 3 f0 reached +1.52 dB.
     - misses two own rows
     - Sense device and copies at L = 2.5, a stronger error amplifier in
       ccta2 and compensation retuned on the extracted core. A row on the BP
       rejection at 5 f0.
     - stab, ac and ac_br on the drawn core: least margin over every loop
       57.9 deg at ff_hot and 52.3 deg at the ff -20 C crossing
       (``doc/crossings.rst``); rejection 13.5 to 14.0 dB; BR at 3 f0 +0.05
       to +0.23 dB. thd_hi stays open (D3).
   * - D7
     - The CM driver had 45.4 deg at ff_hot and about 20 deg with 5 pF from CM
       to VSS.
     - blocks stability after extraction
     - The CM driver's compensation capacitor sits on CM, so a load only
       lowers the crossover. The stab bench adds 0, 5 and 20 pF from CM to
       VSS, and the README states that load range.
     - stab bench on the drawn core, all load cases: 64.5 deg at tt, 57.9 deg
       at ff_hot (the X2 loop is then the least).

Review of the drawn build
-------------------------

The landed build was reviewed again, one area to each reviewer (layout and
extraction, the model, the logic and its flow, the documents), together with
the plan for fine codes and the f0 calibration. The rows below are the
findings that the offset, fine-code and model work covers, with S1 a
crossing case and S2 a bench error found after it. The figures come
from ``.ci/run`` on a clean clone of commit 89d6cb1 unless a row names
another run. The findings on the routed sequencer, the datasheet's permitted
peak and the calibration stay open for the work that follows.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - #
     - Failing case
     - Severity
     - Fix taken
     - Covering run, figure
   * - T1
     - The compensation MIMs kept the generator's full met4 plate, which the
       extraction counts as about 5 % phantom wiring. Cc was tuned on it.
     - degrades stability margin
     - Both are drawn with two met4 bands like the array units. ccta1's grew
       to 11.25 um to restore its capacitance, and ccta2's was retuned with
       its new copies (19 um, damping resistor l = 6).
     - stab on the extracted core: least margin 64.6, 64.1 and 61.8 deg at
       tt, ss_cold and ff_hot. ``signoff/core.toml``: DRC and LVS clean.
   * - T2
     - A, B and X2 are joined outside the drawn core, but their wire
       estimates had been dropped.
     - netlist incomplete
     - The filter wiring carries 20 fF on A, 25 fF on B, 8 fF from A to B,
       and 20 fF on X1 and on X2.
     - ac and stab at every corner: Q 0.972 to 0.977, gain -0.13 to
       +0.26 dB, margins as in T1.
   * - T4
     - The model's output conductance, OTA pole, linear range and offset
       were taken at the code 26 tail, so Q read 16 % low at code 1.
     - blocks the model over the code map
     - Every tail-dependent parameter and the IS pin's voltage are fitted
       functions of IS over codes 1 to 127 at the corner.
     - model bench, own rows at coarse codes 1, 2 and 127: f0 within 2.9 %
       and Q within 3.4 % at every corner, except Q at code 127 at ff_hot
       (6.1 %, open and listed in the pending list).
   * - T5
     - The extra node admittances were the residual between transistor and
       model filters, which hid a tracking error.
     - a tracking error hidden
     - A and B are measured as node admittances of the extracted core with
       every CCTA terminal held and the damping loop open. The bias current
       into the IB pins is read from the bias block.
     - the same rows. A 10 % cut in ccta2's ZP copy in the tt model card now
       reads Q 12 to 13 % high at all four codes (model filter rerun by hand
       on the card of commit 5b06e22).
   * - T6
     - The Q shift was taken past the top code with ideal tails.
     - a stretch figure that is not measured
     - Code pairs of constant product (12, 12) to (72, 2), interpolated to
       Q = 2 and never past the top code, printed with the Q reached.
     - model bench: 23.3, 24.6 and 20.0 % (Q reached 2, 1.91 and 2). The
       stretch row stays missed.
   * - T11
     - The offset row passed on CI's draw only, with a pooled sigma of about
       133 nA.
     - blocks the offset row on other draws
     - ccta2's sense device and copies are two fingers of W = 1, L = 4 each,
       a lower gm/ID at less gate area than before, so the X2 loop keeps its
       margin. The NMOS copies set the offset alone (failure notes).
     - offset rows at tt: 204 nA (sigma 66 nA) on CI's draw of 30, 219 nA
       (sigma 71 nA) on 100 samples, 195, 290 and 292 nA on seeds 2 to 4.
   * - C1
     - A fine DAC of exactly one unit leaves gaps at most coarse carries
       under the unit's 2.1 % mismatch.
     - blocks the fine-code row
     - Seven fine bits of a unit / 64 spanning two units, strings of one
       device on the coarse gate line under one lvt shield a bit.
     - fine_gap, 30 samples at tt: largest reachable gap 1.49 to 1.63 %.
       fine_step at every corner: 0.57 to 0.64 % near 250 kHz.
   * - S1
     - Slow devices at 1.71 V and 85 C: THD -33.8 dB at code pair 26
       (commit 3e02de7). ccta2's error amplifier switch dropped 0.22 V.
     - blocks thd
     - The switch is W = 8 and drops 46 mV.
     - thd_slow_hot: -47.1 dB, CI run of c22d129.
   * - S2
     - ac_br read the gain at 100 MHz, the sweep's end, as the notch.
     - misstates br_notch
     - Least gain on a fine sweep from half to twice the null's place.
     - ac_br on d19bec9: 25.4, 29.7, 21.7 dB (tt, ss_cold, ff_hot).
