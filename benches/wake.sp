* wake.sp   wake-up of bias and VCO from power-down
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

* core current probe
vcore    vdd      vdd_core 0

* power-down held long enough for every node to settle, then released
vpd      pd_src   0      pulse({vdd} 0 300n 200p 200p 10u 20u)
rpd      pd_src   pd     1k

* bias cell
xbias    pd nb pb vcmi vdd 0 bias

* reference current probe, a 1:1 copy of the NB diode
xprobe   probe    nb     0   0   sg13_lv_nmos w=2u l=1u
vprobe   vdd      probe  0

* stand-ins for the integrator OTA mirrors, the same devices it hangs on NB and PB
xota_t   0        pb     vdd vdd sg13_lv_pmos w=4u l=1u m=14
xota_b1  0        pb     vdd vdd sg13_lv_pmos w=4u l=1u
xota_b2  0        pb     vdd vdd sg13_lv_pmos w=4u l=1u
xota_b3  vdd      nb     0   0   sg13_lv_nmos w=2u l=1u
xota_b4  vdd      nb     0   0   sg13_lv_nmos w=2u l=1u

* stand-in for the VCMI load, the two 1.92 pF top-plate groups
xvcmi    vcmi     0      cap_cmim w=5.16e-6 l=5.16e-6 m=96

* VCO input at common mode
rinp     vcm      vinp   1k
rinn     vcm      vinn   1k

* sampler clocks as the clock generator makes them: CLKS low for the 3.6 ns before each sample, PHI1E high
* from 3.8 ns after the CLK rise to the CLK fall
vclks    clks_src  0     pulse({vdd} 0 18.6n 200p 200p 3.4n 50n)
xclks    clks      clks_src vdd 0 sg13g2_buf_4
vphi1e   phi1e_src 0     pulse(0 {vdd} 47.4n 200p 200p 20.8n 50n)
xphi1e   phi1e     phi1e_src vdd 0 sg13g2_buf_4

* phases of the swing reference, held low for 55 ns after PD falls, as the power control holds them when PD falls
* 5 ns before a CLK rise; this bench holds no power control
vphi1    phi1_src  0     pulse(0 {vdd} 397.4n 200p 200p 21.2n 50n)
xphi1    phi1      phi1_src vdd 0 sg13g2_buf_4
vphi2    phi2_src  0     pulse(0 {vdd} 372.4n 200p 200p 21.4n 50n)
xphi2    phi2      phi2_src vdd 0 sg13g2_buf_4

* VCO, sampler and code loads
xvco     vinp vinn vrefp vrefn pb pd phi1 phi2 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd_core 0 vco_core
xsmp     clks phi1e ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 pd
+        code0 code1 code2 code3 code4 code5 code6 code7 vdd 0 sampler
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
* ran Newton away to NaN ('timestep too small' at node vdd). trtol=2 shortens the steps over each PH
* edge, where a sampler flop's input stage flipped within one 0.25 ns step and stopped the tt run.
.option klu reltol=1e-3 trtol=2
.control
set num_threads=1
set wr_singlescale
save pd vprobe#branch vcore#branch vrefp#branch vrefn#branch ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7
tran 1n 2.3u 0 0.25n
rusage all

* core current under PD, with CLKS and PHI1E running
meas tran icore_pd avg vcore#branch from=100n to=290n
meas tran irefp_pd avg vrefp#branch from=100n to=290n
meas tran irefn_pd avg vrefn#branch from=100n to=290n
let ipd_core_ua = 1e6*icore_pd
let ipd_ref_ua = 1e6*(abs(irefp_pd)+abs(irefn_pd))
print ipd_core_ua ipd_ref_ua

wrdata wake_trace.txt v(pd) i(vprobe) v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7)
.endc

.end
