.. ----------------------------------------------------------------------------
.. long_runs.rst   runs outside CI and their results
.. ----------------------------------------------------------------------------

============================
meadow-tally long runs
============================

1 Runs
======

Two whole-modulator runs on transistors at tt_1v20_27c cover the latch-up case of the design review (finding 5):
an input beyond full scale that drives the VCO towards its ceiling, and a power-down exit from a disturbed
integrator. They are too long for CI and are started by make. Both use the deck of the DC runs
(scripts/dc_bench.py) and print the same figures.

.. list-table::
   :header-rows: 1
   :widths: 14 40 46

   * - Target
     - Stimulus and figure
     - Result
   * - ``make overload``
     - 1.5 x full scale (+0.6 V) for 100 cycles (5 us), then +half scale for 140 cycles; error_pct over the last
       100 cycles, within +/-1 % of span if the loop has recovered.
     - Run once (``signoff sim signoff/meadow_tally.toml overload --corner tt_1v20_27c``, schematic,
       2026-12-21, on the cells of the CI run before the power-down changes of the flash and the front end):
       241 cycles, error_pct +0.125 % (mean +4.02 LSB for +4.00), so the loop has recovered from the overload
       within the 40 cycles before the window. Power 0.588 mW, summing-node common mode -15.5 mV, 294 points,
       51 rejected and 1,537 Newton iterations a cycle, 20.1 CPU-s a cycle and 81.2 CPU-min in all.
   * - ``make pd-exit``
     - The integrator outputs preset to +0.3 V differential while PD is high, then +half scale for 120 cycles
       after PD falls; error_pct over cycles 21 to 120.
     - Run once after CI (``signoff sim signoff/meadow_tally.toml pd_exit --corner tt_1v20_27c``, schematic,
       2026-12-21): 121 cycles, error_pct +0.125 % (mean +4.02 LSB for +4.00), power 0.588 mW, 299 points and
       1,540 Newton iterations a cycle, 46.9 CPU-min. Every figure equals that of dc_pos at tt in CI, because ISO
       holds Ci shorted while PD is high, so the preset is gone before the first cycle; the run shows the release
       from PD, not the recovery from a charged integrator.

2 Block runs
============

Two block runs outside CI are started by make. The flash bench over ten mismatch seeds at tt_1v20_27c
(``make flash-mismatch``) measures the comparators' offset, and the power control bench at the three corners
(``make power-ctl``) measures the always-on block of the power-down domain on its own. The results below are from
runs of the committed cells on this machine (2026-12-21, schematic).

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Target
     - Result
   * - ``make flash-mismatch``
     - Offsets of comparators 0 and 6 in mV, seeds 1 to 10: -8.3/-0.5, -15.8/12.1, -3.3/2.1, 3.0/5.8, 6.7/5.8,
       -8.3/4.6, -3.3/5.8, -3.3/0.8, 1.7/-6.7, -8.3/3.3 (5 mV grid). Sigma about each comparator's mean 5.8 mV,
       against the target of about 4 mV; mean offsets -3.9 and +3.3 mV. Worst threshold error per seed 3.5 to
       18.3 mV.
   * - ``make power-ctl``
     - Current from VDD with PD high and CLK running: 0.003, 0.001 and 0.49 uA at tt, ss and ff (header 0.21 uA,
       always-on logic and clamps 0.30 uA at ff). After PD falls the switched rail reaches 90 % in 2.5 to 4.2 ns,
       the release follows 55 ns later with PD falling 5 ns before a CLK rise, and the first PHI1 at 109 to 112 ns.
       The ss run stops with 'timestep too small' at 592 ns, after these figures; the tt figures come from an
       earlier version of the bench (VDD behind 1 Ohm, 800 ns).

3 Crossings
===========

The locked corners pair slow devices with the low supply, -40 C and slow passives (ss_1v08_m40c), and fast
devices with the high supply, 125 C and fast passives (ff_1v32_125c). The crossings take the other ends of the
specification's ranges (VDD 1.08 to 1.32 V, -40 to 125 C) and set the passives against the devices. Each is
named by process, supply and temperature. The passive corners (res, cap and hbt) are wcs with ss devices and bcs
with ff devices, except in ff_1v32_125c_rc_wcs (slow passives with fast devices) and ss_1v08_m40c_rc_bcs (fast
passives with slow devices).

``make crossings`` runs each block bench once at each crossing, on the real bias and without mismatch samples
(``--samples 0``), three simulations at a time and the flash last. The crossings are defined in
crossings/crossings.toml, a configuration that includes the sign-off configuration and adds its own corners. It
is kept out of signoff/ so that CI does not run it. Each run leaves its log in build/crossings/, with its CPU time
(user and system, from /usr/bin/time) and exit status. The whole-modulator benches (dc_pos, dc_neg, overload,
pd_exit) are not run at the crossings. The ota_offset row needs 30 mismatch samples, so at the crossings the bench
gives the offset without mismatch only, and its row is not judged. ss_1v08_m40c is a locked corner, run by CI.

The table below gives the results of ``make crossings`` on the committed cells (schematic, 2026-12-21, on a
shared machine). ss_1v32_125c and ff_1v08_m40c were added to the target while it ran, so their flash runs ran
within it and their other benches right after it (``make -k -j 3 crossing-blocks``). Every row is judged against
its limit at every crossing, although the specification states pd_current at ff_1v32_125c alone. Figures that no
row reads are given without a verdict. A stop is an ngspice stop with 'timestep too small' at the time given,
which leaves the run without figures. The 70 runs took 160 CPU-min.

.. list-table::
   :header-rows: 1
   :widths: 10 16 10 10 10 10 10 10 10

   * - Bench
     - Row (limit) or figure
     - ff_1v08_125c
     - ss_1v08_125c
     - ff_1v32_m40c
     - ff_1v32_125c_rc_wcs
     - ss_1v08_m40c_rc_bcs
     - ss_1v32_125c
     - ff_1v08_m40c
   * - startup
     - bias_startup (at least 1 uA)
     - 9.50 uA, met
     - 9.62 uA, met
     - 12.49 uA, met
     - 7.76 uA, met
     - 13.54 uA, met
     - 10.23 uA, met
     - 11.60 uA, met
   * - startup
     - CPU time (s)
     - 35
     - 34
     - 36
     - 35
     - 35
     - 28
     - 29
   * - frontend
     - sampling_cap (at least 0.5 pF)
     - 0.901 pF, met
     - 1.099 pF, met
     - 0.899 pF, met
     - 1.092 pF, met
     - 0.904 pF, met
     - 1.103 pF, met
     - 0.911 pF, met
   * - frontend
     - input_switch (at most 0.01 %)
     - 0.00079 %, met
     - 0.00273 %, met
     - 0.00032 %, met
     - 0.00099 %, met
     - 0.00173 %, met
     - 0.00044 %, met
     - 0.00057 %, met
   * - frontend
     - DAC2-to-DAC1 unit charge ratio
     - 0.99342
     - 0.99951
     - 1.00010
     - 0.99959
     - 0.99961
     - 0.9999
     - 1.0001
   * - frontend
     - CPU time (s)
     - 110
     - 120
     - 152
     - 135
     - 155
     - 147
     - 151
   * - flash
     - decision time at 12.5 mV overdrive
     - 0.58 ns
     - 0.94 ns
     - 0.36 ns
     - 0.42 ns
     - 1.05 ns
     - 0.60 ns
     - 0.59 ns
   * - flash
     - worst threshold error (5 mV grid)
     - 3.5 mV
     - 8.3 mV
     - 3.5 mV
     - 8.2 mV
     - 3.5 mV
     - 8.3 mV
     - 3.5 mV
   * - flash
     - PD current
     - 0.806 uA
     - 0.104 uA
     - 0.0531 uA
     - 0.92 uA
     - 0.041 uA
     - 0.115 uA
     - 0.0499 uA
   * - flash
     - CPU time (s)
     - 221
     - 243
     - 258
     - 247
     - 269
     - 276
     - 232
   * - ota
     - ota_gain (at least 46 dB)
     - 47.3 dB, met
     - 50.0 dB, met
     - 58.5 dB, met
     - 53.4 dB, met
     - 57.3 dB, met
     - 54.3 dB, met
     - 57.2 dB, met
   * - ota
     - ota_phase_margin (at least 60 deg)
     - 69.9, 83.2 deg, met
     - 69.6, 84.3 deg, met
     - 68.3, 82.2 deg, met
     - 70.1, 83.7 deg, met
     - 67.8, 81.3 deg, met
     - 68.9, 83.7 deg, met
     - 68.5, 82.6 deg, met
   * - ota
     - ota_cm_phase_margin (at least 60 deg)
     - 93.1, 94.9 deg, met
     - 90.2, 92.0 deg, met
     - 88.7, 91.1 deg, met
     - 89.5, 90.6 deg, met
     - 77.1, 88.5 deg, met
     - 89.8, 90.3 deg, met
     - 88.1, 90.7 deg, met
   * - ota
     - phi2 time constant
     - 3.56 ns
     - 4.05 ns
     - 2.00 ns
     - 4.51 ns
     - 1.98 ns
     - 3.76 ns
     - 2.15 ns
   * - ota
     - CPU time (s)
     - 19
     - 19
     - 33
     - 29
     - 27
     - 18
     - 20
   * - ota_offset
     - offset without mismatch
     - 0.000 mV
     - 0.000 mV
     - 0.000 mV
     - 0.000 mV
     - 0.000 mV
     - 0.000 mV
     - 0.000 mV
   * - ota_offset
     - CPU time (s)
     - 10
     - 9
     - 13
     - 10
     - 14
     - 8
     - 12
   * - integrator_wake
     - output common mode one cycle after CIRST falls
     - -39.6 mV
     - -2.1 mV
     - -3.6 mV
     - -38.5 mV
     - 80.0 mV
     - -30.1 mV
     - 2.7 mV
   * - integrator_wake
     - CPU time (s)
     - 15
     - 15
     - 14
     - 14
     - 14
     - 11
     - 10
   * - vco
     - vco_linearity (at most 1 %)
     - stop at 83 ns
     - 1.95 %, missed
     - 0.95 %, met
     - 2.62 %, missed
     - stop at 228 ns
     - 1.49 %, missed
     - 1.10 %, missed
   * - vco
     - f0
     - stop at 83 ns
     - 4.63 MHz
     - 5.30 MHz
     - 5.85 MHz
     - stop at 228 ns
     - 5.09 MHz
     - 4.86 MHz
   * - vco
     - loop gain a g (0.8 to 1.25 in the architecture, section 2)
     - stop at 83 ns
     - 0.44
     - 1.03
     - 0.97
     - stop at 228 ns
     - 0.88
     - 0.97
   * - vco
     - CPU time (s)
     - 35
     - 557
     - 664
     - 630
     - 49
     - 519
     - 525
   * - power_ctl
     - PD current from VDD, CLK running
     - 0.436 uA
     - 0.0357 uA
     - 0.0065 uA
     - 0.491 uA
     - 0.000844 uA
     - 0.041 uA
     - 0.0035 uA
   * - power_ctl
     - release after PD falls, PD 5 ns before a CLK rise
     - 55.1 ns
     - 55.4 ns
     - 54.9 ns
     - 54.9 ns
     - 55.4 ns
     - 55.1 ns
     - 55.1 ns
   * - power_ctl
     - CPU time (s)
     - 86
     - 78
     - 116
     - 116
     - 86
     - 74
     - 113
   * - wake
     - wake (at most 1 us)
     - 0.943 us, met
     - 1.093 us, missed
     - stop at 977 ns
     - 1.160 us, missed
     - stop at 543 ns
     - 1.119 us, missed
     - stop at 688 ns
   * - wake
     - CPU time (s)
     - 457
     - 412
     - 209
     - 465
     - 86
     - 445
     - 136
   * - idle
     - pd_current (at most 2 uA)
     - 2.17 uA, missed (1.49 uA, met, after the flash and front-end power-down changes)
     - 0.158 uA, met
     - 0.0261 uA, met
     - 2.42 uA, missed (1.62 uA, met, after the same changes)
     - 0.00211 uA, met
     - 0.185 uA, met
     - 0.0119 uA, met
   * - idle
     - CPU time (s)
     - 100
     - 98
     - 152
     - 112
     - 94
     - 93
     - 81


The start-up run at ss_1v08_m40c_rc_bcs, the frontend runs at ss_1v32_125c and ff_1v08_m40c and the power_ctl
runs at ff_1v32_m40c, ff_1v32_125c_rc_wcs and ff_1v08_m40c stopped in ``make crossings``. They were run again, one
at a time, with breakpoint combs in their benches (design notes 6.5 to 6.7), with ``signoff sim
crossings/crossings.toml BENCH --corner C --samples 0`` (schematic, 2026-12-21), and their figures and CPU times
replace the stops in the table. The other crossings of these three benches were not run again with the combs.

Every row is met at every crossing where its bench ran, except vco_linearity, wake and pd_current. The idle bench
was run again at ff_1v08_125c and ff_1v32_125c_rc_wcs after the power-down changes of the flash and the front
end (design notes 1.16 and 1.17), with ``signoff sim crossings/crossings.toml idle --corner C --samples 0``
(schematic, 2026-12-21), and then met pd_current at both. The other figures of the table predate those changes. Of the
figures that no row reads, the loop gain at ss_1v08_125c (0.44) is far outside its window. No block was changed
after the run. Each miss and each stop is listed in signoff/pending under a key that starts with
``crossing_``, and the design notes (section 6) give what the runs show of each.

4 Second attempts of the stopped DC runs
========================================

Five DC runs of the CI run with the drawn VCO core stopped with 'timestep too small' (design notes 5.20). Each
was simulated again by hand from a copy of its run folder, with the deck that scripts/dc_bench.py writes for its
second attempt (a comb every 0.25 ns after each CLK rise), on the same netlist, header and seed (extracted VCO
core, 2026-12-21, on a machine that ran CI and these runs together). The table below gives what each reached.

.. list-table::
   :header-rows: 1
   :widths: 26 22 52

   * - Run
     - First attempt (CI)
     - Second attempt
   * - dc_neg, ff_1v32_125c
     - stopped after 28 cycles
     - finished all 121 cycles: error_pct 0.000 %, 341 points and 1,524 Newton iterations a cycle, 64.6 CPU-min
       (ngspice's analysis time)
   * - dc_neg, tt_1v20_27c, sample 1
     - stopped after 46 cycles
     - past its first stop (29 CPU-min, no stop), not finished when these records were written
   * - dc_pos, ff_1v32_125c
     - stopped after 68 cycles
     - 29 CPU-min without a stop, short of the first stop's point; not finished when these records were written
   * - dc_neg, tt_1v20_27c, sample 2
     - stopped after 116 cycles
     - 20 CPU-min without a stop; not finished when these records were written
   * - dc_pos, ss_1v08_m40c
     - stopped after 110 cycles
     - 20 CPU-min without a stop; not finished when these records were written

The four second attempts that had not finished were ended with the session that ran them, before they reached
the end of their runs; what they would have read is not known. Section 5 gives the ten runs with the comb that
replaced both attempts' combs.

5 DC runs with the denser comb after the rise
=============================================

``signoff sim signoff/meadow_tally.toml dc_pos dc_neg -j 10`` with the comb every 0.25 ns after each CLK rise,
CA and CB of 16.5 um and the extracted VCO core (schematic elsewhere), the ten runs at once on eight cores,
2026-12-21 (README run R16). Every run finished its 121 cycles at the first attempt.

.. list-table::
   :header-rows: 1
   :widths: 34 16 16 34

   * - Run
     - error_pct
     - power
     - cost
   * - dc_pos, tt_1v20_27c
     - 0.000 %
     - 0.593 mW
     - 352 points, 1,542 iterations a cycle, 51.9 CPU-min
   * - dc_pos, ss_1v08_m40c
     - -0.125 %
     - 0.499 mW
     - 335 points, 1,516 iterations a cycle, 50.8 CPU-min
   * - dc_pos, ff_1v32_125c
     - +0.125 %
     - 0.704 mW
     - 342 points, 1,531 iterations a cycle, 51.5 CPU-min
   * - dc_pos, tt_1v20_27c, sample 1
     - 0.000 %
     - 0.607 mW
     - 352 points, 1,558 iterations a cycle, 52.1 CPU-min
   * - dc_pos, tt_1v20_27c, sample 2
     - -0.625 %
     - 0.586 mW
     - 348 points, 1,520 iterations a cycle, 51.2 CPU-min
   * - dc_neg, tt_1v20_27c
     - -0.250 %
     - 0.593 mW
     - 352 points, 1,528 iterations a cycle, 51.4 CPU-min
   * - dc_neg, ss_1v08_m40c
     - +0.250 %
     - 0.489 mW
     - 336 points, 1,515 iterations a cycle, 50.8 CPU-min
   * - dc_neg, ff_1v32_125c
     - -0.250 %
     - 0.704 mW
     - 341 points, 1,523 iterations a cycle, 51.4 CPU-min
   * - dc_neg, tt_1v20_27c, sample 1
     - -0.375 %
     - 0.601 mW
     - 350 points, 1,532 iterations a cycle, 51.7 CPU-min
   * - dc_neg, tt_1v20_27c, sample 2
     - -1.000 %
     - 0.576 mW
     - 348 points, 1,511 iterations a cycle, 50.7 CPU-min
