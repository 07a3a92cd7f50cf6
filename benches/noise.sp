kulbiquad noise: output noise current at the 1 MHz, Q = 1 code
.include spice/kulbiquad.spice
.param en1=0 en2=1 en3=0 code1=26 code2=26 fine1=0 fine2=0
VDD vdd 0 {vdd}
.include benches/fixture.inc
.include benches/static.inc
ISIG in cm dc 0 ac 1

* OUTPUT CURRENT AS A VOLTAGE
* .noise takes only a node voltage, so the next stage's current is read through a
* 1 Ohm transresistance and 1 V/rtHz here stands for 1 A/rtHz into the next stage.
HOUT nout 0 VOUT 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
noise v(nout) isig dec 50 10k 10meg
setplot noise1
let density = onoise_spectrum
let density_in = inoise_spectrum
wrdata noise.txt density density_in

* 50 points a decade from 10 kHz put 1 MHz at index 100.
let f_check_khz = frequency[100]/1e3
let noise_1mhz_pa = density[100]*1e12
print f_check_khz
print noise_1mhz_pa
setplot noise2
let noise_total_na = onoise_total*1e9
print noise_total_na
.endc
.end
