#!/usr/bin/env python3
"""Loop gain of the ladder's string regulator (replica copy, shunt, compensation capacitor to vdd)
from a Tian probe between the string's replica tap and the copy's sources, at both ends of the
control range."""

import os
import re
import subprocess
import sys
from pathlib import Path

from tian import phase_margin, read_loop

ROOT = Path(__file__).resolve().parent.parent
FIXTURE = ROOT / "benches/fixture.spice"
CONTROLS = ("0.3", "0.9")  # V
COPY = re.compile(r"xmcopy\d+_(upper|lower)", re.I)
COPY_UNITS = 8  # four copy units, two halves each


def opened_ladder(netlist):
    """Copy of the ladder subcircuit as ladder_opened, with the copy's sources and wells moved
    from the replica tap to a new port replica_loop, so the probe can sit between the two."""
    match = re.search(r"^\.subckt\s+ladder\s(.*?)^\.ends\b[^\n]*", netlist, re.I | re.M | re.S)
    if not match:
        raise ValueError("no ladder subcircuit in the netlist")
    lines = match.group(0).splitlines()
    header = lines[0].split()
    if "replica" in (word.lower() for word in header):
        raise ValueError("replica is already a port of the ladder")
    opened = [" ".join([header[0], "ladder_opened"] + header[2:] + ["replica", "replica_loop"])]
    moved = 0
    for line in lines[1:]:
        words = line.split()
        if words and COPY.fullmatch(words[0]):
            nodes = ["replica_loop" if word.lower() == "replica" else word for word in words[1:5]]
            if nodes == words[1:5]:
                raise ValueError(f"{words[0]} does not touch the replica tap")
            line = " ".join([words[0]] + nodes + words[5:])
            moved += 1
        opened.append(line)
    if moved != COPY_UNITS:
        raise ValueError(f"found {moved} copy devices, expected {COPY_UNITS}")
    opened[-1] = ".ends ladder_opened"
    return "\n".join(opened) + "\n"


def deck(header, netlist_path, ladder):
    return f"""string regulator loop gain
.include {header}
.include {netlist_path}
.include {FIXTURE}
{ladder}
.subckt opened vdd drive replica replica_loop
xref vdd ibias reference
Vpd pd 0 0
Rdrive drive vctrl 10k
xbias vdd 0 ibias pd nbias pbias pcas pdh pdl bias
xladder vdd 0 vctrl pbias nbias pdh pdl t1a t1b t2a t2b vc vr1 vr2 servo servo replica replica_loop ladder_opened
xcore vdd 0 vc vr1 vr2 nbias pcas io1g1 io1g2 fb1 fb1 fb2 fb2 t1a t1b t2a t2b core
xcombiner vdd 0 io1g1 fb2 iout pbias nbias pcas pdh pdl combiner
xload iout 0 load
.ends

Vdd vdd 0 {{vdd}}
Vdrive drive 0 {CONTROLS[0]}
xvoltage vdd drive string_v copy_v opened
Vprobe_v copy_v string_v dc 0 ac 1
xcurrent vdd drive string_i copy_i opened
Vprobe_i copy_i string_i dc 0 ac 0
Iprobe_i 0 copy_i dc 0 ac 1

.control
foreach level {" ".join(CONTROLS)}
  alter Vdrive dc = $level
  ac dec 40 10 100meg
  let voltage_ratio = -v(string_v) / v(copy_v)
  let forward = -i(Vprobe_i)
  let current_ratio = -forward / (forward + 1)
  let loop = (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)
  let loop_real = real(loop)
  let loop_imaginary = imag(loop)
  wrdata loop_{{$level}}.txt loop_real loop_imaginary
end
.endc
.end
"""


def figures(folder):
    """Figures of each control level and the least phase margin, from the loop files."""
    found = {}
    for level in CONTROLS:
        dc_gain, crossing, margin = phase_margin(*read_loop(folder / f"loop_{level}.txt"))
        name = level.replace(".", "p")
        found[f"dc_gain_{name}"] = dc_gain
        found[f"ugf_{name}_khz"] = crossing / 1e3
        found[f"pm_{name}_deg"] = margin
    found["phase_margin_deg"] = min(found[f"pm_{level.replace('.', 'p')}_deg"] for level in CONTROLS)
    return found


def main():
    try:
        header, netlist = (Path(os.environ[name]) for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
        folder = Path(os.environ.get("SIGNOFF_DIR", "."))
        for stale in folder.glob("loop_*.txt"):
            stale.unlink()
        (folder / "regulator.sp").write_text(deck(header, netlist, opened_ladder(netlist.read_text())))
        (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
        run = subprocess.run(["ngspice", "-b", "regulator.sp"], cwd=folder, capture_output=True, text=True, timeout=600)
        (folder / "regulator.log").write_text(run.stdout + run.stderr)
        if run.returncode != 0:
            raise ValueError(f"ngspice exited with {run.returncode}")
        found = figures(folder)
    except (KeyError, OSError, ValueError, subprocess.TimeoutExpired) as error:
        print(f"regulator: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
