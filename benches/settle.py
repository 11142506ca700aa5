#!/usr/bin/env python3
"""Wake-up time and output peak of the wake bench."""

import os
import sys
from pathlib import Path

import numpy as np

from wrdata import read_columns

BAND_DB = 0.5
EDGE_S = 2e-6  # pd falls here in the bench
LEVELS = ("0.3", "0.9")
TOP_A = 5e-6  # top of the output range
SIGNALS = ("iout", "io1_sq1", "io1_sq2")


def diode_current(voltage, table_voltage, table_current):
    """Current of the feedback diode at a voltage, from the replica's own sweep."""
    if np.any(np.diff(table_voltage) <= 0):
        raise ValueError("replica diode voltage does not rise with its current")
    return np.interp(voltage, table_voltage, table_current)


def settle_time(time, value, target, edge=EDGE_S, band_db=BAND_DB):
    """Time from the edge until the value stays within band_db of target; None if it never does."""
    if target <= 0:
        raise ValueError("operating point is not positive")
    with np.errstate(divide="ignore", invalid="ignore"):
        error = np.abs(20 * np.log10(np.where(value > 0, value, np.nan) / target))
    return stays_inside(time, ~(error <= band_db), edge)


def stays_inside(time, outside, edge=EDGE_S):
    """Time from the edge after the last sample outside a band; None if the last one is outside."""
    if outside[-1]:
        return None
    if not outside.any():
        return 0.0
    last = np.nonzero(outside)[0][-1]
    return max(float(time[last + 1]) - edge, 0.0)


def peak_over_db(value, top=TOP_A):
    """Largest value over the whole run in dB over the larger of its final value and top."""
    if not np.all(np.isfinite(value)) or len(value) < 2:
        raise ValueError("output is not a finite transient")
    if value[-1] <= 0:
        raise ValueError("final output is not positive")
    return float(20 * np.log10(np.max(value) / max(value[-1], top)))


def wake(folder):
    sweep, (replica_voltage,) = read_columns(folder / "replica.txt", 1)
    times = {}
    for level in LEVELS:
        _, operating = read_columns(folder / f"operating_{level}.txt", 3)
        time, transient = read_columns(folder / f"wake_{level}.txt", 3)
        targets = [operating[0][-1]] + [diode_current(column[-1], replica_voltage, sweep) for column in operating[1:]]
        values = [transient[0]] + [diode_current(column, replica_voltage, sweep) for column in transient[1:]]
        for signal, value, target in zip(SIGNALS, values, targets):
            settled = settle_time(time, value, target)
            if settled is None:
                raise ValueError(f"{signal} at vctrl = {level} V is not within {BAND_DB} dB at the end of the run")
            times[f"{signal}_{level}"] = settled
    return times


def peaks(folder):
    found = {}
    for level in LEVELS:
        _, (iout, _, _) = read_columns(folder / f"wake_{level}.txt", 3)
        found[level] = peak_over_db(iout)
    return found


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        times = wake(folder)
        peak = peaks(folder)
    except ValueError as error:
        print(f"settle: {error}", file=sys.stderr)
        return 1
    for name, value in times.items():
        print(f"{name.replace('.', 'p')}_us = {value * 1e6:.3f}")
    print(f"settle_us = {max(times.values()) * 1e6:.3f}")
    for level, value in peak.items():
        print(f"peak_over_db_{level.replace('.', 'p')} = {value:.3f}")
    print(f"peak_over_db = {max(peak.values()):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
