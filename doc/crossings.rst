Crossings
=========

The locked corners pair slow devices with low supply, cold and high resistors
and capacitors (ss_cold), and fast devices with high supply, heat and low
passives (ff_hot). The specification's ranges also allow the crossings below,
so each block's short bench was run once at each of them, outside CI, with
``make crossings`` (configuration ``signoff/crossings/crossings.toml``).

.. list-table::
   :header-rows: 1

   * - Crossing
     - Devices
     - VDD
     - Temperature
     - Resistors and capacitors
   * - ss_hot
     - ss
     - 1.71 V
     - 85 C
     - high
   * - ff_cold
     - ff
     - 1.89 V
     - -20 C
     - low
   * - ff_hot_low_vdd
     - ff
     - 1.71 V
     - 85 C
     - low
   * - ss_low_rc
     - ss
     - 1.71 V
     - -20 C
     - low
   * - ff_high_rc
     - ff
     - 1.89 V
     - 85 C
     - high

The benches are ac (splitter and core), span (DACs in the circuit and the
f0 reach), idac (the DAC at code 127 with its output held at 0.15 V), stab
(every loop, with 0, 5 and 20 pF on CM), startup (bias) and pd (power-down
with the sequencer's cells). The core is the extracted drawn core, and the
other blocks are schematics. Mismatch samples were not run at the crossings.

Results
-------

Run: ``make crossings`` on the design of the drawn core with the retuned
conveyors and the CM driver rework (the netlists of commit e40e147),
2026-12-24. Every row listed here is met at every crossing. The main f0 row
is held at tt alone, so its value at a crossing is printed only as the ac
figure.

.. list-table::
   :header-rows: 1

   * - Bench, figure
     - Limit
     - ss_hot
     - ff_cold
     - ff_hot_low_vdd
     - ss_low_rc
     - ff_high_rc
   * - ac, f0 (kHz)
     - tt only
     - 760.9
     - 1281.5
     - 1139.2
     - 1327.0
     - 734.8
   * - ac, Q
     - 0.85 to 1.2
     - 0.976
     - 0.994
     - 0.991
     - 0.992
     - 0.979
   * - ac, gain at f0 (dB)
     - -2 to +1
     - -0.09
     - +0.28
     - +0.28
     - +0.16
     - -0.01
   * - ac, rejection at 5 f0 (dB)
     - at least 12
     - 13.5
     - 13.9
     - 14.2
     - 14.5
     - 13.3
   * - span, f0 at code 1 (kHz)
     - at most 250
     - 109.1
     - 183.5
     - 141.2
     - 182.2
     - 107.5
   * - span, f0 at code 127 (kHz)
     - at least 1000
     - 1082.7
     - 1788.4
     - 1673.1
     - 1878.6
     - 1057.1
   * - idac, error at code 127 (%)
     - -2 to +2
     - -1.18
     - -0.63
     - -0.98
     - -0.74
     - -0.98
   * - stab, least phase margin (deg)
     - at least 45
     - 65.0
     - 52.3
     - 60.2
     - 62.8
     - 59.2
   * - startup, bias settling (us)
     - at most 5
     - 3.96
     - 3.96
     - 3.98
     - 3.95
     - 3.99
   * - pd, power-down current (nA)
     - at most 200
     - 1.5
     - 1.6
     - 11.2
     - 1.0
     - 16.4

The least margins are near the top and bottom of the span: f0 at code 127
is 1057 kHz with fast devices against high passives, and the X2 loop keeps
52 deg at ff_cold.

Failures found and mended
-------------------------

- The first crossing run, on the landed conveyors, lost the BP response at
  code 1 with fast devices and high passives (span, ff_high_rc): the peak
  fell below the sweep and the response turned low-pass. At code 1 each
  transconductor delivers at most 0.35 uA, and the cancel sink at node A
  missed the bias it cancels by 0.65 uA at ff and 85 C, so node A railed.
  The landed design was already marginal there (a gain of 0.31 at 10 kHz at
  ff_hot). The cancel sink now copies a replica of the class-A bias (design
  failure notes), and f0 at code 1 is 107 kHz there.
- The same run could not judge the stab bench at three crossings, because
  the X2 loop on the drawn core starts as an integrator with a slightly
  negative real part. The measurement now reads the sign from the phase.
- The ac bench printed mismatch rows at each crossing and ran 30 samples
  each. The crossings now run without samples, because the specification
  takes mismatch at typical.
