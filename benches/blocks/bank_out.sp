bias bank output currents, bank alone

vvdd vdd 0 pwl(0 0 10u {vdd})
iiref vdd iref pwl(0 0 10u 5u)
xbank vdd iref vbn vbnc vbp vbpc 0 biasbank

* gate loads of the channel on each line
cvbn vbn 0 2p
cvbp vbp 0 0.5p
cvbpc vbpc 0 0.5p
cvbnc vbnc 0 0.2p

* bench units on their own supply, so that their currents are read apart:
* a pmos unit at 1 V below VDD, and a cascoded one into 1.0 V, as the op-amps
* use them, and the column sink's nmos unit at 0.7 V
vprobe probe 0 pwl(0 0 10u {vdd})
xpunit punit vbp probe probe sg13_hv_pmos w=2u l=2u ng=1
vpunit punit 0 pwl(0 0 10u {vdd-1})
xpsource ptail vbp probe probe sg13_hv_pmos w=2u l=2u ng=1
xpcascode pcas vbpc ptail probe sg13_hv_pmos w=2u l=2u ng=1
vpcas pcas 0 1.0
xnunit nunit vbn 0 0 sg13_hv_nmos w=8u l=4u ng=1
vnunit nunit 0 0.7

.option method=gear reltol=1e-4
.tran 20n 20u

.control
save v(vbn) v(vbp) i(vvdd) i(vpunit) i(vpcas) i(vnunit)
run
meas tran ipunit avg i(vpunit) from=18u to=20u
meas tran ipcas avg i(vpcas) from=18u to=20u
meas tran inunit avg i(vnunit) from=18u to=20u
meas tran isupply avg i(vvdd) from=18u to=20u
let punit_ua = ipunit*1e6
let pcascode_ua = ipcas*1e6
let nunit_ua = -inunit*1e6
let idd_ua = -isupply*1e6
print punit_ua pcascode_ua nunit_ua idd_ua
.endc
.end
