import numpy as np
import pytest

import chain

TIME = np.linspace(0, 40e-6, 4001)
IOUT_A = 0.4e-6


def approach(start, target, tau, delay=0.0):
    after = np.clip(TIME - chain.EDGE_S - delay, 0, None)
    return target + (start - target) * np.exp(-after / tau)


def within(start, target, tau, band):
    return tau * np.log(abs(start - target) / band)


def write(path, *columns):
    scale = columns[0]
    np.savetxt(path, np.column_stack([item for column in columns[1:] for item in (scale, column)]))


def make_run(folder, waves=None, targets=None, time=TIME):
    finals = {node: 0.5 + 0.05 * index for index, node in enumerate(chain.NODES)}
    finals["iout"] = IOUT_A
    finals.update(targets or {})
    columns = {node: np.full(len(time), finals[node]) for node in chain.NODES}
    columns.update(waves or {})
    write(folder / "operating.txt", np.zeros(1), *(np.array([finals[node]]) for node in chain.NODES))
    write(folder / "chain.txt", time, *(columns[node] for node in chain.NODES))
    return finals


def test_voltage_node_known_answer(tmp_path):
    make_run(tmp_path, {"pbias": approach(1.8, 0.9, 1e-6)}, {"pbias": 0.9})
    entry, settled = chain.chain(tmp_path)["pbias"]
    assert settled == pytest.approx(within(1.8, 0.9, 1e-6, chain.BAND_V), rel=0.01)
    assert entry == pytest.approx(settled, abs=0.02e-6)


def test_output_band_is_in_db(tmp_path):
    # 0.5 dB under the final value is 5.6 % of it, so a rise from zero enters at ln(1 / 0.0559) tau
    make_run(tmp_path, {"iout": approach(0, IOUT_A, 2e-6)})
    _, settled = chain.chain(tmp_path)["iout"]
    assert settled == pytest.approx(2e-6 * np.log(1 / (1 - 10 ** (-0.5 / 20))), rel=0.01)


def test_overshoot_enters_before_it_settles(tmp_path):
    # a rise that passes the final value by 5 mV at 6 us after the edge and falls back with 1 us
    wave = approach(0, 0.6, 0.2e-6) + 5e-3 * np.exp(-np.clip(TIME - chain.EDGE_S - 6e-6, 0, None) / 1e-6) * (TIME > chain.EDGE_S + 6e-6)
    make_run(tmp_path, {"vr2": wave}, {"vr2": 0.6})
    entry, settled = chain.chain(tmp_path)["vr2"]
    assert entry == pytest.approx(within(0, 0.6, 0.2e-6, chain.BAND_V), rel=0.02)
    assert settled == pytest.approx(6e-6 + 1e-6 * np.log(5), abs=0.02e-6)


@pytest.mark.parametrize("slow, fast", [("vc", "tap2"), ("tap2", "vc")])
def test_each_node_its_own_time(tmp_path, slow, fast):
    make_run(tmp_path, {slow: approach(0, 0.7, 3e-6), fast: approach(0, 0.7, 1e-6)}, {slow: 0.7, fast: 0.7})
    table = chain.chain(tmp_path)
    assert table[slow][1] == pytest.approx(within(0, 0.7, 3e-6, chain.BAND_V), rel=0.01)
    assert table[fast][1] == pytest.approx(within(0, 0.7, 1e-6, chain.BAND_V), rel=0.01)


def test_printed_table(tmp_path, monkeypatch, capsys):
    make_run(tmp_path, {"nbias": approach(0, 0.6, 1e-6)}, {"nbias": 0.6})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert chain.main() == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert len(printed) == 2 * len(chain.NODES)
    assert float(printed["nbias_us"]) == pytest.approx(within(0, 0.6, 1e-6, chain.BAND_V) * 1e6, rel=0.01)
    assert float(printed["pbias_us"]) == 0


# REFUSED RUNS
def failing_main(folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    assert chain.main() == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.startswith("chain: ")


@pytest.mark.parametrize("node", ["iout", "shunt_gate"])
def test_unsettled_node_fails(tmp_path, monkeypatch, capsys, node):
    final = IOUT_A if node == "iout" else 1.0
    make_run(tmp_path, {node: final * (1 + 0.1 * (TIME > 39e-6))}, {node: final})
    failing_main(tmp_path, monkeypatch, capsys)


def test_negative_operating_output_fails(tmp_path, monkeypatch, capsys):
    make_run(tmp_path, {"iout": np.full(len(TIME), -IOUT_A)}, {"iout": -IOUT_A})
    failing_main(tmp_path, monkeypatch, capsys)


@pytest.mark.parametrize("name", ["operating.txt", "chain.txt"])
def test_missing_file_fails(tmp_path, monkeypatch, capsys, name):
    make_run(tmp_path)
    (tmp_path / name).unlink()
    failing_main(tmp_path, monkeypatch, capsys)


@pytest.mark.filterwarnings("ignore:loadtxt")
@pytest.mark.parametrize("text", ["time iout\n0 1\n", "0 0.6 0 nan\n", ""])
def test_garbled_file_fails(tmp_path, monkeypatch, capsys, text):
    make_run(tmp_path)
    (tmp_path / "chain.txt").write_text(text)
    failing_main(tmp_path, monkeypatch, capsys)


def test_short_run_fails(tmp_path, monkeypatch, capsys):
    make_run(tmp_path, time=TIME[TIME <= 20e-6])
    failing_main(tmp_path, monkeypatch, capsys)
