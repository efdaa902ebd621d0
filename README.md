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

The table below gives the first transistor-level cut. Every figure comes from the schematic (no block is drawn
yet), from the bench and corner named, in the runs listed in section 5. Rows that are not met, or not measured,
are listed in signoff/pending with their reasons.

| Row (limit) | tt_1v20_27c | ss_1v08_m40c | ff_1v32_125c | Bench | Run | Status |
|---|---|---|---|---|---|---|
| dc_pos_typical, dc_pos (within +/-1 % of span) | stopped at 0.49 us | stopped at 0.14 us | stopped at 0.29 us | dc_pos | CI | pending |
| dc_neg_typical, dc_neg (within +/-1 % of span) | stopped at 0.24 us; 1.9 us in R5 | stopped at 0.12 us | stopped | dc_neg | CI, R5 | pending |
| dc_pos_mismatch, dc_neg_mismatch (2 samples) | stopped at 0.14 to 0.34 us | | | dc_pos, dc_neg | CI | pending |
| power (at most 1.2 mW, tt) | not measured | | | dc_pos | CI | pending |
| pd_current (at most 2 uA, ff) | | | 7.56 uA | idle | CI | missed, pending |
| sampling_cap (at least 0.5 pF) | 0.998 pF | 1.097 pF | 0.906 pF | frontend | CI | met |
| input_switch (at most 0.01 %) | 4.9e-5 % | 8.4e-4 % | 7.6e-4 % | frontend | CI | met |
| ota_gain (at least 46 dB) | 56.4 dB | 57.6 dB | 52.3 dB | ota | CI | met |
| ota_phase_margin (at least 60 deg, phi1 and phi2) | 66.0, 82.8 | 66.0, 82.0 | 66.1, 81.9 | ota | CI | met |
| ota_cm_phase_margin (at least 60 deg, phi1 and phi2) | 88.3, 88.9 | 75.7, 86.0 | 88.8, 92.0 | ota | CI | met |
| ota_offset (sigma at most 1 mV, 30 samples) | 0.544 mV | | | ota_offset | CI | met |
| vco_linearity (at most 1 %) | 7.18 % | stopped at 0.38 us | 0.69 % | vco | CI | missed, pending |
| wake (at most 1 us) | 0.494 us | 0.625 us | 0.433 us | wake | CI | met |
| bias_startup (at least 1 uA, 10 us and 1 ms ramps) | 11.87, 11.87 uA | 7.44, 7.44 uA | 19.49, 19.49 uA | startup | CI | met |
| sndr, model_agreement, logic, flow rows | | | | | | not built, pending |

Further figures of the same runs follow. They are printed by the benches but judged by no row.

| Figure | tt_1v20_27c | ss_1v08_m40c | ff_1v32_125c | Bench | Run |
|---|---|---|---|---|---|
| DAC2-to-DAC1 unit charge ratio | 1.0001 | 1.0006 | 0.99997 | frontend | CI |
| OTA unity-gain frequency, phi2 network | 63.5 MHz | 70.2 MHz | 54.9 MHz | ota | CI |
| OTA input noise, 10 Hz to 100 kHz (estimate from .noise) | 13.6 uV | 12.0 uV | 15.9 uV | ota | CI |
| VCO f0 | 5.00 MHz | 4.45 MHz (wake) | 5.14 MHz | vco, wake | CI |
| VCO Kv (fit over +/-50 mV) | 82.1 MHz/V | stopped | 48.1 MHz/V | vco | CI |
| VCO frequency at +75 mV (ceiling) | 8.94 MHz | stopped | 8.05 MHz | vco | CI |
| flash threshold error, worst of comparators 0 and 6 | 0.97 mV | 3.82 mV | 0.97 mV | flash | R2 |
| flash decision time at 12.5 mV overdrive | 0.45 ns | 0.85 ns | 0.30 ns | flash | R2 |

The whole modulator converts. In R5 the -half-scale run went 35 cycles before its stall, with the flash code
alternating between 1 and 2 under the dither and the VCO count between 3 and 6; the recombined output averaged
-4.20 LSB over cycles 11 to 35 (-0.210 V for -0.200 V, -1.25 % of span). That window is far shorter than the
rows' 100 cycles, so the figure judges nothing. At tt the VCO stops below about -40 mV with the sampler as load
(f = 0 at -50 mV), which sets the 7.18 %. The runs marked 'stopped' ended with ngspice's 'timestep too small' at
node vdd, a Newton iterate gone NaN (design notes, sections 3.4 and 4.6), which is open in signoff/pending.

## 2 Running

Two commands cover the work. Each does its own set-up on a fresh machine (Python packages, netlists from the
xschem cells, the mapped logic).

| Command | What it does |
|---|---|
| `make dc` | the main job: the whole modulator on transistors at the typical corner, converting +half and -half scale for 120 cycles (dc_pos and dc_neg) |
| `make test` | the tests of the measurement scripts and the netlist converter |

Other targets: `make netlists`, `make logic`, `make count` (MOS in the whole netlist), `make signoff` (every row),
`make overload` and `make pd-exit` (long runs outside CI), `make ci`.

The project needs `signoff`, the sign-off command installed on the machine (`signoff help`). It runs every bench
at the corners and mismatch samples of the specification and judges each row. Its last line is the verdict, and
only SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the list in
signoff/pending, which CI prints.

## 3 Ports

The macro's ports are listed below in the order of the top-level subcircuit (spice/meadow_tally.spice).

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| INP, INN | input | differential input, full scale +/-0.4 V about VCM |
| VREFP, VREFN | input | references, VCM + 0.2 V and VCM - 0.2 V |
| VCM | input | common mode, VDD/2, output common mode of the integrator |
| CLK | input | 20 MHz sampling clock |
| PD | input | power-down, active high; stops every internal clock |
| THERM0 to THERM6 | output | flash thermometer code, valid from about 28 ns after the CLK rise |
| CODE0 to CODE7 | output | VCO XOR code, valid from about 26 ns after the CLK rise |

## 4 Blocks

The leaf cells are xschem schematics in cells/, netlisted by the build; the levels above them are hand-written
SPICE in spice/. The control logic is SystemVerilog in rtl/, mapped to sg13g2 cells by Yosys and converted to a
SPICE subcircuit (build/logic/mod_logic.spice, generated).

The blocks and their MOS counts (make count) are listed below. The whole netlist holds 2,371 MOS, over the
2,200 that the CPU budget of a whole-modulator run assumed.

| Block | Files | MOS | Contents |
|---|---|---|---|
| Clock | spice/clkgen.spice | 112 | sg13g2_lgcp_1 gate enabled by PD low, one delay line of about 3.8 ns (three delay cells, then an rppd-cap_cmim RC) whose taps give both non-overlap gaps, PHI1E/PHI1, PHI2E/PHI2, CLKC and CLKS |
| Bias | cells/bias.sch | 20 | beta multiplier on rppd with start-up and PD, 10 uA mirror gates NB and PB, VCMI of about 0.30 V with a cap_cmim reservoir |
| Front end | spice/frontend.spice, cells/fe_*.sch | 442 | one bootstrap circuit a side driving the 8 input switches, 8 Cs units and 8 DAC2 units a side (3 cap_cmim cells each, one differential unit cell for both DACs), top-plate switches to VCMI and the summing nodes |
| Flash | spice/flash.spice, cells/fl_*.sch | 332 | 7 StrongARM comparators with NOR latches, 64-segment rppd ladder opened by PD, two 4:1 tap muxes a comparator moving both references by half the dither |
| Logic | rtl/*.sv, build/logic/mod_logic.spice | 662 | DWA pointer p = (p + k) mod 7 advanced at the fall of PHI2, rotator, 2-bit dither counter advanced at its rise, Ci release two cycles after wake; 58 sg13g2 cells |
| Integrator | spice/integrator.spice, cells/ota.sch, cells/cmfb.sch, cells/int_ci.sch | 58 | folded-cascode OTA with PMOS input pair, switched-capacitor CMFB, Ci of 135 cells a side, reset switches |
| VCO core | spice/vco_core.spice, cells/vco_*.sch | 151 | reference current (VREFP - VREFN) across 80 kOhm rppd, V-to-I with a weak-inversion expansion pair and a min() ceiling, 8 current-fed differential stages with restorers |
| Sampler | spice/sampler.spice | 594 | 16 sg13g2_dfrbpq_1 and 8 sg13g2_xor2_1, reset under PD |

## 5 CPU cost

The cost of a whole-modulator run was measured from the dc runs, all of which stopped early with the Newton
stall of design notes section 4.6, so the cost of the full 122 cycles is extrapolated from the cycles that ran.
The table gives each corner that ran long enough to count.

| Quantity | tt_1v20_27c, dc_neg, R5 | ff_1v32_125c, dc_pos, CI | ss_1v08_m40c, CI |
|---|---|---|---|
| cycles run after wake before the stall | 36.3 | 3.6 | under 1 |
| accepted time steps a cycle | 257 | 240 | not measured |
| Newton iterations a time step, rejected steps included | 5.7 | 7.0 | not measured |
| CPU seconds a cycle (one thread) | 54 | 81 | not measured |
| CPU minutes for 122 cycles, extrapolated | 110 | 165 | not measured |

R5 ran before the delay line of the clock generator was shortened (design notes, section 4.5); a profile run
after it gave 235 accepted steps and 59 CPU-s a cycle over 3.6 cycles at tt, so the change cut steps but not time.
The netlist holds 2,371 MOS. The budget is 12 CPU-min a run and 200 CPU-min for CI. A device evaluation of the
kit's PSP model costs about 12 us a MOS and Newton iteration here, and most time steps fall in the few
nanoseconds after each clock edge, where the clock generator, comparators, sampler, logic and DAC drivers switch
in sequence. The dc benches keep a limit of 12 minutes, the budget, so CI stops them if the stall has not, and
lists the rows in signoff/pending.

The whole CI run (run CI below) took 17.7 and 19.6 minutes on 8 cores and 95 and 98 CPU-min in two runs, of which
the dc runs, stopped early,
took most.

The runs named in section 1 are these.

| Run | Command | What it covers |
|---|---|---|
| CI | `bash .ci/run` with CI=true and an empty HOME, in a fresh clone beside a copy of the shared folder, on this machine, 2026-12-20 | every row at its corners and samples |
| R2 | `signoff sim signoff/meadow_tally.toml flash` at the three corners | flash thresholds and decision time |
| R5 | `make dc` with the dc limit raised to 150 minutes, before the delay-line change | whole modulator at +/- half scale, tt |
