v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {6.0 um pitch. Photodiode across the top 6.0 x 3.4 um, TX at its corner.
Below it one active strip, FD | RST | VPIX | SF | SEL | COL, 2 um wide
at SF and SEL. C1 on MIM and Metal5 over the strip.

FD 7.0 fF at tt as drawn and extracted (22.9 uV per electron):
C1 3.85 fF, M3 1.5 fF (overlap to VPIX, Cgs bootstrapped),
M1 and M2 junctions and overlaps, and about 1.5 fF of wire,
via stack and MIM strap} -500 -420 0 0 0.2 0.2 {}
T {narrowest TX, least
edge kick on FD} -260 40 0 0 0.2 0.2 {}
T {narrowest RST, least
falling-edge feedthrough} -260 -170 0 0 0.2 0.2 {}
T {gm for the column's settling,
gate a fifth of FD} 60 -170 0 0 0.2 0.2 {}
T {wide select, little
series resistance} 60 90 0 0 0.2 0.2 {}
T {MIM set on the drawn FD: 21.7 uV per
electron at ss_hot, TX kick 31 mV at ff_cold} 380 40 0 0 0.2 0.2 {}
T {pre-layout estimate of the
FD wire and via stack} 220 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -200 -100 0 0 {name=M1 l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -180 -130 0 1 {name=l1 lab=VPIX}
C {lab_pin.sym} -220 -100 0 0 {name=l2 lab=RST}
C {lab_pin.sym} -180 -70 0 1 {name=l3 lab=FD}
C {lab_pin.sym} -180 -100 0 1 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} -200 100 0 0 {name=M2 l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -180 70 0 1 {name=l5 lab=FD}
C {lab_pin.sym} -220 100 0 0 {name=l6 lab=TX}
C {lab_pin.sym} -180 130 0 1 {name=l7 lab=PD}
C {lab_pin.sym} -180 100 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 -100 0 0 {name=M3 l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -130 0 1 {name=l9 lab=VPIX}
C {lab_pin.sym} 80 -100 0 0 {name=l10 lab=FD}
C {lab_pin.sym} 120 -70 0 1 {name=l11 lab=FOLLOWER}
C {lab_pin.sym} 120 -100 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 100 0 0 {name=M4 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 70 0 1 {name=l13 lab=FOLLOWER}
C {lab_pin.sym} 80 100 0 0 {name=l14 lab=SEL}
C {lab_pin.sym} 120 130 0 1 {name=l15 lab=COL}
C {lab_pin.sym} 120 100 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 260 0 0 0 {name=C2 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 260 -30 0 0 {name=l17 lab=FD}
C {lab_pin.sym} 260 30 0 0 {name=l18 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=C1 model=cap_cmim w=1.55u l=1.55u m=1 spiceprefix=X}
C {lab_pin.sym} 400 -30 0 0 {name=l19 lab=FD}
C {lab_pin.sym} 400 30 0 0 {name=l20 lab=VSS}
C {iopin.sym} -500 -200 0 0 {name=p1 lab=VPIX}
C {ipin.sym} -500 -170 0 0 {name=p2 lab=RST}
C {ipin.sym} -500 -140 0 0 {name=p3 lab=TX}
C {ipin.sym} -500 -110 0 0 {name=p4 lab=SEL}
C {iopin.sym} -500 -80 0 0 {name=p5 lab=PD}
C {opin.sym} -500 -50 0 0 {name=p6 lab=COL}
C {iopin.sym} -500 -20 0 0 {name=p7 lab=VSS}
