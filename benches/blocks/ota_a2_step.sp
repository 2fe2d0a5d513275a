ota_a2 unity-gain step into 1.7 pF

vsup vdd 0 dc {vdd} pwl(0 0 5u {vdd})

* bias stand-ins
xbp vbp vbp vdd vdd sg13_hv_pmos w=2u l=2u ng=1
ibp vbp 0 1u
xbc vbpc vbpc vdd vdd sg13_hv_pmos w=0.5u l=6u ng=1
ibc vbpc 0 1u

* 0.5 to 1.5 V step at 10 us and back at 13 us
vstep source 0 pulse(0.5 1.5 10u 5n 5n 3u 20u)
rsource source inp 1k
xdut inp out out vbp vbpc vdd 0 ota_a2
cl out 0 1.7p

.control
tran 0.2n 16u

* slew between 20 and 80% of each edge
meas tran t20r when v(out)=0.7 rise=1 from=10u
meas tran t80r when v(out)=1.3 rise=1 from=10u
meas tran t80f when v(out)=1.3 fall=1 from=13u
meas tran t20f when v(out)=0.7 fall=1 from=13u
let slew_rise = 0.6/(t80r-t20r)/1e6
let slew_fall = 0.6/(t20f-t80f)/1e6
let slew_v_per_us = slew_rise
if slew_fall < slew_rise
  let slew_v_per_us = slew_fall
end

* last exit from a 1 mV band about the value 2.9 us after each edge
meas tran vtop find v(out) at=12.9u
meas tran vbottom find v(out) at=15.9u
let errrise = abs(v(out)-vtop)
let errfall = abs(v(out)-vbottom)
meas tran tsr when errrise=1m fall=last from=10u to=12.9u
meas tran tsf when errfall=1m fall=last from=13u to=15.9u
let settle_rise_ns = (tsr-10u)*1e9
let settle_fall_ns = (tsf-13u)*1e9
let settle_ns = settle_rise_ns
if settle_fall_ns > settle_rise_ns
  let settle_ns = settle_fall_ns
end

print slew_rise slew_fall slew_v_per_us settle_rise_ns settle_fall_ns settle_ns
.endc
.end
