#!/usr/bin/env python3
"""Wake-up time and output peak of the wake, short wake and sleep benches."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from wrdata import read_columns

BAND_DB = 0.5
EDGE_S = 2e-6  # pd falls here in the wake bench
END_S = 40e-6
LEVELS = ("0.3", "0.9")
TOP_A = 5e-6  # top of the output range
SIGNALS = ("iout", "io1_sq1", "io1_sq2")

# SLEEP BENCH
SLEEP_START_S = 2e-6  # pd starts to rise here
SLEEPS = ("0.5", "3")  # us from the start of pd's rise to the start of its fall, as the files name them
SLEEP_RUN_S = 38e-6  # run after each sleep's own falling edge
PD_EDGE_S = 10e-9


def diode_current(voltage, table_voltage, table_current):
    """Current of the feedback diode at a voltage, from the replica's own sweep."""
    if np.any(np.diff(table_voltage) <= 0):
        raise ValueError("replica diode voltage does not rise with its current")
    return np.interp(voltage, table_voltage, table_current)


def outside_band(value, target, band_db=BAND_DB):
    """Samples more than band_db from target, or not positive."""
    if target <= 0:
        raise ValueError("operating point is not positive")
    with np.errstate(divide="ignore", invalid="ignore"):
        error = np.abs(20 * np.log10(np.where(value > 0, value, np.nan) / target))
    return ~(error <= band_db)


def settle_time(time, value, target, edge=EDGE_S, band_db=BAND_DB):
    """Time from the edge until the value stays within band_db of target; None if it never does."""
    return stays_inside(time, outside_band(value, target, band_db), edge)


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


def pd_window(time, pd, supply):
    """Times at which pd crosses half the supply going up and coming down; refuses any other shape."""
    half = supply / 2
    high = pd > half
    changes = np.nonzero(np.diff(high.astype(int)))[0]
    if high[0] or high[-1] or len(changes) != 2:
        raise ValueError("pd does not rise once and fall once inside the run")
    if pd.max() < 0.99 * supply.max():
        raise ValueError("pd does not reach the supply")
    crossings = []
    for index in changes:
        fraction = (half[index] - pd[index]) / (pd[index + 1] - pd[index])
        crossings.append(float(time[index] + fraction * (time[index + 1] - time[index])))
    return tuple(crossings)


def wake(folder, run="wake", levels=LEVELS, edge=EDGE_S, end=END_S, awake_until=0.0):
    """Settle time of each signal at each level, from the pd edge; every signal must also sit
    at its operating point before awake_until."""
    sweep, (replica_voltage,) = read_columns(folder / "replica.txt", 1)
    times = {}
    for level in levels:
        _, operating = read_columns(folder / f"operating_{level}.txt", 3)
        time, transient = read_columns(folder / f"{run}_{level}.txt", 3)
        if time[-1] < end * 0.999:
            raise ValueError(f"{run} at vctrl = {level} V ends at {time[-1] * 1e6:.2f} us, before {end * 1e6:.2f} us")
        targets = [operating[0][-1]] + [diode_current(column[-1], replica_voltage, sweep) for column in operating[1:]]
        values = [transient[0]] + [diode_current(column, replica_voltage, sweep) for column in transient[1:]]
        for signal, value, target in zip(SIGNALS, values, targets):
            if np.any(outside_band(value, target)[time < awake_until]):
                raise ValueError(f"{signal} at vctrl = {level} V is off its operating point before pd rises, so {run} did not start awake")
            settled = settle_time(time, value, target, edge)
            if settled is None:
                raise ValueError(f"{signal} at vctrl = {level} V is not within {BAND_DB} dB at the end of the run")
            times[f"{signal}_{level}"] = settled
    return times


def peaks(folder, run="wake", levels=LEVELS, top=TOP_A):
    found = {}
    for level in levels:
        _, (iout, _, _) = read_columns(folder / f"{run}_{level}.txt", 3)
        found[level] = peak_over_db(iout, top)
    return found


def sleeps(folder, names=SLEEPS, levels=LEVELS):
    """Settle times and peaks after each sleep, each from its own falling edge of pd."""
    found = {}
    for sleep in names:
        edge = SLEEP_START_S + float(sleep) * 1e-6
        for level in levels:
            time, (pd, supply) = read_columns(folder / f"pd_sleep_{sleep}_{level}.txt", 2)
            rise, fall = pd_window(time, pd, supply)
            if abs(rise - SLEEP_START_S) > PD_EDGE_S or abs(fall - edge) > PD_EDGE_S:
                raise ValueError(f"pd of the {sleep} us sleep at vctrl = {level} V is high from {rise * 1e6:.3f} to "
                                 f"{fall * 1e6:.3f} us, not from {SLEEP_START_S * 1e6:.3f} to {edge * 1e6:.3f} us")
        times = wake(folder, f"sleep_{sleep}", levels, edge, edge + SLEEP_RUN_S, awake_until=SLEEP_START_S)
        found[sleep] = (times, peaks(folder, f"sleep_{sleep}", levels))
    return found


def sleep_name(text):
    """A sleep length in us as the bench names its files: a plain positive number."""
    try:
        length = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a number of us") from None
    if not (np.isfinite(length) and length > 0) or text != text.strip() or "e" in text.lower():
        raise argparse.ArgumentTypeError(f"{text!r} is not a plain positive number of us")
    return text


def lines(times, peak, prefix=""):
    found = [f"{prefix}{name.replace('.', 'p')}_us = {value * 1e6:.3f}" for name, value in times.items()]
    found.append(f"{prefix}settle_us = {max(times.values()) * 1e6:.3f}")
    found += [f"{prefix}peak_over_db_{level.replace('.', 'p')} = {value:.3f}" for level, value in peak.items()]
    found.append(f"{prefix}peak_over_db = {max(peak.values()):.3f}")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--sleep", action="store_true", help="a sleep bench, whose runs start awake")
    parser.add_argument("--sleep-us", nargs="+", type=sleep_name,
                        help=f"sleeps of a sleep bench, in us (default: {' and '.join(SLEEPS)})")
    parser.add_argument("--levels", nargs="+", choices=LEVELS, help="control levels (default: both)")
    parser.add_argument("--end-us", type=float, help=f"end of a wake bench's runs (default: {END_S * 1e6:g})")
    args = parser.parse_args(argv)
    if args.sleep and args.end_us is not None:
        parser.error("--end-us sets a wake bench, not a sleep bench")
    if args.sleep_us and not args.sleep:
        parser.error("--sleep-us sets a sleep bench")
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    levels = tuple(args.levels or LEVELS)
    try:
        if args.sleep:
            found = []
            for sleep, (times, peak) in sleeps(folder, tuple(args.sleep_us or SLEEPS), levels).items():
                found += lines(times, peak, f"sleep_{sleep.replace('.', 'p')}_")
        else:
            end = END_S if args.end_us is None else args.end_us * 1e-6
            found = lines(wake(folder, levels=levels, end=end), peaks(folder, levels=levels))
            if "0.3" in levels:
                # top = 0 leaves the final value as the reference
                excursion = peaks(folder, levels=("0.3",), top=0.0)["0.3"]
                found.append(f"excursion_db_0p3 = {excursion:.3f}")
    except ValueError as error:
        print(f"settle: {error}", file=sys.stderr)
        return 1
    print("\n".join(found))
    return 0


if __name__ == "__main__":
    sys.exit(main())
