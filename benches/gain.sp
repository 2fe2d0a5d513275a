hazel_column gain in both ranges, from two column levels each
* cycles 1 and 2 are gain 8 at 0.03 and 0.22 V, cycles 3 and 4 gain 2 at
* 0.1 V and the whole 0.6 V full scale (asked for 0.615 V, so that a small
* calibration error still reaches it), where the column sink must still be
* saturated. Cycle 0 calibrates at gain 2 near the full scale, where the
* pixel is least linear.
.include channel.inc
.include ../spice/channel.spice
.csparam tstart={tstart} thigh={thigh} period={period}
xdut vdd 0 col vob iref mclk g8 a3 a2 a1 a0 out sample hazel_column
vmclkn mclkn 0 pulse(0 1 {tstart} 5n 5n {thigh} {period})
vrstn rstn 0 pulse(0 1 {tstart+0.1u} 5n 5n 0.5u {period})
vtxn txn 0 pulse(0 1 {tstart+thigh+50n} 5n 5n 120n {period})
vrange range 0 pwl(0 0 {tstart+period+50n} 0 {tstart+period+55n} 1 {tstart+3*period+50n} 1 {tstart+3*period+55n} 0)
* photodiode: photocurrent drawn during the transfer pulse, and 2 fF of its
* own capacitance. Between pulses the rest source in channel.inc holds its
* node at the floating diffusion's level.
cpd pd 0 2f
ipd pd 0 pwl(0 0 1 0)
rpin pd pinbias 1t
vpinbias pinbias 0 2

* replica of the column sink for its saturation voltage, gate and drain
* copied from VBN and the column through ideal buffers so that it loads
* neither; the drawn sink has no device name a probe can reach
evbncopy vbncopy 0 xdut.vbn 0 1
ecolcopy colcopy 0 col 0 1
xsinkcopy colcopy vbncopy 0 0 sg13_hv_nmos w=96u l=4u ng=12

.control
save v(col) v(sample) v(vob) v(out) v(xdut.p1e) v(xdut.p2) v(half) v(xdut.xcore.sum)
save @n.xsinkcopy.nsg13_hv_nmos[vdss]
let drop = vector(4)
let drop[0] = 0.03
let drop[1] = 0.22
let drop[2] = 0.1
let drop[3] = 0.615
* photodiode charge: cycle 0 transfers a known current for 85 ns, which gives
* the column drop per unit of photocurrent; every later cycle's current is
* then set for its column drop
let ncycles = length(drop) + 1
let calcurrent = 0.06u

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
let tstop = tstart+5*period+0.5u
* the step is capped at 5 ns, not 10 ns, because the full-scale row judges
* the column level itself, which moved by 3.3 mV at ff_cold with 10 ns
tran 1n $&tstop 0 5n uic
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
  let tlate = ts - 5n
  let tmid = ts - 0.2u
  let tearly = ts - 0.4u
  meas tran sumend find v(xdut.xcore.sum) at=$&tlate
  meas tran outend find v(out) at=$&tlate
  meas tran outmid find v(out) at=$&tmid
  meas tran outearly find v(out) at=$&tearly
  echo "sum_end_$&k = $&sumend"
  echo "out_end_$&k = $&outend"
  echo "out_mid_$&k = $&outmid"
  echo "out_early_$&k = $&outearly"
  meas tran vdsat find @n.xsinkcopy.nsg13_hv_nmos[vdss] at=$&ts
  echo "sink_vdsat_$&k = $&vdsat"
  let k = k + 1
end
.endc
.end
