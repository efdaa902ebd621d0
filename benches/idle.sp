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

* KLU for the whole modulator's matrix
.option klu reltol=1e-3

.control
set num_threads=1
save i(vsupply) i(vvcm) i(vvrefp) i(vvrefn)

* Current is taken from a transient, because a failed operating point would fall back to one anyway and leave
* the latches wherever it stopped.
tran 1n 1.01u

* ---------------------------------------------------------------- macro
* The reference and common-mode pins count by magnitude.
meas tran ivdd   avg i(vsupply) from=510n to=1010n
meas tran ivcm   avg i(vvcm)    from=510n to=1010n
meas tran ivrefp avg i(vvrefp)  from=510n to=1010n
meas tran ivrefn avg i(vvrefn)  from=510n to=1010n
let ipd_ua = (abs(ivdd) + abs(ivcm) + abs(ivrefp) + abs(ivrefn)) * 1e6
let ipd_vdd_ua = -ivdd * 1e6
let ipd_pins_ua = (abs(ivcm) + abs(ivrefp) + abs(ivrefn)) * 1e6
echo "ipd_ua = $&ipd_ua"
echo "ipd_vdd_ua = $&ipd_vdd_ua"
echo "ipd_pins_ua = $&ipd_pins_ua"

* ---------------------------------------------------------------- shares of VDD
* Each share is the current that enters a block from VDD at the last time point, where CLK sits low: source and
* body of every PMOS on VDD, and body alone where the source is inside the block. PSP reports a PMOS terminal
* current with the opposite sign, hence the minus signs. A misspelt device stops the sum with an error in the log
* and moves its current into ipd_rest_ua.

* switched domain behind the power-control header: clock generator, logic, sampler, DAC pull-ups
set name = n.xdut.xpower.xmh.nsg13_lv_pmos
let i_switched = -@{$name}[ise] - @{$name}[ibe]

* always-on cells of the power control
let i_power = 0
set name = n.xdut.xpower.xmgp.nsg13_lv_pmos
let i_power = i_power - @{$name}[ise] - @{$name}[ibe]
foreach cell xpdb xhgate xclkon xiso xpg xclkn
  set name = n.xdut.xpower.{$cell}.xp0.nsg13_lv_pmos
  let i_power = i_power - @{$name}[ise] - @{$name}[ibe]
end
set name = n.xdut.xpower.xclkn.xp1.nsg13_lv_pmos
let i_power = i_power - @{$name}[ise] - @{$name}[ibe]
set name = n.xdut.xpower.xpg.xp1.nsg13_lv_pmos
let i_power = i_power - @{$name}[ibe]
foreach dev xp0 xp1 xp2 xp4 xp5 xp7 xp8 xp9
  set name = n.xdut.xpower.xgate.{$dev}.nsg13_lv_pmos
  let i_power = i_power - @{$name}[ise] - @{$name}[ibe]
end
foreach dev xp3 xp6
  set name = n.xdut.xpower.xgate.{$dev}.nsg13_lv_pmos
  let i_power = i_power - @{$name}[ibe]
end
foreach cell xrel1 xrel2
  foreach dev xp0 xp1 xp2 xp3 xp5 xp7 xp8 xp10 xp12 xp13 xp14 xp15
    set name = n.xdut.xpower.{$cell}.{$dev}.nsg13_lv_pmos
    let i_power = i_power - @{$name}[ise] - @{$name}[ibe]
  end
  foreach dev xp4 xp6 xp9 xp11
    set name = n.xdut.xpower.{$cell}.{$dev}.nsg13_lv_pmos
    let i_power = i_power - @{$name}[ibe]
  end
end

* flash: StrongARM stages and output inverters, ladder PD inverter, header of VDDL, tap-mux wells
set name = n.xdut.xflash.xmhl.nsg13_lv_pmos
let i_flash_rail = -@{$name}[ise] - @{$name}[ibe]
let i_flash = i_flash_rail
set name = n.xdut.xflash.xlad.xmi1.nsg13_lv_pmos
let i_flash = i_flash - @{$name}[ise] - @{$name}[ibe]
foreach cmp 0 1 2 3 4 5 6
  foreach dev xm7 xm8 xm9 xm10 xm11 xm12 xm21 xm23
    set name = n.xdut.xflash.xcmp{$cmp}.{$dev}.nsg13_lv_pmos
    let i_flash = i_flash - @{$name}[ise] - @{$name}[ibe]
  end
  foreach mux xmp{$cmp} xmn{$cmp}
    foreach dev xmp0 xmp1 xmp2 xmp3
      set name = n.xdut.xflash.{$mux}.{$dev}.nsg13_lv_pmos
      let i_flash = i_flash - @{$name}[ibe]
    end
  end
end

* front end: phase drivers, bootstraps, DAC unit drivers and switch wells
let i_front = 0
foreach cell xp1inv xp1nor xp1bar xp2inv xp2nor xp2bar
  set name = n.xdut.xfront.{$cell}.xp0.nsg13_lv_pmos
  let i_front = i_front - @{$name}[ise] - @{$name}[ibe]
end
foreach cell xp1nor xp2nor
  set name = n.xdut.xfront.{$cell}.xp1.nsg13_lv_pmos
  let i_front = i_front - @{$name}[ibe]
end
foreach cell xbsp xbsn
  foreach dev xmi1 xmp6
    set name = n.xdut.xfront.{$cell}.{$dev}.nsg13_lv_pmos
    let i_front = i_front - @{$name}[ise] - @{$name}[ibe]
  end
  set name = n.xdut.xfront.{$cell}.xmp1.nsg13_lv_pmos
  let i_front = i_front - @{$name}[ise]
end
foreach unit 0 1 2 3 4 5 6
  foreach dev xma5 xma6 xmd3
    set name = n.xdut.xfront.xd1u{$unit}.{$dev}.nsg13_lv_pmos
    let i_front = i_front - @{$name}[ise] - @{$name}[ibe]
  end
  foreach dev xmb5 xmb6 xmc3 xmspp xmspn
    set name = n.xdut.xfront.xd1u{$unit}.{$dev}.nsg13_lv_pmos
    let i_front = i_front - @{$name}[ibe]
  end
end
foreach dev xma4 xmd3 xmd4
  set name = n.xdut.xfront.xd1u7.{$dev}.nsg13_lv_pmos
  let i_front = i_front - @{$name}[ise] - @{$name}[ibe]
end
foreach dev xma5 xma6 xmb4 xmb5 xmb6 xmc3 xmc4 xmspp xmspn
  set name = n.xdut.xfront.xd1u7.{$dev}.nsg13_lv_pmos
  let i_front = i_front - @{$name}[ibe]
end
foreach unit 0 1 2 3 4 5 6 7
  foreach dev xma4 xmd3
    set name = n.xdut.xfront.xd2u{$unit}.{$dev}.nsg13_lv_pmos
    let i_front = i_front - @{$name}[ise] - @{$name}[ibe]
  end
  foreach dev xma5 xma6 xmb4 xmb5 xmb6 xmc3 xmspp xmspn
    set name = n.xdut.xfront.xd2u{$unit}.{$dev}.nsg13_lv_pmos
    let i_front = i_front - @{$name}[ibe]
  end
end

* digital block inputs of the bench
let i_loads = 0
foreach load 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
  set name = n.xload{$load}.xp0.nsg13_lv_pmos
  let i_loads = i_loads - @{$name}[ise] - @{$name}[ibe]
end

* The rest is the integrator, VCO core and bias, with gate and resistor currents, by difference.
let ipd_switched_ua = i_switched * 1e6
let ipd_always_on_ua = ipd_ua - ipd_switched_ua
let ipd_power_ctl_ua = i_power * 1e6
let ipd_flash_ua = i_flash * 1e6
let ipd_flash_rail_ua = i_flash_rail * 1e6
let ipd_front_ua = i_front * 1e6
let ipd_loads_ua = i_loads * 1e6
let ipd_rest_ua = ipd_vdd_ua - ipd_switched_ua - ipd_power_ctl_ua - ipd_flash_ua - ipd_front_ua - ipd_loads_ua
echo "ipd_switched_ua = $&ipd_switched_ua"
echo "ipd_always_on_ua = $&ipd_always_on_ua"
echo "ipd_power_ctl_ua = $&ipd_power_ctl_ua"
echo "ipd_flash_ua = $&ipd_flash_ua"
echo "ipd_flash_rail_ua = $&ipd_flash_rail_ua"
echo "ipd_front_ua = $&ipd_front_ua"
echo "ipd_loads_ua = $&ipd_loads_ua"
echo "ipd_rest_ua = $&ipd_rest_ua"
rusage time
.endc

.end
