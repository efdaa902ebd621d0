v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {long L sets the node charge for 5 MHz at 3 uA} 40 -110 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VR}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IP}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=ON}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VR}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 0 0 0 {name=MN1 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {half of MP1 width for a centred threshold} 400 -110 0 0 0.2 0.2 {}
C {lab_pin.sym} 380 -30 0 0 {name=l5 lab=ON}
C {lab_pin.sym} 340 0 0 0 {name=l6 lab=IP}
C {lab_pin.sym} 380 30 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 380 0 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 0 0 0 {name=MP2 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as MP1} 760 -110 0 0 0.2 0.2 {}
C {lab_pin.sym} 740 -30 0 0 {name=l9 lab=VR}
C {lab_pin.sym} 700 0 0 0 {name=l10 lab=IN}
C {lab_pin.sym} 740 30 0 0 {name=l11 lab=OP}
C {lab_pin.sym} 740 0 0 0 {name=l12 lab=VR}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 0 0 0 {name=MN2 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as MN1} 1120 -110 0 0 0.2 0.2 {}
C {lab_pin.sym} 1100 -30 0 0 {name=l13 lab=OP}
C {lab_pin.sym} 1060 0 0 0 {name=l14 lab=IN}
C {lab_pin.sym} 1100 30 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 1100 0 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 0 0 0 {name=MP3 l=2u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {weak latch keeps OP and ON complementary} 1480 -110 0 0 0.2 0.2 {}
C {lab_pin.sym} 1460 -30 0 0 {name=l17 lab=VR}
C {lab_pin.sym} 1420 0 0 0 {name=l18 lab=OP}
C {lab_pin.sym} 1460 30 0 0 {name=l19 lab=ON}
C {lab_pin.sym} 1460 0 0 0 {name=l20 lab=VR}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=MN3 l=2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {weak, little crowbar charge} 1840 -110 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 -30 0 0 {name=l21 lab=ON}
C {lab_pin.sym} 1780 0 0 0 {name=l22 lab=OP}
C {lab_pin.sym} 1820 30 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 1820 0 0 0 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 320 0 0 {name=MP4 l=2u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as MP3} 40 210 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 290 0 0 {name=l25 lab=VR}
C {lab_pin.sym} -20 320 0 0 {name=l26 lab=ON}
C {lab_pin.sym} 20 350 0 0 {name=l27 lab=OP}
C {lab_pin.sym} 20 320 0 0 {name=l28 lab=VR}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 320 0 0 {name=MN4 l=2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as MN3} 400 210 0 0 0.2 0.2 {}
C {lab_pin.sym} 380 290 0 0 {name=l29 lab=OP}
C {lab_pin.sym} 340 320 0 0 {name=l30 lab=ON}
C {lab_pin.sym} 380 350 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 380 320 0 0 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 320 0 0 {name=MN5 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {restorer input, must beat the limited pull-up at the lowest VR} 760 210 0 0 0.2 0.2 {}
C {lab_pin.sym} 740 290 0 0 {name=l33 lab=X}
C {lab_pin.sym} 700 320 0 0 {name=l34 lab=OP}
C {lab_pin.sym} 740 350 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 740 320 0 0 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 320 0 0 {name=MN6 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as MN5} 1120 210 0 0 0.2 0.2 {}
C {lab_pin.sym} 1100 290 0 0 {name=l37 lab=XB}
C {lab_pin.sym} 1060 320 0 0 {name=l38 lab=ON}
C {lab_pin.sym} 1100 350 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 1100 320 0 0 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 320 0 0 {name=MP5 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {cross-coupled pull-up, current set by MP7} 1480 210 0 0 0.2 0.2 {}
C {lab_pin.sym} 1460 290 0 0 {name=l41 lab=T}
C {lab_pin.sym} 1420 320 0 0 {name=l42 lab=XB}
C {lab_pin.sym} 1460 350 0 0 {name=l43 lab=X}
C {lab_pin.sym} 1460 320 0 0 {name=l44 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 320 0 0 {name=MP6 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as MP5} 1840 210 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 290 0 0 {name=l45 lab=T}
C {lab_pin.sym} 1780 320 0 0 {name=l46 lab=X}
C {lab_pin.sym} 1820 350 0 0 {name=l47 lab=XB}
C {lab_pin.sym} 1820 320 0 0 {name=l48 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 640 0 0 {name=MP7 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {5 uA from PB caps the pull-up, so a low ring swing still flips the latch} 40 530 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 610 0 0 {name=l49 lab=VDD}
C {lab_pin.sym} -20 640 0 0 {name=l50 lab=PB}
C {lab_pin.sym} 20 670 0 0 {name=l51 lab=T}
C {lab_pin.sym} 20 640 0 0 {name=l52 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 640 0 0 {name=MP8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {drives the sampler D pin} 400 530 0 0 0.2 0.2 {}
C {lab_pin.sym} 380 610 0 0 {name=l53 lab=VDD}
C {lab_pin.sym} 340 640 0 0 {name=l54 lab=X}
C {lab_pin.sym} 380 670 0 0 {name=l55 lab=PH}
C {lab_pin.sym} 380 640 0 0 {name=l56 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 640 0 0 {name=MN8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {half of MP8} 760 530 0 0 0.2 0.2 {}
C {lab_pin.sym} 740 610 0 0 {name=l57 lab=PH}
C {lab_pin.sym} 700 640 0 0 {name=l58 lab=X}
C {lab_pin.sym} 740 670 0 0 {name=l59 lab=VSS}
C {lab_pin.sym} 740 640 0 0 {name=l60 lab=VSS}
C {ipin.sym} -600 0 0 0 {name=p1 lab=IP}
C {ipin.sym} -600 80 0 0 {name=p2 lab=IN}
C {opin.sym} -600 160 0 0 {name=p3 lab=OP}
C {opin.sym} -600 240 0 0 {name=p4 lab=ON}
C {opin.sym} -600 320 0 0 {name=p5 lab=PH}
C {ipin.sym} -600 400 0 0 {name=p6 lab=PB}
C {iopin.sym} -600 480 0 0 {name=p7 lab=VR}
C {iopin.sym} -600 560 0 0 {name=p8 lab=VDD}
C {iopin.sym} -600 640 0 0 {name=p9 lab=VSS}
