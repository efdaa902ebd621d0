* ------------------------------------------------------------------------------
* flash.spice   3-bit flash, seven StrongARM comparators on a ladder
* ------------------------------------------------------------------------------

.subckt flash INP INN VREFP VREFN CLKC DITH0 DITH1 PD THERM0 THERM1 THERM2 THERM3 THERM4 THERM5
+ THERM6 VDD VSS

* ---------------------------------------------------------------- switched rail
* VDDL feeds the dither decoder and the comparators' SR latches, and is off
* under PD. The StrongARM stages and their output inverters stay on VDD,
* because their reset, regeneration and crowbar currents would droop a
* switched rail at the decision.
* header: L of 0.3 um for low off-current, width for no loss of decision time
XMHL   VDDL  PD   VDD  VDD  sg13_lv_pmos w=16u l=0.3u ng=1 m=1
* 8.1 pF: about 20 mV of droop when all seven latches flip at once
XCHL   VDDL  VSS            cap_cmim w=30u l=30u m=6

* ---------------------------------------------------------------- dither decode
* One-hot S0..S3 for DITH = 0..3, shared by every tap mux.
xdi0   D0B  DITH0       VDDL VSS  sg13g2_inv_1
xdi1   D1B  DITH1       VDDL VSS  sg13g2_inv_1
xds0   S0   DITH0 DITH1 VDDL VSS  sg13g2_nor2_1
xds1   S1   D0B   DITH1 VDDL VSS  sg13g2_nor2_1
xds2   S2   DITH0 D1B   VDDL VSS  sg13g2_nor2_1
xds3   S3   D0B   D1B   VDDL VSS  sg13g2_nor2_1
xdb0   SB0  S0          VDDL VSS  sg13g2_inv_1
xdb1   SB1  S1          VDDL VSS  sg13g2_inv_1
xdb2   SB2  S2          VDDL VSS  sg13g2_inv_1
xdb3   SB3  S3          VDDL VSS  sg13g2_inv_1

* ---------------------------------------------------------------- ladder
* 64 segments of 6.25 mV, T32 at the middle.
xlad  VREFP VREFN PD
+     T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16
+     T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31 T32
+     T33 T34 T35 T36 T37 T38 T39 T40 T41 T42 T43 T44 T45 T46 T47 T48
+     T49 T50 T51 T52 T53 T54 T55 T56 T57 T58 T59 T60 T61 T62 T63
+     VDD VSS  fl_ladder

* ---------------------------------------------------------------- reference muxes
* Comparator i needs RP - RN = (i - 3) x 100 mV + d. Each reference moves by half
* the dither (taps -3, +1, -1, +3 for DITH = 0..3, in opposite directions), so the
* reference pair stays centred on VCM like the input pair. Moving RP alone would
* shift that common mode by d/2, which moved the outer thresholds by up to 20 mV
* in simulation.
xmp0  T5   T9   T7   T11   RP0  S0 S1 S2 S3 SB0 SB1 SB2 SB3  VDD VSS  fl_tapmux
xmn0  T59  T55  T57  T53   RN0  S0 S1 S2 S3 SB0 SB1 SB2 SB3  VDD VSS  fl_tapmux
xmp1  T13  T17  T15  T19   RP1  S0 S1 S2 S3 SB0 SB1 SB2 SB3  VDD VSS  fl_tapmux
xmn1  T51  T47  T49  T45   RN1  S0 S1 S2 S3 SB0 SB1 SB2 SB3  VDD VSS  fl_tapmux
xmp2  T21  T25  T23  T27   RP2  S0 S1 S2 S3 SB0 SB1 SB2 SB3  VDD VSS  fl_tapmux
xmn2  T43  T39  T41  T37   RN2  S0 S1 S2 S3 SB0 SB1 SB2 SB3  VDD VSS  fl_tapmux
xmp3  T29  T33  T31  T35   RP3  S0 S1 S2 S3 SB0 SB1 SB2 SB3  VDD VSS  fl_tapmux
xmn3  T35  T31  T33  T29   RN3  S0 S1 S2 S3 SB0 SB1 SB2 SB3  VDD VSS  fl_tapmux
xmp4  T37  T41  T39  T43   RP4  S0 S1 S2 S3 SB0 SB1 SB2 SB3  VDD VSS  fl_tapmux
xmn4  T27  T23  T25  T21   RN4  S0 S1 S2 S3 SB0 SB1 SB2 SB3  VDD VSS  fl_tapmux
xmp5  T45  T49  T47  T51   RP5  S0 S1 S2 S3 SB0 SB1 SB2 SB3  VDD VSS  fl_tapmux
xmn5  T19  T15  T17  T13   RN5  S0 S1 S2 S3 SB0 SB1 SB2 SB3  VDD VSS  fl_tapmux
xmp6  T53  T57  T55  T59   RP6  S0 S1 S2 S3 SB0 SB1 SB2 SB3  VDD VSS  fl_tapmux
xmn6  T11  T7   T9   T5    RN6  S0 S1 S2 S3 SB0 SB1 SB2 SB3  VDD VSS  fl_tapmux

* ---------------------------------------------------------------- comparators
xcmp0  INP INN RP0 RN0  CLKC PD THERM0  VDD VDDL VSS  fl_comparator
xcmp1  INP INN RP1 RN1  CLKC PD THERM1  VDD VDDL VSS  fl_comparator
xcmp2  INP INN RP2 RN2  CLKC PD THERM2  VDD VDDL VSS  fl_comparator
xcmp3  INP INN RP3 RN3  CLKC PD THERM3  VDD VDDL VSS  fl_comparator
xcmp4  INP INN RP4 RN4  CLKC PD THERM4  VDD VDDL VSS  fl_comparator
xcmp5  INP INN RP5 RN5  CLKC PD THERM5  VDD VDDL VSS  fl_comparator
xcmp6  INP INN RP6 RN6  CLKC PD THERM6  VDD VDDL VSS  fl_comparator

.ends flash
