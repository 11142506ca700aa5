import numpy as np
import pytest

import ripple

FREQUENCY = np.logspace(1, 7, 121)
IOUT_A = {"0.3": 0.5e-6, "0.6": 1.6e-6, "0.9": 5e-6}


def write(path, *columns):
    scale = columns[0]
    np.savetxt(path, np.column_stack([item for column in columns[1:] for item in (scale, column)]))


def make_run(folder, currents, iout=IOUT_A, frequency=FREQUENCY):
    for level, current in currents.items():
        write(folder / f"operating_{level}.txt", np.zeros(1), np.array([iout[level]]))
        write(folder / f"ripple_{level}.txt", frequency, current)


def flat(db_per_v, level):
    """|i| per volt that gives db_per_v at a level."""
    return np.full(FREQUENCY.size, db_per_v * IOUT_A[level] / ripple.DB_PER_NEPER)


def test_known_answer_from_the_issue():
    # 0.378 to 0.505 uA around 0.442 uA for 10 mV: |i| about 6.35 uA/V, 125 dB/V by the small-signal rule
    modulation = ripple.modulation_db_per_v(FREQUENCY, np.full(FREQUENCY.size, 6.35e-6), 0.442e-6)
    assert modulation[0] == pytest.approx(124.8, rel=0.01)
    # 10 mV at 20 dB/V is 0.2 dB: i / Iout = 10 ** (0.2 / 20) - 1 for 10 mV, about 2.33 % per 10 mV
    modulation = ripple.modulation_db_per_v(FREQUENCY, np.full(FREQUENCY.size, 2.33e-6), 1e-6)
    assert modulation[0] == pytest.approx(20.2, rel=0.01)


def test_sign_of_the_current_does_not_matter():
    plus = ripple.modulation_db_per_v(FREQUENCY, np.full(FREQUENCY.size, 1e-7), 1e-6)
    minus = ripple.modulation_db_per_v(FREQUENCY, np.full(FREQUENCY.size, -1e-7), 1e-6)
    assert np.allclose(plus, minus)


@pytest.mark.parametrize("peak_level, other_level", [("0.3", "0.9"), ("0.9", "0.3")])
def test_worst_is_the_larger_peak_in_both_orders(tmp_path, peak_level, other_level):
    currents = {level: flat(2.0, level) for level in ripple.LEVELS}
    currents[peak_level] = flat(2.0, peak_level)
    currents[peak_level][60] = 50 * IOUT_A[peak_level] / ripple.DB_PER_NEPER
    currents[other_level][30] = 30 * IOUT_A[other_level] / ripple.DB_PER_NEPER
    make_run(tmp_path, currents)
    found = ripple.figures(tmp_path)
    assert found["worst_db_per_v"] == pytest.approx(50)
    assert found[f"peak_{peak_level.replace('.', 'p')}_khz"] == pytest.approx(FREQUENCY[60] / 1e3)
    assert found[f"peak_{other_level.replace('.', 'p')}_db_per_v"] == pytest.approx(30)
    assert found["low_0p6_db_per_v"] == pytest.approx(2.0)


def test_peak_outside_the_band_is_not_counted(tmp_path):
    frequency = np.logspace(0, 8, 161)
    currents = {level: np.full(frequency.size, 1.0 * IOUT_A[level] / ripple.DB_PER_NEPER) for level in ripple.LEVELS}
    currents["0.3"][-1] = 100 * IOUT_A["0.3"] / ripple.DB_PER_NEPER
    make_run(tmp_path, currents, frequency=frequency)
    assert ripple.figures(tmp_path)["worst_db_per_v"] == pytest.approx(1.0)


# REFUSED RUNS
def failing_main(folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    assert ripple.main() == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.startswith("ripple: ")


def test_narrow_sweep_fails(tmp_path, monkeypatch, capsys):
    frequency = np.logspace(2, 7, 101)
    make_run(tmp_path, {level: np.full(frequency.size, 1e-8) for level in ripple.LEVELS}, frequency=frequency)
    failing_main(tmp_path, monkeypatch, capsys)


def test_dead_output_fails(tmp_path, monkeypatch, capsys):
    make_run(tmp_path, {level: flat(1.0, level) for level in ripple.LEVELS}, iout={**IOUT_A, "0.6": 0.0})
    failing_main(tmp_path, monkeypatch, capsys)


@pytest.mark.parametrize("name", ["operating_0.3.txt", "ripple_0.9.txt"])
def test_missing_file_fails(tmp_path, monkeypatch, capsys, name):
    make_run(tmp_path, {level: flat(1.0, level) for level in ripple.LEVELS})
    (tmp_path / name).unlink()
    failing_main(tmp_path, monkeypatch, capsys)


@pytest.mark.filterwarnings("ignore:loadtxt")
@pytest.mark.parametrize("text", ["frequency modulation\n10 1e-8\n", "10 nan\n100 1e-8\n", "10 1e-8 10\n", ""])
def test_garbled_file_fails(tmp_path, monkeypatch, capsys, text):
    make_run(tmp_path, {level: flat(1.0, level) for level in ripple.LEVELS})
    (tmp_path / "ripple_0.6.txt").write_text(text)
    failing_main(tmp_path, monkeypatch, capsys)
