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

Input loop short of margin once CM held the electrode
   With the CM capacitor moved straight onto CM, the electrode's 5 pF became
   a fixed load on IN at high frequency. The input node pole fell near 7 MHz,
   close to the amplifier's own pole, and the loop had 50 degrees at tt
   (stab bench, tt). A larger capacitor at the amplifier output (130 fF) gave
   51 degrees with 20 pF from CM to VSS. The amplifier's gain above 1 MHz was
   lowered instead (140 kOhm and 1.5 pF in place of 240 kOhm and 0.65 pF),
   and the loop now has 65 to 79 degrees over every corner and CM load (stab
   bench, each corner). The input impedance at 1 MHz rose from 0.9 kOhm to
   between 1.15 and 1.31 kOhm (impedance run on the stab fixture, each
   corner). A 175 kOhm resistor held it between 1.03 and 1.20 kOhm but left
   56.5 degrees at ss_cold (stab bench, ss_cold).

Tuning DAC
----------

Single long unit devices
   Units made of one long standard-VT device spread 7 to 8 % between V(IS) of
   0.12 V and 1.0 V at any L from 4 to 20 um (idac block runs, tt). Their
   weak-inversion output conductance depends on the inversion level and hardly
   on L. Each unit is now a 16/1 lvt device over a 16/1 standard-VT device on
   one gate. The lower drain sits near 0.09 V, so the pair behaves like a
   cascode and still saturates at 0.12 V. The worst error is now -1.5 % at tt
   and -2.3 % at ss 85 C at 0.12 V.

Currents read through ideal sources drifted in transients
   DAC currents read through a 0 V source drifted 2 to 7 % in a transient with
   the default trapezoidal integration, while the device currents were right.
   The DAC bench now reads its currents at DC. The start-up bench, which reads
   currents through 0 V sources in a transient, uses gear integration.

Fine DAC from a divided trunk
   The first fine DAC split the current of a two-unit trunk on the coarse gate
   line among 128 lvt devices (W = 2, L = 8), whose drains were steered either
   to IS or to VDD, so that no fine device would ever turn off. With 64 of them
   on IS the trunk's drain sat at 0.117 V, and the bit gave only 87 % of its
   current at V(IS) = 0.15 V and moved 13 % from 0.2 to 1.2 V (DAC decks run by
   hand, tt, ss_cold and ff_hot). To keep the trunk's drain low the dividers
   must together be as wide as the trunk, and 128 of them are then each too
   small to match. The fine bits are now strings of unit devices on the coarse
   gate line, each under an lvt shield scaled to its current.

Fine units on a gate line of their own
   Units biased at a unit / 64 from a second reference diode would match well,
   but that diode carries a unit at most, and the gates of the bits that are
   on (17 to 35 pF) would take 8 us or more to charge after PD falls, against
   READY at 12 us. This was estimated by hand and not simulated. The strings
   keep every fine gate on the coarse gate line, which IU charges.

Strings heavier than their weight
   Strings of 16/1 devices carried 10 to 13 % more than p/s of a unit at every
   bit and corner, and strings of 16/1.1 and 16/1.15 devices as much or more
   (DAC decks run by hand, tt, ss_cold and ff_hot, V(IS) from 0.12 to 0.9 V).
   The string device was narrowed to 14.4 um, and to 13.6 um once the wider
   shields below added about 4 %. The fine LSB is now a unit / 64 within -1.5
   to +0.8 % at the three corners (fine_gap deck run by hand, nominal).

Carry of fine bit 5 short of margin
   With bits 4 and 5 as strings of four devices (4 and 8 devices in all), the
   step at the carry into bit 5 had a sigma of 0.41 fine LSB, and the largest
   gap over 30 samples was 2.03 % at coarse code 1, where 2.4 LSB of room
   leave 3.3 sigma (signoff sim of the fine_gap bench, 30 samples, tt, on that
   first sizing, which was never committed). Strings of eight with 16, 32 and
   64 devices for bits 4 to 6 did not help: the carries into bits 5 and 6
   still had sigmas of 0.32 and 0.35 LSB, and the largest gap was 2.06 %
   (same bench, commit b6c1a38). The spread came from the shields below.

Shield mismatch in every fine bit
   Each bit had one lvt shield sized like a unit's upper half (W/L = 16 p/s at
   L = 1). The strings' top drain then sat at 0.09 V, where the strings are not
   fully saturated, and 20 % more shield width moved bit 5 by 0.7 to 1.5 %
   over the corners (strings run by hand, tt, ss_cold and ff_hot). Shields
   twice as wide per ampere at L = 2 lift that drain to 0.13 V and move the
   bit by 0.1 to 0.3 % for the same width. The nominal carries are now 0.96
   to 1.01 LSB at the three corners (fine_gap deck run by hand). Over 30
   samples the carries into bits 5 and 6 have sigmas of 0.20 and 0.29 LSB,
   and the largest gap is 1.63 %, the first fine step at coarse code 1
   (fine_gap bench, 30 samples, tt, commit 46017dc).

Top fine bit light as strings of four
   With bit 6 as four strings of four and bits 4 and 5 as strings of eight,
   the longer strings ran 0.6 to 1 % heavier, so the step into bit 6 shrank
   to 0.43 to 0.62 LSB (fine_gap deck run by hand, nominal, tt, ss_cold and
   ff_hot) and the f0 step from fine code 63 to 64 read 0.24 to 0.36 % (fine_step
   bench, same corners, uncommitted). Bit 6 is now eight strings of eight, like
   bits 3 to 5.

Narrow strings for the low bits
   Strings of 3.6 um devices would cut bits 0 to 3 from 120 devices to 30, but
   they carried 2 to 13 % less than their weight, by a different amount at
   each corner (strings run by hand, tt, ss_cold and ff_hot). Over bits 0 to 3
   that is up to 1.5 LSB at the carry into bit 4, so the low bits keep
   full-width devices.

Gate load of the fine strings on IU
   Every fine bit that is on hangs its strings on the IU line, up to 27 pF at
   fine code 127 against about 9 pF of coarse gates at code 26, and IU charges
   them from the bias block's 5 uA. After PD falls, IS of both DACs at coarse
   code 25 came within 5 % of its final value in 0.96 us at fine code 0 and in
   2.74 us at fine code 127 (DAC and bias deck run by hand, tt, gear). The
   start-up bench runs at fine code 0 and does not see this. No fix was
   made: the strings of bits 0 to 2 carry nearly half of that gate area for
   7 LSB, and the narrow strings that would shrink them miss their weight
   (above).

Every fine code simulated in the gap bench
   A gap deck that set all 14 code pins and solved 55 codes took 72 to 89 s a
   sample, because every op starts again from gmin stepping (about 1.2 s with
   both DACs). The bench now solves each fine bit alone over coarse code 1,
   every coarse code at fine code 0 and five full codes, at one tail voltage,
   in 21 ops and 14 s. The post sums the bits into every fine code and checks
   the sum against the full codes (within 0.001 % in every sample).

Loop values lost at every op
   Loop counters made with let lived in the plot of the op before and were
   gone once the next op opened a new plot. The gap bench keeps them in shell
   variables.

Bias
----

Cascode bias with two stable states
   A cascode bias line built from a replica of the mirror device had a second
   operating point with the mirror gate near 0 V, which the operating point
   found (bias block run, tt). A single weak lvt diode now sets the line.

Output spike at power-up
   The output currents jumped 60 to 150 % for under 50 ns when PDA fell,
   because the mirror gate lagged the internal supply (bias block run, tt). A
   1 pF capacitor from the mirror gate to the internal supply, and gate lines
   held at that supply in power-down, keep the overshoot under 3.1 %.

Leakage of short PMOS devices
   At ff_hot a pfet_01v8 at L = 0.15 leaks 3.4 nA/um and a pfet_01v8_lvt at
   L = 0.35 leaks 111 nA/um (device runs, ff_hot). Logic PMOS devices use
   L = 0.5 or more, and every block runs its analog PMOS devices from an
   internal rail behind one standard-VT header.

VCM buffer too weak for the signal on its load
   The first VCM buffer was a 5-transistor amplifier with a 1.25 uA tail and
   an output impedance of 88 kOhm at 1 MHz. VCM drives the Y-side gates of the
   transconductors, whose sources swing with the signal, so the signal came
   back through VCM and raised the BP gain at f0 to +1.29 dB at ff_hot (ac
   bench, ff_hot), against +0.78 dB with an ideal VCM. It also took 4 us to
   charge C1 and C2 through the wake clamps. VCM now comes from a two-stage
   amplifier with a 10 uA standard-VT output and a series 1.5 kOhm and 10 pF
   network: 185 to 290 Ohm at 1 MHz, and the gain at ff_hot is +0.44 dB.

CM driver inductive at 1 MHz
   The Miller-compensated CM driver had 1.16 kOhm at +37 degrees at 1 MHz,
   which with the electrode's 5 pF added 0.18 dB of peaking (ac bench,
   ff_hot). It now has a series 4 kOhm and 10 pF network at its output and a
   5.5 uA input stage: 230 to 290 Ohm at 1 MHz, and 45 to 56 degrees of phase
   margin in the whole circuit.

lvt output device of the VCM amplifier
   At ff_hot the lvt output device needed only 0.2 V of gate drive, which took
   the first-stage mirror out of saturation (bias block run, ff_hot). The
   output device is standard-VT, and the mirror loads are standard-VT at the
   same current density, so VCM rests within 2 mV of its reference.

CM referenced to VCM
   With the CM driver's reference on VCM, the opened VCM loop showed
   right-half-plane poles at ss_cold. CM now takes the unbuffered reference.

CM driver unstable with a load capacitor on CM
   The 4 kOhm and 10 pF network gave its zero only while CM carried no other
   capacitance. A capacitor from CM to VSS forms a pole with the 4 kOhm that
   cancels the zero, and the margin fell to 31 degrees with 5 pF and
   25 degrees with 20 pF at tt (stab bench, tt). The capacitor now sits on CM
   with no series resistor, so the output is the dominant pole for every load.

First stage of the CM driver with a series RC load
   A 24 kOhm and 4 pF series network from GP to VSS flattened the first stage
   only above 1.6 MHz. The loop then had about -140 degrees at 1 MHz, CM turned
   inductive there, and the BP gain rose to +0.71 dB with Q at 1.05, against
   +0.23 dB and 0.95 before (ac bench, tt). GP is now loaded by a resistor to a
   diode replica of the output device, which flattens the stage at every
   frequency without a DC current, and the output devices are at half width
   to keep the GP pole high.

CM driver with too little loop gain at 1 MHz
   With 56 kOhm from GP to the replica the loop had 71 to 81 degrees, but CM
   was 1.5 to 1.7 kOhm at 1 MHz and THD at ff_hot rose from -42.1 to
   -38.1 dB with the earlier splitter (thd bench, ff_hot). The class-AB output
   carries the electrode's 5 uA on a 5 uA idle current, and less loop gain
   left more of its distortion on CM. With 111 kOhm the THD is -41.3 dB with
   the current splitter (thd bench, ff_hot), and the margin is 62 to
   76 degrees over every corner and CM load (stab bench, each corner).

VCM amplifier margin set by its output network
   The VCM loop had 52 degrees at ss_cold (stab bench, ss_cold). A 16 pF
   capacitor with the same 1.5 kOhm gained only 2 degrees, and 1 kOhm with
   the same 10 pF left 54 degrees at ff_hot (stab bench, BP loops only,
   ss_cold and ff_hot). Together, 1 kOhm and 16 pF give 65 to 71 degrees at
   every corner (stab bench, each corner), with VCM at 170 to 210 Ohm at
   1 MHz (impedance run on the stab fixture, each corner).

Conveyor transconductance amplifiers
------------------------------------

Transconductor headroom
   A plain differential pair at gm/ID of 5.9 needs a gate-source voltage near
   0.83 V, so the tail node fell below 0.12 V at tt and below zero at ss_cold,
   code 127 (ccta block runs). The pair is now a wide lvt pair (W = 192 um)
   degenerated by a 21 kOhm poly resistor between two half-tail devices, so the
   degeneration carries no DC and costs no tail headroom.

Half-tail devices near triode
   With the half tails at 0.11 V, the transconductor's HD2 was -26 dB. Narrow,
   short half tails and the wide pair give them 0.2 V, and the static HD2 is
   now -52 dB (ccta block runs, tt).

Rz over-corrects
   The plan put 1.5 to 2 kOhm in series with C2 to cancel excess loop lag.
   This core has much less lag than the plan assumed, and with Rz of 0.5 kOhm
   Q fell to 0.92, with 0.97 kOhm to 0.89 at tt (biquad runs with ideal
   tails). Rz is left out and node B is C2 alone.

lvt PMOS mismatch
   pfet_01v8_lvt matches about three times worse than nfet_01v8 (10.9 against
   3.4 mV um). The conveyor therefore senses with a standard-VT NMOS device,
   and the large devices are the static PMOS cancel sources (432 um2 each).

Miller capacitor from X to the gate
   Compensating the X loop from X to the sense gate drew the nonlinear gate
   swing out of I_X, and the conveyor's HD2 was -42 dB. The capacitor now goes
   into the error amplifier's cascode source, and HD2 is -50 dB.

Second crossing in the X loop
   With 1.25 uA through the compensating cascode, its pole sat near the loop
   crossover and ss_cold showed a second crossing with almost no margin. The
   cascodes now carry 2.5 uA more each.

Power-down leakage of the conveyors
   The first conveyors drew 68 and 36 nA in power-down at ff_hot, through
   minimum-length PMOS logic and an lvt mirror with no standard-VT device in
   its path. L = 1 logic and a standard-VT switch above the mirror bring each
   to 1.5 nA.

Same draw for every seed
   The corner header's `.option seed=1` wins over a deck's own seed, so
   30 seeds gave one draw. Mismatch runs take the seed from the header only.

Slow X loops
   Both X loops crossed over at 7 to 11 MHz with about 20 dB of loop gain at
   1 MHz, so the BP response flattened above f0 (10.8 dB of rejection at 5 f0
   at tt, 9.6 dB at ff_hot) and BR reached +1.48 dB at 3 f0 at ff_hot (stab
   deck with the conveyor sizes varied, BR mode, landed sizes). Halving the
   compensation capacitor alone gave 12 to 18 MHz with 37 deg on X2. The
   limiting pole was the sense gate node, which carried four 25 um2 gates in
   ccta2. With the sense device and every copy at L = 2.5 the same runs
   showed 99 deg on X2 at 8 MHz, so the compensation could shrink.

Feedforward through the compensation capacitor
   With the smaller capacitor and a doubled error-amplifier tail, the loop gain
   flattened near 0 dB between 20 and 100 MHz and crossed again at 130 to
   170 MHz with no margin at ss_cold (same runs). The capacitor carries the
   pair's signal from the cascode source straight to X, at a level set by the
   pair's gm over the cascode's. The cascodes of ccta2 now carry 10 uA more
   each, and the wider mirror loads keep them out of triode at ss_cold, where
   the 2 um loads had dropped ED to 0.39 V.

X2 margin lost to the drawn core
   Tuned on the schematic for 28 to 36 MHz with 61 to 76 deg, the X2 loop kept
   only 36 deg at ff_hot once the core was drawn (extracted core, same runs).
   The extraction puts about 117 fF on the joined X2, XS2 and ON2 nets, 25 fF
   of it between the drain and source strips of the 24 um pair fingers. The
   compensation was retuned on the extracted core (0.45 pF and 4 um of
   resistor in ccta2, 0.24 pF in ccta1). In the same runs the extracted X
   loops crossed at 16 to 29 MHz with at least 54 deg over the corners and
   crossings, and the schematic ones at 17 to 37 MHz with 74 deg or more,
   below the 25 MHz aim at ff_hot (19.5 MHz) and ff_high_rc. With the later
   cancel-sink and CM driver changes, the least margin over every loop is
   57.9 deg at ff_hot (signoff run of the drawn core) and 52.3 deg at the
   ff -20 C crossing (make crossings).

Offset of the short copies
   The L = 2.5 copies have half the area, and the offset rose from 184 to
   327 nA, mean plus 3 sigma (offset bench, 30 samples, tt). It stays inside
   the specification's 400 nA. The 150 nA stretch would need about five
   times the copy area, whose gate load brings back the slow X loop, so it is
   left unmet.

Cancel sink not tracking the class-A bias
   At code 1 each transconductor can deliver only half of 0.7 uA. The cancel
   sink under the non-inverting copy came from the NMOS reference, the bias it
   cancels from the PMOS one, and at ff_hot they differed by 0.65 uA. Node A
   railed and the BP response at code 1 turned low-pass, so span failed at
   ff_hot and at ff with high resistors and capacitors (span bench,
   crossings). The sink is now two units of a diode fed by a half-size replica
   of the bias source, and the error at node A fell to 0.18 uA at ff_hot.

Offset at the limit on other draws
   The offset row passed on CI's draw only. The same bench with seeds 2 to 9
   gave 356 to 472 nA, mean plus 3 sigma, against 400 nA, with a pooled sigma
   of about 133 nA. To find the contributors, the offset bench ran with the
   mismatch of one device group at a time (30 samples at tt, CI's draw,
   schematic core of commit 14251b2). Every other transistor had its
   instance parameter ``mult`` raised to 1e12, which in the kit's subcircuits
   scales only the mismatch term.

   ==========================================  ===========
   group with mismatch                         sigma (nA)
   ==========================================  ===========
   ccta2's NMOS inverted copies (ZN, ZN2)      147
   ccta2's PMOS cancel sources                 20.6
   their cascodes                              3.1
   rest of ccta2, sense device included        0.13
   ccta1                                       0.12
   splitter, bias and DACs                     0.26
   none                                        0.05
   ==========================================  ===========

   The two 12.5 um2 NMOS copies set the offset alone, through the threshold
   difference between them at their transconductance, since the node B loop
   leaves only that difference at OUT.

Larger copies on the sense gate
   Every copy hangs on the sense gate node, whose pole lies inside the X2
   loop, so copy area is paid for in X2 margin. With the banded compensation
   MIMs (see below) and the sizes varied (X2 loop of the stab bench at ff_hot
   on the extracted core; offset bench, 30 samples at tt, CI's draw, schematic
   core):

   ========================================================  ==========  =========
   sense device and copies, a finger                         sigma (nA)  X2 margin
   ========================================================  ==========  =========
   all 2.5/2.5, 0.45 pF (as drawn before)                    148         55.1 deg
   copies 5/5                                                73          34.5 deg
   copies 4/4                                                91          41.7 deg
   copies 4/4, sense device and ZP copy 1.5/1.5              91          45.7 deg
   the same with 0.58 pF                                     91          56.8 deg
   all 1.77/3.54                                                         45.0 deg
   ========================================================  ==========  =========

   The copies must keep the sense device's L, see the next note, so the
   useful direction is a lower gm/ID at about the same gate area.

Short sense device against long copies
   The sense device and the ZP copy at L = 1.5 under copies at L = 4 put the
   copies about 30 % high, with a gain at f0 of +2.38 dB and Q 1.12 (ac bench,
   tt, extracted core). The kit's threshold moves with L.

Stacked copies that distort
   Each inverted copy was drawn as two tiers of four units of the sense
   device's own size (W = 2, L = 2), 32 um2 at its W/L, with a lower tier an
   eighth wider, because equal tiers read 6 % low (-0.48 dB at f0, Q 0.951,
   ac bench, tt, schematic core). It gave a sigma of 77 to 90 nA over four
   draws and 56.0 deg on X2 at ff_hot with 0.58 pF (extracted core), but
   THD fell to -36.5 dB at tt and -35.8 dB at ss_cold (thd bench, extracted
   core), against -44.5 dB at tt before. The same deck with equal tiers gave
   -35.8 dB, and the old copies with 0.58 pF alone -44.8 dB (schematic core,
   tt). A stack does not follow the single device's law over the 3 to 13 uA
   swing, so its ratio to the sense device moves with the signal. The stack
   was dropped.

Guard rings of two widths abutted
   The first drawing of the stacked copies abutted the 2.25 um lower-tier
   units on the 2 um upper-tier ones. The tap contacts of the shared ring bars
   then fell out of step and broke licon.2 at 56 places (Magic and KLayout
   DRC, ``signoff run signoff/core.toml``). Only devices of one width abut
   now.

Copies at a lower gm/ID
   With the sense device, the ZP copy and both inverted copies at W = 1,
   L = 4 a finger (W/L 0.5 over two fingers, 8 um2 each), the gate node
   carries 32 um2 and the copies give less current for a given threshold
   difference. At 0.58 pF the X2 loop kept 52.2 deg at ff_hot (X loops of the
   stab bench, extracted core), so ccta2's compensation is now 0.72 pF with
   6 um of damping resistor, which crosses over near 10 MHz. The offset bench
   at commit cf6e6d9 (``signoff sim signoff/kulbiquad.toml offset --corner tt
   --samples 30``, extracted core, with ``--seed`` for the other draws) gave:

   ==============  ==========  ====================
   draw            sigma (nA)  mean + 3 sigma (nA)
   ==============  ==========  ====================
   CI's (seed 1)   77.3        240
   seed 2          86.4        272
   seed 3          86.4        261
   seed 4          73.5        249
   ==============  ==========  ====================

   Over 100 samples (``--samples 100``, the offset_100 row) sigma is 81.2 nA
   and mean plus 3 sigma 249 nA. The 150 nA stretch stays unmet.

   The slower X2 loop costs margin elsewhere: BR gain at three times f0 is
   +0.58 dB at ff_hot (+0.23 dB before), and the top-code THD at ff_hot is
   -35.6 dB (-38.3 dB before), so that open row now misses at every corner
   (ac_br and thd_hi benches, same commit).

Compensation MIMs tuned on phantom capacitance
   The compensation MIMs kept the generator's full met4 plate, which the
   capacitance-only extraction counts as wiring to the bottom plate, about
   5 % of each capacitor. With two met4 bands in its place, as on the array
   units, the X2 loop fell from 57.2 to 55.4 deg and the X1 loop from 62.2 to
   61.0 deg at ff_hot (X loops of the stab bench, BR mode, extracted core of
   commit 14251b2 with and without the bands). ccta1's MIM grew from 11 to
   11.25 um, which puts back the capacitance that was tuned, and X1 reads
   62.7 deg at ff_hot again (stab bench, commit cf6e6d9). ccta2's was
   retuned with its new sense device and copies.

Error amplifier switch at slow devices, 1.71 V and 85 C
   With slow devices at 1.71 V and 85 C and high passives, a 5 uA peak at f0
   of code pair 26 read -33.8 dB THD (thd bench at ss_cold moved to 85 C,
   extracted core, commit 3e02de7), while the three locked corners held.
   ccta2's sense device and copies leave saturation at the 13 uA peak of the
   swing, so the sense gate climbs to 1.16 V there (thd fixture, schematic
   core). The error amplifier's supply switch XME0, at W = 2, dropped 0.22 V
   of its 32 uA, and the mirror load XME4 left saturation before the gate
   got there. These runs at the same corner, each commit 3e02de7 with one
   change, found the cause:

   - ccta2's PMOS cascode gate 62 mV lower, which gives the Z copies that
     drive A and B more room, read -33.4 dB (extracted core), so their
     headroom is not what limits.
   - One block at a time on a 1.89 V supply (schematic core, -34.7 dB with
     none): ccta2 read -46.7 dB, and ccta1, the splitter or the bias -34.3
     to -34.7 dB. Within ccta2, the error amplifier's switch alone on 1.89 V
     read -46.7 dB.
   - VCM from a standard-VT diode, 53 mV lower at this corner, read -38.3 dB
     (extracted core). A lower VCM takes the error amplifier's input pair
     further from triode, but VCM also sets the DAC's headroom at code 127,
     which is least at cold, so it was left where it is.

   XME0 is now W = 8 and drops 46 mV, VCM is unchanged, and the row reads
   -47.1 dB (extracted core, CI run of commit c22d129).

Sequencer
---------

Clock gate toggling in power-down
   Yosys mapped CLK & ~PD to a nor2b cell, which puts CLK on the cell's own
   inverter, so that inverter toggled in power-down and the cells drew
   39.6 nA instead of 4.6 nA (cell-level run, ff_hot). The and2b cell is
   instantiated in the RTL for synthesis, and abc is kept off the lpflow
   cells.

No reset at time zero
   With PD high from time zero, Icarus and d_cosim saw no PD edge and never
   reset the flops. The reset is delayed by 1 ps in simulation only, which
   supplies the edge.

Lower-cased d_cosim path
   ngspice lower-cases the d_cosim file path, so a path with capitals is not
   found. The path now climbs from the run folder to the build folder, so the
   project root's own name does not matter.

Counter stuck with a coarse time step
   A cell-level transient with a 1 ns maximum step once left the counter at 1
   (cell-level run, tt). The power bench, which runs the mapped cells through
   the count, measures CLAMP's release and uses it in its figure, so a stuck
   count voids the run. The benches run the cells with a 1 to 2 ns step, and
   CLAMP fell at 4.13 us at tt in the power bench.

Hold repair chasing a clock-gating check on PD
   The first routed run of the sequencer reported -10.79 ns of hold slack,
   and the repair hung about 27 ns of delay cells on PD (``signoff sim
   signoff/kulbiquad.toml flow``, fast corner). OpenSTA infers a clock-gating
   check on the and2b gate, and with PD's input delay taken against CLK that
   check fails against the falling edge. PD is asynchronous and the counter
   accepts its release in either CLK phase, so the SDC declares a false path
   from PD through the gate's A_N pin. Disabling inferred clock gating was
   accepted by the tool but did not reach the later SDCs.

Model
-----

Gm fitted with equal weights
   A fit of Gm = 1/(a/IS + R) with equal weights in 1/Gm over the whole tail
   sweep left Gm 5 % high at the 1 MHz code, and the model f0 read 4.93 % high
   (model bench, tt). Gm is now fitted for relative error with four terms
   over 0.6 to 100 uA, the span of codes 1 to 127, and is within 0.46 % there.

Model Q low without the excess phase
   With ideal OTAs and copies the model read Q = 0.949 against 0.985 on the
   transistors (model bench, tt). One pole for each OTA and one for the X to Z
   transfer, taken from the phase of the open-loop transfers at f0, bring it
   to 0.996.

Linear tail sweep too slow
   A tail sweep from 0.5 to 250 uA in 0.5 uA steps took 3 minutes for each
   tail. The tail is now stepped evenly in log IS by a behavioural source on a
   swept voltage, about 1 s at tt.

Gmin stepping in the characterisation at ff_hot
   The characterisation deck's DC sweeps fall back on gmin stepping at nearly
   every point at ff_hot, so that corner takes about 5 minutes against under
   3 at the others (model bench, ff_hot). This is not fixed, and the run time
   is within the bench's budget.

Model THD at the top code 23 dB too optimistic
   The model's transconductor was an odd tanh, so at code 127 it read -55.6 dB
   for a 5 uA peak against -32.7 dB on the transistors (code map check, tt).
   Open-loop sweeps traced the second harmonic to the half tails, which leave
   saturation on the falling side at high IS: with ideal sinks in their place
   the second-order coefficient fell 17 times. A second-order term h2(IS),
   fitted from a three-point input sweep of the tail, brings the map to
   -35.1 dB at tt and -33.3 dB at ss_cold (-29.8 dB on the transistors).

Even-order sweep on the Gm grid
   Running the new sweep on the 81-point tail grid of the Gm fit added 165 s
   at ff_hot, where every DC point needs gmin stepping (model bench, ff_hot).
   It now runs on 17 tail points and adds 38 s there.

Permitted peak clamped without a word
   When the THD at the smallest amplitude was already past -36 dB, the map
   wrote that amplitude as the permitted peak (code 1). It now writes "<" and
   the amplitude, and the amplitudes start at 0.05 uA, which gives 0.21 uA at
   code 1, tt.

Output conductance and pole held at the code 26 tail
   go, tp, the linear range and the offset were taken at the code 26 tail and
   held for every code, so the model read Q 0.82 against 0.974 at code 1 and
   1.021 against 0.936 at code 127 (the model bench's decks run at those
   codes, tt, commit 14251b2). go is 0.17 uS at 0.6 uA and 3.9 uS at 100 uA,
   and tp 35 ns and 0.34 ns. Each is now a function of IS fitted over codes 1
   to 127.

Extra node admittances as a residual
   The extra admittances of A and B were the transistor filter's node
   admittances less the model's, so they took up whatever the model missed.
   Measured with the loops open, A showed 0.34 pF more on the model than on
   the transistors (model bench, tt), and the model's f0 read 1.9 % low at
   code 26 and 4.1 % low at code 127. The cause was ccta2's ZP copy, which
   runs through the PMOS inversion mirror and lags the ZN copies by 5.2 ns,
   while the model gave every copy the lag of ZN. The ZP copy now has a pole
   of its own, and the f0 error is 0.25 % at code 26 and 1.7 % at code 127.

OTA pole with the gate-drain feedthrough
   The OTA's transfer was taken with its output held, so the ZP to ON
   capacitance (61 fF in ccta1) read as 1.5 ns more lag at the 1 MHz code,
   and the same capacitance was also in the B to A coupling of the node
   admittances. The model read Q 2.8 % high at code 26 (model bench, tt). The
   feedthrough is now measured from the output side, taken out of the
   transfer and carried as a capacitance of its own.

Linear range from a tanh fit
   kvl was first fitted per tail as the tanh whose output matches that of
   the transistors at +-0.4 V. Above about 30 uA the transistors' odd output
   at 0.4 V is larger than Gm times 0.4 V, so no tanh fits, and the fit of
   kvl over the tail was out by 99 % (model bench, tt). kvl is now the odd
   output at 0.4 V over IS, which is the saturated output where 0.4 V steers
   the whole tail.

Output conductance in three terms
   go = a IS + b sqrt(IS) + c left 16 % of error over codes 1 to 127, because
   go rises faster at the top tails, where the half tails leave saturation
   (model bench, tt). A term in IS squared brings it to 3 %.

Vector named pi
   A vector named ``pi`` in the characterisation deck clashed with ngspice's
   constant, and ``wrdata`` stopped with "Option 'singlescale' not possible"
   (model bench, tt). The vector was renamed.

Code map transient stopped at the start
   With the model that follows the tail, the code map's transient at code
   94, tt, stopped at 4 ps with "timestep too small" on an implicit equation
   of ccta1 (``python3 model/codemap.py build/codemap``). Removing any one of
   L_X, C_F or the ZP pole let it pass, so the start was marginal rather than
   wrong. Only the first amplitude (0.05 uA) of that code failed. A first step
   of a tenth of the largest passed there, but at codes 69 and 70 it ran for
   15 minutes without ending. Taken only as a retry of a failed deck, it ran
   11 minutes on code 94 without ending, and a relative tolerance of 1e-3 did
   not help. The cause was in the model: L_X of ccta2 and the capacitance on
   X2 (C_O, C_F and the wiring) made a resonance near 40 MHz with a Q near 90,
   which the 3 ns steps left undamped. The X port now has the open-loop
   resistance across L_X, fitted with it from the real and imaginary parts of
   the X impedance at f0 (5.9 kOhm in ccta2 at tt), and the deck of code 94
   runs through with the full first step. The whole map then ran the other
   codes at tt, but code 92 at 0.1 uA ran for more than 5 minutes without
   ending, and the map was stopped (commit 5b06e22). That stall had another
   cause (next note).

Code map transient stalled on the OTA pole
   On the model bench runs of commit bc79d88 the map ran the AC map and most
   transients at tt, but code 103 at 0.05 uA ran without end (``python3
   model/codemap.py``, tt). Its deck alone crept at about 1 ps of simulated
   time, and a run to 10 fs took 22860 time points and 617117 Newton
   iterations. Whether it stalled turned on the stop time alone (it ran to 290
   ns and stalled when asked for 295 ns). Gear integration, an abstol of 1 uA,
   a vntol of 1 mV and a reltol of 1e-2, each tried alone, did not get it
   through in 20 s. The cause was in the model. The OTA pole was written as
   t_P times the derivative of the lag node, with t_P a function of the tail
   current. OpenVAF can not take that as the derivative of a charge, so it
   adds an implicit equation whose unknown is the node's slope (about 1e4
   V/s). The failure at code 94 in the note above had been reported on that
   same equation. The lag node now has a fixed capacitance of 1 ns over 1 Ohm
   and a conductance of 1 ns / t_P, which is the same pole with no implicit
   unknown. The deck of code 103 then runs in 0.3 s, the THD at code 26 moves
   by less than 0.02 dB, and ``make codemap`` runs to its end at tt, ss_cold
   and ff_hot (commit 37759f3).

Open misses
-----------

BR gain above f0, attempts 1 and 2
   In BR the gain at three times f0 was +1.25 dB at tt and +1.52 dB at ff_hot,
   against +1 dB (ac_br bench, signoff run of the first cut). The HP part of BR
   enters at X2, whose input turned inductive near the 8 to 11 MHz X-loop
   crossover. The second attempt made the X loops faster (see Slow X loops),
   and the row is now met: +0.05 to +0.23 dB over the corners on the
   extracted core (signoff run of the drawn core).

THD at the top code, attempts 1 to 3
   5 uA peak at f0 of code 127 (1.2 to 1.7 MHz) gave -33.1 dB at tt and
   -30.6 dB at ss_cold in the first cut (thd_hi bench, signoff run), against
   -36 dB.

   - Attempt 2, faster X loops: -32.6 dB at tt (thd_hi bench, tt). Probing
     the run showed that HD2 dominates and that it is made in the
     transconductors: the output current of ccta2's OTA carries -32.1 dB of
     HD2 for a node A voltage with -38.4 dB. The conveyor adds almost nothing.
   - Attempt 3, the half tails under the pair, whose drain swing with the
     single-ended drive sets that HD2. At 4x the area (W = 40, L = 2 or 1)
     HD2 rose to -25 dB. At half width it fell to -35.6 dB at tt, but the DAC
     output then sat at 0.105 V, below where its units saturate. A 0.2 V
     higher VCM moved the whole stack up with no gain (-31.4 dB at tt) and
     took ccta2's X node to 1.49 V at ss_cold (thd_hi deck with the sizes
     varied, tt and ss_cold).

   On the extracted core the row reads -32.7 dB at tt, -29.8 dB at ss_cold and
   -38.3 dB at ff_hot (signoff run of the drawn core). It stays open. The
   permitted input peak at high codes must fall below 5 uA, from the model's
   code map.

   ccta2's copies at W = 1, L = 4 (for the offset) slowed the X2 loop from
   17.8 to about 10 MHz, and the row at ff_hot fell from -38.3 to -35.6 dB;
   tt and ss_cold read -32.6 and -29.9 dB (CI run of commit a46b53b).

Model Q at the top code, attempt 1
   After ccta2's copies moved to W = 1, L = 4, the model's Q at code 127 read
   6.1 % above the extracted core at ff_hot (0.953 against 0.898), 3.4 % at
   tt and 2.0 % at ss_cold, against 5 % (model bench, CI run of commit
   a46b53b). The same bench on the old copies read 2.7 % at ff_hot. The
   first attempt was a diagnosis on the model filter at code 127, ff_hot,
   each model parameter scaled alone (model filter deck of that run, edited
   by hand). Twice ccta2's X inductance moved Q by +0.4 %, its copy poles by
   up to +0.5 %, its ZP copy pole by -1.9 % with f0 2 % too high, twice
   either OTA's pole by +0.5 %, copy gains peaked as the transistors' X2
   copies do at 1.7 MHz (+1.2 to +1.8 %) by -0.3 %, and twice ccta1's output
   conductance by -3.6 %. The node admittances of A and B, measured again at
   code 127 and 1.7 MHz, left the extra conductances within 4 nS of those at
   code 26. None of these accounts for the 6 %, so the row stays open with
   its figures in the pending list.

Benches
-------

Integrating loop judged as inverted
   On the extracted core the X2 loop starts as an integrator whose real part
   at 1 kHz is slightly negative, and the phase-margin measurement read that
   sign as a negative loop gain and stopped (stab bench, tt). The sign of the
   low-frequency gain is now read from its phase, with a test on an
   integrator and a second pole.

Start-up figure set by the clamp release
   The start-up bench first read one half-tail device of each transconductor,
   whose share of IS moves when CLAMP releases. It now reads the sum of both
   half tails, the DAC current itself. That sum also moves by more than 5 %
   at the release, because the tail voltage changes, so the start-up figure
   still ends within about 0.5 us of CLAMP falling (4.4 us after PD in BR, startup
   bench). Bias settling alone is faster: 1 to 2 us for the reference currents.

BR notch not referred to the passband
   The BR notch depth was first taken against 0 dB rather than against the
   passband that the row names. It is now the f0/10 gain less the notch
   minimum, 0.1 to 0.2 dB less than before.

Loop variable read as a vector name
   In the code sweep of the datasheet, ``wrdata bp_$code.txt`` was read as the
   vector ``code.txt``, so the run was void (bp_codes bench, tt). The name is
   now written ``bp_{$code}.txt``.

Transient step lost between analyses
   The THD sweep kept its step and stop time in vectors of the AC plot, which
   each ``tran`` replaces, so every later transient stopped on an invalid step
   and ``wrdata`` wrote the previous data again (thd_sweep bench, tt). The
   values are now copied into shell variables before the loop.

THD sweep starting above the low codes' range
   At code 1, input peaks of 1 to 8 uA gave -17 to -8 dB, every point past
   the limit (thd_sweep bench, tt). The sweep now starts at 0.25 uA, which
   still gives -34.7 dB at code 1.

Code map stopped at the second corner
   ``make codemap`` stopped after the ss_cold model run, because ``signoff
   sim`` judges every row at the corner it is given, and the model's own f0
   row, which holds only at tt, read as missed there (make codemap). The
   target now takes a model run when its command printed the model's f0 and
   leaves the row verdicts to the sign-off run.
