column sink current against the column level, sink alone

* the bias bank's VBN diode copied in the bench: five units at the 5 uA
* reference, drain at its own gate as in the bank
iref 0 vbn 5u
xdiode vbn vbn 0 0 sg13_hv_nmos w=40u l=4u ng=5

vcol col 0 0.7
xload col vbn 0 column_load

.option method=gear reltol=1e-4
.dc vcol 0.4 1.6 0.05

.control
save v(col) v(vbn) i(vcol)
run
let sink = -i(vcol)*1e6
let error = abs(sink/12 - 1)*100
meas dc sink_07 find sink at=0.7
meas dc sink_04 find sink at=0.4
meas dc sink_16 find sink at=1.6
meas dc vbn_07 find v(vbn) at=0.7
let sink_ua = sink_07
let sink_low_ua = sink_04
let sink_high_ua = sink_16
let vbn = vbn_07
let sink_error_pct = vecmax(error)
print vbn sink_ua sink_low_ua sink_high_ua sink_error_pct
.endc
.end
