ota_a1 slew as a unity-gain follower with its amplify load

vsup vdd 0 dc {vdd} pwl(0 0 5u {vdd})

* bias stand-ins
xbp vbp vbp vdd vdd sg13_hv_pmos w=2u l=2u ng=1
ibp vbp 0 1u
xbc vbpc vbpc vdd vdd sg13_hv_pmos w=0.5u l=6u ng=1
ibc vbpc 0 1u

* 0.5 to 1.0 V, the span of OUT1 at gain 8, at 10 us and back at 13 us
vstep source 0 pulse(0.5 1.0 10u 5n 5n 3u 20u)
rsource source inp 1k
xdut inp out1 out1 vbp vbpc vdd 0 ota_a1
cw out1 0 30f
xa2 out1 out2 out2 vbp vbpc vdd 0 ota_a2
ca2 out2 0 1.7p

.control
tran 0.5n 16u
meas tran t20r when v(out1)=0.6 rise=1 from=10u
meas tran t80r when v(out1)=0.9 rise=1 from=10u
meas tran t80f when v(out1)=0.9 fall=1 from=13u
meas tran t20f when v(out1)=0.6 fall=1 from=13u
let slew_rise = 0.3/(t80r-t20r)/1e6
let slew_fall = 0.3/(t20f-t80f)/1e6
let slew_v_per_us = slew_rise
if slew_fall < slew_rise
  let slew_v_per_us = slew_fall
end
print slew_rise slew_fall slew_v_per_us
.endc
.end
