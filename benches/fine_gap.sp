kulbiquad fine_gap: currents that a coarse-then-fine search reaches over coarse codes 1, 2, 16, 32 and 64
VDD vdd 0 {vdd}
VBENCH vb 0 {vdd}
IREF vb iref 5u
VPDA pda 0 0

XBIAS iref pda vcm vcm cm cm ib1 ib2 ib3 iu1 iu2 vdd 0 bias
XDAC1 d0 d1 d2 d3 d4 d5 d6 f0 f1 f2 f3 f4 f5 f6 iu1 is1 pda vdd 0 idac

* UNUSED BIAS OUTPUTS INTO DIODE LOADS, IDAC2's REFERENCE TOO
XL1 ib1 ib1 0 0 sky130_fd_pr__nfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XL2 ib2 ib2 0 0 sky130_fd_pr__nfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XL3 ib3 ib3 0 0 sky130_fd_pr__nfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLU2 iu2 iu2 0 0 sky130_fd_pr__nfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
RCM cm 0 1meg

* CODE PINS, SET BY THE CONTROL SECTION
VD0 d0 0 0
VD1 d1 0 0
VD2 d2 0 0
VD3 d3 0 0
VD4 d4 0 0
VD5 d5 0 0
VD6 d6 0 0
VF0 f0 0 0
VF1 f1 0 0
VF2 f2 0 0
VF3 f3 0 0
VF4 f4 0 0
VF5 f5 0 0
VF6 f6 0 0

* OTA TAIL
* Held at its voltage at coarse code 16, between 0.37 V at code 1 and 0.20 V at code 64
* (whole filter, tt).
VIS1 is1 0 0.27

* The fine bits are measured alone over coarse code 1 and every coarse code at fine code
* 0. At a held tail every bit's current depends on its own gate alone, so the post sums
* them into each fine code, and checks the sum on five full codes. The codes change by
* alter alone, so the circuit is never parsed again and keeps its mismatch draw. Each
* word of the list is 128 coarse + fine, because every op starts a new plot and loop
* values must be shell variables.
.control
set num_threads=1
op
echo "coarse fine current" > fine_gap.txt
foreach word 128 129 130 132 136 144 160 192 213 255 256 383 384 2048 2176 4096 4181 4224 8192 8319 8320
  let coarse = floor($word/128)
  let fine = $word - 128*coarse
  set coarse = "$&coarse"
  set fine = "$&fine"
  foreach k 0 1 2 3 4 5 6
    let level = v(vdd)*(floor($coarse/2^$k) - 2*floor($coarse/2^($k+1)))
    alter vd$k dc = $&level
    let level = v(vdd)*(floor($fine/2^$k) - 2*floor($fine/2^($k+1)))
    alter vf$k dc = $&level
  end
  op
  let current = -i(vis1)
  echo "$coarse $fine $&current" >> fine_gap.txt
end
.endc
.end
