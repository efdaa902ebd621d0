* frontend
* ------------------------------------------------------------------------------
* frontend.sp   front end with real phases and integrator load
* ------------------------------------------------------------------------------

.include spice/frontend.spice
.include spice/clkgen.spice
.include spice/integrator.spice

.csparam vhalf = {vdd/2}

* The clock and every stimulus start tw after PD falls, so the bias cell and
* VCMI have settled before the first measured cycle.
.param tw = 300n
.csparam tw = {tw}

* ---------------------------------------------------------------- supplies
* VDD sits behind 0.1 Ohm, because behind 1 Ohm the Newton iteration stalled at
* node vdd in whole-chip runs. VDD and PD ramp up over the first 2 ns, because
* the operating point at full VDD failed at ss and -40 C. The resistor is a
* plain one, since an rppd wide enough for 0.1 Ohm failed the same way.
vsup  vdd_s  0  pwl(0 0 0.1n 0 2n {vdd})
rdd   vdd_s  vdd  0.1
vrp   vrp_s  0  {vdd/2+0.2}
xrrp  vrp_s  vrefp  0  rppd  w=10e-6 l=0.5e-6 m=1 b=0
xcrp  vrefp  0  cap_cmim  w=816e-6 l=816e-6 m=1
vrn   vrn_s  0  {vdd/2-0.2}
xrrn  vrn_s  vrefn  0  rppd  w=10e-6 l=0.5e-6 m=1 b=0
xcrn  vrefn  0  cap_cmim  w=816e-6 l=816e-6 m=1
vcm   vcm_s  0  {vdd/2}
xrcm  vcm_s  vcm  0  rppd  w=10e-6 l=0.5e-6 m=1 b=0
xccm  vcm  0  cap_cmim  w=816e-6 l=816e-6 m=1

* ---------------------------------------------------------------- bias
* NB, PB and VCMI from the bias cell, woken by PD at 8 ns
xbias  pd  nb  pb  vcmi  vdd  0  bias

* ---------------------------------------------------------------- clock, power-down, reset
* Clock edges at 10 ns + n x 50 ns. PD falls while CLK is still low, so the clock
* gate opens cleanly. CIRST falls after the second PHI2, where the logic
* releases it on chip. CLK carries corners every 0.5 ns from 2.75 to 9.25 ns
* after each edge, where the RC tap starts the phases, so each phase edge starts
* in a short step. Without them the runs at ss_1v32_125c and ff_1v08_m40c
* stopped there with 'timestep too small'.
vclk    clk_s  0  pwl(
+ 0 0 {10n+tw} 0 {10.2n+tw} {vdd} {12.95n+tw} {vdd} {13.45n+tw} {vdd} {13.95n+tw} {vdd}
+ {14.45n+tw} {vdd} {14.95n+tw} {vdd} {15.45n+tw} {vdd} {15.95n+tw} {vdd} {16.45n+tw} {vdd} {16.95n+tw} {vdd}
+ {17.45n+tw} {vdd} {17.95n+tw} {vdd} {18.45n+tw} {vdd} {18.95n+tw} {vdd} {19.45n+tw} {vdd} {35n+tw} {vdd}
+ {35.2n+tw} 0 {37.95n+tw} 0 {38.45n+tw} 0 {38.95n+tw} 0 {39.45n+tw} 0 {39.95n+tw} 0
+ {40.45n+tw} 0 {40.95n+tw} 0 {41.45n+tw} 0 {41.95n+tw} 0 {42.45n+tw} 0 {42.95n+tw} 0
+ {43.45n+tw} 0 {43.95n+tw} 0 {44.45n+tw} 0 {60n+tw} 0 r={10n+tw})
xrclk   clk_s  clk  0  rppd  w=2e-6 l=0.5e-6 m=1 b=0
vpd     pd_s  0  pwl(0 0 0.1n 0 2n {vdd} 7.8n {vdd} 8n 0)
xrpd    pd_s  pd  0  rppd  w=0.5e-6 l=1.674e-6 m=1 b=0
vcirst  cirst_s  0  pwl(0 {vdd} {112.4n+tw} {vdd} {112.6n+tw} 0)
xrcirst cirst_s  cirst  0  rppd  w=0.5e-6 l=1.674e-6 m=1 b=0

* ---------------------------------------------------------------- input
vinp  inp_s  0  pwl(0 {vdd/2-0.200} {297.0n+tw} {vdd/2-0.200} {298.0n+tw} {vdd/2+0.200})
vinn  inn_s  0  pwl(0 {vdd/2+0.200} {297.0n+tw} {vdd/2+0.200} {298.0n+tw} {vdd/2-0.200})
vqp   inp_s  inp_m  0
vqn   inn_s  inn_m  0
xrip  inp_m  inp  0  rppd  w=0.5e-6 l=1.674e-6 m=1 b=0
xrin  inn_m  inn  0  rppd  w=0.5e-6 l=1.674e-6 m=1 b=0

* ---------------------------------------------------------------- select and code
* SEL and CODE change halfway through PHI1 (25 ns + n x 50 ns), where the DAC
* units ignore them, so the schedule holds at every corner.
vsel0  sel0_s  0  pwl(0 {vdd} {74.9n+tw} {vdd} {75.1n+tw} 0)
xrsel0 sel0_s  sel0  0  rppd  w=0.5e-6 l=1.674e-6 m=1 b=0
vsel1  sel1_s  0  pwl(0 {vdd} {74.9n+tw} {vdd} {75.1n+tw} 0)
xrsel1 sel1_s  sel1  0  rppd  w=0.5e-6 l=1.674e-6 m=1 b=0
vsel2  sel2_s  0  pwl(0 {vdd} {74.9n+tw} {vdd} {75.1n+tw} 0)
xrsel2 sel2_s  sel2  0  rppd  w=0.5e-6 l=1.674e-6 m=1 b=0
vsel3  sel3_s  0  pwl(0 {vdd} {74.9n+tw} {vdd} {75.1n+tw} 0 {174.9n+tw} 0 {175.1n+tw} {vdd} {274.9n+tw} {vdd} {275.1n+tw} 0)
xrsel3 sel3_s  sel3  0  rppd  w=0.5e-6 l=1.674e-6 m=1 b=0
vsel4  sel4_s  0  pwl(0 {vdd} {74.9n+tw} {vdd} {75.1n+tw} 0)
xrsel4 sel4_s  sel4  0  rppd  w=0.5e-6 l=1.674e-6 m=1 b=0
vsel5  sel5_s  0  pwl(0 {vdd} {74.9n+tw} {vdd} {75.1n+tw} 0)
xrsel5 sel5_s  sel5  0  rppd  w=0.5e-6 l=1.674e-6 m=1 b=0
vsel6  sel6_s  0  pwl(0 {vdd} {74.9n+tw} {vdd} {75.1n+tw} 0)
xrsel6 sel6_s  sel6  0  rppd  w=0.5e-6 l=1.674e-6 m=1 b=0
vcode0 code0_s  0  pwl(0 {vdd})
xrcode0 code0_s  code0  0  rppd  w=0.5e-6 l=1.674e-6 m=1 b=0
vcode1 code1_s  0  pwl(0 {vdd})
xrcode1 code1_s  code1  0  rppd  w=0.5e-6 l=1.674e-6 m=1 b=0
vcode2 code2_s  0  pwl(0 {vdd})
xrcode2 code2_s  code2  0  rppd  w=0.5e-6 l=1.674e-6 m=1 b=0
vcode3 code3_s  0  pwl(0 0)
xrcode3 code3_s  code3  0  rppd  w=0.5e-6 l=1.674e-6 m=1 b=0
vcode4 code4_s  0  pwl(0 {vdd} {224.9n+tw} {vdd} {225.1n+tw} 0 {274.9n+tw} 0 {275.1n+tw} {vdd})
xrcode4 code4_s  code4  0  rppd  w=0.5e-6 l=1.674e-6 m=1 b=0
vcode5 code5_s  0  pwl(0 0)
xrcode5 code5_s  code5  0  rppd  w=0.5e-6 l=1.674e-6 m=1 b=0
vcode6 code6_s  0  pwl(0 0)
xrcode6 code6_s  code6  0  rppd  w=0.5e-6 l=1.674e-6 m=1 b=0
vcode7 code7_s  0  pwl(0 0)
xrcode7 code7_s  code7  0  rppd  w=0.5e-6 l=1.674e-6 m=1 b=0

* ---------------------------------------------------------------- device
* The clock generator and the DAC drivers' switched rail run on VDD here.
xclk  clk pd phi1 phi1e phi2 phi2e clkc clks vdd 0  clkgen
xfe   inp inn vrefp vrefn vcmi phi1 phi1e phi2 phi2e sel0 sel1 sel2 sel3 sel4 sel5 sel6
+     code0 code1 code2 code3 code4 code5 code6 code7 sump sumn pd vdd vdd 0  frontend
xint  sump sumn outp outn vcm vcmi phi1 phi2 cirst nb pb pd vdd 0  integrator

* ---------------------------------------------------------------- VCO input load
* V-to-I of the VCO core; its outputs only bias the ring's gates, and KICK
* stands for a ring node
xvi   outp outn vrefp vrefn pb pd phi1 phi2 pbr nbr vhg vlg pdbv sk kick vdd 0  vco_vtoi
xkick kick  0  cparasitic c=3f

* ---------------------------------------------------------------- wire loads
* estimates until the level above the cells is drawn: phase lines across the
* front end and integrator, summing nodes, outputs, VCMI to every top plate
xwph1   phi1   0  cparasitic c=100f
xwph1e  phi1e  0  cparasitic c=100f
xwph2   phi2   0  cparasitic c=100f
xwph2e  phi2e  0  cparasitic c=100f
xwsp    sump   0  cparasitic c=100f
xwsn    sumn   0  cparasitic c=100f
xwop    outp   0  cparasitic c=50f
xwon    outn   0  cparasitic c=50f
xwcmi   vcmi   0  cparasitic c=100f
xwrst   cirst  0  cparasitic c=50f

* the switched-capacitor nodes float while every phase is low
.option rshunt=1e12

* The 0.5 ns largest step keeps the clock generator's edges inside short steps: with 1 ns the run at
* tt_1v20_27c stopped with 'timestep too small' at 364 ns.

.control
save v(outp) v(outn) v(phi1) v(phi1e) v(phi2) v(phi2e) i(vqp) i(vqn) v(inp_s) v(inn_s)
+ v(xfe.topp) v(xfe.topn) v(xfe.bp0) v(xfe.bp7) v(xfe.bn0) v(xfe.bn7)
let tstop = tw + 340n
tran 0.1n $&tstop 0 0.5n

* ---------------------------------------------------------------- phase edges
let t110 = tw + 110n
let t120 = tw + 120n
* Taken in cycle 2 (clock edge at 110 ns) and used as offsets in every cycle, so
* the sampling instants follow the clock generator at each corner.
meas tran rise_phi1 when v(phi1)=$&vhalf rise=1 td=$&t110
meas tran fall_phi1e when v(phi1e)=$&vhalf fall=1 td=$&t110
meas tran rise_phi2 when v(phi2)=$&vhalf rise=1 td=$&t110
meas tran fall_phi2e when v(phi2e)=$&vhalf fall=1 td=$&t120
let before_track = rise_phi1 - t110 - 1n
let end_track = fall_phi1e - t110 - 0.2n
let start_transfer = rise_phi2 - t110 - 0.3n
let end_transfer = fall_phi2e - t110 - 0.2n

* ---------------------------------------------------------------- DAC weights
* Ci integrates every cycle, so each cycle's charge is the change of the output
* across its own PHI2. The input stays at -full scale and the reference cycles
* 2 and 5 apply y = -7 (DAC2 unit 3 low, unit 4 high), which keeps the output
* near the middle. Cycle 3 adds DAC1 unit 3, and cycle 4 adds it while dropping
* DAC2 unit 4, so cycle 4 nulls the two weights against each other. Each cycle
* is compared with the reference interpolated to it. The integrator's transfer
* drifts by up to 1 % over these cycles after reset, and the null keeps that
* drift out of the ratio.
let vout = v(outp) - v(outn)
let transfer = vector(6)
let cycle = 2
while cycle <= 5
  let instant = tw + 10n + 50n * cycle + start_transfer
  meas tran out_start find vout at=$&instant
  let instant = tw + 10n + 50n * cycle + end_transfer
  meas tran out_end find vout at=$&instant
  let transfer[cycle] = out_end - out_start
  let cycle = cycle + 1
end
let dac1 = transfer[3] - (2 * transfer[2] + transfer[5]) / 3
let null = transfer[4] - (transfer[2] + 2 * transfer[5]) / 3
let dac_ratio = 1 - null / dac1

* ---------------------------------------------------------------- sampling capacitance
* Input charge in PHI1 of cycles 1 and 2, at -full scale, which start with units
* 0..6 at VREFP and at VREFN. The bootstrap draws the same charge in both and
* drops out. Unit 7 starts at VREFN in both. Ci is still shorted in cycle 1,
* which does not change the input charge.
let vcap_p = 7 * (v(xfe.bp0) - v(xfe.topp)) + v(xfe.bp7) - v(xfe.topp)
let vcap_n = 7 * (v(xfe.bn0) - v(xfe.topn)) + v(xfe.bn7) - v(xfe.topn)
let window_start = tw + 60n + before_track
let window_end = tw + 60n + start_transfer
meas tran charge_p1 integ i(vqp) from=$&window_start to=$&window_end
meas tran charge_n1 integ i(vqn) from=$&window_start to=$&window_end
meas tran vcap_p1 find vcap_p at=$&window_start
meas tran vcap_n1 find vcap_n at=$&window_start
let window_start = tw + 110n + before_track
let window_end = tw + 110n + start_transfer
meas tran charge_p2 integ i(vqp) from=$&window_start to=$&window_end
meas tran charge_n2 integ i(vqn) from=$&window_start to=$&window_end
meas tran vcap_p2 find vcap_p at=$&window_start
meas tran vcap_n2 find vcap_n at=$&window_start
let cup = -(charge_p2 - charge_p1) / (vcap_p2 - vcap_p1)
let cun = -(charge_n2 - charge_n1) / (vcap_n2 - vcap_n1)
let cs_pf = 4e12 * (cup + cun)

* ---------------------------------------------------------------- tracking error
* End of PHI1 in cycle 6 (+full scale after units at VREFN) and cycle 1 (-full
* scale after units at VREFP), so the bottom plates swing 0.4 V in both.
let track = v(xfe.bp0) - v(xfe.topp) - v(xfe.bn0) + v(xfe.topn) - v(inp_s) + v(inn_s)
let instant = tw + 310n + end_track
meas tran error_pos find track at=$&instant
let instant = tw + 60n + end_track
meas tran error_neg find track at=$&instant
let track_error_pct = 100 * abs(error_pos) / 0.8
if abs(error_neg) > abs(error_pos)
  let track_error_pct = 100 * abs(error_neg) / 0.8
end

echo "cs_pf = $&cs_pf"
echo "track_error_pct = $&track_error_pct"
echo "dac_ratio = $&dac_ratio"
rusage time trantime traniter tranpoints accept rejected
.endc

.end
