* ------------------------------------------------------------------------------
* frontend.spice   switched-capacitor front end, Cs with DAC1 and DAC2
* ------------------------------------------------------------------------------

.subckt frontend INP INN VREFP VREFN VCMI PHI1 PHI1E PHI2 PHI2E SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6
+ CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 SUMP SUMN PD VDD VDDS VSS

* ---------------------------------------------------------------- phase drivers
* PHI1 and PHI2 are gated by PD here, so every bottom-plate switch opens under PD
* even if a phase were left high.
xp1inv  P1N  PHI1      VDD VSS sg13g2_inv_1
xp1nor  P1   P1N  PD   VDD VSS sg13g2_nor2_2
xp1bar  P1B  P1        VDD VSS sg13g2_inv_1
xp2inv  P2N  PHI2      VDD VSS sg13g2_inv_1
xp2nor  P2   P2N  PD   VDD VSS sg13g2_nor2_2
xp2bar  P2B  P2        VDD VSS sg13g2_inv_2

* ---------------------------------------------------------------- input switches
xbsp  INP  P1  BP0 BP1 BP2 BP3 BP4 BP5 BP6 BP7  VDD VSS  fe_bootstrap
xbsn  INN  P1  BN0 BN1 BN2 BN3 BN4 BN5 BN6 BN7  VDD VSS  fe_bootstrap

* ---------------------------------------------------------------- Cs and DAC1
* Each unit takes the pull-ups of its NMOS switch gates from VDDS, the switched
* rail, so that those drivers draw nothing under PD.
* Units 0 to 6 take S alone. Unit 7, the general cell with pins S U DB Y Z after
* TOPN, pulls Y and Z so that both halves go to VREFN in PHI2.
xd1u0  BP0 BN0 TOPP TOPN  SEL0  P2 P2B  VREFP VREFN VDD VSS VDDS  fe_dac1_unit
xd1u1  BP1 BN1 TOPP TOPN  SEL1  P2 P2B  VREFP VREFN VDD VSS VDDS  fe_dac1_unit
xd1u2  BP2 BN2 TOPP TOPN  SEL2  P2 P2B  VREFP VREFN VDD VSS VDDS  fe_dac1_unit
xd1u3  BP3 BN3 TOPP TOPN  SEL3  P2 P2B  VREFP VREFN VDD VSS VDDS  fe_dac1_unit
xd1u4  BP4 BN4 TOPP TOPN  SEL4  P2 P2B  VREFP VREFN VDD VSS VDDS  fe_dac1_unit
xd1u5  BP5 BN5 TOPP TOPN  SEL5  P2 P2B  VREFP VREFN VDD VSS VDDS  fe_dac1_unit
xd1u6  BP6 BN6 TOPP TOPN  SEL6  P2 P2B  VREFP VREFN VDD VSS VDDS  fe_dac1_unit
xd1u7  BP7 BN7 TOPP TOPN  VSS  VSS VDD P2B VSS  P2 P2B  VREFP VREFN VDD VSS VDDS  fe_dac_unit

* ---------------------------------------------------------------- DAC2
* Pins after TOPN: S U DB.
* P unit j pairs with N unit 7-j, so each pair has one half at VREFP and one at
* VREFN in PHI1 (units 0..3 at VREFP, 4..7 at VREFN on both sides).
xd2u0  DP0 DN7 TOPP TOPN  CODE0 P1  VDD  P2 P2B  VREFP VREFN VDD VSS VDDS  fe_dac2_unit
xd2u1  DP1 DN6 TOPP TOPN  CODE1 P1  VDD  P2 P2B  VREFP VREFN VDD VSS VDDS  fe_dac2_unit
xd2u2  DP2 DN5 TOPP TOPN  CODE2 P1  VDD  P2 P2B  VREFP VREFN VDD VSS VDDS  fe_dac2_unit
xd2u3  DP3 DN4 TOPP TOPN  CODE3 P1  VDD  P2 P2B  VREFP VREFN VDD VSS VDDS  fe_dac2_unit
xd2u4  DP4 DN3 TOPP TOPN  CODE4 VSS P1B  P2 P2B  VREFP VREFN VDD VSS VDDS  fe_dac2_unit
xd2u5  DP5 DN2 TOPP TOPN  CODE5 VSS P1B  P2 P2B  VREFP VREFN VDD VSS VDDS  fe_dac2_unit
xd2u6  DP6 DN1 TOPP TOPN  CODE6 VSS P1B  P2 P2B  VREFP VREFN VDD VSS VDDS  fe_dac2_unit
xd2u7  DP7 DN0 TOPP TOPN  CODE7 VSS P1B  P2 P2B  VREFP VREFN VDD VSS VDDS  fe_dac2_unit

* ---------------------------------------------------------------- top plates
xtsp  TOPP VCMI SUMP PHI1E PHI2E VSS  fe_topswitch
xtsn  TOPN VCMI SUMN PHI1E PHI2E VSS  fe_topswitch

.ends frontend
