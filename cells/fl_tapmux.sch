v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {fl_tapmux.sch   4:1 tap mux for the dither} -400 -300 0 0 0 0.15 0.15 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=T0}
C {iopin.sym} -400 40 0 0 {name=p2 lab=T1}
C {iopin.sym} -400 80 0 0 {name=p3 lab=T2}
C {iopin.sym} -400 120 0 0 {name=p4 lab=T3}
C {iopin.sym} -400 160 0 0 {name=p5 lab=OUT}
C {ipin.sym} -400 200 0 0 {name=p6 lab=S0}
C {ipin.sym} -400 240 0 0 {name=p7 lab=S1}
C {ipin.sym} -400 280 0 0 {name=p8 lab=S2}
C {ipin.sym} -400 320 0 0 {name=p9 lab=S3}
C {ipin.sym} -400 360 0 0 {name=p10 lab=SB0}
C {ipin.sym} -400 400 0 0 {name=p11 lab=SB1}
C {ipin.sym} -400 440 0 0 {name=p12 lab=SB2}
C {ipin.sym} -400 480 0 0 {name=p13 lab=SB3}
C {iopin.sym} -400 520 0 0 {name=p14 lab=VDD}
C {iopin.sym} -400 560 0 0 {name=p15 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=OUT}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=S0}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=T0}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {transmission gate per dither code} 40 40 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MP0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=T0}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=SB0}
C {lab_pin.sym} 320 30 0 0 {name=l7 lab=OUT}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=OUT}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=S1}
C {lab_pin.sym} 620 30 0 0 {name=l11 lab=T1}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=MP1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l13 lab=T1}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=SB1}
C {lab_pin.sym} 920 30 0 0 {name=l15 lab=OUT}
C {lab_pin.sym} 920 0 0 0 {name=l16 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l17 lab=OUT}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=S2}
C {lab_pin.sym} 1220 30 0 0 {name=l19 lab=T2}
C {lab_pin.sym} 1220 0 0 0 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=MP2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l21 lab=T2}
C {lab_pin.sym} 1480 0 0 0 {name=l22 lab=SB2}
C {lab_pin.sym} 1520 30 0 0 {name=l23 lab=OUT}
C {lab_pin.sym} 1520 0 0 0 {name=l24 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=MN3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l25 lab=OUT}
C {lab_pin.sym} 1780 0 0 0 {name=l26 lab=S3}
C {lab_pin.sym} 1820 30 0 0 {name=l27 lab=T3}
C {lab_pin.sym} 1820 0 0 0 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 0 0 0 {name=MP3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 0 {name=l29 lab=T3}
C {lab_pin.sym} 2080 0 0 0 {name=l30 lab=SB3}
C {lab_pin.sym} 2120 30 0 0 {name=l31 lab=OUT}
C {lab_pin.sym} 2120 0 0 0 {name=l32 lab=VDD}
