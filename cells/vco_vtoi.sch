v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {R0 80 kOhm, I0 = (VREFP - VREFN)/R0, same width as RDEG; drawn as eight segments interdigitated with RDEG, each shorter by one head (0.27 um), so the sum equals one 153 um body} 2400 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2400 0 0 0 {name=RREF1 w=0.5e-6 l=18.885e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 -30 0 0 {name=lrref1a lab=VREFP}
C {lab_pin.sym} 2400 30 0 0 {name=lrref1b lab=RA1}
C {sg13g2_pr/rppd.sym} 2520 0 0 0 {name=RREF2 w=0.5e-6 l=18.885e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2520 -30 0 0 {name=lrref2a lab=RA1}
C {lab_pin.sym} 2520 30 0 0 {name=lrref2b lab=RA2}
C {sg13g2_pr/rppd.sym} 2640 0 0 0 {name=RREF3 w=0.5e-6 l=18.885e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2640 -30 0 0 {name=lrref3a lab=RA2}
C {lab_pin.sym} 2640 30 0 0 {name=lrref3b lab=RA3}
C {sg13g2_pr/rppd.sym} 2760 0 0 0 {name=RREF4 w=0.5e-6 l=18.885e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2760 -30 0 0 {name=lrref4a lab=RA3}
C {lab_pin.sym} 2760 30 0 0 {name=lrref4b lab=RA4}
C {sg13g2_pr/rppd.sym} 2880 0 0 0 {name=RREF5 w=0.5e-6 l=18.885e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2880 -30 0 0 {name=lrref5a lab=RA4}
C {lab_pin.sym} 2880 30 0 0 {name=lrref5b lab=RA5}
C {sg13g2_pr/rppd.sym} 3000 0 0 0 {name=RREF6 w=0.5e-6 l=18.885e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3000 -30 0 0 {name=lrref6a lab=RA5}
C {lab_pin.sym} 3000 30 0 0 {name=lrref6b lab=RA6}
C {sg13g2_pr/rppd.sym} 3120 0 0 0 {name=RREF7 w=0.5e-6 l=18.885e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3120 -30 0 0 {name=lrref7a lab=RA6}
C {lab_pin.sym} 3120 30 0 0 {name=lrref7b lab=RA7}
C {sg13g2_pr/rppd.sym} 3240 0 0 0 {name=RREF8 w=0.5e-6 l=18.885e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3240 -30 0 0 {name=lrref8a lab=RA7}
C {lab_pin.sym} 3240 30 0 0 {name=lrref8b lab=A}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 0 0 0 {name=MREF l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {master of the I0 copies} 400 -110 0 0 0.2 0.2 {}
C {lab_pin.sym} 380 -30 0 0 {name=l3 lab=A}
C {lab_pin.sym} 340 0 0 0 {name=l4 lab=G}
C {lab_pin.sym} 380 30 0 0 {name=l5 lab=SK}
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
C {lab_pin.sym} 1820 30 0 0 {name=l21 lab=SK}
C {lab_pin.sym} 1820 0 0 0 {name=l22 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 320 0 0 {name=MLDB l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as MLDA} 40 210 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 290 0 0 {name=l23 lab=G}
C {lab_pin.sym} -20 320 0 0 {name=l24 lab=DA}
C {lab_pin.sym} 20 350 0 0 {name=l25 lab=SK}
C {lab_pin.sym} 20 320 0 0 {name=l26 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 320 0 0 {name=MCC l=10u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {gate cap, dominant pole of the loop} 400 210 0 0 0.2 0.2 {}
C {lab_pin.sym} 380 290 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 340 320 0 0 {name=l28 lab=G}
C {lab_pin.sym} 380 350 0 0 {name=l29 lab=VSS}
C {lab_pin.sym} 380 320 0 0 {name=l30 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 320 0 0 {name=MPD l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {PD stops every I0 copy; to SK, so no copy conducts backwards from the floating SK} 760 210 0 0 0.2 0.2 {}
C {lab_pin.sym} 740 290 0 0 {name=l31 lab=G}
C {lab_pin.sym} 700 320 0 0 {name=l32 lab=PD}
C {lab_pin.sym} 740 350 0 0 {name=l33 lab=SK}
C {lab_pin.sym} 740 320 0 0 {name=l34 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 320 0 0 {name=MCP l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {I0 into the PMOS master} 1120 210 0 0 0.2 0.2 {}
C {lab_pin.sym} 1100 290 0 0 {name=l35 lab=PR}
C {lab_pin.sym} 1060 320 0 0 {name=l36 lab=G}
C {lab_pin.sym} 1100 350 0 0 {name=l37 lab=SK}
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
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 640 0 0 {name=MT1 l=2u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {0.75 I0; less 0.2 I0 leaves 0.55 I0 a side, past the soft end of the followers} 1120 530 0 0 0.2 0.2 {}
C {lab_pin.sym} 1100 610 0 0 {name=l59 lab=S1}
C {lab_pin.sym} 1060 640 0 0 {name=l60 lab=G}
C {lab_pin.sym} 1100 670 0 0 {name=l61 lab=SK}
C {lab_pin.sym} 1100 640 0 0 {name=l62 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 640 0 0 {name=MT2 l=2u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as MT1} 1480 530 0 0 0.2 0.2 {}
C {lab_pin.sym} 1460 610 0 0 {name=l63 lab=S2}
C {lab_pin.sym} 1420 640 0 0 {name=l64 lab=G}
C {lab_pin.sym} 1460 670 0 0 {name=l65 lab=SK}
C {lab_pin.sym} 1460 640 0 0 {name=l66 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 640 0 0 {name=M2P l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {feedback, 0.4 I0 plus the RDEG current} 1840 530 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 610 0 0 {name=l67 lab=VDD}
C {lab_pin.sym} 1780 640 0 0 {name=l68 lab=D1}
C {lab_pin.sym} 1820 670 0 0 {name=l69 lab=S1}
C {lab_pin.sym} 1820 640 0 0 {name=l70 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 960 0 0 {name=M2N l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as M2P} 40 850 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 930 0 0 {name=l71 lab=VDD}
C {lab_pin.sym} -20 960 0 0 {name=l72 lab=D2}
C {lab_pin.sym} 20 990 0 0 {name=l73 lab=S2}
C {lab_pin.sym} 20 960 0 0 {name=l74 lab=VDD}
T {R 21 kOhm, Kv/f0 = 2 R0/(0.4 V n R), n of the followers near 1.3; two segments, the sum equals one 40 um body} 2400 850 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2400 960 0 0 {name=RDEG1 w=0.5e-6 l=19.865e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 930 0 0 {name=lrdeg1a lab=S1}
C {lab_pin.sym} 2400 990 0 0 {name=lrdeg1b lab=RD1}
C {sg13g2_pr/rppd.sym} 2520 960 0 0 {name=RDEG2 w=0.5e-6 l=19.865e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2520 930 0 0 {name=lrdeg2a lab=RD1}
C {lab_pin.sym} 2520 990 0 0 {name=lrdeg2b lab=S2}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 960 0 0 {name=M3P l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {copy of M2P, iP into the ring master} 760 850 0 0 0.2 0.2 {}
C {lab_pin.sym} 740 930 0 0 {name=l77 lab=VDD}
C {lab_pin.sym} 700 960 0 0 {name=l78 lab=D1}
C {lab_pin.sym} 740 990 0 0 {name=l79 lab=NBR}
C {lab_pin.sym} 740 960 0 0 {name=l80 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 960 0 0 {name=M3N l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {copy of M2N, iN} 1120 850 0 0 0.2 0.2 {}
C {lab_pin.sym} 1100 930 0 0 {name=l81 lab=VDD}
C {lab_pin.sym} 1060 960 0 0 {name=l82 lab=D2}
C {lab_pin.sym} 1100 990 0 0 {name=l83 lab=DN}
C {lab_pin.sym} 1100 960 0 0 {name=l84 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 960 0 0 {name=MDN l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {turns iN around} 1480 850 0 0 0.2 0.2 {}
C {lab_pin.sym} 1460 930 0 0 {name=l85 lab=DN}
C {lab_pin.sym} 1420 960 0 0 {name=l86 lab=DN}
C {lab_pin.sym} 1460 990 0 0 {name=l87 lab=SK}
C {lab_pin.sym} 1460 960 0 0 {name=l88 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 960 0 0 {name=MNN l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {takes iN out of the ring master} 1840 850 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 930 0 0 {name=l89 lab=NBR}
C {lab_pin.sym} 1780 960 0 0 {name=l90 lab=DN}
C {lab_pin.sym} 1820 990 0 0 {name=l91 lab=SK}
C {lab_pin.sym} 1820 960 0 0 {name=l92 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1280 0 0 {name=MPI l=2u w=0.5u ng=1 m=5 model=sg13_lv_pmos spiceprefix=X}
T {I0 into the ring master} 40 1170 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1250 0 0 {name=l93 lab=VDD}
C {lab_pin.sym} -20 1280 0 0 {name=l94 lab=PR}
C {lab_pin.sym} 20 1310 0 0 {name=l95 lab=PIC}
C {lab_pin.sym} 20 1280 0 0 {name=l96 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 1280 0 0 {name=MPIC l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {cascode, so MPI sees about the drain voltage of MPR at every corner} 400 1170 0 0 0.2 0.2 {}
C {lab_pin.sym} 380 1250 0 0 {name=l97 lab=PIC}
C {lab_pin.sym} 340 1280 0 0 {name=l98 lab=VSS}
C {lab_pin.sym} 380 1310 0 0 {name=l99 lab=NBR}
C {lab_pin.sym} 380 1280 0 0 {name=l100 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1280 0 0 {name=MNB l=1.5u w=0.5u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
T {ring master, I0 + iP - iN, in the unit of its copies} 760 1170 0 0 0.2 0.2 {}
C {lab_pin.sym} 740 1250 0 0 {name=l101 lab=NBR}
C {lab_pin.sym} 700 1280 0 0 {name=l102 lab=NBR}
C {lab_pin.sym} 740 1310 0 0 {name=l103 lab=SK}
C {lab_pin.sym} 740 1280 0 0 {name=l104 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 1280 0 0 {name=MPC l=1.5u w=0.5u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
T {ring current into the PMOS master} 1120 1170 0 0 0.2 0.2 {}
C {lab_pin.sym} 1100 1250 0 0 {name=l105 lab=PBR}
C {lab_pin.sym} 1060 1280 0 0 {name=l106 lab=NBR}
C {lab_pin.sym} 1100 1310 0 0 {name=l107 lab=SK}
C {lab_pin.sym} 1100 1280 0 0 {name=l108 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 1280 0 0 {name=MD l=1u w=1u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X}
T {PMOS master of the ring} 1480 1170 0 0 0.2 0.2 {}
C {lab_pin.sym} 1460 1250 0 0 {name=l109 lab=VDD}
C {lab_pin.sym} 1420 1280 0 0 {name=l110 lab=PBR}
C {lab_pin.sym} 1460 1310 0 0 {name=l111 lab=PBR}
C {lab_pin.sym} 1460 1280 0 0 {name=l112 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1280 0 0 {name=MRH l=0.18u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {replica of the high clamps at their current} 1840 1170 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 1250 0 0 {name=l113 lab=VREFP}
C {lab_pin.sym} 1780 1280 0 0 {name=l114 lab=VHG}
C {lab_pin.sym} 1820 1310 0 0 {name=l115 lab=VHG}
C {lab_pin.sym} 1820 1280 0 0 {name=l116 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1600 0 0 {name=MRHS l=1.5u w=0.5u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
T {a quarter of the ring current, as a stage load} 40 1490 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1570 0 0 {name=l117 lab=VHG}
C {lab_pin.sym} -20 1600 0 0 {name=l118 lab=NBR}
C {lab_pin.sym} 20 1630 0 0 {name=l119 lab=SK}
C {lab_pin.sym} 20 1600 0 0 {name=l120 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 1600 0 0 {name=MRL l=0.18u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {replica of the low clamps, drain at VDD as theirs} 400 1490 0 0 0.2 0.2 {}
C {lab_pin.sym} 380 1570 0 0 {name=l121 lab=VDD}
C {lab_pin.sym} 340 1600 0 0 {name=l122 lab=VLG}
C {lab_pin.sym} 380 1630 0 0 {name=l123 lab=SR}
C {lab_pin.sym} 380 1600 0 0 {name=l124 lab=VSS}
T {19 kOhm; raises the low clamps with the ring current, against the bow of the ring; two segments, the sum equals one 36 um body} 2400 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2400 1600 0 0 {name=RS1 w=0.5e-6 l=17.865e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 1570 0 0 {name=lrs1a lab=SR}
C {lab_pin.sym} 2400 1630 0 0 {name=lrs1b lab=RS1}
C {sg13g2_pr/rppd.sym} 2520 1600 0 0 {name=RS2 w=0.5e-6 l=17.865e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2520 1570 0 0 {name=lrs2a lab=RS1}
C {lab_pin.sym} 2520 1630 0 0 {name=lrs2b lab=SL}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 1600 0 0 {name=MRLS l=1.5u w=0.5u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
T {as MRHS} 1120 1490 0 0 0.2 0.2 {}
C {lab_pin.sym} 1100 1570 0 0 {name=l127 lab=SL}
C {lab_pin.sym} 1060 1600 0 0 {name=l128 lab=NBR}
C {lab_pin.sym} 1100 1630 0 0 {name=l129 lab=SK}
C {lab_pin.sym} 1100 1600 0 0 {name=l130 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 1600 0 0 {name=MET l=1u w=1u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
T {amplifier tail, 5 uA from PB} 1480 1490 0 0 0.2 0.2 {}
C {lab_pin.sym} 1460 1570 0 0 {name=l131 lab=VDD}
C {lab_pin.sym} 1420 1600 0 0 {name=l132 lab=PB}
C {lab_pin.sym} 1460 1630 0 0 {name=l133 lab=CE}
C {lab_pin.sym} 1460 1600 0 0 {name=l134 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1600 0 0 {name=MEA l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {sets SL to the swing reference} 1840 1490 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 1570 0 0 {name=l135 lab=CE}
C {lab_pin.sym} 1780 1600 0 0 {name=l136 lab=VSW}
C {lab_pin.sym} 1820 1630 0 0 {name=l137 lab=EA}
C {lab_pin.sym} 1820 1600 0 0 {name=l138 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1920 0 0 {name=MEB l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as MEA} 40 1810 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1890 0 0 {name=l139 lab=CE}
C {lab_pin.sym} -20 1920 0 0 {name=l140 lab=SL}
C {lab_pin.sym} 20 1950 0 0 {name=l141 lab=VLG}
C {lab_pin.sym} 20 1920 0 0 {name=l142 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 1920 0 0 {name=MEL1 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {mirror load} 400 1810 0 0 0.2 0.2 {}
C {lab_pin.sym} 380 1890 0 0 {name=l143 lab=EA}
C {lab_pin.sym} 340 1920 0 0 {name=l144 lab=EA}
C {lab_pin.sym} 380 1950 0 0 {name=l145 lab=SK}
C {lab_pin.sym} 380 1920 0 0 {name=l146 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1920 0 0 {name=MEL2 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as MEL1} 760 1810 0 0 0.2 0.2 {}
C {lab_pin.sym} 740 1890 0 0 {name=l147 lab=VLG}
C {lab_pin.sym} 700 1920 0 0 {name=l148 lab=EA}
C {lab_pin.sym} 740 1950 0 0 {name=l149 lab=SK}
C {lab_pin.sym} 740 1920 0 0 {name=l150 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 1920 0 0 {name=MCL l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {gate cap, dominant pole of the VLG loop} 1120 1810 0 0 0.2 0.2 {}
C {lab_pin.sym} 1100 1890 0 0 {name=l151 lab=VSS}
C {lab_pin.sym} 1060 1920 0 0 {name=l152 lab=VLG}
C {lab_pin.sym} 1100 1950 0 0 {name=l153 lab=VSS}
C {lab_pin.sym} 1100 1920 0 0 {name=l154 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 1920 0 0 {name=MSN l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {I0 out of the swing reference} 1480 1810 0 0 0.2 0.2 {}
C {lab_pin.sym} 1460 1890 0 0 {name=l155 lab=VSC}
C {lab_pin.sym} 1420 1920 0 0 {name=l156 lab=G}
C {lab_pin.sym} 1460 1950 0 0 {name=l157 lab=SK}
C {lab_pin.sym} 1460 1920 0 0 {name=l158 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1800 1920 0 0 {name=CA model=cap_cmim w=16.5e-6 l=16.5e-6 m=1 spiceprefix=X}
T {switched at PHI1; swing = I0/(fs (CA + CB)), so f0 goes as (CA + CB)/CS; 16.5 um puts f0 near 5 MHz at tt with the drawn ring's wiring} 1840 1810 0 0 0.2 0.2 {}
C {lab_pin.sym} 1800 1890 0 0 {name=l159 lab=TA}
C {lab_pin.sym} 1800 1950 0 0 {name=l160 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 2240 0 0 {name=CB model=cap_cmim w=16.5e-6 l=16.5e-6 m=1 spiceprefix=X}
T {as CA, at PHI2} 40 2130 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 2210 0 0 {name=l161 lab=TB}
C {lab_pin.sym} 0 2270 0 0 {name=l162 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 2240 0 0 {name=MSA1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {CA to the reference in phase 1} 400 2130 0 0 0.2 0.2 {}
C {lab_pin.sym} 380 2210 0 0 {name=l163 lab=TA}
C {lab_pin.sym} 340 2240 0 0 {name=l164 lab=PHI1}
C {lab_pin.sym} 380 2270 0 0 {name=l165 lab=VSC}
C {lab_pin.sym} 380 2240 0 0 {name=l166 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 2240 0 0 {name=MSA2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {CA to VREFP otherwise; 0.4 V between the two ends keeps both off at the edge} 760 2130 0 0 0.2 0.2 {}
C {lab_pin.sym} 740 2210 0 0 {name=l167 lab=VREFP}
C {lab_pin.sym} 700 2240 0 0 {name=l168 lab=PHI1}
C {lab_pin.sym} 740 2270 0 0 {name=l169 lab=TA}
C {lab_pin.sym} 740 2240 0 0 {name=l170 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 2240 0 0 {name=MSB1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as MSA1, phase 2} 1120 2130 0 0 0.2 0.2 {}
C {lab_pin.sym} 1100 2210 0 0 {name=l171 lab=TB}
C {lab_pin.sym} 1060 2240 0 0 {name=l172 lab=PHI2}
C {lab_pin.sym} 1100 2270 0 0 {name=l173 lab=VSC}
C {lab_pin.sym} 1100 2240 0 0 {name=l174 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 2240 0 0 {name=MSB2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as MSA2} 1480 2130 0 0 0.2 0.2 {}
C {lab_pin.sym} 1460 2210 0 0 {name=l175 lab=VREFP}
C {lab_pin.sym} 1420 2240 0 0 {name=l176 lab=PHI2}
C {lab_pin.sym} 1460 2270 0 0 {name=l177 lab=TB}
C {lab_pin.sym} 1460 2240 0 0 {name=l178 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 1800 2240 0 0 {name=CF model=cap_cmim w=28.9e-6 l=28.9e-6 m=1 spiceprefix=X}
T {holds VSC between packets; twice CA + CB, for a 100 ns time constant} 1840 2130 0 0 0.2 0.2 {}
C {lab_pin.sym} 1800 2210 0 0 {name=l179 lab=VSC}
C {lab_pin.sym} 1800 2270 0 0 {name=l180 lab=VSS}
T {100 kOhm; with CF2 takes the packet ripple off the amplifier input; eight segments, the sum equals one 192 um body} 2400 2450 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2400 2560 0 0 {name=RF1 w=0.5e-6 l=23.76e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 2530 0 0 {name=lrf1a lab=VSC}
C {lab_pin.sym} 2400 2590 0 0 {name=lrf1b lab=RF1}
C {sg13g2_pr/rppd.sym} 2520 2560 0 0 {name=RF2 w=0.5e-6 l=23.76e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2520 2530 0 0 {name=lrf2a lab=RF1}
C {lab_pin.sym} 2520 2590 0 0 {name=lrf2b lab=RF2}
C {sg13g2_pr/rppd.sym} 2640 2560 0 0 {name=RF3 w=0.5e-6 l=23.76e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2640 2530 0 0 {name=lrf3a lab=RF2}
C {lab_pin.sym} 2640 2590 0 0 {name=lrf3b lab=RF3}
C {sg13g2_pr/rppd.sym} 2760 2560 0 0 {name=RF4 w=0.5e-6 l=23.76e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2760 2530 0 0 {name=lrf4a lab=RF3}
C {lab_pin.sym} 2760 2590 0 0 {name=lrf4b lab=RF4}
C {sg13g2_pr/rppd.sym} 2880 2560 0 0 {name=RF5 w=0.5e-6 l=23.76e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2880 2530 0 0 {name=lrf5a lab=RF4}
C {lab_pin.sym} 2880 2590 0 0 {name=lrf5b lab=RF5}
C {sg13g2_pr/rppd.sym} 3000 2560 0 0 {name=RF6 w=0.5e-6 l=23.76e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3000 2530 0 0 {name=lrf6a lab=RF5}
C {lab_pin.sym} 3000 2590 0 0 {name=lrf6b lab=RF6}
C {sg13g2_pr/rppd.sym} 3120 2560 0 0 {name=RF7 w=0.5e-6 l=23.76e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3120 2530 0 0 {name=lrf7a lab=RF6}
C {lab_pin.sym} 3120 2590 0 0 {name=lrf7b lab=RF7}
C {sg13g2_pr/rppd.sym} 3240 2560 0 0 {name=RF8 w=0.5e-6 l=23.76e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3240 2530 0 0 {name=lrf8a lab=RF7}
C {lab_pin.sym} 3240 2590 0 0 {name=lrf8b lab=VSW}
C {sg13g2_pr/cap_cmim.sym} 360 2560 0 0 {name=CF2 model=cap_cmim w=18.3e-6 l=18.3e-6 m=1 spiceprefix=X}
T {filter cap; a MOS gate would leak into VSW} 400 2450 0 0 0.2 0.2 {}
C {lab_pin.sym} 360 2530 0 0 {name=l183 lab=VSW}
C {lab_pin.sym} 360 2590 0 0 {name=l184 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 2560 0 0 {name=MPV l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {holds VSC at the nominal swing from the bias start until I0 runs, for a short wake} 760 2450 0 0 0.2 0.2 {}
C {lab_pin.sym} 740 2530 0 0 {name=l185 lab=VSC}
C {lab_pin.sym} 700 2560 0 0 {name=l186 lab=RDY}
C {lab_pin.sym} 740 2590 0 0 {name=l187 lab=PVS}
C {lab_pin.sym} 740 2560 0 0 {name=l188 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 2560 0 0 {name=MPVS l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {opens the hold under PD, where RDY floats up with SK and VSC must draw nothing from VREFN} 1120 2450 0 0 0.2 0.2 {}
C {lab_pin.sym} 1100 2530 0 0 {name=l189 lab=PVS}
C {lab_pin.sym} 1060 2560 0 0 {name=l190 lab=PDB}
C {lab_pin.sym} 1100 2590 0 0 {name=l191 lab=VREFN}
C {lab_pin.sym} 1100 2560 0 0 {name=l192 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 2560 0 0 {name=MRD l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {I0 against MRP, so RDY falls once I0 passes half its value} 1480 2450 0 0 0.2 0.2 {}
C {lab_pin.sym} 1460 2530 0 0 {name=l193 lab=RDY}
C {lab_pin.sym} 1420 2560 0 0 {name=l194 lab=G}
C {lab_pin.sym} 1460 2590 0 0 {name=l195 lab=SK}
C {lab_pin.sym} 1460 2560 0 0 {name=l196 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 2560 0 0 {name=MRP l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {2.5 uA from PB} 1840 2450 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 2530 0 0 {name=l197 lab=VDD}
C {lab_pin.sym} 1780 2560 0 0 {name=l198 lab=PB}
C {lab_pin.sym} 1820 2590 0 0 {name=l199 lab=RDY}
C {lab_pin.sym} 1820 2560 0 0 {name=l200 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2880 0 0 {name=MRU l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {RDY low under PD; PB raises it as the bias starts} 40 2770 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 2850 0 0 {name=l201 lab=RDY}
C {lab_pin.sym} -20 2880 0 0 {name=l202 lab=PD}
C {lab_pin.sym} 20 2910 0 0 {name=l203 lab=SK}
C {lab_pin.sym} 20 2880 0 0 {name=l204 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 2880 0 0 {name=MI1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {PD inverter} 400 2770 0 0 0.2 0.2 {}
C {lab_pin.sym} 380 2850 0 0 {name=l205 lab=VDD}
C {lab_pin.sym} 340 2880 0 0 {name=l206 lab=PD}
C {lab_pin.sym} 380 2910 0 0 {name=l207 lab=PDB}
C {lab_pin.sym} 380 2880 0 0 {name=l208 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 2880 0 0 {name=MI2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {PD inverter} 760 2770 0 0 0.2 0.2 {}
C {lab_pin.sym} 740 2850 0 0 {name=l209 lab=PDB}
C {lab_pin.sym} 700 2880 0 0 {name=l210 lab=PD}
C {lab_pin.sym} 740 2910 0 0 {name=l211 lab=VSS}
C {lab_pin.sym} 740 2880 0 0 {name=l212 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 2880 0 0 {name=MFT l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {footer of every NMOS current source, open under PD} 1120 2770 0 0 0.2 0.2 {}
C {lab_pin.sym} 1100 2850 0 0 {name=l213 lab=SK}
C {lab_pin.sym} 1060 2880 0 0 {name=l214 lab=PDB}
C {lab_pin.sym} 1100 2910 0 0 {name=l215 lab=VSS}
C {lab_pin.sym} 1100 2880 0 0 {name=l216 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 2880 0 0 {name=MO1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {feedback devices off under PD} 1480 2770 0 0 0.2 0.2 {}
C {lab_pin.sym} 1460 2850 0 0 {name=l217 lab=VDD}
C {lab_pin.sym} 1420 2880 0 0 {name=l218 lab=PDB}
C {lab_pin.sym} 1460 2910 0 0 {name=l219 lab=D1}
C {lab_pin.sym} 1460 2880 0 0 {name=l220 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 2880 0 0 {name=MO2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as MO1} 1840 2770 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 2850 0 0 {name=l221 lab=VDD}
C {lab_pin.sym} 1780 2880 0 0 {name=l222 lab=PDB}
C {lab_pin.sym} 1820 2910 0 0 {name=l223 lab=D2}
C {lab_pin.sym} 1820 2880 0 0 {name=l224 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3200 0 0 {name=MO3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {ring PMOS off under PD} 40 3090 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 3170 0 0 {name=l225 lab=VDD}
C {lab_pin.sym} -20 3200 0 0 {name=l226 lab=PDB}
C {lab_pin.sym} 20 3230 0 0 {name=l227 lab=PBR}
C {lab_pin.sym} 20 3200 0 0 {name=l228 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 3200 0 0 {name=MO6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {I0 PMOS copies off under PD} 400 3090 0 0 0.2 0.2 {}
C {lab_pin.sym} 380 3170 0 0 {name=l229 lab=VDD}
C {lab_pin.sym} 340 3200 0 0 {name=l230 lab=PDB}
C {lab_pin.sym} 380 3230 0 0 {name=l231 lab=PR}
C {lab_pin.sym} 380 3200 0 0 {name=l232 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 3200 0 0 {name=MO4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {ring NMOS off under PD} 760 3090 0 0 0.2 0.2 {}
C {lab_pin.sym} 740 3170 0 0 {name=l233 lab=NBR}
C {lab_pin.sym} 700 3200 0 0 {name=l234 lab=PD}
C {lab_pin.sym} 740 3230 0 0 {name=l235 lab=SK}
C {lab_pin.sym} 740 3200 0 0 {name=l236 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 3200 0 0 {name=MO5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {low clamps off under PD} 1120 3090 0 0 0.2 0.2 {}
C {lab_pin.sym} 1100 3170 0 0 {name=l237 lab=VLG}
C {lab_pin.sym} 1060 3200 0 0 {name=l238 lab=PD}
C {lab_pin.sym} 1100 3230 0 0 {name=l239 lab=SK}
C {lab_pin.sym} 1100 3200 0 0 {name=l240 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 3200 0 0 {name=MKICK l=4.5u w=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {takes 2 % of the ring current from one ring node; the balanced state of the ring is then no rest point} 1480 3090 0 0 0.2 0.2 {}
C {lab_pin.sym} 1460 3170 0 0 {name=l241 lab=KICK}
C {lab_pin.sym} 1420 3200 0 0 {name=l242 lab=NBR}
C {lab_pin.sym} 1460 3230 0 0 {name=l243 lab=SK}
C {lab_pin.sym} 1460 3200 0 0 {name=l244 lab=VSS}
C {ipin.sym} -600 0 0 0 {name=p1 lab=VINP}
C {ipin.sym} -600 80 0 0 {name=p2 lab=VINN}
C {ipin.sym} -600 160 0 0 {name=p3 lab=VREFP}
C {ipin.sym} -600 240 0 0 {name=p4 lab=VREFN}
C {ipin.sym} -600 320 0 0 {name=p5 lab=PB}
C {ipin.sym} -600 400 0 0 {name=p6 lab=PD}
C {ipin.sym} -600 480 0 0 {name=p7 lab=PHI1}
C {ipin.sym} -600 560 0 0 {name=p8 lab=PHI2}
C {opin.sym} -600 640 0 0 {name=p9 lab=PBR}
C {opin.sym} -600 720 0 0 {name=p10 lab=NBR}
C {opin.sym} -600 800 0 0 {name=p11 lab=VHG}
C {opin.sym} -600 880 0 0 {name=p12 lab=VLG}
C {opin.sym} -600 960 0 0 {name=p13 lab=PDB}
C {iopin.sym} -600 1040 0 0 {name=p14 lab=SK}
C {iopin.sym} -600 1120 0 0 {name=p15 lab=KICK}
C {iopin.sym} -600 1200 0 0 {name=p16 lab=VDD}
C {iopin.sym} -600 1280 0 0 {name=p17 lab=VSS}
