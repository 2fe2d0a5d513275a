v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {c_alpha1 and fixed pair, trimmed against the parasitics on X} 0 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CALPHA1_1 model=cap_cmim w=5.89u l=5.89u m=1 spiceprefix=X comment="half unit plus the share of X load each selected half unit brings"}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=X}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=OUT2}
C {sg13g2_pr/cap_cmim.sym} 100 0 0 0 {name=CALPHA1_2 model=cap_cmim w=5.89u l=5.89u m=1 spiceprefix=X comment="half unit plus the share of X load each selected half unit brings"}
C {lab_pin.sym} 100 -30 0 0 {name=l3 lab=X}
C {lab_pin.sym} 100 30 0 0 {name=l4 lab=OUT2}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=CFIXED_1 model=cap_cmim w=4.55u l=4.55u m=1 spiceprefix=X comment="half unit less half the fixed load on X"}
C {lab_pin.sym} 200 -30 0 0 {name=l5 lab=X}
C {lab_pin.sym} 200 30 0 0 {name=l6 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 300 0 0 0 {name=CFIXED_2 model=cap_cmim w=4.55u l=4.55u m=1 spiceprefix=X comment="half unit less half the fixed load on X"}
C {lab_pin.sym} 300 -30 0 0 {name=l7 lab=X}
C {lab_pin.sym} 300 30 0 0 {name=l8 lab=VSS}
T {group 1, code bit A0} 400 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=CGROUP1_1 model=cap_cmim w=5.72u l=5.72u m=1 spiceprefix=X comment="50 fF half unit"}
C {lab_pin.sym} 400 -30 0 0 {name=l9 lab=GROUP1}
C {lab_pin.sym} 400 30 0 0 {name=l10 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 500 0 0 0 {name=CGROUP1_2 model=cap_cmim w=5.72u l=5.72u m=1 spiceprefix=X comment="50 fF half unit"}
C {lab_pin.sym} 500 -30 0 0 {name=l11 lab=GROUP1}
C {lab_pin.sym} 500 30 0 0 {name=l12 lab=VSS}
T {group 2, code bit A1} 0 80 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 200 0 0 {name=CGROUP2_1 model=cap_cmim w=5.72u l=5.72u m=1 spiceprefix=X comment="50 fF half unit"}
C {lab_pin.sym} 0 170 0 0 {name=l13 lab=GROUP2}
C {lab_pin.sym} 0 230 0 0 {name=l14 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 100 200 0 0 {name=CGROUP2_2 model=cap_cmim w=5.72u l=5.72u m=1 spiceprefix=X comment="50 fF half unit"}
C {lab_pin.sym} 100 170 0 0 {name=l15 lab=GROUP2}
C {lab_pin.sym} 100 230 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 200 200 0 0 {name=CGROUP2_3 model=cap_cmim w=5.72u l=5.72u m=1 spiceprefix=X comment="50 fF half unit"}
C {lab_pin.sym} 200 170 0 0 {name=l17 lab=GROUP2}
C {lab_pin.sym} 200 230 0 0 {name=l18 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 300 200 0 0 {name=CGROUP2_4 model=cap_cmim w=5.72u l=5.72u m=1 spiceprefix=X comment="50 fF half unit"}
C {lab_pin.sym} 300 170 0 0 {name=l19 lab=GROUP2}
C {lab_pin.sym} 300 230 0 0 {name=l20 lab=VSS}
T {group 4, code bit A2} 0 280 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 400 0 0 {name=CGROUP4_1 model=cap_cmim w=5.72u l=5.72u m=1 spiceprefix=X comment="50 fF half unit"}
C {lab_pin.sym} 0 370 0 0 {name=l21 lab=GROUP4}
C {lab_pin.sym} 0 430 0 0 {name=l22 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 100 400 0 0 {name=CGROUP4_2 model=cap_cmim w=5.72u l=5.72u m=1 spiceprefix=X comment="50 fF half unit"}
C {lab_pin.sym} 100 370 0 0 {name=l23 lab=GROUP4}
C {lab_pin.sym} 100 430 0 0 {name=l24 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 200 400 0 0 {name=CGROUP4_3 model=cap_cmim w=5.72u l=5.72u m=1 spiceprefix=X comment="50 fF half unit"}
C {lab_pin.sym} 200 370 0 0 {name=l25 lab=GROUP4}
C {lab_pin.sym} 200 430 0 0 {name=l26 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 300 400 0 0 {name=CGROUP4_4 model=cap_cmim w=5.72u l=5.72u m=1 spiceprefix=X comment="50 fF half unit"}
C {lab_pin.sym} 300 370 0 0 {name=l27 lab=GROUP4}
C {lab_pin.sym} 300 430 0 0 {name=l28 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 400 400 0 0 {name=CGROUP4_5 model=cap_cmim w=5.72u l=5.72u m=1 spiceprefix=X comment="50 fF half unit"}
C {lab_pin.sym} 400 370 0 0 {name=l29 lab=GROUP4}
C {lab_pin.sym} 400 430 0 0 {name=l30 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 500 400 0 0 {name=CGROUP4_6 model=cap_cmim w=5.72u l=5.72u m=1 spiceprefix=X comment="50 fF half unit"}
C {lab_pin.sym} 500 370 0 0 {name=l31 lab=GROUP4}
C {lab_pin.sym} 500 430 0 0 {name=l32 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 600 400 0 0 {name=CGROUP4_7 model=cap_cmim w=5.72u l=5.72u m=1 spiceprefix=X comment="50 fF half unit"}
C {lab_pin.sym} 600 370 0 0 {name=l33 lab=GROUP4}
C {lab_pin.sym} 600 430 0 0 {name=l34 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 700 400 0 0 {name=CGROUP4_8 model=cap_cmim w=5.72u l=5.72u m=1 spiceprefix=X comment="50 fF half unit"}
C {lab_pin.sym} 700 370 0 0 {name=l35 lab=GROUP4}
C {lab_pin.sym} 700 430 0 0 {name=l36 lab=VSS}
T {group 8, code bit A3} 0 480 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 600 0 0 {name=CGROUP8_1 model=cap_cmim w=5.72u l=5.72u m=1 spiceprefix=X comment="50 fF half unit"}
C {lab_pin.sym} 0 570 0 0 {name=l37 lab=GROUP8}
C {lab_pin.sym} 0 630 0 0 {name=l38 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 100 600 0 0 {name=CGROUP8_2 model=cap_cmim w=5.72u l=5.72u m=1 spiceprefix=X comment="50 fF half unit"}
C {lab_pin.sym} 100 570 0 0 {name=l39 lab=GROUP8}
C {lab_pin.sym} 100 630 0 0 {name=l40 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 200 600 0 0 {name=CGROUP8_3 model=cap_cmim w=5.72u l=5.72u m=1 spiceprefix=X comment="50 fF half unit"}
C {lab_pin.sym} 200 570 0 0 {name=l41 lab=GROUP8}
C {lab_pin.sym} 200 630 0 0 {name=l42 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 300 600 0 0 {name=CGROUP8_4 model=cap_cmim w=5.72u l=5.72u m=1 spiceprefix=X comment="50 fF half unit"}
C {lab_pin.sym} 300 570 0 0 {name=l43 lab=GROUP8}
C {lab_pin.sym} 300 630 0 0 {name=l44 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 400 600 0 0 {name=CGROUP8_5 model=cap_cmim w=5.72u l=5.72u m=1 spiceprefix=X comment="50 fF half unit"}
C {lab_pin.sym} 400 570 0 0 {name=l45 lab=GROUP8}
C {lab_pin.sym} 400 630 0 0 {name=l46 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 500 600 0 0 {name=CGROUP8_6 model=cap_cmim w=5.72u l=5.72u m=1 spiceprefix=X comment="50 fF half unit"}
C {lab_pin.sym} 500 570 0 0 {name=l47 lab=GROUP8}
C {lab_pin.sym} 500 630 0 0 {name=l48 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 600 600 0 0 {name=CGROUP8_7 model=cap_cmim w=5.72u l=5.72u m=1 spiceprefix=X comment="50 fF half unit"}
C {lab_pin.sym} 600 570 0 0 {name=l49 lab=GROUP8}
C {lab_pin.sym} 600 630 0 0 {name=l50 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 700 600 0 0 {name=CGROUP8_8 model=cap_cmim w=5.72u l=5.72u m=1 spiceprefix=X comment="50 fF half unit"}
C {lab_pin.sym} 700 570 0 0 {name=l51 lab=GROUP8}
C {lab_pin.sym} 700 630 0 0 {name=l52 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 800 0 0 {name=CGROUP8_9 model=cap_cmim w=5.72u l=5.72u m=1 spiceprefix=X comment="50 fF half unit"}
C {lab_pin.sym} 0 770 0 0 {name=l53 lab=GROUP8}
C {lab_pin.sym} 0 830 0 0 {name=l54 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 100 800 0 0 {name=CGROUP8_10 model=cap_cmim w=5.72u l=5.72u m=1 spiceprefix=X comment="50 fF half unit"}
C {lab_pin.sym} 100 770 0 0 {name=l55 lab=GROUP8}
C {lab_pin.sym} 100 830 0 0 {name=l56 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 200 800 0 0 {name=CGROUP8_11 model=cap_cmim w=5.72u l=5.72u m=1 spiceprefix=X comment="50 fF half unit"}
C {lab_pin.sym} 200 770 0 0 {name=l57 lab=GROUP8}
C {lab_pin.sym} 200 830 0 0 {name=l58 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 300 800 0 0 {name=CGROUP8_12 model=cap_cmim w=5.72u l=5.72u m=1 spiceprefix=X comment="50 fF half unit"}
C {lab_pin.sym} 300 770 0 0 {name=l59 lab=GROUP8}
C {lab_pin.sym} 300 830 0 0 {name=l60 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 400 800 0 0 {name=CGROUP8_13 model=cap_cmim w=5.72u l=5.72u m=1 spiceprefix=X comment="50 fF half unit"}
C {lab_pin.sym} 400 770 0 0 {name=l61 lab=GROUP8}
C {lab_pin.sym} 400 830 0 0 {name=l62 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 500 800 0 0 {name=CGROUP8_14 model=cap_cmim w=5.72u l=5.72u m=1 spiceprefix=X comment="50 fF half unit"}
C {lab_pin.sym} 500 770 0 0 {name=l63 lab=GROUP8}
C {lab_pin.sym} 500 830 0 0 {name=l64 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 600 800 0 0 {name=CGROUP8_15 model=cap_cmim w=5.72u l=5.72u m=1 spiceprefix=X comment="50 fF half unit"}
C {lab_pin.sym} 600 770 0 0 {name=l65 lab=GROUP8}
C {lab_pin.sym} 600 830 0 0 {name=l66 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 700 800 0 0 {name=CGROUP8_16 model=cap_cmim w=5.72u l=5.72u m=1 spiceprefix=X comment="50 fF half unit"}
C {lab_pin.sym} 700 770 0 0 {name=l67 lab=GROUP8}
C {lab_pin.sym} 700 830 0 0 {name=l68 lab=VSS}
T {dummies for an 8 by 8 array, two inside the 6 by 6 core and a ring of 28} 0 880 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 1000 0 0 {name=CDUMMY_1 model=cap_cmim w=5.72u l=5.72u m=1 spiceprefix=X comment="core dummy"}
C {lab_pin.sym} 0 970 0 0 {name=l69 lab=VSS}
C {lab_pin.sym} 0 1030 0 0 {name=l70 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 100 1000 0 0 {name=CDUMMY_2 model=cap_cmim w=5.72u l=5.72u m=1 spiceprefix=X comment="core dummy"}
C {lab_pin.sym} 100 970 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 100 1030 0 0 {name=l72 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 200 1000 0 0 {name=CDUMMY_3 model=cap_cmim w=5.72u l=5.72u m=1 spiceprefix=X comment="edge dummy"}
C {lab_pin.sym} 200 970 0 0 {name=l73 lab=VSS}
C {lab_pin.sym} 200 1030 0 0 {name=l74 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 300 1000 0 0 {name=CDUMMY_4 model=cap_cmim w=5.72u l=5.72u m=1 spiceprefix=X comment="edge dummy"}
C {lab_pin.sym} 300 970 0 0 {name=l75 lab=VSS}
C {lab_pin.sym} 300 1030 0 0 {name=l76 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 400 1000 0 0 {name=CDUMMY_5 model=cap_cmim w=5.72u l=5.72u m=1 spiceprefix=X comment="edge dummy"}
C {lab_pin.sym} 400 970 0 0 {name=l77 lab=VSS}
C {lab_pin.sym} 400 1030 0 0 {name=l78 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 500 1000 0 0 {name=CDUMMY_6 model=cap_cmim w=5.72u l=5.72u m=1 spiceprefix=X comment="edge dummy"}
C {lab_pin.sym} 500 970 0 0 {name=l79 lab=VSS}
C {lab_pin.sym} 500 1030 0 0 {name=l80 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 600 1000 0 0 {name=CDUMMY_7 model=cap_cmim w=5.72u l=5.72u m=1 spiceprefix=X comment="edge dummy"}
C {lab_pin.sym} 600 970 0 0 {name=l81 lab=VSS}
C {lab_pin.sym} 600 1030 0 0 {name=l82 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 700 1000 0 0 {name=CDUMMY_8 model=cap_cmim w=5.72u l=5.72u m=1 spiceprefix=X comment="edge dummy"}
C {lab_pin.sym} 700 970 0 0 {name=l83 lab=VSS}
C {lab_pin.sym} 700 1030 0 0 {name=l84 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 800 1000 0 0 {name=CDUMMY_9 model=cap_cmim w=5.72u l=5.72u m=1 spiceprefix=X comment="edge dummy"}
C {lab_pin.sym} 800 970 0 0 {name=l85 lab=VSS}
C {lab_pin.sym} 800 1030 0 0 {name=l86 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 900 1000 0 0 {name=CDUMMY_10 model=cap_cmim w=5.72u l=5.72u m=1 spiceprefix=X comment="edge dummy"}
C {lab_pin.sym} 900 970 0 0 {name=l87 lab=VSS}
C {lab_pin.sym} 900 1030 0 0 {name=l88 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 1200 0 0 {name=CDUMMY_11 model=cap_cmim w=5.72u l=5.72u m=1 spiceprefix=X comment="edge dummy"}
C {lab_pin.sym} 0 1170 0 0 {name=l89 lab=VSS}
C {lab_pin.sym} 0 1230 0 0 {name=l90 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 100 1200 0 0 {name=CDUMMY_12 model=cap_cmim w=5.72u l=5.72u m=1 spiceprefix=X comment="edge dummy"}
C {lab_pin.sym} 100 1170 0 0 {name=l91 lab=VSS}
C {lab_pin.sym} 100 1230 0 0 {name=l92 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 200 1200 0 0 {name=CDUMMY_13 model=cap_cmim w=5.72u l=5.72u m=1 spiceprefix=X comment="edge dummy"}
C {lab_pin.sym} 200 1170 0 0 {name=l93 lab=VSS}
C {lab_pin.sym} 200 1230 0 0 {name=l94 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 300 1200 0 0 {name=CDUMMY_14 model=cap_cmim w=5.72u l=5.72u m=1 spiceprefix=X comment="edge dummy"}
C {lab_pin.sym} 300 1170 0 0 {name=l95 lab=VSS}
C {lab_pin.sym} 300 1230 0 0 {name=l96 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 400 1200 0 0 {name=CDUMMY_15 model=cap_cmim w=5.72u l=5.72u m=1 spiceprefix=X comment="edge dummy"}
C {lab_pin.sym} 400 1170 0 0 {name=l97 lab=VSS}
C {lab_pin.sym} 400 1230 0 0 {name=l98 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 500 1200 0 0 {name=CDUMMY_16 model=cap_cmim w=5.72u l=5.72u m=1 spiceprefix=X comment="edge dummy"}
C {lab_pin.sym} 500 1170 0 0 {name=l99 lab=VSS}
C {lab_pin.sym} 500 1230 0 0 {name=l100 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 600 1200 0 0 {name=CDUMMY_17 model=cap_cmim w=5.72u l=5.72u m=1 spiceprefix=X comment="edge dummy"}
C {lab_pin.sym} 600 1170 0 0 {name=l101 lab=VSS}
C {lab_pin.sym} 600 1230 0 0 {name=l102 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 700 1200 0 0 {name=CDUMMY_18 model=cap_cmim w=5.72u l=5.72u m=1 spiceprefix=X comment="edge dummy"}
C {lab_pin.sym} 700 1170 0 0 {name=l103 lab=VSS}
C {lab_pin.sym} 700 1230 0 0 {name=l104 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 800 1200 0 0 {name=CDUMMY_19 model=cap_cmim w=5.72u l=5.72u m=1 spiceprefix=X comment="edge dummy"}
C {lab_pin.sym} 800 1170 0 0 {name=l105 lab=VSS}
C {lab_pin.sym} 800 1230 0 0 {name=l106 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 900 1200 0 0 {name=CDUMMY_20 model=cap_cmim w=5.72u l=5.72u m=1 spiceprefix=X comment="edge dummy"}
C {lab_pin.sym} 900 1170 0 0 {name=l107 lab=VSS}
C {lab_pin.sym} 900 1230 0 0 {name=l108 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 1400 0 0 {name=CDUMMY_21 model=cap_cmim w=5.72u l=5.72u m=1 spiceprefix=X comment="edge dummy"}
C {lab_pin.sym} 0 1370 0 0 {name=l109 lab=VSS}
C {lab_pin.sym} 0 1430 0 0 {name=l110 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 100 1400 0 0 {name=CDUMMY_22 model=cap_cmim w=5.72u l=5.72u m=1 spiceprefix=X comment="edge dummy"}
C {lab_pin.sym} 100 1370 0 0 {name=l111 lab=VSS}
C {lab_pin.sym} 100 1430 0 0 {name=l112 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 200 1400 0 0 {name=CDUMMY_23 model=cap_cmim w=5.72u l=5.72u m=1 spiceprefix=X comment="edge dummy"}
C {lab_pin.sym} 200 1370 0 0 {name=l113 lab=VSS}
C {lab_pin.sym} 200 1430 0 0 {name=l114 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 300 1400 0 0 {name=CDUMMY_24 model=cap_cmim w=5.72u l=5.72u m=1 spiceprefix=X comment="edge dummy"}
C {lab_pin.sym} 300 1370 0 0 {name=l115 lab=VSS}
C {lab_pin.sym} 300 1430 0 0 {name=l116 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 400 1400 0 0 {name=CDUMMY_25 model=cap_cmim w=5.72u l=5.72u m=1 spiceprefix=X comment="edge dummy"}
C {lab_pin.sym} 400 1370 0 0 {name=l117 lab=VSS}
C {lab_pin.sym} 400 1430 0 0 {name=l118 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 500 1400 0 0 {name=CDUMMY_26 model=cap_cmim w=5.72u l=5.72u m=1 spiceprefix=X comment="edge dummy"}
C {lab_pin.sym} 500 1370 0 0 {name=l119 lab=VSS}
C {lab_pin.sym} 500 1430 0 0 {name=l120 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 600 1400 0 0 {name=CDUMMY_27 model=cap_cmim w=5.72u l=5.72u m=1 spiceprefix=X comment="edge dummy"}
C {lab_pin.sym} 600 1370 0 0 {name=l121 lab=VSS}
C {lab_pin.sym} 600 1430 0 0 {name=l122 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 700 1400 0 0 {name=CDUMMY_28 model=cap_cmim w=5.72u l=5.72u m=1 spiceprefix=X comment="edge dummy"}
C {lab_pin.sym} 700 1370 0 0 {name=l123 lab=VSS}
C {lab_pin.sym} 700 1430 0 0 {name=l124 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 800 1400 0 0 {name=CDUMMY_29 model=cap_cmim w=5.72u l=5.72u m=1 spiceprefix=X comment="edge dummy"}
C {lab_pin.sym} 800 1370 0 0 {name=l125 lab=VSS}
C {lab_pin.sym} 800 1430 0 0 {name=l126 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 900 1400 0 0 {name=CDUMMY_30 model=cap_cmim w=5.72u l=5.72u m=1 spiceprefix=X comment="edge dummy"}
C {lab_pin.sym} 900 1370 0 0 {name=l127 lab=VSS}
C {lab_pin.sym} 900 1430 0 0 {name=l128 lab=VSS}
T {reset switch and its dummy} 0 1520 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1600 0 0 {name=MRESET l=0.45u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X comment="900 Ohm at ss_hot with X at 1 V, shared drain on X"}
C {lab_pin.sym} 20 1570 0 1 {name=l129 lab=X}
C {lab_pin.sym} -20 1600 0 0 {name=l130 lab=P1E}
C {lab_pin.sym} 20 1630 0 1 {name=l131 lab=OUT2}
C {lab_pin.sym} 20 1600 0 1 {name=l132 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1600 0 0 {name=MDUMMY l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X comment="half of MRESET, takes back the channel charge left on X"}
C {lab_pin.sym} 220 1570 0 1 {name=l133 lab=X}
C {lab_pin.sym} 180 1600 0 0 {name=l134 lab=P1EB}
C {lab_pin.sym} 220 1630 0 1 {name=l135 lab=X}
C {lab_pin.sym} 220 1600 0 1 {name=l136 lab=VSS}
T {code switches: a group joins X when its bit is 1, and its top plates rest at VSS when it is 0} 0 1720 0 0 0.3 0.3 {}
T {select switches scale with their group, so every group has the same RC} 0 1750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1850 0 0 {name=MSELECT1 l=0.45u w=0.8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X comment="5.7 kOhm at ss_hot with X at 1.2 V, pole with its 100 fF near 240 MHz"}
C {lab_pin.sym} 20 1820 0 1 {name=l137 lab=X}
C {lab_pin.sym} -20 1850 0 0 {name=l138 lab=A0}
C {lab_pin.sym} 20 1880 0 1 {name=l139 lab=GROUP1}
C {lab_pin.sym} 20 1850 0 1 {name=l140 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1850 0 0 {name=MSELECT2 l=0.45u w=1.6u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X comment="twice group 1, X on the shared inner diffusion"}
C {lab_pin.sym} 220 1820 0 1 {name=l141 lab=X}
C {lab_pin.sym} 180 1850 0 0 {name=l142 lab=A1}
C {lab_pin.sym} 220 1880 0 1 {name=l143 lab=GROUP2}
C {lab_pin.sym} 220 1850 0 1 {name=l144 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1850 0 0 {name=MSELECT4 l=0.45u w=3.2u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X comment="four times group 1"}
C {lab_pin.sym} 420 1820 0 1 {name=l145 lab=X}
C {lab_pin.sym} 380 1850 0 0 {name=l146 lab=A2}
C {lab_pin.sym} 420 1880 0 1 {name=l147 lab=GROUP4}
C {lab_pin.sym} 420 1850 0 1 {name=l148 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1850 0 0 {name=MSELECT8 l=0.45u w=6.4u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X comment="eight times group 1, 800 fF pole above 10 w2 at ss_hot"}
C {lab_pin.sym} 620 1820 0 1 {name=l149 lab=X}
C {lab_pin.sym} 580 1850 0 0 {name=l150 lab=A3}
C {lab_pin.sym} 620 1880 0 1 {name=l151 lab=GROUP8}
C {lab_pin.sym} 620 1850 0 1 {name=l152 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2000 0 0 {name=MREST1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X comment="small, only holds an off group at VSS"}
C {lab_pin.sym} 20 1970 0 1 {name=l153 lab=GROUP1}
C {lab_pin.sym} -20 2000 0 0 {name=l154 lab=A0B}
C {lab_pin.sym} 20 2030 0 1 {name=l155 lab=VSS}
C {lab_pin.sym} 20 2000 0 1 {name=l156 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 2000 0 0 {name=MREST2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X comment="as group 1"}
C {lab_pin.sym} 220 1970 0 1 {name=l157 lab=GROUP2}
C {lab_pin.sym} 180 2000 0 0 {name=l158 lab=A1B}
C {lab_pin.sym} 220 2030 0 1 {name=l159 lab=VSS}
C {lab_pin.sym} 220 2000 0 1 {name=l160 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 2000 0 0 {name=MREST4 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X comment="as group 1"}
C {lab_pin.sym} 420 1970 0 1 {name=l161 lab=GROUP4}
C {lab_pin.sym} 380 2000 0 0 {name=l162 lab=A2B}
C {lab_pin.sym} 420 2030 0 1 {name=l163 lab=VSS}
C {lab_pin.sym} 420 2000 0 1 {name=l164 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 2000 0 0 {name=MREST8 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X comment="as group 1"}
C {lab_pin.sym} 620 1970 0 1 {name=l165 lab=GROUP8}
C {lab_pin.sym} 580 2000 0 0 {name=l166 lab=A3B}
C {lab_pin.sym} 620 2030 0 1 {name=l167 lab=VSS}
C {lab_pin.sym} 620 2000 0 1 {name=l168 lab=VSS}
T {code inverters} 0 2120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2200 0 0 {name=MINVERT0_P l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X comment="minimum, static"}
C {lab_pin.sym} 20 2170 0 1 {name=l169 lab=VDD}
C {lab_pin.sym} -20 2200 0 0 {name=l170 lab=A0}
C {lab_pin.sym} 20 2230 0 1 {name=l171 lab=A0B}
C {lab_pin.sym} 20 2200 0 1 {name=l172 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2320 0 0 {name=MINVERT0_N l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X comment="minimum, static"}
C {lab_pin.sym} 20 2290 0 1 {name=l173 lab=A0B}
C {lab_pin.sym} -20 2320 0 0 {name=l174 lab=A0}
C {lab_pin.sym} 20 2350 0 1 {name=l175 lab=VSS}
C {lab_pin.sym} 20 2320 0 1 {name=l176 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 2200 0 0 {name=MINVERT1_P l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X comment="minimum, static"}
C {lab_pin.sym} 220 2170 0 1 {name=l177 lab=VDD}
C {lab_pin.sym} 180 2200 0 0 {name=l178 lab=A1}
C {lab_pin.sym} 220 2230 0 1 {name=l179 lab=A1B}
C {lab_pin.sym} 220 2200 0 1 {name=l180 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 2320 0 0 {name=MINVERT1_N l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X comment="minimum, static"}
C {lab_pin.sym} 220 2290 0 1 {name=l181 lab=A1B}
C {lab_pin.sym} 180 2320 0 0 {name=l182 lab=A1}
C {lab_pin.sym} 220 2350 0 1 {name=l183 lab=VSS}
C {lab_pin.sym} 220 2320 0 1 {name=l184 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 2200 0 0 {name=MINVERT2_P l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X comment="minimum, static"}
C {lab_pin.sym} 420 2170 0 1 {name=l185 lab=VDD}
C {lab_pin.sym} 380 2200 0 0 {name=l186 lab=A2}
C {lab_pin.sym} 420 2230 0 1 {name=l187 lab=A2B}
C {lab_pin.sym} 420 2200 0 1 {name=l188 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 2320 0 0 {name=MINVERT2_N l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X comment="minimum, static"}
C {lab_pin.sym} 420 2290 0 1 {name=l189 lab=A2B}
C {lab_pin.sym} 380 2320 0 0 {name=l190 lab=A2}
C {lab_pin.sym} 420 2350 0 1 {name=l191 lab=VSS}
C {lab_pin.sym} 420 2320 0 1 {name=l192 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 2200 0 0 {name=MINVERT3_P l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X comment="minimum, static"}
C {lab_pin.sym} 620 2170 0 1 {name=l193 lab=VDD}
C {lab_pin.sym} 580 2200 0 0 {name=l194 lab=A3}
C {lab_pin.sym} 620 2230 0 1 {name=l195 lab=A3B}
C {lab_pin.sym} 620 2200 0 1 {name=l196 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 2320 0 0 {name=MINVERT3_N l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X comment="minimum, static"}
C {lab_pin.sym} 620 2290 0 1 {name=l197 lab=A3B}
C {lab_pin.sym} 580 2320 0 0 {name=l198 lab=A3}
C {lab_pin.sym} 620 2350 0 1 {name=l199 lab=VSS}
C {lab_pin.sym} 620 2320 0 1 {name=l200 lab=VSS}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=OUT2}
C {iopin.sym} -300 -170 0 0 {name=p2 lab=X}
C {ipin.sym} -300 -140 0 0 {name=p3 lab=A0}
C {ipin.sym} -300 -110 0 0 {name=p4 lab=A1}
C {ipin.sym} -300 -80 0 0 {name=p5 lab=A2}
C {ipin.sym} -300 -50 0 0 {name=p6 lab=A3}
C {ipin.sym} -300 -20 0 0 {name=p7 lab=P1E}
C {ipin.sym} -300 10 0 0 {name=p8 lab=P1EB}
C {iopin.sym} -300 40 0 0 {name=p9 lab=VDD}
C {iopin.sym} -300 70 0 0 {name=p10 lab=VSS}
T {wire and plate estimates from the extracted core: each group top node to VSS, and its coupling to X} 0 4900 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 0 5000 0 0 {name=CPLATE1 model=cparasitic C=17.8f spiceprefix=X comment="group plates, track and bus, extracted core"}
C {lab_pin.sym} 0 4970 0 0 {name=lest1 lab=GROUP1}
C {lab_pin.sym} 0 5030 0 0 {name=lest20 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 200 5000 0 0 {name=CPLATE2 model=cparasitic C=20.1f spiceprefix=X comment="group plates, track and bus, extracted core"}
C {lab_pin.sym} 200 4970 0 0 {name=lest2 lab=GROUP2}
C {lab_pin.sym} 200 5030 0 0 {name=lest21 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 400 5000 0 0 {name=CPLATE4 model=cparasitic C=22.4f spiceprefix=X comment="group plates, track and bus, extracted core"}
C {lab_pin.sym} 400 4970 0 0 {name=lest3 lab=GROUP4}
C {lab_pin.sym} 400 5030 0 0 {name=lest22 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 600 5000 0 0 {name=CPLATE8 model=cparasitic C=36.6f spiceprefix=X comment="group plates, track and bus, extracted core"}
C {lab_pin.sym} 600 4970 0 0 {name=lest4 lab=GROUP8}
C {lab_pin.sym} 600 5030 0 0 {name=lest23 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 800 5000 0 0 {name=CCOUPLE1 model=cparasitic C=0.57f spiceprefix=X comment="X to group, extracted core"}
C {lab_pin.sym} 800 4970 0 0 {name=lest5 lab=X}
C {lab_pin.sym} 800 5030 0 0 {name=lest6 lab=GROUP1}
C {sg13g2_pr/cap_cpara.sym} 1000 5000 0 0 {name=CCOUPLE2 model=cparasitic C=0.35f spiceprefix=X comment="X to group, extracted core"}
C {lab_pin.sym} 1000 4970 0 0 {name=lest7 lab=X}
C {lab_pin.sym} 1000 5030 0 0 {name=lest8 lab=GROUP2}
C {sg13g2_pr/cap_cpara.sym} 1200 5000 0 0 {name=CCOUPLE4 model=cparasitic C=1.56f spiceprefix=X comment="X to group, extracted core"}
C {lab_pin.sym} 1200 4970 0 0 {name=lest9 lab=X}
C {lab_pin.sym} 1200 5030 0 0 {name=lest10 lab=GROUP4}
C {sg13g2_pr/cap_cpara.sym} 1400 5000 0 0 {name=CCOUPLE8 model=cparasitic C=1.2f spiceprefix=X comment="X to group, extracted core"}
C {lab_pin.sym} 1400 4970 0 0 {name=lest11 lab=X}
C {lab_pin.sym} 1400 5030 0 0 {name=lest12 lab=GROUP8}
