hazel_column output shift for a fixed column signal, VDD 3.0 V then 3.6 V
* the pixel supply and its pulses stay put, so the column signal is the same;
* VDD steps during cycle 2's reset phase, cycle 1 is judged at 3.0 V and
* cycle 4 at 3.6 V
.include channel.inc
.include ../spice/channel.spice
.csparam tstart={tstart} thigh={thigh} period={period}
xdut vdd 0 col vob iref mclk g8 a3 a2 a1 a0 out sample hazel_column
vmclkn mclkn 0 pulse(0 1 {tstart} 5n 5n {thigh} {period})
vtxn txn 0 pulse(0 1 {tstart+thigh+50n} 5n 5n 120n {period})
vrange range 0 dc 1
vpd pds 0 2

.control
save v(col) v(sample) v(vob) v(vdd) v(xdut.p1e) v(xdut.p2) v(half) v(xpix.fd)
let ramp = vector(8)
let ramp[0] = 0
let ramp[1] = 0
let ramp[2] = 5u
let ramp[3] = 3.0
let ramp[4] = tstart + 2*period + 0.1u
let ramp[5] = 3.0
let ramp[6] = tstart + 2*period + 1.1u
let ramp[7] = 3.6
alter @vsupply[pwl] = ramp
let drop = vector(4)
let drop[0] = 0.125
let drop[1] = 0.125
let drop[2] = 0.125
let drop[3] = 0.125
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
tran 1n {tstart+5*period+0.5u}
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

let k = 1
while k < 5
  let tsearch = tstart + k*period + 1u
  meas tran te when v(xdut.p1e)=v(half) fall=1 td=$&tsearch
  meas tran ts when v(xdut.p2)=v(half) fall=1 td=$&te
  let thold = ts + 0.2u
  meas tran vr find v(col) at=$&te
  meas tran vs find v(col) at=$&ts
  meas tran held find v(sample) at=$&thold
  meas tran base find v(vob) at=$&ts
  echo "reset_$&k = $&vr"
  echo "signal_$&k = $&vs"
  echo "held_$&k = $&held"
  echo "baseline_$&k = $&base"
  meas tran supply find v(vdd) at=$&ts
  echo "supply_$&k = $&supply"
  let k = k + 1
end
.endc
.end
