# ------------------------------------------------------------------------------
# test_netlist_to_spice.py   mapped Verilog to SPICE conversion
# ------------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "netlist_to_spice.py"
CASES = Path(__file__).resolve().parent / "cases"


def convert(netlist, cells, out):
    return subprocess.run([sys.executable, SCRIPT, netlist, cells, out], capture_output=True, text=True)


def test_pins_follow_the_kit_order(tmp_path):
    out = tmp_path / "small.spice"
    assert convert(CASES / "mapped_small.v", CASES / "kit_pins_small.spice", out).returncode == 0
    lines = [line for line in out.read_text().splitlines() if not line.startswith("*")]
    assert lines[0] == ".subckt small CLK D0 D1 Q VDD VSS"
    assert lines[1] == "x0 n0 D0 D1 VDD VSS sg13g2_nand2_1"
    assert lines[2] == "x1 u_core_state CLK n0 D1 VDD VSS sg13g2_dfrbpq_1"
    assert lines[3] == "x2 Q u_core_state VDD VSS sg13g2_inv_1"
    assert lines[-1] == ".ends small"


def test_unknown_cell_fails(tmp_path):
    text = (CASES / "mapped_small.v").read_text().replace("sg13g2_inv_1", "sg13g2_inv_9")
    (tmp_path / "bad.v").write_text(text)
    done = convert(tmp_path / "bad.v", CASES / "kit_pins_small.spice", tmp_path / "out.spice")
    assert done.returncode != 0 and "sg13g2_inv_9" in done.stderr


def test_unconnected_pin_fails(tmp_path):
    text = (CASES / "mapped_small.v").read_text().replace(".RESET_B(\\d[1] )", ".RESET_B()")
    (tmp_path / "open.v").write_text(text)
    done = convert(tmp_path / "open.v", CASES / "kit_pins_small.spice", tmp_path / "out.spice")
    assert done.returncode != 0


def test_unparsed_statement_fails(tmp_path):
    text = (CASES / "mapped_small.v").read_text().replace("endmodule", "assign q = clk;\nendmodule")
    (tmp_path / "assign.v").write_text(text)
    done = convert(tmp_path / "assign.v", CASES / "kit_pins_small.spice", tmp_path / "out.spice")
    assert done.returncode != 0 and "not understood" in done.stderr


def test_missing_input_fails(tmp_path):
    done = convert(tmp_path / "absent.v", CASES / "kit_pins_small.spice", tmp_path / "out.spice")
    assert done.returncode != 0
