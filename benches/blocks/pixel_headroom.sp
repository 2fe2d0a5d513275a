pixel column headroom with the column sink and bias bank

* supplies, bias and column
vvdd vdd 0 pwl(0 0 10u {vdd})
vvpix vpix 0 pwl(0 0 10u {vpix})
iiref vdd iref pwl(0 0 10u 5u)
xbank vdd iref vbn vbnc vbp vbpc 0 biasbank
xload col vbn 0 column_load
xpix vpix rst tx sel pd col 0 pixel4t
xwire col 0 cparasitic C=2p

* replicas of the sink and of the follower with its select device, every
* terminal copied through ideal buffers so that they load nothing; the drawn
* cells have no device names a probe can reach. The copied column forces the
* replica stack to the pixel's own current, so the follower's gm, gmb and gds
* are those of the pixel.
evbncopy vbncopy 0 vbn 0 1
ecolcopy colcopy 0 col 0 1
efdcopy fdcopy 0 xpix.fd 0 1
eselcopy selcopy 0 sel 0 1
evpixcopy vpixcopy 0 vpix 0 1
xsinkcopy colcopy vbncopy 0 0 sg13_hv_nmos w=96u l=4u ng=12
xfollowercopy vpixcopy fdcopy followercopy 0 sg13_hv_nmos w=2u l=0.5u ng=1
xselectcopy followercopy selcopy colcopy 0 sg13_hv_nmos w=2u l=0.45u ng=1

* CDS input capacitors, top plates held at the 0.5 V baseline as in reset
vvob vob 0 0.5
xcds vob col cap_cmim w=39u l=39u m=1

* RST and SEL follow vpix up the ramp, so FD starts from a soft reset without
* the bootstrap that a column rising from low would add
vrst rst_drive 0 pwl(0 0 10u {vpix} 11u {vpix} 11.005u 0 25u 0 25.005u {vpix} 26u {vpix} 26.005u 0)
rrst rst_drive rst 1k
vsel sel_drive 0 pwl(0 0 10u {vpix})
rsel sel_drive sel 1k
* TX: a dark pulse, five signal steps, then a dark pulse after the second reset,
* when FD sits near vpix and TX can no longer clamp its edge kick
vtx tx_drive 0 pwl(0 0
+ 13u 0 13.005u {vpix} 14u {vpix} 14.005u 0
+ 15u 0 15.005u {vpix} 16u {vpix} 16.005u 0
+ 17u 0 17.005u {vpix} 18u {vpix} 18.005u 0
+ 19u 0 19.005u {vpix} 20u {vpix} 20.005u 0
+ 21u 0 21.005u {vpix} 22u {vpix} 22.005u 0
+ 23u 0 23.005u {vpix} 24u {vpix} 24.005u 0
+ 27u 0 27.005u {vpix} 28u {vpix} 28.005u 0)
rtx tx_drive tx 1k

* photodiode: 10 fF held through 100 kOhm at the level its charge leaves,
* which is the sampled FD reset level less a signal step (FD volts)
bsample 0 fd_held i = 1e-3*v(sample_window)*(v(xpix.fd) - v(fd_held))
cheld fd_held 0 1p
rheld fd_held 0 1e12
vwindow sample_window 0 pwl(0 1 12.5u 1 12.51u 0 26.2u 0 26.21u 1 26.9u 1 26.91u 0)
vstep step 0 pwl(0 0 14.5u 0 14.51u 0.2 16.5u 0.2 16.51u 0.4 18.5u 0.4 18.51u 0.6 20.5u 0.6 20.51u 0.8
+ 22.5u 0.8 22.51u 0.95 24.5u 0.95 24.51u 0)
bpd pd_drive 0 v = v(fd_held) - v(step)
rpd pd_drive pd 100k
cpd pd 0 10f

* 1 fC (6242 electrons) taken from the floating diffusion after the last
* transfer, for its capacitance and the conversion gain
iinject xpix.fd 0 pwl(0 0 28.5u 0 28.505u 5n 28.705u 5n 28.71u 0)

.option method=gear reltol=1e-4
.tran 1n 30.1u

.control
save v(col) v(xpix.fd) @n.xsinkcopy.nsg13_hv_nmos[vdss]
save @n.xfollowercopy.nsg13_hv_nmos[gm] @n.xfollowercopy.nsg13_hv_nmos[gmb] @n.xfollowercopy.nsg13_hv_nmos[gds]
run

* reset level and settling after the RST edge
meas tran colreset find v(col) at=12.9u
meas tran fdreset find v(xpix.fd) at=12.9u
meas tran colhigh find v(col) at=10.99u
meas tran gm find @n.xfollowercopy.nsg13_hv_nmos[gm] at=12.9u
meas tran gmb find @n.xfollowercopy.nsg13_hv_nmos[gmb] at=12.9u
meas tran gds find @n.xfollowercopy.nsg13_hv_nmos[gds] at=12.9u
let band = 1e-3
let settled = 11.005e-6
let k = 0
while k < length(time)
  if time[k] > 11.005e-6
    if time[k] < 12.9e-6
      if abs(v(col)[k] - colreset) > band
        let settled = time[k]
      end
    end
  end
  let k = k + 1
end
let col_settle_ns = (settled - 11.005e-6)*1e9

* TX kick, each pulse against the level just before it
* a failed measure would keep the last pulse's value, so clear both first
let tx_kick_mv = -1e3
let starts = vector(7)*2e-6 + 13e-6
let starts[6] = 27e-6
let j = 0
while j < 7
  let ton = starts[j]
  let tbefore = ton - 10n
  let tafter = ton + 1.05u
  unlet before peak
  meas tran before find v(col) at=$&tbefore
  meas tran peak max v(col) from=$&ton to=$&tafter
  let rise = (peak - before)*1e3
  if rise > tx_kick_mv
    let tx_kick_mv = rise
  end
  let j = j + 1
end

* signal level after the first step, and the lowest level
meas tran colstep1 find v(col) at=16.8u
meas tran fdstep1 find v(xpix.fd) at=16.8u
meas tran collow min v(col) from=13u to=25u
let headroom = v(col) - @n.xsinkcopy.nsg13_hv_nmos[vdss]
meas tran margin min headroom from=13u to=25u

* reset again from the lowest level, with the bootstrap of a rising column
meas tran colrereset find v(col) at=26.9u

* conversion gain, read 1.3 us after the charge, when the column has settled
meas tran fdbefore find v(xpix.fd) at=28.45u
meas tran fdafter find v(xpix.fd) at=30u
meas tran colbefore find v(col) at=28.45u
meas tran colafter find v(col) at=30u
let fd_cap_ff = 1/(fdbefore - fdafter)
let cg_fd_uv = (fdbefore - fdafter)/6241.5*1e6
let cg_col_uv = (colbefore - colafter)/6241.5*1e6

let col_reset = colreset
let fd_reset = fdreset
let col_swing = colreset - collow
let rst_feedthrough_mv = (colhigh - colreset)*1e3
let sf_gain = (colreset - colstep1)/(fdreset - fdstep1)
let sf_gain_op = gm/(gm + gmb + gds)
let col_low = collow
let sink_margin_mv = margin*1e3
let col_rereset = colrereset
print col_reset fd_reset rst_feedthrough_mv col_settle_ns tx_kick_mv
print col_swing col_low sink_margin_mv sf_gain sf_gain_op col_rereset
print fd_cap_ff cg_fd_uv cg_col_uv
.endc
.end
