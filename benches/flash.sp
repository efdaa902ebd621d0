* flash
* ------------------------------------------------------------------------------
* flash.sp   flash thresholds at each dither code, decision time, PD current
* ------------------------------------------------------------------------------

.include spice/flash.spice

* ---------------------------------------------------------------- supplies
vsup  vdd_s  0  {vdd}
xrdd  vdd_s  vdd  0  rppd  w=200e-6 l=0.5e-6 m=1 b=0
vrp   vrp_s  0  {vdd/2+0.2}
xrrp  vrp_s  vrefp  0  rppd  w=10e-6 l=0.5e-6 m=1 b=0
xcrp  vrefp  0  cap_cmim  w=816e-6 l=816e-6 m=1
vrn   vrn_s  0  {vdd/2-0.2}
xrrn  vrn_s  vrefn  0  rppd  w=10e-6 l=0.5e-6 m=1 b=0
xcrn  vrefn  0  cap_cmim  w=816e-6 l=816e-6 m=1

* ---------------------------------------------------------------- clock
* gated and driven as in the clock generator: stopped low under PD
vclkc  clkb_s  0  pulse({vdd} 0 23.4n 200p 200p 24.3n 50n)
xgclk  clkc_g  clkb_s  pd  vdd 0  sg13g2_nor2_1
xbclk  clkc  clkc_g  vdd 0  sg13g2_buf_4

* ---------------------------------------------------------------- input
* Nine steps of 5 mV across thresholds 0 and 6 at each DITH code, +/-20 mV for
* comparator offset, then four cycles at 12.5 mV either side of threshold 3 with
* DITH = 1 for the delay. Threshold 0 is swept downwards and threshold 6 upwards,
* so any lag of the gate filters after the jump between them points away from
* the threshold.
vinp  inp_s  0  pwl(0.0n {vdd/2+0.000000} 35.0n {vdd/2+0.000000} 35.5n {vdd/2-0.158750} 85.0n {vdd/2-0.158750} 85.5n {vdd/2-0.161250} 135.0n {vdd/2-0.161250} 135.5n {vdd/2-0.163750} 185.0n {vdd/2-0.163750} 185.5n {vdd/2-0.166250} 235.0n {vdd/2-0.166250} 235.5n {vdd/2-0.168750} 285.0n {vdd/2-0.168750} 285.5n {vdd/2-0.171250} 335.0n {vdd/2-0.171250} 335.5n {vdd/2-0.173750} 385.0n {vdd/2-0.173750} 385.5n {vdd/2-0.176250} 435.0n {vdd/2-0.176250} 435.5n {vdd/2-0.178750} 485.0n {vdd/2-0.178750} 485.5n {vdd/2+0.121250} 535.0n {vdd/2+0.121250} 535.5n {vdd/2+0.123750} 585.0n {vdd/2+0.123750} 585.5n {vdd/2+0.126250} 635.0n {vdd/2+0.126250} 635.5n {vdd/2+0.128750} 685.0n {vdd/2+0.128750} 685.5n {vdd/2+0.131250} 735.0n {vdd/2+0.131250} 735.5n {vdd/2+0.133750} 785.0n {vdd/2+0.133750} 785.5n {vdd/2+0.136250} 835.0n {vdd/2+0.136250} 835.5n {vdd/2+0.138750} 885.0n {vdd/2+0.138750} 885.5n {vdd/2+0.141250} 935.0n {vdd/2+0.141250} 935.5n {vdd/2-0.133750} 985.0n {vdd/2-0.133750} 985.5n {vdd/2-0.136250} 1035.0n {vdd/2-0.136250} 1035.5n {vdd/2-0.138750} 1085.0n {vdd/2-0.138750} 1085.5n {vdd/2-0.141250} 1135.0n {vdd/2-0.141250} 1135.5n {vdd/2-0.143750} 1185.0n {vdd/2-0.143750} 1185.5n {vdd/2-0.146250} 1235.0n {vdd/2-0.146250} 1235.5n {vdd/2-0.148750} 1285.0n {vdd/2-0.148750} 1285.5n {vdd/2-0.151250} 1335.0n {vdd/2-0.151250} 1335.5n {vdd/2-0.153750} 1385.0n {vdd/2-0.153750} 1385.5n {vdd/2+0.146250} 1435.0n {vdd/2+0.146250} 1435.5n {vdd/2+0.148750} 1485.0n {vdd/2+0.148750} 1485.5n {vdd/2+0.151250} 1535.0n {vdd/2+0.151250} 1535.5n {vdd/2+0.153750} 1585.0n {vdd/2+0.153750} 1585.5n {vdd/2+0.156250} 1635.0n {vdd/2+0.156250} 1635.5n {vdd/2+0.158750} 1685.0n {vdd/2+0.158750} 1685.5n {vdd/2+0.161250} 1735.0n {vdd/2+0.161250} 1735.5n {vdd/2+0.163750} 1785.0n {vdd/2+0.163750} 1785.5n {vdd/2+0.166250} 1835.0n {vdd/2+0.166250} 1835.5n {vdd/2-0.146250} 1885.0n {vdd/2-0.146250} 1885.5n {vdd/2-0.148750} 1935.0n {vdd/2-0.148750} 1935.5n {vdd/2-0.151250} 1985.0n {vdd/2-0.151250} 1985.5n {vdd/2-0.153750} 2035.0n {vdd/2-0.153750} 2035.5n {vdd/2-0.156250} 2085.0n {vdd/2-0.156250} 2085.5n {vdd/2-0.158750} 2135.0n {vdd/2-0.158750} 2135.5n {vdd/2-0.161250} 2185.0n {vdd/2-0.161250} 2185.5n {vdd/2-0.163750} 2235.0n {vdd/2-0.163750} 2235.5n {vdd/2-0.166250} 2285.0n {vdd/2-0.166250} 2285.5n {vdd/2+0.133750} 2335.0n {vdd/2+0.133750} 2335.5n {vdd/2+0.136250} 2385.0n {vdd/2+0.136250} 2385.5n {vdd/2+0.138750} 2435.0n {vdd/2+0.138750} 2435.5n {vdd/2+0.141250} 2485.0n {vdd/2+0.141250} 2485.5n {vdd/2+0.143750} 2535.0n {vdd/2+0.143750} 2535.5n {vdd/2+0.146250} 2585.0n {vdd/2+0.146250} 2585.5n {vdd/2+0.148750} 2635.0n {vdd/2+0.148750} 2635.5n {vdd/2+0.151250} 2685.0n {vdd/2+0.151250} 2685.5n {vdd/2+0.153750} 2735.0n {vdd/2+0.153750} 2735.5n {vdd/2-0.121250} 2785.0n {vdd/2-0.121250} 2785.5n {vdd/2-0.123750} 2835.0n {vdd/2-0.123750} 2835.5n {vdd/2-0.126250} 2885.0n {vdd/2-0.126250} 2885.5n {vdd/2-0.128750} 2935.0n {vdd/2-0.128750} 2935.5n {vdd/2-0.131250} 2985.0n {vdd/2-0.131250} 2985.5n {vdd/2-0.133750} 3035.0n {vdd/2-0.133750} 3035.5n {vdd/2-0.136250} 3085.0n {vdd/2-0.136250} 3085.5n {vdd/2-0.138750} 3135.0n {vdd/2-0.138750} 3135.5n {vdd/2-0.141250} 3185.0n {vdd/2-0.141250} 3185.5n {vdd/2+0.158750} 3235.0n {vdd/2+0.158750} 3235.5n {vdd/2+0.161250} 3285.0n {vdd/2+0.161250} 3285.5n {vdd/2+0.163750} 3335.0n {vdd/2+0.163750} 3335.5n {vdd/2+0.166250} 3385.0n {vdd/2+0.166250} 3385.5n {vdd/2+0.168750} 3435.0n {vdd/2+0.168750} 3435.5n {vdd/2+0.171250} 3485.0n {vdd/2+0.171250} 3485.5n {vdd/2+0.173750} 3535.0n {vdd/2+0.173750} 3535.5n {vdd/2+0.176250} 3585.0n {vdd/2+0.176250} 3585.5n {vdd/2+0.178750} 3635.0n {vdd/2+0.178750} 3635.5n {vdd/2+0.000000} 3685.0n {vdd/2+0.000000} 3685.5n {vdd/2+0.012500} 3735.0n {vdd/2+0.012500} 3735.5n {vdd/2+0.000000} 3785.0n {vdd/2+0.000000} 3785.5n {vdd/2+0.012500} 3835.0n {vdd/2+0.012500})
vinn  inn_s  0  pwl(0.0n {vdd/2+0.000000} 35.0n {vdd/2+0.000000} 35.5n {vdd/2+0.158750} 85.0n {vdd/2+0.158750} 85.5n {vdd/2+0.161250} 135.0n {vdd/2+0.161250} 135.5n {vdd/2+0.163750} 185.0n {vdd/2+0.163750} 185.5n {vdd/2+0.166250} 235.0n {vdd/2+0.166250} 235.5n {vdd/2+0.168750} 285.0n {vdd/2+0.168750} 285.5n {vdd/2+0.171250} 335.0n {vdd/2+0.171250} 335.5n {vdd/2+0.173750} 385.0n {vdd/2+0.173750} 385.5n {vdd/2+0.176250} 435.0n {vdd/2+0.176250} 435.5n {vdd/2+0.178750} 485.0n {vdd/2+0.178750} 485.5n {vdd/2-0.121250} 535.0n {vdd/2-0.121250} 535.5n {vdd/2-0.123750} 585.0n {vdd/2-0.123750} 585.5n {vdd/2-0.126250} 635.0n {vdd/2-0.126250} 635.5n {vdd/2-0.128750} 685.0n {vdd/2-0.128750} 685.5n {vdd/2-0.131250} 735.0n {vdd/2-0.131250} 735.5n {vdd/2-0.133750} 785.0n {vdd/2-0.133750} 785.5n {vdd/2-0.136250} 835.0n {vdd/2-0.136250} 835.5n {vdd/2-0.138750} 885.0n {vdd/2-0.138750} 885.5n {vdd/2-0.141250} 935.0n {vdd/2-0.141250} 935.5n {vdd/2+0.133750} 985.0n {vdd/2+0.133750} 985.5n {vdd/2+0.136250} 1035.0n {vdd/2+0.136250} 1035.5n {vdd/2+0.138750} 1085.0n {vdd/2+0.138750} 1085.5n {vdd/2+0.141250} 1135.0n {vdd/2+0.141250} 1135.5n {vdd/2+0.143750} 1185.0n {vdd/2+0.143750} 1185.5n {vdd/2+0.146250} 1235.0n {vdd/2+0.146250} 1235.5n {vdd/2+0.148750} 1285.0n {vdd/2+0.148750} 1285.5n {vdd/2+0.151250} 1335.0n {vdd/2+0.151250} 1335.5n {vdd/2+0.153750} 1385.0n {vdd/2+0.153750} 1385.5n {vdd/2-0.146250} 1435.0n {vdd/2-0.146250} 1435.5n {vdd/2-0.148750} 1485.0n {vdd/2-0.148750} 1485.5n {vdd/2-0.151250} 1535.0n {vdd/2-0.151250} 1535.5n {vdd/2-0.153750} 1585.0n {vdd/2-0.153750} 1585.5n {vdd/2-0.156250} 1635.0n {vdd/2-0.156250} 1635.5n {vdd/2-0.158750} 1685.0n {vdd/2-0.158750} 1685.5n {vdd/2-0.161250} 1735.0n {vdd/2-0.161250} 1735.5n {vdd/2-0.163750} 1785.0n {vdd/2-0.163750} 1785.5n {vdd/2-0.166250} 1835.0n {vdd/2-0.166250} 1835.5n {vdd/2+0.146250} 1885.0n {vdd/2+0.146250} 1885.5n {vdd/2+0.148750} 1935.0n {vdd/2+0.148750} 1935.5n {vdd/2+0.151250} 1985.0n {vdd/2+0.151250} 1985.5n {vdd/2+0.153750} 2035.0n {vdd/2+0.153750} 2035.5n {vdd/2+0.156250} 2085.0n {vdd/2+0.156250} 2085.5n {vdd/2+0.158750} 2135.0n {vdd/2+0.158750} 2135.5n {vdd/2+0.161250} 2185.0n {vdd/2+0.161250} 2185.5n {vdd/2+0.163750} 2235.0n {vdd/2+0.163750} 2235.5n {vdd/2+0.166250} 2285.0n {vdd/2+0.166250} 2285.5n {vdd/2-0.133750} 2335.0n {vdd/2-0.133750} 2335.5n {vdd/2-0.136250} 2385.0n {vdd/2-0.136250} 2385.5n {vdd/2-0.138750} 2435.0n {vdd/2-0.138750} 2435.5n {vdd/2-0.141250} 2485.0n {vdd/2-0.141250} 2485.5n {vdd/2-0.143750} 2535.0n {vdd/2-0.143750} 2535.5n {vdd/2-0.146250} 2585.0n {vdd/2-0.146250} 2585.5n {vdd/2-0.148750} 2635.0n {vdd/2-0.148750} 2635.5n {vdd/2-0.151250} 2685.0n {vdd/2-0.151250} 2685.5n {vdd/2-0.153750} 2735.0n {vdd/2-0.153750} 2735.5n {vdd/2+0.121250} 2785.0n {vdd/2+0.121250} 2785.5n {vdd/2+0.123750} 2835.0n {vdd/2+0.123750} 2835.5n {vdd/2+0.126250} 2885.0n {vdd/2+0.126250} 2885.5n {vdd/2+0.128750} 2935.0n {vdd/2+0.128750} 2935.5n {vdd/2+0.131250} 2985.0n {vdd/2+0.131250} 2985.5n {vdd/2+0.133750} 3035.0n {vdd/2+0.133750} 3035.5n {vdd/2+0.136250} 3085.0n {vdd/2+0.136250} 3085.5n {vdd/2+0.138750} 3135.0n {vdd/2+0.138750} 3135.5n {vdd/2+0.141250} 3185.0n {vdd/2+0.141250} 3185.5n {vdd/2-0.158750} 3235.0n {vdd/2-0.158750} 3235.5n {vdd/2-0.161250} 3285.0n {vdd/2-0.161250} 3285.5n {vdd/2-0.163750} 3335.0n {vdd/2-0.163750} 3335.5n {vdd/2-0.166250} 3385.0n {vdd/2-0.166250} 3385.5n {vdd/2-0.168750} 3435.0n {vdd/2-0.168750} 3435.5n {vdd/2-0.171250} 3485.0n {vdd/2-0.171250} 3485.5n {vdd/2-0.173750} 3535.0n {vdd/2-0.173750} 3535.5n {vdd/2-0.176250} 3585.0n {vdd/2-0.176250} 3585.5n {vdd/2-0.178750} 3635.0n {vdd/2-0.178750} 3635.5n {vdd/2-0.000000} 3685.0n {vdd/2-0.000000} 3685.5n {vdd/2-0.012500} 3735.0n {vdd/2-0.012500} 3735.5n {vdd/2-0.000000} 3785.0n {vdd/2-0.000000} 3785.5n {vdd/2-0.012500} 3835.0n {vdd/2-0.012500})
xrip  inp_s  inp  0  rppd  w=0.5e-6 l=1.674e-6 m=1 b=0
xrin  inn_s  inn  0  rppd  w=0.5e-6 l=1.674e-6 m=1 b=0

* ---------------------------------------------------------------- dither and PD
vdith0  dith0_s  0  pwl(0.0n 0 926.9n 0 927.1n {vdd} 1826.9n {vdd} 1827.1n 0 2726.9n 0 2727.1n {vdd})
xrdith0 dith0_s  dith0  0  rppd  w=0.5e-6 l=1.674e-6 m=1 b=0
vdith1  dith1_s  0  pwl(0.0n 0 1826.9n 0 1827.1n {vdd} 3626.9n {vdd} 3627.1n 0)
xrdith1 dith1_s  dith1  0  rppd  w=0.5e-6 l=1.674e-6 m=1 b=0
* PD rises after the delay cycles for the power-down current
vpd   pd_s  0  pwl(0 0 3860n 0 3861n {vdd})
xrpd  pd_s  pd  0  rppd  w=0.5e-6 l=1.674e-6 m=1 b=0

* ---------------------------------------------------------------- device
xfl  inp inn vrefp vrefn clkc dith0 dith1 pd therm0 therm1 therm2 therm3 therm4 therm5 therm6
+    vdd 0  flash

* ---------------------------------------------------------------- DWA gate load
xla0  la0  therm0  vdd 0  sg13g2_inv_1
xlb0  lb0  therm0  vdd 0  sg13g2_inv_1
xla1  la1  therm1  vdd 0  sg13g2_inv_1
xlb1  lb1  therm1  vdd 0  sg13g2_inv_1
xla2  la2  therm2  vdd 0  sg13g2_inv_1
xlb2  lb2  therm2  vdd 0  sg13g2_inv_1
xla3  la3  therm3  vdd 0  sg13g2_inv_1
xlb3  lb3  therm3  vdd 0  sg13g2_inv_1
xla4  la4  therm4  vdd 0  sg13g2_inv_1
xlb4  lb4  therm4  vdd 0  sg13g2_inv_1
xla5  la5  therm5  vdd 0  sg13g2_inv_1
xlb5  lb5  therm5  vdd 0  sg13g2_inv_1
xla6  la6  therm6  vdd 0  sg13g2_inv_1
xlb6  lb6  therm6  vdd 0  sg13g2_inv_1

.csparam vhalf = {vdd/2}

.control
save v(inp_s) v(inn_s) v(vrefp) v(vrefn) v(dith0) v(dith1) v(clkc) v(therm0) v(therm1) v(therm2) v(therm3) v(therm4) v(therm5) v(therm6)
+ i(vsup) i(vrp) i(vrn) i(vinp) i(vinn)
* A 2 ns maximum step stopped with 'timestep too small' at a CLKC edge.
tran 0.1n 4300n 0 1n

* decision delay, 12.5 mV of overdrive
meas tran dt0 trig v(clkc) val=$&vhalf td=3670n rise=1 targ v(therm3) val=$&vhalf td=3670n fall=1
meas tran dt1 trig v(clkc) val=$&vhalf td=3720n rise=1 targ v(therm3) val=$&vhalf td=3720n rise=1
meas tran dt2 trig v(clkc) val=$&vhalf td=3770n rise=1 targ v(therm3) val=$&vhalf td=3770n fall=1
meas tran dt3 trig v(clkc) val=$&vhalf td=3820n rise=1 targ v(therm3) val=$&vhalf td=3820n rise=1
let decision = dt0
if dt1 > decision
  let decision = dt1
end
if dt2 > decision
  let decision = dt2
end
if dt3 > decision
  let decision = dt3
end
let decision_ns = decision * 1e9
echo "decision_ns = $&decision_ns"

* power-down current, the reference and input pins by magnitude
meas tran ivdd  avg i(vsup) from=4200n to=4300n
meas tran ivrp  avg i(vrp)  from=4200n to=4300n
meas tran ivrn  avg i(vrn)  from=4200n to=4300n
meas tran ivinp avg i(vinp) from=4200n to=4300n
meas tran ivinn avg i(vinn) from=4200n to=4300n
let ipd_ua = (abs(ivdd) + abs(ivrp) + abs(ivrn) + abs(ivinp) + abs(ivinn)) * 1e6
let ipd_vdd_ua = -ivdd * 1e6
echo "ipd_ua = $&ipd_ua"
echo "ipd_vdd_ua = $&ipd_vdd_ua"

* waveforms for the threshold script
let vin = v(inp_s) - v(inn_s)
let span = v(vrefp) - v(vrefn)
wrdata flash_sweep.txt vin span v(dith0) v(dith1) v(therm0) v(therm1) v(therm2) v(therm3) v(therm4) v(therm5) v(therm6)
rusage time trantime traniter tranpoints accept rejected
.endc

.end
