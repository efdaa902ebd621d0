* ota.sp   integrator loop gain, DC gain and noise
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Supplies, bias and pins
* ------------------------------------------------------------------------------

vdd    vdd0  0     {vdd}
rdd    vdd0  vdd   1

* bench bias: 10 uA into the NB and PB diodes of the bias block
inb    vdd   nb    10u
xnb    nb    nb    0     0     sg13_lv_nmos w=2u l=1u ng=1 m=1
ipb    pb    0     10u
xpb    pb    pb    vdd   vdd   sg13_lv_pmos w=4u l=1u ng=1 m=1

vcm    cm0   0     {vdd/2}
rcm    cm0   cm    20
ccm    cm    0     1n
vcmi   cmi0  0     0.3
rcmi   cmi0  cmi   20
ccmi   cmi   0     1n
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

xotaa  sumna suma  oapa  oana  cmca  crefa nb pb vdd 0         ota
xcfba  outpa outna cm crefa cmca ph1a ph2a pd rst vdd 0        cmfb
xcia   suma  sumna outpa outna cmi rst vdd 0                   int_ci
xppa   suma  0     cparasitic c=100f
xpna   sumna 0     cparasitic c=100f
xvpa   outpa 0     cparasitic c=50f
xvna   outna 0     cparasitic c=50f

* loop break at the OTA outputs
vxpa   outpa oapa  dc 0 ac 0
vxna   outna oana  dc 0 ac 0
ixpa   0     oapa  dc 0 ac 0
ixna   0     oana  dc 0 ac 0

* ------------------------------------------------------------------------------
* Phi2 network: Cs and DAC2 (24 units each a side) on the summing nodes
* ------------------------------------------------------------------------------

xotab  sumnb sumb  oapb  oanb  cmcb  crefb nb pb vdd 0         ota
xcfbb  outpb outnb cm crefb cmcb ph1b ph2b pd rst vdd 0        cmfb
xcib   sumb  sumnb outpb outnb cmi rst vdd 0                   int_ci
xppb   sumb  0     cparasitic c=100f
xpnb   sumnb 0     cparasitic c=100f
xvpb   outpb 0     cparasitic c=50f
xvnb   outnb 0     cparasitic c=50f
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
xotac  gnc   cmi   outpc outnc cmcc  crefc nb pb vdd 0         ota
xcfbc  outpc outnc cm crefc cmcc ph1a ph2a pd rst vdd 0        cmfb
xvpc   outpc 0     cparasitic c=50f
xvnc   outnc 0     cparasitic c=50f
lcc    cmcc  ctl   1e12

.control
option sparse
save outpa outna oapa oana suma sumna outpb outnb oapb oanb cm crefa outpc outnc
save i(vxpa) i(vxna) i(vxpb) i(vxnb)

* ------------------------------------------------------------------------------
* CMFB charge: vctl so that vocm - vctl = vcm - cmref
* ------------------------------------------------------------------------------

let lo = 0.2
let hi = 1.3
let k = 0
while k < 36
  let mid = (lo + hi)/2
  alter vctl dc = mid
  op
  let f = (v(outpa) + v(outna))/2 - mid - v(cm) + v(crefa)
  if f > 0
    let lo = mid
  else
    let hi = mid
  end
  let k = k + 1
end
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
echo "pm_deg = $&pm1"
echo "pm_deg = $&pm2"
echo "ugf_mhz = $&ugf"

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
.endc
.end
