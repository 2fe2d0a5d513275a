pixel conversion gain at the floating diffusion, pixel alone

vvpix vpix 0 pwl(0 0 2u {vpix})

* column: the sink's 12 uA and the line's 2 pF
icol col 0 pwl(0 0 2u 12u)
xwire col 0 cparasitic C=2p

* soft reset released at 3 us, transfer gate held off over a biased photodiode
vrst rst_drive 0 pwl(0 0 2u {vpix} 3u {vpix} 3.005u 0)
rrst rst_drive rst 1k
vsel sel_drive 0 pwl(0 0 2u {vpix})
rsel sel_drive sel 1k
vtx tx 0 0
vpd pd 0 pwl(0 0 2u 1.5)
xpix vpix rst tx sel pd col 0 pixel4t

* 1 fC (6242 electrons) taken from the floating diffusion at 5 us
iinject xpix.fd 0 pwl(0 0 5u 0 5.005u 5n 5.205u 5n 5.21u 0)

.option method=gear reltol=1e-4
.tran 1n 7u

.control
save v(col) v(xpix.fd)
run
meas tran fdbefore find v(xpix.fd) at=4.95u
meas tran fdafter find v(xpix.fd) at=6.9u
meas tran colbefore find v(col) at=4.95u
meas tran colafter find v(col) at=6.9u
let fd_reset = fdbefore
let fd_cap_ff = 1/(fdbefore - fdafter)
let cg_fd_uv = (fdbefore - fdafter)/6241.5*1e6
let cg_col_uv = (colbefore - colafter)/6241.5*1e6
print fd_reset fd_cap_ff cg_fd_uv cg_col_uv
.endc
.end
