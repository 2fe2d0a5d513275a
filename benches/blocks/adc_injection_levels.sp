ADC gate hold step at 17 output levels

vdd vdd 0 pwl 0 0 1u {vdd}
vref vref 0 {vdd}
vmclk mclk_src 0 pulse 0 {vdd} 2u 5n 5n 1.645u 3.2u
rmclk mclk_src mclk 1k
vgain gain_src 0 {vdd}
rgain gain_src g8 1k

* real clocks, loads near those the clock generator is sized for
xclock mclk p1 p1b p1e p1eb p2 p2b vdd 0 clockgen
xwire_p1e p1e 0 cparasitic c=60f
xwire_p1eb p1eb 0 cparasitic c=60f
xwire_p1 p1 0 cparasitic c=35f
xwire_p1b p1b 0 cparasitic c=40f
xwire_p2 p2 0 cparasitic c=110f
xwire_p2b p2b 0 cparasitic c=110f

* output level stepped during each reset phase, 0.5 V to 2.5 V
vout out_src 0 pwl 0 0.5 1 0.5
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
tran 1n $&tstop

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
