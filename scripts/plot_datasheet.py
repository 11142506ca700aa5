#!/usr/bin/env python3
"""Draws the datasheet's plots from the bench folders of one signoff run."""

import io
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np
from PIL import Image

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import chain  # noqa: E402
import curve  # noqa: E402
import ripple  # noqa: E402
from model import legexpo  # noqa: E402
from wrdata import read_columns  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
SIZE = (5, 3.2)
DPI = 100


def new_axes():
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    axes.grid(True, lw=0.3)
    return figure, axes


def save(figure, axes, target):
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(target)
    plt.close(figure)
    print(f"wrote {target}")


def finish(axes, xlabel, ylabel, bounds=()):
    for bound in bounds:
        axes.axhline(bound, color="0.6", lw=0.8)
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)


def range_shading(axes):
    axes.axvspan(curve.LOW, curve.HIGH, color="0.93", zorder=0)


# TRANSFER CURVE AND ITS DEVIATION
def transfer(spec, doc):
    curve_figure, curve_axes = new_axes()
    deviation_figure, deviation_axes = new_axes()
    for corner in CORNERS:
        vctrl, iout = curve.read_sweep(spec / "sweep" / corner / "sweep.txt")
        found = curve.figures(vctrl, iout)
        shown = (vctrl <= curve.HIGH + 0.2) & (iout > 0)
        curve_axes.plot(vctrl[shown], curve.to_db(iout[shown]), label=f"{corner}: span {found['span_db']:.2f} dB")
        inside = (vctrl >= curve.LOW - 1e-9) & (vctrl <= curve.HIGH + 1e-9)
        level = curve.to_db(iout[inside])
        line = np.polyval(np.polyfit(vctrl[inside], level, 1), vctrl[inside])
        deviation_axes.plot(vctrl[inside], level - line, label=f"{corner}: largest {found['deviation_db']:.2f} dB")
    range_shading(curve_axes)
    finish(curve_axes, "vctrl (V)", "Iout (dB re 1 uA)", [curve.to_db(curve.FLOOR), curve.to_db(curve.CEILING)])
    save(curve_figure, curve_axes, doc / "curve.png")
    finish(deviation_axes, "vctrl (V)", "deviation from best-fit line (dB)", (-2, 2))
    save(deviation_figure, deviation_axes, doc / "deviation.png")


# MODEL AGAINST TRANSISTORS
def model_against_transistors(spec, doc):
    figure, axes = new_axes()
    for corner in CORNERS:
        data = np.loadtxt(spec / "model" / corner / "model_curve.txt", ndmin=2)
        vctrl, transistors, model = data.T
        inside = (vctrl >= curve.LOW - 1e-9) & (vctrl <= curve.HIGH + 1e-9)
        error = curve.to_db(model[inside]) - curve.to_db(transistors[inside])
        axes.plot(vctrl[inside], error, label=f"{corner}: largest {np.abs(error).max():.3f} dB")
    finish(axes, "vctrl (V)", "model - transistors (dB)", (-0.5, 0.5))
    save(figure, axes, doc / "model_error.png")


# WAKE-UP AND CONTROL STEP
def levels_against_time(path_of, columns, until_s, edge_us, xlabel, ylim, target):
    """Iout in dB after an event at both control levels and every corner."""
    figure, axes = new_axes()
    for corner in CORNERS:
        for level in ("0.3", "0.9"):
            time, (iout, *_) = read_columns(path_of(corner, level), columns)
            shown = (iout > 1e-9) & (time <= until_s)
            axes.plot(time[shown] * 1e6, curve.to_db(iout[shown]), lw=0.9, label=f"{corner}, vctrl {level} V")
    axes.axvline(edge_us, color="0.6", lw=0.8)
    axes.set_ylim(*ylim)
    axes.set_xlabel(xlabel)
    axes.set_ylabel("Iout (dB re 1 uA)")
    save(figure, axes, target)


def wake(spec, doc):
    levels_against_time(lambda corner, level: spec / "wake" / corner / f"wake_{level}.txt", 3, 25e-6, 2.0,
                        "time (us), pd falls at 2 us", (-20, 45), doc / "wake.png")


def step(runs, doc):
    figure, axes = new_axes()
    for corner in CORNERS:
        time, (iout, *_) = read_columns(runs / "step" / corner / "spec/step" / corner / "step.txt", 5)
        axes.plot(time * 1e6, curve.to_db(np.maximum(iout, 1e-9)), lw=0.9, label=corner)
    for edge in (2.0, 62.0):
        axes.axvline(edge, color="0.6", lw=0.8)
    axes.set_xlabel("time (us), vctrl 0.3 to 0.9 V at 2 us and back at 62 us")
    axes.set_ylabel("Iout (dB re 1 uA)")
    save(figure, axes, doc / "step.png")


def poweron(runs, doc):
    levels_against_time(lambda corner, level: runs / "poweron" / corner / "spec/poweron" / corner / f"poweron_{level}.txt",
                        2, 1.0, 20.0, "time (us), supply ramped from 0 V, up at 20 us", (-20, 25), doc / "poweron.png")


# WAKE-UP CHAIN
# run folder under RUNS/wake_chain, corner, moved settings, title
CHAIN_RUNS = (("ss_hot", "ss_cold", {"temp": 70.0}, "ss, 1.62 V, 70 C"),
              ("ff_hot", "ff_hot", {}, "ff, 1.98 V, 70 C"))
CHAIN_GROUPS = (("bias", ("threshold", "pbias", "nbias", "pcas")),
                ("ladder", ("shunt_gate", "tap2", "servo", "vc", "vr1", "vr2")),
                ("core and combiner", ("fb1", "fb2", "io1g1", "out_gate")))
CHAIN_TICKS_MV = (-1000, -100, -10, -1, 0, 1, 10, 100, 1000)


def chain_settings(name, corner):
    """Moved settings of a point folder such as ss_cold_temp_70.0; None if it is not at corner."""
    if name != corner and not name.startswith(corner + "_"):
        return None
    words = name[len(corner) + 1:].split("_") if name != corner else []
    if len(words) % 2:
        return None
    try:
        return {key: float(value) for key, value in zip(words[::2], words[1::2])}
    except ValueError:
        return None


def read_chain(run, corner, settings):
    """Final values, transient and settling of each node of one wake_chain run."""
    points = sorted(path for path in (Path(run) / "spec/wake_chain").glob("*") if path.is_dir())
    if len(points) != 1:
        raise ValueError(f"{run}: {len(points)} points of the wake_chain bench, not one")
    folder = points[0]
    if chain_settings(folder.name, corner) != settings:
        raise ValueError(f"{folder}: not the wake_chain run at {corner} {settings}")
    _, operating = read_columns(folder / "operating.txt", len(chain.NODES))
    time, transient = read_columns(folder / "chain.txt", len(chain.NODES))
    settled = {node: times[1] for node, times in chain.chain(folder).items()}
    return {"time": time, "final": {node: value[-1] for node, value in zip(chain.NODES, operating)},
            "trace": dict(zip(chain.NODES, transient)), "settled": settled}


def wake_chain(runs, doc):
    """Iout in dB and every node of the wake-up chain against its final value, at the latest crossing and ff_hot."""
    found = [(title, read_chain(runs / "wake_chain" / name, corner, settings))
             for name, corner, settings, title in CHAIN_RUNS]
    figure, axes = plt.subplots(1 + len(CHAIN_GROUPS), len(found), figsize=(7, 8), dpi=DPI, sharex=True, sharey="row")
    for column, (title, run) in enumerate(found):
        time_us = run["time"] * 1e6
        iout = run["trace"]["iout"]
        shown = iout > 0
        output = axes[0, column]
        output.plot(time_us[shown], 20 * np.log10(iout[shown] / run["final"]["iout"]), color="k", lw=0.9,
                    label=f"iout, {run['settled']['iout'] * 1e6:.1f} us")
        output.axhspan(-chain.BAND_DB, chain.BAND_DB, color="0.88", zorder=0)
        output.set_ylim(-30, 20)
        output.set_title(title, fontsize=9)
        for panel, (group, nodes) in zip(axes[1:, column], CHAIN_GROUPS):
            for node in nodes:
                panel.plot(time_us, (run["trace"][node] - run["final"][node]) * 1e3, lw=0.8,
                           label=f"{node}, {run['settled'][node] * 1e6:.1f} us")
            # symlog keeps the 1 mV band and the swings of a volt on one axis
            panel.set_yscale("symlog", linthresh=chain.BAND_V * 1e3)
            panel.set_yticks(CHAIN_TICKS_MV, [f"{tick:g}" for tick in CHAIN_TICKS_MV])
            panel.axhspan(-chain.BAND_V * 1e3, chain.BAND_V * 1e3, color="0.88", zorder=0)
            if column == 0:
                panel.set_ylabel(f"{group} (mV)", fontsize=8)
        for panel in axes[:, column]:
            panel.axvline(chain.EDGE_S * 1e6, color="0.4", lw=0.8, ls="--")
            panel.grid(True, lw=0.3)
            panel.tick_params(labelsize=7)
            panel.legend(fontsize=6, title="settled after pd falls", title_fontsize=6, loc="upper right", handlelength=1.2,
                         framealpha=1)
        axes[-1, column].set_xlabel("time (us), pd falls at 2 us", fontsize=8)
    axes[0, 0].set_ylabel("Iout over final (dB)", fontsize=8)
    figure.tight_layout()
    # 15 traces on 8 panels make a full-colour PNG of about 150 kB, so it is saved with a palette
    # of 256 colours, about a third of that
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png")
    plt.close(figure)
    Image.open(buffer).convert("RGB").quantize(256).save(doc / "wake_chain.png", optimize=True)
    print(f"wrote {doc / 'wake_chain.png'}")


# LEVEL AGAINST TEMPERATURE
def temperature(runs, doc):
    folders = sorted((runs / "temperature/spec/sweep_range").glob("tt_temp_*"), key=lambda path: float(path.name.split("_")[-1]))
    if len(folders) < 2:
        raise SystemExit(f"plot_datasheet: fewer than two temperatures in {runs / 'temperature'}")
    temperatures = [float(folder.name.split("_")[-1]) for folder in folders]
    levels = np.array([np.interp((0.3, 0.6, 0.9), *curve.read_sweep(folder / "sweep_range.txt")) for folder in folders])
    figure, axes = new_axes()
    for column, control in enumerate((0.3, 0.6, 0.9)):
        axes.plot(temperatures, curve.to_db(levels[:, column]), marker="o", ms=3, label=f"vctrl {control} V")
    finish(axes, "temperature (C), tt, 1.8 V", "Iout (dB re 1 uA)", [curve.to_db(curve.FLOOR), curve.to_db(curve.CEILING)])
    save(figure, axes, doc / "temperature.png")
    print("| Temperature C | Iout at 0.3 V uA | at 0.6 V uA | at 0.9 V uA |")
    print("|---|---|---|---|")
    for temperature_c, row in zip(temperatures, levels):
        print(f"| {temperature_c:g} | " + " | ".join(f"{value * 1e6:.3f}" for value in row) + " |")


# SUPPLY REJECTION
def supply_rejection(spec, doc):
    """Iout's modulation per volt of ripple on vdd, three control levels at every corner."""
    figure, axes = new_axes()
    styles = {"tt": "-", "ss_cold": "--", "ff_hot": ":"}
    colours = {"0.3": "C0", "0.6": "C1", "0.9": "C2"}
    for corner in CORNERS:
        for level in ripple.LEVELS:
            frequency, modulation, _ = ripple.level_modulation(spec / "ripple" / corner, level)
            axes.semilogx(frequency, modulation, styles[corner], color=colours[level], lw=0.9,
                          label=f"{corner}, vctrl {level} V")
    axes.axhline(20, color="0.6", lw=0.8)
    axes.set_xlabel("ripple frequency on vdd (Hz)")
    axes.set_ylabel("Iout modulation (dB/V)")
    save(figure, axes, doc / "supply_rejection.png")


def line_step(spec, doc):
    """Iout against its final value while vdd steps by 100 mV and back."""
    figure, axes = new_axes()
    for corner in CORNERS:
        for level in ("0.3", "0.9"):
            time, (iout, _) = read_columns(spec / "linestep" / corner / f"linestep_{level}.txt", 2)
            shown = (time >= 15e-6) & (iout > 0)
            axes.plot(time[shown] * 1e6, 20 * np.log10(iout[shown] / iout[-1]), lw=0.9, label=f"{corner}, vctrl {level} V")
    for edge in (20.0, 61.0):
        axes.axvline(edge, color="0.6", lw=0.8)
    axes.set_xlabel("time (us); vdd steps 100 mV at 20 us, back at 61 us")
    axes.set_ylabel("Iout over its final value (dB)")
    save(figure, axes, doc / "line_step.png")


LINE_SUPPLIES = (1.62, 1.98)  # V, the ends of the supply range


def line_slope(low, high, supplies=LINE_SUPPLIES):
    """DC line sensitivity in dB/V from the output at the low and the high supply."""
    low, high = np.asarray(low, dtype=float), np.asarray(high, dtype=float)
    if not (np.all(np.isfinite(low)) and np.all(np.isfinite(high)) and np.all(low > 0) and np.all(high > 0)):
        raise ValueError("output at the ends of the supply range is not a positive number")
    if supplies[1] <= supplies[0]:
        raise ValueError(f"supplies {supplies} do not rise")
    return (curve.to_db(high) - curve.to_db(low)) / (supplies[1] - supplies[0])


def line_sensitivity(runs):
    """DC line sensitivity from the range sweeps at 1.62 and 1.98 V at every corner, in dB/V."""
    print("| Corner | at 0.3 V dB/V | at 0.6 V dB/V | at 0.9 V dB/V |")
    print("|---|---|---|---|")
    for corner in CORNERS:
        folders = sorted((runs / "line" / corner / "spec/sweep_range").glob(f"{corner}*vdd_*"),
                         key=lambda path: float(path.name.split("_")[-1]))
        supplies = tuple(float(folder.name.split("_")[-1]) for folder in folders)
        if supplies != LINE_SUPPLIES:
            raise SystemExit(f"plot_datasheet: line sweeps at {corner} are at {supplies}, not 1.62 and 1.98 V")
        low, high = (np.interp((0.3, 0.6, 0.9), *curve.read_sweep(folder / "sweep_range.txt")) for folder in folders)
        print(f"| {corner} | " + " | ".join(f"{value:.3f}" for value in line_slope(low, high)) + " |")


# OUTPUT NOISE
def noise(spec, doc, corner="tt"):
    figure, axes = new_axes()
    model = legexpo.load(spec / "model" / corner / "model.json")
    for level in legexpo.LEVELS:
        frequency, density = model.noise_density(level)
        line, = axes.loglog(frequency, np.sqrt(density) * 1e12, label=f"model, vctrl {level} V")
        name = f"{level:.1f}".replace(".", "p")
        measured, (transistors,) = read_columns(spec / "model" / corner / f"noise_converter_{name}.txt", 1)
        axes.loglog(measured, transistors * 1e12, ls="--", color=line.get_color(), lw=0.9, label=f"transistors, {level} V")
    axes.axvspan(*legexpo.BAND_HZ, color="0.95", zorder=0)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel(f"Iout noise (pA/rtHz), {corner}")
    save(figure, axes, doc / "noise.png")


def main(spec, runs, doc):
    transfer(spec, doc)
    model_against_transistors(spec, doc)
    wake(spec, doc)
    step(runs, doc)
    poweron(runs, doc)
    wake_chain(runs, doc)
    temperature(runs, doc)
    noise(spec, doc)
    supply_rejection(spec, doc)
    line_step(spec, doc)
    line_sensitivity(runs)
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: plot_datasheet.py SIGNOFF_SPEC_FOLDER RUNS_FOLDER DOC_FOLDER")
    try:
        sys.exit(main(*(Path(argument) for argument in sys.argv[1:])))
    except ValueError as error:
        sys.exit(f"plot_datasheet: {error}")
