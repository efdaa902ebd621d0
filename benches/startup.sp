* startup.sp   bias start-up from slow and fast supply ramps
* ------------------------------------------------------------------------------

.include spice/integrator.spice

* ------------------------------------------------------------------------------
* Supplies and references, ramped together
* ------------------------------------------------------------------------------

* supply ramps of 10 us and 1 ms, each feeding its own bias cell and loads
* The fast ramp carries a corner every 0.1 us, so the step restarts short while the bias and the V-to-I pass
* through weak inversion. At ss with fast passives a corner every 0.5 us still let Newton run away at 5.18 us.
vfast    fast_src 0      pwl(
+ 0u {vdd*0} 0.1u {vdd*0.01} 0.2u {vdd*0.02} 0.3u {vdd*0.03} 0.4u {vdd*0.04} 0.5u {vdd*0.05} 0.6u {vdd*0.06} 0.7u {vdd*0.07}
+ 0.8u {vdd*0.08} 0.9u {vdd*0.09} 1u {vdd*0.1} 1.1u {vdd*0.11} 1.2u {vdd*0.12} 1.3u {vdd*0.13} 1.4u {vdd*0.14} 1.5u {vdd*0.15}
+ 1.6u {vdd*0.16} 1.7u {vdd*0.17} 1.8u {vdd*0.18} 1.9u {vdd*0.19} 2u {vdd*0.2} 2.1u {vdd*0.21} 2.2u {vdd*0.22} 2.3u {vdd*0.23}
+ 2.4u {vdd*0.24} 2.5u {vdd*0.25} 2.6u {vdd*0.26} 2.7u {vdd*0.27} 2.8u {vdd*0.28} 2.9u {vdd*0.29} 3u {vdd*0.3} 3.1u {vdd*0.31}
+ 3.2u {vdd*0.32} 3.3u {vdd*0.33} 3.4u {vdd*0.34} 3.5u {vdd*0.35} 3.6u {vdd*0.36} 3.7u {vdd*0.37} 3.8u {vdd*0.38} 3.9u {vdd*0.39}
+ 4u {vdd*0.4} 4.1u {vdd*0.41} 4.2u {vdd*0.42} 4.3u {vdd*0.43} 4.4u {vdd*0.44} 4.5u {vdd*0.45} 4.6u {vdd*0.46} 4.7u {vdd*0.47}
+ 4.8u {vdd*0.48} 4.9u {vdd*0.49} 5u {vdd*0.5} 5.1u {vdd*0.51} 5.2u {vdd*0.52} 5.3u {vdd*0.53} 5.4u {vdd*0.54} 5.5u {vdd*0.55}
+ 5.6u {vdd*0.56} 5.7u {vdd*0.57} 5.8u {vdd*0.58} 5.9u {vdd*0.59} 6u {vdd*0.6} 6.1u {vdd*0.61} 6.2u {vdd*0.62} 6.3u {vdd*0.63}
+ 6.4u {vdd*0.64} 6.5u {vdd*0.65} 6.6u {vdd*0.66} 6.7u {vdd*0.67} 6.8u {vdd*0.68} 6.9u {vdd*0.69} 7u {vdd*0.7} 7.1u {vdd*0.71}
+ 7.2u {vdd*0.72} 7.3u {vdd*0.73} 7.4u {vdd*0.74} 7.5u {vdd*0.75} 7.6u {vdd*0.76} 7.7u {vdd*0.77} 7.8u {vdd*0.78} 7.9u {vdd*0.79}
+ 8u {vdd*0.8} 8.1u {vdd*0.81} 8.2u {vdd*0.82} 8.3u {vdd*0.83} 8.4u {vdd*0.84} 8.5u {vdd*0.85} 8.6u {vdd*0.86} 8.7u {vdd*0.87}
+ 8.8u {vdd*0.88} 8.9u {vdd*0.89} 9u {vdd*0.9} 9.1u {vdd*0.91} 9.2u {vdd*0.92} 9.3u {vdd*0.93} 9.4u {vdd*0.94} 9.5u {vdd*0.95}
+ 9.6u {vdd*0.96} 9.7u {vdd*0.97} 9.8u {vdd*0.98} 9.9u {vdd*0.99} 10u {vdd*1} )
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
