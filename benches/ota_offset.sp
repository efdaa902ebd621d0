* ota_offset.sp   OTA offset at the integrator operating point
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

vhi    hi0   0     {vdd}
vlo    lo0   0     0
rph1   hi0   ph1   100
rph2   lo0   ph2   100
rpd    lo0   pd    1k
rrst   lo0   rst   1k

* ------------------------------------------------------------------------------
* OTA with its CMFB and load, inputs at VCMI
* ------------------------------------------------------------------------------

* offset = V(SUMP) - V(SUMN) that brings OUTP - OUTN to zero
vinp   dp    cmi   dc 0
vinn   dn    cmi   dc 0
rinp   dp    sump  1k
rinn   dn    sumn  1k

* CMC holds only capacitor charge: this inductor sets it for DC
vctl   ctl   0     0.6
lcmc   cmc   ctl   1e12

xota   sumn  sump  outp  outn  cmc   cref  nb pb vdd 0          ota
xcmfb  outp  outn  cm    cref  cmc   ph1   ph2 pd rst vdd 0     cmfb
xvp    outp  0     cparasitic c=50f
xvn    outn  0     cparasitic c=50f

.control
save outp outn cm
let x = 0
let pass = 0
while pass < 2

* output common mode to VCM
  let lo = 0.2
  let hi = 1.3
  let k = 0
  while k < 24
    let mid = (lo + hi)/2
    alter vctl dc = mid
    op
    if (v(outp) + v(outn))/2 - v(cm) > 0
      let lo = mid
    else
      let hi = mid
    end
    let k = k + 1
  end

* differential output to zero
  let lo = -0.03
  let hi = 0.03
  let k = 0
  while k < 24
    let x = (lo + hi)/2
    alter vinp dc = x/2
    alter vinn dc = -x/2
    op
    if v(outp) - v(outn) > 0
      let lo = x
    else
      let hi = x
    end
    let k = k + 1
  end
  let pass = pass + 1
end

let offset = 1000*x
let vod = 1000*(v(outp) - v(outn))
let vocm = 1000*((v(outp) + v(outn))/2 - v(cm))
echo "offset_mv = $&offset"
echo "vod_mv = $&vod"
echo "vocm_err_mv = $&vocm"
.endc
.end
