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
     - Not run yet. A whole-modulator run stops with 'timestep too small' at node vdd after about 0.5 us (design
       notes, section 3.4), and costs about 56 CPU-s a cycle, so 240 cycles would take about 4 CPU-hours.
   * - ``make pd-exit``
     - The integrator outputs preset to +0.3 V differential while PD is high, then +half scale for 120 cycles
       after PD falls; error_pct over cycles 21 to 120.
     - Not run yet, for the same reason.
