v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {fe_rail.sch   reference rails of the DAC1 units, on in phase 2} -400 -300 0 0 0 0.15 0.15 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=PH}
C {ipin.sym} -400 40 0 0 {name=p2 lab=PHB}
C {iopin.sym} -400 80 0 0 {name=p3 lab=VREFP}
C {iopin.sym} -400 120 0 0 {name=p4 lab=VREFN}
C {iopin.sym} -400 160 0 0 {name=p5 lab=HP}
C {iopin.sym} -400 200 0 0 {name=p6 lab=LP}
C {iopin.sym} -400 240 0 0 {name=p7 lab=HN}
C {iopin.sym} -400 280 0 0 {name=p8 lab=LN}
C {iopin.sym} -400 320 0 0 {name=p9 lab=VDD}
C {iopin.sym} -400 360 0 0 {name=p10 lab=VSS}
T {The rails float in phase 1, while the Cs plates they touch track the input} -400 -200 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MHP l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=lMHP1 lab=HP}
C {lab_pin.sym} -20 0 0 0 {name=lMHP2 lab=PHB}
C {lab_pin.sym} 20 30 0 0 {name=lMHP3 lab=VREFP}
C {lab_pin.sym} 20 0 0 0 {name=lMHP4 lab=VDD}
T {eight unit switches wide, so all eight units on one rail settle in twice a unit's tau} 40 40 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MLP l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=lMLP1 lab=LP}
C {lab_pin.sym} 280 0 0 0 {name=lMLP2 lab=PH}
C {lab_pin.sym} 320 30 0 0 {name=lMLP3 lab=VREFN}
C {lab_pin.sym} 320 0 0 0 {name=lMLP4 lab=VSS}
T {as MHP} 340 40 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MHN l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=lMHN1 lab=HN}
C {lab_pin.sym} 580 0 0 0 {name=lMHN2 lab=PHB}
C {lab_pin.sym} 620 30 0 0 {name=lMHN3 lab=VREFP}
C {lab_pin.sym} 620 0 0 0 {name=lMHN4 lab=VDD}
T {as MHP} 640 40 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=MLN l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=lMLN1 lab=LN}
C {lab_pin.sym} 880 0 0 0 {name=lMLN2 lab=PH}
C {lab_pin.sym} 920 30 0 0 {name=lMLN3 lab=VREFN}
C {lab_pin.sym} 920 0 0 0 {name=lMLN4 lab=VSS}
T {as MHP} 940 40 0 0 0 0.15 0.15 {}
