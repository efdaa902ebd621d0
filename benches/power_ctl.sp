* power_ctl: power-down current by domain and wake of the switched domain
* ------------------------------------------------------------------------------
* power_ctl.sp   power control with clock generator and sampler on VDDS
* ------------------------------------------------------------------------------

.include spice/power_ctl.spice
.include spice/clkgen.spice
.include spice/sampler.spice

* ---------------------------------------------------------------- supplies
vsup    vdd_s  0  {vdd}
* VDD comes through 0.1 Ohm: behind 1 Ohm the run at ff_1v32_125c stopped with
* 'timestep too small' at node vdd when the phases started.
rsup    vdd_s  vdd  0.1
* supply decoupling of the macro, as at the top level
xdecap  vdd  0  cap_cmim w=20u l=20u m=4

* ---------------------------------------------------------------- CLK and PD
* PD falls 5 ns before a CLK rise, while VDDS is still low.
* CLK is the 20 MHz clock with corners every 0.5 ns from 2.75 to 9.25 ns after each edge, where the RC tap
* starts the phases, as in the whole-modulator runs. Without them the runs at ff and -40 C stopped there.
vclk    clk_s  0  pwl(
+ 0 0 10n 0 10.2n {vdd} 12.95n {vdd} 13.45n {vdd} 13.95n {vdd} 14.45n {vdd} 14.95n {vdd}
+ 15.45n {vdd} 15.95n {vdd} 16.45n {vdd} 16.95n {vdd} 17.45n {vdd} 17.95n {vdd} 18.45n {vdd} 18.95n {vdd}
+ 19.45n {vdd} 35n {vdd} 35.2n 0 37.95n 0 38.45n 0 38.95n 0 39.45n 0 39.95n 0
+ 40.45n 0 40.95n 0 41.45n 0 41.95n 0 42.45n 0 42.95n 0 43.45n 0 43.95n 0
+ 44.45n 0 60n 0 r=10n)
rclk    clk_s  clk  100
* PD carries a corner every 0.1 ns over the 12 ns after its fall, while every cell on VDDS powers up.
vpd     pd_s   0  pwl(
+ 0 {vdd} 455n {vdd} 456n 0 456.1n 0 456.2n 0 456.3n 0 456.4n 0 456.5n 0 456.6n 0 456.7n 0
+ 456.8n 0 456.9n 0 457.0n 0 457.1n 0 457.2n 0 457.3n 0 457.4n 0 457.5n 0 457.6n 0 457.7n 0
+ 457.8n 0 457.9n 0 458.0n 0 458.1n 0 458.2n 0 458.3n 0 458.4n 0 458.5n 0 458.6n 0 458.7n 0
+ 458.8n 0 458.9n 0 459.0n 0 459.1n 0 459.2n 0 459.3n 0 459.4n 0 459.5n 0 459.6n 0 459.7n 0
+ 459.8n 0 459.9n 0 460.0n 0 460.1n 0 460.2n 0 460.3n 0 460.4n 0 460.5n 0 460.6n 0 460.7n 0
+ 460.8n 0 460.9n 0 461.0n 0 461.1n 0 461.2n 0 461.3n 0 461.4n 0 461.5n 0 461.6n 0 461.7n 0
+ 461.8n 0 461.9n 0 462.0n 0 462.1n 0 462.2n 0 462.3n 0 462.4n 0 462.5n 0 462.6n 0 462.7n 0
+ 462.8n 0 462.9n 0 463.0n 0 463.1n 0 463.2n 0 463.3n 0 463.4n 0 463.5n 0 463.6n 0 463.7n 0
+ 463.8n 0 463.9n 0 464.0n 0 464.1n 0 464.2n 0 464.3n 0 464.4n 0 464.5n 0 464.6n 0 464.7n 0
+ 464.8n 0 464.9n 0 465.0n 0 465.1n 0 465.2n 0 465.3n 0 465.4n 0 465.5n 0 465.6n 0 465.7n 0
+ 465.8n 0 465.9n 0 466.0n 0 466.1n 0 466.2n 0 466.3n 0 466.4n 0 466.5n 0 466.6n 0 466.7n 0
+ 466.8n 0 466.9n 0 467.0n 0 467.1n 0 467.2n 0 467.3n 0 467.4n 0 467.5n 0 467.6n 0 467.7n 0
+ 467.8n 0 467.9n 0 468.0n 0 )
xrpd    pd_s   pd  0  rppd w=0.5e-6 l=1.674e-6 m=1 b=0

* ---------------------------------------------------------------- device
* The switched-domain current is taken through vdomain.
xpc     clk pd gclk iso vdds phi1 phi1e phi2 phi2e clkc dith0 dith1 vdd 0  power_ctl
vdomain vdds  vdds_load  0

* ---------------------------------------------------------------- switched domain
* Clock generator and sampler on VDDS. The generator's own clock gate is enabled by
* ISO, so its phases start only after the release.
xclock  gclk iso phi1 phi1e phi2 phi2e clkc clks vdds_load 0  clkgen
xsample clks phi1e ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 iso
+       code0 code1 code2 code3 code4 code5 code6 code7 vdds_load 0  sampler
* dither outputs of the logic, held in reset
xdith0  dith0  vdds_load  vdds_load 0  sg13g2_inv_1
xdith1  dith1  vdds_load  vdds_load 0  sg13g2_inv_1

* VCO phases at 5 MHz, 1 kOhm a pin
vph0    ph0_s  0  pulse(0 {vdd} 0n    200p 200p 99.8n 200n)
vph1    ph1_s  0  pulse(0 {vdd} 25n   200p 200p 99.8n 200n)
vph2    ph2_s  0  pulse(0 {vdd} 50n   200p 200p 99.8n 200n)
vph3    ph3_s  0  pulse(0 {vdd} 75n   200p 200p 99.8n 200n)
vph4    ph4_s  0  pulse(0 {vdd} 100n  200p 200p 99.8n 200n)
vph5    ph5_s  0  pulse(0 {vdd} 125n  200p 200p 99.8n 200n)
vph6    ph6_s  0  pulse(0 {vdd} 150n  200p 200p 99.8n 200n)
vph7    ph7_s  0  pulse(0 {vdd} 175n  200p 200p 99.8n 200n)
xrph0   ph0_s  ph0  0  rppd w=0.5e-6 l=1.674e-6 m=1 b=0
xrph1   ph1_s  ph1  0  rppd w=0.5e-6 l=1.674e-6 m=1 b=0
xrph2   ph2_s  ph2  0  rppd w=0.5e-6 l=1.674e-6 m=1 b=0
xrph3   ph3_s  ph3  0  rppd w=0.5e-6 l=1.674e-6 m=1 b=0
xrph4   ph4_s  ph4  0  rppd w=0.5e-6 l=1.674e-6 m=1 b=0
xrph5   ph5_s  ph5  0  rppd w=0.5e-6 l=1.674e-6 m=1 b=0
xrph6   ph6_s  ph6  0  rppd w=0.5e-6 l=1.674e-6 m=1 b=0
xrph7   ph7_s  ph7  0  rppd w=0.5e-6 l=1.674e-6 m=1 b=0

* ---------------------------------------------------------------- always-on loads
* estimated gate and wire loads of the phase lines in the front end, integrator
* and flash, and of CODE at the digital block
xcphi1e phi1e  0  cap_cmim w=5.16u l=5.16u m=2
xcphi2e phi2e  0  cap_cmim w=5.16u l=5.16u m=2
xcphi1  phi1   0  cap_cmim w=5.16u l=5.16u m=1
xcphi2  phi2   0  cap_cmim w=5.16u l=5.16u m=2
xcclkc  clkc   0  cap_cmim w=5.16u l=5.16u m=6
xcdith0 dith0  0  cap_cmim w=5.16u l=5.16u m=1
xcdith1 dith1  0  cap_cmim w=5.16u l=5.16u m=1
xlc0    lc0  code0  vdd 0  sg13g2_inv_1
xlc1    lc1  code1  vdd 0  sg13g2_inv_1
xlc2    lc2  code2  vdd 0  sg13g2_inv_1
xlc3    lc3  code3  vdd 0  sg13g2_inv_1
xlc4    lc4  code4  vdd 0  sg13g2_inv_1
xlc5    lc5  code5  vdd 0  sg13g2_inv_1
xlc6    lc6  code6  vdd 0  sg13g2_inv_1
xlc7    lc7  code7  vdd 0  sg13g2_inv_1

.option reltol=1e-3

.csparam vhalf = {vdd/2}
.csparam vtenth = {vdd/10}
.csparam vrail = {0.9*vdd}
.csparam vfull = {vdd}

.control
set num_threads=1
save v(vdds) v(gclk) v(iso) v(xpc.pg) v(phi1) v(phi1e) v(phi2) v(phi2e) v(clkc) v(pd) v(dith0)
+ i(vsup) i(vdomain) i(vclk) @n.xpc.xmd.nsg13_lv_nmos[ids]
* The 0.25 ns step keeps every flop edge inside the step control's view.
tran 0.1n 720n 0 0.25n

* power-down current, CLK running
meas tran ivdd   avg i(vsup)    from=250n to=450n
meas tran idom   avg i(vdomain) from=250n to=450n
meas tran iclk   avg i(vclk)    from=250n to=450n
let ipd_ua          = -ivdd * 1e6
let ipd_switched_ua = idom * 1e6
let ipd_clk_ua      = -iclk * 1e6
echo "ipd_ua = $&ipd_ua"
echo "ipd_switched_ua = $&ipd_switched_ua"
echo "ipd_clk_ua = $&ipd_clk_ua"
* header off-current, which the discharge device sinks while VDDS sits at VSS
meas tran ihead avg @n.xpc.xmd.nsg13_lv_nmos[ids] from=250n to=450n
let ipd_header_ua = ihead * 1e6
let ipd_always_on_ua = ipd_ua - ipd_header_ua - ipd_switched_ua
echo "ipd_header_ua = $&ipd_header_ua"
echo "ipd_always_on_ua = $&ipd_always_on_ua"

* wake, times from the fall of PD
meas tran t_pd    when v(pd)=$&vhalf fall=1
meas tran t_rail  when v(vdds)=$&vrail rise=1 td=400n
meas tran t_pg    when v(xpc.pg)=$&vhalf rise=1 td=400n
meas tran t_gclk  when v(gclk)=$&vhalf rise=1 td=400n
meas tran t_rel   when v(iso)=$&vhalf fall=1 td=400n
meas tran t_phi1  when v(phi1)=$&vhalf rise=1 td=400n
let rail_ns    = (t_rail - t_pd) * 1e9
let pg_ns      = (t_pg - t_pd) * 1e9
let gclk_ns    = (t_gclk - t_pd) * 1e9
let release_ns = (t_rel - t_pd) * 1e9
let phi1_ns    = (t_phi1 - t_pd) * 1e9
echo "rail_ns = $&rail_ns"
echo "pg_ns = $&pg_ns"
echo "gclk_ns = $&gclk_ns"
echo "release_ns = $&release_ns"
echo "phi1_ns = $&phi1_ns"

* no clock before power-good, no phase before the release
meas tran gclk_early max v(gclk)  from=0n to=$&t_pg
meas tran phi1e_early max v(phi1e) from=0n to=$&t_rel
meas tran phi2e_early max v(phi2e) from=0n to=$&t_rel
meas tran clkc_early  max v(clkc)  from=0n to=$&t_rel
let gclk_before_pg_v = gclk_early
let phase_before_release_v = phi1e_early
if phi2e_early > phase_before_release_v
  let phase_before_release_v = phi2e_early
end
if clkc_early > phase_before_release_v
  let phase_before_release_v = clkc_early
end
echo "gclk_before_pg_v = $&gclk_before_pg_v"
echo "phase_before_release_v = $&phase_before_release_v"

* running switched domain
meas tran irun  avg i(vdomain) from=620n to=720n
meas tran vlow  min v(vdds)    from=620n to=720n
let irun_switched_ua = irun * 1e6
let vdds_drop_mv = ($&vfull - vlow) * 1e3
echo "irun_switched_ua = $&irun_switched_ua"
echo "vdds_drop_mv = $&vdds_drop_mv"

rusage time trantime traniter tranpoints accept rejected
.endc

.end
