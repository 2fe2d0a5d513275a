* stimulus and loads around the whole channel
* A deck that includes this places the channel as xdut, defines the 0/1
* patterns mclkn (clock), rstn (pixel reset), range (1 for gain 8) and txn
* (transfer), and models the photodiode on node pd.

.param tramp=5u tstart=10u period=3.2u thigh=1.645u
.param vob=0.5 code8=3 code2=1
.param c8b0={code8-2*floor(code8/2)} c8b1={floor(code8/2)-2*floor(code8/4)}
.param c8b2={floor(code8/4)-2*floor(code8/8)} c8b3={floor(code8/8)-2*floor(code8/16)}
.param c2b0={code2-2*floor(code2/2)} c2b1={floor(code2/2)-2*floor(code2/4)}
.param c2b2={floor(code2/4)-2*floor(code2/8)} c2b3={floor(code2/8)-2*floor(code2/16)}

* supplies: channel, pixel drain (the column current) and pixel pulse level.
* Their dc values serve the static benches' operating points.
vsupply vdd 0 dc {vdd} pwl(0 0 {tramp} {vdd})
vpixel vpixd 0 dc {vpix} pwl(0 0 {tramp} {vpix})
vpulse vpixp 0 dc {vpix} pwl(0 0 {tramp} {vpix})
iref vdd iref dc 5u pwl(0 0 {tramp} 5u)
* pin and wire on IREF; without it the probed stab transient stopped on a
* vanishing timestep at the reference node at ff_cold
xirefwire iref 0 cparasitic C=1p
vbase vobs 0 dc {vob} pwl(0 {vob} 1 {vob})
rbase vobs vob 1k noisy=0
bhalf half 0 v=v(vdd)/2

* clock and pins from the channel's logic supply, through 1 kOhm
bmclk mclks 0 v=v(vdd)*v(mclkn)
rmclk mclks mclk 1k
bg8 g8s 0 v=v(vdd)*v(range)
rg8 g8s g8 1k
ba0 a0s 0 v=v(vdd)*(v(range)*c8b0+(1-v(range))*c2b0)
ba1 a1s 0 v=v(vdd)*(v(range)*c8b1+(1-v(range))*c2b1)
ba2 a2s 0 v=v(vdd)*(v(range)*c8b2+(1-v(range))*c2b2)
ba3 a3s 0 v=v(vdd)*(v(range)*c8b3+(1-v(range))*c2b3)
ra0 a0s a0 1k
ra1 a1s a1 1k
ra2 a2s a2 1k
ra3 a3s a3 1k

* pixel pulses at the pixel supply level, through 1 kOhm with 5 ns edges
* RST also holds the floating diffusion through the supply ramp, which would
* otherwise couple it above its soft-reset level
vrsthold rsthold 0 dc 0 pwl(0 1 {tramp+1u} 1 {tramp+1.005u} 0)
brst rsts 0 v=v(vpixp)*max(v(rstn),v(rsthold))
rrst rsts rst 1k
* one transfer pulse ahead of cycle 0 brings the photodiode node to the level
* where every later transfer leaves it, before the floating diffusion is reset
vtxprime txprime 0 dc 0 pwl(0 0 {tramp+2u} 0 {tramp+2.005u} 1 {tramp+2.125u} 1 {tramp+2.13u} 0)
btx txs 0 v=v(vpixp)*max(v(txn),v(txprime))
rtx txs tx 1k
rsel vpixp sel 1k

* photodiode rest: while TX is low the photodiode node is pulled to the
* floating diffusion's level, as a pinned photodiode emptied by every transfer
* would be, so that opening TX moves no charge left by an earlier cycle
bpdrest 0 pd i=1u*(1-max(v(txn),v(txprime)))*(v(xpix.fd)-v(pd))

xpix vpixd rst tx sel pd col 0 pixel4t
xcolwire col 0 cparasitic C=2p
xadc sample 0 cap_cmim w=25.8u l=25.8u
* a DC path for the static benches while the sampling gate is open (1 s with
* the capacitor)
rsampledc sample 0 1t noisy=0
