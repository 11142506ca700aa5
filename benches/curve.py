#!/usr/bin/env python3
"""Transfer-curve figures of the sweep benches: span, least slope, deviation, cover and, where the
sweep starts at 0 V, fold-back."""

import os
import sys
from pathlib import Path

import numpy as np

from wrdata import read_columns

LOW, HIGH = 0.3, 0.9  # control range, V
FLOOR, CEILING = 0.5e-6, 5e-6  # output window at the ends, A
UNIT = 1e-6  # dB reference, A
EDGE = 1e-6  # how far inside the range a range sweep may start or stop, V
FULL_STEP = 0.01  # step of the full sweep bench, V
SOURCES = {"full": "sweep.txt", "range": "sweep_range.txt"}


def read_sweep(path):
    """Return (vctrl, iout) from the sweep bench's wrdata file."""
    _, (vctrl, iout) = read_columns(path, 2)
    if len(vctrl) < 20:
        raise ValueError(f"{path}: only {len(vctrl)} rows")
    return vctrl, iout


def to_db(current):
    return 20 * np.log10(current / UNIT)


def figures(vctrl, iout, full=True):
    """Figures of a full sweep (0 V past the range), or with full=False of a sweep that covers
    the control range only, which has no fold-back figure."""
    vctrl = np.asarray(vctrl, dtype=float)
    iout = np.asarray(iout, dtype=float)
    if np.any(np.diff(vctrl) <= 0):
        raise ValueError("control voltage must rise through the sweep")
    if full and (vctrl[0] > 0.01 or vctrl[-1] < HIGH):
        raise ValueError(f"sweep must run from 0 V past {HIGH} V, got {vctrl[0]:.3f} to {vctrl[-1]:.3f} V")
    if not full and (vctrl[0] > LOW + EDGE or vctrl[-1] < HIGH - EDGE):
        raise ValueError(f"sweep must cover {LOW} to {HIGH} V, got {vctrl[0]:.3f} to {vctrl[-1]:.3f} V")
    inside = (vctrl >= LOW - 1e-9) & (vctrl <= HIGH + 1e-9)
    if inside.sum() < 10:
        raise ValueError("fewer than 10 points inside the control range")
    if np.any(iout[vctrl <= HIGH + 1e-9] <= 0):
        raise ValueError("output current is not positive below the top of the control range")

    if full:
        grid = np.concatenate(([LOW], vctrl[inside & (vctrl > LOW) & (vctrl < HIGH)], [HIGH]))
        level = to_db(np.interp(grid, vctrl, iout))
    else:
        # Fit the line on the full sweep's grid, interpolated in dB. A least-squares line over
        # a coarser grid weights the ends more and reads the deviation low (0.04 dB at tt in 20 mV steps).
        grid = np.linspace(LOW, HIGH, round((HIGH - LOW) / FULL_STEP) + 1)
        known = iout > 0
        level = np.interp(grid, vctrl[known], to_db(iout[known]))
    slope = np.diff(level) / np.diff(grid)
    fit = np.polyval(np.polyfit(grid, level, 1), grid)
    low_current, high_current = np.interp([LOW, HIGH], vctrl, iout)

    result = {
        "span_db": level[-1] - level[0],
        "min_slope_db_per_v": slope.min(),
        "deviation_db": np.abs(level - fit).max(),
        "cover_db": min(20 * np.log10(FLOOR / low_current), 20 * np.log10(high_current / CEILING)),
    }
    if full:
        below = vctrl < LOW
        foldback = np.max(to_db(iout[below]) - to_db(low_current)) if below.any() else -np.inf
        result["foldback_db"] = max(foldback, 0.0)
    result["iout_0p3_ua"] = low_current / UNIT
    result["iout_0p6_ua"] = np.interp(0.6, vctrl, iout) / UNIT
    result["iout_0p9_ua"] = high_current / UNIT
    return result


def main(argv=()):
    """Full sweep by default, the range bench's with --range."""
    if list(argv) not in ([], ["--range"]):
        print(f"usage: curve.py [--range], got {' '.join(argv)}", file=sys.stderr)
        return 2
    kind = "range" if argv else "full"
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        result = figures(*read_sweep(folder / SOURCES[kind]), full=kind == "full")
    except ValueError as error:
        print(f"curve: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
