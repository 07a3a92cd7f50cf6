Design failures
===============

Each entry is a failure met while designing, with its cause and the fix taken.
Figures name the run that showed them.

Splitter
--------

Cascode bias diodes far too weak
   The first cut biased the PMOS cascodes from a W/L = 1/8 PMOS diode at 5 uA,
   which put their gate line at 0.25 V (splitter block run, tt). The NMOS
   cascode line sat at 1.2 V for the same reason. Both diodes were resized
   (PMOS 0.5/2, NMOS 0.42/8 at 1.25 uA) and now sit near 0.94 V and 1.01 V.

Copy error from unequal drain voltages
   With the sense device uncascoded, its drain sat at the input (0.95 V) while
   every copy sat under a cascode at about 1.44 V. The weak-inversion lvt PMOS
   output conductance then gave a -0.94 dB copy gain (splitter block run, tt).
   A matching cascode on the input path equalises the drain voltages and the
   error fell to -0.01 dB.

Regulated input unstable with the electrode capacitance
   A PMOS sense device driven by a Miller-compensated error amplifier sees the
   electrode's 5 pF on its drain. The second pole sits at gm/5 pF, so the loop
   had 21 degrees of phase margin and +8 dB of gain peaking at 4 MHz, and any
   Miller capacitor large enough for 45 degrees raised the input impedance to
   2.8 kOhm at 1 MHz (splitter block runs, tt). The input was rebuilt as a
   regulated common-gate PMOS, whose source presents 1/gm to the electrode, with
   an NMOS source follower shifting the amplifier output down to its gate.

Regulation amplifier with too much gain at high frequency
   The regulated common-gate input with a plain mirror-loaded amplifier crossed
   over at 55 MHz with 8 degrees of margin (splitter block run, tt). A series RC
   from the amplifier output to VSS (75 kOhm, 0.65 pF) keeps full gain below
   3 MHz and a gain near 4 above it. The loop now crosses near 9 MHz with about
   95 degrees, and the input impedance is 0.9 kOhm at 1 MHz.

Splitter loop crossing over at 160 MHz in the whole circuit
   On its own, with an ideal CM source, the input loop crossed over near
   24 MHz with 78 degrees. In the whole circuit it crossed at 178 MHz with
   20 degrees (stab bench, tt). The electrode's 5 pF returns to CM, and above a
   few MHz the CM driver no longer holds CM, so the input node loses the
   capacitance that set the loop's dominant pole. A 60 fF capacitor at the
   amplifier output rolls the loop off above 20 MHz whatever CM does. The
   splitter alone with the bias block now shows 107 degrees, and 55 degrees
   with an ideal CM.
