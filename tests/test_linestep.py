import numpy as np
import pytest

import linestep

TIME = np.linspace(0, linestep.END_S, 5101)
LEVEL_A = 0.5e-6


def supply(step=-0.1, start=1.8):
    return np.interp(TIME, [0, 20e-6, 21e-6, 61e-6, 62e-6, linestep.END_S],
                     [start, start, start + step, start + step, start, start])


def kicked(first_db, second_db, tau=1e-6, level=LEVEL_A, shift_db=0.0):
    """Output that jumps by first_db at the first step and second_db at the second, each
    decaying back; shift_db is the settled change while the supply is moved."""
    db = shift_db * ((TIME >= 21e-6) & (TIME < 62e-6))
    for start, size in zip(linestep.STEPS_S, (first_db, second_db)):
        after = TIME >= start
        db[after] += size * np.exp(-(TIME[after] - start) / tau)
    return level * 10 ** (db / 20)


def write(path, *columns):
    scale = columns[0]
    np.savetxt(path, np.column_stack([item for column in columns[1:] for item in (scale, column)]))


def make_run(folder, waves):
    for level, (iout, vdd) in waves.items():
        write(folder / f"linestep_{level}.txt", TIME, iout, vdd)


def test_known_answers_with_their_signs():
    first, second = linestep.step_figures(TIME, kicked(3.9, -8.7), supply())
    assert first == pytest.approx(3.9, abs=0.01)
    assert second == pytest.approx(-8.7, abs=0.01)


def test_settled_values_are_each_levels_own():
    # a level 0.2 dB lower while the supply is down: until the output moves it is 0.2 dB from
    # the level it is going to, above it on the way down and below it on the way up
    first, second = linestep.step_figures(TIME, kicked(0.0, 0.0, shift_db=-0.2), supply())
    assert first == pytest.approx(0.2, abs=0.01)
    assert second == pytest.approx(-0.2, abs=0.01)


@pytest.mark.parametrize("big, small", [("0.3", "0.9"), ("0.9", "0.3")])
def test_worst_is_the_larger_in_both_orders(tmp_path, big, small):
    make_run(tmp_path, {big: (kicked(1.0, -2.5), supply()), small: (kicked(0.5, -0.4), supply())})
    found = linestep.figures(tmp_path)
    assert found["worst_db"] == pytest.approx(2.5, abs=0.01)
    assert found[f"second_{small.replace('.', 'p')}_db"] == pytest.approx(-0.4, abs=0.01)


def test_upward_first_step_is_read_too(tmp_path):
    make_run(tmp_path, {level: (kicked(-1.2, 0.7), supply(step=0.1, start=1.62)) for level in linestep.LEVELS})
    assert linestep.figures(tmp_path)["worst_db"] == pytest.approx(1.2, abs=0.01)


# REFUSED RUNS
def failing_main(folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    assert linestep.main() == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.startswith("linestep: ")


def test_unsettled_output_fails(tmp_path, monkeypatch, capsys):
    drifting = kicked(1.0, 1.0) * 10 ** (0.02e6 * TIME / 20)  # 0.02 dB/us, 0.1 dB in the last 5 us
    make_run(tmp_path, {level: (drifting, supply()) for level in linestep.LEVELS})
    failing_main(tmp_path, monkeypatch, capsys)


def test_supply_that_did_not_step_fails(tmp_path, monkeypatch, capsys):
    make_run(tmp_path, {level: (kicked(1.0, 1.0), supply(step=0.0)) for level in linestep.LEVELS})
    failing_main(tmp_path, monkeypatch, capsys)


def test_short_run_fails(tmp_path, monkeypatch, capsys):
    early = TIME <= 80e-6
    for level in linestep.LEVELS:
        write(tmp_path / f"linestep_{level}.txt", TIME[early], kicked(1.0, 1.0)[early], supply()[early])
    failing_main(tmp_path, monkeypatch, capsys)


def test_missing_file_fails(tmp_path, monkeypatch, capsys):
    make_run(tmp_path, {"0.3": (kicked(1.0, 1.0), supply())})
    failing_main(tmp_path, monkeypatch, capsys)


@pytest.mark.filterwarnings("ignore:loadtxt")
@pytest.mark.parametrize("text", ["time iout vdd\n", "0 1e-6 0 nan\n", "0 1e-6\n", ""])
def test_garbled_file_fails(tmp_path, monkeypatch, capsys, text):
    make_run(tmp_path, {level: (kicked(1.0, 1.0), supply()) for level in linestep.LEVELS})
    (tmp_path / "linestep_0.9.txt").write_text(text)
    failing_main(tmp_path, monkeypatch, capsys)


def test_lost_output_is_an_unbounded_excursion():
    iout = kicked(0.0, 0.0)
    iout[(TIME > 62e-6) & (TIME < 63e-6)] = 0.0
    assert linestep.step_figures(TIME, iout, supply())[1] == float("-inf")
