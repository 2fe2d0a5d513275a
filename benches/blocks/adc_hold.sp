ADC gate hold step against output level, switch cell alone

vdd vdd 0 {vdd}
vref vref 0 {vdd}
vgain g8 0 {vdd}

* bench phases with 1 ns edges and 20 ns gaps, period 3.2 us
vp1 p1 0 pulse 0 {vdd} 2u 1n 1n 1.6u 3.2u
vp1b p1b 0 pulse {vdd} 0 2u 1n 1n 1.6u 3.2u
vp2 p2 0 pulse 0 {vdd} 3.621u 1n 1n 1.558u 3.2u
vp2b p2b 0 pulse {vdd} 0 3.621u 1n 1n 1.558u 3.2u

* output level 0.5, 1.5 and 2.5 V in three cycles, changed 0.8 us into the
* hold, after the step is read and while SAMPLE is held
vout out_src 0 pwl 0 0.5 6.0u 0.5 6.1u 1.5 9.2u 1.5 9.3u 2.5
rout out_src out 1k
vvob vob_src 0 0.5
rvob vob_src vob 1k
vcol col_src 0 1.5
rcol col_src col 1k
vsum sum 0 0.5

* gain 8, so C_F is one unit and the range pair sits on COL
xswitch cfb sw2 col vob out sample p1 p1b p2 p2b g8 vdd 0 cds_switch
xfeedback sum cfb cap_cmim w=12.86u l=12.86u m=1
xpair1 sum sw2 cap_cmim w=12.86u l=12.86u m=1
xpair2 sum sw2 cap_cmim w=12.86u l=12.86u m=1
xadc sample 0 cap_cmim w=25.77u l=25.77u m=1

* DC paths for the operating point, where both switches into SAMPLE and CFB
* start open
rsampledc sample 0 1t
rcfbdc cfb 0 1t

.option method=gear reltol=1e-4
.tran 1n 11.9u
.save v(vref) v(p2) v(out) v(sample)

.control
run
let half = 0.5*vecmax(v(vref))
let cycle = 1
foreach level 0p5 1p5 2p5
  let search = 4.5e-6 + 3.2e-6*(cycle - 1)
  meas tran hold_edge when v(p2)=$&half fall=1 td=$&search
  let before = hold_edge - 20e-9
  let after = hold_edge + 200e-9
  meas tran sample_before find v(sample) at=$&before
  meas tran sample_after find v(sample) at=$&after
  meas tran out_before find v(out) at=$&before
  let inj_$level = (sample_after - sample_before)*1e3
  let level_$level = out_before
  unlet hold_edge sample_before sample_after out_before
  let cycle = cycle + 1
end

* feedthrough from OUT to the held sample while OUT moves by 1 V
let feedthrough = 0
foreach start 5.9e-6 9.1e-6
  let finish = $start + 0.6e-6
  meas tran sample_start find v(sample) at=$start
  meas tran sample_finish find v(sample) at=$&finish
  meas tran out_start find v(out) at=$start
  meas tran out_finish find v(out) at=$&finish
  let ratio = (sample_finish - sample_start)/(out_finish - out_start)*1e3
  if abs(ratio) > abs(feedthrough)
    let feedthrough = ratio
  end
  unlet sample_start sample_finish out_start out_finish
end

let hold_step_0p5_mv = inj_0p5
let hold_step_1p5_mv = inj_1p5
let hold_step_2p5_mv = inj_2p5
let hold_slope_mv_per_v = abs(inj_2p5 - inj_0p5)/(level_2p5 - level_0p5)
let hold_feedthrough_mv_per_v = abs(feedthrough)
print hold_step_0p5_mv hold_step_1p5_mv hold_step_2p5_mv hold_slope_mv_per_v hold_feedthrough_mv_per_v
.endc
.end
