* ota.sp   integrator loop gain, DC gain and noise
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Supplies, bias and pins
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

vhi    hi0   0     {vdd}
vlo    lo0   0     0
rph1a  hi0   ph1a  100
rph2a  lo0   ph2a  100
rph1b  lo0   ph1b  100
rph2b  hi0   ph2b  100
rpd    lo0   pd    1k
rrst   lo0   rst   1k

* bias cell: NB, PB and VCMI for every OTA and V-to-I of the bench
xbias  pd    nb    pb    cmi   vdd   0     bias

* ------------------------------------------------------------------------------
* DC-only paths
* ------------------------------------------------------------------------------

* The summing nodes and CMC hold only capacitor charge, which has no DC solution.
* These inductors set that charge (summing nodes at VCMI, CMC at the level that
* the CMFB capacitors settle to, found below) and are open above a few hertz.
vctl   ctl   0     0.6
lsa    suma  cmi   1e12
lna    sumna cmi   1e12
lca    cmca  ctl   1e12
lsb    sumb  cmi   1e12
lnb    sumnb cmi   1e12
lcb    cmcb  ctl   1e12

* ------------------------------------------------------------------------------
* Phi1 network: Ci and top-plate parasitics only
* ------------------------------------------------------------------------------

xotaa  sumna suma  oapa  oana  cmca  crefa nb pb pdba vdd 0     ota
xcfba  outpa outna cm crefa cmca ph1a ph2a pd pdba rst vdd 0 cmfb
xcia   suma  sumna outpa outna cmi rst vdd 0                   int_ci
xppa   suma  0     cparasitic c=100f
xpna   sumna 0     cparasitic c=100f
xvpa   outpa 0     cparasitic c=50f
xvna   outna 0     cparasitic c=50f
* V-to-I of the VCO core as load; its outputs only bias the ring's gates, and
* KICK stands for a ring node
vqpa   outpa vipa  0
vqna   outna vina  0
xvia   vipa  vina  rp rn pb pd 0 0 pbra nbra vhga vlga vtpdba vtska kicka vdd 0 vco_vtoi
xkicka kicka 0 cparasitic c=3f

* loop break at the OTA outputs
vxpa   outpa oapa  dc 0 ac 0
vxna   outna oana  dc 0 ac 0
ixpa   0     oapa  dc 0 ac 0
ixna   0     oana  dc 0 ac 0

* ------------------------------------------------------------------------------
* Phi2 network: Cs and DAC2 (24 units each a side) on the summing nodes
* ------------------------------------------------------------------------------

xotab  sumnb sumb  oapb  oanb  cmcb  crefb nb pb pdbb vdd 0     ota
xcfbb  outpb outnb cm crefb cmcb ph1b ph2b pd pdbb rst vdd 0 cmfb
xcib   sumb  sumnb outpb outnb cmi rst vdd 0                   int_ci
xppb   sumb  0     cparasitic c=100f
xpnb   sumnb 0     cparasitic c=100f
xvpb   outpb 0     cparasitic c=50f
xvnb   outnb 0     cparasitic c=50f
* V-to-I of the VCO core as load; its outputs only bias the ring's gates, and
* KICK stands for a ring node
vqpb   outpb vipb  0
vqnb   outnb vinb  0
xvib   vipb  vinb  rp rn pb pd 0 0 pbrb nbrb vhgb vlgb vtpdbb vtskb kickb vdd 0 vco_vtoi
xkickb kickb 0 cparasitic c=3f
xcsp   sumb  rp    cap_cmim w=5.16u l=5.16u m=24
xdap   sumb  rn    cap_cmim w=5.16u l=5.16u m=24
xcsn   sumnb rn    cap_cmim w=5.16u l=5.16u m=24
xdan   sumnb rp    cap_cmim w=5.16u l=5.16u m=24

vxpb   outpb oapb  dc 0 ac 0
vxnb   outnb oanb  dc 0 ac 0
ixpb   0     oapb  dc 0 ac 0
ixnb   0     oanb  dc 0 ac 0

* ------------------------------------------------------------------------------
* Open loop for noise: inputs held at VCMI, the noise input in series
* ------------------------------------------------------------------------------

vnz    gnc   cmi   dc 0 ac 0
xotac  gnc   cmi   outpc outnc cmcc  crefc nb pb pdbc vdd 0     ota
xcfbc  outpc outnc cm crefc cmcc ph1a ph2a pd pdbc rst vdd 0 cmfb
xvpc   outpc 0     cparasitic c=50f
xvnc   outnc 0     cparasitic c=50f
* V-to-I of the VCO core as load; its outputs only bias the ring's gates, and
* KICK stands for a ring node
xvic   outpc outnc rp rn pb pd 0 0 pbrc nbrc vhgc vlgc vtpdbc vtskc kickc vdd 0 vco_vtoi
xkickc kickc 0 cparasitic c=3f
lcc    cmcc  ctl   1e12

.control
option sparse
save outpa outna oapa oana suma sumna outpb outnb oapb oanb cm crefa outpc outnc ctl
save i(vxpa) i(vxna) i(vxpb) i(vxnb) i(vqpb) i(vqnb) vipb vinb

* ------------------------------------------------------------------------------
* CMFB charge: vctl so that vocm - vctl = vcm - cmref
* ------------------------------------------------------------------------------

* Swept, not bisected: each point starts from the last, and at ss_1v08_m40c
* operating points taken in turn fell back to a transient one. Three sweeps
* narrow the crossing, because vocm moves about 0.1 V per mV of vctl. The
* circuit is reset before the last operating point for the same reason.
dc vctl 0.2 1.3 0.005
let f = (v(outpa) + v(outna))/2 - v(ctl) - v(cm) + v(crefa)
meas dc vzero when f=0
let vstart = vzero - 0.005
let vstop = vzero + 0.005
dc vctl $&vstart $&vstop 1e-4
let f = (v(outpa) + v(outna))/2 - v(ctl) - v(cm) + v(crefa)
meas dc vzero when f=0
let vstart = vzero - 1e-4
let vstop = vzero + 1e-4
dc vctl $&vstart $&vstop 2e-6
let f = (v(outpa) + v(outna))/2 - v(ctl) - v(cm) + v(crefa)
meas dc vzero when f=0
set vzero = "$&vzero"
reset
alter vctl dc = $vzero
op
let vocm_mv = 1000*((v(outpa) + v(outna))/2 - v(cm))
echo "vocm_err_mv = $&vocm_mv"

* ------------------------------------------------------------------------------
* Differential loop, double injection
* ------------------------------------------------------------------------------

alter vxpa ac = 1
alter vxna ac = -1
alter vxpb ac = 1
alter vxnb ac = -1
ac dec 20 100 10g
let vda = v(oapa) - v(oana)
let vdb = v(oapb) - v(oanb)
let wda = v(outpa) - v(outna)
let wdb = v(outpb) - v(outnb)
let ida = v(sumna) - v(suma)
let cinp = imag(i(vqpb)/v(vipb))/(2*pi*frequency)
let cinn = imag(i(vqnb)/v(vinb))/(2*pi*frequency)
set dmv = $curplot
alter vxpa ac = 0
alter vxna ac = 0
alter vxpb ac = 0
alter vxnb ac = 0

alter ixpa ac = 1
alter ixna ac = -1
alter ixpb ac = 1
alter ixnb ac = -1
ac dec 20 100 10g
alter ixpa ac = 0
alter ixna ac = 0
alter ixpb ac = 0
alter ixnb ac = 0

let adb = db({$dmv}.vda/{$dmv}.ida)
let tva = -{$dmv}.vda/{$dmv}.wda
let ina = -(i(vxpa) - i(vxna))/2
let tia = (1 - ina)/ina
let ta = (tva*tia - 1)/(tva + tia + 2)
let tadb = db(ta)
let taph = 180/pi*cph(ta)
let tvb = -{$dmv}.vdb/{$dmv}.wdb
let inb = -(i(vxpb) - i(vxnb))/2
let tib = (1 - inb)/inb
let tb = (tvb*tib - 1)/(tvb + tib + 2)
let tbdb = db(tb)
let tbph = 180/pi*cph(tb)

meas ac dc_gain_db find adb at=1e3
meas ac ugf_phi1_hz when tadb=0
meas ac ph_phi1 find taph at=ugf_phi1_hz
meas ac ugf_phi2_hz when tbdb=0
meas ac ph_phi2 find tbph at=ugf_phi2_hz
let pm1 = 180 + ph_phi1
let pm2 = 180 + ph_phi2
let ugf = ugf_phi2_hz/1e6
let tau = 1e9/(2*pi*ugf_phi2_hz)
echo "pm_deg = $&pm1"
echo "pm_deg = $&pm2"
echo "ugf_mhz = $&ugf"
echo "tau_phi2_ns = $&tau"
meas ac vtoi_cinp_f find {$dmv}.cinp at=1e6
meas ac vtoi_cinn_f find {$dmv}.cinn at=1e6
let cinp_ff = 1e15*vtoi_cinp_f
let cinn_ff = 1e15*vtoi_cinn_f
echo "vtoi_cin_ff = $&cinp_ff"
echo "vtoi_cin_ff = $&cinn_ff"

* ------------------------------------------------------------------------------
* Common-mode loop, double injection
* ------------------------------------------------------------------------------

alter vxpa ac = 1
alter vxna ac = 1
alter vxpb ac = 1
alter vxnb ac = 1
ac dec 20 100 10g
let vca = v(oapa) + v(oana)
let vcb = v(oapb) + v(oanb)
let wca = v(outpa) + v(outna)
let wcb = v(outpb) + v(outnb)
set cmv = $curplot
alter vxpa ac = 0
alter vxna ac = 0
alter vxpb ac = 0
alter vxnb ac = 0

alter ixpa ac = 1
alter ixna ac = 1
alter ixpb ac = 1
alter ixnb ac = 1
ac dec 20 100 10g
alter ixpa ac = 0
alter ixna ac = 0
alter ixpb ac = 0
alter ixnb ac = 0

let tvca = -{$cmv}.vca/{$cmv}.wca
let inca = -(i(vxpa) + i(vxna))/2
let tica = (1 - inca)/inca
let tca = (tvca*tica - 1)/(tvca + tica + 2)
let tcadb = db(tca)
let tcaph = 180/pi*cph(tca)
let tvcb = -{$cmv}.vcb/{$cmv}.wcb
let incb = -(i(vxpb) + i(vxnb))/2
let ticb = (1 - incb)/incb
let tcb = (tvcb*ticb - 1)/(tvcb + ticb + 2)
let tcbdb = db(tcb)
let tcbph = 180/pi*cph(tcb)

meas ac cm_ugf_phi1_hz when tcadb=0
meas ac cm_ph_phi1 find tcaph at=cm_ugf_phi1_hz
meas ac cm_ugf_phi2_hz when tcbdb=0
meas ac cm_ph_phi2 find tcbph at=cm_ugf_phi2_hz
let cpm1 = 180 + cm_ph_phi1
let cpm2 = 180 + cm_ph_phi2
echo "cm_pm_deg = $&cpm1"
echo "cm_pm_deg = $&cpm2"

* ------------------------------------------------------------------------------
* Input-referred noise, 10 Hz to 100 kHz
* ------------------------------------------------------------------------------

* noise vectors are not nodes, so the save list must be lifted here
save all
alter vnz ac = 1
noise v(outpc, outnc) vnz dec 20 10 100k
let nz = inoise_total*1e6
echo "noise_uv = $&nz"
rusage time totiter
.endc
.end
