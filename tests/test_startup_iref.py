# ------------------------------------------------------------------------------
# test_startup_iref.py   known answers for the start-up current script
# ------------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import numpy as np

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "startup_iref.py"


def trace(path, fast_final, slow_final):
    # Only the last 20 us count; the early part sits at other levels on purpose.
    time = np.linspace(0, 1.2e-3, 601)
    late = time >= time[-1] - 20e-6
    fast = np.where(late, fast_final, 3e-6)
    slow = np.where(late, slow_final, 0.0)
    supply = np.full_like(time, 1.2)
    np.savetxt(path, np.column_stack([time, supply, -fast, supply, -slow]))
    return path


def run(path):
    return subprocess.run([sys.executable, SCRIPT, str(path)], capture_output=True, text=True)


def test_prints_each_ramp_in_order(tmp_path):
    done = run(trace(tmp_path / "trace.txt", 12e-6, 5e-6))
    assert done.returncode == 0
    assert done.stdout.split() == ["iref_ua", "=", "12", "iref_ua", "=", "5"]


def test_dead_bias_after_either_ramp_fails(tmp_path):
    for fast, slow in ((10e-6, 0.5e-6), (0.5e-6, 10e-6)):
        done = run(trace(tmp_path / "trace.txt", fast, slow))
        assert done.returncode != 0 and "under 1 uA" in done.stderr
        assert "iref_ua" not in done.stdout


def test_garbled_or_missing_trace_fails(tmp_path):
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 1.2 1e-5\n1e-6 nan\n")
    assert run(garbled).returncode != 0
    assert run(tmp_path / "absent.txt").returncode != 0
