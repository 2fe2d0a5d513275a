v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {input buffer} 0 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MMCLKB_P l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X comment="minimum, light load on the clock input"}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=MCLK}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=MCLKB}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 120 0 0 {name=MMCLKB_N l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X comment="minimum, light load on the clock input"}
C {lab_pin.sym} 20 90 0 1 {name=l5 lab=MCLKB}
C {lab_pin.sym} -20 120 0 0 {name=l6 lab=MCLK}
C {lab_pin.sym} 20 150 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 120 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 0 0 0 {name=MMCLKD_P l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X comment="minimum"}
C {lab_pin.sym} 220 -30 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 180 0 0 0 {name=l10 lab=MCLKB}
C {lab_pin.sym} 220 30 0 1 {name=l11 lab=MCLKD}
C {lab_pin.sym} 220 0 0 1 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 120 0 0 {name=MMCLKD_N l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X comment="minimum"}
C {lab_pin.sym} 220 90 0 1 {name=l13 lab=MCLKD}
C {lab_pin.sym} 180 120 0 0 {name=l14 lab=MCLKB}
C {lab_pin.sym} 220 150 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 220 120 0 1 {name=l16 lab=VSS}
T {phase requests} 400 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 0 {name=MPH1_PA l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X comment="series pair, twice the inverter width"}
C {lab_pin.sym} 420 -30 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 380 0 0 0 {name=l18 lab=MCLKB}
C {lab_pin.sym} 420 30 0 1 {name=l19 lab=PH1_MID}
C {lab_pin.sym} 420 0 0 1 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 0 0 0 {name=MPH1_PB l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X comment="series pair, twice the inverter width"}
C {lab_pin.sym} 620 -30 0 1 {name=l21 lab=PH1_MID}
C {lab_pin.sym} 580 0 0 0 {name=l22 lab=P2LATE}
C {lab_pin.sym} 620 30 0 1 {name=l23 lab=PH1}
C {lab_pin.sym} 620 0 0 1 {name=l24 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 120 0 0 {name=MPH1_NA l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X comment="minimum"}
C {lab_pin.sym} 420 90 0 1 {name=l25 lab=PH1}
C {lab_pin.sym} 380 120 0 0 {name=l26 lab=MCLKB}
C {lab_pin.sym} 420 150 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 420 120 0 1 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 120 0 0 {name=MPH1_NB l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X comment="minimum"}
C {lab_pin.sym} 620 90 0 1 {name=l29 lab=PH1}
C {lab_pin.sym} 580 120 0 0 {name=l30 lab=P2LATE}
C {lab_pin.sym} 620 150 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 620 120 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 0 0 0 {name=MPH2_PA l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X comment="series pair, twice the inverter width"}
C {lab_pin.sym} 820 -30 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 780 0 0 0 {name=l34 lab=MCLKD}
C {lab_pin.sym} 820 30 0 1 {name=l35 lab=PH2_MID}
C {lab_pin.sym} 820 0 0 1 {name=l36 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 0 0 0 {name=MPH2_PB l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X comment="series pair, twice the inverter width"}
C {lab_pin.sym} 1020 -30 0 1 {name=l37 lab=PH2_MID}
C {lab_pin.sym} 980 0 0 0 {name=l38 lab=P1LATE}
C {lab_pin.sym} 1020 30 0 1 {name=l39 lab=PH2}
C {lab_pin.sym} 1020 0 0 1 {name=l40 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 120 0 0 {name=MPH2_NA l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X comment="minimum"}
C {lab_pin.sym} 820 90 0 1 {name=l41 lab=PH2}
C {lab_pin.sym} 780 120 0 0 {name=l42 lab=MCLKD}
C {lab_pin.sym} 820 150 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 820 120 0 1 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 120 0 0 {name=MPH2_NB l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X comment="minimum"}
C {lab_pin.sym} 1020 90 0 1 {name=l45 lab=PH2}
C {lab_pin.sym} 980 120 0 0 {name=l46 lab=P1LATE}
C {lab_pin.sym} 1020 150 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 1020 120 0 1 {name=l48 lab=VSS}
T {p1e and p2 drivers} 0 280 0 0 0.3 0.3 {}
T {each complement has its own driver, fed one stage later to match the load, so that both cross together} 0 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 400 0 0 {name=MPH1B_P l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X comment="minimum"}
C {lab_pin.sym} 20 370 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} -20 400 0 0 {name=l50 lab=PH1}
C {lab_pin.sym} 20 430 0 1 {name=l51 lab=PH1B}
C {lab_pin.sym} 20 400 0 1 {name=l52 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 520 0 0 {name=MPH1B_N l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X comment="minimum"}
C {lab_pin.sym} 20 490 0 1 {name=l53 lab=PH1B}
C {lab_pin.sym} -20 520 0 0 {name=l54 lab=PH1}
C {lab_pin.sym} 20 550 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 20 520 0 1 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 400 0 0 {name=MP1E_P l=0.4u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X comment="60 fF in about 1 ns"}
C {lab_pin.sym} 220 370 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} 180 400 0 0 {name=l58 lab=PH1B}
C {lab_pin.sym} 220 430 0 1 {name=l59 lab=P1E}
C {lab_pin.sym} 220 400 0 1 {name=l60 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 520 0 0 {name=MP1E_N l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X comment="60 fF in about 1 ns"}
C {lab_pin.sym} 220 490 0 1 {name=l61 lab=P1E}
C {lab_pin.sym} 180 520 0 0 {name=l62 lab=PH1B}
C {lab_pin.sym} 220 550 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 220 520 0 1 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 400 0 0 {name=MPH1D_P l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X comment="minimum"}
C {lab_pin.sym} 420 370 0 1 {name=l65 lab=VDD}
C {lab_pin.sym} 380 400 0 0 {name=l66 lab=PH1B}
C {lab_pin.sym} 420 430 0 1 {name=l67 lab=PH1D}
C {lab_pin.sym} 420 400 0 1 {name=l68 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 520 0 0 {name=MPH1D_N l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X comment="minimum"}
C {lab_pin.sym} 420 490 0 1 {name=l69 lab=PH1D}
C {lab_pin.sym} 380 520 0 0 {name=l70 lab=PH1B}
C {lab_pin.sym} 420 550 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 420 520 0 1 {name=l72 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 400 0 0 {name=MP1EB_P l=0.4u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X comment="60 fF in about 1 ns"}
C {lab_pin.sym} 620 370 0 1 {name=l73 lab=VDD}
C {lab_pin.sym} 580 400 0 0 {name=l74 lab=PH1D}
C {lab_pin.sym} 620 430 0 1 {name=l75 lab=P1EB}
C {lab_pin.sym} 620 400 0 1 {name=l76 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 520 0 0 {name=MP1EB_N l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X comment="60 fF in about 1 ns"}
C {lab_pin.sym} 620 490 0 1 {name=l77 lab=P1EB}
C {lab_pin.sym} 580 520 0 0 {name=l78 lab=PH1D}
C {lab_pin.sym} 620 550 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 620 520 0 1 {name=l80 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 400 0 0 {name=MPH2B_P l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X comment="minimum"}
C {lab_pin.sym} 820 370 0 1 {name=l81 lab=VDD}
C {lab_pin.sym} 780 400 0 0 {name=l82 lab=PH2}
C {lab_pin.sym} 820 430 0 1 {name=l83 lab=PH2B}
C {lab_pin.sym} 820 400 0 1 {name=l84 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 520 0 0 {name=MPH2B_N l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X comment="minimum"}
C {lab_pin.sym} 820 490 0 1 {name=l85 lab=PH2B}
C {lab_pin.sym} 780 520 0 0 {name=l86 lab=PH2}
C {lab_pin.sym} 820 550 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 820 520 0 1 {name=l88 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 400 0 0 {name=MP2_P l=0.4u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X comment="120 fF in about 1 ns"}
C {lab_pin.sym} 1020 370 0 1 {name=l89 lab=VDD}
C {lab_pin.sym} 980 400 0 0 {name=l90 lab=PH2B}
C {lab_pin.sym} 1020 430 0 1 {name=l91 lab=P2}
C {lab_pin.sym} 1020 400 0 1 {name=l92 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 520 0 0 {name=MP2_N l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X comment="120 fF in about 1 ns"}
C {lab_pin.sym} 1020 490 0 1 {name=l93 lab=P2}
C {lab_pin.sym} 980 520 0 0 {name=l94 lab=PH2B}
C {lab_pin.sym} 1020 550 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 1020 520 0 1 {name=l96 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 400 0 0 {name=MPH2D_P l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X comment="minimum"}
C {lab_pin.sym} 1220 370 0 1 {name=l97 lab=VDD}
C {lab_pin.sym} 1180 400 0 0 {name=l98 lab=PH2B}
C {lab_pin.sym} 1220 430 0 1 {name=l99 lab=PH2D}
C {lab_pin.sym} 1220 400 0 1 {name=l100 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 520 0 0 {name=MPH2D_N l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X comment="minimum"}
C {lab_pin.sym} 1220 490 0 1 {name=l101 lab=PH2D}
C {lab_pin.sym} 1180 520 0 0 {name=l102 lab=PH2B}
C {lab_pin.sym} 1220 550 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} 1220 520 0 1 {name=l104 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 400 0 0 {name=MP2B_P l=0.4u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X comment="120 fF in about 1 ns"}
C {lab_pin.sym} 1420 370 0 1 {name=l105 lab=VDD}
C {lab_pin.sym} 1380 400 0 0 {name=l106 lab=PH2D}
C {lab_pin.sym} 1420 430 0 1 {name=l107 lab=P2B}
C {lab_pin.sym} 1420 400 0 1 {name=l108 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 520 0 0 {name=MP2B_N l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X comment="120 fF in about 1 ns"}
C {lab_pin.sym} 1420 490 0 1 {name=l109 lab=P2B}
C {lab_pin.sym} 1380 520 0 0 {name=l110 lab=PH2D}
C {lab_pin.sym} 1420 550 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} 1420 520 0 1 {name=l112 lab=VSS}
T {p1 falls one delay after p1e} 0 680 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 800 0 0 {name=MPH1DA_P l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X comment="minimum, drives 69 kOhm"}
C {lab_pin.sym} 20 770 0 1 {name=l113 lab=VDD}
C {lab_pin.sym} -20 800 0 0 {name=l114 lab=PH1}
C {lab_pin.sym} 20 830 0 1 {name=l115 lab=PH1DA}
C {lab_pin.sym} 20 800 0 1 {name=l116 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 920 0 0 {name=MPH1DA_N l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X comment="minimum, drives 69 kOhm"}
C {lab_pin.sym} 20 890 0 1 {name=l117 lab=PH1DA}
C {lab_pin.sym} -20 920 0 0 {name=l118 lab=PH1}
C {lab_pin.sym} 20 950 0 1 {name=l119 lab=VSS}
C {lab_pin.sym} 20 920 0 1 {name=l120 lab=VSS}
C {sg13g2_pr/rppd.sym} 200 860 0 0 {name=RPH1D w=0.5e-6 l=135e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 comment="69 kOhm with 205 fF sets the 10 ns gap, which then follows the passives more than the transistors"}
C {lab_pin.sym} 200 830 0 0 {name=l121 lab=PH1DA}
C {lab_pin.sym} 200 890 0 0 {name=l122 lab=PH1DC}
C {sg13g2_pr/cap_cmim.sym} 300 860 0 0 {name=CPH1D model=cap_cmim w=11.5u l=11.5u m=1 spiceprefix=X comment="205 fF delay capacitor"}
C {lab_pin.sym} 300 830 0 1 {name=l123 lab=PH1DC}
C {lab_pin.sym} 300 890 0 1 {name=l124 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 450 800 0 0 {name=MPH1DLY_P l=1u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X comment="long and narrow, limits crowbar current on the slow edge"}
C {lab_pin.sym} 470 770 0 1 {name=l125 lab=VDD}
C {lab_pin.sym} 430 800 0 0 {name=l126 lab=PH1DC}
C {lab_pin.sym} 470 830 0 1 {name=l127 lab=PH1DLY}
C {lab_pin.sym} 470 800 0 1 {name=l128 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 450 920 0 0 {name=MPH1DLY_N l=1u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X comment="long and narrow, limits crowbar current on the slow edge"}
C {lab_pin.sym} 470 890 0 1 {name=l129 lab=PH1DLY}
C {lab_pin.sym} 430 920 0 0 {name=l130 lab=PH1DC}
C {lab_pin.sym} 470 950 0 1 {name=l131 lab=VSS}
C {lab_pin.sym} 470 920 0 1 {name=l132 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 650 800 0 0 {name=MP1N_PA l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X comment="series pair, twice the inverter width"}
C {lab_pin.sym} 670 770 0 1 {name=l133 lab=VDD}
C {lab_pin.sym} 630 800 0 0 {name=l134 lab=PH1}
C {lab_pin.sym} 670 830 0 1 {name=l135 lab=P1N_MID}
C {lab_pin.sym} 670 800 0 1 {name=l136 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 850 800 0 0 {name=MP1N_PB l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X comment="series pair, twice the inverter width"}
C {lab_pin.sym} 870 770 0 1 {name=l137 lab=P1N_MID}
C {lab_pin.sym} 830 800 0 0 {name=l138 lab=PH1DLY}
C {lab_pin.sym} 870 830 0 1 {name=l139 lab=P1N}
C {lab_pin.sym} 870 800 0 1 {name=l140 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 650 920 0 0 {name=MP1N_NA l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X comment="minimum"}
C {lab_pin.sym} 670 890 0 1 {name=l141 lab=P1N}
C {lab_pin.sym} 630 920 0 0 {name=l142 lab=PH1}
C {lab_pin.sym} 670 950 0 1 {name=l143 lab=VSS}
C {lab_pin.sym} 670 920 0 1 {name=l144 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 850 920 0 0 {name=MP1N_NB l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X comment="minimum"}
C {lab_pin.sym} 870 890 0 1 {name=l145 lab=P1N}
C {lab_pin.sym} 830 920 0 0 {name=l146 lab=PH1DLY}
C {lab_pin.sym} 870 950 0 1 {name=l147 lab=VSS}
C {lab_pin.sym} 870 920 0 1 {name=l148 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1050 800 0 0 {name=MP1_P l=0.4u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X comment="40 fF in about 1 ns"}
C {lab_pin.sym} 1070 770 0 1 {name=l149 lab=VDD}
C {lab_pin.sym} 1030 800 0 0 {name=l150 lab=P1N}
C {lab_pin.sym} 1070 830 0 1 {name=l151 lab=P1}
C {lab_pin.sym} 1070 800 0 1 {name=l152 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1050 920 0 0 {name=MP1_N l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X comment="40 fF in about 1 ns"}
C {lab_pin.sym} 1070 890 0 1 {name=l153 lab=P1}
C {lab_pin.sym} 1030 920 0 0 {name=l154 lab=P1N}
C {lab_pin.sym} 1070 950 0 1 {name=l155 lab=VSS}
C {lab_pin.sym} 1070 920 0 1 {name=l156 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1250 800 0 0 {name=MP1ND_P l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X comment="minimum"}
C {lab_pin.sym} 1270 770 0 1 {name=l157 lab=VDD}
C {lab_pin.sym} 1230 800 0 0 {name=l158 lab=P1N}
C {lab_pin.sym} 1270 830 0 1 {name=l159 lab=P1ND}
C {lab_pin.sym} 1270 800 0 1 {name=l160 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1250 920 0 0 {name=MP1ND_N l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X comment="minimum"}
C {lab_pin.sym} 1270 890 0 1 {name=l161 lab=P1ND}
C {lab_pin.sym} 1230 920 0 0 {name=l162 lab=P1N}
C {lab_pin.sym} 1270 950 0 1 {name=l163 lab=VSS}
C {lab_pin.sym} 1270 920 0 1 {name=l164 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1450 800 0 0 {name=MP1B_P l=0.4u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X comment="40 fF in about 1 ns"}
C {lab_pin.sym} 1470 770 0 1 {name=l165 lab=VDD}
C {lab_pin.sym} 1430 800 0 0 {name=l166 lab=P1ND}
C {lab_pin.sym} 1470 830 0 1 {name=l167 lab=P1B}
C {lab_pin.sym} 1470 800 0 1 {name=l168 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1450 920 0 0 {name=MP1B_N l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X comment="40 fF in about 1 ns"}
C {lab_pin.sym} 1470 890 0 1 {name=l169 lab=P1B}
C {lab_pin.sym} 1430 920 0 0 {name=l170 lab=P1ND}
C {lab_pin.sym} 1470 950 0 1 {name=l171 lab=VSS}
C {lab_pin.sym} 1470 920 0 1 {name=l172 lab=VSS}
T {non-overlap feedback} 0 1080 0 0 0.3 0.3 {}
T {taken from the loaded outputs, so every gap is measured from a finished edge} 0 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1200 0 0 {name=MP1FA_P l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X comment="minimum, drives 69 kOhm"}
C {lab_pin.sym} 20 1170 0 1 {name=l173 lab=VDD}
C {lab_pin.sym} -20 1200 0 0 {name=l174 lab=P1}
C {lab_pin.sym} 20 1230 0 1 {name=l175 lab=P1FA}
C {lab_pin.sym} 20 1200 0 1 {name=l176 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1320 0 0 {name=MP1FA_N l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X comment="minimum, drives 69 kOhm"}
C {lab_pin.sym} 20 1290 0 1 {name=l177 lab=P1FA}
C {lab_pin.sym} -20 1320 0 0 {name=l178 lab=P1}
C {lab_pin.sym} 20 1350 0 1 {name=l179 lab=VSS}
C {lab_pin.sym} 20 1320 0 1 {name=l180 lab=VSS}
C {sg13g2_pr/rppd.sym} 200 1260 0 0 {name=RP1F w=0.5e-6 l=135e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 comment="69 kOhm, same delay as the p1e to p1 gap"}
C {lab_pin.sym} 200 1230 0 0 {name=l181 lab=P1FA}
C {lab_pin.sym} 200 1290 0 0 {name=l182 lab=P1FC}
C {sg13g2_pr/cap_cmim.sym} 300 1260 0 0 {name=CP1F model=cap_cmim w=11.5u l=11.5u m=1 spiceprefix=X comment="205 fF delay capacitor"}
C {lab_pin.sym} 300 1230 0 1 {name=l183 lab=P1FC}
C {lab_pin.sym} 300 1290 0 1 {name=l184 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 450 1200 0 0 {name=MP1LATE_P l=1u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X comment="long and narrow, limits crowbar current on the slow edge"}
C {lab_pin.sym} 470 1170 0 1 {name=l185 lab=VDD}
C {lab_pin.sym} 430 1200 0 0 {name=l186 lab=P1FC}
C {lab_pin.sym} 470 1230 0 1 {name=l187 lab=P1LATE}
C {lab_pin.sym} 470 1200 0 1 {name=l188 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 450 1320 0 0 {name=MP1LATE_N l=1u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X comment="long and narrow, limits crowbar current on the slow edge"}
C {lab_pin.sym} 470 1290 0 1 {name=l189 lab=P1LATE}
C {lab_pin.sym} 430 1320 0 0 {name=l190 lab=P1FC}
C {lab_pin.sym} 470 1350 0 1 {name=l191 lab=VSS}
C {lab_pin.sym} 470 1320 0 1 {name=l192 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 650 1200 0 0 {name=MP2FA_P l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X comment="minimum, drives 69 kOhm"}
C {lab_pin.sym} 670 1170 0 1 {name=l193 lab=VDD}
C {lab_pin.sym} 630 1200 0 0 {name=l194 lab=P2}
C {lab_pin.sym} 670 1230 0 1 {name=l195 lab=P2FA}
C {lab_pin.sym} 670 1200 0 1 {name=l196 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 650 1320 0 0 {name=MP2FA_N l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X comment="minimum, drives 69 kOhm"}
C {lab_pin.sym} 670 1290 0 1 {name=l197 lab=P2FA}
C {lab_pin.sym} 630 1320 0 0 {name=l198 lab=P2}
C {lab_pin.sym} 670 1350 0 1 {name=l199 lab=VSS}
C {lab_pin.sym} 670 1320 0 1 {name=l200 lab=VSS}
C {sg13g2_pr/rppd.sym} 850 1260 0 0 {name=RP2F w=0.5e-6 l=135e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 comment="69 kOhm, same delay as the p1e to p1 gap"}
C {lab_pin.sym} 850 1230 0 0 {name=l201 lab=P2FA}
C {lab_pin.sym} 850 1290 0 0 {name=l202 lab=P2FC}
C {sg13g2_pr/cap_cmim.sym} 950 1260 0 0 {name=CP2F model=cap_cmim w=11.5u l=11.5u m=1 spiceprefix=X comment="205 fF delay capacitor"}
C {lab_pin.sym} 950 1230 0 1 {name=l203 lab=P2FC}
C {lab_pin.sym} 950 1290 0 1 {name=l204 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 1200 0 0 {name=MP2LATE_P l=1u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X comment="long and narrow, limits crowbar current on the slow edge"}
C {lab_pin.sym} 1120 1170 0 1 {name=l205 lab=VDD}
C {lab_pin.sym} 1080 1200 0 0 {name=l206 lab=P2FC}
C {lab_pin.sym} 1120 1230 0 1 {name=l207 lab=P2LATE}
C {lab_pin.sym} 1120 1200 0 1 {name=l208 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 1320 0 0 {name=MP2LATE_N l=1u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X comment="long and narrow, limits crowbar current on the slow edge"}
C {lab_pin.sym} 1120 1290 0 1 {name=l209 lab=P2LATE}
C {lab_pin.sym} 1080 1320 0 0 {name=l210 lab=P2FC}
C {lab_pin.sym} 1120 1350 0 1 {name=l211 lab=VSS}
C {lab_pin.sym} 1120 1320 0 1 {name=l212 lab=VSS}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=MCLK}
C {opin.sym} -400 -170 0 0 {name=p2 lab=P1}
C {opin.sym} -400 -140 0 0 {name=p3 lab=P1B}
C {opin.sym} -400 -110 0 0 {name=p4 lab=P1E}
C {opin.sym} -400 -80 0 0 {name=p5 lab=P1EB}
C {opin.sym} -400 -50 0 0 {name=p6 lab=P2}
C {opin.sym} -400 -20 0 0 {name=p7 lab=P2B}
C {iopin.sym} -400 10 0 0 {name=p8 lab=VDD}
C {iopin.sym} -400 40 0 0 {name=p9 lab=VSS}
