v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {fe_dac_unit.sch   differential DAC and Cs unit with its drivers} -400 -300 0 0 0 0.15 0.15 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=BP}
C {iopin.sym} -400 40 0 0 {name=p2 lab=BN}
C {iopin.sym} -400 80 0 0 {name=p3 lab=TP}
C {iopin.sym} -400 120 0 0 {name=p4 lab=TN}
C {ipin.sym} -400 160 0 0 {name=p5 lab=S}
C {ipin.sym} -400 200 0 0 {name=p6 lab=U}
C {ipin.sym} -400 240 0 0 {name=p7 lab=DB}
C {ipin.sym} -400 280 0 0 {name=p8 lab=Y}
C {ipin.sym} -400 320 0 0 {name=p9 lab=Z}
C {ipin.sym} -400 360 0 0 {name=p10 lab=PH}
C {ipin.sym} -400 400 0 0 {name=p11 lab=PHB}
C {iopin.sym} -400 440 0 0 {name=p12 lab=VREFP}
C {iopin.sym} -400 480 0 0 {name=p13 lab=VREFN}
C {iopin.sym} -400 520 0 0 {name=p14 lab=VDD}
C {iopin.sym} -400 560 0 0 {name=p15 lab=VSS}
C {iopin.sym} -400 600 0 0 {name=p16 lab=VDDS}
T {P half: GPP = !(PH S + U), GNP = !((PHB + S) DB). N half: GNN = !(GPP Y), GPN = !(GNP Z)} -400 -200 0 0 0 0.15 0.15 {}
T {The pull-ups of GNP and GNN sit on VDDS, which is off under PD. Their pull-downs then hold both low, so the NMOS switches stay open.} -400 -160 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MA1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=GPP}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=PH}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=NA}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {AOI21 for the P-half PMOS gate} 40 40 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MA2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=NA}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=S}
C {lab_pin.sym} 320 30 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MA3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=GPP}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=U}
C {lab_pin.sym} 620 30 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=MA4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=U}
C {lab_pin.sym} 920 30 0 0 {name=l15 lab=PA}
C {lab_pin.sym} 920 0 0 0 {name=l16 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MA5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l17 lab=PA}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=PH}
C {lab_pin.sym} 1220 30 0 0 {name=l19 lab=GPP}
C {lab_pin.sym} 1220 0 0 0 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=MA6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l21 lab=PA}
C {lab_pin.sym} 1480 0 0 0 {name=l22 lab=S}
C {lab_pin.sym} 1520 30 0 0 {name=l23 lab=GPP}
C {lab_pin.sym} 1520 0 0 0 {name=l24 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MB1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l25 lab=GNP}
C {lab_pin.sym} -20 300 0 0 {name=l26 lab=DB}
C {lab_pin.sym} 20 330 0 0 {name=l27 lab=NB}
C {lab_pin.sym} 20 300 0 0 {name=l28 lab=VSS}
T {OAI21 for the P-half NMOS gate} 40 340 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 300 0 0 {name=MB2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 270 0 0 {name=l29 lab=NB}
C {lab_pin.sym} 280 300 0 0 {name=l30 lab=PHB}
C {lab_pin.sym} 320 330 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 320 300 0 0 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=MB3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 270 0 0 {name=l33 lab=NB}
C {lab_pin.sym} 580 300 0 0 {name=l34 lab=S}
C {lab_pin.sym} 620 330 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 620 300 0 0 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 300 0 0 {name=MB4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 270 0 0 {name=l37 lab=VDDS}
C {lab_pin.sym} 880 300 0 0 {name=l38 lab=DB}
C {lab_pin.sym} 920 330 0 0 {name=l39 lab=GNP}
C {lab_pin.sym} 920 300 0 0 {name=l40 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 300 0 0 {name=MB5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 0 {name=l41 lab=VDDS}
C {lab_pin.sym} 1180 300 0 0 {name=l42 lab=PHB}
C {lab_pin.sym} 1220 330 0 0 {name=l43 lab=PB}
C {lab_pin.sym} 1220 300 0 0 {name=l44 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 300 0 0 {name=MB6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 270 0 0 {name=l45 lab=PB}
C {lab_pin.sym} 1480 300 0 0 {name=l46 lab=S}
C {lab_pin.sym} 1520 330 0 0 {name=l47 lab=GNP}
C {lab_pin.sym} 1520 300 0 0 {name=l48 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MC1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l49 lab=GNN}
C {lab_pin.sym} -20 600 0 0 {name=l50 lab=GPP}
C {lab_pin.sym} 20 630 0 0 {name=l51 lab=NC}
C {lab_pin.sym} 20 600 0 0 {name=l52 lab=VSS}
T {N half is the complement unless Y or Z is pulled} 40 640 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 600 0 0 {name=MC2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 570 0 0 {name=l53 lab=NC}
C {lab_pin.sym} 280 600 0 0 {name=l54 lab=Y}
C {lab_pin.sym} 320 630 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 320 600 0 0 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 600 0 0 {name=MC3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 0 {name=l57 lab=VDDS}
C {lab_pin.sym} 580 600 0 0 {name=l58 lab=GPP}
C {lab_pin.sym} 620 630 0 0 {name=l59 lab=GNN}
C {lab_pin.sym} 620 600 0 0 {name=l60 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 600 0 0 {name=MC4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 570 0 0 {name=l61 lab=VDDS}
C {lab_pin.sym} 880 600 0 0 {name=l62 lab=Y}
C {lab_pin.sym} 920 630 0 0 {name=l63 lab=GNN}
C {lab_pin.sym} 920 600 0 0 {name=l64 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=MD1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 0 {name=l65 lab=GPN}
C {lab_pin.sym} 1180 600 0 0 {name=l66 lab=GNP}
C {lab_pin.sym} 1220 630 0 0 {name=l67 lab=ND}
C {lab_pin.sym} 1220 600 0 0 {name=l68 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 600 0 0 {name=MD2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 570 0 0 {name=l69 lab=ND}
C {lab_pin.sym} 1480 600 0 0 {name=l70 lab=Z}
C {lab_pin.sym} 1520 630 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 1520 600 0 0 {name=l72 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 600 0 0 {name=MD3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 570 0 0 {name=l73 lab=VDD}
C {lab_pin.sym} 1780 600 0 0 {name=l74 lab=GNP}
C {lab_pin.sym} 1820 630 0 0 {name=l75 lab=GPN}
C {lab_pin.sym} 1820 600 0 0 {name=l76 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 600 0 0 {name=MD4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 570 0 0 {name=l77 lab=VDD}
C {lab_pin.sym} 2080 600 0 0 {name=l78 lab=Z}
C {lab_pin.sym} 2120 630 0 0 {name=l79 lab=GPN}
C {lab_pin.sym} 2120 600 0 0 {name=l80 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=MSPP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 0 {name=l81 lab=VREFP}
C {lab_pin.sym} -20 900 0 0 {name=l82 lab=GPP}
C {lab_pin.sym} 20 930 0 0 {name=l83 lab=BP}
C {lab_pin.sym} 20 900 0 0 {name=l84 lab=VDD}
T {0.74 V of drive at 1.08 V, tau 0.3 ns on 120 fF} 40 940 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 900 0 0 {name=MSNP l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 870 0 0 {name=l85 lab=BP}
C {lab_pin.sym} 280 900 0 0 {name=l86 lab=GNP}
C {lab_pin.sym} 320 930 0 0 {name=l87 lab=VREFN}
C {lab_pin.sym} 320 900 0 0 {name=l88 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 900 0 0 {name=MSPN l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 870 0 0 {name=l89 lab=VREFP}
C {lab_pin.sym} 580 900 0 0 {name=l90 lab=GPN}
C {lab_pin.sym} 620 930 0 0 {name=l91 lab=BN}
C {lab_pin.sym} 620 900 0 0 {name=l92 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 900 0 0 {name=MSNN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 870 0 0 {name=l93 lab=BN}
C {lab_pin.sym} 880 900 0 0 {name=l94 lab=GNN}
C {lab_pin.sym} 920 930 0 0 {name=l95 lab=VREFN}
C {lab_pin.sym} 920 900 0 0 {name=l96 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 1200 0 0 {name=CP0 model=cap_cmim w=5.16e-6 l=5.16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1170 0 0 {name=l97 lab=TP}
C {lab_pin.sym} 0 1230 0 0 {name=l98 lab=BP}
T {separate cells, own mismatch draw} 40 1240 0 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 300 1200 0 0 {name=CP1 model=cap_cmim w=5.16e-6 l=5.16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 1170 0 0 {name=l99 lab=TP}
C {lab_pin.sym} 300 1230 0 0 {name=l100 lab=BP}
C {sg13g2_pr/cap_cmim.sym} 600 1200 0 0 {name=CP2 model=cap_cmim w=5.16e-6 l=5.16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 1170 0 0 {name=l101 lab=TP}
C {lab_pin.sym} 600 1230 0 0 {name=l102 lab=BP}
C {sg13g2_pr/cap_cmim.sym} 900 1200 0 0 {name=CN0 model=cap_cmim w=5.16e-6 l=5.16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 1170 0 0 {name=l103 lab=TN}
C {lab_pin.sym} 900 1230 0 0 {name=l104 lab=BN}
C {sg13g2_pr/cap_cmim.sym} 1200 1200 0 0 {name=CN1 model=cap_cmim w=5.16e-6 l=5.16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 1170 0 0 {name=l105 lab=TN}
C {lab_pin.sym} 1200 1230 0 0 {name=l106 lab=BN}
C {sg13g2_pr/cap_cmim.sym} 1500 1200 0 0 {name=CN2 model=cap_cmim w=5.16e-6 l=5.16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 1170 0 0 {name=l107 lab=TN}
C {lab_pin.sym} 1500 1230 0 0 {name=l108 lab=BN}
