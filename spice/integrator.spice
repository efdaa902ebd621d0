* ------------------------------------------------------------------------------
* integrator.spice   stage-2 integrator: OTA, CMFB, Ci and reset
* ------------------------------------------------------------------------------

.subckt integrator SUMP SUMN OUTP OUTN VCM VCMI PHI1 PHI2 CIRST NB PB PD VDD VSS

* SUMP drives the inverting input, so Ci_P closes the loop around OUTP
xota  SUMN SUMP OUTP OUTN CMC CMREF NB PB PDB VDD VSS       ota
xcmfb OUTP OUTN VCM CMREF CMC PHI1 PHI2 PD PDB CIRST VDD VSS cmfb
xci   SUMP SUMN OUTP OUTN VCMI CIRST VDD VSS                int_ci

.ends integrator
