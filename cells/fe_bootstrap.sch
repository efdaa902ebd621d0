v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {fe_bootstrap.sch   bootstrapped input switch, eight unit switches} -400 -300 0 0 0 0.15 0.15 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=IN}
C {ipin.sym} -400 40 0 0 {name=p2 lab=PHI}
C {iopin.sym} -400 80 0 0 {name=p3 lab=B0}
C {iopin.sym} -400 120 0 0 {name=p4 lab=B1}
C {iopin.sym} -400 160 0 0 {name=p5 lab=B2}
C {iopin.sym} -400 200 0 0 {name=p6 lab=B3}
C {iopin.sym} -400 240 0 0 {name=p7 lab=B4}
C {iopin.sym} -400 280 0 0 {name=p8 lab=B5}
C {iopin.sym} -400 320 0 0 {name=p9 lab=B6}
C {iopin.sym} -400 360 0 0 {name=p10 lab=B7}
C {iopin.sym} -400 400 0 0 {name=p11 lab=VDD}
C {iopin.sym} -400 440 0 0 {name=p12 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MI1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=PHI}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=PHIB}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {phase complement} 40 40 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MI2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=PHIB}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=PHI}
C {lab_pin.sym} 320 30 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=CB model=cap_cmim w=5.16e-6 l=5.16e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=l9 lab=BT}
C {lab_pin.sym} 600 30 0 0 {name=l10 lab=BB}
T {4 cells, boost about 0.8 VDD over the gate load} 640 40 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=MN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l11 lab=BB}
C {lab_pin.sym} 880 0 0 0 {name=l12 lab=PHIB}
C {lab_pin.sym} 920 30 0 0 {name=l13 lab=VSS}
C {lab_pin.sym} 920 0 0 0 {name=l14 lab=VSS}
T {discharges CB bottom while off} 940 40 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l15 lab=VDD}
C {lab_pin.sym} 1180 0 0 0 {name=l16 lab=GATE}
C {lab_pin.sym} 1220 30 0 0 {name=l17 lab=BT}
C {lab_pin.sym} 1220 0 0 0 {name=l18 lab=BT}
T {precharges CB top, well follows BT} 1240 40 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=MP3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l19 lab=BT}
C {lab_pin.sym} 1480 0 0 0 {name=l20 lab=X}
C {lab_pin.sym} 1520 30 0 0 {name=l21 lab=GATE}
C {lab_pin.sym} 1520 0 0 0 {name=l22 lab=BT}
T {connects CB top to the switch gates} 1540 40 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=MN4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l23 lab=BB}
C {lab_pin.sym} 1780 0 0 0 {name=l24 lab=GATE}
C {lab_pin.sym} 1820 30 0 0 {name=l25 lab=IN}
C {lab_pin.sym} 1820 0 0 0 {name=l26 lab=VSS}
T {puts the input under CB} 1840 40 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 0 0 0 {name=MN8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 0 {name=l27 lab=X}
C {lab_pin.sym} 2080 0 0 0 {name=l28 lab=PHI}
C {lab_pin.sym} 2120 30 0 0 {name=l29 lab=BB}
C {lab_pin.sym} 2120 0 0 0 {name=l30 lab=VSS}
T {turn-on kick for MP3} 2140 40 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MN9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l31 lab=X}
C {lab_pin.sym} -20 300 0 0 {name=l32 lab=GATE}
C {lab_pin.sym} 20 330 0 0 {name=l33 lab=BB}
C {lab_pin.sym} 20 300 0 0 {name=l34 lab=VSS}
T {holds MP3 on at high input} 40 340 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 300 0 0 {name=MP6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 270 0 0 {name=l35 lab=VDD}
C {lab_pin.sym} 280 300 0 0 {name=l36 lab=PHI}
C {lab_pin.sym} 320 330 0 0 {name=l37 lab=X}
C {lab_pin.sym} 320 300 0 0 {name=l38 lab=VDD}
T {turns MP3 off} 340 340 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=MN7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 270 0 0 {name=l39 lab=GATE}
C {lab_pin.sym} 580 300 0 0 {name=l40 lab=VDD}
C {lab_pin.sym} 620 330 0 0 {name=l41 lab=MID}
C {lab_pin.sym} 620 300 0 0 {name=l42 lab=VSS}
T {cascode keeps Vds of MN10 under VDD} 640 340 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 300 0 0 {name=MN10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 270 0 0 {name=l43 lab=MID}
C {lab_pin.sym} 880 300 0 0 {name=l44 lab=PHIB}
C {lab_pin.sym} 920 330 0 0 {name=l45 lab=VSS}
C {lab_pin.sym} 920 300 0 0 {name=l46 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MS0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l47 lab=B0}
C {lab_pin.sym} -20 600 0 0 {name=l48 lab=GATE}
C {lab_pin.sym} 20 630 0 0 {name=l49 lab=IN}
C {lab_pin.sym} 20 600 0 0 {name=l50 lab=VSS}
T {about 1 kOhm each, eight in parallel behind the 1 kOhm source} 40 640 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 600 0 0 {name=MS1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 570 0 0 {name=l51 lab=B1}
C {lab_pin.sym} 280 600 0 0 {name=l52 lab=GATE}
C {lab_pin.sym} 320 630 0 0 {name=l53 lab=IN}
C {lab_pin.sym} 320 600 0 0 {name=l54 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=MS2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 0 {name=l55 lab=B2}
C {lab_pin.sym} 580 600 0 0 {name=l56 lab=GATE}
C {lab_pin.sym} 620 630 0 0 {name=l57 lab=IN}
C {lab_pin.sym} 620 600 0 0 {name=l58 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 600 0 0 {name=MS3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 570 0 0 {name=l59 lab=B3}
C {lab_pin.sym} 880 600 0 0 {name=l60 lab=GATE}
C {lab_pin.sym} 920 630 0 0 {name=l61 lab=IN}
C {lab_pin.sym} 920 600 0 0 {name=l62 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=MS4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 0 {name=l63 lab=B4}
C {lab_pin.sym} 1180 600 0 0 {name=l64 lab=GATE}
C {lab_pin.sym} 1220 630 0 0 {name=l65 lab=IN}
C {lab_pin.sym} 1220 600 0 0 {name=l66 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 600 0 0 {name=MS5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 570 0 0 {name=l67 lab=B5}
C {lab_pin.sym} 1480 600 0 0 {name=l68 lab=GATE}
C {lab_pin.sym} 1520 630 0 0 {name=l69 lab=IN}
C {lab_pin.sym} 1520 600 0 0 {name=l70 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 600 0 0 {name=MS6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 570 0 0 {name=l71 lab=B6}
C {lab_pin.sym} 1780 600 0 0 {name=l72 lab=GATE}
C {lab_pin.sym} 1820 630 0 0 {name=l73 lab=IN}
C {lab_pin.sym} 1820 600 0 0 {name=l74 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 600 0 0 {name=MS7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 570 0 0 {name=l75 lab=B7}
C {lab_pin.sym} 2080 600 0 0 {name=l76 lab=GATE}
C {lab_pin.sym} 2120 630 0 0 {name=l77 lab=IN}
C {lab_pin.sym} 2120 600 0 0 {name=l78 lab=VSS}
