#!/usr/bin/env python3
"""Start-up time of the bias lines after power-down, from the pd edge."""

import os
import sys
from pathlib import Path

import numpy as np

from settle import stays_inside
from wrdata import read_columns

BAND_V = 1e-3
EDGE_S = 2e-6  # pd falls here in the bench
NODES = ("nbias", "pbias")
# A run that stops soon after the edge reads as settled once its last few samples are in the
# band, so a shorter run is refused.
HOLD_S = 30e-6


def band_time(time, value, target, edge=EDGE_S, band=BAND_V):
    """Time from the edge until the value stays within band of target; None if it never does."""
    return stays_inside(time, ~(np.abs(value - target) <= band), edge)


def startup(folder):
    _, operating = read_columns(folder / "operating.txt", len(NODES))
    time, transient = read_columns(folder / "startup.txt", len(NODES))
    if time[-1] - EDGE_S < HOLD_S:
        raise ValueError(f"run ends {(time[-1] - EDGE_S) * 1e6:.1f} us after the pd edge, under {HOLD_S * 1e6:g} us")
    times = {}
    for node, value, target in zip(NODES, transient, operating):
        settled = band_time(time, value, target[-1])
        if settled is None:
            raise ValueError(f"{node} is not within {BAND_V * 1e3:g} mV of its operating point at the end of the run")
        times[node] = settled
    return times


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        times = startup(folder)
    except ValueError as error:
        print(f"startup: {error}", file=sys.stderr)
        return 1
    for node, value in times.items():
        print(f"{node}_us = {value * 1e6:.3f}")
    print(f"startup_us = {max(times.values()) * 1e6:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
