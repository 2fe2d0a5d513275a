biasbank operating point after a 10 us supply ramp

vvdd vdd 0 pwl(0 0 10u {vdd})
iiref vdd iref pwl(0 0 10u 5u)
xbank vdd iref vbn vbnc vbp vbpc 0 biasbank

* loads: the column sink on VBN, 40 unit gates on VBP and VBPC
vcol col 0 0.7
xload col vbn 0 column_load
xcvbp vbp 0 cparasitic C=0.5p
xcvbpc vbpc 0 cparasitic C=0.5p
xcvbnc vbnc 0 cparasitic C=0.2p

* bench copies of the units on their own supply, so idd counts the bank alone
vprobe probe 0 pwl(0 0 10u {vdd})
xpunit punit vbp probe probe sg13_hv_pmos w=2u l=2u ng=1
vpunit punit 0 pwl(0 0 10u {vdd-1})
xpnear pnear vbp probe probe sg13_hv_pmos w=2u l=2u ng=1
vpnear pnear 0 pwl(0 0 10u {vdd-0.5})
xpfar pfar vbp probe probe sg13_hv_pmos w=2u l=2u ng=1
vpfar pfar 0 pwl(0 0 10u {vdd-1.5})

* cascoded copies, bulk of the pmos cascode at VDD as the worse case
xpsource ptail vbp probe probe sg13_hv_pmos w=2u l=2u ng=1
xpcascode pcas vbpc ptail probe sg13_hv_pmos w=2u l=2u ng=1
vpcas pcas 0 1.0
xnsource ntail vbn 0 0 sg13_hv_nmos w=8u l=4u ng=1
xncascode ncas vbnc ntail 0 sg13_hv_nmos w=8u l=4u ng=1
vncas ncas 0 pwl(0 0 10u {vdd-1})

.option method=gear reltol=1e-4
.tran 20n 30u

.control
save v(vdd) v(vbn) v(vbnc) v(vbp) v(vbpc) v(ptail) v(ntail) i(vvdd) i(vpunit) i(vpnear) i(vpfar) i(vpcas) i(vncas) i(vcol)
save @n.xpsource.nsg13_hv_pmos[vdss] @n.xnsource.nsg13_hv_nmos[vdss]
run

* measure names must differ from node names, or they replace the waveform
meas tran supply avg v(vdd) from=28u to=30u
meas tran vbn_final avg v(vbn) from=28u to=30u
meas tran vbnc_final avg v(vbnc) from=28u to=30u
meas tran vbp_final avg v(vbp) from=28u to=30u
meas tran vbpc_final avg v(vbpc) from=28u to=30u
meas tran ipunit avg i(vpunit) from=28u to=30u
meas tran ipnear avg i(vpnear) from=28u to=30u
meas tran ipfar avg i(vpfar) from=28u to=30u
meas tran ipcas avg i(vpcas) from=28u to=30u
meas tran incas avg i(vncas) from=28u to=30u
meas tran icol avg i(vcol) from=28u to=30u
meas tran isupply avg i(vvdd) from=28u to=30u
meas tran ptail_final avg v(ptail) from=28u to=30u
meas tran ntail_final avg v(ntail) from=28u to=30u
meas tran pvdsat avg @n.xpsource.nsg13_hv_pmos[vdss] from=28u to=30u
meas tran nvdsat avg @n.xnsource.nsg13_hv_nmos[vdss] from=28u to=30u

* start-up: every output 2 us after the ramp against its final value
meas tran vbn_early find v(vbn) at=12u
meas tran vbnc_early find v(vbnc) at=12u
meas tran vbp_early find v(vbp) at=12u
meas tran vbpc_early find v(vbpc) at=12u

let vbn = vbn_final
let vbnc = vbnc_final
let vbp = vbp_final
let vbpc = vbpc_final
let punit_ua = ipunit*1e6
let punit_near_ua = ipnear*1e6
let punit_far_ua = ipfar*1e6
let pcascode_ua = ipcas*1e6
let ncascode_ua = -incas*1e6
let sink_ua = -icol*1e6
let idd_ua = -isupply*1e6
let pcascode_margin_mv = (supply - ptail_final - pvdsat)*1e3
let ncascode_margin_mv = (ntail_final - nvdsat)*1e3
let start_error_mv = 1e3*max(max(abs(vbn_early - vbn_final), abs(vbnc_early - vbnc_final)), max(abs(vbp_early - vbp_final), abs(vbpc_early - vbpc_final)))
print vbn vbnc vbp vbpc
print punit_ua punit_near_ua punit_far_ua pcascode_ua ncascode_ua sink_ua
print idd_ua pcascode_margin_mv ncascode_margin_mv start_error_mv
.endc
.end
