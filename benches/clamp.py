#!/usr/bin/env python3
"""Figures of the clamp bench: phase margin of the servo through the holding clamp, and the
overshoot and ringing of vc after a load step."""

import sys

import numpy as np

from post import report
from tian import phase_margin, read_loop
from wrdata import read_columns

LEVELS = ("0", "0.15")  # V, both below the clamp tap's image
EDGE_S = 10e-6  # the load step starts here in the bench
BAND = 0.05  # share of the first excursion that a crossing must pass to count
HOLD_V = 0.02  # vc may move this much between the two control levels while the clamp holds


def step_figures(time, value, edge=EDGE_S, band=BAND):
    """Return (value before the step, overshoot in % of the first excursion, ring count): the
    number of times the response crosses its final value by more than band of the excursion."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if np.any(np.diff(time) <= 0) or time[0] >= edge or time[-1] <= edge:
        raise ValueError("time must rise through the step")
    before = value[time < edge][-1]
    final = value[-1]
    after = value[time >= edge] - final
    peak_index = np.argmax(np.abs(after))
    excursion = after[peak_index]
    if excursion == 0:
        raise ValueError("no response to the step")
    rebound = -np.sign(excursion) * after[peak_index:]
    overshoot = max(rebound.max(), 0.0) / abs(excursion) * 100

    # crossings with hysteresis about the final value
    threshold = band * abs(excursion)
    side, crossings = np.sign(excursion), 0
    for sample in after[peak_index:]:
        if sample * side < -threshold:
            side, crossings = -side, crossings + 1
    return before, overshoot, crossings


def figures(folder):
    found, held = {}, []
    for level in LEVELS:
        name = level.replace(".", "p")
        _, _, margin = phase_margin(*read_loop(folder / f"clamp_loop_{level}.txt"))
        time, (vc, _) = read_columns(folder / f"clamp_step_{level}.txt", 2)
        before, overshoot, rings = step_figures(time, vc)
        held.append(before)
        found[f"pm_{name}_deg"] = margin
        found[f"overshoot_{name}_pct"] = overshoot
        found[f"ring_count_{name}"] = rings
    found["hold_mv"] = (max(held) - min(held)) * 1e3
    if found["hold_mv"] > HOLD_V * 1e3:
        raise ValueError(f"vc moves {found['hold_mv']:.1f} mV between the control levels, the clamp does not hold")
    found["phase_margin_deg"] = min(found[f"pm_{level.replace('.', 'p')}_deg"] for level in LEVELS)
    found["overshoot_pct"] = max(found[f"overshoot_{level.replace('.', 'p')}_pct"] for level in LEVELS)
    found["ring_count"] = max(found[f"ring_count_{level.replace('.', 'p')}"] for level in LEVELS)
    return found


def main():
    return report("clamp", figures)


if __name__ == "__main__":
    sys.exit(main())
