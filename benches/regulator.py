#!/usr/bin/env python3
"""Loop gain of the ladder's string regulator (replica copy, shunt, compensation capacitor to vdd)
from a Tian probe at the ladder's replica port pair, at both ends of the control range, in the
converter or on the ladder alone."""

import argparse
import os
import subprocess
import sys
from pathlib import Path

from tian import phase_margin, read_loop

ROOT = Path(__file__).resolve().parent.parent
FIXTURE = ROOT / "benches/fixture.spice"
CONTROLS = ("0.3", "0.9")  # V

# The loop opened at the ladder's port pair: replica is the string's replica tap and
# replica_loop the copy units' sources and p-well, which the macro ties.
CONVERTER = """xref vdd ibias reference
Vpd pd 0 0
Rdrive drive vctrl 10k
xbias vdd 0 ibias pd nbias pbias pcas pdh pdl threshold bias
xladder vdd 0 vctrl pbias nbias pdh pdl t1a t1b t2a t2b vc vr1 vr2 servo servo replica replica_loop servo_zero ladder
xcore vdd 0 vc vr1 vr2 nbias pcas io1g1 io1g2 fb1 fb1 fb2 fb2 t1a t1b t2a t2b pin nin core
xcombiner vdd 0 io1g1 fb2 pin nin iout nbias pcas pdh pdl combiner
xwires 0 nbias pbias pcas pdh pdl threshold vc vr1 vr2 t1a t1b t2a t2b io1g1 io1g2 fb2 pin nin vctrl iout servo_zero legexpo_wires
xload iout 0 load"""

# The ladder alone, powered up: pbias and nbias from diodes of the bias block's units at 1 uA,
# the tails at the 0.2 V where the servo holds the lowest, and the follower sources' gate on a
# diode of one follower branch at 1 uA. The servo is open without the core, so its output is
# left to its own diodes.
ALONE = """Ipbias pbias 0 1u
XMpbias pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=8 as=2.32 ad=2.32 ps=16.58 pd=16.58
Inbias vdd nbias 1u
XMnbias nbias nbias 0 0 sky130_fd_pr__nfet_01v8 W=8 L=8 as=2.32 ad=2.32 ps=16.58 pd=16.58
Vpdh pdh 0 0
Vpdl pdl 0 {vdd}
Vtails tail 0 0.2
Isin sin 0 1u
XMsin0 sin sin vdd vdd sky130_fd_pr__pfet_01v8 W=12 L=6 as=3.48 ad=3.48 ps=24.58 pd=24.58
XMsin1 sin sin vdd vdd sky130_fd_pr__pfet_01v8 W=12 L=6 as=3.48 ad=3.48 ps=24.58 pd=24.58
Rdrive drive vctrl 10k
xladder vdd 0 vctrl pbias nbias pdh pdl tail tail tail tail vc vr1 vr2 sout sin replica replica_loop servo_zero ladder"""


def deck(header, netlist_path, alone):
    body = ALONE if alone else CONVERTER
    return f"""string regulator loop gain
.include {header}
.include {netlist_path}
.include {FIXTURE}
.subckt opened vdd drive replica replica_loop
{body}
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


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--alone", action="store_true", help="the ladder alone, not in the converter")
    options = parser.parse_args(argv)
    try:
        header, netlist = (Path(os.environ[name]) for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
        folder = Path(os.environ.get("SIGNOFF_DIR", "."))
        for stale in folder.glob("loop_*.txt"):
            stale.unlink()
        (folder / "regulator.sp").write_text(deck(header, netlist, options.alone))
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
