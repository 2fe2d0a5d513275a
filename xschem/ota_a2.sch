v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -500 0 0 {name=p1 lab=INP}
C {ipin.sym} -600 -470 0 0 {name=p2 lab=INN}
C {opin.sym} -600 -440 0 0 {name=p3 lab=OUT}
C {ipin.sym} -600 -410 0 0 {name=p4 lab=VBP}
C {ipin.sym} -600 -380 0 0 {name=p5 lab=VBPC}
C {iopin.sym} -600 -350 0 0 {name=p6 lab=VDD}
C {iopin.sym} -600 -320 0 0 {name=p7 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -400 0 0 {name=MTAIL l=2u w=20u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -430 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -400 0 0 {name=l2 lab=VBP}
C {lab_pin.sym} 20 -370 0 1 {name=l3 lab=tail_upper}
C {lab_pin.sym} 20 -400 0 1 {name=l4 lab=VDD}
T {ten bias units, 10 uA tail for the slew rate} 60 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -260 0 0 {name=MCASCODE l=2u w=20u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -290 0 1 {name=l5 lab=tail_upper}
C {lab_pin.sym} -20 -260 0 0 {name=l6 lab=VBPC}
C {lab_pin.sym} 20 -230 0 1 {name=l7 lab=tail}
C {lab_pin.sym} 20 -260 0 1 {name=l8 lab=VDD}
T {unit cascodes, one per tail unit} 60 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -200 -100 0 0 {name=MINN l=0.5u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -180 -130 0 1 {name=l9 lab=tail}
C {lab_pin.sym} -220 -100 0 0 {name=l10 lab=INN}
C {lab_pin.sym} -180 -70 0 1 {name=l11 lab=mirror}
C {lab_pin.sym} -180 -100 0 1 {name=l12 lab=tail}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -100 0 0 {name=MINP l=0.5u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -130 0 1 {name=l13 lab=tail}
C {lab_pin.sym} 180 -100 0 0 {name=l14 lab=INP}
C {lab_pin.sym} 220 -70 0 1 {name=l15 lab=first}
C {lab_pin.sym} 220 -100 0 1 {name=l16 lab=tail}
T {wide pair near weak inversion sets gm for w2 with Cc} -60 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -200 100 0 0 {name=MDIODE l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -180 70 0 1 {name=l17 lab=mirror}
C {lab_pin.sym} -220 100 0 0 {name=l18 lab=mirror}
C {lab_pin.sym} -180 130 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} -180 100 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 100 0 0 {name=MMIRROR l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 70 0 1 {name=l21 lab=first}
C {lab_pin.sym} 180 100 0 0 {name=l22 lab=mirror}
C {lab_pin.sym} 220 130 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 220 100 0 1 {name=l24 lab=VSS}
T {wide mirror matches the MDRIVE gate voltage, so MINN stays saturated at 0.5 V input} -60 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -400 0 0 {name=MLOAD l=2u w=80u ng=40 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -430 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 580 -400 0 0 {name=l26 lab=VBP}
C {lab_pin.sym} 620 -370 0 1 {name=l27 lab=OUT}
C {lab_pin.sym} 620 -400 0 1 {name=l28 lab=VDD}
T {forty bias units, 40 uA for slew into 1.7 pF} 660 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 100 0 0 {name=MDRIVE l=0.5u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 70 0 1 {name=l29 lab=OUT}
C {lab_pin.sym} 580 100 0 0 {name=l30 lab=first}
C {lab_pin.sym} 620 130 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 620 100 0 1 {name=l32 lab=VSS}
T {wide and short for gm, second pole with 1.7 pF} 660 80 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 -200 0 0 {name=RZERO w=0.5e-6 l=12e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -230 0 0 {name=l33 lab=first}
C {lab_pin.sym} 400 -170 0 0 {name=l34 lab=zero}
T {6.3 kOhm, zero near the second pole at 1.7 pF} 440 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 -50 0 0 {name=CMILLER model=cap_cmim w=20.5e-6 l=20.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 -80 0 0 {name=l35 lab=zero}
C {lab_pin.sym} 400 -20 0 0 {name=l36 lab=OUT}
T {0.63 pF sets w2, and the 10 uA tail slews it at 16 V/us} 440 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1300 -250 0 0 {name=CBIAS_1 model=cap_cmim w=21.05e-6 l=21.05e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1300 -280 0 0 {name=l43 lab=VBP}
C {lab_pin.sym} 1300 -220 0 0 {name=l44 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 1360 -250 0 0 {name=CBIAS_2 model=cap_cmim w=21.05e-6 l=21.05e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1360 -280 0 0 {name=l45 lab=VBP}
C {lab_pin.sym} 1360 -220 0 0 {name=l46 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 1420 -250 0 0 {name=CBIAS_3 model=cap_cmim w=21.05e-6 l=21.05e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1420 -280 0 0 {name=l47 lab=VBP}
C {lab_pin.sym} 1420 -220 0 0 {name=l48 lab=VDD}
T {2 pF holds VBP against the MLOAD gate-drain kick when OUT slews} 1280 -200 0 0 0.2 0.2 {}
T {three 21.05 um units, as the layout generator draws at most 30 um a side} 1280 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 -250 0 0 {name=CTAIL model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 900 -280 0 0 {name=l37 lab=tail}
C {lab_pin.sym} 900 -220 0 0 {name=l38 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1000 -250 0 0 {name=CFIRST model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1000 -280 0 0 {name=l39 lab=first}
C {lab_pin.sym} 1000 -220 0 0 {name=l40 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1100 -250 0 0 {name=COUT model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1100 -280 0 0 {name=l41 lab=OUT}
C {lab_pin.sym} 1100 -220 0 0 {name=l42 lab=VSS}
T {wire estimates, the bottom plate of CMILLER included in COUT} 880 -320 0 0 0.2 0.2 {}
