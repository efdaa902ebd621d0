#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# flash_thresholds.py   flash thresholds from the flash bench sweep
# ------------------------------------------------------------------------------

import glob
import os
import sys

import numpy as np

PERIOD = 50e-9
DECISION = 23.5e-9
SETTLED = 33e-9
# thresholds in steps of span / 32 (12.5 mV), dither for DITH = 0..3
DITHER_STEPS = (-3, 1, -1, 3)
STEPS = 32
SWEPT = (0, 6)
WINDOW = 24e-3
OVERLAP = 5.1e-3
COLUMNS = ("vin", "span", "dith0", "dith1") + tuple(f"therm{i}" for i in range(7))


class SweepError(Exception):
    pass


def load(path):
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise SweepError(f"cannot read {path}: {error}")
    if data.shape[1] != 2 * len(COLUMNS) or data.shape[0] < 10:
        raise SweepError(f"{path}: expected {2 * len(COLUMNS)} columns, got {data.shape}")
    time = data[:, 0]
    if np.any(np.diff(time) < 0) or not np.all(np.isfinite(data)):
        raise SweepError(f"{path}: time not monotonic or values not finite")
    return time, {name: data[:, 2 * k + 1] for k, name in enumerate(COLUMNS)}


def sample(time, traces):
    """Per decision: input, span and DITH just before CLKC rises, THERM after it."""
    cycles = int((time[-1] - SETTLED) // PERIOD) + 1
    if cycles < 2:
        raise SweepError("sweep too short")
    before = np.arange(cycles) * PERIOD + DECISION - 0.5e-9
    after = np.arange(cycles) * PERIOD + SETTLED
    logic = 0.5 * max(traces["dith0"].max(), traces["dith1"].max(),
                      max(traces[f"therm{i}"].max() for i in range(7)))
    vin = np.interp(before, time, traces["vin"])
    span = np.interp(before, time, traces["span"])
    code = ((np.interp(before, time, traces["dith0"]) > logic).astype(int)
            + 2 * (np.interp(before, time, traces["dith1"]) > logic).astype(int))
    therm = np.array([np.interp(after, time, traces[f"therm{i}"]) > logic for i in range(7)])
    return vin, span, code, therm


def thresholds(vin, span, code, therm):
    """Yields (comparator, code, measured, ideal) for every threshold swept."""
    for c in range(4):
        mask = code == c
        if not mask.any():
            continue
        reference = span[mask].mean()
        for i in SWEPT:
            ideal = (8 * (i - 3) + DITHER_STEPS[c]) * reference / STEPS
            near = mask & (np.abs(vin - ideal) <= WINDOW)
            if near.sum() < 3:
                continue
            low = vin[near & ~therm[i]]
            high = vin[near & therm[i]]
            if low.size == 0 or high.size == 0:
                raise SweepError(f"comparator {i}, DITH {c}: threshold outside the swept window")
            if low.max() - high.min() > OVERLAP:
                raise SweepError(f"comparator {i}, DITH {c}: decisions not monotonic in the input")
            yield i, c, 0.5 * (low.max() + high.min()), ideal


def measure(path):
    """Thresholds of one sweep, checked for every DITH code and swept comparator."""
    time, traces = load(path)
    found = list(thresholds(*sample(time, traces)))
    for i in SWEPT:
        codes = {c for k, c, _, _ in found if k == i}
        if len(codes) < 4:
            raise SweepError(f"{path}: comparator {i} has thresholds at DITH codes {sorted(codes)} only")
    return found


def offsets(found):
    """Mean threshold error of each swept comparator over the DITH codes."""
    return {i: float(np.mean([m - d for k, _, m, d in found if k == i])) for i in SWEPT}


def summary(folder):
    """Offsets of every sample run under a signoff output folder, and their sigma.

    The sigma is pooled about each comparator's own mean, because the outer
    thresholds carry systematic errors of opposite sign.
    """
    paths = sorted(glob.glob(os.path.join(folder, "**", "flash_sweep.txt"), recursive=True))
    if len(paths) < 2:
        raise SweepError(f"{folder}: {len(paths)} sweeps found, at least 2 needed")
    values = {i: [] for i in SWEPT}
    for path in paths:
        found = measure(path)
        worst = max((m - d for _, _, m, d in found), key=abs)
        shift = offsets(found)
        for i, value in shift.items():
            values[i].append(value)
        run = os.path.basename(os.path.dirname(path))
        text = "  ".join(f"comparator {i} {v * 1e3:7.2f} mV" for i, v in shift.items())
        print(f"{run}: {text}  worst threshold error {worst * 1e3:7.2f} mV")
    squares = sum(float(np.sum((np.array(v) - np.mean(v)) ** 2)) for v in values.values())
    count = sum(len(v) for v in values.values())
    for i, v in values.items():
        print(f"offset{i}_mean_mv = {np.mean(v) * 1e3:.3f}")
    print(f"offset_sigma_mv = {np.sqrt(squares / (count - len(values))) * 1e3:.3f}")
    print(f"offset_count = {count}")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        if argv[:1] == ["--summary"]:
            if len(argv) != 2:
                raise SweepError("usage: flash_thresholds.py --summary FOLDER")
            summary(argv[1])
            return 0
        found = measure(os.path.join(os.environ.get("SIGNOFF_DIR", "."), "flash_sweep.txt"))
    except SweepError as error:
        print(f"flash_thresholds: {error}", file=sys.stderr)
        return 1

    errors = [measured - ideal for _, _, measured, ideal in found]
    worst = max(errors, key=abs)
    for i, c, measured, ideal in found:
        print(f"threshold comparator {i} DITH {c}: {measured * 1e3:8.2f} mV, ideal {ideal * 1e3:8.2f} mV")
    print(f"thr_error_mv = {abs(worst) * 1e3:.3f}")
    print(f"thr_shift_mv = {worst * 1e3:.3f}")
    print(f"thr_count = {len(found)}")
    for i, value in offsets(found).items():
        print(f"offset{i}_mv = {value * 1e3:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
