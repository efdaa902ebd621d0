* ------------------------------------------------------------------------------
* clkgen.spice   clock gate and non-overlapping phase generator
* ------------------------------------------------------------------------------

.subckt clkgen CLK PD PHI1 PHI1E PHI2 PHI2E CLKC CLKS VDD VSS

* clock gate, enabled while PD is low
xpdb      pdb   PD          VDD VSS sg13g2_inv_1
xgate     gclk  CLK   pdb   VDD VSS sg13g2_lgcp_1
xg0       g0    gclk        VDD VSS sg13g2_buf_2

* delay line with taps at about 0.5, 0.9 and 3.8 ns
* One line sets both gaps: phase 1 is the overlap of the clock and its delayed copy, phase 2 the overlap of
* their complements, so each gap is the line's delay whatever the duty cycle of CLK.
xd1       d1    g0          VDD VSS sg13g2_dlygate4sd2_1
xd2       g1    d1          VDD VSS sg13g2_dlygate4sd3_1
xd3       dc    g1          VDD VSS sg13g2_dlygate4sd3_1

* The last 2.9 ns come from one RC and two inverters rather than eight more delay cells: each cell's edge
* ripples through four stages, and those ripples set most of the simulator's time steps in a cycle.
xrdelay   dc    dr    VSS  rppd w=0.5u l=54u m=1 b=0
xcdelay   dr    VSS        cap_cmim w=10u l=10u m=1
xdi1      dri   dr          VDD VSS sg13g2_inv_1
xdi2      dl    dri         VDD VSS sg13g2_inv_1

* phase 1, early edge first
xp1e      p1e   g0    dl    VDD VSS sg13g2_and2_1
xp1       p1    g1    dl    VDD VSS sg13g2_and2_1

* phase 2, held low under PD because the stopped clock sits low
xp2e      p2e   g0    dl    PD  VDD VSS sg13g2_nor3_1
xp2       p2    g1    dl    PD  VDD VSS sg13g2_nor3_1

* comparator and sampler clocks
* CLKS is low only from the CLK fall until the RC tap falls, so the sampler's master latches follow the VCO
* phases for those few nanoseconds alone, and the VCO is sampled as phase 2 begins.
xclkc     cmpclk g0    dc    PD  VDD VSS sg13g2_nor3_1
xclks     smpclk g0    dl       VDD VSS sg13g2_nand2b_1

* drivers
xbphi1e   PHI1E p1e         VDD VSS sg13g2_buf_4
xbphi1    PHI1  p1          VDD VSS sg13g2_buf_4
xbphi2e   PHI2E p2e         VDD VSS sg13g2_buf_4
xbphi2    PHI2  p2          VDD VSS sg13g2_buf_4
xbclkc    CLKC  cmpclk       VDD VSS sg13g2_buf_4
xbclks    CLKS  smpclk       VDD VSS sg13g2_buf_4

.ends clkgen
