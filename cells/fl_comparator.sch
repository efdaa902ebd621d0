v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {fl_comparator.sch   StrongARM comparator with SR latch} -400 -300 0 0 0 0.15 0.15 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=INP}
C {ipin.sym} -400 40 0 0 {name=p2 lab=INN}
C {ipin.sym} -400 80 0 0 {name=p3 lab=RP}
C {ipin.sym} -400 120 0 0 {name=p4 lab=RN}
C {ipin.sym} -400 160 0 0 {name=p5 lab=CLK}
C {ipin.sym} -400 200 0 0 {name=p6 lab=PD}
C {opin.sym} -400 240 0 0 {name=p7 lab=Q}
C {iopin.sym} -400 280 0 0 {name=p8 lab=VDD}
C {iopin.sym} -400 320 0 0 {name=p9 lab=VDDL}
C {iopin.sym} -400 360 0 0 {name=p10 lab=VSS}
T {Q rises when INP - INN > RP - RN. OM falls on that decision. VDDL is switched off under PD.} -400 -200 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M0 l=0.13u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=TAIL}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=CLK}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=FOOT}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {tail, two in series: a quarter of the off-current of one device under PD} 40 40 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -300 0 0 {name=M0B l=0.13u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 0 {name=l125 lab=FOOT}
C {lab_pin.sym} -20 -300 0 0 {name=l126 lab=CLK}
C {lab_pin.sym} 20 -270 0 0 {name=l127 lab=VSS}
C {lab_pin.sym} 20 -300 0 0 {name=l128 lab=VSS}
T {short L, the least off-current} 40 -260 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=M1 l=0.3u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=XP}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=GIP}
C {lab_pin.sym} 320 30 0 0 {name=l7 lab=TAIL}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=VSS}
T {3.6 um2 each, 4.1 mV offset sigma from four devices. Larger pairs kick the ladder taps and input pins so hard that the outer thresholds move by up to 11 mV.} 340 40 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M2 l=0.3u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=XP}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=GRN}
C {lab_pin.sym} 620 30 0 0 {name=l11 lab=TAIL}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=M3 l=0.3u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l13 lab=XN}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=GIN}
C {lab_pin.sym} 920 30 0 0 {name=l15 lab=TAIL}
C {lab_pin.sym} 920 0 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M4 l=0.3u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l17 lab=XN}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=GRP}
C {lab_pin.sym} 1220 30 0 0 {name=l19 lab=TAIL}
C {lab_pin.sym} 1220 0 0 0 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=M5 l=0.3u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l21 lab=OM}
C {lab_pin.sym} 1480 0 0 0 {name=l22 lab=OP}
C {lab_pin.sym} 1520 30 0 0 {name=l23 lab=XP}
C {lab_pin.sym} 1520 0 0 0 {name=l24 lab=VSS}
T {cross-coupled latch, 2.4 um2 a device to keep its offset near 2 mV at the input} 1540 40 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=M6 l=0.3u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l25 lab=OP}
C {lab_pin.sym} 1780 0 0 0 {name=l26 lab=OM}
C {lab_pin.sym} 1820 30 0 0 {name=l27 lab=XN}
C {lab_pin.sym} 1820 0 0 0 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 0 0 0 {name=M7 l=0.3u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 0 {name=l29 lab=VDD}
C {lab_pin.sym} 2080 0 0 0 {name=l30 lab=OP}
C {lab_pin.sym} 2120 30 0 0 {name=l31 lab=OM}
C {lab_pin.sym} 2120 0 0 0 {name=l32 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=M8 l=0.3u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} -20 300 0 0 {name=l34 lab=OM}
C {lab_pin.sym} 20 330 0 0 {name=l35 lab=OP}
C {lab_pin.sym} 20 300 0 0 {name=l36 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l37 lab=VDD}
C {lab_pin.sym} -20 600 0 0 {name=l38 lab=CLK}
C {lab_pin.sym} 20 630 0 0 {name=l39 lab=OM}
C {lab_pin.sym} 20 600 0 0 {name=l40 lab=VDD}
T {reset to VDD while CLK is low} 40 640 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 600 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 570 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} 280 600 0 0 {name=l42 lab=CLK}
C {lab_pin.sym} 320 630 0 0 {name=l43 lab=OP}
C {lab_pin.sym} 320 600 0 0 {name=l44 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 600 0 0 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 0 {name=l45 lab=VDD}
C {lab_pin.sym} 580 600 0 0 {name=l46 lab=CLK}
C {lab_pin.sym} 620 630 0 0 {name=l47 lab=XP}
C {lab_pin.sym} 620 600 0 0 {name=l48 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 600 0 0 {name=M12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 570 0 0 {name=l49 lab=VDD}
C {lab_pin.sym} 880 600 0 0 {name=l50 lab=CLK}
C {lab_pin.sym} 920 630 0 0 {name=l51 lab=XN}
C {lab_pin.sym} 920 600 0 0 {name=l52 lab=VDD}
T {OM and OP drive equal inverters. A latch gate straight on them loads them by its held state, 8 mV of hysteresis. The inverters stay on VDD: on VDDL their crowbar current while OM and OP fall together drooped the rail and slowed the decision by 11 ps at ss.} 0 700 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=M21 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 0 {name=l53 lab=VDD}
C {lab_pin.sym} -20 900 0 0 {name=l54 lab=OM}
C {lab_pin.sym} 20 930 0 0 {name=l55 lab=S}
C {lab_pin.sym} 20 900 0 0 {name=l56 lab=VDD}
T {low threshold, ignores the common-mode dip} 40 940 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 900 0 0 {name=M22 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 870 0 0 {name=l57 lab=S}
C {lab_pin.sym} 280 900 0 0 {name=l58 lab=OM}
C {lab_pin.sym} 320 930 0 0 {name=l59 lab=VSS}
C {lab_pin.sym} 320 900 0 0 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 900 0 0 {name=M23 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 870 0 0 {name=l61 lab=VDD}
C {lab_pin.sym} 580 900 0 0 {name=l62 lab=OP}
C {lab_pin.sym} 620 930 0 0 {name=l63 lab=R}
C {lab_pin.sym} 620 900 0 0 {name=l64 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 900 0 0 {name=M24 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 870 0 0 {name=l65 lab=R}
C {lab_pin.sym} 880 900 0 0 {name=l66 lab=OP}
C {lab_pin.sym} 920 930 0 0 {name=l67 lab=VSS}
C {lab_pin.sym} 920 900 0 0 {name=l68 lab=VSS}
T {PD clears Q and holds it low while VDDL is off, so THERM stays defined under PD. Without it the operating point leaves the latch balanced at VDD/2, drawing 130 uA. M25 overpowers the pull-up of Q without a series PD device.} 0 1000 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=M13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l69 lab=Q}
C {lab_pin.sym} -20 1200 0 0 {name=l70 lab=R}
C {lab_pin.sym} 20 1230 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 20 1200 0 0 {name=l72 lab=VSS}
T {SR latch holds Q through reset. QB side at half width: less off-current under PD, Q keeps its drive.} 40 1240 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1200 0 0 {name=M14 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1170 0 0 {name=l73 lab=Q}
C {lab_pin.sym} 280 1200 0 0 {name=l74 lab=QB}
C {lab_pin.sym} 320 1230 0 0 {name=l75 lab=VSS}
C {lab_pin.sym} 320 1200 0 0 {name=l76 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1200 0 0 {name=M25 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1170 0 0 {name=l77 lab=Q}
C {lab_pin.sym} 580 1200 0 0 {name=l78 lab=PD}
C {lab_pin.sym} 620 1230 0 0 {name=l79 lab=VSS}
C {lab_pin.sym} 620 1200 0 0 {name=l80 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1200 0 0 {name=M15 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 0 {name=l85 lab=VDDL}
C {lab_pin.sym} 1180 1200 0 0 {name=l86 lab=R}
C {lab_pin.sym} 1220 1230 0 0 {name=l87 lab=NQ}
C {lab_pin.sym} 1220 1200 0 0 {name=l88 lab=VDDL}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1200 0 0 {name=M16 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1170 0 0 {name=l89 lab=NQ}
C {lab_pin.sym} 1480 1200 0 0 {name=l90 lab=QB}
C {lab_pin.sym} 1520 1230 0 0 {name=l91 lab=Q}
C {lab_pin.sym} 1520 1200 0 0 {name=l92 lab=VDDL}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1200 0 0 {name=M17 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1170 0 0 {name=l93 lab=QB}
C {lab_pin.sym} 1780 1200 0 0 {name=l94 lab=S}
C {lab_pin.sym} 1820 1230 0 0 {name=l95 lab=VSS}
C {lab_pin.sym} 1820 1200 0 0 {name=l96 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1200 0 0 {name=M18 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1170 0 0 {name=l97 lab=QB}
C {lab_pin.sym} 2080 1200 0 0 {name=l98 lab=Q}
C {lab_pin.sym} 2120 1230 0 0 {name=l99 lab=VSS}
C {lab_pin.sym} 2120 1200 0 0 {name=l100 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1500 0 0 {name=M19 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1470 0 0 {name=l101 lab=VDDL}
C {lab_pin.sym} -20 1500 0 0 {name=l102 lab=S}
C {lab_pin.sym} 20 1530 0 0 {name=l103 lab=NQB}
C {lab_pin.sym} 20 1500 0 0 {name=l104 lab=VDDL}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1500 0 0 {name=M20 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1470 0 0 {name=l105 lab=NQB}
C {lab_pin.sym} 280 1500 0 0 {name=l106 lab=Q}
C {lab_pin.sym} 320 1530 0 0 {name=l107 lab=QB}
C {lab_pin.sym} 320 1500 0 0 {name=l108 lab=VDDL}
T {Each gate sits behind 20 kOhm with 160 fF, so the tail kick stays local and moves both pairs alike} 0 1300 0 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 1800 0 0 {name=RINP w=0.5e-6 l=38.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1770 0 0 {name=l109 lab=INP}
C {lab_pin.sym} 0 1830 0 0 {name=l110 lab=GIP}
T {20 kOhm} 40 1840 0 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 300 1800 0 0 {name=CINP model=cap_cmim w=5.16e-6 l=5.16e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 300 1770 0 0 {name=l111 lab=GIP}
C {lab_pin.sym} 300 1830 0 0 {name=l112 lab=VSS}
T {160 fF, twice the first cut for gates 1.8 times larger, tau 4 ns} 340 1840 0 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 600 1800 0 0 {name=RINN w=0.5e-6 l=38.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 1770 0 0 {name=l113 lab=INN}
C {lab_pin.sym} 600 1830 0 0 {name=l114 lab=GIN}
C {sg13g2_pr/cap_cmim.sym} 900 1800 0 0 {name=CINN model=cap_cmim w=5.16e-6 l=5.16e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 900 1770 0 0 {name=l115 lab=GIN}
C {lab_pin.sym} 900 1830 0 0 {name=l116 lab=VSS}
C {sg13g2_pr/rppd.sym} 1200 1800 0 0 {name=RRP w=0.5e-6 l=38.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 1770 0 0 {name=l117 lab=RP}
C {lab_pin.sym} 1200 1830 0 0 {name=l118 lab=GRP}
C {sg13g2_pr/cap_cmim.sym} 1500 1800 0 0 {name=CRP model=cap_cmim w=5.16e-6 l=5.16e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 1500 1770 0 0 {name=l119 lab=GRP}
C {lab_pin.sym} 1500 1830 0 0 {name=l120 lab=VSS}
C {sg13g2_pr/rppd.sym} 1800 1800 0 0 {name=RRN w=0.5e-6 l=38.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 1770 0 0 {name=l121 lab=RN}
C {lab_pin.sym} 1800 1830 0 0 {name=l122 lab=GRN}
C {sg13g2_pr/cap_cmim.sym} 2100 1800 0 0 {name=CRN model=cap_cmim w=5.16e-6 l=5.16e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 2100 1770 0 0 {name=l123 lab=GRN}
C {lab_pin.sym} 2100 1830 0 0 {name=l124 lab=VSS}
