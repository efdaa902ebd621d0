* ------------------------------------------------------------------------------
* sampler.spice   VCO phase sampler and first difference
* ------------------------------------------------------------------------------

.subckt sampler CLKS PH0 PH1 PH2 PH3 PH4 PH5 PH6 PH7 PD CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 VDD VSS

* reset under PD
xrst RESET_B PD VDD VSS sg13g2_inv_1

* phases now
xnow0  NOW0  CLKS PH0  RESET_B VDD VSS sg13g2_dfrbpq_1
xnow1  NOW1  CLKS PH1  RESET_B VDD VSS sg13g2_dfrbpq_1
xnow2  NOW2  CLKS PH2  RESET_B VDD VSS sg13g2_dfrbpq_1
xnow3  NOW3  CLKS PH3  RESET_B VDD VSS sg13g2_dfrbpq_1
xnow4  NOW4  CLKS PH4  RESET_B VDD VSS sg13g2_dfrbpq_1
xnow5  NOW5  CLKS PH5  RESET_B VDD VSS sg13g2_dfrbpq_1
xnow6  NOW6  CLKS PH6  RESET_B VDD VSS sg13g2_dfrbpq_1
xnow7  NOW7  CLKS PH7  RESET_B VDD VSS sg13g2_dfrbpq_1

* phases one cycle ago
xlast0 LAST0 CLKS NOW0 RESET_B VDD VSS sg13g2_dfrbpq_1
xlast1 LAST1 CLKS NOW1 RESET_B VDD VSS sg13g2_dfrbpq_1
xlast2 LAST2 CLKS NOW2 RESET_B VDD VSS sg13g2_dfrbpq_1
xlast3 LAST3 CLKS NOW3 RESET_B VDD VSS sg13g2_dfrbpq_1
xlast4 LAST4 CLKS NOW4 RESET_B VDD VSS sg13g2_dfrbpq_1
xlast5 LAST5 CLKS NOW5 RESET_B VDD VSS sg13g2_dfrbpq_1
xlast6 LAST6 CLKS NOW6 RESET_B VDD VSS sg13g2_dfrbpq_1
xlast7 LAST7 CLKS NOW7 RESET_B VDD VSS sg13g2_dfrbpq_1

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
