hazel_column output shift for a fixed column signal, VDD 3.0 V then 3.6 V
* the pixel supply and its pulses stay put, so the column signal is the same;
* VDD steps during cycle 3's reset phase. Cycle 2 is judged at 3.0 V and
* cycle 5 at 3.6 V, each after a cycle with the same signal, because the
* pixel's soft reset remembers the previous one.
.include channel.inc
.include ../spice/channel.spice
* upper supply level, moved only by the supply-sweep target
.param vhigh=3.6
.csparam tstart={tstart} thigh={thigh} period={period} vhigh={vhigh}
xdut vdd 0 col vob iref mclk g8 a3 a2 a1 a0 out sample hazel_column
vmclkn mclkn 0 pulse(0 1 {tstart} 5n 5n {thigh} {period})
vrstn rstn 0 pulse(0 1 {tstart+0.1u} 5n 5n 0.5u {period})
vtxn txn 0 pulse(0 1 {tstart+thigh+50n} 5n 5n 120n {period})
vrange range 0 dc 1
* photodiode: photocurrent drawn during the transfer pulse, and 2 fF of its
* own capacitance. Between pulses the rest source in channel.inc holds its
* node at the floating diffusion's level.
cpd pd 0 2f
ipd pd 0 pwl(0 0 1 0)
rpin pd pinbias 1t
vpinbias pinbias 0 2

.control
save v(col) v(sample) v(vob) v(vdd) v(xdut.p1e) v(xdut.p2) v(half)
let ramp = vector(8)
let ramp[0] = 0
let ramp[1] = 0
let ramp[2] = 5u
let ramp[3] = 3.0
let ramp[4] = tstart + 3*period + 0.1u
let ramp[5] = 3.0
let ramp[6] = tstart + 3*period + 1.1u
let ramp[7] = vhigh
alter @vsupply[pwl] = ramp
let drop = vector(5)
let drop[0] = 0.125
let drop[1] = 0.125
let drop[2] = 0.125
let drop[3] = 0.125
let drop[4] = 0.125
* photodiode charge: cycle 0 transfers a known current for 85 ns, which gives
* the column drop per unit of photocurrent; every later cycle's current is
* then set for its column drop
let ncycles = length(drop) + 1
let calcurrent = 0.02u

* every pulse is laid out before the run and the pause sets its current only,
* because ngspice takes a PWL corner as a breakpoint only from the corner
* before it and would step over pulses written during the pause
let pulses = vector(8*ncycles)
let k = 0
while k < ncycles
  let ttx = tstart + k*period + thigh + 50n
  let pulses[8*k] = ttx + 15n
  let pulses[8*k+1] = 0
  let pulses[8*k+2] = ttx + 20n
  let pulses[8*k+3] = 0
  let pulses[8*k+4] = ttx + 95n
  let pulses[8*k+5] = 0
  let pulses[8*k+6] = ttx + 100n
  let pulses[8*k+7] = 0
  let k = k + 1
end
let pulses[3] = calcurrent
let pulses[5] = calcurrent
alter @ipd[pwl] = pulses

let tgain = tstart + period - 20n
stop when time = $&tgain
let tstop = tstart+6*period+0.5u
* the step stays at 1 ns: the as-run shift compares the column of two cycles,
* which a 2 ns cap already moves by about 0.5 mV
tran 1n $&tstop 0 1n uic
let tsample0 = tstart + thigh
meas tran colreset0 find v(col) at=$&tsample0
let perunit = (colreset0 - v(col)[length(time)-1]) / calcurrent
let perua = perunit*1u
echo "column_v_per_ua = $&perua"
let k = 1
while k < ncycles
  let pulses[8*k+3] = drop[k-1]/perunit
  let pulses[8*k+5] = drop[k-1]/perunit
  let k = k + 1
end
alter @ipd[pwl] = pulses
resume

let k = 1
while k < 6
  let tsearch = tstart + k*period + 1u
  meas tran te when v(xdut.p1e)=v(half) fall=1 td=$&tsearch
  meas tran ts when v(xdut.p2)=v(half) fall=1 td=$&te
  let thold = ts + 0.2u
  meas tran vr find v(col) at=$&te
  meas tran vs find v(col) at=$&ts
  meas tran held find v(sample) at=$&thold
  meas tran base find v(vob) at=$&ts
  * print keeps the seven digits of each measure where echo keeps six,
  * which would leave the shift for a fixed column signal uncertain by
  * about 0.2 mV
  let reset_$&k = vr
  let signal_$&k = vs
  let held_$&k = held
  let baseline_$&k = base
  print reset_$&k signal_$&k held_$&k baseline_$&k
  meas tran supply find v(vdd) at=$&ts
  echo "supply_$&k = $&supply"
  let k = k + 1
end
.endc
.end
