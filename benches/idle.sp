* idle: power-down current of the whole modulator, clock running
* ------------------------------------------------------------------------------
* idle.sp   power-down current of the whole modulator
* ------------------------------------------------------------------------------

.include ../spice/meadow_tally.spice
.include ../spice/digital.spice

* supplies and references
vsupply   vdd_source 0 {vdd}
* VDD comes through 0.1 Ohm, as in the DC runs: behind 1 Ohm the Newton iterations stalled at node vdd.
rsupply   vdd_source vdd 0.1
vvcm      vcm_source 0 {vdd/2}
rvcm      vcm_source vcm 20
cvcm      vcm 0 1n
vvrefp    vrefp_source 0 {vdd/2+0.2}
rvrefp    vrefp_source vrefp 20
cvrefp    vrefp 0 1n
vvrefn    vrefn_source 0 {vdd/2-0.2}
rvrefn    vrefn_source vrefn 20
cvrefn    vrefn 0 1n

* input at common mode, clock running, PD held high
vinp      inp_source 0 {vdd/2}
rinp      inp_source inp 1k
vinn      inn_source 0 {vdd/2}
rinn      inn_source inn 1k
vclk      clk_source 0 pulse(0 {vdd} 10n 200p 200p 24.8n 50n)
rclk      clk_source clk 100
vpd       pd 0 {vdd}

xdut vdd 0 inp inn vrefp vrefn vcm clk pd
+ therm0 therm1 therm2 therm3 therm4 therm5 therm6
+ code0 code1 code2 code3 code4 code5 code6 code7 meadow_tally

* digital block inputs as load
xload0  load0  therm0 vdd 0 sg13g2_inv_1
xload1  load1  therm1 vdd 0 sg13g2_inv_1
xload2  load2  therm2 vdd 0 sg13g2_inv_1
xload3  load3  therm3 vdd 0 sg13g2_inv_1
xload4  load4  therm4 vdd 0 sg13g2_inv_1
xload5  load5  therm5 vdd 0 sg13g2_inv_1
xload6  load6  therm6 vdd 0 sg13g2_inv_1
xload7  load7  code0  vdd 0 sg13g2_inv_1
xload8  load8  code1  vdd 0 sg13g2_inv_1
xload9  load9  code2  vdd 0 sg13g2_inv_1
xload10 load10 code3  vdd 0 sg13g2_inv_1
xload11 load11 code4  vdd 0 sg13g2_inv_1
xload12 load12 code5  vdd 0 sg13g2_inv_1
xload13 load13 code6  vdd 0 sg13g2_inv_1
xload14 load14 code7  vdd 0 sg13g2_inv_1

* Current is taken from a transient, because a failed operating point would fall back to one anyway and leave
* the latches wherever it stopped. The reference and common-mode pins count by magnitude.
* KLU for the whole modulator's matrix
.option klu reltol=1e-3
.tran 1n 1.01u
.meas tran ivdd   avg i(vsupply) from=510n to=1010n
.meas tran ivcm   avg i(vvcm)    from=510n to=1010n
.meas tran ivrefp avg i(vvrefp)  from=510n to=1010n
.meas tran ivrefn avg i(vvrefn)  from=510n to=1010n
.meas tran ipd_ua param='(abs(ivdd)+abs(ivcm)+abs(ivrefp)+abs(ivrefn))*1e6'
.meas tran ipd_vdd_ua param='-ivdd*1e6'
.end
