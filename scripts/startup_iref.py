#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# startup_iref.py   reference current after the supply ramps
# ------------------------------------------------------------------------------
"""Reads startup_trace.txt (wrdata: time, VDD and probe current of each ramp) from $SIGNOFF_DIR or argv[1]."""

import os
import sys

import numpy as np

FINAL_WINDOW_S = 20e-6
MIN_CURRENT_A = 1e-6
RAMPS = ("10us", "1ms")


def final_currents(path):
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 1 + 2 * len(RAMPS) or data.shape[0] < 10:
        raise ValueError(f"{path}: expected time and a supply and current per ramp")
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) < 0):
        raise ValueError(f"{path}: garbled samples")
    time = data[:, 0]
    window = time >= time[-1] - FINAL_WINDOW_S
    return [float(np.mean(np.abs(data[window, 2 + 2 * index]))) for index in range(len(RAMPS))]


def main(argv):
    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = argv[1] if len(argv) > 1 else os.path.join(folder, "startup_trace.txt")
    try:
        currents = final_currents(path)
    except (OSError, ValueError) as error:
        print(f"startup_iref: {error}", file=sys.stderr)
        return 1
    failed = [ramp for ramp, current in zip(RAMPS, currents) if current < MIN_CURRENT_A]
    if failed:
        print(f"startup_iref: reference current under 1 uA after the {', '.join(failed)} ramp",
              file=sys.stderr)
        return 1
    for current in currents:
        print(f"iref_ua = {1e6 * current:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
