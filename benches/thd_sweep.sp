kulbiquad thd_sweep: THD against input peak at f0 of three Q = 1 code pairs
.include spice/kulbiquad.spice
.param en1=0 en2=1 en3=0 code1=26 code2=26 fine1=0 fine2=0
VDD vdd 0 {vdd}
.include benches/fixture.inc
.include benches/static.inc
ISIG in cm dc 0 ac 1 sin(0 1u 1meg)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach code 1 26 127
  alterparam code1=$code
  alterparam code2=$code
  reset

  * f0 of this pair
  * fsig is cleared first, so a failed meas leaves no earlier pair's frequency behind.
  unset fsig
  op
  ac dec 200 50k 10meg
  let gain = mag(i(vout))
  let peak = vecmax(gain)
  meas ac fin_hz find frequency when gain=peak*0.99999 rise=1
  set fsig = "$&fin_hz"
  echo "$fsig" > thd_c{$code}_freq.txt

  * Twenty periods at 400 points each, of which the post reads the last ten.
  * The step is kept as a variable, because each tran replaces the plot that holds fin_hz.
  let step = 1/(400*fin_hz)
  let stop = 20/fin_hz
  set tstep = "$&step"
  set tstop = "$&stop"
  foreach peak 0.25 0.5 1 2 5 8
    alter @isig[sin] = [ 0 {$peak}u $fsig ]
    tran $tstep $tstop 0 $tstep
    let iout = i(vout)
    wrdata thd_c{$code}_p{$peak}u.txt iout
    * A transient that fails must find no earlier waveform to write.
    destroy all
  end
end
.endc
.end
