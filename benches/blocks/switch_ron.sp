switch on-resistance over each node's range

vdd vdd 0 {vdd}
vhigh high_src 0 {vdd}
rhigh high_src high 1k
vlow low_src 0 0
rlow low_src low 1k

* sum_reset, SUM 0.4 to 1.0 V, its gate level from the bias bank
iref vdd iref 5u
xbank vdd iref vbn vbnc vbp vbpc 0 biasbank
xsum sum_node sum_out1 low vbp vdd 0 sum_reset
vsum sum_node 0 0.7
vsum_test sum_out1 sum_node 10m

* alpha reset, X 0.5 to 1.0 V, code 0
xreset reset_out2 reset_x low low low low high low vdd 0 alpha_array
vreset reset_x 0 0.7
vreset_test reset_out2 reset_x 10m

* code switches, code 15 for the ground side, code 0 for the X side
xground ground_out2 ground_x high high high high low high vdd 0 alpha_array
vground_x ground_x 0 0.7
vground_out2 ground_out2 0 0.7
vground1 xground.bottom1 0 10m
vground2 xground.bottom2 0 10m
vground4 xground.bottom4 0 10m
vground8 xground.bottom8 0 10m
xshort short_out2 short_x low low low low low high vdd 0 alpha_array
vshort_x short_x 0 0.7
vshort_out2 short_out2 0 0.7
vshort1 xshort.bottom1 short_x 10m
vshort2 xshort.bottom2 short_x 10m
vshort4 xshort.bottom4 short_x 10m
vshort8 xshort.bottom8 short_x 10m

* CFB to VOB in reset, VOB 0.4 to 0.6 V
xbase base_cfb base_sw2 base_col base_vob base_out base_sample high low low high high vdd 0 cds_switch
vbase base_vob 0 0.5
vbase_test base_cfb base_vob 10m
vbase_col base_col 0 1.5
vbase_out base_out 0 1.5
vbase_sample base_sample 0 1.5

* CFB to OUT in amplify, OUT 0.35 to 2.9 V, with the ADC gate on at the same level
xfeed feed_cfb feed_sw2 feed_col feed_vob feed_out feed_sample low high high low high vdd 0 cds_switch
vfeed feed_out 0 1.5
vfeed_test feed_cfb feed_out 10m
vfeed_sample feed_sample feed_out 0
vfeed_col feed_col 0 1.5
vfeed_vob feed_vob 0 0.5

* SW2 to COL at gain 8, COL 0.3 to 2.2 V
xcol col_cfb col_sw2 col_col col_vob col_out col_sample low high low high high vdd 0 cds_switch
vcol col_col 0 1.5
vcol_test col_sw2 col_col 10m
vcol_cfb col_cfb 0 0.5
vcol_vob col_vob 0 0.5
vcol_out col_out 0 0.5
vcol_sample col_sample 0 0.5

* SW2 to CFB at gain 2, CFB 0.35 to 2.9 V
xrange range_cfb range_sw2 range_col range_vob range_out range_sample low high low high low vdd 0 cds_switch
vrange range_cfb 0 1.5
vrange_test range_sw2 range_cfb 10m
vrange_col range_col 0 1.5
vrange_vob range_vob 0 0.5
vrange_out range_out 0 0.5
vrange_sample range_sample 0 0.5

* ADC gate in amplify, OUT 0.35 to 2.9 V, CFB held at OUT
xadc adc_cfb adc_sw2 adc_col adc_vob adc_out adc_sample low high high low high vdd 0 cds_switch
vadc adc_out 0 1.5
vadc_test adc_sample adc_out 10m
vadc_cfb adc_cfb adc_out 0
vadc_col adc_col 0 1.5
vadc_vob adc_vob 0 0.5

.control
op
let ron_ground1_ohm = 0.01/abs(i(vground1))
let ron_ground2_ohm = 0.01/abs(i(vground2))
let ron_ground4_ohm = 0.01/abs(i(vground4))
let ron_ground8_ohm = 0.01/abs(i(vground8))
let ron_short1_ohm = 0.01/abs(i(vshort1))
let ron_short8_ohm = 0.01/abs(i(vshort8))
let group8_pole_mhz = 1e-6/(2*pi*ron_ground8_ohm*800e-15)
print ron_ground1_ohm ron_ground2_ohm ron_ground4_ohm ron_ground8_ohm group8_pole_mhz

dc vshort_x 0.5 1.0 0.01
let ron_short_ohm = vecmax(0.01/abs(i(vshort1)))
let ron_short8 = vecmax(0.01/abs(i(vshort8)))
if ron_short8 > ron_short_ohm
  let ron_short_ohm = ron_short8
end
print ron_short_ohm

dc vsum 0.4 1.0 0.01
let ron_sum_reset_ohm = vecmax(0.01/abs(i(vsum_test)))
let sum_pole_mhz = 1e-6/(2*pi*ron_sum_reset_ohm*2.3e-12)
print ron_sum_reset_ohm sum_pole_mhz

dc vreset 0.5 1.0 0.01
let ron_alpha_reset_ohm = vecmax(0.01/abs(i(vreset_test)))
print ron_alpha_reset_ohm

dc vbase 0.4 0.6 0.01
let ron_cfb_vob_ohm = vecmax(0.01/abs(i(vbase_test)))
print ron_cfb_vob_ohm

dc vfeed 0.35 2.9 0.01
let ron_cfb_out_ohm = vecmax(0.01/abs(i(vfeed_test)))
print ron_cfb_out_ohm

dc vcol 0.3 2.2 0.01
let ron_sw2_col_ohm = vecmax(0.01/abs(i(vcol_test)))
print ron_sw2_col_ohm

dc vrange 0.35 2.9 0.01
let ron_sw2_cfb_ohm = vecmax(0.01/abs(i(vrange_test)))
print ron_sw2_cfb_ohm

dc vadc 0.35 2.9 0.01
let ron_adc_ohm = vecmax(0.01/abs(i(vadc_test)))
let adc_tau_ns = ron_adc_ohm*1e-12*1e9
print ron_adc_ohm adc_tau_ns
.endc

.end
