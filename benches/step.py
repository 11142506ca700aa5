#!/usr/bin/env python3
"""Settling time of the step bench: Iout within 0.5 dB of its operating point after each control edge."""

import sys

import numpy as np

from post import report
from settle import BAND_DB, settle_time
from wrdata import read_columns

RISE_S, FALL_S, END_S = 2e-6, 62e-6, 122e-6  # edges start here in the bench, and the run ends
TRACES = 5  # iout and four nodes kept for reading a slow tail


def operating_point(path):
    _, (iout,) = read_columns(path, 1)
    if not iout[-1] > 0:
        raise ValueError(f"{path}: operating point is not positive ({iout[-1]:.3g} A)")
    return iout[-1]


def step_times(time, iout, high, low, rise=RISE_S, fall=FALL_S, end=END_S, band_db=BAND_DB):
    """Return (rise, fall) settling times from the start of each edge, in s."""
    time = np.asarray(time, dtype=float)
    iout = np.asarray(iout, dtype=float)
    if len(time) < 2 or np.any(np.diff(time) <= 0):
        raise ValueError("time does not rise through the run")
    if time[0] > rise or time[-1] < end * (1 - 1e-6):
        raise ValueError(f"run covers {time[0] * 1e6:.2f} to {time[-1] * 1e6:.2f} us, not 0 to {end * 1e6:.0f} us")
    if not (high > 0 and low > 0):
        raise ValueError("operating point is not positive")

    # a step inside the band would read as settled at once
    if abs(20 * np.log10(high / low)) <= 2 * band_db:
        raise ValueError(f"operating points {low:.3g} and {high:.3g} A are within {2 * band_db} dB, the step moves nothing")

    found = []
    for name, start, stop, target in (("rise", rise, fall, high), ("fall", fall, np.inf, low)):
        window = (time >= start) & (time < stop)
        settled = settle_time(time[window], iout[window], target, edge=start, band_db=band_db)
        if settled is None:
            raise ValueError(f"iout after the {name} is not within {band_db} dB of {target:.4g} A before the next edge")
        found.append(settled)
    return tuple(found)


def figures(folder):
    high = operating_point(folder / "operating_0.9.txt")
    low = operating_point(folder / "operating_0.3.txt")
    time, traces = read_columns(folder / "step.txt", TRACES)
    rise, fall = step_times(time, traces[0], high, low)
    return {"rise_settle_us": rise * 1e6, "fall_settle_us": fall * 1e6, "settle_us": max(rise, fall) * 1e6}


def main():
    return report("step", figures, ".3f")


if __name__ == "__main__":
    sys.exit(main())
