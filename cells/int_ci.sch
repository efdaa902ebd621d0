v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CIP model=cap_cmim w=5.16u l=5.16u m=135 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=SUMP}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=OUTP}
T {135 units, 5.4 pF; top plate on the summing node} 40 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 360 0 0 0 {name=CIN model=cap_cmim w=5.16u l=5.16u m=135 spiceprefix=X}
C {lab_pin.sym} 360 -30 0 0 {name=l3 lab=SUMN}
C {lab_pin.sym} 360 30 0 0 {name=l4 lab=OUTN}
T {matched to CIP} 400 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 0 0 0 {name=MR1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 -30 0 0 {name=l5 lab=SUMP}
C {lab_pin.sym} 700 0 0 0 {name=l6 lab=CIRST}
C {lab_pin.sym} 740 30 0 0 {name=l7 lab=VCMI}
C {lab_pin.sym} 740 0 0 0 {name=l8 lab=VSS}
T {small: its junction loads the summing node} 760 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 0 0 0 {name=MR2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 -30 0 0 {name=l9 lab=SUMN}
C {lab_pin.sym} 1060 0 0 0 {name=l10 lab=CIRST}
C {lab_pin.sym} 1100 30 0 0 {name=l11 lab=VCMI}
C {lab_pin.sym} 1100 0 0 0 {name=l12 lab=VSS}
T {as MR1} 1120 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 0 0 0 {name=MR3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 -30 0 0 {name=l13 lab=OUTP}
C {lab_pin.sym} 1420 0 0 0 {name=l14 lab=CIRST}
C {lab_pin.sym} 1460 30 0 0 {name=l15 lab=OUTN}
C {lab_pin.sym} 1460 0 0 0 {name=l16 lab=VSS}
T {about 1 kOhm across the outputs} 1480 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=MR4 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 30 0 0 {name=l17 lab=OUTP}
C {lab_pin.sym} 1780 0 0 0 {name=l18 lab=CIRSTB}
C {lab_pin.sym} 1820 -30 0 0 {name=l19 lab=OUTN}
C {lab_pin.sym} 1820 0 0 0 {name=l20 lab=VDD}
T {twice MR3 for an even on-resistance} 1840 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MRIN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l21 lab=CIRSTB}
C {lab_pin.sym} -20 300 0 0 {name=l22 lab=CIRST}
C {lab_pin.sym} 20 330 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 20 300 0 0 {name=l24 lab=VSS}
T {minimum inverter} 40 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 300 0 0 {name=MRIP l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 330 0 0 {name=l25 lab=CIRSTB}
C {lab_pin.sym} 340 300 0 0 {name=l26 lab=CIRST}
C {lab_pin.sym} 380 270 0 0 {name=l27 lab=VDD}
C {lab_pin.sym} 380 300 0 0 {name=l28 lab=VDD}
T {long channel, as its off-current is the leakage under PD} 400 230 0 0 0.2 0.2 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=SUMP}
C {iopin.sym} -400 40 0 0 {name=p2 lab=SUMN}
C {iopin.sym} -400 80 0 0 {name=p3 lab=OUTP}
C {iopin.sym} -400 120 0 0 {name=p4 lab=OUTN}
C {ipin.sym} -400 160 0 0 {name=p5 lab=VCMI}
C {ipin.sym} -400 200 0 0 {name=p6 lab=CIRST}
C {iopin.sym} -400 240 0 0 {name=p7 lab=VDD}
C {iopin.sym} -400 280 0 0 {name=p8 lab=VSS}
