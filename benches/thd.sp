kulbiquad thd: 5 uA peak at f0 of the 1 MHz, Q = 1 code
.include spice/kulbiquad.spice
.param en1=0 en2=1 en3=0 code1=26 code2=26 fine1=0 fine2=0
VDD vdd 0 {vdd}
.include benches/fixture.inc
.include benches/static.inc
ISIG in cm dc 0 ac 1 sin(0 5u 1meg)

.control
set wr_singlescale
set wr_vecnames
op
ac dec 200 200k 5meg
let gain = mag(i(vout))
let peak = vecmax(gain)
meas ac fin_hz find frequency when gain=peak*0.99999 rise=1
set fsig = "$&fin_hz"
alter @isig[sin] = [ 0 5u $fsig ]
tran 2n 24u 0 2n
let iout = i(vout)
wrdata thd.txt iout
echo "$fsig" > thd_freq.txt
.endc
.end
