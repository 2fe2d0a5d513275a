hazel_column gain-8 settling of a 1 V output step through the pixel
* cycle 1 is dark and leaves 0.5 V on the ADC capacitor, cycle 2 steps the
* output by 1 V; cycle 3 leaves 2.5 V, cycle 4 steps by 1 V again. Cycle 5
* repeats the step with a long amplify phase (the clock and the pixel pulses
* stop after six cycles) for the final value.
.include channel.inc
.include ../spice/channel.spice
.csparam tstart={tstart} thigh={thigh} period={period}
xdut vdd 0 col vob iref mclk g8 a3 a2 a1 a0 out sample hazel_column
vmclkpulse mclkpulse 0 pulse(0 1 {tstart} 5n 5n {thigh} {period})
vtxpulse txpulse 0 pulse(0 1 {tstart+thigh+50n} 5n 5n 120n {period})
vstop stopgate 0 pwl(0 1 {tstart+5*period+thigh+0.5u} 1 {tstart+5*period+thigh+0.505u} 0)
vrstpulse rstpulse 0 pulse(0 1 {tstart+0.1u} 5n 5n 0.5u {period})
bmclkn mclkn 0 v=v(mclkpulse)*v(stopgate)
brstn rstn 0 v=v(rstpulse)*v(stopgate)
btxn txn 0 v=v(txpulse)*v(stopgate)
vrange range 0 dc 1
* photodiode: photocurrent drawn during the transfer pulse; between pulses
* its node rests near the transfer gate's cut-off
ipd pd 0 pwl(0 0 {tstart+thigh+65n} 0 {tstart+thigh+70n} 0.12u {tstart+thigh+145n} 0.12u {tstart+thigh+150n} 0)
rpin pd pinbias 1t
vpinbias pinbias 0 2

.control
save v(col) v(sample) v(vob) v(out) v(xdut.p1e) v(xdut.p2) v(half) v(xpix.fd) v(pd) v(txn)
let drop = vector(5)
let drop[0] = 0
let drop[1] = 0.125
let drop[2] = 0.25
let drop[3] = 0.125
let drop[4] = 0.125
* photodiode charge: cycle 0 transfers 0.12 uA for 85 ns, which gives the
* column drop per unit of photocurrent; every later cycle's current is then
* set for its column drop
let ncycles = length(drop) + 1
let tgain = tstart + period - 20n
stop when time = $&tgain
let tstop = tstart+5*period+thigh+6u
tran 1n $&tstop
let tsample0 = tstart + thigh
meas tran colreset0 find v(col) at=$&tsample0
let perunit = (colreset0 - v(col)[length(time)-1]) / 0.12u
let perua = perunit*1u
echo "column_v_per_ua = $&perua"
let pulses = vector(8*ncycles)
let k = 0
while k < ncycles
  let ttx = tstart + k*period + thigh + 50n
  if k = 0
    let current = 0.12u
  else
    let current = drop[k-1]/perunit
  end
  let pulses[8*k] = ttx + 15n
  let pulses[8*k+1] = 0
  let pulses[8*k+2] = ttx + 20n
  let pulses[8*k+3] = current
  let pulses[8*k+4] = ttx + 95n
  let pulses[8*k+5] = current
  let pulses[8*k+6] = ttx + 100n
  let pulses[8*k+7] = 0
  let k = k + 1
end
alter @ipd[pwl] = pulses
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
