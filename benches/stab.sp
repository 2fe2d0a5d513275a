hazel_column loop stability and closed-loop flatness
* Middlebrook double injection at A1's output (its reset loop) and at A2's
* output (its reset loop, and in amplify the composite loop, which all passes
* there). Static phases come from the real clock generator with MCLK held.
* The transfer gate is held on with the photodiode at a fixed level, so the
* floating diffusion has a DC path and the column a defined level.

.include channel.inc
.include probed.inc
.csparam tstart={tstart} thigh={thigh} period={period}

xdut vdd 0 colch vob iref mclk g8 a3 a2 a1 a0 out sample hazel_column_probed
vcolac colch col dc 0 ac 0
vmclkn mclkn 0 dc 1 pulse(0 1 {tstart} 5n 5n {thigh} {period})
vrange range 0 dc 1 pwl(0 1 {tstart+2*period+50n} 1 {tstart+2*period+55n} 0)
vrstn rstn 0 pulse(0 1 {tstart+0.1u} 5n 5n 0.5u {period})
vtxn txn 0 dc 1
vpd pds 0 {vpix-1.1}
* the clock generator's cross-coupled gates defeat a cold operating point,
* so its loop gets a starting guess; the solution is free to leave it
.nodeset v(xdut.xclock.ph1)={vdd} v(xdut.xclock.ph2)=0 v(xdut.xclock.p1late)={vdd} v(xdut.xclock.p2late)=0
rpd pds pd 100k noisy=0
cpd pd 0 10f

.include step_stimulus.inc

.control
let tstop = tstart+3*period
tran 2n $&tstop uic

* amplify-phase values of the clocked channel, dark, at the end of cycle 0
let tdark = tstart + period - 50n
meas tran sum_tran find v(xdut.xcore.sum) at=$&tdark
meas tran vob_tran find v(vob) at=$&tdark
meas tran out1_tran find v(xdut.xcore.xamp.out1) at=$&tdark
meas tran x_tran find v(xdut.xcore.xamp.x) at=$&tdark
meas tran out_tran find v(out) at=$&tdark
.endc

.include step_readout.inc

.control
* reset phase: A1 loop (plots ac1, ac2) and A2 loop (ac3, ac4)
alter vmclkn dc = 1
alter vrange dc = 1
alter @v.xdut.xcore.xamp.vprobe1[acmag] = 1
ac dec 20 1k 1g
let tv = -v(xdut.xcore.xamp.out1a)/v(xdut.xcore.xamp.out1)
alter @v.xdut.xcore.xamp.vprobe1[acmag] = 0
alter @i.xdut.xcore.xamp.iprobe1[acmag] = 1
ac dec 20 1k 1g
alter @i.xdut.xcore.xamp.iprobe1[acmag] = 0
let tv = ac1.tv
let ti = i(v.xdut.xcore.xamp.vprobe1)/(1 - i(v.xdut.xcore.xamp.vprobe1))
let loop = (tv*ti - 1)/(tv + ti + 2)
wrdata loop_a1.txt db(loop) cph(loop)*180/pi

alter @v.xdut.xcore.xamp.vprobe2[acmag] = 1
ac dec 20 1k 1g
let tv = -v(xdut.xcore.xamp.outa)/v(out)
alter @v.xdut.xcore.xamp.vprobe2[acmag] = 0
alter @i.xdut.xcore.xamp.iprobe2[acmag] = 1
ac dec 20 1k 1g
alter @i.xdut.xcore.xamp.iprobe2[acmag] = 0
let tv = ac3.tv
let ti = i(v.xdut.xcore.xamp.vprobe2)/(1 - i(v.xdut.xcore.xamp.vprobe2))
let loop = (tv*ti - 1)/(tv + ti + 2)
wrdata loop_a2.txt db(loop) cph(loop)*180/pi

* amplify phase at gain 8 (ac5 to ac7), then gain 2 (ac8 to ac10)
alter vmclkn dc = 0
op
let sum_op8 = v(xdut.xcore.sum) - v(vob)
let out1_op8 = v(xdut.xcore.xamp.out1)
let x_op8 = v(xdut.xcore.xamp.x)
let out_op8 = v(out)
print sum_op8 out1_op8 x_op8 out_op8
alter @v.xdut.xcore.xamp.vprobe2[acmag] = 1
ac dec 20 1k 1g
let tv = -v(xdut.xcore.xamp.outa)/v(out)
alter @v.xdut.xcore.xamp.vprobe2[acmag] = 0
alter @i.xdut.xcore.xamp.iprobe2[acmag] = 1
ac dec 20 1k 1g
alter @i.xdut.xcore.xamp.iprobe2[acmag] = 0
let tv = ac5.tv
let ti = i(v.xdut.xcore.xamp.vprobe2)/(1 - i(v.xdut.xcore.xamp.vprobe2))
let loop = (tv*ti - 1)/(tv + ti + 2)
wrdata loop_g8.txt db(loop) cph(loop)*180/pi
alter vcolac acmag = 1
ac dec 20 1k 1g
alter vcolac acmag = 0
let closed = v(out)/v(colch)
wrdata closed_g8.txt db(closed) cph(closed)*180/pi

alter vrange dc = 0
op
let sum_op2 = v(xdut.xcore.sum) - v(vob)
let out1_op2 = v(xdut.xcore.xamp.out1)
let x_op2 = v(xdut.xcore.xamp.x)
let out_op2 = v(out)
print sum_op2 out1_op2 x_op2 out_op2
alter @v.xdut.xcore.xamp.vprobe2[acmag] = 1
ac dec 20 1k 1g
let tv = -v(xdut.xcore.xamp.outa)/v(out)
alter @v.xdut.xcore.xamp.vprobe2[acmag] = 0
alter @i.xdut.xcore.xamp.iprobe2[acmag] = 1
ac dec 20 1k 1g
alter @i.xdut.xcore.xamp.iprobe2[acmag] = 0
let tv = ac8.tv
let ti = i(v.xdut.xcore.xamp.vprobe2)/(1 - i(v.xdut.xcore.xamp.vprobe2))
let loop = (tv*ti - 1)/(tv + ti + 2)
wrdata loop_g2.txt db(loop) cph(loop)*180/pi
alter vcolac acmag = 1
ac dec 20 1k 1g
let closed = v(out)/v(colch)
wrdata closed_g2.txt db(closed) cph(closed)*180/pi
.endc
.end
