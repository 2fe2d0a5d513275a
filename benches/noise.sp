hazel_column input-referred noise estimate at gain 8
* ngspice has no periodic noise analysis, so each phase is taken in its static
* configuration: the reset phase for the noise frozen on SUM, the column and
* CFB when P1E and P1 fall, and the amplify phase for the noise held on the
* ADC capacitor when P2 falls. Each density is integrated from 1 kHz, since
* correlated double sampling at the line rate removes what is slower.
* The transfer gate is held on with a noiseless photodiode source, so the
* floating diffusion keeps a DC path; its channel noise is counted with the
* pixel, which a pinned photodiode would not add.

.include channel.inc
.include probed.inc
.csparam tstart={tstart} thigh={thigh} period={period}

xdut vdd 0 colch vob iref mclk g8 a3 a2 a1 a0 out sample hazel_column_probed
vcolac colch col dc 0 ac 0
vmclkn mclkn 0 dc 1 pulse(0 1 {tstart} 5n 5n {thigh} {period})
vrange range 0 dc 1
vrstn rstn 0 pulse(0 1 {tstart+0.1u} 5n 5n 0.5u {period})
vtxn txn 0 dc 1
vpd pds 0 {vpix-1.1}
* the clock generator's cross-coupled gates defeat a cold operating point,
* so its loop gets a starting guess; the solution is free to leave it
.nodeset v(xdut.xclock.ph1)={vdd} v(xdut.xclock.ph2)=0 v(xdut.xclock.p1late)={vdd} v(xdut.xclock.p2late)=0
rpd pds pd 100k noisy=0
cpd pd 0 10f

.control
let tstop = tstart+period
tran 2n $&tstop uic
let tdark = tstart + period - 50n
meas tran sum_tran find v(xdut.xcore.sum) at=$&tdark
meas tran vob_tran find v(vob) at=$&tdark
meas tran out1_tran find v(xdut.xcore.xamp.out1) at=$&tdark
meas tran x_tran find v(xdut.xcore.xamp.x) at=$&tdark
meas tran out_tran find v(out) at=$&tdark

* reset phase; each analysis leaves its spectrum in the odd-numbered plot
alter vmclkn dc = 1
noise v(xdut.xcore.sum) vcolac dec 20 1k 1g
setplot noise1
wrdata noise_sum.txt onoise_spectrum
noise v(colch) vcolac dec 20 1k 1g
setplot noise3
wrdata noise_col.txt onoise_spectrum
noise v(xdut.cfb) vcolac dec 20 1k 1g
setplot noise5
wrdata noise_cfb.txt onoise_spectrum

* amplify phase, on the ADC capacitor
alter vmclkn dc = 0
op
let sum_op = v(xdut.xcore.sum) - v(vob)
let out1_op = v(xdut.xcore.xamp.out1)
let x_op = v(xdut.xcore.xamp.x)
let out_op = v(out)
print sum_op out1_op x_op out_op
noise v(sample) vcolac dec 20 1k 1g
setplot noise7
wrdata noise_sample.txt onoise_spectrum
.endc
.end
