# ------------------------------------------------------------------------------
# test_flash_thresholds.py   checks of the flash threshold script
# ------------------------------------------------------------------------------

import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import flash_thresholds  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
VDD = 1.2
SPAN = 0.4
DITHER_MV = (-37.5, 12.5, -12.5, 37.5)


def ideal(comparator, code):
    return (comparator - 3) * 0.1 + DITHER_MV[code] * 1e-3


def write_sweep(folder, shifts, step=0.25e-3, inverted=False, codes=range(4), swept=(0, 6)):
    """Sweep thresholds 0 and 6 at each code; shifts maps (comparator, code) to volts."""
    folder.mkdir(parents=True, exist_ok=True)
    cycles = [(0.0, 0)]
    for code in codes:
        for comparator in swept:
            for k in range(-24, 25):
                cycles.append((ideal(comparator, code) + k * step, code))
    rows = []
    for n, (vin, code) in enumerate(cycles):
        levels = []
        for comparator in range(7):
            threshold = ideal(comparator, code) + shifts.get((comparator, code), 0.0)
            high = vin > threshold
            levels.append(VDD * (high != inverted))
        values = [vin, SPAN, VDD * (code & 1), VDD * (code >> 1)] + levels
        for offset in (0.1e-9, 20e-9, 30e-9, 40e-9, 49.9e-9):
            t = n * 50e-9 + offset
            rows.append([x for value in values for x in (t, value)])
    np.savetxt(folder / "flash_sweep.txt", np.array(rows))


def printed(capsys):
    figures = {}
    for line in capsys.readouterr().out.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures[name] = float(value)
    return figures


def run(folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    code = flash_thresholds.main([])
    return code, printed(capsys)


def test_known_shifts(tmp_path, monkeypatch, capsys):
    write_sweep(tmp_path, {(6, 1): 2.0e-3, (0, 2): -3.0e-3})
    code, figures = run(tmp_path, monkeypatch, capsys)
    assert code == 0
    assert figures["thr_error_mv"] == pytest.approx(3.0, abs=0.2)
    assert figures["thr_shift_mv"] == pytest.approx(-3.0, abs=0.2)
    assert figures["thr_count"] == 8


def test_worst_in_other_order(tmp_path, monkeypatch, capsys):
    write_sweep(tmp_path, {(6, 1): 3.0e-3, (0, 2): -2.0e-3})
    code, figures = run(tmp_path, monkeypatch, capsys)
    assert code == 0
    assert figures["thr_error_mv"] == pytest.approx(3.0, abs=0.2)
    assert figures["thr_shift_mv"] == pytest.approx(3.0, abs=0.2)


def test_exact_thresholds(tmp_path, monkeypatch, capsys):
    write_sweep(tmp_path, {})
    code, figures = run(tmp_path, monkeypatch, capsys)
    assert code == 0
    assert figures["thr_error_mv"] < 0.2


def test_inverted_decisions_fail(tmp_path, monkeypatch, capsys):
    write_sweep(tmp_path, {}, inverted=True)
    code, _ = run(tmp_path, monkeypatch, capsys)
    assert code == 1


def test_threshold_beyond_window_fails(tmp_path, monkeypatch, capsys):
    write_sweep(tmp_path, {(0, 3): 9e-3}, step=0.1e-3)
    code, _ = run(tmp_path, monkeypatch, capsys)
    assert code == 1


def test_missing_code_fails(tmp_path, monkeypatch, capsys):
    write_sweep(tmp_path, {}, codes=range(3))
    code, _ = run(tmp_path, monkeypatch, capsys)
    assert code == 1


def test_missing_file_fails(tmp_path, monkeypatch, capsys):
    code, _ = run(tmp_path, monkeypatch, capsys)
    assert code == 1


def test_garbled_file_fails(tmp_path, monkeypatch, capsys):
    shutil.copy(CASES / "flash_sweep_garbled.txt", tmp_path / "flash_sweep.txt")
    code, _ = run(tmp_path, monkeypatch, capsys)
    assert code == 1


def summarize(folder, capsys):
    code = flash_thresholds.main(["--summary", str(folder)])
    return code, printed(capsys)


def uniform(comparator, volts):
    return {(comparator, code): volts for code in range(4)}


def test_offsets_per_comparator(tmp_path, monkeypatch, capsys):
    write_sweep(tmp_path, {**uniform(0, 2.0e-3), **uniform(6, -1.0e-3)})
    code, figures = run(tmp_path, monkeypatch, capsys)
    assert code == 0
    assert figures["offset0_mv"] == pytest.approx(2.0, abs=0.2)
    assert figures["offset6_mv"] == pytest.approx(-1.0, abs=0.2)


def test_missing_comparator_fails(tmp_path, monkeypatch, capsys):
    write_sweep(tmp_path, {}, swept=(0,))
    code, _ = run(tmp_path, monkeypatch, capsys)
    assert code == 1


def test_summary_sigma(tmp_path, capsys):
    for n, (first, last) in enumerate([(1e-3, -2e-3), (3e-3, -4e-3), (2e-3, -3e-3)]):
        write_sweep(tmp_path / f"sample_{n}", {**uniform(0, first), **uniform(6, last)})
    code, figures = summarize(tmp_path, capsys)
    assert code == 0
    assert figures["offset_count"] == 6
    assert figures["offset0_mean_mv"] == pytest.approx(2.0, abs=0.2)
    assert figures["offset6_mean_mv"] == pytest.approx(-3.0, abs=0.2)
    assert figures["offset_sigma_mv"] == pytest.approx(1.0, abs=0.15)


def test_summary_single_sample_fails(tmp_path, capsys):
    write_sweep(tmp_path / "sample_1", {})
    code, _ = summarize(tmp_path, capsys)
    assert code == 1


def test_summary_garbled_sample_fails(tmp_path, capsys):
    write_sweep(tmp_path / "sample_1", {})
    (tmp_path / "sample_2").mkdir()
    shutil.copy(CASES / "flash_sweep_garbled.txt", tmp_path / "sample_2" / "flash_sweep.txt")
    code, _ = summarize(tmp_path, capsys)
    assert code == 1
