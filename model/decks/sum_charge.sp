SUM step when the reset switch opens, gain 8

vdd vdd 0 pwl 0 0 1u {vdd}
xbp vbp vbp vdd vdd sg13_hv_pmos w=2u l=2u ng=1
ibp vbp 0 1u
xbc vbpc vbpc vdd vdd sg13_hv_pmos w=0.5u l=6u ng=1
ibc vbpc 0 1u

* clocks from the clock generator, MCLK falling at 6 us
vmclk mclk_src 0 pwl 0 0 1u {vdd} 6u {vdd} 6.005u 0
rmclk mclk_src mclk 1k
xclock mclk p1 p1b p1e p1eb p2 p2b vdd 0 clockgen
xwire_p1eb p1eb 0 cparasitic c=60f

* A1 in its reset loop, A2 on OUT1, the array with C_F on VOB
vvob vob_src 0 0.5
rvob vob_src vob 1k
vcol col_src 0 1.5
rcol col_src col 1k
xa1 vob sum out1 vbp vbpc vdd 0 ota_a1
xreset sum out1 p1eb vbp vdd 0 sum_reset
xarray sum col vob col 0 gain_array
cw out1 0 30f
xa2 out1 out2 out2 vbp vbpc vdd 0 ota_a2
ca2 out2 0 1.7p

.control
tran 0.5n 7u
let half = 0.5*vecmax(v(vdd))
meas tran open when v(p1e)=$&half fall=1 td=5u
let before = open - 20e-9
let after = open + 300e-9
meas tran sum_before find v(sum) at=$&before
meas tran sum_after find v(sum) at=$&after
let sum_step_mv = (sum_after - sum_before)*1e3
print sum_step_mv
.endc
.end
