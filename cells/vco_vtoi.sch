v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=RREF w=0.5e-6 l=153u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {80 kOhm, 5 uA from VREFP - VREFN} 40 -110 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=VREFP}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=A}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 0 0 0 {name=MREF l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {master of every NMOS mirror, 5 uA} 400 -110 0 0 0.2 0.2 {}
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
T {long pair lowers gm per current for slew} 1120 -110 0 0 0.2 0.2 {}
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
T {mirror load, same L as the mirrors} 1840 -110 0 0 0.2 0.2 {}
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
C {sg13g2_pr/sg13_lv_nmos.sym} 720 320 0 0 {name=MPD l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {PD stops every mirror} 760 210 0 0 0.2 0.2 {}
C {lab_pin.sym} 740 290 0 0 {name=l31 lab=G}
C {lab_pin.sym} 700 320 0 0 {name=l32 lab=PD}
C {lab_pin.sym} 740 350 0 0 {name=l33 lab=VSS}
C {lab_pin.sym} 740 320 0 0 {name=l34 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 320 0 0 {name=MIP l=1u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {degenerated pair, Kv share fixed by rdeg against rref} 1120 210 0 0 0.2 0.2 {}
C {lab_pin.sym} 1100 290 0 0 {name=l35 lab=D1}
C {lab_pin.sym} 1060 320 0 0 {name=l36 lab=VINP}
C {lab_pin.sym} 1100 350 0 0 {name=l37 lab=S1}
C {lab_pin.sym} 1100 320 0 0 {name=l38 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 320 0 0 {name=MIN l=1u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as MIP} 1480 210 0 0 0.2 0.2 {}
C {lab_pin.sym} 1460 290 0 0 {name=l39 lab=D2}
C {lab_pin.sym} 1420 320 0 0 {name=l40 lab=VINN}
C {lab_pin.sym} 1460 350 0 0 {name=l41 lab=S2}
C {lab_pin.sym} 1460 320 0 0 {name=l42 lab=VSS}
C {sg13g2_pr/rppd.sym} 1800 320 0 0 {name=RDEG w=0.5e-6 l=30u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {15.6 kOhm, same width as RREF so they track} 1840 210 0 0 0.2 0.2 {}
C {lab_pin.sym} 1800 290 0 0 {name=l43 lab=S1}
C {lab_pin.sym} 1800 350 0 0 {name=l44 lab=S2}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 640 0 0 {name=MT1 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {5 uA tail} 40 530 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 610 0 0 {name=l45 lab=S1}
C {lab_pin.sym} -20 640 0 0 {name=l46 lab=G}
C {lab_pin.sym} 20 670 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 20 640 0 0 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 640 0 0 {name=MT2 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {5 uA tail} 400 530 0 0 0.2 0.2 {}
C {lab_pin.sym} 380 610 0 0 {name=l49 lab=S2}
C {lab_pin.sym} 340 640 0 0 {name=l50 lab=G}
C {lab_pin.sym} 380 670 0 0 {name=l51 lab=VSS}
C {lab_pin.sym} 380 640 0 0 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 640 0 0 {name=MD1 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {mirror input for MK} 760 530 0 0 0.2 0.2 {}
C {lab_pin.sym} 740 610 0 0 {name=l53 lab=VDD}
C {lab_pin.sym} 700 640 0 0 {name=l54 lab=D1}
C {lab_pin.sym} 740 670 0 0 {name=l55 lab=D1}
C {lab_pin.sym} 740 640 0 0 {name=l56 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 640 0 0 {name=MD2 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {dummy load for symmetry} 1120 530 0 0 0.2 0.2 {}
C {lab_pin.sym} 1100 610 0 0 {name=l57 lab=VDD}
C {lab_pin.sym} 1060 640 0 0 {name=l58 lab=D2}
C {lab_pin.sym} 1100 670 0 0 {name=l59 lab=D2}
C {lab_pin.sym} 1100 640 0 0 {name=l60 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 640 0 0 {name=MXP l=1u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {1:4 widths put the exponential part over the whole input range} 1480 530 0 0 0.2 0.2 {}
C {lab_pin.sym} 1460 610 0 0 {name=l61 lab=D3}
C {lab_pin.sym} 1420 640 0 0 {name=l62 lab=VINP}
C {lab_pin.sym} 1460 670 0 0 {name=l63 lab=S3}
C {lab_pin.sym} 1460 640 0 0 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 640 0 0 {name=MXN l=1u w=8u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
T {four times MXP} 1840 530 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 610 0 0 {name=l65 lab=VDD}
C {lab_pin.sym} 1780 640 0 0 {name=l66 lab=VINN}
C {lab_pin.sym} 1820 670 0 0 {name=l67 lab=S3}
C {lab_pin.sym} 1820 640 0 0 {name=l68 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 960 0 0 {name=MT3 l=1u w=1u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
T {10 uA tail} 40 850 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 930 0 0 {name=l69 lab=S3}
C {lab_pin.sym} -20 960 0 0 {name=l70 lab=G}
C {lab_pin.sym} 20 990 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 20 960 0 0 {name=l72 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 960 0 0 {name=MD3 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {mirror input for MK3} 400 850 0 0 0.2 0.2 {}
C {lab_pin.sym} 380 930 0 0 {name=l73 lab=VDD}
C {lab_pin.sym} 340 960 0 0 {name=l74 lab=D3}
C {lab_pin.sym} 380 990 0 0 {name=l75 lab=D3}
C {lab_pin.sym} 380 960 0 0 {name=l76 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 960 0 0 {name=MK l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {small reference-set share of the slope} 760 850 0 0 0.2 0.2 {}
C {lab_pin.sym} 740 930 0 0 {name=l77 lab=VDD}
C {lab_pin.sym} 700 960 0 0 {name=l78 lab=D1}
C {lab_pin.sym} 740 990 0 0 {name=l79 lab=L}
C {lab_pin.sym} 740 960 0 0 {name=l80 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 960 0 0 {name=MK3 l=1u w=4.26u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {exponential share, cancels the concave f(I) of the ring} 1120 850 0 0 0.2 0.2 {}
C {lab_pin.sym} 1100 930 0 0 {name=l81 lab=VDD}
C {lab_pin.sym} 1060 960 0 0 {name=l82 lab=D3}
C {lab_pin.sym} 1100 990 0 0 {name=l83 lab=L}
C {lab_pin.sym} 1100 960 0 0 {name=l84 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 960 0 0 {name=MIC l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {trims f0 together with MK3} 1480 850 0 0 0.2 0.2 {}
C {lab_pin.sym} 1460 930 0 0 {name=l85 lab=L}
C {lab_pin.sym} 1420 960 0 0 {name=l86 lab=G}
C {lab_pin.sym} 1460 990 0 0 {name=l87 lab=VSS}
C {lab_pin.sym} 1460 960 0 0 {name=l88 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 960 0 0 {name=MLIN l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {carries the ring current before the ceiling} 1840 850 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 930 0 0 {name=l89 lab=L}
C {lab_pin.sym} 1780 960 0 0 {name=l90 lab=L}
C {lab_pin.sym} 1820 990 0 0 {name=l91 lab=VSS}
C {lab_pin.sym} 1820 960 0 0 {name=l92 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1280 0 0 {name=MRP l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {5 uA into MPR} 40 1170 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1250 0 0 {name=l93 lab=PR}
C {lab_pin.sym} -20 1280 0 0 {name=l94 lab=G}
C {lab_pin.sym} 20 1310 0 0 {name=l95 lab=VSS}
C {lab_pin.sym} 20 1280 0 0 {name=l96 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 1280 0 0 {name=MPR l=1u w=1u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
T {PMOS copy of the reference} 400 1170 0 0 0.2 0.2 {}
C {lab_pin.sym} 380 1250 0 0 {name=l97 lab=VDD}
C {lab_pin.sym} 340 1280 0 0 {name=l98 lab=PR}
C {lab_pin.sym} 380 1310 0 0 {name=l99 lab=PR}
C {lab_pin.sym} 380 1280 0 0 {name=l100 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 1280 0 0 {name=MMAX l=1u w=6.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {ceiling near 8 uA, 8.9 MHz at tt} 760 1170 0 0 0.2 0.2 {}
C {lab_pin.sym} 740 1250 0 0 {name=l101 lab=VDD}
C {lab_pin.sym} 700 1280 0 0 {name=l102 lab=PR}
C {lab_pin.sym} 740 1310 0 0 {name=l103 lab=Y}
C {lab_pin.sym} 740 1280 0 0 {name=l104 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 1280 0 0 {name=MCP1 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {Ilin copy} 1120 1170 0 0 0.2 0.2 {}
C {lab_pin.sym} 1100 1250 0 0 {name=l105 lab=Y}
C {lab_pin.sym} 1060 1280 0 0 {name=l106 lab=L}
C {lab_pin.sym} 1100 1310 0 0 {name=l107 lab=VSS}
C {lab_pin.sym} 1100 1280 0 0 {name=l108 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 1280 0 0 {name=MEX l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {supplies Ilin - Imax when positive} 1480 1170 0 0 0.2 0.2 {}
C {lab_pin.sym} 1460 1250 0 0 {name=l109 lab=VDD}
C {lab_pin.sym} 1420 1280 0 0 {name=l110 lab=Y}
C {lab_pin.sym} 1460 1310 0 0 {name=l111 lab=Y}
C {lab_pin.sym} 1460 1280 0 0 {name=l112 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1280 0 0 {name=MEXM l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {1:1 with MEX} 1840 1170 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 1250 0 0 {name=l113 lab=VDD}
C {lab_pin.sym} 1780 1280 0 0 {name=l114 lab=Y}
C {lab_pin.sym} 1820 1310 0 0 {name=l115 lab=Z}
C {lab_pin.sym} 1820 1280 0 0 {name=l116 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1600 0 0 {name=MCP2 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {Ilin copy} 40 1490 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1570 0 0 {name=l117 lab=Z}
C {lab_pin.sym} -20 1600 0 0 {name=l118 lab=L}
C {lab_pin.sym} 20 1630 0 0 {name=l119 lab=VSS}
C {lab_pin.sym} 20 1600 0 0 {name=l120 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 1600 0 0 {name=MZ l=1u w=1u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
T {carries min(Ilin, Imax)} 400 1490 0 0 0.2 0.2 {}
C {lab_pin.sym} 380 1570 0 0 {name=l121 lab=VDD}
C {lab_pin.sym} 340 1600 0 0 {name=l122 lab=Z}
C {lab_pin.sym} 380 1630 0 0 {name=l123 lab=Z}
C {lab_pin.sym} 380 1600 0 0 {name=l124 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 1600 0 0 {name=MRING l=1u w=1u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
T {only source of the ring supply} 760 1490 0 0 0.2 0.2 {}
C {lab_pin.sym} 740 1570 0 0 {name=l125 lab=VDD}
C {lab_pin.sym} 700 1600 0 0 {name=l126 lab=Z}
C {lab_pin.sym} 740 1630 0 0 {name=l127 lab=VR}
C {lab_pin.sym} 740 1600 0 0 {name=l128 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 1080 1600 0 0 {name=CVR model=cap_cmim w=5.16e-6 l=5.16e-6 m=1 spiceprefix=X}
T {one unit, so VR settles in about 100 ns at the lowest current} 1120 1490 0 0 0.2 0.2 {}
C {lab_pin.sym} 1080 1570 0 0 {name=l129 lab=VR}
C {lab_pin.sym} 1080 1630 0 0 {name=l130 lab=VSS}
C {ipin.sym} -600 0 0 0 {name=p1 lab=VINP}
C {ipin.sym} -600 80 0 0 {name=p2 lab=VINN}
C {ipin.sym} -600 160 0 0 {name=p3 lab=VREFP}
C {ipin.sym} -600 240 0 0 {name=p4 lab=VREFN}
C {ipin.sym} -600 320 0 0 {name=p5 lab=PB}
C {ipin.sym} -600 400 0 0 {name=p6 lab=PD}
C {opin.sym} -600 480 0 0 {name=p7 lab=VR}
C {iopin.sym} -600 560 0 0 {name=p8 lab=VDD}
C {iopin.sym} -600 640 0 0 {name=p9 lab=VSS}
