* ota_a2 open loop into 1.7 pF with its bias stand-ins: inp at 0.75 V, out
* held at 1.5 V by an inductor that closes the loop at dc only, through a
* bench level shift; w2 is where vdb(out) crosses 0 dB

* bias stand-ins
xbp vbp vbp vdd vdd sg13_hv_pmos w=2u l=2u ng=1
ibp vbp 0 1u
xbc vbpc vbpc vdd vdd sg13_hv_pmos w=0.5u l=6u ng=1
ibc vbpc 0 1u

vin inp 0 dc 0.75 ac 1
xol inp innol out vbp vbpc vdd 0 ota_a2
eshift fb 0 out 0 1
vshift fb fbs 0.75
ldc fbs innol 1g
cdc innol 0 1
cl out 0 1.7p
