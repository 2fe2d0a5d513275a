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
* photodiode levels: at each cycle's sampling edge the floating diffusion's
* reset level is read, because a soft reset depends on the previous signal,
* and the photodiode is set below it for that cycle's column drop. Cycle 0
* steps it 0.2 V to read the source follower's gain.
let ncycles = length(drop) + 1
let k = 0
while k < ncycles
  let tk = tstart + k*period + thigh
  stop when time = $&tk
  let k = k + 1
end
let tgain = tstart + period - 20n
stop when time = $&tgain
tran 1n {tstart+5*period+thigh+6u}
let levels = vector(4*ncycles)
let sfgain = 0.8
let k = 0
while k < ncycles
  let fd = v(xpix.fd)[length(time)-1]
  if k = 0
    let col0 = v(col)[length(time)-1]
    let step = 0.2
  else
    let step = drop[k-1]/sfgain
  end
  let j = k
  while j < ncycles
    let levels[4*j] = tstart + j*period + thigh + 10n
    let levels[4*j+1] = fd - step
    let levels[4*j+2] = tstart + (j+1)*period
    let levels[4*j+3] = fd - step
    let j = j + 1
  end
  alter @vpd[pwl] = levels
  resume
  if k = 0
    let sfgain = (col0 - v(col)[length(time)-1]) / (fd - v(xpix.fd)[length(time)-1])
    echo "sf_gain = $&sfgain"
    resume
  end
  let k = k + 1
end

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
