#!/usr/bin/env python3
"""Draws the datasheet's plots from the bench folders of one signoff run."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import curve  # noqa: E402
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
def wake(spec, doc):
    figure, axes = new_axes()
    for corner in CORNERS:
        for level in ("0.3", "0.9"):
            time, (iout, _, _) = read_columns(spec / "wake" / corner / f"wake_{level}.txt", 3)
            shown = (iout > 1e-9) & (time <= 25e-6)
            axes.plot(time[shown] * 1e6, curve.to_db(iout[shown]), lw=0.9, label=f"{corner}, vctrl {level} V")
    axes.axvline(2.0, color="0.6", lw=0.8)
    axes.set_ylim(-20, 45)
    axes.set_xlabel("time (us), pd falls at 2 us")
    axes.set_ylabel("Iout (dB re 1 uA)")
    save(figure, axes, doc / "wake.png")


def step(steps, doc):
    figure, axes = new_axes()
    for corner in CORNERS:
        time, (iout, *_) = read_columns(steps / corner / "spec/step" / corner / "step.txt", 5)
        axes.plot(time * 1e6, curve.to_db(np.maximum(iout, 1e-9)), lw=0.9, label=corner)
    for edge in (2.0, 62.0):
        axes.axvline(edge, color="0.6", lw=0.8)
    axes.set_xlabel("time (us), vctrl 0.3 to 0.9 V at 2 us and back at 62 us")
    axes.set_ylabel("Iout (dB re 1 uA)")
    save(figure, axes, doc / "step.png")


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


def main(spec, steps, doc):
    transfer(spec, doc)
    model_against_transistors(spec, doc)
    wake(spec, doc)
    step(steps, doc)
    noise(spec, doc)
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: plot_datasheet.py SIGNOFF_SPEC_FOLDER STEP_RUNS_FOLDER DOC_FOLDER")
    sys.exit(main(*(Path(argument) for argument in sys.argv[1:])))
