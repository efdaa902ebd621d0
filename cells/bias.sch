v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MV l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {Vgs reference, its drift cancels that of RS over corners} 40 -110 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=G2}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=X}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 0 0 0 {name=MF l=0.3u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {follower, holds X at Vgs(MV)} 400 -110 0 0 0.2 0.2 {}
C {lab_pin.sym} 380 -30 0 0 {name=l5 lab=PC}
C {lab_pin.sym} 340 0 0 0 {name=l6 lab=G2}
C {lab_pin.sym} 380 30 0 0 {name=l7 lab=X}
C {lab_pin.sym} 380 0 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/rppd.sym} 720 0 0 0 {name=RS w=1e-6 l=310u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {80 kOhm, about 5 uA in the core} 760 -110 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 -30 0 0 {name=l9 lab=X}
C {lab_pin.sym} 720 30 0 0 {name=l10 lab=RF}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 0 0 0 {name=MP1 l=1u w=4u ng=1 m=3 model=sg13_lv_pmos spiceprefix=X}
T {core diode, wide for headroom at ss} 1120 -110 0 0 0.2 0.2 {}
C {lab_pin.sym} 1100 30 0 0 {name=l11 lab=PC}
C {lab_pin.sym} 1060 0 0 0 {name=l12 lab=PC}
C {lab_pin.sym} 1100 -30 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 1100 0 0 0 {name=l14 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 0 0 0 {name=MP2 l=1u w=4u ng=1 m=3 model=sg13_lv_pmos spiceprefix=X}
T {1:1 with MP1} 1480 -110 0 0 0.2 0.2 {}
C {lab_pin.sym} 1460 30 0 0 {name=l15 lab=G2}
C {lab_pin.sym} 1420 0 0 0 {name=l16 lab=PC}
C {lab_pin.sym} 1460 -30 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 1460 0 0 0 {name=l18 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=MP3 l=1u w=4u ng=1 m=5 model=sg13_lv_pmos spiceprefix=X}
T {5:3 with MP1, 10 uA into NB} 1840 -110 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 30 0 0 {name=l19 lab=NB}
C {lab_pin.sym} 1780 0 0 0 {name=l20 lab=PC}
C {lab_pin.sym} 1820 -30 0 0 {name=l21 lab=VDD}
C {lab_pin.sym} 1820 0 0 0 {name=l22 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 320 0 0 {name=MN1 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {NB diode of the distribution, 10 uA} 40 210 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 290 0 0 {name=l23 lab=NB}
C {lab_pin.sym} -20 320 0 0 {name=l24 lab=NB}
C {lab_pin.sym} 20 350 0 0 {name=l25 lab=VSS}
C {lab_pin.sym} 20 320 0 0 {name=l26 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 320 0 0 {name=MN12 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {1:1 copy of MN1} 400 210 0 0 0.2 0.2 {}
C {lab_pin.sym} 380 290 0 0 {name=l27 lab=PB}
C {lab_pin.sym} 340 320 0 0 {name=l28 lab=NB}
C {lab_pin.sym} 380 350 0 0 {name=l29 lab=PF}
C {lab_pin.sym} 380 320 0 0 {name=l30 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 320 0 0 {name=MP9 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {PB diode of the distribution, 10 uA} 760 210 0 0 0.2 0.2 {}
C {lab_pin.sym} 740 350 0 0 {name=l31 lab=PB}
C {lab_pin.sym} 700 320 0 0 {name=l32 lab=PB}
C {lab_pin.sym} 740 290 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} 740 320 0 0 {name=l34 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 320 0 0 {name=MP8 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {10 uA} 1120 210 0 0 0.2 0.2 {}
C {lab_pin.sym} 1100 350 0 0 {name=l35 lab=VG}
C {lab_pin.sym} 1060 320 0 0 {name=l36 lab=PB}
C {lab_pin.sym} 1100 290 0 0 {name=l37 lab=VDD}
C {lab_pin.sym} 1100 320 0 0 {name=l38 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 320 0 0 {name=MN8 l=0.5u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {level shift, matched to MN9} 1480 210 0 0 0.2 0.2 {}
C {lab_pin.sym} 1460 290 0 0 {name=l39 lab=VG}
C {lab_pin.sym} 1420 320 0 0 {name=l40 lab=VG}
C {lab_pin.sym} 1460 350 0 0 {name=l41 lab=VV}
C {lab_pin.sym} 1460 320 0 0 {name=l42 lab=VSS}
C {sg13g2_pr/rppd.sym} 1800 320 0 0 {name=RV w=0.5e-6 l=58u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {30 kOhm, VCMI near 0.30 V, tracks RS} 1840 210 0 0 0.2 0.2 {}
C {lab_pin.sym} 1800 290 0 0 {name=l43 lab=VV}
C {lab_pin.sym} 1800 350 0 0 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 640 0 0 {name=MN9 l=0.5u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {follower in weak inversion, so a small droop draws the reset charge fast} 40 530 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 610 0 0 {name=l45 lab=VD9}
C {lab_pin.sym} -20 640 0 0 {name=l46 lab=VG}
C {lab_pin.sym} 20 670 0 0 {name=l47 lab=VCMI}
C {lab_pin.sym} 20 640 0 0 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 640 0 0 {name=MN10 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {10 uA sink} 400 530 0 0 0.2 0.2 {}
C {lab_pin.sym} 380 610 0 0 {name=l49 lab=VCMI}
C {lab_pin.sym} 340 640 0 0 {name=l50 lab=NB}
C {lab_pin.sym} 380 670 0 0 {name=l51 lab=VSS}
C {lab_pin.sym} 380 640 0 0 {name=l52 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 720 640 0 0 {name=CRES model=cap_cmim w=5.16e-6 l=5.16e-6 m=25 spiceprefix=X}
T {1 pF reservoir against the per-cycle reset} 760 530 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 610 0 0 {name=l53 lab=VCMI}
C {lab_pin.sym} 720 670 0 0 {name=l54 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 640 0 0 {name=MPR l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {senses the core current} 1120 530 0 0 0.2 0.2 {}
C {lab_pin.sym} 1100 670 0 0 {name=l55 lab=RUN}
C {lab_pin.sym} 1060 640 0 0 {name=l56 lab=PC}
C {lab_pin.sym} 1100 610 0 0 {name=l57 lab=VDD}
C {lab_pin.sym} 1100 640 0 0 {name=l58 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 640 0 0 {name=MNR l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {weak keeper, outrun by MPR once the core runs} 1480 530 0 0 0.2 0.2 {}
C {lab_pin.sym} 1460 610 0 0 {name=l59 lab=RUN}
C {lab_pin.sym} 1420 640 0 0 {name=l60 lab=SU}
C {lab_pin.sym} 1460 670 0 0 {name=l61 lab=VSS}
C {lab_pin.sym} 1460 640 0 0 {name=l62 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 640 0 0 {name=MPI l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {fed from PDB, so SU stays low under PD} 1840 530 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 670 0 0 {name=l63 lab=SU}
C {lab_pin.sym} 1780 640 0 0 {name=l64 lab=RUN}
C {lab_pin.sym} 1820 610 0 0 {name=l65 lab=PDB}
C {lab_pin.sym} 1820 640 0 0 {name=l66 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 960 0 0 {name=MNI l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum inverter} 40 850 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 930 0 0 {name=l67 lab=SU}
C {lab_pin.sym} -20 960 0 0 {name=l68 lab=RUN}
C {lab_pin.sym} 20 990 0 0 {name=l69 lab=VSS}
C {lab_pin.sym} 20 960 0 0 {name=l70 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 960 0 0 {name=MN4 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {pulls PC down while SU is high} 400 850 0 0 0.2 0.2 {}
C {lab_pin.sym} 380 930 0 0 {name=l71 lab=PC}
C {lab_pin.sym} 340 960 0 0 {name=l72 lab=SU}
C {lab_pin.sym} 380 990 0 0 {name=l73 lab=VSS}
C {lab_pin.sym} 380 960 0 0 {name=l74 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 960 0 0 {name=MP7 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {long channel, as its off-current is the leakage under PD} 760 850 0 0 0.2 0.2 {}
C {lab_pin.sym} 740 990 0 0 {name=l75 lab=PDB}
C {lab_pin.sym} 700 960 0 0 {name=l76 lab=PD}
C {lab_pin.sym} 740 930 0 0 {name=l77 lab=VDD}
C {lab_pin.sym} 740 960 0 0 {name=l78 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 960 0 0 {name=MN7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {PD inverter} 1120 850 0 0 0.2 0.2 {}
C {lab_pin.sym} 1100 930 0 0 {name=l79 lab=PDB}
C {lab_pin.sym} 1060 960 0 0 {name=l80 lab=PD}
C {lab_pin.sym} 1100 990 0 0 {name=l81 lab=VSS}
C {lab_pin.sym} 1100 960 0 0 {name=l82 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 960 0 0 {name=MN6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {NB to VSS under PD} 1480 850 0 0 0.2 0.2 {}
C {lab_pin.sym} 1460 930 0 0 {name=l83 lab=NB}
C {lab_pin.sym} 1420 960 0 0 {name=l84 lab=PD}
C {lab_pin.sym} 1460 990 0 0 {name=l85 lab=VSS}
C {lab_pin.sym} 1460 960 0 0 {name=l86 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 960 0 0 {name=MP6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {PB to VDD under PD} 1840 850 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 990 0 0 {name=l87 lab=PB}
C {lab_pin.sym} 1780 960 0 0 {name=l88 lab=PDB}
C {lab_pin.sym} 1820 930 0 0 {name=l89 lab=VDD}
C {lab_pin.sym} 1820 960 0 0 {name=l90 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1280 0 0 {name=MFR l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {short footer, so X floats up and cuts MF off under PD} 40 1170 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1250 0 0 {name=l91 lab=RF}
C {lab_pin.sym} -20 1280 0 0 {name=l92 lab=PDB}
C {lab_pin.sym} 20 1310 0 0 {name=l93 lab=VSS}
C {lab_pin.sym} 20 1280 0 0 {name=l94 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 1280 0 0 {name=MFP l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {short footer under MN12} 400 1170 0 0 0.2 0.2 {}
C {lab_pin.sym} 380 1250 0 0 {name=l95 lab=PF}
C {lab_pin.sym} 340 1280 0 0 {name=l96 lab=PDB}
C {lab_pin.sym} 380 1310 0 0 {name=l97 lab=VSS}
C {lab_pin.sym} 380 1280 0 0 {name=l98 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 1280 0 0 {name=MP10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {core mirror off under PD, so no leakage is copied} 760 1170 0 0 0.2 0.2 {}
C {lab_pin.sym} 740 1310 0 0 {name=l99 lab=PC}
C {lab_pin.sym} 700 1280 0 0 {name=l100 lab=PDB}
C {lab_pin.sym} 740 1250 0 0 {name=l101 lab=VDD}
C {lab_pin.sym} 740 1280 0 0 {name=l102 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 1280 0 0 {name=MPH l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {short header, so the wide follower leaks nothing under PD} 1120 1170 0 0 0.2 0.2 {}
C {lab_pin.sym} 1100 1310 0 0 {name=l103 lab=VD9}
C {lab_pin.sym} 1060 1280 0 0 {name=l104 lab=PD}
C {lab_pin.sym} 1100 1250 0 0 {name=l105 lab=VDD}
C {lab_pin.sym} 1100 1280 0 0 {name=l106 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 1280 0 0 {name=MNV l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {VCMI to VSS under PD, so wake charges it upward} 1480 1170 0 0 0.2 0.2 {}
C {lab_pin.sym} 1460 1250 0 0 {name=l107 lab=VCMI}
C {lab_pin.sym} 1420 1280 0 0 {name=l108 lab=PD}
C {lab_pin.sym} 1460 1310 0 0 {name=l109 lab=VSS}
C {lab_pin.sym} 1460 1280 0 0 {name=l110 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1280 0 0 {name=MNRP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {latch reset under PD} 1840 1170 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 1250 0 0 {name=l111 lab=RUN}
C {lab_pin.sym} 1780 1280 0 0 {name=l112 lab=PD}
C {lab_pin.sym} 1820 1310 0 0 {name=l113 lab=VSS}
C {lab_pin.sym} 1820 1280 0 0 {name=l114 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1600 0 0 {name=MN5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {SU held at VSS under PD} 40 1490 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1570 0 0 {name=l115 lab=SU}
C {lab_pin.sym} -20 1600 0 0 {name=l116 lab=PD}
C {lab_pin.sym} 20 1630 0 0 {name=l117 lab=VSS}
C {lab_pin.sym} 20 1600 0 0 {name=l118 lab=VSS}
C {ipin.sym} -600 0 0 0 {name=p1 lab=PD}
C {opin.sym} -600 80 0 0 {name=p2 lab=NB}
C {opin.sym} -600 160 0 0 {name=p3 lab=PB}
C {opin.sym} -600 240 0 0 {name=p4 lab=VCMI}
C {iopin.sym} -600 320 0 0 {name=p5 lab=VDD}
C {iopin.sym} -600 400 0 0 {name=p6 lab=VSS}
