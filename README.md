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

The table below gives the second transistor-level cut, in which every block bench takes its bias from the bias cell
and its load from the next stage. Every figure comes from the schematic (no block is drawn yet), from the bench and
corner named, in the runs listed at the end of section 5. The CI run gave the same figures as the block runs named
beside them for every row that it measured. Rows that are not met, or not measured, are listed in signoff/pending
with their reasons.

| Row (limit) | tt_1v20_27c | ss_1v08_m40c | ff_1v32_125c | Bench | Run | Status |
|---|---|---|---|---|---|---|
| dc_pos_typical, dc_pos (within +/-1 % of span) | stopped at cycle 21.3 | stopped at cycle 10.8 | stopped at cycle 6.7 | dc_pos | CI | pending |
| dc_neg_typical, dc_neg (within +/-1 % of span) | stopped at cycle 15.0 | stopped by the 30-minute limit | stopped at cycle 5.1 | dc_neg | CI | pending |
| dc_pos_mismatch, dc_neg_mismatch (2 samples) | dc_pos stopped at cycles 4.9 and 3.1, dc_neg at 15.9 and 3.1 | | | dc_pos, dc_neg | CI | pending |
| power (at most 1.2 mW, tt) | not measured | | | dc_pos | | pending |
| pd_current (at most 2 uA, ff) | | | 5.03 uA | idle | R8, CI | pending |
| sampling_cap (at least 0.5 pF) | 1.002 pF | 1.097 pF | 0.903 pF | frontend | R6, CI | met |
| input_switch (at most 0.01 %) | 0.00039 % | 0.0067 % | 0.00084 % | frontend | R6, CI | met |
| ota_gain (at least 46 dB) | 56.4 dB | 57.8 dB | 52.4 dB | ota | R5, CI | met |
| ota_phase_margin (at least 60 deg, phi1 and phi2) | 68.7, 83.2 | 68.5, 82.4 | 69.0, 82.4 | ota | R5, CI | met |
| ota_cm_phase_margin (at least 60 deg, phi1 and phi2) | 90.5, 88.9 | 88.4, 75.6 | 91.4, 91.5 | ota | R5, CI | met |
| ota_offset (sigma at most 1 mV, 30 samples) | 0.613 mV | | | ota_offset | R5, CI | met |
| vco_linearity (at most 1 %) | 2.10 % | 3.95 % | stopped at 1.09 us | vco | R6, CI | missed, pending |
| wake (at most 1 us) | 0.410 us | 0.569 us | count 6.28, outside 2..6 | wake | R6, CI | pending |
| bias_startup (at least 1 uA, 10 us and 1 ms ramps) | 11.07, 11.07 uA | 11.08, 11.08 uA | 10.08, 10.08 uA | startup | R5, CI | met |
| sndr, model_agreement, logic, flow rows | | | | | | not built, pending |

Further figures of the same runs follow. They are printed by the benches but judged by no row.

| Figure | tt_1v20_27c | ss_1v08_m40c | ff_1v32_125c | Bench | Run |
|---|---|---|---|---|---|
| NB copy of the bias cell | 11.07 uA | 11.08 uA | 10.08 uA | startup | R5 |
| VCMI | 0.300 V | 0.288 V | 0.290 V | ota (operating point) | R5 |
| OTA and CMFB power | 307 uW | 246 uW | 341 uW | ota_offset | R5 |
| OTA phi2 time constant | 2.76 ns | 2.58 ns | 3.29 ns | ota | R5 |
| OTA input noise, 10 Hz to 100 kHz (estimate from .noise) | 13.6 uV | 11.9 uV | 15.8 uV | ota | R5 |
| V-to-I input capacitance a side | 114.6 fF | 109.0 fF | 121.8 fF | ota | R5 |
| DAC2-to-DAC1 unit charge ratio | 1.0000 | 0.99997 | 0.99865 | frontend | R6 |
| VCO f0 | 5.25 MHz | 3.64 MHz | about 8.3 MHz before the stop | vco | R6, R3 |
| VCO Kv (fit over +/-50 mV), Kv/f0 | 64.5 MHz/V, 12.3 /V | 48.1 MHz/V, 13.2 /V | | vco | R6 |
| Loop gain a g | 0.92 | 0.68 | | vco | R6 |
| VCO frequency at +75 mV (ceiling) | 9.16 MHz | 6.01 MHz | 13.2 MHz | vco | R6, R3 |
| VCO core and sampler power | 115 and 12 uW | 80 and 8 uW | | vco | R6 |
| Comparator offset sigma, comparators 0 and 6, ten seeds | 5.8 mV | | | flash | R4 |
| Flash decision time at 12.5 mV overdrive | 0.57 ns | 1.04 ns | | flash | R4 |
| Power control alone: PD current from VDD, CLK running | 0.003 uA | 0.001 uA | 0.49 uA | power_ctl | R4 |
| Modulator under PD before the switched rail was wired | | | 8.30 uA | idle | R6 |
| Power control alone: release after PD falls | 55.1 ns | 55.4 ns | 54.9 ns | power_ctl | R4 |

Every block bench now runs on the bias cell, and so does the wake bench's VCO. The rows that read met on ideal bias
sources in the first cut stay met on the bias cell, whose current no longer spreads (10.1 to 11.1 uA where the beta
multiplier gave 7.4 to 19.5 uA). The redesigned VCO core misses its row, and at ff it runs so fast that the wake
bench's count check fails where the first cut passed. The whole modulator converts (a 12-cycle run at tt averaged
+4.45 LSB over cycles 2 to 12 for +4.00, R7), but no run has yet reached its averaging window (the longest, dc_pos
at tt in CI, stopped at cycle 21.3). Section 5 gives the cost and the Newton failures that remain.

## 2 Running

Two commands cover the work. Each does its own set-up on a fresh machine (Python packages, netlists from the
xschem cells, the mapped logic).

| Command | What it does |
|---|---|
| `make dc` | the main job: the whole modulator on transistors at the typical corner, converting +half and -half scale for 120 cycles (dc_pos and dc_neg) |
| `make test` | the tests of the measurement scripts, the netlist converter and the Liberty writer, and the event-driven digital block in Icarus |

Other targets: `make netlists`, `make logic`, `make count` (MOS in the macro and in the whole-modulator run),
`make signoff` (every row),
`make overload` and `make pd-exit` (long runs outside CI), `make flash-mismatch` (the flash bench over ten
mismatch seeds at tt), `make power-ctl` (the power control block alone at the three corners), `make ci`.

The project needs `signoff`, the sign-off command installed on the machine (`signoff help`). It runs every bench
at the corners and mismatch samples of the specification and judges each row. Its last line is the verdict, and
only SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the list in
signoff/pending, which CI prints. Two configurations are signed off: signoff/meadow_tally.toml (the modulator)
and signoff/vco_core.toml (the VCO core, which is not drawn yet).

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

The blocks and their MOS counts (make count) are listed below. The macro holds 2,293 MOS with its logic as kit
cells, and the netlist of the whole-modulator runs 1,249, against the 1,800 that the CPU budget of such a run
allows. The clock generator, logic and sampler sit on the switched rail VDDS behind the power control's header;
every other block is always on.

| Block | Files | MOS | Contents |
|---|---|---|---|
| Clock | spice/clkgen.spice | 114 | on the switched rail; sg13g2_lgcp_1 gate enabled by ISO low, one delay line of about 3.8 ns (three delay cells, then an rppd-cap_cmim RC) whose taps give both non-overlap gaps, PHI1E/PHI1, PHI2E/PHI2, CLKC, and CLKS, which is low only between the CLK fall and the RC tap |
| Bias | cells/bias.sch | 28 | current set by one NMOS threshold across an rppd (10.1 to 11.1 uA over the corners), a start-up latch that draws nothing once the core runs, PD switches and footers, 10 uA mirror gates NB and PB, VCMI of about 0.30 V from a follower with a cap_cmim reservoir |
| Front end | spice/frontend.spice, cells/fe_*.sch | 354 | one bootstrap circuit a side driving the 8 input switches, 8 Cs units and 8 DAC2 units a side (3 cap_cmim cells each), their drivers trimmed to each unit's tie-offs (fe_dac1_unit, fe_dac2_unit, and the general fe_dac_unit for unit 7), top-plate switches to VCMI and the summing nodes |
| Flash | spice/flash.spice, cells/fl_*.sch | 332 | 7 StrongARM comparators (12u/0.3u input pairs, 8u/0.3u latch, stacked tail) with NOR latches, 64-segment rppd ladder opened by PD, two 4:1 tap muxes a comparator moving both references by half the dither |
| Integrator | spice/integrator.spice, cells/ota.sch, cells/cmfb.sch, cells/int_ci.sch | 59 | folded-cascode OTA with PMOS input pair and short PD footers, switched-capacitor CMFB, Ci of 135 cells a side, reset switches |
| VCO core | spice/vco_core.spice, cells/vco_*.sch | 201 | I0 = (VREFP - VREFN)/80 kOhm, V-to-I of two constant-current followers with rppd degeneration between their sources, 8 differential stages whose swing a switched-capacitor reference on PHI1 and PHI2 sets to I0/(fs (CA + CB)), low clamps raised with the ring current through RS, restorer pair and phase driver slaved to the ring current, every NMOS source on a footer opened by PD |
| Logic | rtl/dither.sv, rtl/dwa.sv, rtl/mod_logic.sv; build/logic/mod_logic.spice | 596 as kit cells | DWA pointer p = (p + k) mod 7 advanced at the fall of PHI2, rotator, 2-bit dither counter advanced at its rise; on the switched rail |
| Sampler | spice/sampler.spice, rtl/sampler.sv | 498 as kit cells | on the switched rail; 8 sg13g2_dfrbpq_1 on CLKS, 8 sg13g2_dlhrq_1 latches holding the previous sample (open during PHI1E) and 8 sg13g2_xor2_1, reset while ISO is high |
| Digital block, event driven | spice/digital_events.spice, spice/digital_events.sv | 50 | the logic and sampler in d_cosim, with 25 kit inverters as its analog side |
| Power control | spice/power_ctl.spice | 111 | always on: NAND that stops CLK at the pin under PD, PMOS header of the switched rail VDDS with 9.6 pF of decap, power-good, clock gate, two flops that release ISO at the second gated clock, NMOS clamps that hold the phase, comparator-clock and dither lines low while ISO is high; ISO also holds Ci shorted |

## 5 CPU cost

A whole-modulator run is a transient of 122 cycles (6.16 us) through the kit's PSP and r3_cmc models in ngspice,
from $SIGNOFF_HEADER and $SIGNOFF_NETLIST. The CLK source carries breakpoint combs after each edge (design notes,
section 5), every run prints its points, rejected points, Newton iterations and CPU time a cycle, and it writes a
histogram of its points over the cycle (points.txt in its run folder). The table below gives the cost of each run
of the CI run; no run has yet reached its 122 cycles.

| Run (CI) | cycles after wake before Newton stopped it | accepted points a cycle | Newton iterations a cycle | CPU-s a cycle |
|---|---|---|---|---|
| dc_pos, tt_1v20_27c | 21.3 | 318 | 3,271 | 51 |
| dc_pos, ss_1v08_m40c | 10.8 | 315 | 3,143 | 49 |
| dc_pos, ff_1v32_125c | 6.7 | 333 | 3,021 | 49 |
| dc_pos, tt_1v20_27c, samples 1 and 2 | 4.9 and 3.1 | 334, 338 | 3,098, 2,821 | 49, 45 |
| dc_neg, tt_1v20_27c | 15.0 | 322 | 3,119 | 49 |
| dc_neg, ss_1v08_m40c | stopped by the 30-minute limit |  |  |  |
| dc_neg, ff_1v32_125c | 5.1 | 333 | 3,162 | 51 |
| dc_neg, tt_1v20_27c, samples 1 and 2 | 15.9 and 3.1 | 322, 335 | 3,341, 2,819 | 52, 46 |

These figures count the whole run, wake and the retries of the stop included. Steady cycles after the third cost
about 1,500 iterations (design notes, section 5.11), so a run of 122 cycles would take about 80 to 105 CPU-min.
Before the power control was wired, the same runs stopped at the same instants in CI as in R6 (dc_pos at tt after
4.6 cycles, dc_neg after 11.1), so the stops are repeatable; they move with any change of the netlist.

The budget is 30 CPU-min a run, about 250 points and 750 Newton iterations a cycle with 1,800 MOS; the runs cost
three times that and more. A device evaluation of the kit's PSP model costs about 13 us a MOS and iteration here,
against 3 us for an rppd. The dc benches are stopped by signoff after 30 minutes in CI, so that the ten runs (two
rounds on eight cores) and every other bench fit CI's time, and their rows stay pending. The whole CI run took
40.2 minutes on eight cores (the modulator's benches 30 minutes, the VCO core's 9.5), with SIGNOFF OPEN for both
configurations.

The runs named in this README are these.

| Run | Command | What it covers |
|---|---|---|
| CI | `bash .ci/run` with CI=true and an empty HOME, in a fresh clone beside a copy of the shared folder, on this machine, 2026-12-21 | every row at its corners and samples |
| R3 | `signoff sim signoff/meadow_tally.toml vco` and `wake` at ff_1v32_125c, during the VCO redesign, 2026-12-21 | VCO figures at ff before the run stopped |
| R4 | `signoff sim signoff/meadow_tally.toml flash` (ten seeds at tt) and `power_ctl` at the three corners, and a deck of the seven comparators alone at ss for the decision time, during the comparator and power-control work, 2026-12-21 | comparator offset and decision, power control alone |
| R5 | `signoff sim signoff/meadow_tally.toml ota`, `ota_offset`, `startup` and `integrator_wake` at the three corners with the final OTA and bias cells, 2026-12-21 | OTA and bias rows |
| R6 | `signoff sim signoff/meadow_tally.toml BENCH --corner CORNER`, 2026-12-21: frontend, vco and wake at the corners given, with the blocks as committed, and idle at ff and dc_pos, dc_neg at tt before the power control was wired | front-end, VCO and wake figures |
| R7 | whole-modulator decks of 12 cycles written by scripts/dc_bench.py with the combs of the bench, on a netlist with the trimmed DAC units of design notes 5.7 (since reverted) and the VCO and comparator cells of an hour before the final ones, 2026-12-21 | cost and Newton failures per corner |
| R8 | `signoff sim signoff/meadow_tally.toml idle` at ff_1v32_125c and `dc_pos`, `dc_neg` at tt_1v20_27c with the power control wired, 2026-12-21 | power-down current and wake of the whole modulator |
