gain array capacitances at SUM, both ranges, at 10 kHz

vsup vdd 0 {vdd}
xbp vbp vbp vdd vdd sg13_hv_pmos w=2u l=2u ng=1
ibp vbp 0 1u

* gain 8: the switched pair on COL; gain 2: on CFB
vcol8 col8 0 dc 1.5 ac 0
vcfb8 cfb8 0 dc 0.5 ac 0
vsum8 sum8s 0 dc 0.5 ac 0
vmeter8 sum8s sum8 0
xarray8 sum8 col8 cfb8 col8 0 gain_array
xreset8 sum8 out18 p1eb vbp vdd 0 sum_reset

vcol2 col2 0 dc 1.5 ac 0
vcfb2 cfb2 0 dc 0.5 ac 0
vsum2 sum2s 0 dc 0.5 ac 0
vmeter2 sum2s sum2 0
xarray2 sum2 col2 cfb2 cfb2 0 gain_array
xreset2 sum2 out12 p1eb vbp vdd 0 sum_reset

* amplify state: the reset switch open, OUT1 at its mid level
vp1eb p1eb 0 {vdd}
vout18 out18 0 0.7
vout12 out12 0 0.7

.control
let f = 1e4
let w = 2*pi*f

* column drive: C_S
alter vcol8 acmag = 1
alter vcol2 acmag = 1
ac lin 1 $&f $&f
let cs8_ff = -imag(i(vmeter8))/w*1e15
let cs2_ff = -imag(i(vmeter2))/w*1e15

* feedback drive: C_F
alter vcol8 acmag = 0
alter vcol2 acmag = 0
alter vcfb8 acmag = 1
alter vcfb2 acmag = 1
ac lin 1 $&f $&f
let cf8_ff = -imag(i(vmeter8))/w*1e15
let cf2_ff = -imag(i(vmeter2))/w*1e15

* SUM drive: everything at SUM
alter vcfb8 acmag = 0
alter vcfb2 acmag = 0
alter vsum8 acmag = 1
alter vsum2 acmag = 1
ac lin 1 $&f $&f
let total8_ff = imag(i(vmeter8))/w*1e15
let total2_ff = imag(i(vmeter2))/w*1e15
let cs8_ff = ac1.cs8_ff
let cf8_ff = ac2.cf8_ff
let cs2_ff = ac1.cs2_ff
let cf2_ff = ac2.cf2_ff
let csum8_ff = total8_ff - cs8_ff - cf8_ff
let csum2_ff = total2_ff - cs2_ff - cf2_ff
print cs8_ff cf8_ff csum8_ff cs2_ff cf2_ff csum2_ff
.endc
.end
