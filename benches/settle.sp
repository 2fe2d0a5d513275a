hazel_column gain-8 settling of a 1 V output step through the pixel
* Cycle 1 is dark and leaves 0.5 V on the ADC capacitor, cycle 2 steps the
* output by 1 V; cycle 3 leaves 2.5 V, cycle 4 steps by 1 V again. Cycles 2
* and 4 have a long amplify phase, whose end is the final value of its step
* with the step's own history. The judged window is the normal phase's
* length from P2's rise, and nothing in it depends on when P2 falls later.
* The column is written too, and settles against its own level at the long
* phase's end. The clock and pixel pulses are written in the control
* section, cycle by cycle.
.include channel.inc
.include ../spice/channel.spice
.csparam tstart={tstart} thigh={thigh} period={period}
xdut vdd 0 col vob iref mclk g8 a3 a2 a1 a0 out sample hazel_column
vmclkn mclkn 0 pwl(0 0 1 0)
vrstn rstn 0 pwl(0 0 1 0)
vtxn txn 0 pwl(0 0 1 0)
vrange range 0 dc 1
* photodiode: photocurrent drawn during the transfer pulse, and 2 fF of its
* own capacitance. Between pulses the rest source in channel.inc holds its
* node at the floating diffusion's level.
ipd pd 0 pwl(0 0 1 0)
cpd pd 0 2f
rpin pd pinbias 1t
vpinbias pinbias 0 2

.control
save v(col) v(out) v(xdut.p1e) v(xdut.p2) v(half) v(txn)
let drop = vector(5)
let drop[0] = 0
let drop[1] = 0
let drop[2] = 0.125
let drop[3] = 0.25
let drop[4] = 0.125
let ncycles = length(drop)
let calcurrent = 0.02u
let perunit = 1
let normal = period - thigh
let longphase = 6u
let amplify = vector(ncycles)
let starts = vector(ncycles + 1)
let clock = vector(8*ncycles + 4)
let reset = vector(8*ncycles)
let transfer = vector(8*ncycles)
let pulses = vector(8*ncycles)

* cycle pattern
let amplify = 0*amplify + normal
let amplify[2] = longphase
let amplify[4] = longphase
let starts[0] = tstart
let k = 0
while k < ncycles
  let starts[k+1] = starts[k] + thigh + amplify[k]
  let s = starts[k]
  let clock[8*k] = s
  let clock[8*k+1] = 0
  let clock[8*k+2] = s + 5n
  let clock[8*k+3] = 1
  let clock[8*k+4] = s + thigh + 5n
  let clock[8*k+5] = 1
  let clock[8*k+6] = s + thigh + 10n
  let clock[8*k+7] = 0
  let reset[8*k] = s + 0.1u
  let reset[8*k+1] = 0
  let reset[8*k+2] = s + 0.105u
  let reset[8*k+3] = 1
  let reset[8*k+4] = s + 0.605u
  let reset[8*k+5] = 1
  let reset[8*k+6] = s + 0.61u
  let reset[8*k+7] = 0
  let transfer[8*k] = s + thigh + 50n
  let transfer[8*k+1] = 0
  let transfer[8*k+2] = s + thigh + 55n
  let transfer[8*k+3] = 1
  let transfer[8*k+4] = s + thigh + 175n
  let transfer[8*k+5] = 1
  let transfer[8*k+6] = s + thigh + 180n
  let transfer[8*k+7] = 0
  if k = 0
    let current = calcurrent
  else
    let current = drop[k]/perunit
  end
  let pulses[8*k] = s + thigh + 65n
  let pulses[8*k+1] = 0
  let pulses[8*k+2] = s + thigh + 70n
  let pulses[8*k+3] = current
  let pulses[8*k+4] = s + thigh + 145n
  let pulses[8*k+5] = current
  let pulses[8*k+6] = s + thigh + 150n
  let pulses[8*k+7] = 0
  let k = k + 1
end
* the clock rises once more after the last cycle, which ends its amplify phase
let clock[8*ncycles] = starts[ncycles]
let clock[8*ncycles+1] = 0
let clock[8*ncycles+2] = starts[ncycles] + 5n
let clock[8*ncycles+3] = 1
alter @vmclkn[pwl] = clock
alter @vrstn[pwl] = reset
alter @vtxn[pwl] = transfer
alter @ipd[pwl] = pulses

* photodiode charge: cycle 0 transfers a known current for 85 ns, which
* gives the column drop per unit of photocurrent; every later cycle's
* current is then set for its column drop
let tstop = starts[ncycles] + 0.1u
let tgain = starts[1] - 20n
stop when time = $&tgain
tran 1n $&tstop 0 10n uic
let tsample0 = tstart + thigh
meas tran colreset0 find v(col) at=$&tsample0
let perunit = (colreset0 - v(col)[length(time)-1]) / calcurrent
let perua = perunit*1u
echo "column_v_per_ua = $&perua"
let k = 1
while k < ncycles
  let pulses[8*k+3] = drop[k]/perunit
  let pulses[8*k+5] = drop[k]/perunit
  let k = k + 1
end
alter @ipd[pwl] = pulses
resume

* judged steps
* P2 falls late after a long phase, so the window closes where P2 falls after
* a normal one, at the same delay behind the clock edge
let k = 2
while k < 5
  let tsearch = starts[k] + 1u
  meas tran te when v(xdut.p1e)=v(half) fall=1 td=$&tsearch
  meas tran tr when v(xdut.p2)=v(half) rise=1 td=$&te
  meas tran ts when v(xdut.p2)=v(half) fall=1 td=$&tr
  meas tran txon when v(txn)=0.5 rise=1 td=$&te
  let txoff = txon + 0.2u
  meas tran dip min v(out) from=$&txon to=$&txoff
  let tclose = ts - amplify[k] + normal
  let tlong = starts[k+1] - 20n
  meas tran final find v(out) at=$&tlong
  meas tran colfinal find v(col) at=$&tlong
  echo "p2_rise_$&k = $&tr"
  echo "p2_fall_$&k = $&tclose"
  echo "out_tx_min_$&k = $&dip"
  echo "final_$&k = $&final"
  echo "col_final_$&k = $&colfinal"
  let k = k + 2
end
linearize v(out) v(col)
wrdata settle_out.txt v(out)
wrdata settle_col.txt v(col)
.endc
.end
