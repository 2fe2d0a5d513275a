ota_a2 open-loop and reset-loop ac

vsup vdd 0 dc {vdd} pwl(0 0 5u {vdd})

.include ota_a2_open.inc

* open loop at both ends of the output range, 0.35 V and vdd - 0.45 V
vinlo inlo 0 dc 0.5 ac 1
xlo inlo innlo outlo vbp vbpc vdd 0 ota_a2
elo fblo 0 outlo 0 1
vlo fblo fbslo -0.15
ldclo fbslo innlo 1g
cdclo innlo 0 1
cllo outlo 0 1.7p
vinhi inhi 0 dc 1.0 ac 1
xhi inhi innhi outhi vbp vbpc vdd 0 ota_a2
ehi fbhi 0 outhi 0 1
vhi fbhi fbshi {vdd-1.45}
ldchi fbshi innhi 1g
cdchi innhi 0 1
clhi outhi 0 1.7p

* unity-gain follower at the low end of the input range, for the common-mode error
vinbuf inbuf 0 dc 0.5 ac 1
xbuf inbuf outbuf outbuf vbp vbpc vdd 0 ota_a2
clbuf outbuf 0 1.7p

* reset loop, out onto x through the 2 kOhm switch, divider and wiring on x
* vinj and iinj break the loop at the inn gate for a middlebrook measurement
vmeas vdd vddr 0
vrin inr 0 0.5
xrs inr innr outr vbp vbpc vddr 0 ota_a2
rsw outr xr 2k
cx xr 0 0.3p
cor outr 0 0.1p
vinj innr xr dc 0 ac 1
iinj 0 innr dc 0 ac 0

.control
* voltage injection, and the open loops
ac dec 40 1 10g
let gph = 180/pi*cph(v(out))
meas ac dc_gain_db find vdb(out) at=1
meas ac dc_gain_lo_db find vdb(outlo) at=1
meas ac dc_gain_hi_db find vdb(outhi) at=1
meas ac ugf when vdb(out)=0
meas ac ph1 find gph at=ugf
meas ac fp2 when gph=-135
let ugf_mhz = ugf/1e6
let pm_deg = 180 + ph1 - 360*ceil(ph1/360)
let p2_mhz = fp2/1e6

* phase margins at both ends of the output range
let gphlo = 180/pi*cph(v(outlo))
let gphhi = 180/pi*cph(v(outhi))
meas ac ugflo when vdb(outlo)=0
meas ac ph1lo find gphlo at=ugflo
meas ac ugfhi when vdb(outhi)=0
meas ac ph1hi find gphhi at=ugfhi
let pm_lo_deg = 180 + ph1lo - 360*ceil(ph1lo/360)
let pm_hi_deg = 180 + ph1hi - 360*ceil(ph1hi/360)
print ugf_mhz pm_deg p2_mhz pm_lo_deg pm_hi_deg

* follower gain error at 10 kHz
let follow = 100*(mag(v(outbuf)) - 1)
meas ac follower_err_pct find follow at=1e4

* reset loop, voltage injection
let tv = -v(xr)/v(innr)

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
print reset_ugf_mhz reset_pm_deg

* supply current after a supply ramp
tran 10n 10u
meas tran idd avg i(vmeas) from=8u to=10u
let idd_ua = idd*1e6
print idd_ua
.endc
.end
