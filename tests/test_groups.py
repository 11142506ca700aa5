import numpy as np
import pytest

import groups
from netlist import subcircuit_bodies

NETLIST = """
.subckt pair vdd vss in out
XA out in mid vss sky130_fd_pr__nfet_01v8 W=2 L=16 $ unit
XB out in mid vss sky130_fd_pr__nfet_01v8 W=2 L=16
XC mid in vss vss sky130_fd_pr__nfet_01v8 W=2 L=16
Cw out vss 5f
.ends
.subckt legexpo vdd vss in out
xp vdd vss in out pair
XR out vdd vss sky130_fd_pr__res_high_po_0p35 l=12.12
.ends
.subckt converter vdd drive pdrive iout
xdut vdd 0 drive iout legexpo
.ends
"""


def flat_of(text=NETLIST):
    flat = groups.Flat(subcircuit_bodies(text))
    flat.add(["Vdd vdd 0 1.8", "xbench vdd drive pdrive iout converter"])
    return flat


def test_flattening_maps_ports_and_keeps_top_names():
    flat = flat_of()
    paths = {device[0]: device[4] for device in flat.devices}
    assert paths["xbench.xdut.xp.xa"] == ["iout", "drive", "xbench.xdut.xp.mid", "0"]
    assert paths["xbench.xdut.xr"] == ["iout", "vdd", "0"]
    assert flat.lines[0] == "Vdd vdd 0 1.8"
    assert any(line.startswith("c") and line.endswith("iout 0 5f") for line in flat.lines)


def test_flattening_refuses_unknown_and_miswired_subcircuits():
    with pytest.raises(ValueError):
        flat_of(NETLIST.replace("xp vdd vss in out pair", "xp vdd vss in out nopair"))
    with pytest.raises(ValueError):
        flat_of(NETLIST.replace("xp vdd vss in out pair", "xp vdd vss in pair"))


def test_identical_parallel_devices_share_a_set():
    sets = groups.clusters(flat_of().devices)
    sizes = sorted(len(found) for found in sets)
    assert sizes == [1, 1, 2]


def test_groups_follow_block_and_name():
    assert groups.group_of("xbench.xdut.xcore.xsq2.xq1", "squarer", "XQ1") == "Io1 copy, squarer 2"
    assert groups.group_of("xbench.xdut.xladder.xr7", "ladder", "XR7") == "string"
    assert groups.group_of("xbench.xdut.xladder.xmshunt_off", "ladder", "XMshunt_off") == "replica and string regulator"
    assert groups.group_of("xbench.xdut.xcombiner.xmoffn", "combiner", "XMoffn") == groups.OTHER


def test_unit_sigma_known_answers():
    draws = np.random.default_rng(1).normal(0.5, 1e-3, 4000)
    assert groups.unit_sigma(draws, False) == pytest.approx(1e-3, rel=0.05)
    assert groups.unit_sigma(draws, True) == pytest.approx(2e-3, rel=0.05)
    with pytest.raises(ValueError):
        groups.unit_sigma(draws[:5], False)
    with pytest.raises(ValueError):
        groups.unit_sigma(np.full(100, 0.5), False)


def test_group_sigma_known_answer():
    base = np.array([1e-6, 2e-6])
    step = base * 10 ** (0.1 / 20)  # +0.1 dB for a 0.5 mV step: 200 dB/V
    sigma, each = groups.group_sigmas(base, [step], [4], [1e-3], None, ["a"])
    assert sigma["a"] == pytest.approx([0.1, 0.1])
    assert each[0] == pytest.approx([0.1, 0.1])
    _, each = groups.group_sigmas(base, [base * 10 ** (-0.1 / 20)], [4], [1e-3], None, ["a"])
    assert each[0] == pytest.approx([-0.1, -0.1])


def test_group_sigma_adds_sets_in_root_sum_and_scales_resistors():
    base = np.array([1e-6])
    up, down = base * 10 ** (0.3 / 20), base * 10 ** (-0.4 / 20)
    sigma, _ = groups.group_sigmas(base, [up, down], [1, 1], [0.5e-3, 0.5e-3], None, ["a", "a"])
    assert sigma["a"] == pytest.approx([0.5])
    sigma, _ = groups.group_sigmas(base, [up], [1], [0.01], {0: np.array([0.05])}, ["r"])
    assert sigma["r"] == pytest.approx([600 * 0.05 * 0.01])
    with pytest.raises(ValueError):
        groups.group_sigmas(base, [-up], [1], [1e-3], None, ["a"])


def test_table_puts_the_largest_first_in_either_order():
    for order in (["small", "large"], ["large", "small"]):
        sigma = {name: {"small": [0.1, 0.1], "large": [0.3, 0.1]}[name] for name in order}
        text, total = groups.table(sigma, levels=(0.3, 0.9))
        rows = [line for line in text.splitlines() if line.startswith("| small") or line.startswith("| large")]
        assert rows[0].startswith("| large")
        assert total[0.3] == pytest.approx(np.hypot(0.1, 0.3))
