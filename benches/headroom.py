#!/usr/bin/env python3
"""Saturation margin of every conducting device in the macro at both ends of the control range,
from one operating point at each. The core comes from $SIGNOFF_NETLIST alone, drawn or not."""

import os
import re
import subprocess
import sys
from pathlib import Path

from netlist import split_instance, subcircuit_bodies

ROOT = Path(__file__).resolve().parent.parent
LEVELS = ("cells/legexpo.spice", "benches/fixture.spice")
MOS = re.compile(r"sky130_fd_pr__[np]fet_\w+", re.I)
KIT = "sky130_fd_pr__"
PORTS = ".ports"  # stands in the instance list for the subcircuit's own ports

# SWITCHES
# Switches and the pd buffer run in triode or off by design. They are found by their terminals,
# because the extraction renumbers the devices: a gate on a power-down line, or a channel
# between a rail and the net that it switches (the shunt's supply switch, the release sinks
# that hold the output gate at vss).
SWITCH_GATES = {"pd", "pdh", "pdl"}
SWITCH_CHANNELS = [{"shunt_source", "vdd"}, {"out_gate", "vss"}]
LEAST_CURRENT = 10e-9  # A; below this a device is taken as off
CONTROLS = (0.3, 0.9)  # V; the servo lifts the common mode most at 0.3 V, the control follower is fullest at 0.9 V


def subcircuits(text):
    """Map each subcircuit name to its instance lines as (name, nodes, model)."""
    found = {}
    for name, body in subcircuit_bodies(text).items():
        found[name] = [(PORTS, body["ports"], PORTS)]
        for line in body["lines"]:
            if line.lower().startswith("x"):
                instance, nodes, model, _ = split_instance(line)
                found[name].append((instance.lower(), nodes, model.lower()))
    return found


def stacks(instances):
    """Pairs of MOS names that form a series stack: the same gate, joined drain to source at a
    node that nothing else touches. Extraction may give either end of a device as its drain,
    so the pair is found without its order."""
    touches = {}
    for name, nodes, model in instances:
        for index, node in enumerate(nodes):
            if MOS.fullmatch(model) and len(nodes) == 4 and index in (0, 2):
                touches.setdefault(node, []).append(name)
            else:
                touches.setdefault(node, []).append(None)
    gates = {name: nodes[1] for name, nodes, model in instances if MOS.fullmatch(model) and len(nodes) == 4}
    pairs = []
    for node, names in touches.items():
        if len(names) == 2 and None not in names and names[0] != names[1] and gates[names[0]] == gates[names[1]]:
            pairs.append(tuple(names))
    return pairs


def devices(cells, top, prefix):
    """Hierarchical paths and models of every MOS below top, as ngspice names them."""
    if top not in cells:
        raise ValueError(f"subcircuit {top} is not defined")
    for name, _, model in cells[top]:
        path = f"{prefix}.{name}"
        if model == PORTS:
            continue
        if MOS.fullmatch(model):
            yield path, model
        elif model.startswith(KIT):
            continue
        elif model in cells:
            yield from devices(cells, model, path)
        else:
            raise ValueError(f"{path}: unknown subcircuit {model}")


def switches(cells, top, prefix):
    """Hierarchical paths of the MOS below top that work as switches, by their terminals."""
    for name, nodes, model in cells[top]:
        path = f"{prefix}.{name}"
        if MOS.fullmatch(model) and len(nodes) == 4:
            drain, gate, source = (node.lower() for node in nodes[:3])
            if gate in SWITCH_GATES or {drain, source} in SWITCH_CHANNELS:
                yield path
        elif model in cells:
            yield from switches(cells, model, path)


def stacked_paths(cells, top, prefix):
    """Series stacks below top as pairs of hierarchical paths."""
    for first, second in stacks(cells[top]):
        yield f"{prefix}.{first}", f"{prefix}.{second}"
    for name, _, model in cells[top]:
        if model in cells:
            yield from stacked_paths(cells, model, f"{prefix}.{name}")


def deck(header, netlist, listing):
    probes = []
    for index, (path, model) in enumerate(listing):
        vector = f"@m.{path}.m{model}"
        probes.append(f"let vds{index} = {vector}[vds]\nlet vdsat{index} = {vector}[vdsat]\nlet id{index} = {vector}[id]")
        probes.append(f'echo "device $level {path} $&vds{index} $&vdsat{index} $&id{index}"')
    includes = "\n".join(f".include {ROOT / level}" for level in LEVELS)
    levels = " ".join(str(level) for level in CONTROLS)
    return f"""saturation margin at vctrl = {levels} V
.include {header}
.include {netlist}
{includes}
Vdd vdd 0 {{vdd}}
Vdrive drive 0 {CONTROLS[0]}
Vpd pdrive 0 0
xbench vdd drive pdrive iout converter
xload iout 0 load
.control
foreach level {levels}
alter Vdrive dc = $level
op
{chr(10).join(probes)}
end
.endc
.end
"""


def margins(output, listing):
    """Vds - Vdsat, current and |Vds| of each listed device at each control level from the echo
    lines, in volts and amperes, keyed by (level, path)."""
    values = {}
    for line in output.splitlines():
        words = line.split()
        if words[:1] == ["device"]:
            if len(words) != 6:
                raise ValueError(f"unparsed device line: {line}")
            try:
                level = float(words[1])
                vds, vdsat, current = (float(word) for word in words[3:])
            except ValueError:
                raise ValueError(f"unparsed device line: {line}") from None
            values[(level, words[2])] = (abs(vds) - abs(vdsat), abs(current), abs(vds))
    missing = [(level, path) for level in CONTROLS for path, _ in listing if (level, path) not in values]
    if missing:
        raise ValueError(f"no operating point for {len(missing)} devices, first {missing[0][1]} at {missing[0][0]} V")
    return values


def worst(values, level=None, pairs=(), skip=frozenset()):
    """The least margin, as ((level, path), margin), among devices that conduct and must be
    saturated, at one control level or at all; switches in skip are not judged. Of each series
    stack only the part with the larger Vds is judged; the other runs in triode by design."""
    skipped = set()
    for at in {key[0] for key in values}:
        for first, second in pairs:
            if (at, first) in values and (at, second) in values:
                lower = first if values[(at, first)][2] < values[(at, second)][2] else second
                skipped.add((at, lower))
    judged = {
        key: value[0]
        for key, value in values.items()
        if (level is None or key[0] == level)
        and key not in skipped
        and value[1] >= LEAST_CURRENT
        and key[1] not in skip
    }
    if not judged:
        raise ValueError("no device to judge")
    key = min(judged, key=judged.get)
    return key, judged[key]


def main():
    try:
        header, netlist = (Path(os.environ[name]) for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
        folder = Path(os.environ.get("SIGNOFF_DIR", "."))
        text = "\n".join(path.read_text() for path in [netlist] + [ROOT / level for level in LEVELS])
        cells = subcircuits(text)
        listing = list(devices(cells, "legexpo", "xbench.xdut"))
        pairs = list(stacked_paths(cells, "legexpo", "xbench.xdut"))
        skip = set(switches(cells, "legexpo", "xbench.xdut"))
        (folder / "headroom.sp").write_text(deck(header, netlist, listing))
        (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
        run = subprocess.run(["ngspice", "-b", "headroom.sp"], cwd=folder, capture_output=True, text=True, timeout=600)
        (folder / "headroom.log").write_text(run.stdout + run.stderr)
        if run.returncode != 0:
            raise ValueError(f"ngspice exited with {run.returncode}")
        values = margins(run.stdout, listing)
        least = [worst(values, level, pairs, skip) for level in CONTROLS]
        (level, path), margin = min(least, key=lambda found: found[1])
    except (KeyError, OSError, ValueError, subprocess.TimeoutExpired) as error:
        print(f"headroom: {error}", file=sys.stderr)
        return 1
    print(f"least margin in {path} at vctrl = {level} V")
    for ((at, _), each), name in zip(least, ("low", "high")):
        print(f"sat_margin_{name}_mv = {each * 1e3:.1f}")
    print(f"sat_margin_mv = {margin * 1e3:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
