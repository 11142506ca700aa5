import pytest

import headroom

NETLIST = """
.subckt leaf a b vss
XM1 a b vss vss sky130_fd_pr__nfet_01v8 W=2 L=1
XMsw1 b a vss vss sky130_fd_pr__nfet_01v8
+ W=1 L=0.15
.ends
.subckt top a b vss
* comment line
x1 a b vss leaf
XM2 a a vss vss sky130_fd_pr__pfet_01v8_lvt W=4 L=1 ; trailing comment
XM3U a b mid vss sky130_fd_pr__nfet_01v8 W=2 L=10 $ upper half, gm/ID 7 (table x)
XM3L mid b vss vss sky130_fd_pr__nfet_01v8 W=2 L=10
XC1 a vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10
.ends
"""


def test_walks_the_hierarchy():
    listing = list(headroom.devices(headroom.subcircuits(NETLIST), "top", "xdut"))
    assert listing == [
        ("xdut.x1.xm1", "sky130_fd_pr__nfet_01v8"),
        ("xdut.x1.xmsw1", "sky130_fd_pr__nfet_01v8"),
        ("xdut.xm2", "sky130_fd_pr__pfet_01v8_lvt"),
        ("xdut.xm3u", "sky130_fd_pr__nfet_01v8"),
        ("xdut.xm3l", "sky130_fd_pr__nfet_01v8"),
    ]


def test_finds_series_stacks_in_either_orientation():
    cells = headroom.subcircuits(NETLIST)
    assert list(headroom.stacked_paths(cells, "top", "xdut")) == [("xdut.xm3u", "xdut.xm3l")]
    flipped = NETLIST.replace("XM3U a b mid vss", "XM3U mid b a vss").replace("XM3L mid b vss vss", "XM3L vss b mid vss")
    assert list(headroom.stacked_paths(headroom.subcircuits(flipped), "top", "xdut")) == [("xdut.xm3u", "xdut.xm3l")]


def test_a_port_is_no_stack_node():
    netlist = ".subckt cell a mid vss\nXM1 a b mid vss sky130_fd_pr__nfet_01v8 W=1 L=1\nXM2 mid b vss vss sky130_fd_pr__nfet_01v8 W=1 L=1\n.ends\n"
    assert list(headroom.stacked_paths(headroom.subcircuits(netlist), "cell", "x")) == []


@pytest.mark.parametrize("upper_vds, lower_vds", [(0.6, 0.05), (0.05, 0.6)])
def test_judges_the_saturated_part_of_a_stack_in_either_order(upper_vds, lower_vds):
    listing = [("xdut.xm3u", "n"), ("xdut.xm3l", "n")]
    rows = [("xdut.xm3u", upper_vds, 0.2, 1e-6), ("xdut.xm3l", lower_vds, 0.2, 1e-6)]
    values = headroom.margins(output(rows), listing)
    pairs = [("xdut.xm3u", "xdut.xm3l")]
    (level, path), margin = headroom.worst(values, pairs=pairs)
    assert path == ("xdut.xm3u" if upper_vds > lower_vds else "xdut.xm3l")
    assert margin == pytest.approx(0.4)
    assert headroom.worst(values)[1] == pytest.approx(-0.15)


def test_unknown_subcircuit_fails():
    with pytest.raises(ValueError):
        list(headroom.devices(headroom.subcircuits(NETLIST.replace(" leaf\n", " missing\n")), "top", "xdut"))


def test_deck_names_every_device():
    listing = [("xdut.xm2", "sky130_fd_pr__pfet_01v8_lvt")]
    text = headroom.deck("header.spice", "cells.spice", listing)
    assert "@m.xdut.xm2.msky130_fd_pr__pfet_01v8_lvt[vdsat]" in text


def output(rows, levels=(0.3, 0.9)):
    """Echo lines of the deck, the same rows at every control level unless a row names its own."""
    lines = []
    for level in levels:
        for row in rows:
            at, (path, vds, vdsat, current) = (row[0], row[1:]) if len(row) == 5 else (level, row)
            if at == level:
                lines.append(f"device {level} {path} {vds} {vdsat} {current}")
    return "\n".join(lines)


LISTING = [("xdut.x1.xm1", "n"), ("xdut.xm2", "p"), ("xdut.x1.xmsw1", "n")]
SWITCHES = {"xdut.x1.xmsw1"}

# Names as an extraction gives them: the switches are found by their terminals alone.
RENUMBERED = """
.subckt ladder vdd vss pdl pbias tap2
X0 string_foot pdl vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=5 as=1 ps=5 w=4 l=0.5
X1 vdd pbias shunt_source vdd sky130_fd_pr__pfet_01v8 ad=1 pd=5 as=1 ps=5 w=4 l=0.5
X2 tap2 shunt_gate shunt_source vdd sky130_fd_pr__pfet_01v8_lvt ad=1 pd=5 as=1 ps=5 w=2 l=2
X3 net_n3_4 pbias vdd vdd sky130_fd_pr__pfet_01v8 ad=1 pd=5 as=1 ps=5 w=2 l=8
.ends
.subckt combiner vdd vss nbias out_gate
X0 vss nbias out_gate vss sky130_fd_pr__nfet_01v8 ad=1 pd=5 as=1 ps=5 w=2 l=8
X1 sum nbias vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=5 as=1 ps=5 w=2 l=8
.ends
.subckt legexpo vdd vss pdl pbias nbias
xladder vdd vss pdl pbias tap2 ladder
xcombiner vdd vss nbias out_gate combiner
XMsw vdd pbias vss vss sky130_fd_pr__nfet_01v8 W=1 L=1
.ends
"""


def test_switches_found_by_their_terminals_on_a_renumbered_netlist():
    found = set(headroom.switches(headroom.subcircuits(RENUMBERED), "legexpo", "xdut"))
    assert found == {"xdut.xladder.x0", "xdut.xladder.x1", "xdut.xcombiner.x0"}


def test_a_switch_name_alone_is_no_switch():
    found = set(headroom.switches(headroom.subcircuits(RENUMBERED), "legexpo", "xdut"))
    assert "xdut.xmsw" not in found and "xdut.xladder.x3" not in found


def test_the_switched_device_itself_is_judged():
    found = set(headroom.switches(headroom.subcircuits(RENUMBERED), "legexpo", "xdut"))
    assert "xdut.xladder.x2" not in found and "xdut.xcombiner.x1" not in found


def test_deck_runs_both_ends_of_the_control_range():
    text = headroom.deck("header.spice", "cells.spice", [("xdut.xm2", "p")])
    assert "foreach level 0.3 0.9" in text
    assert 'echo "device $level xdut.xm2' in text


def test_pmos_margin_uses_magnitudes():
    values = headroom.margins(output([("xdut.x1.xm1", 0.5, 0.1, 1e-6), ("xdut.xm2", -0.3, -0.12, -2e-6), ("xdut.x1.xmsw1", 0.01, 0.2, 1e-6)]), LISTING)
    assert values[(0.9, "xdut.xm2")][0] == pytest.approx(0.18)
    assert values[(0.3, "xdut.x1.xm1")][0] == pytest.approx(0.4)


@pytest.mark.parametrize("first, second, expected", [(0.2, 0.5, "xdut.x1.xm1"), (0.5, 0.2, "xdut.xm2")])
def test_takes_the_least_margin_in_either_order(first, second, expected):
    rows = [("xdut.x1.xm1", first + 0.1, 0.1, 1e-6), ("xdut.xm2", -(second + 0.1), -0.1, -1e-6), ("xdut.x1.xmsw1", 0.01, 0.2, 1e-6)]
    (level, path), margin = headroom.worst(headroom.margins(output(rows), LISTING), skip=SWITCHES)
    assert path == expected
    assert margin == pytest.approx(0.2)


@pytest.mark.parametrize("low, high, expected", [(0.05, 0.3, 0.3), (0.3, 0.05, 0.9)])
def test_takes_the_worse_control_level_in_either_order(low, high, expected):
    rows = [
        (0.3, "xdut.x1.xm1", low + 0.1, 0.1, 1e-6),
        (0.9, "xdut.x1.xm1", high + 0.1, 0.1, 1e-6),
        ("xdut.xm2", -0.6, -0.1, -1e-6),
        ("xdut.x1.xmsw1", 0.01, 0.2, 1e-6),
    ]
    values = headroom.margins(output(rows), LISTING)
    (level, path), margin = headroom.worst(values, skip=SWITCHES)
    assert (level, path) == (expected, "xdut.x1.xm1")
    assert margin == pytest.approx(0.05)
    assert headroom.worst(values, 0.3, skip=SWITCHES)[1] == pytest.approx(low)
    assert headroom.worst(values, 0.9, skip=SWITCHES)[1] == pytest.approx(high)


def test_switches_and_off_devices_are_not_judged():
    rows = [("xdut.x1.xm1", 0.05, 0.1, 1e-12), ("xdut.xm2", -0.4, -0.1, -1e-6), ("xdut.x1.xmsw1", 0.01, 0.2, 1e-6)]
    (level, path), margin = headroom.worst(headroom.margins(output(rows), LISTING), skip=SWITCHES)
    assert path == "xdut.xm2"


def test_negative_margin_is_reported():
    rows = [("xdut.x1.xm1", 0.05, 0.15, 1e-6), ("xdut.xm2", -0.4, -0.1, -1e-6), ("xdut.x1.xmsw1", 0.01, 0.2, 1e-6)]
    assert headroom.worst(headroom.margins(output(rows), LISTING), skip=SWITCHES)[1] == pytest.approx(-0.1)


def test_missing_device_fails():
    with pytest.raises(ValueError):
        headroom.margins(output([("xdut.x1.xm1", 0.5, 0.1, 1e-6)]), LISTING)


def test_missing_control_level_fails():
    rows = [("xdut.x1.xm1", 0.5, 0.1, 1e-6), ("xdut.xm2", -0.3, -0.12, -2e-6), ("xdut.x1.xmsw1", 0.01, 0.2, 1e-6)]
    with pytest.raises(ValueError):
        headroom.margins(output(rows, levels=(0.9,)), LISTING)


def test_garbled_line_fails():
    with pytest.raises(ValueError):
        headroom.margins("device 0.9 xdut.xm2 -0.3 nan?? 1e-6 extra\n", LISTING)


def test_main_fails_without_environment(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert headroom.main() == 1
