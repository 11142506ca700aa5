#!/usr/bin/env python3
"""Supply rejection of the ripple bench: Iout's modulation in dB per volt of ripple on vdd.

For a small ripple v on vdd, Iout moves by i, so its level moves by 20 log10(1 + i/Iout) dB,
which is (20 / ln 10) i / Iout for small i: per volt of ripple, 8.686 |i| / Iout dB/V."""

import sys

import numpy as np

from post import report
from wrdata import read_columns

LEVELS = ("0.3", "0.6", "0.9")
BAND_HZ = (10.0, 10e6)
DB_PER_NEPER = 20 / np.log(10)


def modulation_db_per_v(frequency, current_per_volt, iout):
    """Modulation in dB/V at each frequency, from |i| per volt of ripple and the output Iout."""
    if iout <= 0:
        raise ValueError("output current is not positive")
    frequency = np.asarray(frequency, dtype=float)
    current_per_volt = np.asarray(current_per_volt, dtype=float)
    if frequency.size < 2 or np.any(np.diff(frequency) <= 0):
        raise ValueError("frequencies do not rise")
    if frequency[0] > BAND_HZ[0] * 1.001 or frequency[-1] < BAND_HZ[1] * 0.999:
        raise ValueError(f"sweep {frequency[0]:.3g} to {frequency[-1]:.3g} Hz does not cover 10 Hz to 10 MHz")
    return DB_PER_NEPER * np.abs(current_per_volt) / iout


def worst(frequency, modulation):
    """Largest modulation inside the band and the frequency where it is."""
    frequency = np.asarray(frequency)
    inside = (frequency >= BAND_HZ[0] * 0.999) & (frequency <= BAND_HZ[1] * 1.001)
    index = np.nonzero(inside)[0][np.argmax(modulation[inside])]
    return float(modulation[index]), float(frequency[index])


def level_modulation(folder, level):
    """Frequencies, modulation in dB/V and Iout of one control level's run files."""
    _, (operating,) = read_columns(folder / f"operating_{level}.txt", 1)
    frequency, (current,) = read_columns(folder / f"ripple_{level}.txt", 1)
    iout = abs(operating[-1])
    return frequency, modulation_db_per_v(frequency, current, iout), iout


def figures(folder):
    found = {}
    for level in LEVELS:
        frequency, modulation, iout = level_modulation(folder, level)
        peak, at = worst(frequency, modulation)
        name = level.replace(".", "p")
        found[f"iout_{name}_ua"] = iout * 1e6
        found[f"low_{name}_db_per_v"] = float(modulation[0])
        found[f"peak_{name}_db_per_v"] = peak
        found[f"peak_{name}_khz"] = at / 1e3
    found["worst_db_per_v"] = max(found[f"peak_{level.replace('.', 'p')}_db_per_v"] for level in LEVELS)
    return found


def main():
    return report("ripple", figures)


if __name__ == "__main__":
    sys.exit(main())
