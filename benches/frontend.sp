* frontend
* ------------------------------------------------------------------------------
* frontend.sp   front end: sampling capacitance, tracking, DAC weights
* ------------------------------------------------------------------------------

.include spice/frontend.spice

* ---------------------------------------------------------------- supplies
vsup  vdd_s  0  {vdd}
xrdd  vdd_s  vdd  0  rppd  w=200e-6 l=0.5e-6 m=1 b=0
vrp   vrp_s  0  {vdd/2+0.2}
xrrp  vrp_s  vrefp  0  rppd  w=10e-6 l=0.5e-6 m=1 b=0
xcrp  vrefp  0  cap_cmim  w=816e-6 l=816e-6 m=1
vrn   vrn_s  0  {vdd/2-0.2}
xrrn  vrn_s  vrefn  0  rppd  w=10e-6 l=0.5e-6 m=1 b=0
xcrn  vrefn  0  cap_cmim  w=816e-6 l=816e-6 m=1
* VCMI comes from the bias block on chip
vcmi  vcmi_s  0  0.3
xrcm  vcmi_s  vcmi  0  rppd  w=10e-6 l=0.5e-6 m=1 b=0
xccm  vcmi  0  cap_cmim  w=816e-6 l=816e-6 m=1

* ---------------------------------------------------------------- phases
vphi1   phi1_s  0  pulse(0 {vdd} 1.9n 200p 200p 20.8n 50n)
xbphi1  phi1  phi1_s  vdd 0  sg13g2_buf_4
vphi1e  phi1e_s  0  pulse(0 {vdd} 1.9n 200p 200p 20.3n 50n)
xbphi1e phi1e  phi1e_s  vdd 0  sg13g2_buf_4
vphi2   phi2_s  0  pulse(0 {vdd} 26.9n 200p 200p 20.8n 50n)
xbphi2  phi2  phi2_s  vdd 0  sg13g2_buf_4
vphi2e  phi2e_s  0  pulse(0 {vdd} 26.9n 200p 200p 20.3n 50n)
xbphi2e phi2e  phi2e_s  vdd 0  sg13g2_buf_4

* ---------------------------------------------------------------- input
vinp  inp_s  0  pwl(0 {vdd/2+0.000} 435.0n {vdd/2+0.000} 436.0n {vdd/2+0.200} 485.0n {vdd/2+0.200} 486.0n {vdd/2-0.200})
vinn  inn_s  0  pwl(0 {vdd/2-0.000} 435.0n {vdd/2-0.000} 436.0n {vdd/2-0.200} 485.0n {vdd/2-0.200} 486.0n {vdd/2+0.200})
vqp   inp_s  inp_m  0
vqn   inn_s  inn_m  0
xrip  inp_m  inp  0  rppd  w=0.5e-6 l=1.674e-6 m=1 b=0
xrin  inn_m  inn  0  rppd  w=0.5e-6 l=1.674e-6 m=1 b=0

* ---------------------------------------------------------------- select and code
vsel0  sel0_s  0  pwl(0 {vdd} 374.9n {vdd} 375.1n 0 474.9n 0 475.1n {vdd} 524.9n {vdd} 525.1n 0)
xrsel0 sel0_s  sel0  0  rppd  w=0.5e-6 l=1.674e-6 m=1 b=0
vsel1  sel1_s  0  pwl(0 {vdd} 374.9n {vdd} 375.1n 0 474.9n 0 475.1n {vdd} 524.9n {vdd} 525.1n 0)
xrsel1 sel1_s  sel1  0  rppd  w=0.5e-6 l=1.674e-6 m=1 b=0
vsel2  sel2_s  0  pwl(0 {vdd} 374.9n {vdd} 375.1n 0 474.9n 0 475.1n {vdd} 524.9n {vdd} 525.1n 0)
xrsel2 sel2_s  sel2  0  rppd  w=0.5e-6 l=1.674e-6 m=1 b=0
vsel3  sel3_s  0  pwl(0 0 124.9n 0 125.1n {vdd} 174.9n {vdd} 175.1n 0 324.9n 0 325.1n {vdd} 374.9n {vdd} 375.1n 0 474.9n 0 475.1n {vdd} 524.9n {vdd} 525.1n 0)
xrsel3 sel3_s  sel3  0  rppd  w=0.5e-6 l=1.674e-6 m=1 b=0
vsel4  sel4_s  0  pwl(0 0 324.9n 0 325.1n {vdd} 374.9n {vdd} 375.1n 0 474.9n 0 475.1n {vdd} 524.9n {vdd} 525.1n 0)
xrsel4 sel4_s  sel4  0  rppd  w=0.5e-6 l=1.674e-6 m=1 b=0
vsel5  sel5_s  0  pwl(0 0 324.9n 0 325.1n {vdd} 374.9n {vdd} 375.1n 0 474.9n 0 475.1n {vdd} 524.9n {vdd} 525.1n 0)
xrsel5 sel5_s  sel5  0  rppd  w=0.5e-6 l=1.674e-6 m=1 b=0
vsel6  sel6_s  0  pwl(0 0 324.9n 0 325.1n {vdd} 374.9n {vdd} 375.1n 0 474.9n 0 475.1n {vdd} 524.9n {vdd} 525.1n 0)
xrsel6 sel6_s  sel6  0  rppd  w=0.5e-6 l=1.674e-6 m=1 b=0
vcode0 code0_s  0  pwl(0 {vdd})
xrcode0 code0_s  code0  0  rppd  w=0.5e-6 l=1.674e-6 m=1 b=0
vcode1 code1_s  0  pwl(0 {vdd})
xrcode1 code1_s  code1  0  rppd  w=0.5e-6 l=1.674e-6 m=1 b=0
vcode2 code2_s  0  pwl(0 {vdd})
xrcode2 code2_s  code2  0  rppd  w=0.5e-6 l=1.674e-6 m=1 b=0
vcode3 code3_s  0  pwl(0 {vdd})
xrcode3 code3_s  code3  0  rppd  w=0.5e-6 l=1.674e-6 m=1 b=0
vcode4 code4_s  0  pwl(0 0 223.9n 0 224.1n {vdd} 273.9n {vdd} 274.1n 0)
xrcode4 code4_s  code4  0  rppd  w=0.5e-6 l=1.674e-6 m=1 b=0
vcode5 code5_s  0  pwl(0 0)
xrcode5 code5_s  code5  0  rppd  w=0.5e-6 l=1.674e-6 m=1 b=0
vcode6 code6_s  0  pwl(0 0)
xrcode6 code6_s  code6  0  rppd  w=0.5e-6 l=1.674e-6 m=1 b=0
vcode7 code7_s  0  pwl(0 0)
xrcode7 code7_s  code7  0  rppd  w=0.5e-6 l=1.674e-6 m=1 b=0
vpd   pd_s  0  0
xrpd  pd_s  pd  0  rppd  w=0.5e-6 l=1.674e-6 m=1 b=0

* ---------------------------------------------------------------- device
xfe  inp inn vrefp vrefn vcmi phi1 phi1e phi2 phi2e sel0 sel1 sel2 sel3 sel4 sel5 sel6
+    code0 code1 code2 code3 code4 code5 code6 code7 sump sumn pd vdd 0  frontend

* ---------------------------------------------------------------- integrator stand-in
* Temporary load until spice/integrator.spice exists: 2 pF from each summing node
* to VCMI, shorted by an NMOS during PHI1 so every PHI2 starts from VCMI.
xclp  sump  vcmi  cap_cmim  w=36.5e-6 l=36.5e-6 m=1
xcln  sumn  vcmi  cap_cmim  w=36.5e-6 l=36.5e-6 m=1
xmrp  sump  phi1  vcmi  0  sg13_lv_nmos  w=4u l=0.13u ng=1 m=1
xmrn  sumn  phi1  vcmi  0  sg13_lv_nmos  w=4u l=0.13u ng=1 m=1

* the switched-capacitor nodes float while every phase is low
.option rshunt=1e12

.control
save v(sump) v(sumn) i(vqp) i(vqn) v(inp_s) v(inn_s) v(xfe.topp) v(xfe.topn)
+ v(xfe.bp0) v(xfe.bp7) v(xfe.bn0) v(xfe.bn7)
tran 0.1n 550n 0 1n
let vsum = v(sump) - v(sumn)
let vcsp0 = v(xfe.bp0) - v(xfe.topp)
let vcsp7 = v(xfe.bp7) - v(xfe.topp)
let vcsn0 = v(xfe.bn0) - v(xfe.topn)
let vcsn7 = v(xfe.bn7) - v(xfe.topn)
let vsrc = v(inp_s) - v(inn_s)

* DAC weights: one more DAC1 unit high in cycle 2, one more DAC2 unit in
* cycle 4, each against the mean of the reference cycles either side
meas tran vs1 find vsum at=97.3n
meas tran vs2 find vsum at=147.3n
meas tran vs3 find vsum at=197.3n
meas tran vs4 find vsum at=247.3n
meas tran vs5 find vsum at=297.3n
let dac1 = vs2 - (vs1 + vs3) / 2
let dac2 = vs4 - (vs3 + vs5) / 2
let dac_ratio = dac2 / dac1

* Sampling capacitance from the input charge in PHI1 of cycles 7 and 8, which
* start with units 0..6 at VREFP and at VREFN. The bootstrap draws the same
* charge in both and drops out. Unit 7 starts at VREFN in both.
meas tran qpb integ i(vqp) from=351n to=376n
meas tran qnb integ i(vqn) from=351n to=376n
meas tran vp0b find vcsp0 at=349n
meas tran vp7b find vcsp7 at=349n
meas tran vn0b find vcsn0 at=349n
meas tran vn7b find vcsn7 at=349n
meas tran qpc integ i(vqp) from=401n to=426n
meas tran qnc integ i(vqn) from=401n to=426n
meas tran vp0c find vcsp0 at=399n
meas tran vp7c find vcsp7 at=399n
meas tran vn0c find vcsn0 at=399n
meas tran vn7c find vcsn7 at=399n
let cup = -(qpc - qpb) / (7 * (vp0c - vp0b) + (vp7c - vp7b))
let cun = -(qnc - qnb) / (7 * (vn0c - vn0b) + (vn7c - vn7b))
let cs_pf = 4e12 * (cup + cun)

* tracking error at the end of PHI1, +full scale then -full scale
meas tran cappos find vcsp0 at=472.4n
meas tran canpos find vcsn0 at=472.4n
meas tran srcpos find vsrc at=472.4n
let err_pos = 100 * abs(cappos - canpos - srcpos) / 0.8
meas tran capneg find vcsp0 at=522.4n
meas tran canneg find vcsn0 at=522.4n
meas tran srcneg find vsrc at=522.4n
let err_neg = 100 * abs(capneg - canneg - srcneg) / 0.8
let track_error_pct = err_pos
if err_neg > err_pos
  let track_error_pct = err_neg
end

echo "cs_pf = $&cs_pf"
echo "track_error_pct = $&track_error_pct"
echo "track_error_pos_pct = $&err_pos"
echo "track_error_neg_pct = $&err_neg"
echo "dac_ratio = $&dac_ratio"
rusage time trantime traniter tranpoints
.endc

.end
