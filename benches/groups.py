#!/usr/bin/env python3
"""Share of each device group in the mismatch sigma of Iout at 0.3, 0.6 and 0.9 V: the converter's
response to a threshold step on each set of identical devices, times the kit's own mismatch of one
device. Device names come from the schematic, so the bench runs with --schematic."""

import json
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from netlist import split_instance, subcircuit_bodies
from wrdata import read_columns

ROOT = Path(__file__).resolve().parent.parent
LEVELS = (0.3, 0.6, 0.9)  # V, control levels
STEP_V = 0.5e-3  # gate offset of a sensitivity run; a series voltage on a resistor
DRAWS = 200  # instances of each device in the mismatch deck
WORKERS = 4
KIT = "sky130_fd_pr__"
MOS = re.compile(r"sky130_fd_pr__[np]fet_01v8(_lvt)?", re.I)
RESISTOR = re.compile(r"sky130_fd_pr__res_high_po\w*", re.I)
DUT = "xbench.xdut"

# GROUPS
# (group, block, instance names); each squarer's groups are kept apart
GROUPS = [
    ("pair units", "squarer", r"X[AB]\d[UL]"),
    ("tail sinks", "squarer", r"XT[AB]\d"),
    ("feedback diode", "squarer", r"XFD\d+"),
    ("feedback sinks", "squarer", r"XF[AB]\d+"),
    ("Io1 collector", "squarer", r"XP\d+[AB]?|XPC\d+"),
    ("Io1 copy", "squarer", r"XQ\d+[AB]?|XQC\d+"),
    ("2x copy of Io1", "combiner", r"XMcp\d+[AB]?|XMpc\d+"),
    ("Io2 sink", "combiner", r"XMsk\d+|XMnc\d+"),
    ("Io2 sink cascode bias", "combiner", r"XMb\w+"),
    ("combiner output", "combiner", r"XMo"),
    ("followers", "ladder", r"XMfollow_\w+"),
    ("follower sources", "ladder", r"XMsource_\w+"),
    ("string", "ladder", r"XR\d+"),
    ("replica and string regulator", "ladder", r"XMfeed\w*|XMdiode\w*|XMcopy\w*|XMreturn\w*|XMshunt\w*"),
    ("input-level servo", "ladder", r"XMsense\w*|XMload\w*|XMdrive|XMfloor\w*|XMservo_diode\d+"),
    ("low-end clamp", "ladder", r"XMclamp\w*|XMlimit\w*"),
    ("scale reference", "bias", r"XMthreshold\w+|XMscale\w+"),
    ("bias lines", "bias", r"XMref|XMpn|XMp|XMnc|XMc|XMsw"),
]
OTHER = "power-down switches and the rest"

# CONVERTER AROUND THE MACRO
BENCH = """Vdd vdd 0 {vdd}
Vdrive drive 0 0.3
Vpd pdrive 0 0
xbench vdd drive pdrive iout converter
Vsense iout sense 0
xload sense 0 load"""


def group_of(path, block, instance):
    """Group name of one device; the squarer's groups carry the squarer's instance."""
    for name, owner, pattern in GROUPS:
        if owner == block and re.fullmatch(pattern, instance, re.I):
            if block == "squarer":
                return f"{name}, squarer {path.split('.')[-2][-1]}"
            return name
    return OTHER


class Flat:
    """The bench flattened to kit devices, so that every set of identical devices can get its own
    source at the top level."""

    def __init__(self, bodies):
        self.bodies = {name.lower(): body for name, body in bodies.items()}
        self.lines = []
        self.devices = []  # (path, block, instance, model, nodes, parameters)
        self.count = 0

    def node(self, prefix, mapping, name):
        if name == "0":
            return name
        return mapping.get(name, f"{prefix}.{name}" if prefix else name)

    def add(self, lines, prefix="", mapping=None, block=""):
        mapping = mapping or {}
        for line in lines:
            letter = line[0].lower()
            if letter == "x":
                instance, nodes, model, parameters = split_instance(line)
                nodes = [self.node(prefix, mapping, node) for node in nodes]
                path = f"{prefix}.{instance.lower()}" if prefix else instance.lower()
                if model.lower() in self.bodies:
                    body = self.bodies[model.lower()]
                    if len(body["ports"]) != len(nodes):
                        raise ValueError(f"{line}: {len(nodes)} nodes for {len(body['ports'])} ports")
                    self.add(body["lines"], path, dict(zip(body["ports"], nodes)), model.lower())
                elif model.lower().startswith(KIT):
                    self.devices.append((path, block, instance, model, nodes, parameters))
                else:
                    raise ValueError(f"{line}: subcircuit {model} is not defined")
            elif letter in "crvi":
                words = line.split()
                nodes = [self.node(prefix, mapping, node) for node in words[1:3]]
                name = words[0]
                if prefix:
                    self.count += 1
                    name = f"{letter}{self.count}_{name[1:]}"
                self.lines.append(" ".join([name] + nodes + words[3:]))
            else:
                raise ValueError(f"element that the flattener does not handle: {line}")


def clusters(devices):
    """Sets of identical devices in parallel (same model, nodes and sizes), in order."""
    found = {}
    for device in devices:
        path, block, instance, model, nodes, parameters = device
        if not path.startswith(DUT + ".") or not (MOS.fullmatch(model) or RESISTOR.fullmatch(model)):
            continue
        key = (path.rsplit(".", 1)[0], model.lower(), tuple(nodes), tuple(sorted(parameters)))
        found.setdefault(key, []).append(device)
    return list(found.values())


def unit_key(device):
    return (device[3].lower(), tuple(sorted(word.lower() for word in device[5] if word.lower().split("=")[0] in ("w", "l"))))


def sensitivity_lines(flat, groups):
    """Kit devices with a zero source on the gate of each MOS set and in series with each resistor."""
    lines = list(flat.lines)
    members = {id(device): index for index, group in enumerate(groups) for device in group}
    for device in flat.devices:
        path, block, instance, model, nodes, parameters = device
        nodes = list(nodes)
        if id(device) in members:
            index = members[id(device)]
            position = 1 if MOS.fullmatch(model) else 0
            nodes[position] = f"{nodes[position]}__s{index}"
        lines.append(" ".join([f"X{len(lines)}"] + nodes + [model] + parameters))
    for index, group in enumerate(groups):
        model, nodes = group[0][3], group[0][4]
        position = 1 if MOS.fullmatch(model) else 0
        lines.append(f"Vs{index} {nodes[position]}__s{index} {nodes[position]} dc 0")
    return lines


def sensitivity_deck(pre, lines, groups, chunk, worker):
    control = [f"dc Vdrive {LEVELS[0]} {LEVELS[-1]} {LEVELS[1] - LEVELS[0]}"]
    if worker == 0:
        control.append("wrdata base.txt i(Vsense)")
        drops = []
        for index, group in enumerate(groups):
            if RESISTOR.fullmatch(group[0][3]):
                node, other = group[0][4][0], group[0][4][1]
                across = f"v({node}__s{index})" + ("" if other == "0" else f" - v({other})")
                control.append(f"let drop{index} = {across}")
                drops.append(f"drop{index}")
        if drops:
            control.append("wrdata drops.txt " + " ".join(drops))
    for index in chunk:
        control += [f"alter Vs{index} dc = {STEP_V}", f"dc Vdrive {LEVELS[0]} {LEVELS[-1]} {LEVELS[1] - LEVELS[0]}",
                    f"wrdata step{index}.txt i(Vsense)", f"alter Vs{index} dc = 0", "destroy all"]
    return "\n".join([f"converter with a step on each device set, part {worker}", pre, *lines,
                      ".control", *control, ".endc", ".end", ""])


def mismatch_deck(header_text, units):
    """Many instances of each device of the macro, each alone, with the kit's mismatch drawn."""
    lines = [header_text.replace("MC_MM_SWITCH=0", "MC_MM_SWITCH=1"), "Vunit top 0 1.8"]
    control = ["op"]
    for index, (model, sizes) in enumerate(units):
        nodes = []
        for draw in range(DRAWS):
            node = f"u{index}_{draw}"
            if RESISTOR.fullmatch(model):
                lines += [f"Iu{index}_{draw} 0 {node} 1u", f"Xu{index}_{draw} {node} 0 0 {model} {' '.join(sizes)}"]
            elif model.lower().startswith("sky130_fd_pr__pfet"):
                lines += [f"Iu{index}_{draw} {node} 0 100n", f"Xu{index}_{draw} {node} {node} top top {model} {' '.join(sizes)}"]
            else:
                lines += [f"Iu{index}_{draw} top {node} 100n", f"Xu{index}_{draw} {node} {node} 0 0 {model} {' '.join(sizes)}"]
            nodes.append(f"v({node})")
        control.append(f"wrdata unit{index}.txt " + " ".join(nodes))
    return "\n".join(["each device of the macro with its mismatch drawn", *lines, ".control", *control, ".endc", ".end", ""])


def unit_sigma(values, resistor):
    """Threshold sigma (V) of a MOS from its diode voltages, or relative sigma of a resistor."""
    values = np.asarray(values, dtype=float)
    if len(values) < 20 or not np.all(np.isfinite(values)):
        raise ValueError("too few draws")
    sigma = float(np.std(values, ddof=1))
    if sigma <= 0:
        raise ValueError("the draws do not differ, so no mismatch was drawn")
    return sigma / abs(float(np.mean(values))) if resistor else sigma


def to_db(current):
    current = np.asarray(current, dtype=float)
    if np.any(current <= 0):
        raise ValueError("output current is not positive")
    return 20 * np.log10(current)


def group_sigmas(base, steps, sizes, sigmas, drops, names):
    """Sigma of Iout in dB at each level, for each group, from the response of each set of N
    identical devices to a common step: each device moves Iout by 1/N of it, so the set adds
    (response sigma)^2 / N to the variance. A resistor's step is a series voltage, taken as a
    share of the voltage across it. Each set's own one-sigma move is kept with its sign, so
    that figures spanning two levels (the span) can be summed."""
    variance, each = {}, []
    for index, name in enumerate(names):
        response = (to_db(steps[index]) - to_db(base)) / STEP_V
        if drops is not None and index in drops:
            response = response * np.asarray(drops[index])
        signed = response * sigmas[index] / math.sqrt(sizes[index])
        variance[name] = variance.get(name, 0.0) + signed**2
        each.append(signed)
    return {name: np.sqrt(value) for name, value in variance.items()}, each


def run(folder, name, text):
    (folder / f"{name}.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True, timeout=3600)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise ValueError(f"{name}: ngspice exited with {done.returncode}")
    for line in (done.stdout + done.stderr).splitlines():
        if line.lower().startswith("error") or "aborted" in line.lower():
            raise ValueError(f"{name}: {line.strip()}")


def table(sigma, levels=LEVELS):
    total = {level: math.sqrt(sum(values[index] ** 2 for values in sigma.values())) for index, level in enumerate(levels)}
    rows = sorted(sigma.items(), key=lambda item: -item[1][0])
    lines = ["| Group | " + " | ".join(f"{level} V, dB" for level in levels) + " | share at 0.3 V |", "|---|" + "---|" * (len(levels) + 1)]
    for name, values in rows:
        lines.append(f"| {name} | " + " | ".join(f"{value:.3f}" for value in values) + f" | {100 * values[0] ** 2 / total[levels[0]] ** 2:.0f}% |")
    lines.append("| all, root sum | " + " | ".join(f"{total[level]:.3f}" for level in levels) + " | 100% |")
    return "\n".join(lines) + "\n", total


def bench(folder, header, netlist):
    bodies = subcircuit_bodies("\n".join(Path(path).read_text() for path in (netlist, ROOT / "cells/legexpo.spice", ROOT / "benches/fixture.spice")))
    for needed in ("legexpo", "squarer", "core", "converter"):
        if needed not in bodies:
            raise ValueError(f"subcircuit {needed} is missing from the netlist")
    flat = Flat(bodies)
    flat.add([line for line in BENCH.splitlines()])
    groups = clusters(flat.devices)
    if not groups:
        raise ValueError("no device of the macro was found")
    found = {group_of(group[0][0], group[0][1], group[0][2]).split(",")[0] for group in groups}
    missing = [name for name, _, _ in GROUPS if name not in found]
    if missing:
        raise ValueError(f"no device found for {', '.join(missing)}, so the netlist is not the schematic's")

    header_text = Path(header).read_text()
    units = sorted({unit_key(group[0]) for group in groups})
    run(folder, "mismatch", mismatch_deck(header_text, units))
    unit_sigmas = {}
    for index, key in enumerate(units):
        _, columns = read_columns(folder / f"unit{index}.txt", DRAWS)
        unit_sigmas[key] = unit_sigma([column[0] for column in columns], RESISTOR.fullmatch(key[0]) is not None)

    pre = f".include {header}"
    lines = sensitivity_lines(flat, groups)
    chunks = [list(range(len(groups)))[worker::WORKERS] for worker in range(WORKERS)]
    with ThreadPoolExecutor(WORKERS) as pool:
        list(pool.map(lambda worker: run(folder, f"steps{worker}", sensitivity_deck(pre, lines, groups, chunks[worker], worker)), range(WORKERS)))

    _, (base,) = read_columns(folder / "base.txt", 1)
    if len(base) != len(LEVELS):
        raise ValueError("base.txt does not hold the control levels")
    steps = [read_columns(folder / f"step{index}.txt", 1)[1][0] for index in range(len(groups))]
    resistors = [index for index, group in enumerate(groups) if RESISTOR.fullmatch(group[0][3])]
    drops = None
    if resistors:
        _, columns = read_columns(folder / "drops.txt", len(resistors))
        drops = dict(zip(resistors, columns))
    names = [group_of(group[0][0], group[0][1], group[0][2]) for group in groups]
    sigma, each = group_sigmas(base, steps, [len(group) for group in groups], [unit_sigmas[unit_key(group[0])] for group in groups], drops, names)

    text, total = table({name: list(values) for name, values in sigma.items()})
    (folder / "groups.md").write_text(text)
    units_text = {f"{model} {' '.join(sizes)}": value for (model, sizes), value in unit_sigmas.items()}
    (folder / "groups.json").write_text(json.dumps({"sigma_db": {name: list(values) for name, values in sigma.items()},
                                                    "unit_sigma": units_text, "iout_a": list(base),
                                                    "sets": [{"group": name, "devices": [device[0] for device in group], "sigma_db": list(values)}
                                                             for name, group, values in zip(names, groups, each)]}, indent=1))
    return total


def main():
    try:
        header, netlist = (Path(os.environ[name]) for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
        folder = Path(os.environ.get("SIGNOFF_DIR", "."))
        for stale in list(folder.glob("*.txt")) + list(folder.glob("groups.*")):
            stale.unlink()
        (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
        total = bench(folder, header, netlist)
    except (KeyError, OSError, ValueError, subprocess.TimeoutExpired) as error:
        print(f"groups: {error}", file=sys.stderr)
        return 1
    for level, value in total.items():
        print(f"sigma_db_{level:.1f}".replace(".", "p") + f" = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
