* ------------------------------------------------------------------------------
* digital.spice   modulator logic and sampler, kit cells
* ------------------------------------------------------------------------------

.include sampler.spice
.include ../build/logic/mod_logic.spice

.subckt modulator_digital PHI2 ISO THERM0 THERM1 THERM2 THERM3 THERM4 THERM5 THERM6 CLKS PHI1E PH0 PH1 PH2 PH3 PH4 PH5 PH6 PH7
+ SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 DITH0 DITH1 CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 VDD VSS
xlogic  PHI2 ISO THERM0 THERM1 THERM2 THERM3 THERM4 THERM5 THERM6 SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 DITH0 DITH1 VDD VSS mod_logic
xsample CLKS PHI1E PH0 PH1 PH2 PH3 PH4 PH5 PH6 PH7 ISO CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 VDD VSS sampler
.ends modulator_digital
