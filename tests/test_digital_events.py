# ------------------------------------------------------------------------------
# test_digital_events.py   the d_cosim block of the whole-modulator runs in Icarus
# ------------------------------------------------------------------------------

import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ["rtl/dither.sv", "rtl/dwa.sv", "rtl/mod_logic.sv", "rtl/sampler.sv", "spice/digital_events.sv",
           "tests/cases/digital_events_tb.sv"]


def test_reset_dwa_dither_and_sampler(tmp_path):
    image = tmp_path / "bench.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), *SOURCES], cwd=ROOT, check=True)
    done = subprocess.run(["vvp", "-n", str(image)], cwd=ROOT, capture_output=True, text=True, check=True)
    assert "ERROR" not in done.stdout, done.stdout
    assert "PASS" in done.stdout
