ADC gate hold step at 17 output levels

.include adc_gate.inc

* output level stepped during each reset phase, 0.5 V to 2.5 V
vout out_src 0 pwl 0 0.5 1 0.5

.control
save v(vref) v(p2) v(out) v(sample)
let levels = 17
let steps = vector(4*levels)
let k = 0
while k < levels
  let tchange = 2.8u + 3.2u*k
  let steps[4*k] = tchange
  let steps[4*k+2] = tchange + 0.1u
  if k = 0
    let steps[1] = 0.5
  else
    let steps[4*k+1] = 0.5 + 2.0*(k - 1)/(levels - 1)
  end
  let steps[4*k+3] = 0.5 + 2.0*k/(levels - 1)
  let k = k + 1
end
alter @vout[pwl] = steps
let tstop = 2u + 3.2u*levels + 1u
tran 1n $&tstop 0 10n

* hold step of each level, from 20 ns before to 200 ns after the P2 edge
let half = 0.5*vecmax(v(vref))
let k = 0
while k < levels
  let search = 2u + 3.2u*k + 2.2u
  meas tran hold_edge when v(p2)=$&half fall=1 td=$&search
  let before = hold_edge - 20e-9
  let after = hold_edge + 200e-9
  meas tran sample_before find v(sample) at=$&before
  meas tran sample_after find v(sample) at=$&after
  meas tran out_before find v(out) at=$&before
  let step_mv = (sample_after - sample_before)*1e3
  echo "level_$&k = $&out_before"
  echo "step_mv_$&k = $&step_mv"
  unlet hold_edge sample_before sample_after out_before
  let k = k + 1
end
.endc

.end
