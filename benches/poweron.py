#!/usr/bin/env python3
"""Settling time and output peak of the power-on bench, from the end of the supply ramp."""

import os
import sys
from pathlib import Path

import numpy as np

from settle import BAND_DB, LEVELS, peak_over_db, settle_time
from wrdata import read_columns

UP_FRACTION = 0.999  # share of the operating supply at which the ramp counts as done
LOW_FRACTION = 0.05  # most of the operating supply the run may start from
# A run that stops soon after the supply is up reads as settled once its last few samples are in
# the band, so a shorter run is refused.
HOLD_S = 40e-6


def supply_up(time, supply, level):
    """Time at which the supply first reaches level; refuses a run that does not ramp from 0 V to it."""
    if level <= 0:
        raise ValueError("operating supply is not positive")
    if supply[0] > LOW_FRACTION * level:
        raise ValueError(f"supply starts at {supply[0]:.3g} V, not from 0 V")
    up = supply >= UP_FRACTION * level
    if not up.any():
        raise ValueError(f"supply never reaches its operating value of {level:.3g} V")
    return float(time[np.argmax(up)])


def poweron(folder):
    times = {}
    peaks = {}
    for level in LEVELS:
        _, (operating, operating_supply) = read_columns(folder / f"operating_{level}.txt", 2)
        time, (iout, supply) = read_columns(folder / f"poweron_{level}.txt", 2)
        up = supply_up(time, supply, operating_supply[-1])
        if time[-1] - up < HOLD_S:
            raise ValueError(f"run at vctrl = {level} V ends {(time[-1] - up) * 1e6:.1f} us after the supply is up, under {HOLD_S * 1e6:g} us")
        settled = settle_time(time, iout, operating[-1], edge=up)
        if settled is None:
            raise ValueError(f"iout at vctrl = {level} V is not within {BAND_DB} dB at the end of the run")
        times[level] = settled
        peaks[level] = peak_over_db(iout)
    return times, peaks


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        times, peaks = poweron(folder)
    except ValueError as error:
        print(f"poweron: {error}", file=sys.stderr)
        return 1
    for level, value in times.items():
        print(f"settle_{level.replace('.', 'p')}_us = {value * 1e6:.3f}")
    print(f"settle_us = {max(times.values()) * 1e6:.3f}")
    for level, value in peaks.items():
        print(f"peak_over_db_{level.replace('.', 'p')} = {value:.3f}")
    print(f"peak_over_db = {max(peaks.values()):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
