v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MRESET l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X comment="1.8 kOhm at ss_hot with OUT1 at 1 V, so the pole with 2.3 pF stays near 39 MHz"}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=OUT1}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=P1E}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=SUM}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 0 0 0 {name=MDUMMY l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X comment="half of MRESET, takes back the channel charge left on SUM"}
C {lab_pin.sym} 220 -30 0 1 {name=l5 lab=SUM}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=P1EB}
C {lab_pin.sym} 220 30 0 1 {name=l7 lab=SUM}
C {lab_pin.sym} 220 0 0 1 {name=l8 lab=VSS}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=SUM}
C {iopin.sym} -300 -170 0 0 {name=p2 lab=OUT1}
C {ipin.sym} -300 -140 0 0 {name=p3 lab=P1E}
C {ipin.sym} -300 -110 0 0 {name=p4 lab=P1EB}
C {iopin.sym} -300 -80 0 0 {name=p5 lab=VSS}
