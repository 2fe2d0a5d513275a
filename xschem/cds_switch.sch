v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {feedback plate to VOB in reset, to OUT in amplify} 0 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MBASELINE l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X comment="1.4 kOhm at ss_hot, VOB stays near 0.5 V"}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=CFB}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=P1}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VOB}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 0 0 0 {name=MFEEDBACK_N l=0.45u w=6u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X comment="with the PMOS under 800 Ohm over 0.35 to 2.9 V at ss_hot"}
C {lab_pin.sym} 220 -30 0 1 {name=l5 lab=CFB}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=P2_LATE}
C {lab_pin.sym} 220 30 0 1 {name=l7 lab=OUT}
C {lab_pin.sym} 220 0 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 0 {name=MFEEDBACK_P l=0.4u w=16u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X comment="carries the upper half of the output range"}
C {lab_pin.sym} 420 -30 0 1 {name=l9 lab=OUT}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=P2B_LATE}
C {lab_pin.sym} 420 30 0 1 {name=l11 lab=CFB}
C {lab_pin.sym} 420 0 0 1 {name=l12 lab=VDD}
T {range pair to COL at gain 8, to CFB at gain 2} 0 130 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 250 0 0 {name=MRANGE_COL_N l=0.45u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X comment="with the PMOS about 1.2 kOhm over the column range at ss_hot"}
C {lab_pin.sym} 20 220 0 1 {name=l13 lab=SW2}
C {lab_pin.sym} -20 250 0 0 {name=l14 lab=G8}
C {lab_pin.sym} 20 280 0 1 {name=l15 lab=COL}
C {lab_pin.sym} 20 250 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 250 0 0 {name=MRANGE_COL_P l=0.4u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X comment="with the NMOS about 1.2 kOhm over the column range at ss_hot"}
C {lab_pin.sym} 220 220 0 1 {name=l17 lab=COL}
C {lab_pin.sym} 180 250 0 0 {name=l18 lab=G8B}
C {lab_pin.sym} 220 280 0 1 {name=l19 lab=SW2}
C {lab_pin.sym} 220 250 0 1 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 250 0 0 {name=MRANGE_CFB_N l=0.45u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X comment="with the PMOS about 1.2 kOhm over the output range at ss_hot"}
C {lab_pin.sym} 420 220 0 1 {name=l21 lab=SW2}
C {lab_pin.sym} 380 250 0 0 {name=l22 lab=G8B}
C {lab_pin.sym} 420 280 0 1 {name=l23 lab=CFB}
C {lab_pin.sym} 420 250 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 250 0 0 {name=MRANGE_CFB_P l=0.4u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X comment="with the NMOS about 1.2 kOhm over the output range at ss_hot"}
C {lab_pin.sym} 620 220 0 1 {name=l25 lab=CFB}
C {lab_pin.sym} 580 250 0 0 {name=l26 lab=G8}
C {lab_pin.sym} 620 280 0 1 {name=l27 lab=SW2}
C {lab_pin.sym} 620 250 0 1 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 250 0 0 {name=MINVERT_P l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X comment="minimum, static"}
C {lab_pin.sym} 820 220 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 780 250 0 0 {name=l30 lab=G8}
C {lab_pin.sym} 820 280 0 1 {name=l31 lab=G8B}
C {lab_pin.sym} 820 250 0 1 {name=l32 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 370 0 0 {name=MINVERT_N l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X comment="minimum, static"}
C {lab_pin.sym} 820 340 0 1 {name=l33 lab=G8B}
C {lab_pin.sym} 780 370 0 0 {name=l34 lab=G8}
C {lab_pin.sym} 820 400 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 820 370 0 1 {name=l36 lab=VSS}
T {ADC sampling gate} 0 480 0 0 0.3 0.3 {}
T {twice the minimum width, so that the dummies can be half size} 0 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 600 0 0 {name=MSAMPLE_N l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X comment="smallest gate with legal half-size dummies"}
C {lab_pin.sym} 20 570 0 1 {name=l37 lab=OUT}
C {lab_pin.sym} -20 600 0 0 {name=l38 lab=P2}
C {lab_pin.sym} 20 630 0 1 {name=l39 lab=SAMPLE}
C {lab_pin.sym} 20 600 0 1 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 600 0 0 {name=MSAMPLE_P l=0.4u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X comment="smallest gate with legal half-size dummies"}
C {lab_pin.sym} 220 570 0 1 {name=l41 lab=SAMPLE}
C {lab_pin.sym} 180 600 0 0 {name=l42 lab=P2B}
C {lab_pin.sym} 220 630 0 1 {name=l43 lab=OUT}
C {lab_pin.sym} 220 600 0 1 {name=l44 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 600 0 0 {name=MSAMPLE_DUMMY_N l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X comment="half of MSAMPLE_N"}
C {lab_pin.sym} 420 570 0 1 {name=l45 lab=SAMPLE}
C {lab_pin.sym} 380 600 0 0 {name=l46 lab=P2B}
C {lab_pin.sym} 420 630 0 1 {name=l47 lab=SAMPLE}
C {lab_pin.sym} 420 600 0 1 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 600 0 0 {name=MSAMPLE_DUMMY_P l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X comment="half of MSAMPLE_P"}
C {lab_pin.sym} 620 570 0 1 {name=l49 lab=SAMPLE}
C {lab_pin.sym} 580 600 0 0 {name=l50 lab=P2}
C {lab_pin.sym} 620 630 0 1 {name=l51 lab=SAMPLE}
C {lab_pin.sym} 620 600 0 1 {name=l52 lab=VDD}
T {the feedback switch opens two stages after the ADC gate, so its channel charge cannot reach SAMPLE} 1000 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 0 0 0 {name=MP2MID_P l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X comment="minimum"}
C {lab_pin.sym} 1020 -30 0 1 {name=l53 lab=VDD}
C {lab_pin.sym} 980 0 0 0 {name=l54 lab=P2}
C {lab_pin.sym} 1020 30 0 1 {name=l55 lab=P2_MID}
C {lab_pin.sym} 1020 0 0 1 {name=l56 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 120 0 0 {name=MP2MID_N l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X comment="minimum"}
C {lab_pin.sym} 1020 90 0 1 {name=l57 lab=P2_MID}
C {lab_pin.sym} 980 120 0 0 {name=l58 lab=P2}
C {lab_pin.sym} 1020 150 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 1020 120 0 1 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=MP2LATE_P l=0.4u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X comment="drives the 20 fF NMOS gate"}
C {lab_pin.sym} 1220 -30 0 1 {name=l61 lab=VDD}
C {lab_pin.sym} 1180 0 0 0 {name=l62 lab=P2_MID}
C {lab_pin.sym} 1220 30 0 1 {name=l63 lab=P2_LATE}
C {lab_pin.sym} 1220 0 0 1 {name=l64 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 120 0 0 {name=MP2LATE_N l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X comment="drives the 20 fF NMOS gate"}
C {lab_pin.sym} 1220 90 0 1 {name=l65 lab=P2_LATE}
C {lab_pin.sym} 1180 120 0 0 {name=l66 lab=P2_MID}
C {lab_pin.sym} 1220 150 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 1220 120 0 1 {name=l68 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 0 0 0 {name=MP2BMID_P l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X comment="minimum"}
C {lab_pin.sym} 1420 -30 0 1 {name=l69 lab=VDD}
C {lab_pin.sym} 1380 0 0 0 {name=l70 lab=P2B}
C {lab_pin.sym} 1420 30 0 1 {name=l71 lab=P2B_MID}
C {lab_pin.sym} 1420 0 0 1 {name=l72 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 120 0 0 {name=MP2BMID_N l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X comment="minimum"}
C {lab_pin.sym} 1420 90 0 1 {name=l73 lab=P2B_MID}
C {lab_pin.sym} 1380 120 0 0 {name=l74 lab=P2B}
C {lab_pin.sym} 1420 150 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 1420 120 0 1 {name=l76 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 0 0 0 {name=MP2BLATE_P l=0.4u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X comment="drives the 40 fF PMOS gate"}
C {lab_pin.sym} 1620 -30 0 1 {name=l77 lab=VDD}
C {lab_pin.sym} 1580 0 0 0 {name=l78 lab=P2B_MID}
C {lab_pin.sym} 1620 30 0 1 {name=l79 lab=P2B_LATE}
C {lab_pin.sym} 1620 0 0 1 {name=l80 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 120 0 0 {name=MP2BLATE_N l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X comment="drives the 40 fF PMOS gate"}
C {lab_pin.sym} 1620 90 0 1 {name=l81 lab=P2B_LATE}
C {lab_pin.sym} 1580 120 0 0 {name=l82 lab=P2B_MID}
C {lab_pin.sym} 1620 150 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 1620 120 0 1 {name=l84 lab=VSS}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=CFB}
C {iopin.sym} -300 -170 0 0 {name=p2 lab=SW2}
C {iopin.sym} -300 -140 0 0 {name=p3 lab=COL}
C {iopin.sym} -300 -110 0 0 {name=p4 lab=VOB}
C {iopin.sym} -300 -80 0 0 {name=p5 lab=OUT}
C {iopin.sym} -300 -50 0 0 {name=p6 lab=SAMPLE}
C {ipin.sym} -300 -20 0 0 {name=p7 lab=P1}
C {ipin.sym} -300 10 0 0 {name=p8 lab=P1B}
C {ipin.sym} -300 40 0 0 {name=p9 lab=P2}
C {ipin.sym} -300 70 0 0 {name=p10 lab=P2B}
C {ipin.sym} -300 100 0 0 {name=p11 lab=G8}
C {iopin.sym} -300 130 0 0 {name=p12 lab=VDD}
C {iopin.sym} -300 160 0 0 {name=p13 lab=VSS}
