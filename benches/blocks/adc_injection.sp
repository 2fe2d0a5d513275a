ADC gate hold step against output level

.include adc_gate.inc

* output level 0.5, 1.5 and 2.5 V in three cycles, changed during reset
vout out_src 0 pwl 0 0.5 6u 0.5 6.1u 1.5 9.2u 1.5 9.3u 2.5

.tran 1n 12.4u
.save v(vref) v(p1) v(p2) v(out) v(sample) v(xswitch.p2_late) v(xswitch.p2b_late)

.control
run
let half = 0.5*vecmax(v(vref))
let cycle = 1
foreach level 0p5 1p5 2p5
  let search = 5.1e-6 + 3.2e-6*(cycle - 1)
  meas tran hold_edge when v(p2)=$&half fall=1 td=$&search
  let before = hold_edge - 20e-9
  let after = hold_edge + 200e-9
  meas tran sample_before find v(sample) at=$&before
  meas tran sample_after find v(sample) at=$&after
  meas tran out_before find v(out) at=$&before
  meas tran late_n when v(xswitch.p2_late)=$&half fall=1 td=$&search
  meas tran late_p when v(xswitch.p2b_late)=$&half rise=1 td=$&search
  meas tran p1_rise when v(p1)=$&half rise=1 td=$&search
  let late = late_n
  if late_p > late
    let late = late_p
  end
  if cycle = 1
    let feedback_lag = late - hold_edge
    let feedback_p1_gap = p1_rise - late
  end
  if late - hold_edge < feedback_lag
    let feedback_lag = late - hold_edge
  end
  if p1_rise - late < feedback_p1_gap
    let feedback_p1_gap = p1_rise - late
  end
  let inj_$level = (sample_after - sample_before)*1e3
  let level_$level = out_before
  unlet hold_edge sample_before sample_after out_before late_n late_p p1_rise
  let cycle = cycle + 1
end

let inj_step_0p5_mv = inj_0p5
let inj_step_1p5_mv = inj_1p5
let inj_step_2p5_mv = inj_2p5
let inj_slope_mv_per_v = (inj_2p5 - inj_0p5)/(level_2p5 - level_0p5)
let inj_bow_mv = inj_1p5 - 0.5*(inj_0p5 + inj_2p5)
let feedback_lag_ns = feedback_lag*1e9
let feedback_p1_gap_ns = feedback_p1_gap*1e9
print feedback_lag_ns feedback_p1_gap_ns
print inj_step_0p5_mv inj_step_1p5_mv inj_step_2p5_mv inj_slope_mv_per_v inj_bow_mv
.endc

.end
