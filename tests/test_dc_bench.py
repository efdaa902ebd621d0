# ------------------------------------------------------------------------------
# test_dc_bench.py   clock source, stop time and cost figures of the DC runs
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import dc_bench  # noqa: E402
import recombine  # noqa: E402

LOG = """Total iterations = 3000
Transient iterations = 6000
Transient timepoints = 650
Accepted timepoints = 600
Rejected timepoints = 50
"""


def test_run_stops_after_its_last_sample():
    run = dc_bench.Run("pos")
    last = dc_bench.FIRST_EDGE + run.cycles * dc_bench.PERIOD + dc_bench.SAMPLE_AFTER
    assert last < run.stop() <= last + dc_bench.PERIOD


def test_clock_edges_levels_and_comb():
    comb = {"rise": (), "fall": ((1e-9, 2e-9, 0.5e-9),)}
    points = dc_bench.clock_points(60e-9, comb)
    times = np.array([time for time, _ in points])

    def level(instant):
        return [state for time, state in points if abs(time - instant) < 1e-13][0]

    assert np.all(np.diff(times) > 0)
    # rise at 10 ns, fall at 35 ns, both 200 ps long
    assert level(10e-9) is False and level(10.2e-9) is True
    assert level(35e-9) is True and level(35.2e-9) is False
    # comb after the fall only, on the low level
    after_fall = [t for t in times if 35.2e-9 < t < 60e-9]
    assert np.allclose(after_fall, [36.2e-9, 36.7e-9, 37.2e-9])
    assert not any(10.3e-9 < t < 34.9e-9 for t in times)
    assert all(level(t) is False for t in after_fall)


def test_comb_is_denser_after_the_rise_than_after_the_fall():
    points = dc_bench.clock_points(60e-9)

    def count(start, end):
        return sum(1 for time, _ in points if start < time < end)

    # 27 corners after the rise at 0.25 ns spacing (2.75 to 9.25 ns), 14 after the fall at 0.5 ns
    assert count(10.3e-9, 34.9e-9) == 27
    assert count(35.3e-9, 59.9e-9) == 14


def test_cost_per_cycle():
    stop = dc_bench.CLOCK_START + 10 * dc_bench.PERIOD
    figures = dc_bench.cost(LOG, np.array([0.0, stop]), 120.0, stop)
    assert figures["points_per_cycle"] == pytest.approx(60)
    assert figures["rejected_per_cycle"] == pytest.approx(5)
    assert figures["iterations_per_cycle"] == pytest.approx(300)
    assert figures["cpu_s_per_cycle"] == pytest.approx(12)
    assert figures["cpu_min"] == pytest.approx(2)
    assert figures["cycles_run"] == pytest.approx((stop - dc_bench.FIRST_EDGE) / dc_bench.PERIOD)


def test_cost_counts_only_the_cycles_reached():
    stop = dc_bench.CLOCK_START + 10 * dc_bench.PERIOD
    reached = dc_bench.CLOCK_START + 5 * dc_bench.PERIOD
    figures = dc_bench.cost(LOG, np.array([0.0, reached]), 120.0, stop)
    assert figures["points_per_cycle"] == pytest.approx(120)


def test_cost_without_statistics_fails():
    with pytest.raises(recombine.MeasureError):
        dc_bench.cost("Total iterations = 3000\n", np.array([0.0, 1e-6]), 1.0, 1e-6)
