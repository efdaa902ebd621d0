# ------------------------------------------------------------------------------
# test_mos_liberty.py   Liberty areas set to MOS counts
# ------------------------------------------------------------------------------

import re
import subprocess
import sys
from pathlib import Path

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "mos_liberty.py"
CASES = Path(__file__).resolve().parent / "cases"


def areas(text):
    return dict(re.findall(r'cell \("?(\w+)"?\) \{\s*area : ([\d.]+);', text))


def run(liberty, spice, out):
    return subprocess.run([sys.executable, SCRIPT, liberty, spice, out], capture_output=True, text=True)


def test_each_area_is_the_mos_count(tmp_path):
    out = tmp_path / "mos.lib"
    assert run(CASES / "liberty_small.lib", CASES / "mos_small.spice", out).returncode == 0
    assert areas(out.read_text()) == {"sg13g2_inv_1": "2", "sg13g2_nand2_1": "4", "sg13g2_fill_1": "1.8144"}


def test_the_rest_of_the_liberty_is_kept(tmp_path):
    out = tmp_path / "mos.lib"
    run(CASES / "liberty_small.lib", CASES / "mos_small.spice", out)
    before = re.sub(r"area : [\d.]+;", "", (CASES / "liberty_small.lib").read_text())
    after = re.sub(r"area : [\d.]+;", "", out.read_text())
    assert before == after


def test_no_matching_cell_fails(tmp_path):
    spice = tmp_path / "other.spice"
    spice.write_text(".subckt other_cell A\nXN0 A A 0 0 sg13_lv_nmos w=1u l=1u\n.ends\n")
    assert run(CASES / "liberty_small.lib", spice, tmp_path / "mos.lib").returncode == 1


def test_missing_input_fails(tmp_path):
    assert run(tmp_path / "none.lib", CASES / "mos_small.spice", tmp_path / "mos.lib").returncode == 1
