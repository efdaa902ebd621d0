# ------------------------------------------------------------------------------
# test_wake_time.py   tests of the wake-up time script
# ------------------------------------------------------------------------------

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import wake_time  # noqa: E402

STEP_S = 0.5e-9
STOP_S = 2.3e-6
RELEASE_S = 300e-9
VDD = 1.2
CASES = os.path.join(os.path.dirname(__file__), "cases")


def trace(current_a=10e-6, tau_s=100e-9, start_s=200e-9, freq_hz=5e6, release=True):
    """PD released at 300 ns, current rising with tau, ring running at freq from start after release."""
    time = np.arange(int(round(STOP_S / STEP_S)) + 1) * STEP_S
    after = np.clip(time - RELEASE_S, 0, None)
    pd = np.where(time < RELEASE_S, VDD, 0.0) if release else np.full(len(time), VDD)
    current = -current_a * (1 - np.exp(-after / tau_s)) if release else np.zeros(len(time))
    running = np.clip(time - RELEASE_S - start_s, 0, None) if release else np.zeros(len(time))
    phase = 16 * freq_hz * running
    waves = [VDD * (0.5 + 0.5 * np.clip(20 * np.sin(np.pi * (phase - j - 0.5) / 8), -1, 1)) for j in range(8)]
    return np.column_stack([time, pd, current] + waves)


def run(tmp_path, monkeypatch, capsys, data):
    np.savetxt(tmp_path / "wake_trace.txt", data)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    code = wake_time.main(["wake_time.py"])
    out = capsys.readouterr().out
    return code, {name: float(value) for name, value in (line.split(" = ") for line in out.splitlines())}


def test_current_sets_wake(tmp_path, monkeypatch, capsys):
    code, figures = run(tmp_path, monkeypatch, capsys, trace(tau_s=100e-9, start_s=50e-9))
    assert code == 0
    assert figures["wake_us"] == pytest.approx(0.1 * np.log(100), abs=0.005)
    assert figures["iref_final_ua"] == pytest.approx(10, rel=1e-3)
    assert figures["count_final"] == pytest.approx(4, rel=1e-3)


def test_frequency_sets_wake(tmp_path, monkeypatch, capsys):
    code, figures = run(tmp_path, monkeypatch, capsys, trace(tau_s=20e-9, start_s=700e-9))
    assert code == 0
    # first whole period ends one period after the ring starts
    assert figures["wake_us"] == pytest.approx(0.7 + 0.2, abs=0.01)


def test_dead_bias_reads_run_length(tmp_path, monkeypatch, capsys):
    code, figures = run(tmp_path, monkeypatch, capsys, trace(current_a=0.5e-6))
    assert code == 0
    assert figures["wake_us"] == pytest.approx((STOP_S - RELEASE_S) * 1e6, abs=0.001)
    assert figures["iref_final_ua"] == pytest.approx(0.5, rel=1e-2)


@pytest.mark.parametrize("freq_hz", [1.8e6, 8.2e6])
def test_count_out_of_range_fails(tmp_path, monkeypatch, capsys, freq_hz):
    code, figures = run(tmp_path, monkeypatch, capsys, trace(freq_hz=freq_hz))
    assert code == 1
    assert figures == {}


@pytest.mark.parametrize("freq_hz", [2.6e6, 7.4e6])
def test_count_in_range_passes(tmp_path, monkeypatch, capsys, freq_hz):
    code, figures = run(tmp_path, monkeypatch, capsys, trace(freq_hz=freq_hz))
    assert code == 0
    assert figures["count_final"] == pytest.approx(16 * freq_hz * 50e-9, rel=1e-3)


def test_stopped_ring_reads_run_length(tmp_path, monkeypatch, capsys):
    code, figures = run(tmp_path, monkeypatch, capsys, trace(start_s=5e-6))
    assert code == 0
    assert figures["wake_us"] == pytest.approx((STOP_S - RELEASE_S) * 1e6, abs=0.001)


def test_pd_never_released_fails(tmp_path, monkeypatch, capsys):
    code, figures = run(tmp_path, monkeypatch, capsys, trace(release=False))
    assert code == 1
    assert figures == {}


def test_missing_file_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert wake_time.main(["wake_time.py"]) == 1
    assert capsys.readouterr().out == ""


def test_garbled_file_fails(capsys):
    assert wake_time.main(["wake_time.py", os.path.join(CASES, "wake_garbled.txt")]) == 1
    assert capsys.readouterr().out == ""
