# ------------------------------------------------------------------------------
# test_vco_curve.py   tests of the VCO tuning-curve script
# ------------------------------------------------------------------------------

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import vco_curve  # noqa: E402

STEP_S = 0.5e-9
VDD = 1.2
CASES = os.path.join(os.path.dirname(__file__), "cases")


def trace(schedule, curve):
    """Eight ring phases for (level in V, dwell in s) steps, frequency from curve(level)."""
    time, vin, phase = [], [], []
    start, accumulated = 0.0, 0.0
    for level, dwell in schedule:
        steps = np.arange(int(round(dwell / STEP_S)))
        local = start + steps * STEP_S
        edges = accumulated + 16 * curve(level) * steps * STEP_S
        time.append(local)
        vin.append(np.full(len(local), level))
        phase.append(edges)
        start = local[-1] + STEP_S
        accumulated = edges[-1] + 16 * curve(level) * STEP_S
    time, vin, phase = np.concatenate(time), np.concatenate(vin), np.concatenate(phase)
    waves = [VDD * (0.5 + 0.5 * np.clip(20 * np.sin(np.pi * (phase - j) / 8), -1, 1)) for j in range(8)]
    return np.column_stack([time, vin] + waves)


SCHEDULE = [(0.0, 300e-9), (0.025, 300e-9), (0.05, 250e-9), (0.075, 250e-9), (0.0, 350e-9),
            (-0.025, 450e-9), (-0.05, 950e-9), (-0.075, 300e-9)]


def line(level):
    return max(5e6 + 70e6 * level, 0.2e6)


def run(tmp_path, monkeypatch, capsys, data):
    path = tmp_path / "vco_phases.txt"
    np.savetxt(path, data)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    code = vco_curve.main(["vco_curve.py"])
    out = capsys.readouterr().out
    figures = dict(line.split(" = ") for line in out.splitlines())
    return code, {name: float(value) for name, value in figures.items()}


def test_straight_line(tmp_path, monkeypatch, capsys):
    code, figures = run(tmp_path, monkeypatch, capsys, trace(SCHEDULE, line))
    assert code == 0
    assert figures["kv_mhz_per_v"] == pytest.approx(70, rel=2e-3)
    assert figures["f0_mhz"] == pytest.approx(5, rel=1e-3)
    assert figures["kv_over_f0_per_v"] == pytest.approx(14, rel=2e-3)
    assert figures["loop_gain"] == pytest.approx(24 / 135 * 0.1 * 16 * 70e6 * 50e-9, rel=2e-3)
    assert figures["inl_pct"] < 0.05
    assert abs(figures["op_mv"]) < 0.1
    assert figures["fmax_mhz"] == pytest.approx(10.25, rel=1e-3)
    rows = np.loadtxt(tmp_path / "vco_curve.csv", delimiter=",", skiprows=1)
    assert len(rows) == 7
    assert rows[0, 0] == pytest.approx(-75)
    assert rows[0, 1] == 0


def test_operating_point_sign(tmp_path, monkeypatch, capsys):
    code, figures = run(tmp_path, monkeypatch, capsys, trace(SCHEDULE, lambda v: line(v) - 0.2e6))
    assert code == 0
    assert figures["f0_mhz"] == pytest.approx(4.8, rel=1e-3)
    assert figures["op_mv"] == pytest.approx(1e3 * 0.2 / 70, rel=1e-2)


def test_bow_gives_known_inl(tmp_path, monkeypatch, capsys):
    def bow(level):
        return max(line(level) - 400e6 * level ** 2, 0.2e6)
    levels = np.array([-0.05, -0.025, 0.0, 0.025, 0.05])
    freq = np.array([bow(v) for v in levels])
    slope, offset = np.polyfit(levels, freq, 1)
    expected = 100 * np.max(np.abs(freq - slope * levels - offset)) / (slope * 0.1)
    code, figures = run(tmp_path, monkeypatch, capsys, trace(SCHEDULE, bow))
    assert code == 0
    assert expected > 1
    assert figures["inl_pct"] == pytest.approx(expected, rel=0.02)


@pytest.mark.parametrize("sign", [1, -1])
def test_worst_deviation_either_sign(tmp_path, monkeypatch, capsys, sign):
    bumps = {-0.025: sign * 0.14e6, 0.025: -sign * 0.07e6}

    def bumped(level):
        return line(level) + bumps.get(round(level, 4), 0.0)
    levels = np.array([-0.05, -0.025, 0.0, 0.025, 0.05])
    freq = np.array([bumped(v) for v in levels])
    slope, offset = np.polyfit(levels, freq, 1)
    expected = 100 * np.max(np.abs(freq - slope * levels - offset)) / (slope * 0.1)
    code, figures = run(tmp_path, monkeypatch, capsys, trace(SCHEDULE, bumped))
    assert code == 0
    assert figures["inl_pct"] == pytest.approx(expected, rel=0.02)


def test_steeper_curve_raises_loop_gain(tmp_path, monkeypatch, capsys):
    code, figures = run(tmp_path, monkeypatch, capsys, trace(SCHEDULE, lambda v: max(5e6 + 90e6 * v, 0.2e6)))
    assert code == 0
    assert figures["kv_mhz_per_v"] == pytest.approx(90, rel=2e-3)
    assert figures["kv_over_f0_per_v"] == pytest.approx(18, rel=2e-3)
    assert figures["loop_gain"] == pytest.approx(24 / 135 * 0.1 * 16 * 90e6 * 50e-9, rel=2e-3)


def test_start_up_level_is_replaced(tmp_path, monkeypatch, capsys):
    data = trace(SCHEDULE, line)
    slow = trace([(0.0, 300e-9)], lambda v: 2e6)
    data[: len(slow), 2:] = slow[:, 2:]
    code, figures = run(tmp_path, monkeypatch, capsys, data)
    assert code == 0
    assert figures["f0_mhz"] == pytest.approx(5, rel=1e-3)


def test_missing_file_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert vco_curve.main(["vco_curve.py"]) == 1
    assert capsys.readouterr().out == ""


def test_garbled_file_fails(capsys):
    assert vco_curve.main(["vco_curve.py", os.path.join(CASES, "vco_garbled.txt")]) == 1
    assert capsys.readouterr().out == ""


def test_wrong_columns_fail(tmp_path, monkeypatch, capsys):
    data = trace(SCHEDULE, line)[:, :6]
    path = tmp_path / "vco_phases.txt"
    np.savetxt(path, data)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert vco_curve.main(["vco_curve.py"]) == 1
    assert capsys.readouterr().out == ""


def test_ring_moving_less_than_a_stage_reads_zero():
    time = np.arange(400) * STEP_S
    phases = np.zeros((len(time), 8))
    phases[100:200, 0] = VDD
    assert vco_curve.frequency(time, phases, 0.0, time[-1], VDD / 2) == 0.0
