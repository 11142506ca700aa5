#!/usr/bin/env python3
"""Entry and settling of each node of the wake-up chain, from the pd edge."""

import sys

import numpy as np

from post import report
from settle import stays_inside
from wrdata import read_columns

EDGE_S = 2e-6  # pd falls here in the bench
BAND_V = 1e-3
BAND_DB = 0.5
# A run that stops soon after the edge reads as settled once its last few samples are in the
# band, so a shorter run is refused.
HOLD_S = 30e-6
NODES = ("iout", "threshold", "pbias", "nbias", "pcas", "shunt_gate", "tap2", "servo", "vc", "vr1", "vr2",
         "fb1", "fb2", "io1g1", "out_gate")


def outside_band(node, value, target):
    """Samples outside the node's band: 0.5 dB for the output current, 1 mV for a node voltage."""
    if node != "iout":
        return ~(np.abs(value - target) <= BAND_V)
    if target <= 0:
        raise ValueError("operating output is not positive")
    with np.errstate(divide="ignore", invalid="ignore"):
        error = np.abs(20 * np.log10(np.where(value > 0, value, np.nan) / target))
    return ~(error <= BAND_DB)


def enters(time, outside, edge=EDGE_S):
    """Time from the edge of the first sample inside the band after it; None if none is."""
    after = time >= edge
    inside = np.nonzero(after & ~outside)[0]
    if len(inside) == 0:
        return None
    return float(time[inside[0]]) - edge


def chain(folder):
    _, operating = read_columns(folder / "operating.txt", len(NODES))
    time, transient = read_columns(folder / "chain.txt", len(NODES))
    if time[-1] - EDGE_S < HOLD_S:
        raise ValueError(f"run ends {(time[-1] - EDGE_S) * 1e6:.1f} us after the pd edge, under {HOLD_S * 1e6:g} us")
    table = {}
    for node, value, target in zip(NODES, transient, operating):
        outside = outside_band(node, value, target[-1])
        settled = stays_inside(time, outside, EDGE_S)
        if settled is None:
            raise ValueError(f"{node} is outside its band at the end of the run")
        table[node] = (enters(time, outside), settled)
    return table


def figures(folder):
    found = {}
    for node, (entry, settled) in chain(folder).items():
        found[f"{node}_enters_us"] = entry * 1e6
        found[f"{node}_us"] = settled * 1e6
    return found


def main():
    return report("chain", figures, ".3f")


if __name__ == "__main__":
    sys.exit(main())
