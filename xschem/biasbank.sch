v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {nmos unit is 8u/4u at 1 uA, pmos unit 2u/2u at 1 uA} -300 -380 0 0 0.3 0.3 {}
T {stacked diode, five units
its node is the cascode gate of the inner
mirrors, so their lower devices sit at vds = VBN} -160 -300 0 0 0.2 0.2 {}
T {reference, five units} -160 -50 0 0 0.2 0.2 {}
T {four units feed the VBP diode} 140 130 0 0 0.2 0.2 {}
T {cascode, four units} 140 -50 0 0 0.2 0.2 {}
T {VBP diode, four pmos units
vsd near 1 V, where the op-amps sit} 140 -300 0 0 0.2 0.2 {}
T {one pmos unit} 440 -300 0 0 0.2 0.2 {}
T {long diode, leaves a cascoded
unit about 0.2 V above vdsat} 440 -50 0 0 0.2 0.2 {}
T {one unit, cascoded} 740 130 0 0 0.2 0.2 {}
T {cascode, one unit} 740 -50 0 0 0.2 0.2 {}
T {long diode, leaves a cascoded pmos
unit 0.3 V above vdsat (vsd near 0.5 V)} 740 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -200 -200 0 0 {name=M1 l=4u w=40u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -180 -230 0 1 {name=l1 lab=IREF}
C {lab_pin.sym} -220 -200 0 0 {name=l2 lab=IREF}
C {lab_pin.sym} -180 -170 0 1 {name=l3 lab=VBN}
C {lab_pin.sym} -180 -200 0 1 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} -200 50 0 0 {name=M2 l=4u w=40u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -180 20 0 1 {name=l5 lab=VBN}
C {lab_pin.sym} -220 50 0 0 {name=l6 lab=VBN}
C {lab_pin.sym} -180 80 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} -180 50 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 200 0 0 {name=M3 l=4u w=32u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 170 0 1 {name=l9 lab=VBP_FEED}
C {lab_pin.sym} 80 200 0 0 {name=l10 lab=VBN}
C {lab_pin.sym} 120 230 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 120 200 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 50 0 0 {name=M4 l=4u w=32u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 20 0 1 {name=l13 lab=VBP}
C {lab_pin.sym} 80 50 0 0 {name=l14 lab=IREF}
C {lab_pin.sym} 120 80 0 1 {name=l15 lab=VBP_FEED}
C {lab_pin.sym} 120 50 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -200 0 0 {name=M5 l=2u w=8u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -230 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 80 -200 0 0 {name=l18 lab=VBP}
C {lab_pin.sym} 120 -170 0 1 {name=l19 lab=VBP}
C {lab_pin.sym} 120 -200 0 1 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -200 0 0 {name=M6 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -230 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 380 -200 0 0 {name=l22 lab=VBP}
C {lab_pin.sym} 420 -170 0 1 {name=l23 lab=VBNC}
C {lab_pin.sym} 420 -200 0 1 {name=l24 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 50 0 0 {name=M7 l=6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 20 0 1 {name=l25 lab=VBNC}
C {lab_pin.sym} 380 50 0 0 {name=l26 lab=VBNC}
C {lab_pin.sym} 420 80 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 420 50 0 1 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 200 0 0 {name=M8 l=4u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 170 0 1 {name=l29 lab=VBPC_FEED}
C {lab_pin.sym} 680 200 0 0 {name=l30 lab=VBN}
C {lab_pin.sym} 720 230 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 720 200 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 50 0 0 {name=M9 l=4u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 20 0 1 {name=l33 lab=VBPC}
C {lab_pin.sym} 680 50 0 0 {name=l34 lab=IREF}
C {lab_pin.sym} 720 80 0 1 {name=l35 lab=VBPC_FEED}
C {lab_pin.sym} 720 50 0 1 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -200 0 0 {name=M10 l=8u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -230 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 680 -200 0 0 {name=l38 lab=VBPC}
C {lab_pin.sym} 720 -170 0 1 {name=l39 lab=VBPC}
C {lab_pin.sym} 720 -200 0 1 {name=l40 lab=VDD}
C {iopin.sym} -500 -300 0 0 {name=p1 lab=VDD}
C {ipin.sym} -500 -270 0 0 {name=p2 lab=IREF}
C {opin.sym} -500 -240 0 0 {name=p3 lab=VBN}
C {opin.sym} -500 -210 0 0 {name=p4 lab=VBNC}
C {opin.sym} -500 -180 0 0 {name=p5 lab=VBP}
C {opin.sym} -500 -150 0 0 {name=p6 lab=VBPC}
C {iopin.sym} -500 -120 0 0 {name=p7 lab=VSS}
