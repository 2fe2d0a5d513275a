hazel_column gain-8 settling of a 1 V output step through the pixel
* cycle 1 is dark and leaves 0.5 V on the ADC capacitor, cycle 2 steps the
* output by 1 V; cycle 3 leaves 2.5 V, cycle 4 steps by 1 V again. Cycle 5
* repeats the step with a long amplify phase (the clock stops low after six
* pulses) for the final value.
.include channel.inc
.include ../spice/channel.spice
.csparam tstart={tstart} thigh={thigh} period={period}
xdut vdd 0 col vob iref mclk g8 a3 a2 a1 a0 out sample hazel_column
vmclkn mclkn 0 pulse(0 1 {tstart} 5n 5n {thigh} {period} 6)
vtxn txn 0 pulse(0 1 {tstart+thigh+50n} 5n 5n 120n {period} 6)
vrange range 0 dc 1
vpd pds 0 2

.control
save v(col) v(sample) v(vob) v(out) v(xdut.p1e) v(xdut.p2) v(half) v(xpix.fd) v(txn)
let drop = vector(5)
let drop[0] = 0
let drop[1] = 0.125
let drop[2] = 0.25
let drop[3] = 0.125
let drop[4] = 0.125
* calibration: at cycle 0's sampling edge the floating diffusion's reset
* level is read and the photodiode set 0.2 V below it; at the end of cycle 0
* the source follower's gain is read, and every later cycle's photodiode
* level is set for its column drop
let tcal = tstart + thigh
let tgain = tstart + period - 20n
stop when time = $&tcal
stop when time = $&tgain
tran 1n {tstart+5*period+thigh+6u}
let fd0 = v(xpix.fd)[length(time)-1]
let col0 = v(col)[length(time)-1]
let first = vector(4)
let first[0] = tstart + thigh + 10n
let first[1] = fd0 - 0.2
let first[2] = tstart + period
let first[3] = fd0 - 0.2
alter @vpd[pwl] = first
resume
let sfgain = (col0 - v(col)[length(time)-1]) / (fd0 - v(xpix.fd)[length(time)-1])
echo "sf_gain = $&sfgain"
let levels = vector(4*length(drop))
let k = 0
while k < length(drop)
  let levels[4*k] = tstart + (k+1)*period + 0.2u
  let levels[4*k+1] = fd0 - drop[k]/sfgain
  let levels[4*k+2] = tstart + (k+1)*period + 0.21u
  let levels[4*k+3] = fd0 - drop[k]/sfgain
  let k = k + 1
end
alter @vpd[pwl] = levels
resume

* the long amplify phase
let tsearch = tstart + 5*period + 1u
meas tran te when v(xdut.p1e)=v(half) fall=1 td=$&tsearch
let tlong = tstart + 5*period + thigh + 5.9u
meas tran vr find v(col) at=$&te
meas tran vs find v(col) at=$&tlong
meas tran final find v(out) at=$&tlong
echo "long_reset = $&vr"
echo "long_signal = $&vs"
echo "long_final = $&final"

* the two judged steps
let k = 2
while k < 5
  let tsearch = tstart + k*period + 1u
  meas tran te when v(xdut.p1e)=v(half) fall=1 td=$&tsearch
  meas tran tr when v(xdut.p2)=v(half) rise=1 td=$&te
  meas tran ts when v(xdut.p2)=v(half) fall=1 td=$&tr
  meas tran vr find v(col) at=$&te
  meas tran vs find v(col) at=$&ts
  meas tran txon when v(txn)=0.5 rise=1 td=$&te
  let txoff = txon + 0.2u
  meas tran dip min v(out) from=$&txon to=$&txoff
  echo "p2_rise_$&k = $&tr"
  echo "p2_fall_$&k = $&ts"
  echo "reset_$&k = $&vr"
  echo "signal_$&k = $&vs"
  echo "out_tx_min_$&k = $&dip"
  let k = k + 2
end
linearize v(out)
wrdata settle_out.txt v(out)
.endc
.end
