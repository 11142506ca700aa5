#!/usr/bin/env python3
"""Line step of the linestep bench: how far Iout leaves its settled value while vdd steps.

The supply steps at 20 us and back at 61 us. Each level's settled value is the mean of the
last 2 us before the next step (or the end); it must be flat there, within 0.05 dB over the
last 5 us. The figure is the largest distance in dB from the settled value of the level that
the supply is going to, from the step's start until the next step."""

import sys

import numpy as np

from post import report
from wrdata import read_columns

LEVELS = ("0.3", "0.9")
STEPS_S = (20e-6, 61e-6)  # starts of the two supply ramps in the bench
END_S = 102e-6
MEAN_S = 2e-6
FLAT_S = 5e-6
FLAT_DB = 0.05


def settled(time, value, end):
    """Mean of the last MEAN_S before end, refusing a level that still moves or is not positive."""
    last = (time > end - FLAT_S) & (time < end)
    if last.sum() < 3:
        raise ValueError(f"too few points before {end * 1e6:.0f} us")
    if np.any(value[last] <= 0):
        raise ValueError(f"output is not positive before {end * 1e6:.0f} us")
    spread = 20 * np.log10(value[last].max() / value[last].min())
    if spread > FLAT_DB:
        raise ValueError(f"output still moves {spread:.2f} dB in the {FLAT_S * 1e6:.0f} us before {end * 1e6:.0f} us")
    return float(value[(time > end - MEAN_S) & (time < end)].mean())


def excursion_db(time, value, start, end, target):
    """Signed distance in dB from target that is largest in size between start and end."""
    inside = (time >= start) & (time < end)
    if inside.sum() < 3:
        raise ValueError(f"too few points between {start * 1e6:.0f} and {end * 1e6:.0f} us")
    part = value[inside]
    if np.any(part <= 0):
        return float("-inf")
    error = 20 * np.log10(part / target)
    return float(error[np.argmax(np.abs(error))])


def step_figures(time, iout, supply):
    if len(time) < 10 or time[-1] < END_S * 0.999:
        raise ValueError(f"run ends at {time[-1] * 1e6:.1f} us, before {END_S * 1e6:.0f} us")
    moved = abs(np.interp(STEPS_S[1] - 1e-6, time, supply) - supply[0])
    if not 0.09 < moved < 0.11:
        raise ValueError(f"the supply moved {moved * 1e3:.0f} mV, not 100 mV")
    ends = STEPS_S[1:] + (END_S,)
    settled(time, iout, STEPS_S[0])
    return [excursion_db(time, iout, start, end, settled(time, iout, end)) for start, end in zip(STEPS_S, ends)]


def figures(folder):
    found = {}
    for level in LEVELS:
        time, (iout, supply) = read_columns(folder / f"linestep_{level}.txt", 2)
        first, second = step_figures(time, iout, supply)
        name = level.replace(".", "p")
        found[f"first_{name}_db"] = first
        found[f"second_{name}_db"] = second
    found["worst_db"] = max(abs(value) for value in found.values())
    return found


def main():
    return report("linestep", figures)


if __name__ == "__main__":
    sys.exit(main())
