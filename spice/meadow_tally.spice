* ------------------------------------------------------------------------------
* meadow_tally.spice   modulator macro, top level
* ------------------------------------------------------------------------------

.include clkgen.spice
.include frontend.spice
.include flash.spice
.include integrator.spice
.include vco_core.spice
.include power_ctl.spice

* The logic and the sampler are the subcircuit modulator_digital, which the deck takes either as kit cells
* (digital.spice) or event driven (digital_events.spice).

.subckt meadow_tally VDD VSS INP INN VREFP VREFN VCM CLK PD
+ THERM0 THERM1 THERM2 THERM3 THERM4 THERM5 THERM6
+ CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7

* supply decoupling, 2.4 pF
xdecap     VDD VSS cap_cmim w=20u l=20u m=4

* power control, always on
* The clock generator, logic and sampler sit on the switched rail VDDS. ISO is high under PD and falls at the
* second gated clock after VDDS is good; it holds their resets, clamps their outputs into the always-on blocks
* low, and keeps Ci shorted until then.
xpower     CLK PD GCLK ISO VDDS PHI1 PHI1E PHI2 PHI2E CLKC DITH0 DITH1 VDD VSS power_ctl

* clocks and bias
xclock     GCLK ISO PHI1 PHI1E PHI2 PHI2E CLKC CLKS VDDS VSS clkgen
xbias      PD NB PB VCMI VDD VSS bias

* stage 1: sampling, flash, DWA
xfront     INP INN VREFP VREFN VCMI PHI1 PHI1E PHI2 PHI2E
+          SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6
+          CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7
+          SUMP SUMN PD VDD VDDS VSS frontend
xflash     INP INN VREFP VREFN CLKC DITH0 DITH1 PD
+          THERM0 THERM1 THERM2 THERM3 THERM4 THERM5 THERM6 VDD VSS flash

* stage 2: integrator and VCO quantizer
xintegrate SUMP SUMN OUTP OUTN VCM VCMI PHI1 PHI2 ISO NB PB PD VDD VSS integrator
xvco       OUTP OUTN VREFP VREFN PB PD PHI1 PHI2 PH0 PH1 PH2 PH3 PH4 PH5 PH6 PH7 VDD VSS vco_core

* logic and sampler
xdigital   PHI2 ISO THERM0 THERM1 THERM2 THERM3 THERM4 THERM5 THERM6 CLKS PHI1E PH0 PH1 PH2 PH3 PH4 PH5 PH6 PH7
+          SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 DITH0 DITH1 CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7
+          VDDS VSS modulator_digital

.ends meadow_tally
