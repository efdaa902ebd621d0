v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MI1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=PHI1B}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=PHI1}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {minimum inverter} 40 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 0 0 0 {name=MI1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 30 0 0 {name=l5 lab=PHI1B}
C {lab_pin.sym} 340 0 0 0 {name=l6 lab=PHI1}
C {lab_pin.sym} 380 -30 0 0 {name=l7 lab=VDD}
C {lab_pin.sym} 380 0 0 0 {name=l8 lab=VDD}
T {twice the NMOS width} 400 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 0 0 0 {name=MI2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 -30 0 0 {name=l9 lab=PHI2B}
C {lab_pin.sym} 700 0 0 0 {name=l10 lab=PHI2}
C {lab_pin.sym} 740 30 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 740 0 0 0 {name=l12 lab=VSS}
T {minimum inverter} 760 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 0 0 0 {name=MI2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 30 0 0 {name=l13 lab=PHI2B}
C {lab_pin.sym} 1060 0 0 0 {name=l14 lab=PHI2}
C {lab_pin.sym} 1100 -30 0 0 {name=l15 lab=VDD}
C {lab_pin.sym} 1100 0 0 0 {name=l16 lab=VDD}
T {twice the NMOS width} 1120 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 0 0 0 {name=MI3N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 -30 0 0 {name=l17 lab=PDB}
C {lab_pin.sym} 1420 0 0 0 {name=l18 lab=PD}
C {lab_pin.sym} 1460 30 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 1460 0 0 0 {name=l20 lab=VSS}
T {minimum inverter} 1480 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=MI3P l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 30 0 0 {name=l21 lab=PDB}
C {lab_pin.sym} 1780 0 0 0 {name=l22 lab=PD}
C {lab_pin.sym} 1820 -30 0 0 {name=l23 lab=VDD}
C {lab_pin.sym} 1820 0 0 0 {name=l24 lab=VDD}
T {long channel, as its off-current is the leakage under PD} 1840 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=MPU l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 330 0 0 {name=l25 lab=CMC}
C {lab_pin.sym} -20 300 0 0 {name=l26 lab=PDB}
C {lab_pin.sym} 20 270 0 0 {name=l27 lab=VDD}
C {lab_pin.sym} 20 300 0 0 {name=l28 lab=VDD}
T {turns the output sources off under PD} 40 230 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 360 300 0 0 {name=CCP model=cap_cmim w=5.16u l=5.16u m=2 spiceprefix=X}
C {lab_pin.sym} 360 270 0 0 {name=l29 lab=OUTP}
C {lab_pin.sym} 360 330 0 0 {name=l30 lab=CMC}
T {two units a side: the MS gates on CMC are near 1 pF} 400 230 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 720 300 0 0 {name=CCN model=cap_cmim w=5.16u l=5.16u m=2 spiceprefix=X}
C {lab_pin.sym} 720 270 0 0 {name=l31 lab=OUTN}
C {lab_pin.sym} 720 330 0 0 {name=l32 lab=CMC}
T {matched to CCP} 760 230 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1080 300 0 0 {name=CSP model=cap_cmim w=5.16u l=5.16u m=2 spiceprefix=X}
C {lab_pin.sym} 1080 270 0 0 {name=l33 lab=AP}
C {lab_pin.sym} 1080 330 0 0 {name=l34 lab=BP}
T {refreshed to VCM - CMREF in phi1} 1120 230 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1440 300 0 0 {name=CSN model=cap_cmim w=5.16u l=5.16u m=2 spiceprefix=X}
C {lab_pin.sym} 1440 270 0 0 {name=l35 lab=AN}
C {lab_pin.sym} 1440 330 0 0 {name=l36 lab=BN}
T {matched to CSP} 1480 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 300 0 0 {name=MS1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 270 0 0 {name=l37 lab=AP}
C {lab_pin.sym} 1780 300 0 0 {name=l38 lab=PHI1}
C {lab_pin.sym} 1820 330 0 0 {name=l39 lab=VCM}
C {lab_pin.sym} 1820 300 0 0 {name=l40 lab=VSS}
T {minimum transmission gates: only the CMFB charge moves} 1840 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MS1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 0 {name=l41 lab=AP}
C {lab_pin.sym} -20 600 0 0 {name=l42 lab=PHI1B}
C {lab_pin.sym} 20 570 0 0 {name=l43 lab=VCM}
C {lab_pin.sym} 20 600 0 0 {name=l44 lab=VDD}
T {twice the NMOS width} 40 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 600 0 0 {name=MS2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 570 0 0 {name=l45 lab=AN}
C {lab_pin.sym} 340 600 0 0 {name=l46 lab=PHI1}
C {lab_pin.sym} 380 630 0 0 {name=l47 lab=VCM}
C {lab_pin.sym} 380 600 0 0 {name=l48 lab=VSS}
T {as MS1} 400 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 600 0 0 {name=MS2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 630 0 0 {name=l49 lab=AN}
C {lab_pin.sym} 700 600 0 0 {name=l50 lab=PHI1B}
C {lab_pin.sym} 740 570 0 0 {name=l51 lab=VCM}
C {lab_pin.sym} 740 600 0 0 {name=l52 lab=VDD}
T {twice the NMOS width} 760 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 600 0 0 {name=MS3N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 570 0 0 {name=l53 lab=BP}
C {lab_pin.sym} 1060 600 0 0 {name=l54 lab=PHI1}
C {lab_pin.sym} 1100 630 0 0 {name=l55 lab=CMREF}
C {lab_pin.sym} 1100 600 0 0 {name=l56 lab=VSS}
T {as MS1} 1120 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 600 0 0 {name=MS3P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 630 0 0 {name=l57 lab=BP}
C {lab_pin.sym} 1420 600 0 0 {name=l58 lab=PHI1B}
C {lab_pin.sym} 1460 570 0 0 {name=l59 lab=CMREF}
C {lab_pin.sym} 1460 600 0 0 {name=l60 lab=VDD}
T {twice the NMOS width} 1480 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 600 0 0 {name=MS4N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 570 0 0 {name=l61 lab=BN}
C {lab_pin.sym} 1780 600 0 0 {name=l62 lab=PHI1}
C {lab_pin.sym} 1820 630 0 0 {name=l63 lab=CMREF}
C {lab_pin.sym} 1820 600 0 0 {name=l64 lab=VSS}
T {as MS1} 1840 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=MS4P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 930 0 0 {name=l65 lab=BN}
C {lab_pin.sym} -20 900 0 0 {name=l66 lab=PHI1B}
C {lab_pin.sym} 20 870 0 0 {name=l67 lab=CMREF}
C {lab_pin.sym} 20 900 0 0 {name=l68 lab=VDD}
T {twice the NMOS width} 40 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 900 0 0 {name=MS5N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 870 0 0 {name=l69 lab=AP}
C {lab_pin.sym} 340 900 0 0 {name=l70 lab=PHI2}
C {lab_pin.sym} 380 930 0 0 {name=l71 lab=OUTP}
C {lab_pin.sym} 380 900 0 0 {name=l72 lab=VSS}
T {as MS1} 400 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 900 0 0 {name=MS5P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 930 0 0 {name=l73 lab=AP}
C {lab_pin.sym} 700 900 0 0 {name=l74 lab=PHI2B}
C {lab_pin.sym} 740 870 0 0 {name=l75 lab=OUTP}
C {lab_pin.sym} 740 900 0 0 {name=l76 lab=VDD}
T {twice the NMOS width} 760 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 900 0 0 {name=MS6N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 870 0 0 {name=l77 lab=AN}
C {lab_pin.sym} 1060 900 0 0 {name=l78 lab=PHI2}
C {lab_pin.sym} 1100 930 0 0 {name=l79 lab=OUTN}
C {lab_pin.sym} 1100 900 0 0 {name=l80 lab=VSS}
T {as MS1} 1120 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 900 0 0 {name=MS6P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 930 0 0 {name=l81 lab=AN}
C {lab_pin.sym} 1420 900 0 0 {name=l82 lab=PHI2B}
C {lab_pin.sym} 1460 870 0 0 {name=l83 lab=OUTN}
C {lab_pin.sym} 1460 900 0 0 {name=l84 lab=VDD}
T {twice the NMOS width} 1480 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 900 0 0 {name=MS7N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 870 0 0 {name=l85 lab=BP}
C {lab_pin.sym} 1780 900 0 0 {name=l86 lab=PHI2}
C {lab_pin.sym} 1820 930 0 0 {name=l87 lab=CMC}
C {lab_pin.sym} 1820 900 0 0 {name=l88 lab=VSS}
T {as MS1} 1840 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=MS7P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1230 0 0 {name=l89 lab=BP}
C {lab_pin.sym} -20 1200 0 0 {name=l90 lab=PHI2B}
C {lab_pin.sym} 20 1170 0 0 {name=l91 lab=CMC}
C {lab_pin.sym} 20 1200 0 0 {name=l92 lab=VDD}
T {twice the NMOS width} 40 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 1200 0 0 {name=MS8N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 1170 0 0 {name=l93 lab=BN}
C {lab_pin.sym} 340 1200 0 0 {name=l94 lab=PHI2}
C {lab_pin.sym} 380 1230 0 0 {name=l95 lab=CMC}
C {lab_pin.sym} 380 1200 0 0 {name=l96 lab=VSS}
T {as MS1} 400 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 1200 0 0 {name=MS8P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 1230 0 0 {name=l97 lab=BN}
C {lab_pin.sym} 700 1200 0 0 {name=l98 lab=PHI2B}
C {lab_pin.sym} 740 1170 0 0 {name=l99 lab=CMC}
C {lab_pin.sym} 740 1200 0 0 {name=l100 lab=VDD}
T {twice the NMOS width} 760 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 1200 0 0 {name=MI4N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 1170 0 0 {name=l101 lab=CIRSTB}
C {lab_pin.sym} 1060 1200 0 0 {name=l102 lab=CIRST}
C {lab_pin.sym} 1100 1230 0 0 {name=l103 lab=VSS}
C {lab_pin.sym} 1100 1200 0 0 {name=l104 lab=VSS}
T {minimum inverter} 1120 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 1200 0 0 {name=MI4P l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 1230 0 0 {name=l105 lab=CIRSTB}
C {lab_pin.sym} 1420 1200 0 0 {name=l106 lab=CIRST}
C {lab_pin.sym} 1460 1170 0 0 {name=l107 lab=VDD}
C {lab_pin.sym} 1460 1200 0 0 {name=l108 lab=VDD}
T {long channel, as its off-current is the leakage under PD} 1480 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1200 0 0 {name=MW1N l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1170 0 0 {name=l109 lab=CMC}
C {lab_pin.sym} 1780 1200 0 0 {name=l110 lab=CIRST}
C {lab_pin.sym} 1820 1230 0 0 {name=l111 lab=CMREF}
C {lab_pin.sym} 1820 1200 0 0 {name=l112 lab=VSS}
T {CMC starts from CMREF at reset release} 1840 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1500 0 0 {name=MW1P l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1530 0 0 {name=l113 lab=CMC}
C {lab_pin.sym} -20 1500 0 0 {name=l114 lab=CIRSTB}
C {lab_pin.sym} 20 1470 0 0 {name=l115 lab=CMREF}
C {lab_pin.sym} 20 1500 0 0 {name=l116 lab=VDD}
T {8u each: mid-rail levels leave both devices near threshold at ss, -40 C} 40 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 1500 0 0 {name=MW2N l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 1470 0 0 {name=l117 lab=OUTP}
C {lab_pin.sym} 340 1500 0 0 {name=l118 lab=CIRST}
C {lab_pin.sym} 380 1530 0 0 {name=l119 lab=VCM}
C {lab_pin.sym} 380 1500 0 0 {name=l120 lab=VSS}
T {outputs held at VCM in reset} 400 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 1500 0 0 {name=MW2P l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 1530 0 0 {name=l121 lab=OUTP}
C {lab_pin.sym} 700 1500 0 0 {name=l122 lab=CIRSTB}
C {lab_pin.sym} 740 1470 0 0 {name=l123 lab=VCM}
C {lab_pin.sym} 740 1500 0 0 {name=l124 lab=VDD}
T {as MW1P} 760 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 1500 0 0 {name=MW3N l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 1470 0 0 {name=l125 lab=OUTN}
C {lab_pin.sym} 1060 1500 0 0 {name=l126 lab=CIRST}
C {lab_pin.sym} 1100 1530 0 0 {name=l127 lab=VCM}
C {lab_pin.sym} 1100 1500 0 0 {name=l128 lab=VSS}
T {as MW2N} 1120 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 1500 0 0 {name=MW3P l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 1530 0 0 {name=l129 lab=OUTN}
C {lab_pin.sym} 1420 1500 0 0 {name=l130 lab=CIRSTB}
C {lab_pin.sym} 1460 1470 0 0 {name=l131 lab=VCM}
C {lab_pin.sym} 1460 1500 0 0 {name=l132 lab=VDD}
T {as MW1P} 1480 1430 0 0 0.2 0.2 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=OUTP}
C {ipin.sym} -400 40 0 0 {name=p2 lab=OUTN}
C {ipin.sym} -400 80 0 0 {name=p3 lab=VCM}
C {ipin.sym} -400 120 0 0 {name=p4 lab=CMREF}
C {opin.sym} -400 160 0 0 {name=p5 lab=CMC}
C {ipin.sym} -400 200 0 0 {name=p6 lab=PHI1}
C {ipin.sym} -400 240 0 0 {name=p7 lab=PHI2}
C {ipin.sym} -400 280 0 0 {name=p8 lab=PD}
C {opin.sym} -400 300 0 0 {name=p12 lab=PDB}
C {ipin.sym} -400 320 0 0 {name=p9 lab=CIRST}
C {iopin.sym} -400 360 0 0 {name=p10 lab=VDD}
C {iopin.sym} -400 400 0 0 {name=p11 lab=VSS}
