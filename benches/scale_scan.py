#!/usr/bin/env python3
"""Scale-reference scan at one corner: the converter's span and deviation against the bias current,
and the current that each candidate reference would give."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import curve  # noqa: E402
from wrdata import read_columns  # noqa: E402

SCALES = (0.7, 0.8, 0.9, 1.0, 1.1, 1.2, 1.3, 1.4)  # bias current against the 1 uA reference
PAIR_UNIT = "sky130_fd_pr__nfet_01v8_lvt W=2 L=13"  # one half of a squarer pair unit

# CANDIDATES
# Threshold difference: a regular-Vt diode at the reference current (unit W, L, units in series,
# branches) drives one pair unit. Bandgap fraction: a fixed V0 over an lvt replica at a small
# current, the ideal V0-to-IB stage that a bandgap would feed.
THRESHOLD = {"threshold_3x2_1s1p": (3, 2, 1, 1), "threshold_2p8x2_2s2p": (2.8, 2, 2, 2),
             "threshold_3x2_2s2p": (3, 2, 2, 2), "threshold_4x2_2s2p": (4, 2, 2, 2),
             "threshold_3x1_2s2p": (3, 1, 2, 2), "threshold_4x4_1s1p": (4, 4, 1, 1),
             "threshold_8x8_1s1p": (8, 8, 1, 1)}
BANDGAP = {"bandgap_0p25": (0.25, 200e-9), "bandgap_0p30": (0.30, 200e-9), "bandgap_0p35": (0.35, 200e-9),
           "bandgap_0p30_50n": (0.30, 50e-9)}

# The bias before the scale reference, a stand-in whose current the scan sets through the
# reference input: nbias straight from the input, pbias from one nbias copy. It has no reference
# diode, so its threshold port, which the wake-up window's units hang on, is held at vss.
FIXED_BIAS = """.subckt bias_fixed vdd vss ibias pd nbias pbias pcas pdh pdl threshold
Vthreshold threshold vss 0
XMinvn1 pdl pd vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5
XMinvp1 pdl pd vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.5
XMinvn2 pdh pdl vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5
XMinvp2 pdh pdl vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.5
XMsw ibias pdl nbias vss sky130_fd_pr__nfet_01v8 W=2 L=0.5
XMref nbias nbias vss vss sky130_fd_pr__nfet_01v8 W=8 L=8 as=2.32 ad=2.32 ps=16.58 pd=16.58
XMnp pbias nbias vss vss sky130_fd_pr__nfet_01v8 W=8 L=8 as=2.32 ad=2.32 ps=16.58 pd=16.58
XMp pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=8 as=2.32 ad=2.32 ps=16.58 pd=16.58
XMnc pcas nbias vss vss sky130_fd_pr__nfet_01v8 W=4 L=8 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMc pcas pcas vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=12 as=0.29 ad=0.29 ps=2.58 pd=2.58
.ends
"""


def fixed_converter(legexpo_text, fixture_text):
    """The macro and its bench fixture with the stand-in bias and a reference of 1 uA x {scale}."""
    macro = legexpo_text.replace(".subckt legexpo ", ".subckt legexpo_fixed ")
    macro, found = re.subn(r"^(xbias .*) bias$", r"\1 bias_fixed", macro, flags=re.M)
    if found != 1:
        raise ValueError("cells/legexpo.spice: no single xbias line ending in its cell name")
    fixture = fixture_text.replace("Iref diode 0 1u", "Iref diode 0 {scale * 1u}")
    fixture = re.sub(r"\blegexpo\b", "legexpo_fixed", fixture)
    fixture = re.sub(r"\b(reference|load|converter)\b", r"\1_fixed", fixture)
    if "{scale * 1u}" not in fixture:
        raise ValueError("benches/fixture.spice: no 1 uA reference to scale")
    return FIXED_BIAS + macro + fixture


def window_deck(header, netlist):
    control = []
    for scale in SCALES:
        name = f"{scale:.1f}".replace(".", "p")
        control += [f"alterparam scale = {scale}", "reset", "dc Vdrive 0.3 0.9 0.02",
                    f"wrdata window_{name}.txt v(xbench.vctrl) i(Vsense)"]
    body = fixed_converter((ROOT / "cells/legexpo.spice").read_text(), (ROOT / "benches/fixture.spice").read_text())
    return f"""scale scan: converter against its bias current
.include {header}
.include {netlist}
.param scale = 1
{body}
Vdd vdd 0 {{vdd}}
Vdrive drive 0 0.3
Vpd pdrive 0 0
xbench vdd drive pdrive iout converter_fixed
Vsense iout sense 0
xload sense 0 load_fixed

.control
{chr(10).join(control)}
.endc
.end
"""


def threshold_lines(name, width, length, series, branches):
    lines = [f"Iref_{name} vdd g_{name} 1u"]
    for branch in range(branches):
        nodes = [f"g_{name}"] + [f"n_{name}_{branch}_{index}" for index in range(1, series)] + ["0"]
        for index in range(series):
            lines.append(f"XM1_{name}_{branch}_{index} {nodes[index]} g_{name} {nodes[index + 1]} 0 "
                         f"sky130_fd_pr__nfet_01v8 W={width} L={length}")
    return lines + [f"V_{name} vdd d_{name} 0", f"XM2u_{name} d_{name} g_{name} m_{name} 0 {PAIR_UNIT}",
                    f"XM2l_{name} m_{name} g_{name} 0 0 {PAIR_UNIT}"]


def bandgap_lines(name, v0, current):
    return [f"Ith_{name} vdd t_{name} {current}", f"XMtu_{name} t_{name} t_{name} tm_{name} 0 {PAIR_UNIT}",
            f"XMtl_{name} tm_{name} t_{name} 0 0 {PAIR_UNIT}", f"E_{name} a_{name} t_{name} vdd 0 0",
            f"Vv0_{name} b_{name} a_{name} {v0}", f"V_{name} vdd d_{name} 0",
            f"XM2u_{name} d_{name} b_{name} m_{name} 0 {PAIR_UNIT}", f"XM2l_{name} m_{name} b_{name} 0 0 {PAIR_UNIT}"]


def candidate_deck(header):
    lines = []
    for name, sizes in THRESHOLD.items():
        lines += threshold_lines(name, *sizes)
    for name, (v0, current) in BANDGAP.items():
        lines += bandgap_lines(name, v0, current)
    names = list(THRESHOLD) + list(BANDGAP)
    return f"""scale scan: candidate references
.include {header}
Vdd vdd 0 {{vdd}}
{chr(10).join(lines)}

.control
op
print {" ".join(f"i(V_{name})" for name in names)}
.endc
.end
"""


def read_candidates(log, names):
    found = {}
    for name in names:
        match = re.search(rf"^i\(v_{name.lower()}\) = (\S+)", log, re.M)
        if not match:
            raise ValueError(f"candidates: no current for {name}")
        found[name] = float(match.group(1))
    return found


def run(folder, name, text):
    (folder / f"{name}.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True, timeout=1800)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0 or re.search(r"^error", log, re.M | re.I):
        raise ValueError(f"{name}: ngspice failed")
    return log


def main():
    try:
        header, netlist = (Path(os.environ[name]) for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
        folder = Path(os.environ.get("SIGNOFF_DIR", "."))
        sampled = os.environ.get("SIGNOFF_SEED") not in (None, "", "0")
        figures = {}
        if not sampled:
            run(folder, "window", window_deck(header, netlist))
            for scale in SCALES:
                name = f"{scale:.1f}".replace(".", "p")
                result = curve.figures(*read_columns(folder / f"window_{name}.txt", 2)[1], full=False)
                figures[f"span_db_{name}"] = result["span_db"]
                figures[f"deviation_db_{name}"] = result["deviation_db"]
        log = run(folder, "candidates", candidate_deck(header))
        for name, current in read_candidates(log, list(THRESHOLD) + list(BANDGAP)).items():
            figures[f"{name}_ua"] = current * 1e6
    except (KeyError, ValueError, OSError) as error:
        print(f"scale_scan: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
