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
(every loop, with 0, 5 and 20 pF on CM), startup (bias), pd (power-down
with the sequencer's cells) and thd (a 5 uA peak at f0 of code pair 26).
The core is the extracted drawn core, and the other blocks are schematics.
Mismatch samples were not run at the crossings.

Results
-------

Run: ``make crossings`` on commit c22d129, 2026-12-25. It ran beside the
clean-clone ``.ci/run`` of the same commit at the lowest priority, and its
ss_hot runs of pd, startup and thd ran out of signoff's 30-minute time-out
for lack of CPU. Those three were run again alone with the same command
(``signoff sim signoff/crossings/crossings.toml BENCH --corner ss_hot
--samples 0``) in a copy of the same tree. Every row listed here is met at
every crossing. The main f0 row is held at tt alone, so its value at a
crossing is printed only as the ac figure.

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
     - 761.2
     - 1280.5
     - 1141.6
     - 1326.0
     - 734.8
   * - ac, Q
     - 0.85 to 1.2
     - 0.971
     - 0.982
     - 0.975
     - 0.984
     - 0.968
   * - ac, gain at f0 (dB)
     - -2 to +1
     - -0.08
     - +0.25
     - +0.26
     - +0.17
     - -0.07
   * - ac, rejection at 5 f0 (dB)
     - at least 12
     - 13.2
     - 13.4
     - 13.5
     - 14.0
     - 12.9
   * - span, f0 at code 1 (kHz)
     - at most 250
     - 108.9
     - 182.7
     - 140.9
     - 181.8
     - 107.1
   * - span, f0 at code 127 (kHz)
     - at least 1000
     - 1085.8
     - 1791.6
     - 1688.5
     - 1883.0
     - 1059.9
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
     - 60.5
     - 63.1
     - 61.1
     - 59.2
   * - startup, bias settling (us)
     - at most 5
     - 3.96
     - 3.97
     - 4.00
     - 3.95
     - 4.00
   * - pd, power-down current (nA)
     - at most 200
     - 1.6
     - 1.6
     - 11.3
     - 1.0
     - 16.9
   * - thd, 5 uA peak at f0 (dB)
     - at most -36
     - -47.1
     - -43.6
     - -44.7
     - -39.2
     - -49.1

The least margins are at the edges of the span and in THD with slow devices
in the cold: f0 at code 127 is 1060 kHz with fast devices against high
passives, the least phase margin is 59.2 deg there, and THD is -39.2 dB with
slow devices at -20 C and low passives, where f0 of code pair 26 is highest
(1326 kHz).

The own row thd_slow_hot moves the thd bench to 85 C, so each crossing also
ran once at 85 C. Slow devices at 1.71 V with low passives read -43.1 dB
there. The other four repeat ss_hot, ff_hot_low_vdd, ff_high_rc and the
locked ff_hot corner, and read the same figures.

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
- The thd bench had never run at the crossings. At ss_hot, on commit
  3e02de7, it read -33.8 dB, because ccta2's error amplifier switch dropped
  0.22 V and left the sense gate short of swing (design failure notes). The
  switch is wider now, and the own row thd_slow_hot holds this case in CI.
