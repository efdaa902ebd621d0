v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MA l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {shortest L: its channel charge grows with current and slows high f} 40 -110 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=ON}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IP}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=T}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 0 0 0 {name=MB l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as MA} 400 -110 0 0 0.2 0.2 {}
C {lab_pin.sym} 380 -30 0 0 {name=l5 lab=OP}
C {lab_pin.sym} 340 0 0 0 {name=l6 lab=IN}
C {lab_pin.sym} 380 30 0 0 {name=l7 lab=T}
C {lab_pin.sym} 380 0 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 0 0 0 {name=MT l=1.5u w=0.5u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
T {tail, half the ring current; every NBR copy is built of this 0.5/1.5 um unit} 760 -110 0 0 0.2 0.2 {}
C {lab_pin.sym} 740 -30 0 0 {name=l9 lab=T}
C {lab_pin.sym} 700 0 0 0 {name=l10 lab=NBR}
C {lab_pin.sym} 740 30 0 0 {name=l11 lab=SK}
C {lab_pin.sym} 740 0 0 0 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 0 0 0 {name=MLA l=1u w=1u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
T {half the tail, so both ramps are equal} 1120 -110 0 0 0.2 0.2 {}
C {lab_pin.sym} 1100 -30 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 1060 0 0 0 {name=l14 lab=PBR}
C {lab_pin.sym} 1100 30 0 0 {name=l15 lab=ON}
C {lab_pin.sym} 1100 0 0 0 {name=l16 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 0 0 0 {name=MLB l=1u w=1u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
T {as MLA} 1480 -110 0 0 0.2 0.2 {}
C {lab_pin.sym} 1460 -30 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 1420 0 0 0 {name=l18 lab=PBR}
C {lab_pin.sym} 1460 30 0 0 {name=l19 lab=OP}
C {lab_pin.sym} 1460 0 0 0 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=MHA l=0.18u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {high clamp at VREFP, sized as its replica} 1840 -110 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 -30 0 0 {name=l21 lab=VSS}
C {lab_pin.sym} 1780 0 0 0 {name=l22 lab=VHG}
C {lab_pin.sym} 1820 30 0 0 {name=l23 lab=ON}
C {lab_pin.sym} 1820 0 0 0 {name=l24 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 320 0 0 {name=MHB l=0.18u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as MHA} 40 210 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 290 0 0 {name=l25 lab=VSS}
C {lab_pin.sym} -20 320 0 0 {name=l26 lab=VHG}
C {lab_pin.sym} 20 350 0 0 {name=l27 lab=OP}
C {lab_pin.sym} 20 320 0 0 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 320 0 0 {name=MCA l=0.18u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {low clamp at the swing reference, sized as its replica} 400 210 0 0 0.2 0.2 {}
C {lab_pin.sym} 380 290 0 0 {name=l29 lab=VDD}
C {lab_pin.sym} 340 320 0 0 {name=l30 lab=VLG}
C {lab_pin.sym} 380 350 0 0 {name=l31 lab=ON}
C {lab_pin.sym} 380 320 0 0 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 320 0 0 {name=MCB l=0.18u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as MCA} 760 210 0 0 0.2 0.2 {}
C {lab_pin.sym} 740 290 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} 700 320 0 0 {name=l34 lab=VLG}
C {lab_pin.sym} 740 350 0 0 {name=l35 lab=OP}
C {lab_pin.sym} 740 320 0 0 {name=l36 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1080 320 0 0 {name=CS model=cap_cmim w=5.37e-6 l=5.37e-6 m=1 spiceprefix=X}
T {sets f0 against CA and CB; across the outputs, so it counts twice} 1120 210 0 0 0.2 0.2 {}
C {lab_pin.sym} 1080 290 0 0 {name=l37 lab=OP}
C {lab_pin.sym} 1080 350 0 0 {name=l38 lab=ON}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 320 0 0 {name=MR1 l=0.18u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {restorer pair} 1480 210 0 0 0.2 0.2 {}
C {lab_pin.sym} 1460 290 0 0 {name=l39 lab=X}
C {lab_pin.sym} 1420 320 0 0 {name=l40 lab=OP}
C {lab_pin.sym} 1460 350 0 0 {name=l41 lab=R}
C {lab_pin.sym} 1460 320 0 0 {name=l42 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 320 0 0 {name=MR2 l=0.18u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as MR1} 1840 210 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 290 0 0 {name=l43 lab=VDD}
C {lab_pin.sym} 1780 320 0 0 {name=l44 lab=ON}
C {lab_pin.sym} 1820 350 0 0 {name=l45 lab=R}
C {lab_pin.sym} 1820 320 0 0 {name=l46 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 640 0 0 {name=MRT l=1.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {restorer tail, an eighth of the ring current} 40 530 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 610 0 0 {name=l47 lab=R}
C {lab_pin.sym} -20 640 0 0 {name=l48 lab=NBR}
C {lab_pin.sym} 20 670 0 0 {name=l49 lab=SK}
C {lab_pin.sym} 20 640 0 0 {name=l50 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 640 0 0 {name=MRL l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {pull-up slaved to the ring current, half the restorer tail} 400 530 0 0 0.2 0.2 {}
C {lab_pin.sym} 380 610 0 0 {name=l51 lab=VDD}
C {lab_pin.sym} 340 640 0 0 {name=l52 lab=PBR}
C {lab_pin.sym} 380 670 0 0 {name=l53 lab=X}
C {lab_pin.sym} 380 640 0 0 {name=l54 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 640 0 0 {name=MYU l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {Y high under PD, so PH rests low and the restorer draws nothing} 760 530 0 0 0.2 0.2 {}
C {lab_pin.sym} 740 610 0 0 {name=l55 lab=VDD}
C {lab_pin.sym} 700 640 0 0 {name=l56 lab=PDB}
C {lab_pin.sym} 740 670 0 0 {name=l57 lab=Y}
C {lab_pin.sym} 740 640 0 0 {name=l58 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 640 0 0 {name=MPY l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {pulls Y high from X near 0.5 V} 1120 530 0 0 0.2 0.2 {}
C {lab_pin.sym} 1100 610 0 0 {name=l59 lab=VDD}
C {lab_pin.sym} 1060 640 0 0 {name=l60 lab=X}
C {lab_pin.sym} 1100 670 0 0 {name=l61 lab=Y}
C {lab_pin.sym} 1100 640 0 0 {name=l62 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 640 0 0 {name=MSK l=1u w=1.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {Y pull-down, about half the ring current, so PH never lingers near mid-rail} 1480 530 0 0 0.2 0.2 {}
C {lab_pin.sym} 1460 610 0 0 {name=l63 lab=Y}
C {lab_pin.sym} 1420 640 0 0 {name=l64 lab=NBR}
C {lab_pin.sym} 1460 670 0 0 {name=l65 lab=SK}
C {lab_pin.sym} 1460 640 0 0 {name=l66 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 640 0 0 {name=MPH l=0.25u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {full-swing PH for the sampler D pin; 0.25 um leaks far less than 0.13 um under PD} 1840 530 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 610 0 0 {name=l67 lab=VDD}
C {lab_pin.sym} 1780 640 0 0 {name=l68 lab=Y}
C {lab_pin.sym} 1820 670 0 0 {name=l69 lab=PH}
C {lab_pin.sym} 1820 640 0 0 {name=l70 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 960 0 0 {name=MNH l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as MPH} 40 850 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 930 0 0 {name=l71 lab=PH}
C {lab_pin.sym} -20 960 0 0 {name=l72 lab=Y}
C {lab_pin.sym} 20 990 0 0 {name=l73 lab=VSS}
C {lab_pin.sym} 20 960 0 0 {name=l74 lab=VSS}
C {ipin.sym} -600 0 0 0 {name=p1 lab=IP}
C {ipin.sym} -600 80 0 0 {name=p2 lab=IN}
C {opin.sym} -600 160 0 0 {name=p3 lab=OP}
C {opin.sym} -600 240 0 0 {name=p4 lab=ON}
C {opin.sym} -600 320 0 0 {name=p5 lab=PH}
C {ipin.sym} -600 400 0 0 {name=p6 lab=PBR}
C {ipin.sym} -600 480 0 0 {name=p7 lab=NBR}
C {ipin.sym} -600 560 0 0 {name=p8 lab=VHG}
C {ipin.sym} -600 640 0 0 {name=p9 lab=VLG}
C {ipin.sym} -600 720 0 0 {name=p10 lab=PDB}
C {iopin.sym} -600 800 0 0 {name=p11 lab=SK}
C {iopin.sym} -600 880 0 0 {name=p12 lab=VDD}
C {iopin.sym} -600 960 0 0 {name=p13 lab=VSS}
