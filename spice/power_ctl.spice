* ------------------------------------------------------------------------------
* power_ctl.spice   always-on power control of the switched domain
* ------------------------------------------------------------------------------

.subckt power_ctl CLK PD GCLK ISO VDDS PHI1 PHI1E PHI2 PHI2E CLKC DITH0 DITH1 VDD VSS

* ---------------------------------------------------------------- PD and CLK
xpdb    PDB    PD            VDD VSS  sg13g2_inv_1
xhgate  HG     PDB           VDD VSS  sg13g2_inv_1

* CLK drives the bottom NMOS of the NAND, so a running CLK under PD moves no
* charge from VDD and the clock gate behind it sees a clock stopped low.
xclkn   CLKN   PDB  CLK      VDD VSS  sg13g2_nand2_1
xclkon  CLKON  CLKN          VDD VSS  sg13g2_inv_1

* ---------------------------------------------------------------- header
* L of 0.3 um leaks 1.9 nA/um at ff and 125 C against 12 nA/um at 0.13 um,
* the least leakage for a given on-resistance.
XMH     VDDS   HG   VDD  VDD  sg13_lv_pmos w=100u l=0.3u ng=10 m=1
* rail held at VSS under PD, so power-good and the release restart from a
* known state after any PD pulse
XMD     VDDS   HG   VSS  VSS  sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xdecap  VDDS   VSS           cap_cmim w=40u l=40u m=4

* ---------------------------------------------------------------- power-good
* Ratioed inverter on the rail, strong PMOS: it trips near VDD - |VTP|.
XMGP    PGN    VDDS VDD  VDD  sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMGN    PGN    VDDS VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xpg     PG     PGN  PD       VDD VSS  sg13g2_nor2_1

* ---------------------------------------------------------------- clock gate
xgate   GCLK   CLKON PG      VDD VSS  sg13g2_lgcp_1

* ---------------------------------------------------------------- release
* ISO, CIRST and the resets of the switched domain fall at the second gated
* clock rise after power-good.
xrel1   REL1   GCLK VDD  PG  VDD VSS  sg13g2_dfrbpq_1
xrel2   REL2   GCLK REL1 PG  VDD VSS  sg13g2_dfrbpq_1
xiso    ISO    REL2          VDD VSS  sg13g2_inv_1

* ---------------------------------------------------------------- isolation
* Every line from the switched domain into an always-on gate is held low.
* A line held high would forward-bias the drain junction of its unpowered
* PMOS driver into the rail, so no line is held high.
XMI0    PHI1   ISO  VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMI1    PHI1E  ISO  VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMI2    PHI2   ISO  VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMI3    PHI2E  ISO  VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMI4    CLKC   ISO  VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMI5    DITH0  ISO  VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMI6    DITH1  ISO  VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1

.ends power_ctl
