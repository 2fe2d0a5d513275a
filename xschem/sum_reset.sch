v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gate high level from a bias unit into two diodes, so that the switch charge does not follow VDD} -300 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -200 -300 0 0 {name=MSOURCE l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X comment="one 1 uA bias unit; its long gate keeps the level within 2 mV over 3.0 to 3.6 V"}
C {lab_pin.sym} -180 -330 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -220 -300 0 0 {name=l2 lab=VBP}
C {lab_pin.sym} -180 -270 0 1 {name=l3 lab=GHIGH}
C {lab_pin.sym} -180 -300 0 1 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} -200 -180 0 0 {name=MSTACKU l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X comment="narrow and long, 0.3 V overdrive, GHIGH 2.1 V to 2.4 V over the corners"}
C {lab_pin.sym} -180 -210 0 1 {name=l5 lab=GHIGH}
C {lab_pin.sym} -220 -180 0 0 {name=l6 lab=GHIGH}
C {lab_pin.sym} -180 -150 0 1 {name=l7 lab=GMID}
C {lab_pin.sym} -180 -180 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} -200 -60 0 0 {name=MSTACKL l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -180 -90 0 1 {name=l9 lab=GMID}
C {lab_pin.sym} -220 -60 0 0 {name=l10 lab=GMID}
C {lab_pin.sym} -180 -30 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} -180 -60 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} -400 -200 0 0 {name=CHOLD model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X comment="100 fF holds GHIGH while the gates switch"}
C {lab_pin.sym} -400 -230 0 0 {name=l13 lab=GHIGH}
C {lab_pin.sym} -400 -170 0 0 {name=l14 lab=VSS}
T {switch driver: pull-down starved by a mirror of the stack, so the falling edge and the charge split do not follow VDD} 0 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -300 0 0 {name=MDRIVEP l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -330 0 1 {name=l15 lab=GHIGH}
C {lab_pin.sym} 80 -300 0 0 {name=l16 lab=P1EB}
C {lab_pin.sym} 120 -270 0 1 {name=l17 lab=GMAIN}
C {lab_pin.sym} 120 -300 0 1 {name=l18 lab=GHIGH}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 -180 0 0 {name=MDRIVEN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -210 0 1 {name=l19 lab=GMAIN}
C {lab_pin.sym} 80 -180 0 0 {name=l20 lab=P1EB}
C {lab_pin.sym} 120 -150 0 1 {name=l21 lab=STARVE}
C {lab_pin.sym} 120 -180 0 1 {name=l22 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 -60 0 0 {name=MSTARVE l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X comment="8 uA, GMAIN falls through the switch threshold in about 2 ns"}
C {lab_pin.sym} 120 -90 0 1 {name=l23 lab=STARVE}
C {lab_pin.sym} 80 -60 0 0 {name=l24 lab=GMID}
C {lab_pin.sym} 120 -30 0 1 {name=l25 lab=VSS}
C {lab_pin.sym} 120 -60 0 1 {name=l26 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -180 0 0 {name=MRESET l=0.45u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X comment="1 V of overdrive from GHIGH, sized for the resistance limit with SUM at 1 V"}
C {lab_pin.sym} 420 -210 0 1 {name=l27 lab=OUT1}
C {lab_pin.sym} 380 -180 0 0 {name=l28 lab=GMAIN}
C {lab_pin.sym} 420 -150 0 1 {name=l29 lab=SUM}
C {lab_pin.sym} 420 -180 0 1 {name=l30 lab=VSS}
T {dummy gate rises only once GMAIN is below its threshold, so SUM is already floating} 600 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -300 0 0 {name=MLAGP l=1u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X comment="weak pull-up against MLAGN lowers the switching point"}
C {lab_pin.sym} 720 -330 0 1 {name=l31 lab=GHIGH}
C {lab_pin.sym} 680 -300 0 0 {name=l32 lab=GMAIN}
C {lab_pin.sym} 720 -270 0 1 {name=l33 lab=GDUMMY}
C {lab_pin.sym} 720 -300 0 1 {name=l34 lab=GHIGH}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 -180 0 0 {name=MLAGN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -210 0 1 {name=l35 lab=GDUMMY}
C {lab_pin.sym} 680 -180 0 0 {name=l36 lab=GMAIN}
C {lab_pin.sym} 720 -150 0 1 {name=l37 lab=VSS}
C {lab_pin.sym} 720 -180 0 1 {name=l38 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 -180 0 0 {name=MDUMMY l=0.45u w=2.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X comment="sized on the held offset at tt; more than half of MRESET because part of the switch charge leaves through OUT1"}
C {lab_pin.sym} 1020 -210 0 1 {name=l39 lab=SUM}
C {lab_pin.sym} 980 -180 0 0 {name=l40 lab=GDUMMY}
C {lab_pin.sym} 1020 -150 0 1 {name=l41 lab=SUM}
C {lab_pin.sym} 1020 -180 0 1 {name=l42 lab=VSS}
C {iopin.sym} -600 -300 0 0 {name=p1 lab=SUM}
C {iopin.sym} -600 -270 0 0 {name=p2 lab=OUT1}
C {ipin.sym} -600 -210 0 0 {name=p4 lab=P1EB}
C {ipin.sym} -600 -180 0 0 {name=p5 lab=VBP}
C {iopin.sym} -600 -150 0 0 {name=p6 lab=VDD}
C {iopin.sym} -600 -120 0 0 {name=p7 lab=VSS}
