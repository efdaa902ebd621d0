v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {fe_dac_unit.sch   differential DAC and Cs unit, switches and plates} -400 -300 0 0 0 0.15 0.15 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=BP}
C {iopin.sym} -400 40 0 0 {name=p2 lab=BN}
C {iopin.sym} -400 80 0 0 {name=p3 lab=TP}
C {iopin.sym} -400 120 0 0 {name=p4 lab=TN}
C {ipin.sym} -400 160 0 0 {name=p5 lab=GP}
C {ipin.sym} -400 200 0 0 {name=p6 lab=GN}
C {iopin.sym} -400 240 0 0 {name=p7 lab=HP}
C {iopin.sym} -400 280 0 0 {name=p8 lab=LP}
C {iopin.sym} -400 320 0 0 {name=p9 lab=HN}
C {iopin.sym} -400 360 0 0 {name=p10 lab=LN}
C {iopin.sym} -400 400 0 0 {name=p11 lab=VDD}
C {iopin.sym} -400 440 0 0 {name=p12 lab=VSS}
T {Each half is a switch pair on one gate: low picks the high reference H, high picks the low reference L} -400 -200 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MSPP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=lMSPP1 lab=BP}
C {lab_pin.sym} -20 0 0 0 {name=lMSPP2 lab=GP}
C {lab_pin.sym} 20 30 0 0 {name=lMSPP3 lab=HP}
C {lab_pin.sym} 20 0 0 0 {name=lMSPP4 lab=VDD}
T {0.74 V of drive at 1.08 V, tau 0.3 ns on 120 fF} 40 40 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MSNP l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=lMSNP1 lab=BP}
C {lab_pin.sym} 280 0 0 0 {name=lMSNP2 lab=GP}
C {lab_pin.sym} 320 30 0 0 {name=lMSNP3 lab=LP}
C {lab_pin.sym} 320 0 0 0 {name=lMSNP4 lab=VSS}
T {half the PMOS width, equal on-resistance} 340 40 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MSPN l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=lMSPN1 lab=BN}
C {lab_pin.sym} 580 0 0 0 {name=lMSPN2 lab=GN}
C {lab_pin.sym} 620 30 0 0 {name=lMSPN3 lab=HN}
C {lab_pin.sym} 620 0 0 0 {name=lMSPN4 lab=VDD}
T {as MSPP} 640 40 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=MSNN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=lMSNN1 lab=BN}
C {lab_pin.sym} 880 0 0 0 {name=lMSNN2 lab=GN}
C {lab_pin.sym} 920 30 0 0 {name=lMSNN3 lab=LN}
C {lab_pin.sym} 920 0 0 0 {name=lMSNN4 lab=VSS}
T {as MSNP} 940 40 0 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 0 300 0 0 {name=CP0 model=cap_cmim w=5.16e-6 l=5.16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 270 0 0 {name=lCP0a lab=TP}
C {lab_pin.sym} 0 330 0 0 {name=lCP0b lab=BP}
T {separate cells, own mismatch draw} 40 340 0 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 300 300 0 0 {name=CP1 model=cap_cmim w=5.16e-6 l=5.16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 270 0 0 {name=lCP1a lab=TP}
C {lab_pin.sym} 300 330 0 0 {name=lCP1b lab=BP}
C {sg13g2_pr/cap_cmim.sym} 600 300 0 0 {name=CP2 model=cap_cmim w=5.16e-6 l=5.16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 270 0 0 {name=lCP2a lab=TP}
C {lab_pin.sym} 600 330 0 0 {name=lCP2b lab=BP}
C {sg13g2_pr/cap_cmim.sym} 900 300 0 0 {name=CN0 model=cap_cmim w=5.16e-6 l=5.16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 270 0 0 {name=lCN0a lab=TN}
C {lab_pin.sym} 900 330 0 0 {name=lCN0b lab=BN}
C {sg13g2_pr/cap_cmim.sym} 1200 300 0 0 {name=CN1 model=cap_cmim w=5.16e-6 l=5.16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 270 0 0 {name=lCN1a lab=TN}
C {lab_pin.sym} 1200 330 0 0 {name=lCN1b lab=BN}
C {sg13g2_pr/cap_cmim.sym} 1500 300 0 0 {name=CN2 model=cap_cmim w=5.16e-6 l=5.16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 270 0 0 {name=lCN2a lab=TN}
C {lab_pin.sym} 1500 330 0 0 {name=lCN2b lab=BN}
