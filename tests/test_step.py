import numpy as np
import pytest

import step

TIME = np.linspace(0, step.END_S, 12201)
LOW, HIGH = 0.5e-6, 5e-6
BAND = 10 ** (step.BAND_DB / 20)


def response(rise_tau, fall_tau, low=LOW, high=HIGH):
    value = np.full_like(TIME, low)
    rising = (TIME >= step.RISE_S) & (TIME < step.FALL_S)
    value[rising] = high + (low - high) * np.exp(-(TIME[rising] - step.RISE_S) / rise_tau)
    falling = TIME >= step.FALL_S
    value[falling] = low + (high - low) * np.exp(-(TIME[falling] - step.FALL_S) / fall_tau)
    return value


def rise_answer(tau):
    return tau * np.log((HIGH - LOW) / (HIGH * (1 - 1 / BAND)))


def fall_answer(tau):
    return tau * np.log((HIGH - LOW) / (LOW * (BAND - 1)))


def write(path, scale, *columns):
    np.savetxt(path, np.column_stack([item for column in columns for item in (scale, column)]))


def make_run(folder, rise_tau=2e-6, fall_tau=2e-6, low=LOW, high=HIGH):
    write(folder / "operating_0.3.txt", np.zeros(1), np.array([low]))
    write(folder / "operating_0.9.txt", np.zeros(1), np.array([high]))
    nodes = [np.full_like(TIME, 1.0) for _ in range(step.TRACES - 1)]
    write(folder / "step.txt", TIME, response(rise_tau, fall_tau, low, high), *nodes)


# KNOWN ANSWERS
def test_first_order_known_answer():
    tau = 2e-6
    rise, fall = step.step_times(TIME, response(tau, tau), HIGH, LOW)
    # one time constant gives 2.8 tau up and 5.0 tau down, so a swap shows
    assert rise == pytest.approx(rise_answer(tau), rel=0.01)
    assert fall == pytest.approx(fall_answer(tau), rel=0.01)
    assert fall / rise == pytest.approx(1.81, abs=0.01)


def test_overshoot_counts_until_it_returns():
    value = response(1e-6, 1e-6)
    settled = step.RISE_S + 6e-6
    value[(TIME > step.RISE_S + 4e-6) & (TIME < settled)] = HIGH * 1.1
    rise, _ = step.step_times(TIME, value, HIGH, LOW)
    assert rise == pytest.approx(6e-6, abs=0.02e-6)


@pytest.mark.parametrize("rise_tau, fall_tau, worst", [(4e-6, 1e-6, "rise"), (1e-6, 4e-6, "fall")])
def test_settle_takes_the_slower_edge(tmp_path, rise_tau, fall_tau, worst):
    make_run(tmp_path, rise_tau, fall_tau)
    found = step.figures(tmp_path)
    assert found["rise_settle_us"] == pytest.approx(rise_answer(rise_tau) * 1e6, rel=0.01)
    assert found["fall_settle_us"] == pytest.approx(fall_answer(fall_tau) * 1e6, rel=0.01)
    assert found["settle_us"] == found[f"{worst}_settle_us"]
    assert found["settle_us"] > found[f"{'fall' if worst == 'rise' else 'rise'}_settle_us"]


# RUNS THAT MUST FAIL
def test_never_settles():
    value = response(2e-6, 2e-6)
    value[TIME > step.FALL_S + 30e-6] = LOW * 1.2
    with pytest.raises(ValueError, match="fall"):
        step.step_times(TIME, value, HIGH, LOW)


def test_rise_must_settle_before_the_fall():
    with pytest.raises(ValueError, match="rise"):
        step.step_times(TIME, response(40e-6, 1e-6), HIGH, LOW)


def test_step_inside_the_band_fails():
    with pytest.raises(ValueError, match="moves nothing"):
        step.step_times(TIME, response(1e-6, 1e-6, LOW, LOW * 1.05), LOW * 1.05, LOW)


def test_short_run_fails():
    short = TIME < step.FALL_S + 5e-6
    with pytest.raises(ValueError, match="covers"):
        step.step_times(TIME[short], response(1e-6, 1e-6)[short], HIGH, LOW)


@pytest.mark.parametrize("low", [0.0, -1e-9])
def test_non_positive_operating_point_fails(tmp_path, low):
    make_run(tmp_path)
    write(tmp_path / "operating_0.3.txt", np.zeros(1), np.array([low]))
    with pytest.raises(ValueError, match="not positive"):
        step.figures(tmp_path)


@pytest.mark.parametrize("name", ["step.txt", "operating_0.3.txt", "operating_0.9.txt"])
def test_missing_file_fails(tmp_path, name):
    make_run(tmp_path)
    (tmp_path / name).unlink()
    with pytest.raises(ValueError, match="missing"):
        step.figures(tmp_path)


def test_garbled_trace_fails(tmp_path):
    make_run(tmp_path)
    (tmp_path / "step.txt").write_text("time iout\n0 nan\n")
    with pytest.raises(ValueError):
        step.figures(tmp_path)


def test_wrong_column_count_fails(tmp_path):
    make_run(tmp_path)
    write(tmp_path / "step.txt", TIME, response(1e-6, 1e-6))
    with pytest.raises(ValueError, match="columns"):
        step.figures(tmp_path)


# COMMAND LINE
def test_main_prints_figures(tmp_path, monkeypatch, capsys):
    make_run(tmp_path, 3e-6, 1e-6)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert step.main() == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert set(lines) == {"rise_settle_us", "fall_settle_us", "settle_us"}
    assert float(lines["settle_us"]) == pytest.approx(rise_answer(3e-6) * 1e6, rel=0.01)


def test_main_fails_on_missing_run(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert step.main() != 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "missing" in captured.err
