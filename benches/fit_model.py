#!/usr/bin/env python3
"""Model bench: each block simulated on its own at the corner, the model's parameters taken from
those runs, and the model's dB curve held against the whole converter's sweep."""

import json
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import curve  # noqa: E402
from model import legexpo  # noqa: E402
from wrdata import read_columns  # noqa: E402

BOLTZMANN = 1.380649e-23
STEP = 0.01  # V, sweep step of the converter and of the squarers' path
TOP = 1.0  # V, end of those sweeps; the figures need 0.9 V, and every point costs about 0.4 s
SHIFT_POINTS = np.round(np.arange(0.0, 1.0001, 0.05), 3)  # V, control levels of the shift tables
REFERENCE_LEVEL = 0.6  # V, control level whose inputs the range and combiner runs start from
RANGE_SWEEP = 0.6  # V, largest |Vin| of the range runs
EDGES = np.arange(0.2, 0.5501, 0.0025)  # V, edges tried in the range fit
COMBINER_SWEEPS = ((-0.15, 0.45), (-0.40, 0.20))  # V, Vin of squarer 1, then of squarer 2
NOISE_SWEEP = "dec 10 1 1meg"
RESISTOR_NOISE_WINDOW = (0.8, 1.25)  # res_high_po density against 4kTR
TAILS = ("t1a", "t1b", "t2a", "t2b")
UNIT = "sky130_fd_pr__res_high_po_0p35 l=12.12"  # the ladder's string unit


def preamble(header, netlist):
    return (f".include {header}\n.include {netlist}\n.include {ROOT / 'cells/legexpo.spice'}\n"
            f".include {ROOT / 'benches/fixture.spice'}\n")


def noise_lines(analyses, earlier=0):
    """Control lines for .noise analyses that follow earlier ones in the same deck, each written
    to its own file. ngspice numbers its noise plots in pairs, so the n-th spectrum is plot
    noise(2n - 1)."""
    lines = []
    for index, (output, source, target) in enumerate(analyses, start=earlier):
        lines += [f"noise {output} {source} {NOISE_SWEEP}", f"setplot noise{2 * index + 1}",
                  f"wrdata {target} onoise_spectrum", "setplot const"]
    return lines


def control_block(lines):
    return "\n".join([".control", *lines, ".endc", ".end", ""])


def run(folder, name, text):
    """Run one deck in the bench folder; a failed run raises."""
    (folder / f"{name}.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True, timeout=900)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0:
        raise ValueError(f"{name}: ngspice exited with {done.returncode}")
    for line in log.splitlines():
        if line.lower().startswith("error") or "aborted" in line.lower():
            raise ValueError(f"{name}: {line.strip()}")


def spectrum(path):
    """Frequency and power density (unit^2/Hz) from a wrdata file of onoise_spectrum."""
    frequency, (density,) = read_columns(path, 1)
    if len(frequency) < 20:
        raise ValueError(f"{path}: only {len(frequency)} frequencies")
    return frequency, density**2


def level_name(level):
    return f"{level:.1f}".replace(".", "p")


# CONVERTER: TRANSFER CURVE, LADDER LEVELS, OUTPUT NOISE
def converter_deck(pre):
    dut = "xbench.xdut"
    probes = ["v(xbench.vctrl)", "i(Vsense)"] + [f"v({dut}.{node})" for node in ("vc", "vr1", "vr2")]
    probes += [f"v({dut}.xladder.{node})" for node in ("tap1", "tap2")]
    probes += [f"v({dut}.{node})" for node in TAILS + ("io1g1", "fb2")]
    analyses = []
    for level in legexpo.LEVELS:
        name = level_name(level)
        analyses += [("v(noise_out)", "Vdrive", f"noise_converter_{name}.txt"),
                     (f"v({dut}.vc,{dut}.vr1)", "Vdrive", f"noise_input1_{name}.txt"),
                     (f"v({dut}.vc,{dut}.vr2)", "Vdrive", f"noise_input2_{name}.txt"),
                     (f"v({dut}.vr2,{dut}.vr1)", "Vdrive", f"noise_taps_{name}.txt")]
    control = [f"dc Vdrive 0 {TOP} {STEP}", "wrdata converter.txt " + " ".join(probes)]
    for index, level in enumerate(legexpo.LEVELS):
        control.append(f"alter Vdrive dc = {level}")
        control += noise_lines(analyses[4 * index:4 * index + 4], 4 * index)
    return f"""converter transfer curve, ladder levels and noise
{pre}
.options sparse
Vdd vdd 0 {{vdd}}
Vdrive drive 0 dc 0 ac 1
Vpd pdrive 0 0
xbench vdd drive pdrive iout converter
Vsense iout sense 0
xload sense 0 load
Hnoise noise_out 0 Vsense 1

{control_block(control)}"""


def read_converter(folder):
    _, columns = read_columns(folder / "converter.txt", 13)
    names = ("vctrl", "iout", "vc", "vr1", "vr2", "tap1", "tap2") + TAILS + ("io1g1", "fb2")
    table = dict(zip(names, columns))
    vctrl = table["vctrl"]
    if len(vctrl) < 50 or vctrl[0] > 0.01 or vctrl[-1] < TOP - 1e-6:
        raise ValueError(f"converter.txt: the sweep must run from 0 V to {TOP} V")
    return table


def ladder_parameters(converter):
    vctrl = converter["vctrl"]
    taps = {name: float(np.median(converter[name][(vctrl >= curve.LOW) & (vctrl <= curve.HIGH)])) for name in ("tap1", "tap2")}
    shift_tap1 = np.interp(SHIFT_POINTS, vctrl, converter["vr1"]) - taps["tap1"]
    shift_tap2 = np.interp(SHIFT_POINTS, vctrl, converter["vr2"]) - taps["tap2"]
    shift_control = np.interp(SHIFT_POINTS, vctrl, converter["vc"]) - SHIFT_POINTS
    return {"tap1": taps["tap1"], "tap2": taps["tap2"], "clamp": float(converter["vc"][0]),
            "control": SHIFT_POINTS.tolist(), "shift_control": shift_control.tolist(),
            "shift_tap1": shift_tap1.tolist(), "shift_tap2": shift_tap2.tolist()}


# SQUARERS
def core_lines(vc, vr1, vr2):
    return f"""xref vdd ibias reference
Vpd pd 0 0
xbias vdd 0 ibias pd nbias pbias pcas pdh pdl threshold bias
Bvc vc 0 V = {vc}
Bvr1 vr1 0 V = {vr1}
Bvr2 vr2 0 V = {vr2}
xcore vdd 0 vc vr1 vr2 nbias pcas io1g1 io1g2 fbo1 fb1 fbo2 fb2 t1a t1b t2a t2b pin nin core
Vloop1 fbo1 fb1 0
Vloop2 fbo2 fb2 0
xcombiner vdd 0 io1g1 fb2 pin nin iout nbias pcas pdh pdl combiner
Vsense iout sense 0
xload sense 0 load"""


def table_of(vctrl, values):
    return "pwl(v(drive), " + ", ".join(f"{x:.4f}, {y:.6f}" for x, y in zip(vctrl, values)) + ")"


def path_deck(pre, converter):
    """Both squarers on the levels that the ladder gives them over the sweep, and their noise at
    the noise levels; Io is the current of the Io1 copy that closes each feedback."""
    vctrl = converter["vctrl"]
    inputs = [table_of(vctrl, converter[name]) for name in ("vc", "vr1", "vr2")]
    analyses = []
    for level in legexpo.LEVELS:
        name = level_name(level)
        analyses += [("v(io1_sense)", "Vdrive", f"noise_squarer1_{name}.txt"),
                     ("v(io2_sense)", "Vdrive", f"noise_squarer2_{name}.txt")]
    control = [f"dc Vdrive 0 {TOP} {STEP}", "wrdata path.txt v(vc) v(vr1) v(vr2) i(Vloop1) i(Vloop2)"]
    for index, level in enumerate(legexpo.LEVELS):
        control.append(f"alter Vdrive dc = {level}")
        control += noise_lines(analyses[2 * index:2 * index + 2], 2 * index)
    return f"""squarers on the ladder's levels
{pre}
.options sparse
Vdd vdd 0 {{vdd}}
Vdrive drive 0 dc 0 ac 1
{core_lines(*inputs)}
Hio1 io1_sense 0 Vloop1 1
Hio2 io2_sense 0 Vloop2 1

{control_block(control)}"""


def range_deck(pre, squarer, vref, tail):
    """One squarer swept over +-RANGE_SWEEP with its lower tail held at its level in the
    converter, as the input-level servo holds it."""
    tails = f"v(t{squarer}a), v(t{squarer}b)"
    levels = {"vr1": "v(vc) - 0.1", "vr2": "v(vc) - 0.1"}
    levels[f"vr{squarer}"] = f"{vref:.6f} + 0.6*tanh(100*({tail:.4f} - min({tails})))"
    return f"""squarer {squarer} over its range
{pre}
Vdd vdd 0 {{vdd}}
Vdiff diff 0 0
{core_lines(f"v(vr{squarer}) + v(diff)", levels["vr1"], levels["vr2"])}

.control
dc Vdiff {-RANGE_SWEEP} {RANGE_SWEEP} 0.005
wrdata range{squarer}.txt v(vc) v(vr{squarer}) i(Vloop{squarer})
.endc
.end
"""


def shape_basis(vin, edge):
    over = np.maximum(np.abs(vin) - edge, 0.0)
    return np.vstack([np.ones_like(vin), vin**2, -over**2]).T


def fit_range(vin, io):
    """IB', c, edge and the curvature beyond it (as a share of c), least squares, the edge by search."""
    best = None
    for edge in EDGES:
        basis = shape_basis(vin, edge)
        coefficients, *_ = np.linalg.lstsq(basis, io, rcond=None)
        error = float(np.sum((basis @ coefficients - io) ** 2))
        if best is None or error < best[0]:
            best = (error, edge, coefficients)
    _, edge, (ib, c, cut) = best
    if c <= 0 or ib <= 0:
        raise ValueError("range fit: IB' or c is not positive")
    return {"ib": float(ib), "c": float(c), "edge": float(edge), "beyond": float(min(max(1 - cut / c, 0.0), 1.0))}


def fit_path(vin, io, edge, beyond, weight):
    """IB' and c on the ladder's levels with the range fit's edge, weighted least squares."""
    shape = legexpo.Squarer(1.0, 1.0, edge, beyond).shape(vin)
    basis = np.vstack([np.ones_like(vin), shape]).T
    (ib, c), *_ = np.linalg.lstsq(basis * weight[:, None], io * weight, rcond=None)
    return {"ib": float(ib), "c": float(c), "edge": edge, "beyond": beyond}


# COMBINER
def combiner_deck(pre, reference):
    """The combiner fed by the core, each squarer's input swept in turn with the other held at the
    reference level."""
    vc, vr1, vr2 = reference
    (low1, high1), (low2, high2) = COMBINER_SWEEPS
    return f"""combiner copy ratios
{pre}
Vdd vdd 0 {{vdd}}
Vin1 in1 0 {vc - vr1:.6f}
Vin2 in2 0 {vc - vr2:.6f}
{core_lines(f"{vc:.6f}", "v(vc) - v(in1)", "v(vc) - v(in2)")}

.control
dc Vin1 {low1} {high1} 0.01
wrdata combiner1.txt i(Vloop1) i(Vloop2) i(Vsense)
dc Vin2 {low2} {high2} 0.01
wrdata combiner2.txt i(Vloop1) i(Vloop2) i(Vsense)
.endc
.end
"""


def fit_combiner(io1, io2, iout):
    basis = np.vstack([io1, -io2, np.ones_like(io1)]).T
    (copy1, copy2, offset), *_ = np.linalg.lstsq(basis, iout, rcond=None)
    return {"copy1": float(copy1), "copy2": float(copy2), "offset": float(offset)}


# The combiner's copy units of 2 Io1 and Io2 sit in the core, beside the devices they copy; the
# noise deck places the same units on pin and nin, so the combiner's noise still counts them.
COPY_UNITS = "\n".join(
    [f"XMo{unit}{finger} pin io1g1 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=12 L=16 as=3.48 ad=3.48 ps=24.58 pd=24.58"
     for unit in range(1, 9) for finger in "AB"]
    + [f"XMn{unit} nin fb2 0 0 sky130_fd_pr__nfet_01v8 W=2 L=16 as=0.58 ad=0.58 ps=4.58 pd=4.58" for unit in range(1, 21)])


def combiner_noise_deck(pre, gates):
    """The combiner's own output noise with its copy units, their gates held by noiseless
    sources at their levels in the converter."""
    analyses = [("v(noise_out)", "Vgate1", f"noise_combiner_{level_name(level)}.txt") for level in legexpo.LEVELS]
    control = []
    for index, (level, (io1g1, fb2)) in enumerate(zip(legexpo.LEVELS, gates)):
        control += [f"alter Vgate1 dc = {io1g1:.6f}", f"alter Vgate2 dc = {fb2:.6f}"]
        control += noise_lines(analyses[index:index + 1], index)
    return f"""combiner own noise
{pre}
.options sparse
Vdd vdd 0 {{vdd}}
xref vdd ibias reference
Vpd pd 0 0
xbias vdd 0 ibias pd nbias pbias pcas pdh pdl threshold bias
Vgate1 io1g1 0 dc {gates[0][0]:.6f} ac 1
Vgate2 fb2 0 dc {gates[0][1]:.6f}
{COPY_UNITS}
xcombiner vdd 0 io1g1 fb2 pin nin iout nbias pcas pdh pdl combiner
Vsense iout sense 0
xload sense 0 load
Hnoise noise_out 0 Vsense 1

{control_block(control)}"""


# POLY RESISTOR NOISE
def resistor_deck(pre):
    return f"""string unit noise
{pre}
.options sparse
Ifeed 0 top dc 1u ac 1
XR top 0 0 {UNIT}

.control
op
wrdata resistor_op.txt v(top)
noise v(top) Ifeed dec 1 10 1k
setplot noise1
wrdata resistor_noise.txt onoise_spectrum
.endc
.end
"""


def resistor_noise_ratio(voltage, current, density, kelvin):
    """Measured voltage noise density of a resistor against 4kTR, R from its own operating point."""
    if voltage <= 0 or current <= 0:
        raise ValueError("resistor operating point is not positive")
    return float(density / math.sqrt(4 * BOLTZMANN * kelvin * voltage / current))


# MODEL AGAINST TRANSISTORS
def largest_error_db(vctrl, transistors, model):
    """Largest |model - transistors| in dB over the control range."""
    inside = (vctrl >= curve.LOW - 1e-9) & (vctrl <= curve.HIGH + 1e-9)
    if inside.sum() < 10:
        raise ValueError("fewer than 10 sweep points inside the control range")
    if np.any(transistors[inside] <= 0) or np.any(model[inside] <= 0):
        raise ValueError("an output current inside the control range is not positive")
    return float(np.max(np.abs(curve.to_db(model[inside]) - curve.to_db(transistors[inside]))))


def bench(folder, header, netlist, kelvin):
    pre = preamble(header, netlist)
    parameters = {}

    run(folder, "resistor", resistor_deck(pre))
    _, (top,) = read_columns(folder / "resistor_op.txt", 1)
    _, (density,) = read_columns(folder / "resistor_noise.txt", 1)
    ratio = resistor_noise_ratio(top[0], 1e-6, density[0], kelvin)
    low, high = RESISTOR_NOISE_WINDOW
    if not low <= ratio <= high:
        raise ValueError(f"res_high_po noise is {ratio:.3f} of 4kTR, so .noise would leave out the string")

    run(folder, "converter", converter_deck(pre))
    converter = read_converter(folder)
    vctrl = converter["vctrl"]
    parameters["ladder"] = ladder_parameters(converter)

    run(folder, "path", path_deck(pre, converter))
    path_vctrl, (vc, vr1, vr2, loop1, loop2) = read_columns(folder / "path.txt", 5)
    if len(path_vctrl) != len(vctrl):
        raise ValueError("path.txt does not follow the converter's sweep")
    inside = (path_vctrl >= curve.LOW - 1e-9) & (path_vctrl <= curve.HIGH + 1e-9)
    currents = {1: loop1, 2: loop2}
    inputs = {1: vc - vr1, 2: vc - vr2}
    weight = 1 / np.abs(2 * currents[1] - currents[2])  # relative error of 2 Io1 - Io2

    reference = [float(np.interp(REFERENCE_LEVEL, vctrl, converter[name])) for name in ("vc", "vr1", "vr2")]
    for squarer in (1, 2):
        tail = min(float(np.interp(REFERENCE_LEVEL, vctrl, converter[f"t{squarer}{side}"])) for side in "ab")
        run(folder, f"range{squarer}", range_deck(pre, squarer, reference[squarer], tail))
        _, (range_vc, range_vr, range_loop) = read_columns(folder / f"range{squarer}.txt", 3)
        shape = fit_range(range_vc - range_vr, range_loop)
        parameters[f"range{squarer}"] = shape
        parameters[f"squarer{squarer}"] = fit_path(inputs[squarer][inside], currents[squarer][inside],
                                                   shape["edge"], shape["beyond"], weight[inside])

    run(folder, "combiner", combiner_deck(pre, reference))
    sweeps = [read_columns(folder / f"combiner{index}.txt", 3)[1] for index in (1, 2)]
    io1, io2, iout = (np.concatenate([sweep[0] for sweep in sweeps]), np.concatenate([sweep[1] for sweep in sweeps]),
                      np.concatenate([sweep[2] for sweep in sweeps]))
    parameters["combiner"] = fit_combiner(io1, io2, iout)

    gates = [(float(np.interp(level, vctrl, converter["io1g1"])), float(np.interp(level, vctrl, converter["fb2"])))
             for level in legexpo.LEVELS]
    run(folder, "combiner_noise", combiner_noise_deck(pre, gates))
    parameters["noise"] = {}
    transistor_noise = {}
    for level in legexpo.LEVELS:
        name = level_name(level)
        table = {}
        for key in legexpo.NoiseLevel.KEYS:
            frequency, power = spectrum(folder / f"noise_{key}_{name}.txt")
            table[key] = power.tolist()
        table["frequency"] = frequency.tolist()
        parameters["noise"][f"{level}"] = table
        transistor_noise[level] = spectrum(folder / f"noise_converter_{name}.txt")

    model = legexpo.Converter.read(parameters)
    predicted = model.iout(vctrl)
    found = {"error_db": largest_error_db(vctrl, converter["iout"], predicted)}
    found.update(model.figures())
    for level in legexpo.LEVELS:
        name = level_name(level)
        found[f"noise_rms_na_{name}"] = model.noise_rms(level) * 1e9
        found[f"jitter_db_{name}"] = model.jitter_db(level)
        found[f"transistor_noise_rms_na_{name}"] = math.sqrt(legexpo.integrate(*transistor_noise[level])) * 1e9
    for squarer in (1, 2):
        table = parameters[f"squarer{squarer}"]
        found[f"sq{squarer}_ib_ua"] = table["ib"] * 1e6
        found[f"sq{squarer}_c_ua_v2"] = table["c"] * 1e6
        found[f"sq{squarer}_edge_v"] = table["edge"]
        found[f"sq{squarer}_beyond"] = table["beyond"]
    ladder = parameters["ladder"]
    found.update({"tap1_v": ladder["tap1"], "tap2_v": ladder["tap2"], "clamp_v": ladder["clamp"]})
    found.update({"copy1": parameters["combiner"]["copy1"], "copy2": parameters["combiner"]["copy2"],
                  "offset_na": parameters["combiner"]["offset"] * 1e9, "resistor_noise_ratio": ratio})

    (folder / "model.json").write_text(json.dumps(parameters, indent=1))
    np.savetxt(folder / "model_curve.txt", np.column_stack([vctrl, converter["iout"], predicted]),
               header="vctrl_v iout_transistors_a iout_model_a")
    return found


def main():
    try:
        header, netlist = (Path(os.environ[name]) for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
        kelvin = float(os.environ["SIGNOFF_TEMP"]) + 273.15
        folder = Path(os.environ.get("SIGNOFF_DIR", "."))
        for stale in list(folder.glob("*.txt")) + list(folder.glob("model.json")):
            stale.unlink()
        (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
        found = bench(folder, header, netlist, kelvin)
    except (KeyError, OSError, ValueError, subprocess.TimeoutExpired) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
