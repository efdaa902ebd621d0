#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# wake_time.py   wake-up time of bias current and VCO frequency
# ------------------------------------------------------------------------------
"""Reads wake_trace.txt (wrdata: time, PD, probe current, PH0..PH7) from $SIGNOFF_DIR or argv[1]."""

import os
import sys

import numpy as np

from vco_curve import edges

PERIOD_S = 50e-9
PHASES = 8
TOLERANCE = 0.01
FINAL_WINDOW_S = 500e-9
MIN_CURRENT_A = 1e-6
COUNT_RANGE = (2.0, 6.0)


class WakeError(Exception):
    pass


def load(path):
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise WakeError(f"cannot read {path}: {error}") from error
    if data.shape[1] != PHASES + 3 or data.shape[0] < 10:
        raise WakeError(f"{path}: expected time, PD, current and {PHASES} phases")
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) < 0):
        raise WakeError(f"{path}: garbled samples")
    return data


def release_time(time, pd):
    """First falling crossing of PD through half its high level."""
    threshold = 0.5 * np.max(pd)
    crossing, kind = edges(time, pd, threshold)
    falling = crossing[kind < 0]
    if threshold <= 0 or len(falling) == 0:
        raise WakeError("PD never falls")
    return falling[0]


def settled_after(time, value, final, start):
    """Time after which value stays within the tolerance band about final."""
    outside = np.flatnonzero((time >= start) & (np.abs(value - final) > TOLERANCE * abs(final)))
    if len(outside) == 0:
        return start
    last = outside[-1]
    return time[min(last + 1, len(time) - 1)]


def ring_frequency(time, phases, start):
    """Frequency over each run of 16 consecutive phase edges, stamped at its last edge."""
    threshold = 0.5 * (np.max(phases) + np.min(phases))
    stamps = np.sort(np.concatenate([edges(time, wave, threshold)[0] for wave in phases.T]))
    stamps = stamps[stamps >= start]
    per_period = 2 * PHASES
    if len(stamps) <= per_period:
        raise WakeError("the VCO does not run after PD falls")
    return stamps[per_period:], 1.0 / (stamps[per_period:] - stamps[:-per_period])


def dead(reason, length_s, final_current):
    print(f"wake_time: {reason}; wake_us is the run's length after release, a lower bound", file=sys.stderr)
    return {"wake_us": 1e6 * length_s, "iref_final_ua": 1e6 * final_current}


def wake(data):
    time, pd, current, phases = data[:, 0], data[:, 1], np.abs(data[:, 2]), data[:, 3:]
    release = release_time(time, pd)
    end = time[-1]
    final_start = end - FINAL_WINDOW_S
    if final_start <= release:
        raise WakeError("the run ends too soon after PD falls")

    # A bias or ring that never starts has not woken within the run, so the run's length after release is printed
    # as a lower bound of the wake-up time.
    final_current = np.mean(current[time >= final_start])
    if final_current < MIN_CURRENT_A:
        return dead(f"final reference current {final_current:.3g} A is under 1 uA", end - release, final_current)
    current_settled = settled_after(time, current, final_current, release)

    try:
        stamps, frequency = ring_frequency(time, phases, release)
    except WakeError as error:
        return dead(str(error), end - release, final_current)
    final_mask = stamps >= final_start
    if np.count_nonzero(final_mask) == 0:
        raise WakeError("no whole VCO period in the final window")
    final_frequency = np.mean(frequency[final_mask])
    count = 2 * PHASES * final_frequency * PERIOD_S
    if not COUNT_RANGE[0] <= count <= COUNT_RANGE[1]:
        raise WakeError(f"final VCO count {count:.3g} is outside 2..6")
    # no frequency exists before the first whole period, so that counts as unsettled
    frequency_settled = max(settled_after(stamps, frequency, final_frequency, release), stamps[0])

    settled = max(current_settled, frequency_settled)
    if settled >= final_start:
        raise WakeError("not settled before the final window")
    return {
        "wake_us": 1e6 * (settled - release),
        "iref_final_ua": 1e6 * final_current,
        "f_final_mhz": 1e-6 * final_frequency,
        "count_final": count,
    }


def main(argv):
    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = argv[1] if len(argv) > 1 else os.path.join(folder, "wake_trace.txt")
    try:
        result = wake(load(path))
    except WakeError as error:
        print(f"wake_time: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
