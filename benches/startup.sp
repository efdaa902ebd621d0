* startup.sp   bias start-up from slow and fast supply ramps
* ------------------------------------------------------------------------------

.include spice/integrator.spice

* ------------------------------------------------------------------------------
* Supplies and references, ramped together
* ------------------------------------------------------------------------------

* supply ramps of 10 us and 1 ms, each feeding its own bias cell and loads
* The fast ramp carries a corner every 0.5 us, so the step restarts short while the bias and the V-to-I pass
* through weak inversion; at ss a 200 ns step there sent Newton away.
vfast    fast_src 0      pwl(0u {vdd*0} 0.5u {vdd*0.05} 1u {vdd*0.1} 1.5u {vdd*0.15} 2u {vdd*0.2} 2.5u {vdd*0.25} 3u {vdd*0.3} 3.5u {vdd*0.35} 4u {vdd*0.4} 4.5u {vdd*0.45} 5u {vdd*0.5} 5.5u {vdd*0.55} 6u {vdd*0.6} 6.5u {vdd*0.65} 7u {vdd*0.7} 7.5u {vdd*0.75} 8u {vdd*0.8} 8.5u {vdd*0.85} 9u {vdd*0.9} 9.5u {vdd*0.95} 10u {vdd*1})
rfast    fast_src vddf   1
vslow    slow_src 0      pwl(0 0 1m {vdd})
rslow    slow_src vdds   1

vcmf     cmf_src  0      pwl(0 0 10u {vdd/2})
rcmf     cmf_src  cmf    20
ccmf     cmf      0      1n
vrpf     rpf_src  0      pwl(0 0 10u {vdd/2+0.2})
rrpf     rpf_src  rpf    20
crpf     rpf      0      1n
vrnf     rnf_src  0      pwl(0 0 10u {vdd/2-0.2})
rrnf     rnf_src  rnf    20
crnf     rnf      0      1n
vcms     cms_src  0      pwl(0 0 1m {vdd/2})
rcms     cms_src  cms    20
ccms     cms      0      1n
vrps     rps_src  0      pwl(0 0 1m {vdd/2+0.2})
rrps     rps_src  rps    20
crps     rps      0      1n
vrns     rns_src  0      pwl(0 0 1m {vdd/2-0.2})
rrns     rns_src  rns    20
crns     rns      0      1n

* PD and the phases low, CIRST following its supply as the logic holds it
rpdf     pdf      0      1k
rpds     pds      0      1k
rphf     phf      0      100
rphs     phs      0      100
rrstf    vddf     rstf   1k
rrsts    vdds     rsts   1k

* ------------------------------------------------------------------------------
* Bias cells and their loads
* ------------------------------------------------------------------------------

xbiasf   pdf nbf pbf vcmif vddf 0 bias
xbiass   pds nbs pbs vcmis vdds 0 bias

* reference current probes, 1:1 copies of the NB diodes
xprobef  probef   nbf    0    0    sg13_lv_nmos w=2u l=1u
vprobef  vddf     probef 0
xprobes  probes   nbs    0    0    sg13_lv_nmos w=2u l=1u
vprobes  vdds     probes 0

* integrator in reset, with Cs and DAC2 on its summing nodes
xintf    sumpf sumnf outpf outnf cmf vcmif phf phf rstf nbf pbf pdf vddf 0 integrator
xcspf    sumpf rpf    cap_cmim w=5.16u l=5.16u m=48
xcsnf    sumnf rnf    cap_cmim w=5.16u l=5.16u m=48
xints    sumps sumns outps outns cms vcmis phs phs rsts nbs pbs pds vdds 0 integrator
xcsps    sumps rps    cap_cmim w=5.16u l=5.16u m=48
xcsns    sumns rns    cap_cmim w=5.16u l=5.16u m=48

* V-to-I of the VCO core on PB; KICK stands for a ring node
xvif     outpf outnf rpf rnf pbf pdf 0 0 pbrf nbrf vhgf vlgf pdbf skf kickf vddf 0 vco_vtoi
xkickf   kickf    0      cparasitic c=3f
xvis     outps outns rps rns pbs pds 0 0 pbrs nbrs vhgs vlgs pdbs sks kicks vdds 0 vco_vtoi
xkicks   kicks    0      cparasitic c=3f

* front-end top plates on VCMI, 48 cells a side, and the VCMI line
xvcmif   vcmif    0      cap_cmim w=5.16e-6 l=5.16e-6 m=96
xvcmis   vcmis    0      cap_cmim w=5.16e-6 l=5.16e-6 m=96
xwvcmif  vcmif    0      cparasitic c=100f
xwvcmis  vcmis    0      cparasitic c=100f

.control
set num_threads=1
set wr_singlescale
save vddf vdds vprobef#branch vprobes#branch xbiasf.su xbiass.su
tran 100n 1.1m 0 200n
let su_min = 1000*vecmin(v(xbiasf.su))
let su_min_slow = 1000*vecmin(v(xbiass.su))
if su_min_slow < su_min
  let su_min = su_min_slow
end
echo "su_min_mv = $&su_min"
rusage time trantime traniter tranpoints accept rejected
wrdata startup_trace.txt v(vddf) i(vprobef) v(vdds) i(vprobes)
.endc

.end
