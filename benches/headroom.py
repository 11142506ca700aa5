#!/usr/bin/env python3
"""Saturation margin of every conducting device in the macro at both ends of the control range,
from one operating point at each. The core comes from $SIGNOFF_NETLIST alone, drawn or not."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LEVELS = ("cells/legexpo.spice", "benches/fixture.spice")
MOS = re.compile(r"sky130_fd_pr__[np]fet_\w+", re.I)
KIT = "sky130_fd_pr__"

# switches and the pd buffer run in triode or off by design
NOT_SATURATED = re.compile(r"sw|inv", re.I)
LEAST_CURRENT = 10e-9  # A; below this a device is taken as off
CONTROLS = (0.3, 0.9)  # V; the servo lifts the common mode most at 0.3 V, the control follower is fullest at 0.9 V


def subcircuits(text):
    """Map each subcircuit name to its instance lines as (name, nodes, model)."""
    lines = []
    for raw in text.splitlines():
        line = re.split(r";|\s\$", raw)[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    found, current = {}, None
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = found.setdefault(words[1].lower(), [])
        elif keyword == ".ends":
            current = None
        elif current is not None and keyword.startswith("x"):
            positional = [word for word in words[1:] if "=" not in word]
            if not positional:
                raise ValueError(f"instance without a model: {line}")
            current.append((keyword, positional[:-1], positional[-1].lower()))
    return found


def stacked(instances):
    """Names of the MOS that sit below another with the same gate: the lower parts of a long
    device drawn as a series stack, which run in triode by design."""
    tops = {(nodes[2], nodes[1]) for _, nodes, model in instances if MOS.fullmatch(model) and len(nodes) == 4}
    return {name for name, nodes, model in instances if MOS.fullmatch(model) and len(nodes) == 4 and (nodes[0], nodes[1]) in tops}


def devices(cells, top, prefix):
    """Hierarchical paths and models of every MOS below top, as ngspice names them,
    leaving out the lower parts of series stacks."""
    if top not in cells:
        raise ValueError(f"subcircuit {top} is not defined")
    lower = stacked(cells[top])
    for name, _, model in cells[top]:
        path = f"{prefix}.{name}"
        if MOS.fullmatch(model):
            if name not in lower:
                yield path, model
        elif model.startswith(KIT):
            continue
        elif model in cells:
            yield from devices(cells, model, path)
        else:
            raise ValueError(f"{path}: unknown subcircuit {model}")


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
    """Vds - Vdsat of each listed device at each control level from the echo lines, in volts,
    with its current, keyed by (level, path)."""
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
            values[(level, words[2])] = (abs(vds) - abs(vdsat), abs(current))
    missing = [(level, path) for level in CONTROLS for path, _ in listing if (level, path) not in values]
    if missing:
        raise ValueError(f"no operating point for {len(missing)} devices, first {missing[0][1]} at {missing[0][0]} V")
    return values


def worst(values, level=None):
    """The least margin, as ((level, path), margin), among devices that conduct and must be
    saturated, at one control level or at all."""
    judged = {
        key: margin
        for key, (margin, current) in values.items()
        if (level is None or key[0] == level)
        and current >= LEAST_CURRENT
        and not NOT_SATURATED.search(key[1].rsplit(".", 1)[-1])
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
        listing = list(devices(subcircuits(text), "legexpo", "xbench.xdut"))
        (folder / "headroom.sp").write_text(deck(header, netlist, listing))
        (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
        run = subprocess.run(["ngspice", "-b", "headroom.sp"], cwd=folder, capture_output=True, text=True, timeout=600)
        (folder / "headroom.log").write_text(run.stdout + run.stderr)
        if run.returncode != 0:
            raise ValueError(f"ngspice exited with {run.returncode}")
        values = margins(run.stdout, listing)
        least = [worst(values, level) for level in CONTROLS]
        (level, path), margin = worst(values)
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
