* ------------------------------------------------------------------------------
* digital_events.spice   modulator logic and sampler, event driven
* ------------------------------------------------------------------------------

* The DWA, the dither counter and the sampler run in Icarus through d_cosim (spice/digital_events.sv, compiled to
* digital_events.vvp, which the deck's folder must hold). Their kit cells would be over half of the whole run's
* MOS, and the sampler's flops, which take the asynchronous VCO phases, regenerate from balance inside long time
* steps, where Newton fails with the kit's models. The analog side keeps a kit inverter on each phase as the
* sampler's input load and a kit inverter on the switched rail behind each output.

.subckt modulator_digital PHI2 ISO THERM0 THERM1 THERM2 THERM3 THERM4 THERM5 THERM6 CLKS PHI1E PH0 PH1 PH2 PH3 PH4 PH5 PH6 PH7
+ SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 DITH0 DITH1 CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 VDD VSS

* sampler input load
xload0  PHB0 PH0 VDD VSS sg13g2_inv_1
xload1  PHB1 PH1 VDD VSS sg13g2_inv_1
xload2  PHB2 PH2 VDD VSS sg13g2_inv_1
xload3  PHB3 PH3 VDD VSS sg13g2_inv_1
xload4  PHB4 PH4 VDD VSS sg13g2_inv_1
xload5  PHB5 PH5 VDD VSS sg13g2_inv_1
xload6  PHB6 PH6 VDD VSS sg13g2_inv_1
xload7  PHB7 PH7 VDD VSS sg13g2_inv_1

* inputs, one threshold at half the supply
ain [PHI2 ISO THERM6 THERM5 THERM4 THERM3 THERM2 THERM1 THERM0 CLKS PHI1E PH7 PH6 PH5 PH4 PH3 PH2 PH1 PH0]
+ [d_phi2 d_iso d_therm6 d_therm5 d_therm4 d_therm3 d_therm2 d_therm1 d_therm0 d_clks d_phi1e d_ph7 d_ph6 d_ph5 d_ph4 d_ph3 d_ph2 d_ph1 d_ph0] to_events
.model to_events adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)

* logic and sampler
alogic [d_phi2 d_iso d_therm6 d_therm5 d_therm4 d_therm3 d_therm2 d_therm1 d_therm0 d_clks d_phi1e d_ph7 d_ph6 d_ph5 d_ph4 d_ph3 d_ph2 d_ph1 d_ph0]
+ [d_sel6 d_sel5 d_sel4 d_sel3 d_sel2 d_sel1 d_sel0 d_dith1 d_dith0 d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0] logic_cosim
.model logic_cosim d_cosim simulation="ivlng" sim_args=["digital_events.vvp"]

* outputs, complemented into the kit's inverters
aout [~d_sel6 ~d_sel5 ~d_sel4 ~d_sel3 ~d_sel2 ~d_sel1 ~d_sel0 ~d_dith1 ~d_dith0 ~d_code7 ~d_code6 ~d_code5 ~d_code4 ~d_code3 ~d_code2 ~d_code1 ~d_code0]
+ [SELB6 SELB5 SELB4 SELB3 SELB2 SELB1 SELB0 DITHB1 DITHB0 CODEB7 CODEB6 CODEB5 CODEB4 CODEB3 CODEB2 CODEB1 CODEB0] to_analog
.model to_analog dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)
xsel0   SEL0 SELB0 VDD VSS sg13g2_inv_1
xsel1   SEL1 SELB1 VDD VSS sg13g2_inv_1
xsel2   SEL2 SELB2 VDD VSS sg13g2_inv_1
xsel3   SEL3 SELB3 VDD VSS sg13g2_inv_1
xsel4   SEL4 SELB4 VDD VSS sg13g2_inv_1
xsel5   SEL5 SELB5 VDD VSS sg13g2_inv_1
xsel6   SEL6 SELB6 VDD VSS sg13g2_inv_1
xdith0  DITH0 DITHB0 VDD VSS sg13g2_inv_1
xdith1  DITH1 DITHB1 VDD VSS sg13g2_inv_1
xcode0  CODE0 CODEB0 VDD VSS sg13g2_inv_1
xcode1  CODE1 CODEB1 VDD VSS sg13g2_inv_1
xcode2  CODE2 CODEB2 VDD VSS sg13g2_inv_1
xcode3  CODE3 CODEB3 VDD VSS sg13g2_inv_1
xcode4  CODE4 CODEB4 VDD VSS sg13g2_inv_1
xcode5  CODE5 CODEB5 VDD VSS sg13g2_inv_1
xcode6  CODE6 CODEB6 VDD VSS sg13g2_inv_1
xcode7  CODE7 CODEB7 VDD VSS sg13g2_inv_1

.ends modulator_digital
