#!/usr/bin/env python3
"""Plot Iout in dB against vctrl from a sweep bench run, with its best-fit dB-linear line."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import curve  # noqa: E402


def main(source, target, label=None):
    vctrl, iout = curve.read_sweep(source)
    result = curve.figures(vctrl, iout)
    for name, value in result.items():
        print(f"{name} = {value:.4f}")

    inside = (vctrl >= curve.LOW) & (vctrl <= curve.HIGH)
    shown = vctrl <= curve.HIGH + 0.2
    level = curve.to_db(np.clip(iout, 1e-12, None))
    fit = np.polyfit(vctrl[inside], level[inside], 1)

    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=110)
    axes.plot(vctrl[shown], level[shown], label="Iout")
    axes.plot(vctrl[inside], np.polyval(fit, vctrl[inside]), "--", label="best-fit line")
    axes.axvspan(curve.LOW, curve.HIGH, color="0.92", zorder=0)
    axes.axhline(curve.to_db(curve.FLOOR), color="0.6", lw=0.8)
    axes.axhline(curve.to_db(curve.CEILING), color="0.6", lw=0.8)
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("Iout (dB re 1 uA)")
    axes.set_title(label or f"span {result['span_db']:.1f} dB, deviation {result['deviation_db']:.2f} dB", fontsize=9)
    axes.grid(True, lw=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(target)


if __name__ == "__main__":
    if len(sys.argv) not in (3, 4):
        sys.exit("usage: plot_curve.py SWEEP_TXT PNG [TITLE]")
    main(*sys.argv[1:])
