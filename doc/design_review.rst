.. ----------------------------------------------------------------------------
.. design_review.rst   findings against the plan and where each is covered
.. ----------------------------------------------------------------------------

=====================================
meadow-tally design review findings
=====================================

1 Findings of the first review
==============================

Before any circuit was drawn, a design review of the plan against the specification found the cases below. Each was worked as a
concrete failing case, and the plan was changed. The last column names the bench, row or run that covers the
finding in this project, and says so plainly where that part is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 9 30 27

   * - No.
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - 1
     - A -3 dBFS tone at 2.6 to 16 kHz. The 3-bit flash error of a slow tone is in-band distortion, and a loop gain
       of 0.75 or 1.35 or an OTA gain of 46 dB leaks it to 61 to 72 dB SNDR.
     - serious
     - Flash thresholds dithered by a 2-bit counter in quarter-LSB steps, not subtracted, because y1 is the applied
       code. OTA gain target of 60 dB. Loop gain held within 0.8 to 1.25 by setting f0 and Kv from one current.
     - sndr rows on the model at three tones and every corner: not built yet (listed in signoff/pending). The
       dither counter is in rtl/dither.sv and the tap mux in the flash.
   * - 2
     - PD high at 1.32 V, 125 C, ff with CLK running. DWA flops on the raw clock draw about 0.4 uA each, and the
       power-down current reaches about 3 uA.
     - serious
     - An sg13g2_lgcp_1 gate at the CLK pin stops every internal clock under PD. The DWA pointer and dither
       counter are reset under PD.
     - pd_current row (idle bench, whole modulator started in PD with CLK running). The planted fault
       pd_domain_powered, a slip that leaves the switched domain powered (finding 14), fails it.
   * - 3
     - Whole-modulator runs of about 2,200 transistors at about 300 steps a cycle cost 30 CPU-min each, and CI
       would not fit 120 minutes on two cores.
     - serious
     - CI budget of 200 CPU-min, 12 CPU-min a run as the target, mismatch runs of two samples, and model agreement
       computed inside the DC commands.
     - Steps a cycle and CPU minutes printed by every dc_pos and dc_neg run (steps_per_cycle, cpu_min), recorded in
       the README.
   * - 4
     - Thermal noise. Phase-1 reset of Cs, DAC2 and parasitics, the phase-2 switches and the OTA add to about
       5.7 kT/Cs, twice the first budget line.
     - moderate
     - Cs raised to 24 cells (0.96 pF a side). Noise line 7.3e-10 V^2 at 125 C.
     - sampling_cap row (frontend.cs_pf). The .noise estimate in the model bench is not built yet (listed).
   * - 5
     - The integrator output carries the VCO quantization step too. With a wide f0 spread the VCO leaves its
       +/-50 mV window, a count above 8 folds, the feedback reverses and the loop latches, and PD does not clear it.
     - serious
     - DAC2 units equal to DAC1 units, Kv of about 70 MHz/V, f0 within 10 % from one reference current, a V-to-I
       ceiling below fs/2, and Ci shorted under PD and for 2 cycles after wake.
     - vco bench (f0_mhz, kv_mhz_per_v, op_mv and fmax_mhz at every corner). Overload and PD-exit runs on
       transistors at typical (make overload, make pd-exit), recorded in the design notes. The phase-parity fold
       in the model is not built yet (listed).
   * - 6
     - At 1.08 V, -40 C, ss a transmission gate to VCM has both devices below threshold, so DAC2 does not return in
       phi1 and its weight against DAC1 drifts. A 1 % weight error leaks the flash error unshaped.
     - serious
     - No VCM switch in the front end. Bottom plates go to VREFP or VREFN only. DAC1 and DAC2 units, switches and
       drivers are one cell.
     - frontend bench prints dac_ratio at every corner. Its use in the model is not built yet (listed).
   * - 7
     - Start-up device removed. A 10 us ramp starts the beta multiplier by displacement current, so the start-up
       row passes, while after PD release nothing starts it and wake reads 0 us.
     - serious
     - The wake bench starts from the PD-high state with every mirror load, its script fails when the final
       current is under 1 uA or the VCO count lies outside 2 to 6, and the start-up bench adds a 1 ms ramp.
     - wake and bias_startup rows. The planted fault that removes the start-up device fails wake (2.0 us or more
       at tt, 1.108 us at ff in the fault's runs). The 1 ms ramp also starts the cell without it, by subthreshold
       current, so bias_startup cannot catch the fault; that entry is listed as a miss (design notes 3.26).
   * - 8
     - In phi1 and the gaps the feedback factor is 0.95 with a lighter load, so the crossover is about 3.6 times
       higher than in phi2 and the phase margin falls to 25 to 33 degrees while a phi2-only bench passes.
     - moderate
     - The OTA bench measures both loops in both phase networks and prints each margin.
     - ota_phase_margin and ota_cm_phase_margin rows, one value a phase.
   * - 9
     - An offset bench in unity feedback puts the PMOS pair at VCM instead of VCMI, and measures a tail current and
       gm that the integrator never has.
     - moderate
     - Offset measured with the inputs at VCMI and the outputs at VCM.
     - ota_offset row, 30 samples.

2 Cases of the second review
============================

A second reading of the plan and the specification gave the five cases below. Each was checked with the
shortest run that shows it, at one block and one corner where that serves. The table gives the outcome and where
the case is covered.

.. list-table::
   :header-rows: 1
   :widths: 4 30 9 30 27

   * - No.
     - Failing case
     - Outcome
     - Fix or reason
     - Covered by
   * - 1
     - The V-to-I ceiling of 9 MHz sits only 4 MHz above f0. A pair that saturates there cannot give 70 MHz/V and
       stay within 1 % of a straight line at +50 mV, where it is almost fully steered, and with f0 and Kv at the
       top of their spread +50 mV asks for more than the ceiling.
     - held, still open
     - The ring current is min(I_lin, I_max), formed in mirrors, and a weak-inversion expansion pair straightens
       the curve. With the sampler as load (CI run) the ceiling is 8.94 MHz and f(+50 mV) 8.49 MHz at tt, but the
       VCO stops below about -40 mV and the nonlinearity is 7.18 %. In runs of the vco deck without the sampler the
       nonlinearity was 0.50 % at tt, and at ss_1v08_m40c the ceiling 9.26 MHz and the nonlinearity 9.3 %. Sixteen phases with Kv of 35 MHz/V would add 16 flip-flops and 8 XOR gates (about
       590 transistors) to a netlist that is already over its 2,200-transistor budget, so that fix is not taken
       yet.
     - vco bench at every corner (inl_pct, fmax_mhz); the vco_linearity row is listed in signoff/pending.
   * - 2
     - The DWA pointer advanced at the rise of phi2 while SEL is combinational, so the transfer used a rotated
       selection and unit 0 was used twice in every pair of cycles at 0 V input. DAC1 mismatch was then not
       shaped, and no row saw it.
     - held, fixed in the logic
     - The pointer now advances at the fall of phi2 and the dither counter at its rise (rtl/dwa.sv,
       rtl/dither.sv). DAC1 unit mismatch and the real SEL sequence in the model are not built yet.
     - dc_pos and dc_neg on transistors; the model rows are listed in signoff/pending.
   * - 3
     - A ring current from the beta multiplier rises with absolute temperature, so f0 leaves +/-10 % at 125 C and
       low supply, and the wake check still accepts the count.
     - held, partly fixed
     - The VCO current is (VREFP - VREFN) across an 80 kOhm rppd, and the ring is fed from its own supply node,
       so its swing is set by the current. f0 is 5.00, 4.45 and 5.14 MHz at tt, ss and ff (CI run; vco bench at tt
       and ff, final frequency of the wake bench at ss), which leaves ss 1 % outside the window. The slope of the expansion pair still goes as 1/T, so Kv moves by +34 % and -32 %. The
       bench prints f0 but does not yet fail on it.
     - vco bench (f0_mhz, kv_mhz_per_v, op_mv); listed in signoff/pending as review:f0_window.
   * - 4
     - The top plates are reset to VCMI, so OTA flicker noise is not cancelled and reaches the output multiplied
       by about 2, and the budget had no line for it.
     - held, fixed in the OTA
     - The input pair, sources and sinks were enlarged until the input-referred noise from 10 Hz to 100 kHz is
       12.0 to 15.9 uV rms at the three corners, under the 17 uV that the remaining budget allows. The model's
       noise is not built yet.
     - ota bench (noise_uv, an estimate from .noise); the model rows are listed in signoff/pending.
   * - 5
     - With every DAC2 plate at VREFN in phi1, DAC2 lifts the summing-node common mode about 87 mV above VCMI,
       where no OTA bench tested the pair.
     - held, fixed in the front end
     - In phi1 half of each side's DAC2 units sit at VREFP and half at VREFN, the same on both sides, so each
       unit pair has one plate at each reference in both phases. Every OTA bench runs at VCMI.
     - frontend bench; dc_pos and dc_neg print the summing-node common mode against VCMI (sum_cm_mv).

3 Findings of the review of the first cut
=========================================

The first transistor-level cut was read and run block by block, one corner at a time. The cases below were found
in its netlists, waveforms, stimuli and loads, and in the causes of the runs that stopped. The last column says
what covers each now, and plainly where that is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 9 30 27

   * - No.
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - 10
     - Every whole-modulator run stopped with 'timestep too small' after 0.1 to 1.9 us. The kit's OSDI models have
       no voltage limiting, a kit-cell edge inside a long step sends Newton away, and ngspice 45 retries from the
       diverged iterate until it is NaN.
     - serious
     - Breakpoint combs on the CLK source after each edge, a VCO core with no regenerative node, and the logic and
       sampler event driven in the DC runs (d_cosim), so no flop samples an asynchronous phase edge at transistor
       level (design notes, section 5). With the drawn VCO core, five of ten runs stopped where phase 1 starts
       until the comb after each CLK rise was made twice as dense; since then every DC run of CI finishes its 121
       cycles (design notes 5.17, 5.20, 5.21).
     - dc_pos and dc_neg at every corner and sample in CI: met; sim:newton_stall in signoff/pending. The runs
       print points, rejections, iterations and CPU a cycle.
   * - 11
     - A whole-modulator run cost 40 to 48 CPU-s a cycle with 2,371 MOS, so ten runs did not fit CI.
     - serious
     - The DC deck no longer simulates twice. The point doubling with XSPICE came from ngspice cutting trtol to 1
       for any XSPICE instance; the DC runs set xtrtol (design notes 5.12), and the logic and sampler run event
       driven (1,094 MOS out of the run). DAC unit drivers trimmed to their tie-offs. A cycle costs about 25
       CPU-s, about 51 to 55 CPU-min a run, and CI runs the ten runs in one round (96.6 minutes in all).
     - points_per_cycle, iterations_per_cycle and cpu_s_per_cycle of every dc run; README section 5; budget:cpu and
       budget:transistors in signoff/pending.
   * - 12
     - Block benches fed ideal 10 uA currents and a 0.3 V VCMI. On the bias cell the OTA had 39.8 dB at ff and a
       phi2 time constant of 3.1 ns at ss.
     - serious
     - Every block bench instantiates the bias cell. The bias core now sets I = Vgs/R, so the current spreads only
       10.1 to 11.1 uA and VCMI 0.29 to 0.30 V, and the OTA keeps 52.4 dB or more at every corner on it. The 60 dB
       design target and the 3 ns phi2 time constant at ff are not reached.
     - ota, ota_offset, frontend, integrator_wake, startup, vco and wake benches with the bias cell at every
       corner; review:ota_gain_target in signoff/pending.
   * - 13
     - The VCO stopped at -50 mV at tt because the restorer's fixed pull-up overpowered the ring, and Kv came from
       a
       weak-inversion pair that goes as 1/T.
     - serious
     - New VCO core: I0 = (VREFP - VREFN)/R0, V-to-I of constant-current followers with rppd degeneration,
       differential ring whose swing a switched-capacitor reference sets, low clamps raised with the ring current,
       restorer slaved to the ring current, no node beyond a rail. INL is 1.20 / 0.66 / 2.15 % at tt / ss / ff,
       and f0 spreads from 3.9 to 5.9 MHz.
     - vco bench with the bias cell at every corner (vco_linearity pending); wake bench (met at every corner);
       review:f0_window and review:vco_ceiling in signoff/pending.
   * - 14
     - Power-down current 7.56 uA at ff, 3.9 uA of it in standard cells.
     - serious
     - Bias, OTA, CMFB and integrator under PD cut from 1.35 to 0.27 uA at ff with short footers and switches. The
       always-on power control (header, power-good, clock gate, release flops, isolation clamps) is built and
       wired into the top level with the clock generator, logic and sampler on the switched rail, which takes the
       modulator from 8.30 to 5.03 uA at ff. Every NMOS source of the VCO core now sits on a footer opened by PD
       (0.15 uA at ff, 2.36 before). The flash's SR latches and dither decoder sit on a rail of their own that
       PD switches off (0.42 uA at ff, 0.74 before), and the pull-ups of the DAC switch gates on the switched
       rail (front end 0.25 uA, 0.72 before): 1.62 uA at ff.
     - pd_current row on the idle bench (met at ff), which prints each domain's and block's share; power_ctl
       bench outside CI; review:pd_domain in signoff/pending. The planted fault pd_domain_powered reads 5.29 uA
       at ff.
   * - 15
     - Comparator offset sigma about 10.7 mV, which uses the whole allowance between the residue and the VCO
       window.
     - moderate
     - Input pairs 12u/0.3u and latch pairs 8u/0.3u: 5.8 mV sigma over ten seeds, with up to 6.8 mV of kickback
       error on the outer thresholds.
     - make flash-mismatch (flash bench over ten seeds at tt, recorded in doc/long_runs.rst);
       review:comparator_offset in signoff/pending; dc mismatch rows (pending).
   * - 16
     - No estimated wire loads above the leaf cells, and the integrator loaded by 50 fF a side instead of the
       V-to-I input.
     - moderate
     - The integrator is loaded by the V-to-I input (110 to 122 fF a side) and the OTA benches carry estimated
       loads on the summing nodes, VCMI line and phase lines, and the VCO core on its ring links and phase lines.
       The front end's top plates and the ladder taps carry none yet.
     - ota, integrator_wake, vco and wake benches. The remaining wire loads are not built yet.
   * - 17
     - The bias start-up kept 0.28 to 1.06 uA flowing after start-up and kicked node SU to -0.49 V when PD fell.
     - moderate
     - A start-up latch drives the injection device and draws only leakage once the core runs; SU is held at VSS
       under PD and stays above -2.3 mV.
     - startup bench (10.1 to 11.1 uA after both ramps at every corner); wake bench.

4 Findings of the review of the revised plan
============================================

The plan revised after the first cut was reviewed once more by hand calculation against its own figures.

.. list-table::
   :header-rows: 1
   :widths: 4 30 9 30 27

   * - No.
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - 18
     - With Kv/f0 of 14 /V and f0 10 % high, +50 mV asks for more than the ceiling, and a tail that is also the
       ceiling steers the pair fully inside +/-50 mV (3.4 to 4.1 % INL).
     - serious
     - The V-to-I takes its slope from rppd degeneration between two constant-current followers, so it never steers
       fully; the ceiling is 9.90 MHz at tt and 10.85 MHz at ff, above 1.8 f0 and 9.5 MHz.
     - vco bench at every corner: inl_pct, f0_mhz, kv_mhz_per_v, fmax_mhz (review:vco_ceiling pending).
   * - 19
     - I0 from the beta multiplier puts the loop gain at 1.46 at ss and 0.68 at ff.
     - serious
     - I0 comes from (VREFP - VREFN) across an rppd, never from the bias, and the ring's swing from a
       switched-capacitor reference. Kv/f0 is 13.5 / 14.5 / 11.0 /V and the loop gain 0.95 / 0.81 / 0.93 at
       tt / ss / ff.
     - vco bench prints kv_over_f0_per_v and loop_gain at every corner.
   * - 20
     - PD falling while CLK is low lets the clock gate pass an edge before the switched rail is up, and the
       release count can start from a half-powered state.
     - serious
     - The power control block opens the clock gate only on an always-on power-good of the switched rail and
       releases resets and isolation at the second gated clock rise (one to two CLK periods after PD falls, with
       the phase of PD); no clock pulse over 15 mV reaches the switched domain before power-good. ISO also holds Ci
       shorted, in place of the logic's own count.
     - power_ctl bench at the three corners, outside CI; the dc runs start from PD high through it. The wake bench
       and the PD-exit run do not hold the power control yet (review:pd_domain).
   * - 21
     - At the measured cost of a Newton iteration, the 30 CPU-min budget allows only 1,560 to 1,870 MOS and three
       iterations at 250 points a cycle.
     - serious
     - 1,250 MOS in the whole-run netlist with the logic and sampler event driven (2,294 in the macro with its
       logic as kit cells), about 290 points and 1,430 to 1,540 iterations a cycle, so a run costs 48 to 52 CPU-min
       against 30. CI runs the ten runs at once with more jobs than cores, and stops any at 90 minutes.
     - dc runs print their cost; make count; README section 5; budget rows in signoff/pending.
   * - 22
     - A gated lgcp_1 still takes about 0.3 uA from a running CLK at ff, and about 35 isolation lines add 9 to
       28 nA each.
     - moderate
     - In the power control block an always-on NAND stops CLK at the pin ahead of the gate (0.1 nA from the CLK pin
       at ff), and seven NMOS clamps isolate the phase and dither lines: 0.30 uA of always-on logic and 0.21 uA of
       header at ff, inside the 0.65 and 0.3 uA budgets.
     - power_ctl bench prints each domain's current; pd_current on the whole modulator once the domain is wired
       (pending).

5 Findings of the crossings and the planted faults
==================================================

Each block bench was run once at seven crossings of process, supply, temperature and passives outside the locked
corners (make crossings, long runs section 3), and the planted faults were run against their rows. The cases
below were found there. The last column names the run or row that covers each, and says where it is still open.

.. list-table::
   :header-rows: 1
   :widths: 4 30 9 30 27

   * - No.
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - 23
     - ss devices at 1.08 V and 125 C: Kv falls to 31.1 MHz/V and the loop gain to 0.44, with vco_linearity at
       1.95 %; at ss_1v32_125c the loop gain is 0.88.
     - serious
     - The follower M1P runs in triode there (design notes 6.2). Wider feedback devices restore a loop gain of
       0.90 on the schematic, but the vco bench then stops on a PH edge at tt, so the change is not taken yet.
     - vco bench in make crossings; crossing_ss_1v08_125c_vco in signoff/pending.
   * - 24
     - Wake at 125 C: 1.093 to 1.160 us at three crossings, against 1 us. The bias settles within 59 ns, so the
       VCO frequency sets the time.
     - moderate
     - None yet (design notes 6.1).
     - wake bench in make crossings; crossing rows in signoff/pending.
   * - 25
     - 11 of the 70 crossing runs stop with 'timestep too small', most at ff and -40 C or with fast passives
       against slow devices.
     - moderate
     - Cured bench by bench where the design notes of section 6 say so; the rest are open (6.3).
     - make crossings; crossing rows in signoff/pending.
   * - 26
     - PD current 2.17 uA at ff_1v08_125c and 2.42 uA at ff_1v32_125c_rc_wcs.
     - moderate
     - The flash latches and decoder on a rail that PD switches off, the DAC gate pull-ups on the switched rail:
       1.49 and 1.62 uA.
     - idle bench at both crossings (long runs section 3); pd_current at the locked corners in CI.
   * - 27
     - With its start-up device removed, the bias cell still starts from both supply ramps, by subthreshold
       current, and only the release from PD stays at zero current.
     - minor
     - None needed in the circuit; the start-up device serves the release from PD (design notes 3.26).
     - planted fault startup_removed_wake (caught by wake); startup_removed_bias_startup listed as a miss.
