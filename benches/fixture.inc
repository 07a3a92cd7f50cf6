* BENCH SUPPLY AND REFERENCE
VBENCH vb 0 {vdd}
IREF vb iref 5u

* ELECTRODE
RE in cm 100k
CE in cm 5p

* NEXT STAGE
VOUT out outl 0
ILOAD vb outl 10u
XLOAD outl outl 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* MODE AND CODE PINS
VEN1 en1s 0 {en1*vdd}
VEN2 en2s 0 {en2*vdd}
VEN3 en3s 0 {en3*vdd}
REN1 en1s en1 1k
REN2 en2s en2 1k
REN3 en3s en3 1k
VD10 d10s 0 {vdd*(floor(code1)-2*floor(code1/2))}
VD11 d11s 0 {vdd*(floor(code1/2)-2*floor(code1/4))}
VD12 d12s 0 {vdd*(floor(code1/4)-2*floor(code1/8))}
VD13 d13s 0 {vdd*(floor(code1/8)-2*floor(code1/16))}
VD14 d14s 0 {vdd*(floor(code1/16)-2*floor(code1/32))}
VD15 d15s 0 {vdd*(floor(code1/32)-2*floor(code1/64))}
VD16 d16s 0 {vdd*(floor(code1/64)-2*floor(code1/128))}
VD20 d20s 0 {vdd*(floor(code2)-2*floor(code2/2))}
VD21 d21s 0 {vdd*(floor(code2/2)-2*floor(code2/4))}
VD22 d22s 0 {vdd*(floor(code2/4)-2*floor(code2/8))}
VD23 d23s 0 {vdd*(floor(code2/8)-2*floor(code2/16))}
VD24 d24s 0 {vdd*(floor(code2/16)-2*floor(code2/32))}
VD25 d25s 0 {vdd*(floor(code2/32)-2*floor(code2/64))}
VD26 d26s 0 {vdd*(floor(code2/64)-2*floor(code2/128))}
RD10 d10s d10 1k
RD11 d11s d11 1k
RD12 d12s d12 1k
RD13 d13s d13 1k
RD14 d14s d14 1k
RD15 d15s d15 1k
RD16 d16s d16 1k
RD20 d20s d20 1k
RD21 d21s d21 1k
RD22 d22s d22 1k
RD23 d23s d23 1k
RD24 d24s d24 1k
RD25 d25s d25 1k
RD26 d26s d26 1k
VF10 f10s 0 {vdd*(floor(fine1)-2*floor(fine1/2))}
VF11 f11s 0 {vdd*(floor(fine1/2)-2*floor(fine1/4))}
VF12 f12s 0 {vdd*(floor(fine1/4)-2*floor(fine1/8))}
VF13 f13s 0 {vdd*(floor(fine1/8)-2*floor(fine1/16))}
VF14 f14s 0 {vdd*(floor(fine1/16)-2*floor(fine1/32))}
VF15 f15s 0 {vdd*(floor(fine1/32)-2*floor(fine1/64))}
VF16 f16s 0 {vdd*(floor(fine1/64)-2*floor(fine1/128))}
VF20 f20s 0 {vdd*(floor(fine2)-2*floor(fine2/2))}
VF21 f21s 0 {vdd*(floor(fine2/2)-2*floor(fine2/4))}
VF22 f22s 0 {vdd*(floor(fine2/4)-2*floor(fine2/8))}
VF23 f23s 0 {vdd*(floor(fine2/8)-2*floor(fine2/16))}
VF24 f24s 0 {vdd*(floor(fine2/16)-2*floor(fine2/32))}
VF25 f25s 0 {vdd*(floor(fine2/32)-2*floor(fine2/64))}
VF26 f26s 0 {vdd*(floor(fine2/64)-2*floor(fine2/128))}
RF10 f10s f10 1k
RF11 f11s f11 1k
RF12 f12s f12 1k
RF13 f13s f13 1k
RF14 f14s f14 1k
RF15 f15s f15 1k
RF16 f16s f16 1k
RF20 f20s f20 1k
RF21 f21s f21 1k
RF22 f22s f22 1k
RF23 f23s f23 1k
RF24 f24s f24 1k
RF25 f25s f25 1k
RF26 f26s f26 1k
