v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {input units} 0 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CSAMPLE_1 model=cap_cmim w=12.86u l=12.86u m=1 spiceprefix=X comment="250 fF unit"}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=SUM}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=COL}
C {sg13g2_pr/cap_cmim.sym} 100 0 0 0 {name=CSAMPLE_2 model=cap_cmim w=12.86u l=12.86u m=1 spiceprefix=X comment="250 fF unit"}
C {lab_pin.sym} 100 -30 0 0 {name=l3 lab=SUM}
C {lab_pin.sym} 100 30 0 0 {name=l4 lab=COL}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=CSAMPLE_3 model=cap_cmim w=12.86u l=12.86u m=1 spiceprefix=X comment="250 fF unit"}
C {lab_pin.sym} 200 -30 0 0 {name=l5 lab=SUM}
C {lab_pin.sym} 200 30 0 0 {name=l6 lab=COL}
C {sg13g2_pr/cap_cmim.sym} 300 0 0 0 {name=CSAMPLE_4 model=cap_cmim w=12.86u l=12.86u m=1 spiceprefix=X comment="250 fF unit"}
C {lab_pin.sym} 300 -30 0 0 {name=l7 lab=SUM}
C {lab_pin.sym} 300 30 0 0 {name=l8 lab=COL}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=CSAMPLE_5 model=cap_cmim w=12.86u l=12.86u m=1 spiceprefix=X comment="250 fF unit"}
C {lab_pin.sym} 400 -30 0 0 {name=l9 lab=SUM}
C {lab_pin.sym} 400 30 0 0 {name=l10 lab=COL}
C {sg13g2_pr/cap_cmim.sym} 500 0 0 0 {name=CSAMPLE_6 model=cap_cmim w=12.86u l=12.86u m=1 spiceprefix=X comment="250 fF unit"}
C {lab_pin.sym} 500 -30 0 0 {name=l11 lab=SUM}
C {lab_pin.sym} 500 30 0 0 {name=l12 lab=COL}
T {feedback unit, centre of the 3 by 3} 0 80 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 200 0 0 {name=CFEEDBACK model=cap_cmim w=12.86u l=12.86u m=1 spiceprefix=X comment="250 fF unit"}
C {lab_pin.sym} 0 170 0 0 {name=l13 lab=SUM}
C {lab_pin.sym} 0 230 0 0 {name=l14 lab=CFB}
T {range pair, input side at gain 8 and feedback side at gain 2} 200 80 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 200 200 0 0 {name=CSWITCHED_1 model=cap_cmim w=12.86u l=12.86u m=1 spiceprefix=X comment="250 fF unit"}
C {lab_pin.sym} 200 170 0 0 {name=l15 lab=SUM}
C {lab_pin.sym} 200 230 0 0 {name=l16 lab=SW2}
C {sg13g2_pr/cap_cmim.sym} 300 200 0 0 {name=CSWITCHED_2 model=cap_cmim w=12.86u l=12.86u m=1 spiceprefix=X comment="250 fF unit"}
C {lab_pin.sym} 300 170 0 0 {name=l17 lab=SUM}
C {lab_pin.sym} 300 230 0 0 {name=l18 lab=SW2}
T {wire estimates} 500 80 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 500 200 0 0 {name=CTRACK model=cparasitic C=15f spiceprefix=X comment="shielded SUM track to its shield"}
C {lab_pin.sym} 500 170 0 0 {name=l19 lab=SUM}
C {lab_pin.sym} 500 230 0 0 {name=l20 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 600 200 0 0 {name=CCOUPLE model=cparasitic C=0.1f spiceprefix=X comment="OUT and CFB wiring onto SUM"}
C {lab_pin.sym} 600 170 0 0 {name=l21 lab=CFB}
C {lab_pin.sym} 600 230 0 0 {name=l22 lab=SUM}
T {dummy ring of the 5 by 5} 0 300 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 400 0 0 {name=CDUMMY_1 model=cap_cmim w=12.86u l=12.86u m=1 spiceprefix=X comment="edge dummy"}
C {lab_pin.sym} 0 370 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 0 430 0 0 {name=l24 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 100 400 0 0 {name=CDUMMY_2 model=cap_cmim w=12.86u l=12.86u m=1 spiceprefix=X comment="edge dummy"}
C {lab_pin.sym} 100 370 0 0 {name=l25 lab=VSS}
C {lab_pin.sym} 100 430 0 0 {name=l26 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 200 400 0 0 {name=CDUMMY_3 model=cap_cmim w=12.86u l=12.86u m=1 spiceprefix=X comment="edge dummy"}
C {lab_pin.sym} 200 370 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 200 430 0 0 {name=l28 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 300 400 0 0 {name=CDUMMY_4 model=cap_cmim w=12.86u l=12.86u m=1 spiceprefix=X comment="edge dummy"}
C {lab_pin.sym} 300 370 0 0 {name=l29 lab=VSS}
C {lab_pin.sym} 300 430 0 0 {name=l30 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 400 400 0 0 {name=CDUMMY_5 model=cap_cmim w=12.86u l=12.86u m=1 spiceprefix=X comment="edge dummy"}
C {lab_pin.sym} 400 370 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 400 430 0 0 {name=l32 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 500 400 0 0 {name=CDUMMY_6 model=cap_cmim w=12.86u l=12.86u m=1 spiceprefix=X comment="edge dummy"}
C {lab_pin.sym} 500 370 0 0 {name=l33 lab=VSS}
C {lab_pin.sym} 500 430 0 0 {name=l34 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 600 400 0 0 {name=CDUMMY_7 model=cap_cmim w=12.86u l=12.86u m=1 spiceprefix=X comment="edge dummy"}
C {lab_pin.sym} 600 370 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 600 430 0 0 {name=l36 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 700 400 0 0 {name=CDUMMY_8 model=cap_cmim w=12.86u l=12.86u m=1 spiceprefix=X comment="edge dummy"}
C {lab_pin.sym} 700 370 0 0 {name=l37 lab=VSS}
C {lab_pin.sym} 700 430 0 0 {name=l38 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 500 0 0 {name=CDUMMY_9 model=cap_cmim w=12.86u l=12.86u m=1 spiceprefix=X comment="edge dummy"}
C {lab_pin.sym} 0 470 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 0 530 0 0 {name=l40 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 100 500 0 0 {name=CDUMMY_10 model=cap_cmim w=12.86u l=12.86u m=1 spiceprefix=X comment="edge dummy"}
C {lab_pin.sym} 100 470 0 0 {name=l41 lab=VSS}
C {lab_pin.sym} 100 530 0 0 {name=l42 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 200 500 0 0 {name=CDUMMY_11 model=cap_cmim w=12.86u l=12.86u m=1 spiceprefix=X comment="edge dummy"}
C {lab_pin.sym} 200 470 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 200 530 0 0 {name=l44 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 300 500 0 0 {name=CDUMMY_12 model=cap_cmim w=12.86u l=12.86u m=1 spiceprefix=X comment="edge dummy"}
C {lab_pin.sym} 300 470 0 0 {name=l45 lab=VSS}
C {lab_pin.sym} 300 530 0 0 {name=l46 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 400 500 0 0 {name=CDUMMY_13 model=cap_cmim w=12.86u l=12.86u m=1 spiceprefix=X comment="edge dummy"}
C {lab_pin.sym} 400 470 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 400 530 0 0 {name=l48 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 500 500 0 0 {name=CDUMMY_14 model=cap_cmim w=12.86u l=12.86u m=1 spiceprefix=X comment="edge dummy"}
C {lab_pin.sym} 500 470 0 0 {name=l49 lab=VSS}
C {lab_pin.sym} 500 530 0 0 {name=l50 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 600 500 0 0 {name=CDUMMY_15 model=cap_cmim w=12.86u l=12.86u m=1 spiceprefix=X comment="edge dummy"}
C {lab_pin.sym} 600 470 0 0 {name=l51 lab=VSS}
C {lab_pin.sym} 600 530 0 0 {name=l52 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 700 500 0 0 {name=CDUMMY_16 model=cap_cmim w=12.86u l=12.86u m=1 spiceprefix=X comment="edge dummy"}
C {lab_pin.sym} 700 470 0 0 {name=l53 lab=VSS}
C {lab_pin.sym} 700 530 0 0 {name=l54 lab=VSS}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=SUM}
C {iopin.sym} -300 -170 0 0 {name=p2 lab=COL}
C {iopin.sym} -300 -140 0 0 {name=p3 lab=CFB}
C {iopin.sym} -300 -110 0 0 {name=p4 lab=SW2}
C {iopin.sym} -300 -80 0 0 {name=p5 lab=VSS}
