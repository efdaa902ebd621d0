* integrator_wake.sp   integrator common mode after wake and reset release
* ------------------------------------------------------------------------------

.include spice/integrator.spice

* ------------------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------------------

vdd    vdd0  0     {vdd}
rdd    vdd0  vdd   1

vcm    cm0   0     {vdd/2}
rcm    cm0   cm    20
ccm    cm    0     1n
vrefp  rp0   0     {vdd/2+0.2}
rrefp  rp0   rp    20
crefp  rp    0     1n
vrefn  rn0   0     {vdd/2-0.2}
rrefn  rn0   rn    20
crefn  rn    0     1n

* ------------------------------------------------------------------------------
* Bias, power-down and reset
* ------------------------------------------------------------------------------

vpd    pd0   0     pulse({vdd} 0 0 200p 200p 1 2)
rpd    pd0   pd    1k
vrst   rst0  0     pulse({vdd} 0 125n 200p 200p 1 2)
rrst   rst0  rst   1k

* bias cell, woken by PD as on chip
xbias  pd    nb    pb    cmi   vdd   0     bias

* ------------------------------------------------------------------------------
* Phases
* ------------------------------------------------------------------------------

vph1   ph1s0 0     pulse(0 {vdd} 1.9n 200p 200p 20.8n 50n)
rph1   ph1s0 ph1s  100
xbph1  ph1   ph1s  vdd   0     sg13g2_buf_4
vph2   ph2s0 0     pulse(0 {vdd} 26.9n 200p 200p 20.8n 50n)
rph2   ph2s0 ph2s  100
xbph2  ph2   ph2s  vdd   0     sg13g2_buf_4
xwph1  ph1   0     cparasitic c=50f
xwph2  ph2   0     cparasitic c=50f

* ------------------------------------------------------------------------------
* Integrator and its loads
* ------------------------------------------------------------------------------

xint   sump  sumn  outp  outn  cm  cmi  ph1  ph2  rst  nb  pb  pd  vdd  0  integrator

* Cs and DAC2, 24 units each a side, bottom plates held at the references
xcsp   sump  rp    cap_cmim w=5.16u l=5.16u m=24
xdap   sump  rn    cap_cmim w=5.16u l=5.16u m=24
xcsn   sumn  rn    cap_cmim w=5.16u l=5.16u m=24
xdan   sumn  rp    cap_cmim w=5.16u l=5.16u m=24
xpsp   sump  0     cparasitic c=100f
xpsn   sumn  0     cparasitic c=100f
xpop   outp  0     cparasitic c=50f
xpon   outn  0     cparasitic c=50f

* V-to-I of the VCO core as load; its outputs only bias the ring's gates, and
* KICK stands for a ring node
xvi    outp  outn  rp rn pb pd 0 0 pbr nbr vhg vlg pdbv sk kick vdd 0 vco_vtoi
xkick  kick  0     cparasitic c=3f

* ------------------------------------------------------------------------------
* Output common mode at release and one cycle later
* ------------------------------------------------------------------------------

.control
set num_threads=1
save outp outn sump sumn cm cmi nb pb
tran 0.1n 200n 0 0.1n
let vocm = 1000*((v(outp) + v(outn))/2 - v(cm))
let vscm = 1000*((v(sump) + v(sumn))/2 - v(cmi))
meas tran vocm_release_mv find vocm at=124.5n
meas tran vocm_wake_mv find vocm at=175n
meas tran vscm_wake_mv find vscm at=175n
meas tran vcmi_release_mv find v(cmi) at=124.5n
let vcmi_mv = 1000*vcmi_release_mv
echo "vcmi_mv = $&vcmi_mv"
rusage time trantime traniter tranpoints accept rejected
.endc
.end
