v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=RREF w=0.5e-6 l=153e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {R0 80 kOhm, I0 = (VREFP - VREFN)/R0, same width as RDEG} 40 -110 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=VREFP}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=A}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 0 0 0 {name=MREF l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {master of the I0 copies} 400 -110 0 0 0.2 0.2 {}
C {lab_pin.sym} 380 -30 0 0 {name=l3 lab=A}
C {lab_pin.sym} 340 0 0 0 {name=l4 lab=G}
C {lab_pin.sym} 380 30 0 0 {name=l5 lab=VSS}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 0 0 0 {name=MTAIL l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {2.5 uA from PB, loop only} 760 -110 0 0 0.2 0.2 {}
C {lab_pin.sym} 740 -30 0 0 {name=l7 lab=VDD}
C {lab_pin.sym} 700 0 0 0 {name=l8 lab=PB}
C {lab_pin.sym} 740 30 0 0 {name=l9 lab=CS}
C {lab_pin.sym} 740 0 0 0 {name=l10 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 0 0 0 {name=MINA l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {holds A at VREFN} 1120 -110 0 0 0.2 0.2 {}
C {lab_pin.sym} 1100 -30 0 0 {name=l11 lab=CS}
C {lab_pin.sym} 1060 0 0 0 {name=l12 lab=A}
C {lab_pin.sym} 1100 30 0 0 {name=l13 lab=DA}
C {lab_pin.sym} 1100 0 0 0 {name=l14 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 0 0 0 {name=MINB l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as MINA} 1480 -110 0 0 0.2 0.2 {}
C {lab_pin.sym} 1460 -30 0 0 {name=l15 lab=CS}
C {lab_pin.sym} 1420 0 0 0 {name=l16 lab=VREFN}
C {lab_pin.sym} 1460 30 0 0 {name=l17 lab=G}
C {lab_pin.sym} 1460 0 0 0 {name=l18 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=MLDA l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {mirror load} 1840 -110 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 -30 0 0 {name=l19 lab=DA}
C {lab_pin.sym} 1780 0 0 0 {name=l20 lab=DA}
C {lab_pin.sym} 1820 30 0 0 {name=l21 lab=VSS}
C {lab_pin.sym} 1820 0 0 0 {name=l22 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 320 0 0 {name=MLDB l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as MLDA} 40 210 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 290 0 0 {name=l23 lab=G}
C {lab_pin.sym} -20 320 0 0 {name=l24 lab=DA}
C {lab_pin.sym} 20 350 0 0 {name=l25 lab=VSS}
C {lab_pin.sym} 20 320 0 0 {name=l26 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 320 0 0 {name=MCC l=10u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {gate cap, dominant pole of the loop} 400 210 0 0 0.2 0.2 {}
C {lab_pin.sym} 380 290 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 340 320 0 0 {name=l28 lab=G}
C {lab_pin.sym} 380 350 0 0 {name=l29 lab=VSS}
C {lab_pin.sym} 380 320 0 0 {name=l30 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 320 0 0 {name=MPD l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {PD stops every I0 copy} 760 210 0 0 0.2 0.2 {}
C {lab_pin.sym} 740 290 0 0 {name=l31 lab=G}
C {lab_pin.sym} 700 320 0 0 {name=l32 lab=PD}
C {lab_pin.sym} 740 350 0 0 {name=l33 lab=VSS}
C {lab_pin.sym} 740 320 0 0 {name=l34 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 320 0 0 {name=MCP l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {I0 into the PMOS master} 1120 210 0 0 0.2 0.2 {}
C {lab_pin.sym} 1100 290 0 0 {name=l35 lab=PR}
C {lab_pin.sym} 1060 320 0 0 {name=l36 lab=G}
C {lab_pin.sym} 1100 350 0 0 {name=l37 lab=VSS}
C {lab_pin.sym} 1100 320 0 0 {name=l38 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 320 0 0 {name=MPR l=2u w=0.5u ng=1 m=5 model=sg13_lv_pmos spiceprefix=X}
T {five units carry I0} 1480 210 0 0 0.2 0.2 {}
C {lab_pin.sym} 1460 290 0 0 {name=l39 lab=VDD}
C {lab_pin.sym} 1420 320 0 0 {name=l40 lab=PR}
C {lab_pin.sym} 1460 350 0 0 {name=l41 lab=PR}
C {lab_pin.sym} 1460 320 0 0 {name=l42 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 320 0 0 {name=MB1 l=2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {one unit, 0.2 I0 through the follower} 1840 210 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 290 0 0 {name=l43 lab=VDD}
C {lab_pin.sym} 1780 320 0 0 {name=l44 lab=PR}
C {lab_pin.sym} 1820 350 0 0 {name=l45 lab=D1}
C {lab_pin.sym} 1820 320 0 0 {name=l46 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 640 0 0 {name=MB2 l=2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as MB1} 40 530 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 610 0 0 {name=l47 lab=VDD}
C {lab_pin.sym} -20 640 0 0 {name=l48 lab=PR}
C {lab_pin.sym} 20 670 0 0 {name=l49 lab=D2}
C {lab_pin.sym} 20 640 0 0 {name=l50 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 640 0 0 {name=M1P l=2u w=20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {follower at constant current, so S1 tracks VINP} 400 530 0 0 0.2 0.2 {}
C {lab_pin.sym} 380 610 0 0 {name=l51 lab=D1}
C {lab_pin.sym} 340 640 0 0 {name=l52 lab=VINP}
C {lab_pin.sym} 380 670 0 0 {name=l53 lab=S1}
C {lab_pin.sym} 380 640 0 0 {name=l54 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 640 0 0 {name=M1N l=2u w=20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as M1P} 760 530 0 0 0.2 0.2 {}
C {lab_pin.sym} 740 610 0 0 {name=l55 lab=D2}
C {lab_pin.sym} 700 640 0 0 {name=l56 lab=VINN}
C {lab_pin.sym} 740 670 0 0 {name=l57 lab=S2}
C {lab_pin.sym} 740 640 0 0 {name=l58 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 640 0 0 {name=MT1 l=2u w=1.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {0.7 I0; less 0.2 I0 leaves 0.5 I0 a side, past the soft end of the followers} 1120 530 0 0 0.2 0.2 {}
C {lab_pin.sym} 1100 610 0 0 {name=l59 lab=S1}
C {lab_pin.sym} 1060 640 0 0 {name=l60 lab=G}
C {lab_pin.sym} 1100 670 0 0 {name=l61 lab=VSS}
C {lab_pin.sym} 1100 640 0 0 {name=l62 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 640 0 0 {name=MT2 l=2u w=1.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as MT1} 1480 530 0 0 0.2 0.2 {}
C {lab_pin.sym} 1460 610 0 0 {name=l63 lab=S2}
C {lab_pin.sym} 1420 640 0 0 {name=l64 lab=G}
C {lab_pin.sym} 1460 670 0 0 {name=l65 lab=VSS}
C {lab_pin.sym} 1460 640 0 0 {name=l66 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 640 0 0 {name=M2P l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {feedback, 0.4 I0 plus the RDEG current} 1840 530 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 610 0 0 {name=l67 lab=VDD}
C {lab_pin.sym} 1780 640 0 0 {name=l68 lab=D1}
C {lab_pin.sym} 1820 670 0 0 {name=l69 lab=S1}
C {lab_pin.sym} 1820 640 0 0 {name=l70 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 960 0 0 {name=M2N l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as M2P} 40 850 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 930 0 0 {name=l71 lab=VDD}
C {lab_pin.sym} -20 960 0 0 {name=l72 lab=D2}
C {lab_pin.sym} 20 990 0 0 {name=l73 lab=S2}
C {lab_pin.sym} 20 960 0 0 {name=l74 lab=VDD}
C {sg13g2_pr/rppd.sym} 360 960 0 0 {name=RDEG w=0.5e-6 l=36e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {R 19 kOhm, Kv/f0 = 2 R0/(0.4 V n R), n of the followers near 1.3} 400 850 0 0 0.2 0.2 {}
C {lab_pin.sym} 360 930 0 0 {name=l75 lab=S1}
C {lab_pin.sym} 360 990 0 0 {name=l76 lab=S2}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 960 0 0 {name=M3P l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {copy of M2P, iP into the ring master} 760 850 0 0 0.2 0.2 {}
C {lab_pin.sym} 740 930 0 0 {name=l77 lab=VDD}
C {lab_pin.sym} 700 960 0 0 {name=l78 lab=D1}
C {lab_pin.sym} 740 990 0 0 {name=l79 lab=NBR}
C {lab_pin.sym} 740 960 0 0 {name=l80 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 960 0 0 {name=M3N l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {copy of M2N, iN} 1120 850 0 0 0.2 0.2 {}
C {lab_pin.sym} 1100 930 0 0 {name=l81 lab=VDD}
C {lab_pin.sym} 1060 960 0 0 {name=l82 lab=D2}
C {lab_pin.sym} 1100 990 0 0 {name=l83 lab=DN}
C {lab_pin.sym} 1100 960 0 0 {name=l84 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 960 0 0 {name=MDN l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {turns iN around} 1480 850 0 0 0.2 0.2 {}
C {lab_pin.sym} 1460 930 0 0 {name=l85 lab=DN}
C {lab_pin.sym} 1420 960 0 0 {name=l86 lab=DN}
C {lab_pin.sym} 1460 990 0 0 {name=l87 lab=VSS}
C {lab_pin.sym} 1460 960 0 0 {name=l88 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 960 0 0 {name=MNN l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {takes iN out of the ring master} 1840 850 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 930 0 0 {name=l89 lab=NBR}
C {lab_pin.sym} 1780 960 0 0 {name=l90 lab=DN}
C {lab_pin.sym} 1820 990 0 0 {name=l91 lab=VSS}
C {lab_pin.sym} 1820 960 0 0 {name=l92 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1280 0 0 {name=MPI l=2u w=0.5u ng=1 m=5 model=sg13_lv_pmos spiceprefix=X}
T {I0 into the ring master} 40 1170 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1250 0 0 {name=l93 lab=VDD}
C {lab_pin.sym} -20 1280 0 0 {name=l94 lab=PR}
C {lab_pin.sym} 20 1310 0 0 {name=l95 lab=NBR}
C {lab_pin.sym} 20 1280 0 0 {name=l96 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 1280 0 0 {name=MNB l=1u w=1u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
T {ring master, I0 + iP - iN; unit width of its copies, whose ratios hold in weak inversion only so} 400 1170 0 0 0.2 0.2 {}
C {lab_pin.sym} 380 1250 0 0 {name=l97 lab=NBR}
C {lab_pin.sym} 340 1280 0 0 {name=l98 lab=NBR}
C {lab_pin.sym} 380 1310 0 0 {name=l99 lab=VSS}
C {lab_pin.sym} 380 1280 0 0 {name=l100 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1280 0 0 {name=MPC l=1u w=1u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
T {ring current into the PMOS master} 760 1170 0 0 0.2 0.2 {}
C {lab_pin.sym} 740 1250 0 0 {name=l101 lab=PBR}
C {lab_pin.sym} 700 1280 0 0 {name=l102 lab=NBR}
C {lab_pin.sym} 740 1310 0 0 {name=l103 lab=VSS}
C {lab_pin.sym} 740 1280 0 0 {name=l104 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 1280 0 0 {name=MD l=1u w=1u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X}
T {PMOS master of the ring} 1120 1170 0 0 0.2 0.2 {}
C {lab_pin.sym} 1100 1250 0 0 {name=l105 lab=VDD}
C {lab_pin.sym} 1060 1280 0 0 {name=l106 lab=PBR}
C {lab_pin.sym} 1100 1310 0 0 {name=l107 lab=PBR}
C {lab_pin.sym} 1100 1280 0 0 {name=l108 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 1280 0 0 {name=MRH l=0.18u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {replica of the high clamps at their current} 1480 1170 0 0 0.2 0.2 {}
C {lab_pin.sym} 1460 1250 0 0 {name=l109 lab=VREFP}
C {lab_pin.sym} 1420 1280 0 0 {name=l110 lab=VHG}
C {lab_pin.sym} 1460 1310 0 0 {name=l111 lab=VHG}
C {lab_pin.sym} 1460 1280 0 0 {name=l112 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1280 0 0 {name=MRHS l=1u w=1u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
T {a quarter of the ring current, as a stage load} 1840 1170 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 1250 0 0 {name=l113 lab=VHG}
C {lab_pin.sym} 1780 1280 0 0 {name=l114 lab=NBR}
C {lab_pin.sym} 1820 1310 0 0 {name=l115 lab=VSS}
C {lab_pin.sym} 1820 1280 0 0 {name=l116 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1600 0 0 {name=MRL l=0.18u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {replica of the low clamps at their current} 40 1490 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1570 0 0 {name=l117 lab=VLG}
C {lab_pin.sym} -20 1600 0 0 {name=l118 lab=VLG}
C {lab_pin.sym} 20 1630 0 0 {name=l119 lab=VREFN}
C {lab_pin.sym} 20 1600 0 0 {name=l120 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 1600 0 0 {name=MRLS l=1u w=1u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
T {as MRHS} 400 1490 0 0 0.2 0.2 {}
C {lab_pin.sym} 380 1570 0 0 {name=l121 lab=VDD}
C {lab_pin.sym} 340 1600 0 0 {name=l122 lab=PBR}
C {lab_pin.sym} 380 1630 0 0 {name=l123 lab=VLG}
C {lab_pin.sym} 380 1600 0 0 {name=l124 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 1600 0 0 {name=MI1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {PD inverter} 760 1490 0 0 0.2 0.2 {}
C {lab_pin.sym} 740 1570 0 0 {name=l125 lab=VDD}
C {lab_pin.sym} 700 1600 0 0 {name=l126 lab=PD}
C {lab_pin.sym} 740 1630 0 0 {name=l127 lab=PDB}
C {lab_pin.sym} 740 1600 0 0 {name=l128 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 1600 0 0 {name=MI2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {PD inverter} 1120 1490 0 0 0.2 0.2 {}
C {lab_pin.sym} 1100 1570 0 0 {name=l129 lab=PDB}
C {lab_pin.sym} 1060 1600 0 0 {name=l130 lab=PD}
C {lab_pin.sym} 1100 1630 0 0 {name=l131 lab=VSS}
C {lab_pin.sym} 1100 1600 0 0 {name=l132 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 1600 0 0 {name=MO1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {feedback devices off under PD} 1480 1490 0 0 0.2 0.2 {}
C {lab_pin.sym} 1460 1570 0 0 {name=l133 lab=VDD}
C {lab_pin.sym} 1420 1600 0 0 {name=l134 lab=PDB}
C {lab_pin.sym} 1460 1630 0 0 {name=l135 lab=D1}
C {lab_pin.sym} 1460 1600 0 0 {name=l136 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1600 0 0 {name=MO2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as MO1} 1840 1490 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 1570 0 0 {name=l137 lab=VDD}
C {lab_pin.sym} 1780 1600 0 0 {name=l138 lab=PDB}
C {lab_pin.sym} 1820 1630 0 0 {name=l139 lab=D2}
C {lab_pin.sym} 1820 1600 0 0 {name=l140 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1920 0 0 {name=MO3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {ring PMOS off under PD} 40 1810 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1890 0 0 {name=l141 lab=VDD}
C {lab_pin.sym} -20 1920 0 0 {name=l142 lab=PDB}
C {lab_pin.sym} 20 1950 0 0 {name=l143 lab=PBR}
C {lab_pin.sym} 20 1920 0 0 {name=l144 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 1920 0 0 {name=MO4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {ring NMOS off under PD} 400 1810 0 0 0.2 0.2 {}
C {lab_pin.sym} 380 1890 0 0 {name=l145 lab=NBR}
C {lab_pin.sym} 340 1920 0 0 {name=l146 lab=PD}
C {lab_pin.sym} 380 1950 0 0 {name=l147 lab=VSS}
C {lab_pin.sym} 380 1920 0 0 {name=l148 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1920 0 0 {name=MO5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {low clamps off under PD} 760 1810 0 0 0.2 0.2 {}
C {lab_pin.sym} 740 1890 0 0 {name=l149 lab=VLG}
C {lab_pin.sym} 700 1920 0 0 {name=l150 lab=PD}
C {lab_pin.sym} 740 1950 0 0 {name=l151 lab=VSS}
C {lab_pin.sym} 740 1920 0 0 {name=l152 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 1920 0 0 {name=MKICK l=6u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {takes 2 % of the ring current from one ring node; the balanced state of the ring is then no rest point} 1120 1810 0 0 0.2 0.2 {}
C {lab_pin.sym} 1100 1890 0 0 {name=l153 lab=KICK}
C {lab_pin.sym} 1060 1920 0 0 {name=l154 lab=NBR}
C {lab_pin.sym} 1100 1950 0 0 {name=l155 lab=VSS}
C {lab_pin.sym} 1100 1920 0 0 {name=l156 lab=VSS}
C {ipin.sym} -600 0 0 0 {name=p1 lab=VINP}
C {ipin.sym} -600 80 0 0 {name=p2 lab=VINN}
C {ipin.sym} -600 160 0 0 {name=p3 lab=VREFP}
C {ipin.sym} -600 240 0 0 {name=p4 lab=VREFN}
C {ipin.sym} -600 320 0 0 {name=p5 lab=PB}
C {ipin.sym} -600 400 0 0 {name=p6 lab=PD}
C {opin.sym} -600 480 0 0 {name=p7 lab=PBR}
C {opin.sym} -600 560 0 0 {name=p8 lab=NBR}
C {opin.sym} -600 640 0 0 {name=p9 lab=VHG}
C {opin.sym} -600 720 0 0 {name=p10 lab=VLG}
C {iopin.sym} -600 800 0 0 {name=p11 lab=KICK}
C {iopin.sym} -600 880 0 0 {name=p12 lab=VDD}
C {iopin.sym} -600 960 0 0 {name=p13 lab=VSS}
