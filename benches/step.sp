hazel_column small-step overshoot of the clocked channel
* A 10 mV step of the baseline in the amplify phase, gain 8 in cycle 1 and
* gain 2 in cycle 2. OUT follows with the noise gain through the composite
* loop, from a source that nothing loads but A1's gate. The channel is the
* one the other transient benches run, with the drawn core extracted, so
* this cross-checks the probed copy's peaking.

.include channel.inc
.include ../spice/channel.spice
.csparam tstart={tstart} thigh={thigh} period={period}

xdut vdd 0 col vob iref mclk g8 a3 a2 a1 a0 out sample hazel_column
vmclkn mclkn 0 pulse(0 1 {tstart} 5n 5n {thigh} {period})
vrange range 0 dc 1 pwl(0 1 {tstart+2*period+50n} 1 {tstart+2*period+55n} 0)
vrstn rstn 0 pulse(0 1 {tstart+0.1u} 5n 5n 0.5u {period})
vtxn txn 0 dc 0
cpd pd 0 2f
rpin pd pinbias 1t
vpinbias pinbias 0 2

.control
save v(out) v(vob)
let vob0 = 0.5
let steps = vector(16)
let k = 0
while k < 2
  let tup = tstart + (k+1)*period + thigh + 0.3u
  let tdown = tstart + (k+2)*period - 10n
  let steps[8*k] = tup
  let steps[8*k+1] = vob0
  let steps[8*k+2] = tup + 5n
  let steps[8*k+3] = vob0 + 10m
  let steps[8*k+4] = tdown
  let steps[8*k+5] = vob0 + 10m
  let steps[8*k+6] = tdown + 5n
  let steps[8*k+7] = vob0
  let k = k + 1
end
alter @vbase[pwl] = steps
let tstop = tstart+3*period
tran 1n $&tstop uic

let k = 1
while k < 3
  let tstep = tstart + k*period + thigh + 0.3u
  let tfinal = tstart + (k+1)*period - 20n
  meas tran before find v(out) at=$&tstep
  meas tran final find v(out) at=$&tfinal
  meas tran peak max v(out) from=$&tstep to=$&tfinal
  meas tran vobbefore find v(vob) at=$&tstep
  meas tran vobafter find v(vob) at=$&tfinal
  echo "baseline_before_$&k = $&vobbefore"
  echo "baseline_after_$&k = $&vobafter"
  echo "step_before_$&k = $&before"
  echo "step_final_$&k = $&final"
  echo "step_peak_$&k = $&peak"
  unlet before final peak vobbefore vobafter
  let k = k + 1
end
.endc
.end
