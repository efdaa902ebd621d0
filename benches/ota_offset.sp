* ota_offset.sp   OTA offset at the integrator operating point
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Supplies, bias and pins
* ------------------------------------------------------------------------------

* OTA with CMFB, bias cell and V-to-I each on their own supply branch
vdd    vdd0  0     {vdd}
rdd    vdd0  vdd   1
vddo   vdd0  vddo1 0
rddo   vddo1 vddo  1
vddb   vdd0  vddb1 0
rddb   vddb1 vddb  1

vcm    cm0   0     {vdd/2}
rcm    cm0   cm    20
ccm    cm    0     1n
vrefp  rp0   0     {vdd/2+0.2}
rrefp  rp0   rp    20
crefp  rp    0     1n
vrefn  rn0   0     {vdd/2-0.2}
rrefn  rn0   rn    20
crefn  rn    0     1n

vhi    hi0   0     {vdd}
vlo    lo0   0     0
rph1   hi0   ph1   100
rph2   lo0   ph2   100
rpd    lo0   pd    1k
rrst   lo0   rst   1k

xbias  pd    nb    pb    cmi   vddb  0     bias

.csparam vsupply = {vdd}

* ------------------------------------------------------------------------------
* OTA with its CMFB and load, inputs at VCMI
* ------------------------------------------------------------------------------

* offset = V(SUMP) - V(SUMN) that brings OUTP - OUTN to zero
vinp   dp    cmi   dc 0
rinp   dp    sump  1k
rinn   cmi   sumn  1k

* CMC holds only capacitor charge: this inductor sets it for DC
vctl   ctl   0     0.6
lcmc   cmc   ctl   1e12

xota   sumn  sump  outp  outn  cmc   cref  nb pb pdb vddo 0     ota
xcmfb  outp  outn  cm    cref  cmc   ph1   ph2 pd pdb rst vddo 0 cmfb
xvp    outp  0     cparasitic c=50f
xvn    outn  0     cparasitic c=50f

* V-to-I of the VCO core as load; its outputs only bias the ring's gates, and
* KICK stands for a ring node
xvi    outp  outn  rp rn pb pd 0 0 pbr nbr vhg vlg pdbv sk kick vdd 0 vco_vtoi
xkick kick 0 cparasitic c=3f

.control
save outp outn cm cref ctl dp sump sumn
save i(vddo) i(vddb)

* ------------------------------------------------------------------------------
* Output common mode to VCM, then differential output to zero, twice
* ------------------------------------------------------------------------------

* DC sweeps carry each point from the last; fresh operating points of a
* bisection fell back to transient ones at ss_1v08_m40c.
dc vctl 0.2 1.3 0.005
let f = (v(outp) + v(outn))/2 - v(cm)
meas dc vzero when f=0
let vstart = vzero - 0.005
let vstop = vzero + 0.005
dc vctl $&vstart $&vstop 1e-4
let f = (v(outp) + v(outn))/2 - v(cm)
meas dc vzero when f=0
set vzero = "$&vzero"
alter vctl dc = $vzero

dc vinp -0.03 0.03 1e-4
let g = v(outp) - v(outn)
meas dc xzero when g=0
let xstart = xzero - 2e-4
let xstop = xzero + 2e-4
dc vinp $&xstart $&xstop 2e-6
let g = v(outp) - v(outn)
meas dc xzero when g=0
set xzero = "$&xzero"
alter vinp dc = $xzero

let vstart = $vzero - 1e-3
let vstop = $vzero + 1e-3
dc vctl $&vstart $&vstop 2e-5
let f = (v(outp) + v(outn))/2 - v(cm)
meas dc vzero when f=0
let vstart = vzero - 2e-5
let vstop = vzero + 2e-5
dc vctl $&vstart $&vstop 4e-7
let f = (v(outp) + v(outn))/2 - v(cm)
meas dc vzero when f=0
set vzero = "$&vzero"
alter vctl dc = $vzero

let xstart = $xzero - 2e-4
let xstop = $xzero + 2e-4
dc vinp $&xstart $&xstop 2e-6
let g = v(outp) - v(outn)
meas dc xzero when g=0
set xzero = "$&xzero"
reset
alter vctl dc = $vzero
alter vinp dc = $xzero
op

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------

let offset = 1000*(v(sump) - v(sumn))
let vod = 1000*(v(outp) - v(outn))
let vocm = 1000*((v(outp) + v(outn))/2 - v(cm))
let power_ota = 1e6*vsupply*i(vddo)
let power_bias = 1e6*vsupply*i(vddb)
echo "offset_mv = $&offset"
echo "vod_mv = $&vod"
echo "vocm_err_mv = $&vocm"
echo "ota_power_uw = $&power_ota"
echo "bias_power_uw = $&power_bias"
rusage time totiter
.endc
.end
