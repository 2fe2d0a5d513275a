v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {twelve biasbank nmos units (8u/4u), 12 uA at VBN
long channel keeps the current flat down to COL = 0.3 V} 60 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M1 l=4u w=96u ng=12 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=COL}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=VBN}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=COL}
C {ipin.sym} -300 -170 0 0 {name=p2 lab=VBN}
C {iopin.sym} -300 -140 0 0 {name=p3 lab=VSS}
