hazel_column small-step overshoot of the clocked channel
* The stab bench's baseline steps on the channel that the other transient
* benches run, with the drawn core extracted, so this cross-checks the
* probed copy's peaking.

.include channel.inc
.include ../spice/channel.spice
.csparam tstart={tstart} thigh={thigh} period={period}

xdut vdd 0 col vob iref mclk g8 a3 a2 a1 a0 out sample hazel_column
vmclkn mclkn 0 pulse(0 1 {tstart} 5n 5n {thigh} {period})
vrange range 0 dc 1 pwl(0 1 {tstart+2*period+50n} 1 {tstart+2*period+55n} 0)
vrstn rstn 0 pulse(0 1 {tstart+0.1u} 5n 5n 0.5u {period})
vtxn txn 0 dc 0
cpd pd 0 2f
rpin pd pinbias 1t
vpinbias pinbias 0 2

.include step_stimulus.inc

.control
save v(out) v(vob)
let tstop = tstart+3*period
tran 1n $&tstop uic
.endc

.include step_readout.inc
.end
