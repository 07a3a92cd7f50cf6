* SEQUENCER OUTPUTS HELD AT THEIR RUN STATE
VPDA pdas 0 0
VCLAMP clamps 0 0
RPDA pdas pda 1k
RCLAMP clamps clamp 1k

XDUT in cm out iref en1 en2 en3 d10 d11 d12 d13 d14 d15 d16 d20 d21 d22 d23 d24 d25 d26
+ f10 f11 f12 f13 f14 f15 f16 f20 f21 f22 f23 f24 f25 f26
+ pda clamp vdd 0 kulbiquad_analog
