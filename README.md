# meadow-tally

meadow-tally is a telemetry modulator macro on IHP SG13G2 (sg13_lv devices only) for the current-sense and
output-voltage channels of a multiphase buck controller. It is a discrete-time 0-2 MASH delta-sigma modulator: a
3-bit flash with a unit transfer function takes the signal, and only its residue reaches a switched-capacitor
integrator followed by a ring-VCO quantizer, whose XOR code returns through a second capacitive DAC. It samples at
20 MHz, converts a 100 kHz band, and has a power-down pin with fast wake-up. The method is that of "A DT 0-2 MASH
Sigma-Delta Modulator with VCO-Based Quantizer for Enhanced Linearity" (sections III.A and III.B), with a dithered
flash and data-weighted averaging of the first DAC added.

```
 INP/INN ─┬─ bootstrapped switches ─ Cs (8 units a side) ─────┐
          │                                                   ├─ integrator ─ VCO core ─ sampler ─┬─ CODE[7:0]
          └─ flash: 7 StrongARMs, 64-segment ladder ─ DWA ─ DAC1 ┘   (OTA, Ci)  (V-to-I, ring)      │
             (tap muxes: dither)                        DAC2 (8 units a side) ◄─────────────────────┘
 CLK ─ clock gate (PD) ─ clkgen (PHI1, PHI1E, PHI2, PHI2E, CLKC, CLKS)      PD ─ bias (NB, PB, VCMI), every block
 THERM[6:0] ─ top pins
```

The output of the macro is the pair of codes. Recombined in 50 mV units, y[n] = (2 k[n-1] - 7) + 2 (count[n] - 4),
where k is the number of ones in THERM and count the number of ones in CODE.

## 1 Results

The table below gives the third transistor-level cut. Every block bench takes its bias from the bias cell and its
load from the next stage, and the whole-modulator runs hold every analog block as transistors with the logic and
sampler event driven (section 4). Every figure comes from the schematic, from the bench and corner named, in the
runs listed at the end of section 5. Every bench that holds the VCO core simulates the extraction of the drawn core
(C only), with CA and CB of 16.5 um (runs R15 and later). Rows that are not met, or not measured, are listed
in signoff/pending with their reasons.

| Row (limit) | tt_1v20_27c | ss_1v08_m40c | ff_1v32_125c | Bench | Run | Status |
|---|---|---|---|---|---|---|
| dc_pos_typical, dc_pos (within +/-1 % of span) | 0.000 % | -0.125 % | +0.125 % | dc_pos | R16, CI | met |
| dc_neg_typical, dc_neg (within +/-1 % of span) | -0.250 % | +0.250 % | -0.250 % | dc_neg | R16, CI | met |
| dc_pos_mismatch, dc_neg_mismatch (2 samples at tt) | dc_pos 0.000 and -0.625 %; dc_neg -0.375 and -1.000 % | | | dc_pos, dc_neg | R16, CI | met; dc_neg sample 2 on the bound |
| power (at most 1.2 mW, tt) | 0.593 mW | | | dc_pos | R16, CI | met |
| pd_current (at most 2 uA, ff) | 0.013 uA | 0.0019 uA | 1.62 uA | idle | R13, CI | met (stretch of 0.5 uA missed) |
| sampling_cap (at least 0.5 pF) | 1.008 pF | 1.099 pF | 0.912 pF | frontend | CI | met |
| input_switch (at most 0.01 %) | 0.00040 % | 0.0072 % | 0.00084 % | frontend | CI | met |
| ota_gain (at least 46 dB) | 56.4 dB | 57.8 dB | 52.4 dB | ota | CI | met |
| ota_phase_margin (at least 60 deg, phi1 and phi2) | 68.7, 83.3 | 68.6, 82.5 | 69.1, 82.5 | ota | CI | met |
| ota_cm_phase_margin (at least 60 deg, phi1 and phi2) | 90.1, 89.0 | 88.1, 75.7 | 91.1, 91.6 | ota | CI | met |
| ota_offset (sigma at most 1 mV, 30 samples) | 0.613 mV | | | ota_offset | CI | met |
| vco_linearity (at most 1 %) | 0.57 % | 5.28 % | 1.52 % | vco | R15, CI | met at tt, missed at ss and ff, pending |
| wake (at most 1 us) | 0.862 us | 0.766 us | 0.971 us | wake | R15, CI | met on the wake bench, which releases PHI1 and PHI2 55 ns after PD falls and holds no power control, so the power control's release (further figures below) is not in these figures; 1.020 us at ff with CA and CB of 15 um (design notes 7.15) |
| bias_startup (at least 1 uA, 10 us and 1 ms ramps) | 11.07 uA | 11.08 uA | 10.08 uA | startup | R11 | met |
| sndr, model_agreement, logic, flow rows | | | | | | not built, pending |

A DC run averages 100 recombined codes, each of them odd, so its error moves in steps of 0.125 % of span. A run's
figure also holds the change of the integrator's state over the 100 cycles, so runs that differ only in the instant
PD falls can read several steps of 0.125 % apart. The power row comes from the supply and reference pins of the
dc_pos run, where the logic and sampler are event driven; their kit cells drew 8 uW more than the event-driven
block in a three-cycle run at tt (design notes 5.13), which the row does not hold.

Further figures of the same runs follow. They are printed by the benches but judged by no row.

| Figure | tt_1v20_27c | ss_1v08_m40c | ff_1v32_125c | Bench | Run |
|---|---|---|---|---|---|
| NB copy of the bias cell | 11.07 uA | 11.08 uA | 10.08 uA | wake | R15 |
| VCMI | 0.300 V | 0.288 V | 0.290 V | ota (operating point) | R5 |
| OTA and CMFB power | 307 uW | 246 uW | 341 uW | ota_offset | R5 |
| OTA phi2 time constant | 2.76 ns | 2.58 ns | 3.29 ns | ota | R5 |
| OTA input noise, 10 Hz to 100 kHz (estimate from .noise) | 13.6 uV | 11.9 uV | 15.8 uV | ota | R5 |
| V-to-I input capacitance a side, AC at the operating point | 82.4 fF | 79.4 fF | 86.8 fF | scratch deck | R9 |
| DAC2-to-DAC1 unit charge ratio | 1.00002 | 0.99987 | 0.99860 | frontend | CI |
| VCO f0 | 4.77 MHz | 3.14 MHz | 5.59 MHz | vco | R15 |
| VCO Kv (fit over +/-50 mV), Kv/f0 | 63.0 MHz/V, 13.2 /V | 48.1 MHz/V, 15.3 /V | 62.4 MHz/V, 11.2 /V | vco | R15 |
| Loop gain a g | 0.90 | 0.68 | 0.89 | vco | R15 |
| VCO frequency at +75 mV (ceiling) | 9.38 MHz | 6.47 MHz | 10.26 MHz | vco | R15 |
| VCO core and sampler power | 107 and 12 uW | 78 and 7 uW | 142 and 20 uW | vco | R15 |
| VCO core under PD, CLKS and PHI1E running | 0.0006 uA | under 0.0001 uA | 0.149 uA | wake | R15 |
| Comparator offset sigma, comparators 0 and 6, ten seeds | 5.8 mV | | | flash | R4 |
| Flash decision time at 12.5 mV overdrive | 0.573 ns | 1.028 ns | 0.420 ns | flash | R13 |
| Power control alone: PD current from VDD, CLK running | 0.003 uA | 0.001 uA | 0.49 uA | power_ctl | R4 |
| Power control alone: release after PD falls, with PD falling 5 ns before a CLK rise. ISO falls at the second gated CLK rise after PD falls, so the release takes one to two CLK periods with the phase of PD | 55.1 ns | 55.4 ns | 54.9 ns | power_ctl | R4 |

The idle bench splits the PD current at ff_1v32_125c into the shares below (R13). Each share is the current that
enters the block from VDD at the end of the run, summed over the device terminals on VDD; the rest is taken by
difference.

| Share of the PD current at ff_1v32_125c | Current |
|---|---|
| Switched rail VDDS behind the power-control header (clock generator, logic, sampler, DAC pull-ups) | 0.187 uA |
| Always-on cells of the power control | 0.257 uA |
| Flash (0.026 uA of it through the header of its latch rail VDDL) | 0.415 uA |
| Front end | 0.247 uA |
| Integrator, VCO core and bias, with gate and resistor currents | 0.379 uA |
| THERM and CODE loads of the bench | 0.079 uA |
| VCM, VREFP and VREFN pins | 0.058 uA |
| Total (ipd_ua) | 1.622 uA |

With the drawn VCO core, CA and CB of 16.5 um and a comb every 0.25 ns after each CLK rise, all ten DC runs finish
(run R16) and every row of the whole modulator that is built is met. Sample 2 of the mismatch runs reads -0.625 %
at +half scale and -1.000 % at -half scale; the second sits on the row's bound. On its schematic the VCO core with
its switched-capacitor swing reference met the loop-gain window at every corner (0.95 / 0.81 / 0.93), read 1.20 /
0.66 / 2.15 % of INL at tt / ss / ff and kept an f0 spread of -21 to +20 % (design notes 3.21 and 3.22). Drawn
and extracted, its ring nodes carry 33 to 72 fF of wiring, which lowered f0 by 14 to 24 % (design notes 7.11,
R14); CA and CB of 16.5 um bring f0 and the loop gain back at tt and ff, while at ss the frequency hardly follows
them (design notes 7.15, R15). Section 5 gives the cost of the runs.

The block benches were also run once at seven crossings of process, supply, temperature and passives outside
the locked corners (section 2, `make crossings`). There vco_linearity and wake miss at some crossings
(pd_current too before the power-down changes of R13, met at both of its crossings after them), the VCO's loop gain falls to 0.44 at ss, 1.08 V and 125 C, and 11 of the 70 runs stopped with 'timestep
too small'. Breakpoint combs in the startup, frontend and power_ctl benches carry six of them through; five wake and
vco runs still stop (design notes 6.3). Each open case is listed in signoff/pending.

## 2 Running

Two commands cover the work. Each does its own set-up on a fresh machine (Python packages, netlists from the
xschem cells, the mapped logic).

| Command | What it does |
|---|---|
| `make dc` | the main job: the whole modulator on transistors at the typical corner, converting +half and -half scale for 120 cycles (dc_pos and dc_neg) |
| `make test` | the tests of the measurement scripts, the netlist converter and the Liberty writer, and the event-driven digital block in Icarus |

Other targets: `make netlists`, `make logic`, `make layout` (the VCO core's GDS from layout/vco_core.tcl),
`make layout-png` (doc/vco_core_layout.png), `make count` (MOS in the macro and in the whole-modulator run),
`make signoff` (every row),
`make overload` and `make pd-exit` (long runs outside CI), `make flash-mismatch` (the flash bench over ten
mismatch seeds at tt), `make power-ctl` (the power control block alone at the three corners), `make ci`.

`make crossings` runs every block bench once, without mismatch samples, at the crossings of process, supply,
temperature and passives that the locked corners leave out (ff and ss at 1.08 V and 125 C, ff at 1.32 V and
-40 C, slow passives with fast devices and the reverse, ss at 1.32 V and 125 C, ff at 1.08 V and -40 C). It runs
outside CI from its own configuration, crossings/crossings.toml, which CI does not read, and took 160 CPU-min,
about an hour at three simulations at a time. Its results and the CPU time of each run are in the long runs,
section 3.

The project needs `signoff`, the sign-off command installed on the machine (`signoff help`). It runs every bench
at the corners and mismatch samples of the specification and judges each row. Its last line is the verdict, and
only SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the list in
signoff/pending, which CI prints. Two configurations are signed off: signoff/meadow_tally.toml (the modulator)
and signoff/vco_core.toml (the drawn VCO core: DRC, LVS, extraction and its vco row).

## 3 Ports

The macro's ports are listed below in the order of the top-level subcircuit (spice/meadow_tally.spice).

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| INP, INN | input | differential input, full scale +/-0.4 V about VCM |
| VREFP, VREFN | input | references, VCM + 0.2 V and VCM - 0.2 V |
| VCM | input | common mode, VDD/2, output common mode of the integrator |
| CLK | input | 20 MHz sampling clock |
| PD | input | power-down, active high; stops CLK at the pin, switches off the rail of the standard cells and every bias current |
| THERM0 to THERM6 | output | flash thermometer code, valid from about 28 ns after the CLK rise until the next decision |
| CODE0 to CODE7 | output | VCO XOR code, valid from about 4 ns after the CLK fall (3 to 6 ns over the corners) until the RC tap of the clock generator moves after the next CLK rise (3.2 to 5.5 ns) |

## 4 Blocks

The leaf cells are xschem schematics in cells/, netlisted by the build; the levels above them are hand-written
SPICE in spice/. The control logic is SystemVerilog in rtl/, mapped to sg13g2 cells by Yosys for the fewest MOS
and converted to a SPICE subcircuit (build/logic/mod_logic.spice, generated).

The logic and the sampler form one subcircuit, modulator_digital, in two views. spice/digital.spice holds the
kit cells of the macro (the mapped logic and the sampler's flops, latches and XOR gates), which the idle bench
simulates for the PD current. spice/digital_events.spice runs the same RTL (rtl/*.sv, the sampler as
rtl/sampler.sv) in Icarus through ngspice's d_cosim, behind adc_bridge inputs at half the supply and with a kit
inverter on the switched rail at every output and on every VCO phase as its sampler load; the DC runs use this
view (design notes 5.13).

The blocks and their MOS counts (make count) are listed below. The macro holds 2,294 MOS with its logic as kit
cells, and the netlist of the whole-modulator runs 1,250, against the 1,800 that the CPU budget of such a run
allows. The clock generator, logic and sampler sit on the switched rail VDDS behind the power control's header,
and so do the pull-ups of the DAC switch gates that must be low under PD. The flash's SR latches and dither
decoder sit on its own rail VDDL, which PD switches off. Every other block is always on.

| Block | Files | MOS | Contents |
|---|---|---|---|
| Clock | spice/clkgen.spice | 114 | on the switched rail; sg13g2_lgcp_1 gate enabled by ISO low, one delay line of about 3.8 ns (three delay cells, then an rppd-cap_cmim RC) whose taps give both non-overlap gaps, PHI1E/PHI1, PHI2E/PHI2, CLKC, and CLKS, which is low only between the CLK fall and the RC tap |
| Bias | cells/bias.sch | 28 | current set by one NMOS threshold across an rppd (10.1 to 11.1 uA over the corners), a start-up latch that draws nothing once the core runs, PD switches and footers, 10 uA mirror gates NB and PB, VCMI of about 0.30 V from a follower with a cap_cmim reservoir |
| Front end | spice/frontend.spice, cells/fe_*.sch | 354 | one bootstrap circuit a side driving the 8 input switches, 8 Cs units and 8 DAC2 units a side (3 cap_cmim cells each), their drivers trimmed to each unit's tie-offs (fe_dac1_unit, fe_dac2_unit, and the general fe_dac_unit for unit 7), top-plate switches to VCMI and the summing nodes |
| Flash | spice/flash.spice, cells/fl_*.sch | 333 | 7 StrongARM comparators (12u/0.3u input pairs, 8u/0.3u latch, stacked tail) with NOR latches, 64-segment rppd ladder opened by PD, two 4:1 tap muxes a comparator moving both references by half the dither, SR latches and dither decoder on VDDL behind a 16u/0.3u header that PD switches off, Q held low under PD |
| Integrator | spice/integrator.spice, cells/ota.sch, cells/cmfb.sch, cells/int_ci.sch | 59 | folded-cascode OTA with PMOS input pair and short PD footers, switched-capacitor CMFB, Ci of 135 cells a side, reset switches |
| VCO core | spice/vco_core.spice, cells/vco_*.sch, layout/vco_core.tcl | 201 | I0 = (VREFP - VREFN)/80 kOhm, V-to-I of two constant-current followers with rppd degeneration between their sources, 8 differential stages whose swing a switched-capacitor reference on PHI1 and PHI2 sets to I0/(fs (CA + CB)), low clamps raised with the ring current through RS, restorer pair and phase driver slaved to the ring current, every NMOS source on a footer opened by PD |
| Logic | rtl/dither.sv, rtl/dwa.sv, rtl/mod_logic.sv; build/logic/mod_logic.spice | 596 as kit cells | DWA pointer p = (p + k) mod 7 advanced at the fall of PHI2, rotator, 2-bit dither counter advanced at its rise; on the switched rail |
| Sampler | spice/sampler.spice, rtl/sampler.sv | 498 as kit cells | on the switched rail; 8 sg13g2_dfrbpq_1 on CLKS, 8 sg13g2_dlhrq_1 latches holding the previous sample (open during PHI1E) and 8 sg13g2_xor2_1, reset while ISO is high |
| Digital block, event driven | spice/digital_events.spice, spice/digital_events.sv | 50 | the logic and sampler in d_cosim, with 25 kit inverters as its analog side |
| Power control | spice/power_ctl.spice | 111 | always on: NAND that stops CLK at the pin under PD, PMOS header of the switched rail VDDS with 9.6 pF of decap, power-good, clock gate, two flops that release ISO at the second gated clock, NMOS clamps that hold the phase, comparator-clock and dither lines low while ISO is high; ISO also holds Ci shorted |

The VCO core is the one block drawn so far. Every bench that holds it simulates its extraction with capacitance
only, and the benches that take the V-to-I alone as the integrator's load still use its schematic. The layout
below is 391 by 103 um (40,426 um2): the ring of eight stages between two dummies on top, with the phases leaving
upwards, and below it, inside a guard ring, the V-to-I transistors with their resistors and caps to the right
(design notes, section 7).

![VCO core layout](doc/vco_core_layout.png)

## 5 CPU cost

A whole-modulator run is a transient of 122 cycles (6.16 us) through the kit's PSP and r3_cmc models in ngspice,
from $SIGNOFF_HEADER and $SIGNOFF_NETLIST, with the logic and sampler event driven (section 4). Three things set
its cost. ngspice sets trtol to 1 as soon as a circuit holds an XSPICE instance, which had doubled the points of
every run that tried event-driven logic, so the DC deck sets xtrtol to 14 (design notes 5.12). The logic and
sampler leave 1,094 MOS out of the transistor netlist, which halves the time of a Newton iteration, and the
sampler's flops no longer regenerate from an asynchronous phase edge inside a time step (5.13). The CLK source
carries breakpoint combs from 2.75 to 9.25 ns after each edge, every 0.25 ns after the rise, where phase 1
starts, and every 0.5 ns after the fall; the largest step is 1 ns, and every run prints its points, rejected
points, Newton iterations and CPU time a cycle and writes a histogram of its points over the cycle (points.txt in
its run folder). A run that ngspice stops with 'timestep too small' is simulated once more from the start with
trtol 7, and prints attempts = 2 with the CPU time of both (design notes 5.20, 5.21).

The table below gives the cost of each DC run of run R16: the ten runs at once on eight cores, about 0.8 of a
core each, 64 to 68 minutes of wall time; the CPU figures count each run's own time only.

| Run (R16) | cycles after wake | accepted points a cycle | rejected points a cycle | Newton iterations a cycle | CPU-s a cycle | CPU-min |
|---|---|---|---|---|---|---|
| dc_pos, tt_1v20_27c | 121 | 352 | 37 | 1,542 | 25.3 | 51.9 |
| dc_pos, ss_1v08_m40c | 121 | 335 | 28 | 1,516 | 24.8 | 50.8 |
| dc_pos, ff_1v32_125c | 121 | 342 | 33 | 1,531 | 25.1 | 51.5 |
| dc_pos, tt_1v20_27c, sample 1 | 121 | 352 | 35 | 1,558 | 25.4 | 52.1 |
| dc_pos, tt_1v20_27c, sample 2 | 121 | 348 | 35 | 1,520 | 25.0 | 51.2 |
| dc_neg, tt_1v20_27c | 121 | 352 | 35 | 1,528 | 25.1 | 51.4 |
| dc_neg, ss_1v08_m40c | 121 | 336 | 30 | 1,515 | 24.8 | 50.8 |
| dc_neg, ff_1v32_125c | 121 | 341 | 32 | 1,523 | 25.1 | 51.4 |
| dc_neg, tt_1v20_27c, sample 1 | 121 | 350 | 34 | 1,532 | 25.2 | 51.7 |
| dc_neg, tt_1v20_27c, sample 2 | 121 | 348 | 34 | 1,511 | 24.7 | 50.7 |

These figures count the whole run, wake included. Every run finished its cycles at the first attempt, at 50.7 to
52.1 CPU-min against the budget of 30 CPU-min a run; a cycle needs about 1,510 to 1,560 Newton iterations of
about 16 ms each. The denser comb after the rise added about 50 points and 7 % of the iterations a cycle to the
runs of the CI run with the comb every 0.5 ns, where five of the ten runs stopped with 'timestep too small' 4.2 to
7.8 ns after a CLK rise (design notes 5.20, 5.21); before the VCO core's swing reference was taken, runs stopped
at the same place after 55 to 108 cycles (design notes 5.17, run R10), so such a stop can return with any change
of the netlist.

The CI run of this tree on a clean clone (commit c95b32f, empty HOME, the two configurations side by side on
eight cores, 2026-12-22) took 46.9 minutes and 349 CPU-min in all, and ended with SIGNOFF OPEN for both
configurations: every built row of the modulator met or pending, every planted fault caught except
startup_removed_bias_startup (section 6), and for the VCO core DRC 0, LVS match, extraction and its planted fault
passed. Its ten DC runs read every figure of R16 again, with the same points and Newton iterations a cycle, at
26.7 to 27.4 CPU-min (13.0 to 13.3 CPU-s a cycle) and 41 to 42 minutes of wall time each, 269.9 CPU-min in all.
The CI run of 6bdb981 (2026-12-21) read the same figures at 53.3 to 55.3 CPU-min a run, so the CPU time of a run
depends on the host that runs it.

The runs named in this README are these.

| Run | Command | What it covers |
|---|---|---|
| CI | `bash .ci/run` with an empty HOME, in a fresh clone beside a copy of the shared folder, on this machine, 2026-12-22 (and 2026-12-21, with the same figures) | every row at its corners and samples |
| R4 | `signoff sim signoff/meadow_tally.toml flash` (ten seeds at tt) and `power_ctl` at the three corners, and a deck of the seven comparators alone at ss for the decision time, during the comparator and power-control work, 2026-12-21 | comparator offset and decision, power control alone |
| R5 | `signoff sim signoff/meadow_tally.toml ota`, `ota_offset`, `startup` and `integrator_wake` at the three corners with the final OTA and bias cells, 2026-12-21 | OTA and bias rows |
| R9 | `signoff sim signoff/meadow_tally.toml vco` and `wake` at the three corners with the VCO core as committed, and scratch decks of the core at its operating point for the input capacitance and the PD current, on a machine running about eight simulations, 2026-12-21 | VCO and wake figures |
| R10 | `signoff sim signoff/meadow_tally.toml dc_pos dc_neg` at tt, and dc_pos at ss and ff, from a copy of the tree with the logic and sampler event driven and the previous VCO core, on a machine running about eight simulations, 2026-12-21 | first runs through the averaging window, Newton stops |
| R11 | `signoff sim signoff/meadow_tally.toml startup` at the three corners with the comb on the fast ramp, after CI, 2026-12-21 | bias_startup row |
| R12 | `signoff sim signoff/meadow_tally.toml pd_exit --corner tt_1v20_27c` (make pd-exit) after CI, 2026-12-21 | PD exit on transistors, doc/long_runs.rst |
| R13 | `signoff sim signoff/meadow_tally.toml idle` at the three corners, `flash` at the three corners before and after the power-down changes, `frontend` at the three corners after them (and at tt before), `wake` at tt, and a scratch deck from scripts/dc_bench.py of 14 cycles at tt, after CI, 2026-12-21 | pd_current and its shares, flash decision, front-end rows |
| R14 | `signoff run signoff/vco_core.toml` (DRC, LVS, C-only extraction and the vco bench at the three corners on the extracted core) and `signoff sim signoff/meadow_tally.toml vco --corner tt_1v20_27c`, with the layout as committed, on a machine running about eight simulations, 2026-12-21 | drawn VCO core, vco rows |
| R15 | `signoff sim signoff/meadow_tally.toml vco wake` at the three corners on the extracted core with CA and CB of 16.5 um, and `signoff run signoff/vco_core.toml` (DRC 0, LVS match, extraction, vco bench: 0.57 / 5.26 / 1.52 %), on a machine running about seven simulations, 2026-12-21 | vco and wake rows, VCO figures |
| R16 | `signoff sim signoff/meadow_tally.toml dc_pos dc_neg -j 10` (the ten DC runs at once on 8 cores) with the comb every 0.25 ns after each CLK rise and CA and CB of 16.5 um, 2026-12-21 | dc rows, power, run cost |

## 6 Planted faults

Each planted fault below is a patch in tests/faults/ that the sign-off applies to a copy of the project, and its
first lines say that it is a deliberate test bug. The fault must turn a passing item of the named row or check
into a failing one.

| Fault | Configuration | Slip | Must fail | Result |
|---|---|---|---|---|
| startup_removed_wake | meadow_tally | bias start-up device MN4 removed | wake | caught in CI: 2.0 us or more (a lower bound: the bias never starts after PD) at tt and ss, 1.122 us at ff |
| startup_removed_bias_startup | meadow_tally | the same | bias_startup | not caught: both supply ramps start the cell without MN4 (design notes 3.26), listed in signoff/pending |
| pd_domain_powered | meadow_tally | header gate inverter fed from PD in place of PDB, so the switched domain stays powered under PD | pd_current | caught in CI: 5.29 uA at ff |
| layout_ph_strap | vco_core | the PH strap of the drawn stage skips the PMOS channel | lvs | caught in CI (LVS) |

The results are those of the CI run of section 5 (the benches on the schematic, with the extracted VCO core
where it is held). The model and logic slips are not
built yet (signoff/pending).
