# ------------------------------------------------------------------------------
# test_recombine.py   known answers for the DC recombination
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import recombine  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def test_uses_the_previous_flash_code():
    # (2*3 - 7) + 2*(5 - 4) = 1; taking k[n] instead of k[n-1] would give 3
    assert list(recombine.recombine([3, 4], [0, 5])) == [1]


def test_recombination_of_known_sequence():
    level = np.array([0, 7, 2, 5])
    count = np.array([8, 0, 4, 6])
    assert list(recombine.recombine(level, count)) == [-7 - 8, 7 + 0, -3 + 4]


def test_codes_out_of_range_fail():
    with pytest.raises(recombine.MeasureError):
        recombine.recombine([3, 8], [4, 4])
    with pytest.raises(recombine.MeasureError):
        recombine.recombine([3, 4], [4, 9])
    with pytest.raises(recombine.MeasureError):
        recombine.recombine([3, 4, 5], [4, 4])


def test_dc_error_in_percent_of_span():
    output = np.full(120, 5.0)  # 0.25 V against 0.2 V
    assert recombine.dc_error_pct(output, 0.2) == pytest.approx(6.25)
    assert recombine.dc_error_pct(-output, -0.2) == pytest.approx(-6.25)
    assert recombine.dc_error_pct(np.full(120, 4.0), 0.2) == pytest.approx(0.0)


def test_dc_average_skips_settling_cycles():
    output = np.full(120, 4.0)
    output[:20] = 15
    assert recombine.dc_error_pct(output, 0.2) == pytest.approx(0.0)
    output[20] = 14  # cycle 21 counts
    assert recombine.dc_error_pct(output, 0.2) == pytest.approx(100 * 0.5 / 100 / 0.8)


def test_dc_average_needs_every_cycle():
    with pytest.raises(recombine.MeasureError):
        recombine.dc_error_pct(np.zeros(119), 0.0)


def test_bit_sampling_at_both_edges():
    time = np.array([0, 10e-9, 10.1e-9, 20e-9, 20.1e-9, 30e-9])
    volts = np.array([0, 0, 1.2, 1.2, 0, 0])
    assert list(recombine.sample_bits(time, volts, 1.2, [5e-9, 15e-9, 25e-9])) == [0, 1, 0]


def test_undecided_or_outside_bit_fails():
    time = np.array([0, 10e-9, 20e-9])
    volts = np.array([0, 0.6, 1.2])
    with pytest.raises(recombine.MeasureError, match="undecided"):
        recombine.sample_bits(time, volts, 1.2, [10e-9])
    with pytest.raises(recombine.MeasureError, match="outside"):
        recombine.sample_bits(time, volts, 1.2, [25e-9])


def test_table_of_the_simulator(tmp_path):
    table = recombine.read_table(CASES / "wrdata_two_bits.txt", ["therm0", "code0"])
    time, volts = table["code0"]
    assert volts[-1] == pytest.approx(1.2)
    assert time[1] == pytest.approx(1e-9)


def test_garbled_or_missing_table_fails(tmp_path):
    garbled = tmp_path / "bits.txt"
    garbled.write_text("0 0 0\n1e-9 x 1\n")
    with pytest.raises(recombine.MeasureError):
        recombine.read_table(garbled, ["therm0", "code0"])
    with pytest.raises(recombine.MeasureError):
        recombine.read_table(CASES / "wrdata_two_bits.txt", ["therm0"])
    with pytest.raises(recombine.MeasureError):
        recombine.read_table(tmp_path / "absent.txt", ["therm0"])
