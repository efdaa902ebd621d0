#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# recombine.py   MASH recombination and DC average of the modulator bits
# ------------------------------------------------------------------------------
"""Reads the bit waveforms that a whole-modulator run wrote, samples them once a cycle, recombines the two stages
and returns the DC average."""

import numpy as np

LSB_V = 0.05
SPAN_V = 0.8
THERM_BITS = 7
CODE_BITS = 8


class MeasureError(Exception):
    pass


def read_table(path, names):
    """Columns of an ngspice wrdata file (time, value pairs) as {name: (time, value)}."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: {error}") from None
    if data.shape[1] != 2 * len(names):
        raise MeasureError(f"{path}: {data.shape[1]} columns, expected {2 * len(names)} for {len(names)} signals")
    if len(data) < 2 or not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: too short or not finite")
    return {name: (data[:, 2 * i], data[:, 2 * i + 1]) for i, name in enumerate(names)}


def sample_bits(time, volts, vdd, instants):
    """Logic level at each instant. A level between 30 % and 70 % of VDD, or an instant outside the run, is no bit."""
    instants = np.asarray(instants, dtype=float)
    if instants.min() < time[0] or instants.max() > time[-1]:
        raise MeasureError("a sampling instant lies outside the run")
    levels = np.interp(instants, time, volts)
    undecided = (levels > 0.3 * vdd) & (levels < 0.7 * vdd)
    if undecided.any():
        where = instants[np.argmax(undecided)]
        raise MeasureError(f"a bit is undecided ({levels[np.argmax(undecided)]:.3f} V at {where * 1e9:.1f} ns)")
    return (levels >= 0.5 * vdd).astype(int)


def recombine(level, count):
    """y[n] = (2 k[n-1] - 7) + 2 (count[n] - 4), in 50 mV units, for n = 1 .. N-1."""
    level, count = np.asarray(level), np.asarray(count)
    if level.shape != count.shape or level.ndim != 1:
        raise MeasureError("the flash and VCO codes differ in length")
    if (level < 0).any() or (level > THERM_BITS).any() or (count < 0).any() or (count > CODE_BITS).any():
        raise MeasureError("a code lies outside its range")
    return (2 * level[:-1] - 7) + 2 * (count[1:] - 4)


def dc_error_pct(output, vin, first=21, last=120):
    """Mean of the recombined output over cycles first..last (1-based), less the input, in % of the span."""
    output = np.asarray(output, dtype=float)
    if len(output) < last:
        raise MeasureError(f"{len(output)} cycles recombined, {last} needed")
    mean = output[first - 1:last].mean() * LSB_V
    return 100.0 * (mean - vin) / SPAN_V


def codes(table, vdd, instants):
    """Ones in THERM and in CODE at each instant."""
    therm = sum(sample_bits(*table[f"therm{i}"], vdd, instants) for i in range(THERM_BITS))
    code = sum(sample_bits(*table[f"code{i}"], vdd, instants) for i in range(CODE_BITS))
    return therm, code
