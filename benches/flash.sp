* flash
* ------------------------------------------------------------------------------
* flash.sp   flash thresholds at each dither code, decision time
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
vclkc  clkc_s  0  pulse(0 {vdd} 23.4n 200p 200p 24.3n 50n)
xbclk  clkc  clkc_s  vdd 0  sg13g2_buf_4

* ---------------------------------------------------------------- input
* Steps of 3 mV across thresholds 0 and 6 at each DITH code, then four
* cycles at 12.5 mV either side of threshold 3 with DITH = 1 for the delay.
vinp  inp_s  0  pwl(0.0n {vdd/2+0.00000} 35.0n {vdd/2+0.00000} 35.5n {vdd/2-0.17100} 85.0n {vdd/2-0.17100} 85.5n {vdd/2-0.16950} 135.0n {vdd/2-0.16950} 135.5n {vdd/2-0.16800} 185.0n {vdd/2-0.16800} 185.5n {vdd/2-0.16650} 235.0n {vdd/2-0.16650} 235.5n {vdd/2+0.12900} 285.0n {vdd/2+0.12900} 285.5n {vdd/2+0.13050} 335.0n {vdd/2+0.13050} 335.5n {vdd/2+0.13200} 385.0n {vdd/2+0.13200} 385.5n {vdd/2+0.13350} 435.0n {vdd/2+0.13350} 435.5n {vdd/2-0.14600} 485.0n {vdd/2-0.14600} 485.5n {vdd/2-0.14450} 535.0n {vdd/2-0.14450} 535.5n {vdd/2-0.14300} 585.0n {vdd/2-0.14300} 585.5n {vdd/2-0.14150} 635.0n {vdd/2-0.14150} 635.5n {vdd/2+0.15400} 685.0n {vdd/2+0.15400} 685.5n {vdd/2+0.15550} 735.0n {vdd/2+0.15550} 735.5n {vdd/2+0.15700} 785.0n {vdd/2+0.15700} 785.5n {vdd/2+0.15850} 835.0n {vdd/2+0.15850} 835.5n {vdd/2-0.15850} 885.0n {vdd/2-0.15850} 885.5n {vdd/2-0.15700} 935.0n {vdd/2-0.15700} 935.5n {vdd/2-0.15550} 985.0n {vdd/2-0.15550} 985.5n {vdd/2-0.15400} 1035.0n {vdd/2-0.15400} 1035.5n {vdd/2+0.14150} 1085.0n {vdd/2+0.14150} 1085.5n {vdd/2+0.14300} 1135.0n {vdd/2+0.14300} 1135.5n {vdd/2+0.14450} 1185.0n {vdd/2+0.14450} 1185.5n {vdd/2+0.14600} 1235.0n {vdd/2+0.14600} 1235.5n {vdd/2-0.13350} 1285.0n {vdd/2-0.13350} 1285.5n {vdd/2-0.13200} 1335.0n {vdd/2-0.13200} 1335.5n {vdd/2-0.13050} 1385.0n {vdd/2-0.13050} 1385.5n {vdd/2-0.12900} 1435.0n {vdd/2-0.12900} 1435.5n {vdd/2+0.16650} 1485.0n {vdd/2+0.16650} 1485.5n {vdd/2+0.16800} 1535.0n {vdd/2+0.16800} 1535.5n {vdd/2+0.16950} 1585.0n {vdd/2+0.16950} 1585.5n {vdd/2+0.17100} 1635.0n {vdd/2+0.17100} 1635.5n {vdd/2+0.00000} 1685.0n {vdd/2+0.00000} 1685.5n {vdd/2+0.01250} 1735.0n {vdd/2+0.01250} 1735.5n {vdd/2+0.00000} 1785.0n {vdd/2+0.00000} 1785.5n {vdd/2+0.01250})
vinn  inn_s  0  pwl(0.0n {vdd/2-0.00000} 35.0n {vdd/2-0.00000} 35.5n {vdd/2+0.17100} 85.0n {vdd/2+0.17100} 85.5n {vdd/2+0.16950} 135.0n {vdd/2+0.16950} 135.5n {vdd/2+0.16800} 185.0n {vdd/2+0.16800} 185.5n {vdd/2+0.16650} 235.0n {vdd/2+0.16650} 235.5n {vdd/2-0.12900} 285.0n {vdd/2-0.12900} 285.5n {vdd/2-0.13050} 335.0n {vdd/2-0.13050} 335.5n {vdd/2-0.13200} 385.0n {vdd/2-0.13200} 385.5n {vdd/2-0.13350} 435.0n {vdd/2-0.13350} 435.5n {vdd/2+0.14600} 485.0n {vdd/2+0.14600} 485.5n {vdd/2+0.14450} 535.0n {vdd/2+0.14450} 535.5n {vdd/2+0.14300} 585.0n {vdd/2+0.14300} 585.5n {vdd/2+0.14150} 635.0n {vdd/2+0.14150} 635.5n {vdd/2-0.15400} 685.0n {vdd/2-0.15400} 685.5n {vdd/2-0.15550} 735.0n {vdd/2-0.15550} 735.5n {vdd/2-0.15700} 785.0n {vdd/2-0.15700} 785.5n {vdd/2-0.15850} 835.0n {vdd/2-0.15850} 835.5n {vdd/2+0.15850} 885.0n {vdd/2+0.15850} 885.5n {vdd/2+0.15700} 935.0n {vdd/2+0.15700} 935.5n {vdd/2+0.15550} 985.0n {vdd/2+0.15550} 985.5n {vdd/2+0.15400} 1035.0n {vdd/2+0.15400} 1035.5n {vdd/2-0.14150} 1085.0n {vdd/2-0.14150} 1085.5n {vdd/2-0.14300} 1135.0n {vdd/2-0.14300} 1135.5n {vdd/2-0.14450} 1185.0n {vdd/2-0.14450} 1185.5n {vdd/2-0.14600} 1235.0n {vdd/2-0.14600} 1235.5n {vdd/2+0.13350} 1285.0n {vdd/2+0.13350} 1285.5n {vdd/2+0.13200} 1335.0n {vdd/2+0.13200} 1335.5n {vdd/2+0.13050} 1385.0n {vdd/2+0.13050} 1385.5n {vdd/2+0.12900} 1435.0n {vdd/2+0.12900} 1435.5n {vdd/2-0.16650} 1485.0n {vdd/2-0.16650} 1485.5n {vdd/2-0.16800} 1535.0n {vdd/2-0.16800} 1535.5n {vdd/2-0.16950} 1585.0n {vdd/2-0.16950} 1585.5n {vdd/2-0.17100} 1635.0n {vdd/2-0.17100} 1635.5n {vdd/2-0.00000} 1685.0n {vdd/2-0.00000} 1685.5n {vdd/2-0.01250} 1735.0n {vdd/2-0.01250} 1735.5n {vdd/2-0.00000} 1785.0n {vdd/2-0.00000} 1785.5n {vdd/2-0.01250})
xrip  inp_s  inp  0  rppd  w=0.5e-6 l=1.674e-6 m=1 b=0
xrin  inn_s  inn  0  rppd  w=0.5e-6 l=1.674e-6 m=1 b=0

* ---------------------------------------------------------------- dither and PD
vdith0  dith0_s  0  pwl(0.0n 0 426.9n 0 427.1n {vdd} 826.9n {vdd} 827.1n 0 1226.9n 0 1227.1n {vdd})
xrdith0 dith0_s  dith0  0  rppd  w=0.5e-6 l=1.674e-6 m=1 b=0
vdith1  dith1_s  0  pwl(0.0n 0 826.9n 0 827.1n {vdd} 1626.9n {vdd} 1627.1n 0)
xrdith1 dith1_s  dith1  0  rppd  w=0.5e-6 l=1.674e-6 m=1 b=0
vpd   pd_s  0  0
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
* A 2 ns maximum step stopped with 'timestep too small' at a CLKC edge.
tran 0.1n 1850n 0 1n

* decision delay, 12.5 mV of overdrive
meas tran dt0 trig v(clkc) val=$&vhalf td=1670n rise=1 targ v(therm3) val=$&vhalf td=1670n fall=1
meas tran dt1 trig v(clkc) val=$&vhalf td=1720n rise=1 targ v(therm3) val=$&vhalf td=1720n rise=1
meas tran dt2 trig v(clkc) val=$&vhalf td=1770n rise=1 targ v(therm3) val=$&vhalf td=1770n fall=1
meas tran dt3 trig v(clkc) val=$&vhalf td=1820n rise=1 targ v(therm3) val=$&vhalf td=1820n rise=1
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

* waveforms for the threshold script
let vin = v(inp_s) - v(inn_s)
let span = v(vrefp) - v(vrefn)
wrdata flash_sweep.txt vin span v(dith0) v(dith1) v(therm0) v(therm1) v(therm2) v(therm3) v(therm4) v(therm5) v(therm6)
rusage time trantime traniter tranpoints
.endc

.end
