kulbiquad bp_codes: BP response at Q = 1 code pairs across the tuning range
.include spice/kulbiquad.spice
.param en1=0 en2=1 en3=0 code1=1 code2=1 fine1=0 fine2=0
VDD vdd 0 {vdd}
.include benches/fixture.inc
.include benches/static.inc
ISIG in cm dc 0 ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach code 1 6 13 26 52 127
  alterparam code1=$code
  alterparam code2=$code
  reset
  op
  ac dec 50 10k 100meg
  let hr = real(i(vout))
  let hi = imag(i(vout))
  wrdata bp_{$code}.txt hr hi
end
.endc
.end
