alpha divider ratio and X parasitic for codes 0, 1, 3, 7 and 15

vdd vdd 0 {vdd}
vhigh high_src 0 {vdd}
rhigh high_src high 1k
vlow low_src 0 0
rlow low_src low 1k

* reset until 0.5 us, then an OUT2 step of 0.5 V at 1 us
vp1e p1e_src 0 pwl 0 {vdd} 0.5u {vdd} 0.505u 0
rp1e p1e_src p1e 1k
vp1eb p1eb_src 0 pwl 0 0 0.5u 0 0.505u {vdd}
rp1eb p1eb_src p1eb 1k
vout2 out2_src 0 pwl 0 0.7 1u 0.7 1.005u 1.2

* one array per code, A0 first, each with 10 fF for the A2 input gate
rout2_0 out2_src out2_0 1k
xcode0 out2_0 x_0 low low low low p1e p1eb vdd 0 alpha_array
cgate0 x_0 0 10f
rout2_1 out2_src out2_1 1k
xcode1 out2_1 x_1 high low low low p1e p1eb vdd 0 alpha_array
cgate1 x_1 0 10f
rout2_3 out2_src out2_3 1k
xcode3 out2_3 x_3 high high low low p1e p1eb vdd 0 alpha_array
cgate3 x_3 0 10f
rout2_7 out2_src out2_7 1k
xcode7 out2_7 x_7 high high high low p1e p1eb vdd 0 alpha_array
cgate7 x_7 0 10f
rout2_15 out2_src out2_15 1k
xcode15 out2_15 x_15 high high high high p1e p1eb vdd 0 alpha_array
cgate15 x_15 0 10f

* one half unit on its own, charged by a 10 V/us ramp, to give the unit value at this corner
xunit unit 0 cap_cmim w=5.72u l=5.72u m=1
vunit unit 0 pwl 0 0 0.2u 0 0.3u 1

.tran 1n 1.4u
.save v(out2_0) v(out2_1) v(out2_3) v(out2_7) v(out2_15) v(x_0) v(x_1) v(x_3) v(x_7) v(x_15) i(vunit)

.control
run
meas tran unit_current avg i(vunit) from=0.22u to=0.28u
let unit_ff = abs(unit_current)/1e7*1e15
let alpha1_ff = 2*unit_ff

let x_par_ff = 0
foreach code 0 1 3 7 15
  meas tran out2_before find v(out2_$code) at=0.95u
  meas tran out2_after find v(out2_$code) at=1.35u
  meas tran x_before find v(x_$code) at=0.95u
  meas tran x_after find v(x_$code) at=1.35u
  let alpha_$code = (out2_after - out2_before)/(x_after - x_before) - 1
  let x_par_$code = alpha1_ff*(alpha_$code - 1 - $code) - 10
  if x_par_$code > x_par_ff
    let x_par_ff = x_par_$code
  end
  unlet out2_before out2_after x_before x_after
end

let alpha_code0 = alpha_0
let alpha_code1 = alpha_1
let alpha_code3 = alpha_3
let alpha_code7 = alpha_7
let alpha_code15 = alpha_15
let x_par_code0_ff = x_par_0
let x_par_code1_ff = x_par_1
let x_par_code3_ff = x_par_3
let x_par_code7_ff = x_par_7
let x_par_code15_ff = x_par_15
print unit_ff alpha_code0 alpha_code1 alpha_code3 alpha_code7 alpha_code15
print x_par_code0_ff x_par_code1_ff x_par_code3_ff x_par_code7_ff x_par_code15_ff x_par_ff
.endc

.end
