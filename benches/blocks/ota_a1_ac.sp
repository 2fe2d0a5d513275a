ota_a1 open-loop and reset-loop ac

vsup vdd 0 dc {vdd} pwl(0 0 5u {vdd})
vob vob 0 0.5

* bias stand-ins
xbp vbp vbp vdd vdd sg13_hv_pmos w=2u l=2u ng=1
ibp vbp 0 1u
xbc vbpc vbpc vdd vdd sg13_hv_pmos w=0.5u l=6u ng=1
ibc vbpc 0 1u

* open loop with the amplify load, a2 input plus wiring
* the inductor closes the loop at dc only, so out1 sits at the 0.5 V reset level
vin inp 0 dc 0.5 ac 1
xol inp sumol out1 vbp vbpc vdd 0 ota_a1
ldc out1 sumol 1g
cdc sumol 0 1
cw out1 0 30f
xa2 out1 out2 out2 vbp vbpc vdd 0 ota_a2
ca2 out2 0 1.7p

* open loop at both ends of the out1 range
xlo inp sumlo out1lo vbp vbpc vdd 0 ota_a1
elo fblo 0 out1lo 0 1
vlo fblo fbslo -0.1
ldclo fbslo sumlo 1g
cdclo sumlo 0 1
cwlo out1lo 0 100f
xhi inp sumhi out1hi vbp vbpc vdd 0 ota_a1
ehi fbhi 0 out1hi 0 1
vhi fbhi fbshi 0.5
ldchi fbshi sumhi 1g
cdchi sumhi 0 1
cwhi out1hi 0 100f

* reset loop, out1 onto sum through the 2 kOhm switch
* vinj and iinj break the loop at the inn gate for a middlebrook measurement
vmeas vdd vddr 0
xrs vob innr out1r vbp vbpc vddr 0 ota_a1
rsw out1r sumr 2k
csum sumr 0 2.3p
vinj innr sumr dc 0 ac 1
iinj 0 innr dc 0 ac 0
cwr out1r 0 30f
xa2r out1r out2r out2r vbp vbpc vdd 0 ota_a2
ca2r out2r 0 1.7p

.control
* voltage injection, and the open loops
ac dec 40 1 10g
let gph = 180/pi*cph(v(out1))
meas ac dc_gain_db find vdb(out1) at=1
meas ac dc_gain_lo_db find vdb(out1lo) at=1
meas ac dc_gain_hi_db find vdb(out1hi) at=1
meas ac ugf when vdb(out1)=0
meas ac ph1 find gph at=ugf
meas ac fp2 when gph=-135
let f4 = 4*ugf
meas ac ph4_deg find gph at=f4
let mag4 = 4*mag(v(out1))
meas ac mag4_ratio find mag4 at=f4
let ugf_mhz = ugf/1e6
let pm_deg = 180 + ph1 - 360*ceil(ph1/360)
let p2_mhz = fp2/1e6

* a1 alone with the reset load, inp held and inn driven
* the 2 kOhm switch lets this phase recover above 4 w1, so p2 is the two-pole
* equivalent of the lag at 4 w1 rather than a -135 degree crossing
let tv = -v(sumr)/v(innr)
let rph = 180/pi*cph(-v(out1r)/v(innr))
meas ac reset_ph4_deg find rph at=f4
let reset_p2_mhz = ugf_mhz*4/tan(-(reset_ph4_deg + 90)*pi/180)
print ugf_mhz pm_deg p2_mhz reset_p2_mhz

* current injection
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 40 1 10g
let ti = i(vinj)/(1 - i(vinj))
let tl = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let tdb = db(tl)
let tph = 180/pi*cph(tl)
meas ac rugf when tdb=0
meas ac rph1 find tph at=rugf
let reset_ugf_mhz = rugf/1e6
let reset_pm_deg = 180 + rph1 - 360*ceil(rph1/360)

* inn capacitance in the reset loop, for the noise gain
let cin = imag((1 - i(vinj))/v(innr))/(2*pi*frequency)*1e15
meas ac cin_ff find cin at=1e5
print reset_ugf_mhz reset_pm_deg

* supply current after a supply ramp
tran 10n 10u
meas tran idd avg i(vmeas) from=8u to=10u
let idd_ua = idd*1e6
print idd_ua
.endc
.end
