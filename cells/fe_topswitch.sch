v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {fe_topswitch.sch   top-plate switches of one side} -400 -300 0 0 0 0.15 0.15 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=TOP}
C {iopin.sym} -400 40 0 0 {name=p2 lab=VCMI}
C {iopin.sym} -400 80 0 0 {name=p3 lab=SUM}
C {ipin.sym} -400 120 0 0 {name=p4 lab=PHI1E}
C {ipin.sym} -400 160 0 0 {name=p5 lab=PHI2E}
C {iopin.sym} -400 200 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MV l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=TOP}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=PHI1E}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=VCMI}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {200 Ohm at 0.78 V drive, 2 pF of top plates} 40 40 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MS l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=TOP}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=PHI2E}
C {lab_pin.sym} 320 30 0 0 {name=l7 lab=SUM}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=VSS}
T {same size as MV} 340 40 0 0 0 0.15 0.15 {}
