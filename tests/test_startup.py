import numpy as np
import pytest

import startup

TIME = np.linspace(0, 40e-6, 4001)
NBIAS_V = 0.6
PBIAS_V = 1.1


def approach(start, target, tau):
    after = np.clip(TIME - startup.EDGE_S, 0, None)
    return target + (start - target) * np.exp(-after / tau)


def within(start, target, tau):
    return tau * np.log(abs(start - target) / startup.BAND_V)


def write(path, *columns):
    scale = columns[0]
    np.savetxt(path, np.column_stack([item for column in columns[1:] for item in (scale, column)]))


def make_run(folder, nbias, pbias, targets=(NBIAS_V, PBIAS_V)):
    write(folder / "operating.txt", np.zeros(1), *(np.array([target]) for target in targets))
    write(folder / "startup.txt", TIME, nbias, pbias)


def test_rise_and_fall_known_answers(tmp_path):
    make_run(tmp_path, approach(0, NBIAS_V, 1e-6), approach(1.8, PBIAS_V, 2e-6))
    times = startup.startup(tmp_path)
    assert times["nbias"] == pytest.approx(within(0, NBIAS_V, 1e-6), rel=0.01)
    assert times["pbias"] == pytest.approx(within(1.8, PBIAS_V, 2e-6), rel=0.01)


def test_late_kick_counts(tmp_path):
    nbias = approach(0, NBIAS_V, 0.5e-6) + 3e-3 * np.exp(-(((TIME - 12e-6) / 0.2e-6) ** 2))
    make_run(tmp_path, nbias, approach(1.8, PBIAS_V, 0.5e-6))
    times = startup.startup(tmp_path)
    # the kick is above 1 mV out to 0.2 us sqrt(ln 3) after its centre
    assert times["nbias"] == pytest.approx(10e-6 + 0.2e-6 * np.sqrt(np.log(3)), abs=0.02e-6)


def test_band_is_about_the_operating_point(tmp_path):
    make_run(tmp_path, approach(0, NBIAS_V, 1e-6), approach(1.8, PBIAS_V, 1e-6), targets=(NBIAS_V + 2e-3, PBIAS_V))
    with pytest.raises(ValueError, match="nbias"):
        startup.startup(tmp_path)


@pytest.mark.parametrize("slow, fast", [("nbias", "pbias"), ("pbias", "nbias")])
def test_startup_is_the_slower_node(tmp_path, monkeypatch, capsys, slow, fast):
    taus = {slow: 3e-6, fast: 1e-6}
    make_run(tmp_path, approach(0, NBIAS_V, taus["nbias"]), approach(1.8, PBIAS_V, taus["pbias"]))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert startup.main() == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    starts = {"nbias": (0, NBIAS_V), "pbias": (1.8, PBIAS_V)}
    assert float(printed["startup_us"]) == pytest.approx(within(*starts[slow], 3e-6) * 1e6, rel=0.01)
    assert printed["startup_us"] == printed[f"{slow}_us"]
    assert float(printed[f"{fast}_us"]) == pytest.approx(within(*starts[fast], 1e-6) * 1e6, rel=0.01)


# REFUSED RUNS
def failing_main(folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    assert startup.main() == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.startswith("startup: ")


@pytest.mark.parametrize("node", ["nbias", "pbias"])
def test_unsettled_node_fails(tmp_path, monkeypatch, capsys, node):
    waves = {"nbias": approach(0, NBIAS_V, 1e-6), "pbias": approach(1.8, PBIAS_V, 1e-6)}
    waves[node] = waves[node] + 2e-3 * (TIME > 39e-6)
    make_run(tmp_path, waves["nbias"], waves["pbias"])
    failing_main(tmp_path, monkeypatch, capsys)


@pytest.mark.parametrize("name", ["operating.txt", "startup.txt"])
def test_missing_file_fails(tmp_path, monkeypatch, capsys, name):
    make_run(tmp_path, approach(0, NBIAS_V, 1e-6), approach(1.8, PBIAS_V, 1e-6))
    (tmp_path / name).unlink()
    failing_main(tmp_path, monkeypatch, capsys)


@pytest.mark.filterwarnings("ignore:loadtxt")
@pytest.mark.parametrize("text", ["time nbias\n0 0.6\n", "0 0.6 0 nan\n1e-6 0.6 1e-6 1.1\n", "0 0.6\n1e-6 0.6\n", ""])
def test_garbled_file_fails(tmp_path, monkeypatch, capsys, text):
    make_run(tmp_path, approach(0, NBIAS_V, 1e-6), approach(1.8, PBIAS_V, 1e-6))
    (tmp_path / "startup.txt").write_text(text)
    failing_main(tmp_path, monkeypatch, capsys)


@pytest.mark.parametrize("end", [startup.EDGE_S, 20e-6])
def test_short_run_fails(tmp_path, monkeypatch, capsys, end):
    early = TIME <= end
    write(tmp_path / "operating.txt", np.zeros(1), np.array([NBIAS_V]), np.array([PBIAS_V]))
    write(tmp_path / "startup.txt", TIME[early], np.full(early.sum(), NBIAS_V), np.full(early.sum(), PBIAS_V))
    failing_main(tmp_path, monkeypatch, capsys)
