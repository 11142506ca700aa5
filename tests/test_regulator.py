import numpy as np
import pytest

import regulator

COPIES = "".join(
    f"XMcopy{unit}_upper shunt_gate replica_gate copy_mid{unit} replica sky130_fd_pr__nfet_01v8 W=2 L=11.25 $ copy\n"
    f"XMcopy{unit}_lower copy_mid{unit} replica_gate replica replica sky130_fd_pr__nfet_01v8 W=2 L=11.25\n"
    for unit in range(4)
)
NETLIST = f""".subckt bias vdd vss
.ends bias
.subckt ladder vdd vss tap2
XMcopy_feed_upper shunt_gate pbias copy_feed_mid vdd sky130_fd_pr__pfet_01v8 W=1.18 L=20
{COPIES}XMreturn replica return_gate vss vss sky130_fd_pr__nfet_01v8 W=1 L=8
XR20 replica s19 vss sky130_fd_pr__res_high_po_0p35 l=12.12
.ends ladder
"""


def test_copy_moves_to_the_new_port():
    text = regulator.opened_ladder(NETLIST)
    lines = text.splitlines()
    assert lines[0] == ".subckt ladder_opened vdd vss tap2 replica replica_loop"
    assert lines[-1] == ".ends ladder_opened"
    assert "XMcopy2_lower copy_mid2 replica_gate replica_loop replica_loop sky130_fd_pr__nfet_01v8 W=2 L=11.25" in lines
    assert "XMcopy0_upper shunt_gate replica_gate copy_mid0 replica_loop sky130_fd_pr__nfet_01v8 W=2 L=11.25 $ copy" in lines
    assert "XMreturn replica return_gate vss vss sky130_fd_pr__nfet_01v8 W=1 L=8" in lines
    assert "XR20 replica s19 vss sky130_fd_pr__res_high_po_0p35 l=12.12" in lines
    assert ".subckt bias" not in text


def test_missing_copy_unit_fails():
    with pytest.raises(ValueError):
        regulator.opened_ladder(NETLIST.replace("XMcopy3_lower", "XMspare3_lower"))


def test_missing_ladder_fails():
    with pytest.raises(ValueError):
        regulator.opened_ladder(NETLIST.replace("ladder", "stack"))


FREQUENCY = np.logspace(1, 8, 561)


def write_loop(path, gain, second):
    loop = gain / ((1 + 1j * FREQUENCY / 1e3) * (1 + 1j * FREQUENCY / second))
    np.savetxt(path, np.column_stack([FREQUENCY, loop.real, FREQUENCY, loop.imag]))


@pytest.mark.parametrize("low, high", [(1e5, 1e7), (1e7, 1e5)])
def test_least_margin_in_either_order(tmp_path, low, high):
    write_loop(tmp_path / "loop_0.3.txt", 100, low)
    write_loop(tmp_path / "loop_0.9.txt", 100, high)
    found = regulator.figures(tmp_path)
    assert found["phase_margin_deg"] == pytest.approx(52.56, abs=0.3)
    assert max(found["pm_0p3_deg"], found["pm_0p9_deg"]) > 80


def test_missing_level_fails(tmp_path):
    write_loop(tmp_path / "loop_0.3.txt", 100, 1e5)
    with pytest.raises(ValueError):
        regulator.figures(tmp_path)


def test_main_fails_without_environment(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert regulator.main() == 1
