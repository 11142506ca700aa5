import numpy as np
import pytest

import regulator

from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def ladder_ports():
    header = next(line for line in (ROOT / "cells/ladder.spice").read_text().splitlines() if line.startswith(".subckt"))
    return header.split()[2:]


def ladder_line(text):
    return next(line.split() for line in text.splitlines() if line.startswith("xladder"))


@pytest.mark.parametrize("alone", [False, True])
def test_ladder_opened_at_its_replica_port_pair(alone):
    words = ladder_line(regulator.deck("header.spice", "netlist.spice", alone))
    ports = ladder_ports()
    assert words[-1] == "ladder" and len(words) == len(ports) + 2
    nodes = dict(zip(ports, words[1:-1]))
    assert (nodes["replica"], nodes["replica_copy"]) == ("replica", "replica_loop")


def test_converter_deck_places_every_block_and_the_wiring():
    text = regulator.deck("header.spice", "netlist.spice", alone=False)
    models = {line.split()[-1] for line in text.splitlines() if line.startswith("x")}
    assert {"bias", "ladder", "core", "combiner", "legexpo_wires", "load"} <= models


def test_alone_deck_has_the_ladder_only():
    text = regulator.deck("header.spice", "netlist.spice", alone=True)
    models = [line.split()[-1] for line in text.splitlines() if line.startswith("x") and "opened" not in line]
    assert models == ["ladder"]
    assert "Vtails tail 0 0.2" in text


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
    assert regulator.main([]) == 1
