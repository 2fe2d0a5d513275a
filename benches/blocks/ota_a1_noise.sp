ota_a1 input-referred noise

vsup vdd 0 {vdd}

* bias stand-ins
xbp vbp vbp vdd vdd sg13_hv_pmos w=2u l=2u ng=1
ibp vbp 0 1u
xbc vbpc vbpc vdd vdd sg13_hv_pmos w=0.5u l=6u ng=1
ibc vbpc 0 1u

* open loop with the amplify load; the inductor and capacitor are noiseless
vin inp 0 dc 0.5 ac 1
xdut inp sum out1 vbp vbpc vdd 0 ota_a1
ldc out1 sum 1g
cdc sum 0 1
cw out1 0 30f
xa2 out1 out2 out2 vbp vbpc vdd 0 ota_a2
ca2 out2 0 1.7p

.control
* spot densities, one point each
noise v(out1) vin lin 1 1e3 1e3
let en_1k_uv = inoise_spectrum*1e6
print en_1k_uv
noise v(out1) vin lin 1 1e5 1e5
let en_100k_uv = inoise_spectrum*1e6
print en_100k_uv
noise v(out1) vin lin 1 1e6 1e6
let en_1m_uv = inoise_spectrum*1e6
print en_1m_uv

* integrated from 1 Hz to 10 MHz, which leaves the totals plot current
noise v(out1) vin dec 20 1 10meg
let noise_10m_uv = inoise_total*1e6
print noise_10m_uv
.endc
.end
