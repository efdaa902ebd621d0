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
     - Not run yet. A whole-modulator run now costs about 24 CPU-s a cycle with the logic and sampler event
       driven, so 240 cycles take about 100 CPU-min, and Newton still stops some runs after 50 to 110 cycles
       (design notes 5.17).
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
       the release follows 55 ns later and the first PHI1 at 109 to 112 ns. The ss run stops with 'timestep too
       small' at 592 ns, after these figures; the tt figures come from an earlier version of the bench (VDD behind
       1 Ohm, 800 ns).
