v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {narrow short transfer gate
keeps the TX edge kick on FD small} -260 40 0 0 0.2 0.2 {}
T {small reset gate limits the
feedthrough of its falling edge} -260 -170 0 0 0.2 0.2 {}
T {wide long follower for a low vgs
and a large FD capacitance} 60 -170 0 0 0.2 0.2 {}
T {row select, triode at vpix gate} 60 90 0 0 0.2 0.2 {}
T {FD wire estimate} 260 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -200 -100 0 0 {name=M1 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -180 -130 0 1 {name=l1 lab=VPIX}
C {lab_pin.sym} -220 -100 0 0 {name=l2 lab=RST}
C {lab_pin.sym} -180 -70 0 1 {name=l3 lab=FD}
C {lab_pin.sym} -180 -100 0 1 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} -200 100 0 0 {name=M2 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -180 70 0 1 {name=l5 lab=FD}
C {lab_pin.sym} -220 100 0 0 {name=l6 lab=TX}
C {lab_pin.sym} -180 130 0 1 {name=l7 lab=PD}
C {lab_pin.sym} -180 100 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 -100 0 0 {name=M3 l=2u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -130 0 1 {name=l9 lab=VPIX}
C {lab_pin.sym} 80 -100 0 0 {name=l10 lab=FD}
C {lab_pin.sym} 120 -70 0 1 {name=l11 lab=FOLLOWER}
C {lab_pin.sym} 120 -100 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 100 0 0 {name=M4 l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 70 0 1 {name=l13 lab=FOLLOWER}
C {lab_pin.sym} 80 100 0 0 {name=l14 lab=SEL}
C {lab_pin.sym} 120 130 0 1 {name=l15 lab=COL}
C {lab_pin.sym} 120 100 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 300 0 0 0 {name=C1 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 300 -30 0 0 {name=l17 lab=FD}
C {lab_pin.sym} 300 30 0 0 {name=l18 lab=VSS}
C {iopin.sym} -500 -200 0 0 {name=p1 lab=VPIX}
C {ipin.sym} -500 -170 0 0 {name=p2 lab=RST}
C {ipin.sym} -500 -140 0 0 {name=p3 lab=TX}
C {ipin.sym} -500 -110 0 0 {name=p4 lab=SEL}
C {iopin.sym} -500 -80 0 0 {name=p5 lab=PD}
C {opin.sym} -500 -50 0 0 {name=p6 lab=COL}
C {iopin.sym} -500 -20 0 0 {name=p7 lab=VSS}
