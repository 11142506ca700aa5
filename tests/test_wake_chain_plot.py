import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import plot_datasheet  # noqa: E402
from plot_datasheet import chain  # noqa: E402

TIME = np.linspace(0, 40e-6, 2001)
TAU_S = 1e-6


def write(path, time, columns):
    np.savetxt(path, np.column_stack([item for column in columns for item in (time, column)]))


def make_run(run, point):
    """A wake_chain run whose every node rises from 0 to its final value with TAU_S after the edge."""
    folder = run / "spec/wake_chain" / point
    folder.mkdir(parents=True)
    finals = [0.4e-6 if node == "iout" else 0.5 + 0.05 * index for index, node in enumerate(chain.NODES)]
    rise = 1 - np.exp(-np.clip(TIME - chain.EDGE_S, 0, None) / TAU_S)
    write(folder / "operating.txt", np.zeros(1), [np.array([final]) for final in finals])
    write(folder / "chain.txt", TIME, [final * rise for final in finals])
    return folder, dict(zip(chain.NODES, finals))


def test_reads_each_node(tmp_path):
    _, finals = make_run(tmp_path, "ss_cold_temp_70.0")
    found = plot_datasheet.read_chain(tmp_path, "ss_cold", {"temp": 70.0})
    assert found["final"] == pytest.approx(finals)
    assert found["trace"]["vr2"][-1] == pytest.approx(finals["vr2"], rel=1e-6)
    assert found["settled"]["vr2"] == pytest.approx(TAU_S * np.log(finals["vr2"] / chain.BAND_V), rel=0.02)


@pytest.mark.parametrize("name, corner, settings", [
    ("ss_cold_temp_70", "ss_cold", {"temp": 70.0}),
    ("ff_hot", "ff_hot", {}),
    ("ff_hot_vdd_1.62", "ff_hot", {"vdd": 1.62}),
])
def test_point_folder_names(name, corner, settings):
    assert plot_datasheet.chain_settings(name, corner) == settings


@pytest.mark.parametrize("name, corner", [("ss_cold", "ff_hot"), ("ss_cold_temp", "ss_cold"), ("ss_cold_temp_hot", "ss_cold"),
                                          ("ss_coldest", "ss_cold")])
def test_other_point_folder_names(name, corner):
    assert plot_datasheet.chain_settings(name, corner) is None


def test_missing_run_fails(tmp_path):
    with pytest.raises(ValueError, match="0 points"):
        plot_datasheet.read_chain(tmp_path / "ss_hot", "ss_cold", {"temp": 70.0})


def test_run_at_another_point_fails(tmp_path):
    make_run(tmp_path, "ss_cold")
    with pytest.raises(ValueError, match="not the wake_chain run"):
        plot_datasheet.read_chain(tmp_path, "ss_cold", {"temp": 70.0})


def test_two_points_fail(tmp_path):
    make_run(tmp_path, "ff_hot")
    make_run(tmp_path, "ff_hot_vdd_1.62")
    with pytest.raises(ValueError, match="2 points"):
        plot_datasheet.read_chain(tmp_path, "ff_hot", {})


@pytest.mark.filterwarnings("ignore:loadtxt")
@pytest.mark.parametrize("name, text", [("operating.txt", None), ("chain.txt", None), ("chain.txt", "0 1e-7 0 nan\n"),
                                         ("chain.txt", ""), ("operating.txt", "time iout\n0 1\n")])
def test_missing_or_garbled_file_fails(tmp_path, name, text):
    folder, _ = make_run(tmp_path, "ff_hot")
    if text is None:
        (folder / name).unlink()
    else:
        (folder / name).write_text(text)
    with pytest.raises(ValueError):
        plot_datasheet.read_chain(tmp_path, "ff_hot", {})


def test_plot_of_both_runs(tmp_path):
    make_run(tmp_path / "wake_chain/ss_hot", "ss_cold_temp_70.0")
    make_run(tmp_path / "wake_chain/ff_hot", "ff_hot")
    plot_datasheet.wake_chain(tmp_path, tmp_path)
    assert (tmp_path / "wake_chain.png").stat().st_size > 10000


def test_plot_with_a_run_missing_fails(tmp_path):
    make_run(tmp_path / "wake_chain/ss_hot", "ss_cold_temp_70.0")
    with pytest.raises(ValueError):
        plot_datasheet.wake_chain(tmp_path, tmp_path)
    assert not (tmp_path / "wake_chain.png").exists()
