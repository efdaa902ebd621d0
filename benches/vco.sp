* vco.sp   VCO tuning curve with the sampler as load
* ------------------------------------------------------------------------------

.include $ROOT/spice/vco_core.spice
.include $ROOT/spice/sampler.spice

* supplies and references
vsupply  supply   0      {vdd}
rsupply  supply   vdd    0.1
* supply decoupling of the macro, as at the top level
xdecap   vdd      0      cap_cmim w=20u l=20u m=4
vcm      vcm      0      {vdd/2}
vrefp    refp_src 0      {vdd/2+0.2}
rrefp    refp_src vrefp  20
crefp    vrefp    0      1n
vrefn    refn_src 0      {vdd/2-0.2}
rrefn    refn_src vrefn  20
crefn    vrefn    0      1n

* current probes of the core and the sampler
vcore    vdd      vdd_core 0
vsmp     vdd      vdd_smp  0

* power-down released after 50 ns
vpd      pd_src   0      pwl(0 {vdd} 50n {vdd} 50.2n 0)
rpd      pd_src   pd     1k

* bias cell
xbias    pd nb pb vcmi vdd 0 bias

* input levels, split evenly about VCM
* The opening level at 0 mV covers the wake-up, with the settling of the swing reference, and is measured
* again later.
vinp_src inp_src vcm pwl(
+   0n 0  700n 0  705n 0.0125  1005n 0.0125
+   1010n 0.025  1260n 0.025  1265n 0.0375  1515n 0.0375
+   1520n 0  1870n 0  1875n -0.0125  2325n -0.0125
+   2330n -0.025  3180n -0.025  3185n -0.0375  3435n -0.0375
+ )
vinn_src inn_src vcm pwl(
+   0n -0  700n -0  705n -0.0125  1005n -0.0125
+   1010n -0.025  1260n -0.025  1265n -0.0375  1515n -0.0375
+   1520n -0  1870n -0  1875n 0.0125  2325n 0.0125
+   2330n 0.025  3180n 0.025  3185n 0.0375  3435n 0.0375
+ )
rinp     inp_src  vinp   1k
rinn     inn_src  vinn   1k

* sampler clocks as the clock generator makes them: CLKS low for the 3.6 ns before each sample, PHI1E high
* from 3.8 ns after the CLK rise to the CLK fall
vclks    clks_src  0     pulse({vdd} 0 18.6n 200p 200p 3.4n 50n)
xclks    clks      clks_src vdd 0 sg13g2_buf_4
vphi1e   phi1e_src 0     pulse(0 {vdd} 47.4n 200p 200p 20.8n 50n)
xphi1e   phi1e     phi1e_src vdd 0 sg13g2_buf_4

* phases of the swing reference, held low until the power control releases them after PD falls
vphi1    phi1_src  0     pulse(0 {vdd} 97.4n 200p 200p 21.2n 50n)
xphi1    phi1      phi1_src vdd 0 sg13g2_buf_4
vphi2    phi2_src  0     pulse(0 {vdd} 72.4n 200p 200p 21.4n 50n)
xphi2    phi2      phi2_src vdd 0 sg13g2_buf_4

* VCO, sampler and code loads
xvco     vinp vinn vrefp vrefn pb pd phi1 phi2 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd_core 0 vco_core
xsmp     clks phi1e ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 pd
+        code0 code1 code2 code3 code4 code5 code6 code7 vdd_smp 0 sampler
xload0   load0    code0  vdd 0 sg13g2_inv_1
xload1   load1    code1  vdd 0 sg13g2_inv_1
xload2   load2    code2  vdd 0 sg13g2_inv_1
xload3   load3    code3  vdd 0 sg13g2_inv_1
xload4   load4    code4  vdd 0 sg13g2_inv_1
xload5   load5    code5  vdd 0 sg13g2_inv_1
xload6   load6    code6  vdd 0 sg13g2_inv_1
xload7   load7    code7  vdd 0 sg13g2_inv_1

* KLU for the sampler's large matrix. The 0.25 ns largest step keeps each sampler D edge inside a step:
* the OSDI models have no voltage limiting, and a flop's inner nodes snapping within a 0.5 or 1 ns step
* ran Newton away to NaN ('timestep too small' at node vdd).
.option klu reltol=1e-3

* The run starts under PD, where the core's footer node SK and the nodes pulled to it float. On the extracted
* core at ss and -40 C the operating point found no solution with 1 pA/V of shunt; 100 pA/V is still four
* orders below the core's currents once PD falls.
.option rshunt=1e10
.control
set num_threads=1
set wr_singlescale
save vinp vinn ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd vcore#branch vsmp#branch
tran 1n 3435n 0 0.25n
rusage all

* power at 0 mV, after the ring has settled
let pcore = v(vdd)*vcore#branch
let psmp = v(vdd)*vsmp#branch
meas tran pcore_avg avg pcore from=1600n to=1870n
meas tran psmp_avg avg psmp from=1600n to=1870n
let core_power_uw = 1e6*pcore_avg
let sampler_power_uw = 1e6*psmp_avg
print core_power_uw sampler_power_uw

wrdata vco_phases.txt v(vinp)-v(vinn) v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7)
.endc

.end
