v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {fl_ladder.sch   64-segment reference ladder} -400 -300 0 0 0 0.15 0.15 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VREFP}
C {iopin.sym} -400 40 0 0 {name=p2 lab=VREFN}
C {ipin.sym} -400 80 0 0 {name=p3 lab=PD}
C {iopin.sym} -400 120 0 0 {name=p4 lab=T1}
C {iopin.sym} -400 160 0 0 {name=p5 lab=T2}
C {iopin.sym} -400 200 0 0 {name=p6 lab=T3}
C {iopin.sym} -400 240 0 0 {name=p7 lab=T4}
C {iopin.sym} -400 280 0 0 {name=p8 lab=T5}
C {iopin.sym} -400 320 0 0 {name=p9 lab=T6}
C {iopin.sym} -400 360 0 0 {name=p10 lab=T7}
C {iopin.sym} -400 400 0 0 {name=p11 lab=T8}
C {iopin.sym} -400 440 0 0 {name=p12 lab=T9}
C {iopin.sym} -400 480 0 0 {name=p13 lab=T10}
C {iopin.sym} -400 520 0 0 {name=p14 lab=T11}
C {iopin.sym} -400 560 0 0 {name=p15 lab=T12}
C {iopin.sym} -400 600 0 0 {name=p16 lab=T13}
C {iopin.sym} -400 640 0 0 {name=p17 lab=T14}
C {iopin.sym} -400 680 0 0 {name=p18 lab=T15}
C {iopin.sym} -400 720 0 0 {name=p19 lab=T16}
C {iopin.sym} -400 760 0 0 {name=p20 lab=T17}
C {iopin.sym} -400 800 0 0 {name=p21 lab=T18}
C {iopin.sym} -400 840 0 0 {name=p22 lab=T19}
C {iopin.sym} -400 880 0 0 {name=p23 lab=T20}
C {iopin.sym} -400 920 0 0 {name=p24 lab=T21}
C {iopin.sym} -400 960 0 0 {name=p25 lab=T22}
C {iopin.sym} -400 1000 0 0 {name=p26 lab=T23}
C {iopin.sym} -400 1040 0 0 {name=p27 lab=T24}
C {iopin.sym} -400 1080 0 0 {name=p28 lab=T25}
C {iopin.sym} -400 1120 0 0 {name=p29 lab=T26}
C {iopin.sym} -400 1160 0 0 {name=p30 lab=T27}
C {iopin.sym} -400 1200 0 0 {name=p31 lab=T28}
C {iopin.sym} -400 1240 0 0 {name=p32 lab=T29}
C {iopin.sym} -400 1280 0 0 {name=p33 lab=T30}
C {iopin.sym} -400 1320 0 0 {name=p34 lab=T31}
C {iopin.sym} -400 1360 0 0 {name=p35 lab=T32}
C {iopin.sym} -400 1400 0 0 {name=p36 lab=T33}
C {iopin.sym} -400 1440 0 0 {name=p37 lab=T34}
C {iopin.sym} -400 1480 0 0 {name=p38 lab=T35}
C {iopin.sym} -400 1520 0 0 {name=p39 lab=T36}
C {iopin.sym} -400 1560 0 0 {name=p40 lab=T37}
C {iopin.sym} -400 1600 0 0 {name=p41 lab=T38}
C {iopin.sym} -400 1640 0 0 {name=p42 lab=T39}
C {iopin.sym} -400 1680 0 0 {name=p43 lab=T40}
C {iopin.sym} -400 1720 0 0 {name=p44 lab=T41}
C {iopin.sym} -400 1760 0 0 {name=p45 lab=T42}
C {iopin.sym} -400 1800 0 0 {name=p46 lab=T43}
C {iopin.sym} -400 1840 0 0 {name=p47 lab=T44}
C {iopin.sym} -400 1880 0 0 {name=p48 lab=T45}
C {iopin.sym} -400 1920 0 0 {name=p49 lab=T46}
C {iopin.sym} -400 1960 0 0 {name=p50 lab=T47}
C {iopin.sym} -400 2000 0 0 {name=p51 lab=T48}
C {iopin.sym} -400 2040 0 0 {name=p52 lab=T49}
C {iopin.sym} -400 2080 0 0 {name=p53 lab=T50}
C {iopin.sym} -400 2120 0 0 {name=p54 lab=T51}
C {iopin.sym} -400 2160 0 0 {name=p55 lab=T52}
C {iopin.sym} -400 2200 0 0 {name=p56 lab=T53}
C {iopin.sym} -400 2240 0 0 {name=p57 lab=T54}
C {iopin.sym} -400 2280 0 0 {name=p58 lab=T55}
C {iopin.sym} -400 2320 0 0 {name=p59 lab=T56}
C {iopin.sym} -400 2360 0 0 {name=p60 lab=T57}
C {iopin.sym} -400 2400 0 0 {name=p61 lab=T58}
C {iopin.sym} -400 2440 0 0 {name=p62 lab=T59}
C {iopin.sym} -400 2480 0 0 {name=p63 lab=T60}
C {iopin.sym} -400 2520 0 0 {name=p64 lab=T61}
C {iopin.sym} -400 2560 0 0 {name=p65 lab=T62}
C {iopin.sym} -400 2600 0 0 {name=p66 lab=T63}
C {iopin.sym} -400 2640 0 0 {name=p67 lab=VDD}
C {iopin.sym} -400 2680 0 0 {name=p68 lab=VSS}
T {T64 is VREFP. PD opens the VREFN end, where an NMOS has 0.74 V of drive at 1.08 V.} 0 -150 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MI1 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=PD}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=PDB}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {PD complement. L = 0.5 um leaks a tenth of a short PMOS while PD is high.} 40 40 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MI2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=PDB}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=PD}
C {lab_pin.sym} 320 30 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MSN l=0.13u w=40u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=T0}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=PDB}
C {lab_pin.sym} 620 30 0 0 {name=l11 lab=VREFN}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=VSS}
T {opens the ladder under PD, 0.3 % of its 13.8 kOhm} 640 40 0 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 300 0 0 {name=R0 w=2e-6 l=1.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 270 0 0 {name=l13 lab=T1}
C {lab_pin.sym} 0 330 0 0 {name=l14 lab=T0}
T {216 Ohm, 6.25 mV at 0.4 V, low enough that the taps recover from kickback within a period} 40 340 0 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 300 300 0 0 {name=R1 w=2e-6 l=1.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 270 0 0 {name=l15 lab=T2}
C {lab_pin.sym} 300 330 0 0 {name=l16 lab=T1}
C {sg13g2_pr/rppd.sym} 600 300 0 0 {name=R2 w=2e-6 l=1.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 270 0 0 {name=l17 lab=T3}
C {lab_pin.sym} 600 330 0 0 {name=l18 lab=T2}
C {sg13g2_pr/rppd.sym} 900 300 0 0 {name=R3 w=2e-6 l=1.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 270 0 0 {name=l19 lab=T4}
C {lab_pin.sym} 900 330 0 0 {name=l20 lab=T3}
C {sg13g2_pr/rppd.sym} 1200 300 0 0 {name=R4 w=2e-6 l=1.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 270 0 0 {name=l21 lab=T5}
C {lab_pin.sym} 1200 330 0 0 {name=l22 lab=T4}
C {sg13g2_pr/rppd.sym} 1500 300 0 0 {name=R5 w=2e-6 l=1.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 270 0 0 {name=l23 lab=T6}
C {lab_pin.sym} 1500 330 0 0 {name=l24 lab=T5}
C {sg13g2_pr/rppd.sym} 1800 300 0 0 {name=R6 w=2e-6 l=1.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 270 0 0 {name=l25 lab=T7}
C {lab_pin.sym} 1800 330 0 0 {name=l26 lab=T6}
C {sg13g2_pr/rppd.sym} 2100 300 0 0 {name=R7 w=2e-6 l=1.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 270 0 0 {name=l27 lab=T8}
C {lab_pin.sym} 2100 330 0 0 {name=l28 lab=T7}
C {sg13g2_pr/rppd.sym} 0 600 0 0 {name=R8 w=2e-6 l=1.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 570 0 0 {name=l29 lab=T9}
C {lab_pin.sym} 0 630 0 0 {name=l30 lab=T8}
C {sg13g2_pr/rppd.sym} 300 600 0 0 {name=R9 w=2e-6 l=1.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 570 0 0 {name=l31 lab=T10}
C {lab_pin.sym} 300 630 0 0 {name=l32 lab=T9}
C {sg13g2_pr/rppd.sym} 600 600 0 0 {name=R10 w=2e-6 l=1.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 570 0 0 {name=l33 lab=T11}
C {lab_pin.sym} 600 630 0 0 {name=l34 lab=T10}
C {sg13g2_pr/rppd.sym} 900 600 0 0 {name=R11 w=2e-6 l=1.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 570 0 0 {name=l35 lab=T12}
C {lab_pin.sym} 900 630 0 0 {name=l36 lab=T11}
C {sg13g2_pr/rppd.sym} 1200 600 0 0 {name=R12 w=2e-6 l=1.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 570 0 0 {name=l37 lab=T13}
C {lab_pin.sym} 1200 630 0 0 {name=l38 lab=T12}
C {sg13g2_pr/rppd.sym} 1500 600 0 0 {name=R13 w=2e-6 l=1.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 570 0 0 {name=l39 lab=T14}
C {lab_pin.sym} 1500 630 0 0 {name=l40 lab=T13}
C {sg13g2_pr/rppd.sym} 1800 600 0 0 {name=R14 w=2e-6 l=1.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 570 0 0 {name=l41 lab=T15}
C {lab_pin.sym} 1800 630 0 0 {name=l42 lab=T14}
C {sg13g2_pr/rppd.sym} 2100 600 0 0 {name=R15 w=2e-6 l=1.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 570 0 0 {name=l43 lab=T16}
C {lab_pin.sym} 2100 630 0 0 {name=l44 lab=T15}
C {sg13g2_pr/rppd.sym} 0 900 0 0 {name=R16 w=2e-6 l=1.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 870 0 0 {name=l45 lab=T17}
C {lab_pin.sym} 0 930 0 0 {name=l46 lab=T16}
C {sg13g2_pr/rppd.sym} 300 900 0 0 {name=R17 w=2e-6 l=1.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 870 0 0 {name=l47 lab=T18}
C {lab_pin.sym} 300 930 0 0 {name=l48 lab=T17}
C {sg13g2_pr/rppd.sym} 600 900 0 0 {name=R18 w=2e-6 l=1.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 870 0 0 {name=l49 lab=T19}
C {lab_pin.sym} 600 930 0 0 {name=l50 lab=T18}
C {sg13g2_pr/rppd.sym} 900 900 0 0 {name=R19 w=2e-6 l=1.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 870 0 0 {name=l51 lab=T20}
C {lab_pin.sym} 900 930 0 0 {name=l52 lab=T19}
C {sg13g2_pr/rppd.sym} 1200 900 0 0 {name=R20 w=2e-6 l=1.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 870 0 0 {name=l53 lab=T21}
C {lab_pin.sym} 1200 930 0 0 {name=l54 lab=T20}
C {sg13g2_pr/rppd.sym} 1500 900 0 0 {name=R21 w=2e-6 l=1.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 870 0 0 {name=l55 lab=T22}
C {lab_pin.sym} 1500 930 0 0 {name=l56 lab=T21}
C {sg13g2_pr/rppd.sym} 1800 900 0 0 {name=R22 w=2e-6 l=1.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 870 0 0 {name=l57 lab=T23}
C {lab_pin.sym} 1800 930 0 0 {name=l58 lab=T22}
C {sg13g2_pr/rppd.sym} 2100 900 0 0 {name=R23 w=2e-6 l=1.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 870 0 0 {name=l59 lab=T24}
C {lab_pin.sym} 2100 930 0 0 {name=l60 lab=T23}
C {sg13g2_pr/rppd.sym} 0 1200 0 0 {name=R24 w=2e-6 l=1.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1170 0 0 {name=l61 lab=T25}
C {lab_pin.sym} 0 1230 0 0 {name=l62 lab=T24}
C {sg13g2_pr/rppd.sym} 300 1200 0 0 {name=R25 w=2e-6 l=1.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 1170 0 0 {name=l63 lab=T26}
C {lab_pin.sym} 300 1230 0 0 {name=l64 lab=T25}
C {sg13g2_pr/rppd.sym} 600 1200 0 0 {name=R26 w=2e-6 l=1.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 1170 0 0 {name=l65 lab=T27}
C {lab_pin.sym} 600 1230 0 0 {name=l66 lab=T26}
C {sg13g2_pr/rppd.sym} 900 1200 0 0 {name=R27 w=2e-6 l=1.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 1170 0 0 {name=l67 lab=T28}
C {lab_pin.sym} 900 1230 0 0 {name=l68 lab=T27}
C {sg13g2_pr/rppd.sym} 1200 1200 0 0 {name=R28 w=2e-6 l=1.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 1170 0 0 {name=l69 lab=T29}
C {lab_pin.sym} 1200 1230 0 0 {name=l70 lab=T28}
C {sg13g2_pr/rppd.sym} 1500 1200 0 0 {name=R29 w=2e-6 l=1.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 1170 0 0 {name=l71 lab=T30}
C {lab_pin.sym} 1500 1230 0 0 {name=l72 lab=T29}
C {sg13g2_pr/rppd.sym} 1800 1200 0 0 {name=R30 w=2e-6 l=1.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 1170 0 0 {name=l73 lab=T31}
C {lab_pin.sym} 1800 1230 0 0 {name=l74 lab=T30}
C {sg13g2_pr/rppd.sym} 2100 1200 0 0 {name=R31 w=2e-6 l=1.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 1170 0 0 {name=l75 lab=T32}
C {lab_pin.sym} 2100 1230 0 0 {name=l76 lab=T31}
C {sg13g2_pr/rppd.sym} 0 1500 0 0 {name=R32 w=2e-6 l=1.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1470 0 0 {name=l77 lab=T33}
C {lab_pin.sym} 0 1530 0 0 {name=l78 lab=T32}
C {sg13g2_pr/rppd.sym} 300 1500 0 0 {name=R33 w=2e-6 l=1.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 1470 0 0 {name=l79 lab=T34}
C {lab_pin.sym} 300 1530 0 0 {name=l80 lab=T33}
C {sg13g2_pr/rppd.sym} 600 1500 0 0 {name=R34 w=2e-6 l=1.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 1470 0 0 {name=l81 lab=T35}
C {lab_pin.sym} 600 1530 0 0 {name=l82 lab=T34}
C {sg13g2_pr/rppd.sym} 900 1500 0 0 {name=R35 w=2e-6 l=1.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 1470 0 0 {name=l83 lab=T36}
C {lab_pin.sym} 900 1530 0 0 {name=l84 lab=T35}
C {sg13g2_pr/rppd.sym} 1200 1500 0 0 {name=R36 w=2e-6 l=1.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 1470 0 0 {name=l85 lab=T37}
C {lab_pin.sym} 1200 1530 0 0 {name=l86 lab=T36}
C {sg13g2_pr/rppd.sym} 1500 1500 0 0 {name=R37 w=2e-6 l=1.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 1470 0 0 {name=l87 lab=T38}
C {lab_pin.sym} 1500 1530 0 0 {name=l88 lab=T37}
C {sg13g2_pr/rppd.sym} 1800 1500 0 0 {name=R38 w=2e-6 l=1.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 1470 0 0 {name=l89 lab=T39}
C {lab_pin.sym} 1800 1530 0 0 {name=l90 lab=T38}
C {sg13g2_pr/rppd.sym} 2100 1500 0 0 {name=R39 w=2e-6 l=1.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 1470 0 0 {name=l91 lab=T40}
C {lab_pin.sym} 2100 1530 0 0 {name=l92 lab=T39}
C {sg13g2_pr/rppd.sym} 0 1800 0 0 {name=R40 w=2e-6 l=1.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1770 0 0 {name=l93 lab=T41}
C {lab_pin.sym} 0 1830 0 0 {name=l94 lab=T40}
C {sg13g2_pr/rppd.sym} 300 1800 0 0 {name=R41 w=2e-6 l=1.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 1770 0 0 {name=l95 lab=T42}
C {lab_pin.sym} 300 1830 0 0 {name=l96 lab=T41}
C {sg13g2_pr/rppd.sym} 600 1800 0 0 {name=R42 w=2e-6 l=1.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 1770 0 0 {name=l97 lab=T43}
C {lab_pin.sym} 600 1830 0 0 {name=l98 lab=T42}
C {sg13g2_pr/rppd.sym} 900 1800 0 0 {name=R43 w=2e-6 l=1.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 1770 0 0 {name=l99 lab=T44}
C {lab_pin.sym} 900 1830 0 0 {name=l100 lab=T43}
C {sg13g2_pr/rppd.sym} 1200 1800 0 0 {name=R44 w=2e-6 l=1.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 1770 0 0 {name=l101 lab=T45}
C {lab_pin.sym} 1200 1830 0 0 {name=l102 lab=T44}
C {sg13g2_pr/rppd.sym} 1500 1800 0 0 {name=R45 w=2e-6 l=1.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 1770 0 0 {name=l103 lab=T46}
C {lab_pin.sym} 1500 1830 0 0 {name=l104 lab=T45}
C {sg13g2_pr/rppd.sym} 1800 1800 0 0 {name=R46 w=2e-6 l=1.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 1770 0 0 {name=l105 lab=T47}
C {lab_pin.sym} 1800 1830 0 0 {name=l106 lab=T46}
C {sg13g2_pr/rppd.sym} 2100 1800 0 0 {name=R47 w=2e-6 l=1.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 1770 0 0 {name=l107 lab=T48}
C {lab_pin.sym} 2100 1830 0 0 {name=l108 lab=T47}
C {sg13g2_pr/rppd.sym} 0 2100 0 0 {name=R48 w=2e-6 l=1.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2070 0 0 {name=l109 lab=T49}
C {lab_pin.sym} 0 2130 0 0 {name=l110 lab=T48}
C {sg13g2_pr/rppd.sym} 300 2100 0 0 {name=R49 w=2e-6 l=1.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 2070 0 0 {name=l111 lab=T50}
C {lab_pin.sym} 300 2130 0 0 {name=l112 lab=T49}
C {sg13g2_pr/rppd.sym} 600 2100 0 0 {name=R50 w=2e-6 l=1.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 2070 0 0 {name=l113 lab=T51}
C {lab_pin.sym} 600 2130 0 0 {name=l114 lab=T50}
C {sg13g2_pr/rppd.sym} 900 2100 0 0 {name=R51 w=2e-6 l=1.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 2070 0 0 {name=l115 lab=T52}
C {lab_pin.sym} 900 2130 0 0 {name=l116 lab=T51}
C {sg13g2_pr/rppd.sym} 1200 2100 0 0 {name=R52 w=2e-6 l=1.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 2070 0 0 {name=l117 lab=T53}
C {lab_pin.sym} 1200 2130 0 0 {name=l118 lab=T52}
C {sg13g2_pr/rppd.sym} 1500 2100 0 0 {name=R53 w=2e-6 l=1.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 2070 0 0 {name=l119 lab=T54}
C {lab_pin.sym} 1500 2130 0 0 {name=l120 lab=T53}
C {sg13g2_pr/rppd.sym} 1800 2100 0 0 {name=R54 w=2e-6 l=1.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 2070 0 0 {name=l121 lab=T55}
C {lab_pin.sym} 1800 2130 0 0 {name=l122 lab=T54}
C {sg13g2_pr/rppd.sym} 2100 2100 0 0 {name=R55 w=2e-6 l=1.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 2070 0 0 {name=l123 lab=T56}
C {lab_pin.sym} 2100 2130 0 0 {name=l124 lab=T55}
C {sg13g2_pr/rppd.sym} 0 2400 0 0 {name=R56 w=2e-6 l=1.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2370 0 0 {name=l125 lab=T57}
C {lab_pin.sym} 0 2430 0 0 {name=l126 lab=T56}
C {sg13g2_pr/rppd.sym} 300 2400 0 0 {name=R57 w=2e-6 l=1.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 2370 0 0 {name=l127 lab=T58}
C {lab_pin.sym} 300 2430 0 0 {name=l128 lab=T57}
C {sg13g2_pr/rppd.sym} 600 2400 0 0 {name=R58 w=2e-6 l=1.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 2370 0 0 {name=l129 lab=T59}
C {lab_pin.sym} 600 2430 0 0 {name=l130 lab=T58}
C {sg13g2_pr/rppd.sym} 900 2400 0 0 {name=R59 w=2e-6 l=1.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 2370 0 0 {name=l131 lab=T60}
C {lab_pin.sym} 900 2430 0 0 {name=l132 lab=T59}
C {sg13g2_pr/rppd.sym} 1200 2400 0 0 {name=R60 w=2e-6 l=1.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 2370 0 0 {name=l133 lab=T61}
C {lab_pin.sym} 1200 2430 0 0 {name=l134 lab=T60}
C {sg13g2_pr/rppd.sym} 1500 2400 0 0 {name=R61 w=2e-6 l=1.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 2370 0 0 {name=l135 lab=T62}
C {lab_pin.sym} 1500 2430 0 0 {name=l136 lab=T61}
C {sg13g2_pr/rppd.sym} 1800 2400 0 0 {name=R62 w=2e-6 l=1.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 2370 0 0 {name=l137 lab=T63}
C {lab_pin.sym} 1800 2430 0 0 {name=l138 lab=T62}
C {sg13g2_pr/rppd.sym} 2100 2400 0 0 {name=R63 w=2e-6 l=1.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 2370 0 0 {name=l139 lab=VREFP}
C {lab_pin.sym} 2100 2430 0 0 {name=l140 lab=T63}
