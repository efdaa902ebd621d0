v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MT l=1u w=4u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=TS}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=PB}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {16 x the PB diode, 160 uA tail} 40 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 0 0 0 {name=M1 l=0.5u w=128u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 30 0 0 {name=l5 lab=FN}
C {lab_pin.sym} 340 0 0 0 {name=l6 lab=INP}
C {lab_pin.sym} 380 -30 0 0 {name=l7 lab=TS}
C {lab_pin.sym} 380 0 0 0 {name=l8 lab=TS}
T {64 um2 a side sets the flicker floor, gm/Id 17 at 80 uA; body at source} 400 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 0 0 0 {name=M2 l=0.5u w=128u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 30 0 0 {name=l9 lab=FP}
C {lab_pin.sym} 700 0 0 0 {name=l10 lab=INN}
C {lab_pin.sym} 740 -30 0 0 {name=l11 lab=TS}
C {lab_pin.sym} 740 0 0 0 {name=l12 lab=TS}
T {matched to M1} 760 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 0 0 0 {name=MN1 l=4u w=44.8u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 -30 0 0 {name=l13 lab=FN}
C {lab_pin.sym} 1060 0 0 0 {name=l14 lab=NBS}
C {lab_pin.sym} 1100 30 0 0 {name=l15 lab=FS}
C {lab_pin.sym} 1100 0 0 0 {name=l16 lab=VSS}
T {179 um2 at gm/Id 7.8 keeps its flicker share under 20 %} 1120 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 0 0 0 {name=MN2 l=4u w=44.8u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 -30 0 0 {name=l17 lab=FP}
C {lab_pin.sym} 1420 0 0 0 {name=l18 lab=NBS}
C {lab_pin.sym} 1460 30 0 0 {name=l19 lab=FS}
C {lab_pin.sym} 1460 0 0 0 {name=l20 lab=VSS}
T {matched to MN1} 1480 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=MC1 l=0.7u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l21 lab=OUTN}
C {lab_pin.sym} 1780 0 0 0 {name=l22 lab=VCN}
C {lab_pin.sym} 1820 30 0 0 {name=l23 lab=FN}
C {lab_pin.sym} 1820 0 0 0 {name=l24 lab=VSS}
T {l=0.7u: longer cascodes cost the phi1 margin} 1840 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MC2 l=0.7u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l25 lab=OUTP}
C {lab_pin.sym} -20 300 0 0 {name=l26 lab=VCN}
C {lab_pin.sym} 20 330 0 0 {name=l27 lab=FP}
C {lab_pin.sym} 20 300 0 0 {name=l28 lab=VSS}
T {matched to MC1} 40 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 300 0 0 {name=MP1 l=0.7u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 330 0 0 {name=l29 lab=OUTN}
C {lab_pin.sym} 340 300 0 0 {name=l30 lab=VCP}
C {lab_pin.sym} 380 270 0 0 {name=l31 lab=XN}
C {lab_pin.sym} 380 300 0 0 {name=l32 lab=VDD}
T {wide for 0.2 V of Vdsat at ff} 400 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 300 0 0 {name=MP2 l=0.7u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 330 0 0 {name=l33 lab=OUTP}
C {lab_pin.sym} 700 300 0 0 {name=l34 lab=VCP}
C {lab_pin.sym} 740 270 0 0 {name=l35 lab=XP}
C {lab_pin.sym} 740 300 0 0 {name=l36 lab=VDD}
T {matched to MP1} 760 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 300 0 0 {name=MS1 l=2u w=32u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 330 0 0 {name=l37 lab=XN}
C {lab_pin.sym} 1060 300 0 0 {name=l38 lab=CMC}
C {lab_pin.sym} 1100 270 0 0 {name=l39 lab=VDD}
C {lab_pin.sym} 1100 300 0 0 {name=l40 lab=VDD}
T {CMFB-driven source, 35 uA; l=2u cuts its flicker share 4 times} 1120 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 300 0 0 {name=MS2 l=2u w=32u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 330 0 0 {name=l41 lab=XP}
C {lab_pin.sym} 1420 300 0 0 {name=l42 lab=CMC}
C {lab_pin.sym} 1460 270 0 0 {name=l43 lab=VDD}
C {lab_pin.sym} 1460 300 0 0 {name=l44 lab=VDD}
T {matched to MS1} 1480 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 300 0 0 {name=MB1 l=1u w=4u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 330 0 0 {name=l45 lab=NBS}
C {lab_pin.sym} 1780 300 0 0 {name=l46 lab=PB}
C {lab_pin.sym} 1820 270 0 0 {name=l47 lab=VDD}
C {lab_pin.sym} 1820 300 0 0 {name=l48 lab=VDD}
T {20 uA from PB: charges the sink gates within 100 ns of wake} 1840 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MDN l=4u w=7.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l49 lab=NBS}
C {lab_pin.sym} -20 600 0 0 {name=l50 lab=NBS}
C {lab_pin.sym} 20 630 0 0 {name=l51 lab=FS}
C {lab_pin.sym} 20 600 0 0 {name=l52 lab=VSS}
T {sink replica at 20 uA; sets 114 uA in MN1} 40 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 600 0 0 {name=MB2 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 630 0 0 {name=l53 lab=VCN}
C {lab_pin.sym} 340 600 0 0 {name=l54 lab=PB}
C {lab_pin.sym} 380 570 0 0 {name=l55 lab=VDD}
C {lab_pin.sym} 380 600 0 0 {name=l56 lab=VDD}
T {10 uA from PB} 400 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 600 0 0 {name=MDC l=0.7u w=3.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 570 0 0 {name=l57 lab=VCN}
C {lab_pin.sym} 700 600 0 0 {name=l58 lab=VCN}
C {lab_pin.sym} 740 630 0 0 {name=l59 lab=YN}
C {lab_pin.sym} 740 600 0 0 {name=l60 lab=VSS}
T {cascode replica at its own density} 760 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 600 0 0 {name=MDT l=4u w=1.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 570 0 0 {name=l61 lab=YN}
C {lab_pin.sym} 1060 600 0 0 {name=l62 lab=VCN}
C {lab_pin.sym} 1100 630 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 1100 600 0 0 {name=l64 lab=VSS}
T {triode drop holds the fold nodes near 0.3 V} 1120 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 600 0 0 {name=MB3 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 570 0 0 {name=l65 lab=VCP}
C {lab_pin.sym} 1420 600 0 0 {name=l66 lab=NB}
C {lab_pin.sym} 1460 630 0 0 {name=l67 lab=FS}
C {lab_pin.sym} 1460 600 0 0 {name=l68 lab=VSS}
T {10 uA from NB} 1480 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 600 0 0 {name=MDP l=0.7u w=8.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 630 0 0 {name=l69 lab=VCP}
C {lab_pin.sym} 1780 600 0 0 {name=l70 lab=VCP}
C {lab_pin.sym} 1820 570 0 0 {name=l71 lab=YP}
C {lab_pin.sym} 1820 600 0 0 {name=l72 lab=VDD}
T {cascode replica at its own density} 1840 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=MDQ l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 930 0 0 {name=l73 lab=YP}
C {lab_pin.sym} -20 900 0 0 {name=l74 lab=VCP}
C {lab_pin.sym} 20 870 0 0 {name=l75 lab=VDD}
C {lab_pin.sym} 20 900 0 0 {name=l76 lab=VDD}
T {triode drop for the top sources} 40 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 900 0 0 {name=MB4 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 870 0 0 {name=l77 lab=CMREF}
C {lab_pin.sym} 340 900 0 0 {name=l78 lab=NB}
C {lab_pin.sym} 380 930 0 0 {name=l79 lab=FS}
C {lab_pin.sym} 380 900 0 0 {name=l80 lab=VSS}
T {10 uA from NB} 400 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 900 0 0 {name=MDR l=2u w=9.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 930 0 0 {name=l81 lab=CMREF}
C {lab_pin.sym} 700 900 0 0 {name=l82 lab=CMREF}
C {lab_pin.sym} 740 870 0 0 {name=l83 lab=VDD}
C {lab_pin.sym} 740 900 0 0 {name=l84 lab=VDD}
T {MS1 replica at 10 uA; width trimmed so CMC = CMREF at balance} 760 830 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1080 900 0 0 {name=CX1 model=cap_cmim w=3.65u l=3.65u m=1 spiceprefix=X}
C {lab_pin.sym} 1080 870 0 0 {name=l85 lab=OUTP}
C {lab_pin.sym} 1080 930 0 0 {name=l86 lab=OUTN}
T {20 fF across the outputs: phi1 margin without a full unit of phi2 load} 1120 830 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1440 900 0 0 {name=CX2 model=cap_cmim w=3.65u l=3.65u m=1 spiceprefix=X}
C {lab_pin.sym} 1440 870 0 0 {name=l87 lab=OUTN}
C {lab_pin.sym} 1440 930 0 0 {name=l88 lab=OUTP}
T {reversed CX1, so each output sees one top plate} 1480 830 0 0 0.2 0.2 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=INP}
C {ipin.sym} -400 40 0 0 {name=p2 lab=INN}
C {opin.sym} -400 80 0 0 {name=p3 lab=OUTP}
C {opin.sym} -400 120 0 0 {name=p4 lab=OUTN}
C {ipin.sym} -400 160 0 0 {name=p5 lab=CMC}
C {opin.sym} -400 200 0 0 {name=p6 lab=CMREF}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=MFT l=0.13u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l201 lab=FS}
C {lab_pin.sym} -20 1200 0 0 {name=l202 lab=PDB}
C {lab_pin.sym} 20 1230 0 0 {name=l203 lab=VSS}
C {lab_pin.sym} 20 1200 0 0 {name=l204 lab=VSS}
T {short footer under every NMOS leg, so the legs float up and stop leaking under PD (5 mV drop)} 40 1130 0 0 0.2 0.2 {}
C {ipin.sym} -400 240 0 0 {name=p7 lab=NB}
C {ipin.sym} -400 280 0 0 {name=p8 lab=PB}
C {ipin.sym} -400 300 0 0 {name=p11 lab=PDB}
C {iopin.sym} -400 320 0 0 {name=p9 lab=VDD}
C {iopin.sym} -400 360 0 0 {name=p10 lab=VSS}
