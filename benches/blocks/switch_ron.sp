switch on-resistance over each node's range

vdd vdd 0 {vdd}
vhigh high_src 0 {vdd}
rhigh high_src high 1k
vlow low_src 0 0
rlow low_src low 1k

* sum_reset, SUM 0.4 to 1.0 V, its gate level from the bias bank
iref vdd iref 5u
xbank vdd iref vbn_bank vbnc_bank vbp_bank vbpc_bank 0 biasbank
xsum sum_node sum_out1 low vbp_bank vdd 0 sum_reset
vsum sum_node 0 0.7
vsum_test sum_out1 sum_node 10m

* alpha reset, X 0.5 to 1.0 V, code 0
xreset reset_out2 reset_x low low low low high low vdd 0 alpha_array
vreset reset_x 0 0.7
vreset_test reset_out2 reset_x 10m

* select switches at code 15, X 0.5 to 1.2 V, each group held 10 mV above X
xselect select_out2 select_x high high high high low high vdd 0 alpha_array
vselect_x select_x 0 0.7
vselect_out2 select_out2 0 0.7
vselect1 xselect.group1 select_x 10m
vselect2 xselect.group2 select_x 10m
vselect4 xselect.group4 select_x 10m
vselect8 xselect.group8 select_x 10m

* each group's pole through its select switch, X driven at its level
xpole pole_out2 pole_x high high high high low high vdd 0 alpha_array
vpole pole_x 0 dc 0.7 ac 1
vpole_out2 pole_out2 0 0.7

* A2's unity-gain frequency w2 in the same run
.include ota_a2_open.inc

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
dc vselect_x 0.5 1.2 0.01
let ron_select1_ohm = vecmax(0.01/abs(i(vselect1)))
let ron_select2_ohm = vecmax(0.01/abs(i(vselect2)))
let ron_select4_ohm = vecmax(0.01/abs(i(vselect4)))
let ron_select8_ohm = vecmax(0.01/abs(i(vselect8)))
print ron_select1_ohm ron_select2_ohm ron_select4_ohm ron_select8_ohm

* each group's -3 dB point at X levels 0.5 to 1.2 V, the lowest kept; the
* minima stay in shell variables because every ac run starts a new plot
set low1 = 1e15
set low2 = 1e15
set low4 = 1e15
set low8 = 1e15
foreach level 0.5 0.6 0.7 0.8 0.9 1.0 1.1 1.2
  alter vpole dc = $level
  ac dec 20 100k 100g
  meas ac pole_1 when vdb(xpole.group1)=-3.0103
  meas ac pole_2 when vdb(xpole.group2)=-3.0103
  meas ac pole_4 when vdb(xpole.group4)=-3.0103
  meas ac pole_8 when vdb(xpole.group8)=-3.0103
  if pole_1 < $low1
    set low1 = "$&pole_1"
  end
  if pole_2 < $low2
    set low2 = "$&pole_2"
  end
  if pole_4 < $low4
    set low4 = "$&pole_4"
  end
  if pole_8 < $low8
    set low8 = "$&pole_8"
  end
end
meas ac w2 when vdb(out)=0
let w2_mhz = w2/1e6
let pole1_mhz = $low1/1e6
let pole2_mhz = $low2/1e6
let pole4_mhz = $low4/1e6
let pole8_mhz = $low8/1e6
let select_pole_over_w2 = min(min($low1, $low2), min($low4, $low8))/w2
print w2_mhz pole1_mhz pole2_mhz pole4_mhz pole8_mhz select_pole_over_w2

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
