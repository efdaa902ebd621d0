* ------------------------------------------------------------------------------
* sampler.spice   VCO phase sampler and first difference
* ------------------------------------------------------------------------------

.subckt sampler CLKS PHI1E PH0 PH1 PH2 PH3 PH4 PH5 PH6 PH7 PD CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7
+ VDD VSS

* reset under PD
xrst RESET_B PD VDD VSS sg13g2_inv_1

* phases now, sampled as CLKS rises at the start of phase 2
xnow0  NOW0  CLKS PH0  RESET_B VDD VSS sg13g2_dfrbpq_1
xnow1  NOW1  CLKS PH1  RESET_B VDD VSS sg13g2_dfrbpq_1
xnow2  NOW2  CLKS PH2  RESET_B VDD VSS sg13g2_dfrbpq_1
xnow3  NOW3  CLKS PH3  RESET_B VDD VSS sg13g2_dfrbpq_1
xnow4  NOW4  CLKS PH4  RESET_B VDD VSS sg13g2_dfrbpq_1
xnow5  NOW5  CLKS PH5  RESET_B VDD VSS sg13g2_dfrbpq_1
xnow6  NOW6  CLKS PH6  RESET_B VDD VSS sg13g2_dfrbpq_1
xnow7  NOW7  CLKS PH7  RESET_B VDD VSS sg13g2_dfrbpq_1

* phases one cycle ago
* Latches in place of a second flop bank. PHI1E closes them at the CLK fall, 3.2 to 5.5 ns before CLKS moves
* NOW, and opens them again only after phase 2 has ended, so CODE holds through phase 2 and until the RC tap
* moves after the next CLK rise.
xlast0 LAST0 NOW0 PHI1E RESET_B VDD VSS sg13g2_dlhrq_1
xlast1 LAST1 NOW1 PHI1E RESET_B VDD VSS sg13g2_dlhrq_1
xlast2 LAST2 NOW2 PHI1E RESET_B VDD VSS sg13g2_dlhrq_1
xlast3 LAST3 NOW3 PHI1E RESET_B VDD VSS sg13g2_dlhrq_1
xlast4 LAST4 NOW4 PHI1E RESET_B VDD VSS sg13g2_dlhrq_1
xlast5 LAST5 NOW5 PHI1E RESET_B VDD VSS sg13g2_dlhrq_1
xlast6 LAST6 NOW6 PHI1E RESET_B VDD VSS sg13g2_dlhrq_1
xlast7 LAST7 NOW7 PHI1E RESET_B VDD VSS sg13g2_dlhrq_1

* toggles
xcode0 CODE0 NOW0 LAST0 VDD VSS sg13g2_xor2_1
xcode1 CODE1 NOW1 LAST1 VDD VSS sg13g2_xor2_1
xcode2 CODE2 NOW2 LAST2 VDD VSS sg13g2_xor2_1
xcode3 CODE3 NOW3 LAST3 VDD VSS sg13g2_xor2_1
xcode4 CODE4 NOW4 LAST4 VDD VSS sg13g2_xor2_1
xcode5 CODE5 NOW5 LAST5 VDD VSS sg13g2_xor2_1
xcode6 CODE6 NOW6 LAST6 VDD VSS sg13g2_xor2_1
xcode7 CODE7 NOW7 LAST7 VDD VSS sg13g2_xor2_1

.ends sampler
