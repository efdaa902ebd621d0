v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN1 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {NB diode of the distribution, 10 uA} 40 -110 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=NB}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=NB}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 0 0 0 {name=MN2 l=1u w=2u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
T {K = 4 against MN1} 400 -110 0 0 0.2 0.2 {}
C {lab_pin.sym} 380 -30 0 0 {name=l5 lab=PC}
C {lab_pin.sym} 340 0 0 0 {name=l6 lab=NB}
C {lab_pin.sym} 380 30 0 0 {name=l7 lab=NS}
C {lab_pin.sym} 380 0 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/rppd.sym} 720 0 0 0 {name=RS w=1e-6 l=39u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {10 kOhm, sets 10 uA at tt} 760 -110 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 -30 0 0 {name=l9 lab=NS}
C {lab_pin.sym} 720 30 0 0 {name=l10 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 0 0 0 {name=MP1 l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {long core mirror, so both branches carry the same current} 1120 -110 0 0 0.2 0.2 {}
C {lab_pin.sym} 1100 -30 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 1060 0 0 0 {name=l12 lab=PC}
C {lab_pin.sym} 1100 30 0 0 {name=l13 lab=PC}
C {lab_pin.sym} 1100 0 0 0 {name=l14 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 0 0 0 {name=MP2 l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {1:1 with MP1} 1480 -110 0 0 0.2 0.2 {}
C {lab_pin.sym} 1460 -30 0 0 {name=l15 lab=VDD}
C {lab_pin.sym} 1420 0 0 0 {name=l16 lab=PC}
C {lab_pin.sym} 1460 30 0 0 {name=l17 lab=NB}
C {lab_pin.sym} 1460 0 0 0 {name=l18 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=MN12 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {1:1 copy of MN1} 1840 -110 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 -30 0 0 {name=l19 lab=PB}
C {lab_pin.sym} 1780 0 0 0 {name=l20 lab=NB}
C {lab_pin.sym} 1820 30 0 0 {name=l21 lab=VSS}
C {lab_pin.sym} 1820 0 0 0 {name=l22 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 320 0 0 {name=MP9 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {PB diode of the distribution, 10 uA} 40 210 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 290 0 0 {name=l23 lab=VDD}
C {lab_pin.sym} -20 320 0 0 {name=l24 lab=PB}
C {lab_pin.sym} 20 350 0 0 {name=l25 lab=PB}
C {lab_pin.sym} 20 320 0 0 {name=l26 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 320 0 0 {name=MP3 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {weak pull-up, about 0.3 uA while running} 400 210 0 0 0.2 0.2 {}
C {lab_pin.sym} 380 290 0 0 {name=l27 lab=VDD}
C {lab_pin.sym} 340 320 0 0 {name=l28 lab=PD}
C {lab_pin.sym} 380 350 0 0 {name=l29 lab=SU}
C {lab_pin.sym} 380 320 0 0 {name=l30 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 320 0 0 {name=MN3 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {outruns MP3 once NB is up} 760 210 0 0 0.2 0.2 {}
C {lab_pin.sym} 740 290 0 0 {name=l31 lab=SU}
C {lab_pin.sym} 700 320 0 0 {name=l32 lab=NB}
C {lab_pin.sym} 740 350 0 0 {name=l33 lab=VSS}
C {lab_pin.sym} 740 320 0 0 {name=l34 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 320 0 0 {name=MN4 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {pushes current from PC into NB while SU is high} 1120 210 0 0 0.2 0.2 {}
C {lab_pin.sym} 1100 290 0 0 {name=l35 lab=PC}
C {lab_pin.sym} 1060 320 0 0 {name=l36 lab=SU}
C {lab_pin.sym} 1100 350 0 0 {name=l37 lab=NB}
C {lab_pin.sym} 1100 320 0 0 {name=l38 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 320 0 0 {name=MN5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {start-up off under PD} 1480 210 0 0 0.2 0.2 {}
C {lab_pin.sym} 1460 290 0 0 {name=l39 lab=SU}
C {lab_pin.sym} 1420 320 0 0 {name=l40 lab=PD}
C {lab_pin.sym} 1460 350 0 0 {name=l41 lab=VSS}
C {lab_pin.sym} 1460 320 0 0 {name=l42 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 320 0 0 {name=MN6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {NB to VSS under PD} 1840 210 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 290 0 0 {name=l43 lab=NB}
C {lab_pin.sym} 1780 320 0 0 {name=l44 lab=PD}
C {lab_pin.sym} 1820 350 0 0 {name=l45 lab=VSS}
C {lab_pin.sym} 1820 320 0 0 {name=l46 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 640 0 0 {name=MP6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {PB to VDD under PD} 40 530 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 610 0 0 {name=l47 lab=VDD}
C {lab_pin.sym} -20 640 0 0 {name=l48 lab=PDB}
C {lab_pin.sym} 20 670 0 0 {name=l49 lab=PB}
C {lab_pin.sym} 20 640 0 0 {name=l50 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 640 0 0 {name=MP10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {core off under PD} 400 530 0 0 0.2 0.2 {}
C {lab_pin.sym} 380 610 0 0 {name=l51 lab=VDD}
C {lab_pin.sym} 340 640 0 0 {name=l52 lab=PDB}
C {lab_pin.sym} 380 670 0 0 {name=l53 lab=PC}
C {lab_pin.sym} 380 640 0 0 {name=l54 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 640 0 0 {name=MP7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {PD inverter} 760 530 0 0 0.2 0.2 {}
C {lab_pin.sym} 740 610 0 0 {name=l55 lab=VDD}
C {lab_pin.sym} 700 640 0 0 {name=l56 lab=PD}
C {lab_pin.sym} 740 670 0 0 {name=l57 lab=PDB}
C {lab_pin.sym} 740 640 0 0 {name=l58 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 640 0 0 {name=MN7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {PD inverter} 1120 530 0 0 0.2 0.2 {}
C {lab_pin.sym} 1100 610 0 0 {name=l59 lab=PDB}
C {lab_pin.sym} 1060 640 0 0 {name=l60 lab=PD}
C {lab_pin.sym} 1100 670 0 0 {name=l61 lab=VSS}
C {lab_pin.sym} 1100 640 0 0 {name=l62 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 640 0 0 {name=MP8 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {10 uA} 1480 530 0 0 0.2 0.2 {}
C {lab_pin.sym} 1460 610 0 0 {name=l63 lab=VDD}
C {lab_pin.sym} 1420 640 0 0 {name=l64 lab=PB}
C {lab_pin.sym} 1460 670 0 0 {name=l65 lab=VG}
C {lab_pin.sym} 1460 640 0 0 {name=l66 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 640 0 0 {name=MN8 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {level shift, matched to MN9} 1840 530 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 610 0 0 {name=l67 lab=VG}
C {lab_pin.sym} 1780 640 0 0 {name=l68 lab=VG}
C {lab_pin.sym} 1820 670 0 0 {name=l69 lab=VV}
C {lab_pin.sym} 1820 640 0 0 {name=l70 lab=VSS}
C {sg13g2_pr/rppd.sym} 0 960 0 0 {name=RV w=0.5e-6 l=53u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {27.6 kOhm, VCMI near 0.30 V at 10 uA} 40 850 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 930 0 0 {name=l71 lab=VV}
C {lab_pin.sym} 0 990 0 0 {name=l72 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 960 0 0 {name=MN9 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {follower, sources the reset charge} 400 850 0 0 0.2 0.2 {}
C {lab_pin.sym} 380 930 0 0 {name=l73 lab=VDD}
C {lab_pin.sym} 340 960 0 0 {name=l74 lab=VG}
C {lab_pin.sym} 380 990 0 0 {name=l75 lab=VCMI}
C {lab_pin.sym} 380 960 0 0 {name=l76 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 960 0 0 {name=MN10 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {10 uA sink, same density as MN8} 760 850 0 0 0.2 0.2 {}
C {lab_pin.sym} 740 930 0 0 {name=l77 lab=VCMI}
C {lab_pin.sym} 700 960 0 0 {name=l78 lab=NB}
C {lab_pin.sym} 740 990 0 0 {name=l79 lab=VSS}
C {lab_pin.sym} 740 960 0 0 {name=l80 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 960 0 0 {name=MN11 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {keeps the follower off under PD} 1120 850 0 0 0.2 0.2 {}
C {lab_pin.sym} 1100 930 0 0 {name=l81 lab=VG}
C {lab_pin.sym} 1060 960 0 0 {name=l82 lab=PD}
C {lab_pin.sym} 1100 990 0 0 {name=l83 lab=VSS}
C {lab_pin.sym} 1100 960 0 0 {name=l84 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1440 960 0 0 {name=CRES model=cap_cmim w=5.16e-6 l=5.16e-6 m=25 spiceprefix=X}
T {1 pF reservoir against the per-cycle reset} 1480 850 0 0 0.2 0.2 {}
C {lab_pin.sym} 1440 930 0 0 {name=l85 lab=VCMI}
C {lab_pin.sym} 1440 990 0 0 {name=l86 lab=VSS}
C {ipin.sym} -600 0 0 0 {name=p1 lab=PD}
C {opin.sym} -600 80 0 0 {name=p2 lab=NB}
C {opin.sym} -600 160 0 0 {name=p3 lab=PB}
C {opin.sym} -600 240 0 0 {name=p4 lab=VCMI}
C {iopin.sym} -600 320 0 0 {name=p5 lab=VDD}
C {iopin.sym} -600 400 0 0 {name=p6 lab=VSS}
