#!/usr/bin/env python3
"""Plot Iout in dB against vctrl from one or more sweep bench runs, and print each run's figures."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import curve  # noqa: E402


def main(target, runs):
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=110)
    for label, source in runs:
        vctrl, iout = curve.read_sweep(source)
        result = curve.figures(vctrl, iout)
        print(label, " ".join(f"{name}={value:.3f}" for name, value in result.items()))
        shown = (vctrl <= curve.HIGH + 0.2) & (iout > 0)
        axes.plot(vctrl[shown], curve.to_db(iout[shown]), label=f"{label}: {result['span_db']:.1f} dB span")
    axes.axvspan(curve.LOW, curve.HIGH, color="0.92", zorder=0)
    for level in (curve.FLOOR, curve.CEILING):
        axes.axhline(curve.to_db(level), color="0.6", lw=0.8)
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("Iout (dB re 1 uA)")
    axes.grid(True, lw=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(target)


if __name__ == "__main__":
    if len(sys.argv) < 3 or any("=" not in item for item in sys.argv[2:]):
        sys.exit("usage: plot_curve.py PNG LABEL=SWEEP_TXT [LABEL=SWEEP_TXT ...]")
    main(sys.argv[1], [item.split("=", 1) for item in sys.argv[2:]])
