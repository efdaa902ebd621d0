* startup.sp   bias start-up from slow and fast supply ramps
* ------------------------------------------------------------------------------

* supply ramps of 10 us and 1 ms, each feeding its own bias cell
vfast    fast_src 0      pwl(0 0 10u {vdd})
rfast    fast_src vddf   1
vslow    slow_src 0      pwl(0 0 1m {vdd})
rslow    slow_src vdds   1

* power-down low
rpdf     pdf      0      1k
rpds     pds      0      1k

* bias cells
xbiasf   pdf nbf pbf vcmif vddf 0 bias
xbiass   pds nbs pbs vcmis vdds 0 bias

* reference current probes, 1:1 copies of the NB diodes
xprobef  probef   nbf    0    0    sg13_lv_nmos w=2u l=1u
vprobef  vddf     probef 0
xprobes  probes   nbs    0    0    sg13_lv_nmos w=2u l=1u
vprobes  vdds     probes 0

* stand-ins for the integrator OTA mirrors, the same devices it hangs on NB and PB
xotaf_t  0        pbf    vddf vddf sg13_lv_pmos w=4u l=1u m=14
xotaf_b1 0        pbf    vddf vddf sg13_lv_pmos w=4u l=1u
xotaf_b2 0        pbf    vddf vddf sg13_lv_pmos w=4u l=1u
xotaf_b3 vddf     nbf    0    0    sg13_lv_nmos w=2u l=1u
xotaf_b4 vddf     nbf    0    0    sg13_lv_nmos w=2u l=1u
xotas_t  0        pbs    vdds vdds sg13_lv_pmos w=4u l=1u m=14
xotas_b1 0        pbs    vdds vdds sg13_lv_pmos w=4u l=1u
xotas_b2 0        pbs    vdds vdds sg13_lv_pmos w=4u l=1u
xotas_b3 vdds     nbs    0    0    sg13_lv_nmos w=2u l=1u
xotas_b4 vdds     nbs    0    0    sg13_lv_nmos w=2u l=1u

* stand-ins for the VCO mirrors on PB: reference loop tail and eight restorer limits
xvcof_t  0        pbf    vddf vddf sg13_lv_pmos w=1u l=1u
xvcof_r  0        pbf    vddf vddf sg13_lv_pmos w=2u l=1u m=8
xvcos_t  0        pbs    vdds vdds sg13_lv_pmos w=1u l=1u
xvcos_r  0        pbs    vdds vdds sg13_lv_pmos w=2u l=1u m=8

* stand-ins for the VCMI load, the two 1.92 pF top-plate groups
xvcmif   vcmif    0      cap_cmim w=5.16e-6 l=5.16e-6 m=96
xvcmis   vcmis    0      cap_cmim w=5.16e-6 l=5.16e-6 m=96

.control
set num_threads=1
set wr_singlescale
save vddf vdds vprobef#branch vprobes#branch
tran 100n 1.1m 0 1u
rusage totiter accept
wrdata startup_trace.txt v(vddf) i(vprobef) v(vdds) i(vprobes)
.endc

.end
