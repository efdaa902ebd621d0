* ------------------------------------------------------------------------------
* frontend.spice   switched-capacitor front end, Cs with DAC1 and DAC2
* ------------------------------------------------------------------------------

.subckt frontend INP INN VREFP VREFN VCMI PHI1 PHI1E PHI2 PHI2E SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6
+ CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 SUMP SUMN PD VDD VSS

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
* The DAC1 units switch onto rails that reach the references only in PHI2, so in
* PHI1 their switches can stay where SEL puts them while the plates track the input.
* SEL high takes the P half to VREFP and the N half to VREFN.
xrail   P2 P2B VREFP VREFN HP LP HN LN VDD VSS  fe_rail

xd1g0  G0 SEL0 VDD VSS sg13g2_inv_1
xd1g1  G1 SEL1 VDD VSS sg13g2_inv_1
xd1g2  G2 SEL2 VDD VSS sg13g2_inv_1
xd1g3  G3 SEL3 VDD VSS sg13g2_inv_1
xd1g4  G4 SEL4 VDD VSS sg13g2_inv_1
xd1g5  G5 SEL5 VDD VSS sg13g2_inv_1
xd1g6  G6 SEL6 VDD VSS sg13g2_inv_1

* Pins after TOPN: GP GN HP LP HN LN. Unit 7 holds both halves on the low rail.
xd1u0  BP0 BN0 TOPP TOPN  G0  SEL0  HP LP HN LN  VDD VSS  fe_dac_unit
xd1u1  BP1 BN1 TOPP TOPN  G1  SEL1  HP LP HN LN  VDD VSS  fe_dac_unit
xd1u2  BP2 BN2 TOPP TOPN  G2  SEL2  HP LP HN LN  VDD VSS  fe_dac_unit
xd1u3  BP3 BN3 TOPP TOPN  G3  SEL3  HP LP HN LN  VDD VSS  fe_dac_unit
xd1u4  BP4 BN4 TOPP TOPN  G4  SEL4  HP LP HN LN  VDD VSS  fe_dac_unit
xd1u5  BP5 BN5 TOPP TOPN  G5  SEL5  HP LP HN LN  VDD VSS  fe_dac_unit
xd1u6  BP6 BN6 TOPP TOPN  G6  SEL6  HP LP HN LN  VDD VSS  fe_dac_unit
xd1u7  BP7 BN7 TOPP TOPN  VDD VDD   HP LP HN LN  VDD VSS  fe_dac_unit

* ---------------------------------------------------------------- DAC2
* P unit j pairs with N unit 7-j, so each pair has one half at VREFP and one at
* VREFN in PHI1 (units 0..3 at VREFP, 4..7 at VREFN on both sides). In PHI2 and
* the gaps each unit follows its CODE bit.
xd2g0  K0 P1  CODE0 VDD VSS sg13g2_nor2_1
xd2g1  K1 P1  CODE1 VDD VSS sg13g2_nor2_1
xd2g2  K2 P1  CODE2 VDD VSS sg13g2_nor2_1
xd2g3  K3 P1  CODE3 VDD VSS sg13g2_nor2_1
xd2g4  K4 P1B CODE4 VDD VSS sg13g2_nand2_1
xd2g5  K5 P1B CODE5 VDD VSS sg13g2_nand2_1
xd2g6  K6 P1B CODE6 VDD VSS sg13g2_nand2_1
xd2g7  K7 P1B CODE7 VDD VSS sg13g2_nand2_1
xd2c0  KB0 K0 VDD VSS sg13g2_inv_1
xd2c1  KB1 K1 VDD VSS sg13g2_inv_1
xd2c2  KB2 K2 VDD VSS sg13g2_inv_1
xd2c3  KB3 K3 VDD VSS sg13g2_inv_1
xd2c4  KB4 K4 VDD VSS sg13g2_inv_1
xd2c5  KB5 K5 VDD VSS sg13g2_inv_1
xd2c6  KB6 K6 VDD VSS sg13g2_inv_1
xd2c7  KB7 K7 VDD VSS sg13g2_inv_1

xd2u0  DP0 DN7 TOPP TOPN  K0 KB0  VREFP VREFN VREFP VREFN  VDD VSS  fe_dac_unit
xd2u1  DP1 DN6 TOPP TOPN  K1 KB1  VREFP VREFN VREFP VREFN  VDD VSS  fe_dac_unit
xd2u2  DP2 DN5 TOPP TOPN  K2 KB2  VREFP VREFN VREFP VREFN  VDD VSS  fe_dac_unit
xd2u3  DP3 DN4 TOPP TOPN  K3 KB3  VREFP VREFN VREFP VREFN  VDD VSS  fe_dac_unit
xd2u4  DP4 DN3 TOPP TOPN  K4 KB4  VREFP VREFN VREFP VREFN  VDD VSS  fe_dac_unit
xd2u5  DP5 DN2 TOPP TOPN  K5 KB5  VREFP VREFN VREFP VREFN  VDD VSS  fe_dac_unit
xd2u6  DP6 DN1 TOPP TOPN  K6 KB6  VREFP VREFN VREFP VREFN  VDD VSS  fe_dac_unit
xd2u7  DP7 DN0 TOPP TOPN  K7 KB7  VREFP VREFN VREFP VREFN  VDD VSS  fe_dac_unit

* ---------------------------------------------------------------- top plates
xtsp  TOPP VCMI SUMP PHI1E PHI2E VSS  fe_topswitch
xtsn  TOPN VCMI SUMN PHI1E PHI2E VSS  fe_topswitch

.ends frontend
