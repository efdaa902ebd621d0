#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# vco_curve.py   VCO tuning curve from the sampled phase waveforms
# ------------------------------------------------------------------------------
"""Reads vco_phases.txt (wrdata: time, VINP-VINN, PH0..PH7) from $SIGNOFF_DIR or argv[1]."""

import os
import sys

import numpy as np

FS_HZ = 20e6
PHASES = 8
SETTLE_S = 100e-9
LEVEL_TOLERANCE_V = 0.5e-3
FIT_LIMIT_V = 0.050
TOP_LEVEL_V = 0.075

# stage-2 loop: Cs/Ci, DAC2 step, sampling period
CAP_RATIO = 24 / 135
DAC_STEP_V = 0.1
PERIOD_S = 1 / FS_HZ


class CurveError(Exception):
    pass


def load(path):
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise CurveError(f"cannot read {path}: {error}") from error
    if data.shape[1] != PHASES + 2 or data.shape[0] < 10:
        raise CurveError(f"{path}: expected time, input and {PHASES} phases")
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) < 0):
        raise CurveError(f"{path}: garbled samples")
    return data


def levels(time, vin):
    """Split the run into intervals of constant input: (level, start, end)."""
    steps = np.flatnonzero(np.abs(np.diff(vin)) > LEVEL_TOLERANCE_V)
    bounds = []
    start = 0
    for index in steps:
        if index > start:
            bounds.append((start, index))
        start = index + 1
    bounds.append((start, len(time) - 1))
    found = []
    for first, last in bounds:
        if time[last] - time[first] < SETTLE_S:
            continue
        found.append((float(np.median(vin[first:last + 1])), time[first], time[last]))
    return found


def edges(time, wave, threshold):
    """Crossing times and directions (+1 rising, -1 falling), linearly interpolated."""
    above = wave > threshold
    index = np.flatnonzero(above[1:] != above[:-1])
    fraction = (threshold - wave[index]) / (wave[index + 1] - wave[index])
    crossing = time[index] + fraction * (time[index + 1] - time[index])
    return crossing, np.where(above[index + 1], 1, -1)


def frequency(time, phases, start, end, threshold):
    """Frequency over whole periods of the ring (16 edges a period) in [start, end]."""
    times, kinds = [], []
    for wave in phases.T:
        crossing, kind = edges(time, wave, threshold)
        keep = (crossing >= start) & (crossing <= end)
        times.append(crossing[keep])
        kinds.append(kind[keep])
    times = np.concatenate(times)
    kinds = np.concatenate(kinds)
    order = np.argsort(times)
    times, kinds = times[order], kinds[order]
    per_period = 2 * PHASES
    if len(times) <= 1:
        return 0.0
    if len(times) > per_period:
        # latest whole periods, so the settling edges drop out first
        periods = (len(times) - 1) // per_period
        return periods / (times[-1] - times[-1 - periods * per_period])
    # fewer than a period: the longest run of edges of one direction
    best = (0, 0)
    first = 0
    for index in range(1, len(times) + 1):
        if index == len(times) or kinds[index] != kinds[first]:
            if index - 1 - first > best[1] - best[0]:
                best = (first, index - 1)
            first = index
    if best[1] == best[0]:
        # no two edges in one direction: the ring moved by less than a stage, as it
        # does where the input nears the end of the tuning range
        return 0.0
    return (best[1] - best[0]) / (per_period * (times[best[1]] - times[best[0]]))


def curve(data):
    time, vin, phases = data[:, 0], data[:, 1], data[:, 2:]
    threshold = 0.5 * (np.max(phases) + np.min(phases))
    found = {}
    for level, start, end in levels(time, vin):
        # a level that comes back replaces its first visit (the start-up)
        found[round(level, 4)] = (level, frequency(time, phases, start + SETTLE_S, end, threshold))
    rows = list(found.values())
    if len(rows) < 5:
        raise CurveError(f"only {len(rows)} input levels found")
    return np.array(sorted(rows))


def figures(rows):
    vin, freq = rows[:, 0], rows[:, 1]
    inside = np.abs(vin) <= FIT_LIMIT_V + LEVEL_TOLERANCE_V
    if np.count_nonzero(inside) < 3:
        raise CurveError("fewer than 3 levels within the fit range")
    slope, offset = np.polyfit(vin[inside], freq[inside], 1)
    span = slope * 2 * FIT_LIMIT_V
    if span <= 0:
        raise CurveError("the tuning curve does not rise")
    inl = np.max(np.abs(freq[inside] - (slope * vin[inside] + offset))) / span
    zero = np.argmin(np.abs(vin))
    top = np.argmin(np.abs(vin - TOP_LEVEL_V))
    if abs(vin[zero]) > LEVEL_TOLERANCE_V or abs(vin[top] - TOP_LEVEL_V) > LEVEL_TOLERANCE_V:
        raise CurveError("levels at 0 and +75 mV are required")
    f0 = freq[zero]
    if f0 <= 0:
        raise CurveError("the ring does not run at 0 mV")
    return {
        "inl_pct": 100 * inl,
        "f0_mhz": f0 / 1e6,
        "kv_mhz_per_v": slope / 1e6,
        "kv_over_f0_per_v": slope / f0,
        "loop_gain": CAP_RATIO * DAC_STEP_V * 2 * PHASES * slope * PERIOD_S,
        "op_mv": 1e3 * (FS_HZ / 4 - f0) / slope,
        "fmax_mhz": freq[top] / 1e6,
    }


def main(argv):
    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = argv[1] if len(argv) > 1 else os.path.join(folder, "vco_phases.txt")
    try:
        rows = curve(load(path))
        result = figures(rows)
    except CurveError as error:
        print(f"vco_curve: {error}", file=sys.stderr)
        return 1
    with open(os.path.join(folder, "vco_curve.csv"), "w") as handle:
        handle.write("vin_mv,freq_mhz\n")
        for level, freq in rows:
            handle.write(f"{1e3 * level:.3f},{freq / 1e6:.6f}\n")
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
