import numpy as np
import pytest

import poweron

RAMP_END_S = 20e-6
TIME = np.linspace(0, 80e-6, 8001)
# time constants from the supply until 20 log10(1 - e^-x) = -0.5 dB
IN_BAND = np.log(1 / (1 - 10 ** (-0.5 / 20)))


def ramp(final=1.8):
    return final * np.clip(TIME / RAMP_END_S, 0, 1)


def approach(target, tau, sign=-1, start=0.999):
    after = np.clip(TIME - RAMP_END_S, 0, None)
    return target * (1 + sign * start * np.exp(-after / tau))


def write(path, *columns):
    scale = columns[0]
    np.savetxt(path, np.column_stack([item for column in columns[1:] for item in (scale, column)]))


def make_run(folder, waves, targets=None, supply=None):
    targets = targets or {level: wave[-1] for level, wave in waves.items()}
    for level in poweron.LEVELS:
        write(folder / f"operating_{level}.txt", np.zeros(1), np.array([targets[level]]), np.array([1.8]))
        write(folder / f"poweron_{level}.txt", TIME, waves[level], ramp() if supply is None else supply)


def test_settling_known_answer(tmp_path):
    make_run(tmp_path, {"0.3": approach(0.5e-6, 2e-6), "0.9": approach(5e-6, 1e-6)})
    times, _ = poweron.poweron(tmp_path)
    assert times["0.3"] == pytest.approx(2e-6 * IN_BAND, rel=0.01)
    assert times["0.9"] == pytest.approx(1e-6 * IN_BAND, rel=0.01)


def test_settling_from_above_known_answer(tmp_path):
    above = np.log(1 / (10 ** (0.5 / 20) - 1))
    make_run(tmp_path, {"0.3": approach(0.5e-6, 2e-6, sign=+1, start=1), "0.9": approach(5e-6, 2e-6)})
    times, _ = poweron.poweron(tmp_path)
    assert times["0.3"] == pytest.approx(2e-6 * above, rel=0.01)


def test_time_counts_from_the_end_of_a_slower_ramp(tmp_path):
    supply = 1.8 * np.clip(TIME / 30e-6, 0, 1)
    wave = 0.5e-6 * (1 - 0.999 * np.exp(-np.clip(TIME - 30e-6, 0, None) / 2e-6))
    make_run(tmp_path, {"0.3": wave, "0.9": wave}, supply=supply)
    times, _ = poweron.poweron(tmp_path)
    assert times["0.3"] == pytest.approx(2e-6 * IN_BAND, rel=0.01)


def test_target_is_the_operating_point_not_the_last_sample(tmp_path):
    wave = approach(0.5e-6, 1e-6)
    make_run(tmp_path, {"0.3": wave, "0.9": wave}, targets={"0.3": 0.5e-6 * 10 ** (1 / 20), "0.9": 0.5e-6})
    with pytest.raises(ValueError, match="0.3"):
        poweron.poweron(tmp_path)


@pytest.mark.parametrize("slow, fast", [("0.3", "0.9"), ("0.9", "0.3")])
def test_worst_level_is_the_slower_one(tmp_path, monkeypatch, capsys, slow, fast):
    make_run(tmp_path, {slow: approach(2e-6, 4e-6), fast: approach(2e-6, 1e-6)})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert poweron.main() == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["settle_us"]) == pytest.approx(4 * IN_BAND, rel=0.01)
    assert printed["settle_us"] == printed[f"settle_{slow.replace('.', 'p')}_us"]
    assert float(printed[f"settle_{fast.replace('.', 'p')}_us"]) == pytest.approx(IN_BAND, rel=0.01)


# OUTPUT PEAK
def spike(final, peak, at=30e-6, width=1e-6):
    return approach(final, 1e-6) + (peak - final) * np.exp(-(((TIME - at) / width) ** 2))


@pytest.mark.parametrize("spiked, other", [("0.3", "0.9"), ("0.9", "0.3")])
def test_peak_takes_the_higher_level(tmp_path, monkeypatch, capsys, spiked, other):
    finals = {"0.3": 0.5e-6, "0.9": 6e-6}
    heights = {spiked: 20e-6, other: 1.1 * finals[other]}
    make_run(tmp_path, {level: spike(finals[level], heights[level]) for level in poweron.LEVELS})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert poweron.main() == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    expected = 20 * np.log10(20e-6 / max(finals[spiked], 5e-6))
    assert float(printed["peak_over_db"]) == pytest.approx(expected, abs=0.01)
    assert printed["peak_over_db"] == printed[f"peak_over_db_{spiked.replace('.', 'p')}"]
    assert float(printed[f"peak_over_db_{other.replace('.', 'p')}"]) < expected - 3


def test_peak_over_final_value_known_answer(tmp_path):
    make_run(tmp_path, {"0.3": spike(0.5e-6, 2.5e-6), "0.9": spike(6e-6, 6.6e-6)})
    _, peaks = poweron.poweron(tmp_path)
    assert peaks["0.3"] == pytest.approx(-20 * np.log10(2), abs=0.01)
    assert peaks["0.9"] == pytest.approx(20 * np.log10(1.1), abs=0.01)


# REFUSED RUNS
def failing_main(folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    assert poweron.main() == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.startswith("poweron: ")


def test_unsettled_run_fails(tmp_path, monkeypatch, capsys):
    wave = approach(2e-6, 1e-6)
    wave[-3:] *= 0.9
    make_run(tmp_path, {"0.3": wave, "0.9": approach(2e-6, 1e-6)}, targets={"0.3": 2e-6, "0.9": 2e-6})
    failing_main(tmp_path, monkeypatch, capsys)


@pytest.mark.parametrize("name", ["operating_0.3.txt", "poweron_0.9.txt"])
def test_missing_file_fails(tmp_path, monkeypatch, capsys, name):
    make_run(tmp_path, {"0.3": approach(0.5e-6, 1e-6), "0.9": approach(5e-6, 1e-6)})
    (tmp_path / name).unlink()
    failing_main(tmp_path, monkeypatch, capsys)


@pytest.mark.filterwarnings("ignore:loadtxt")
@pytest.mark.parametrize("text", ["time value\n1e-6 2e-6\n", "0 1e-6 0 0\n1e-6 nan 1e-6 1.8\n", "0 1e-6\n1e-6 2e-6\n", ""])
def test_garbled_file_fails(tmp_path, monkeypatch, capsys, text):
    make_run(tmp_path, {"0.3": approach(0.5e-6, 1e-6), "0.9": approach(5e-6, 1e-6)})
    (tmp_path / "poweron_0.3.txt").write_text(text)
    failing_main(tmp_path, monkeypatch, capsys)


def test_supply_that_does_not_ramp_fails(tmp_path, monkeypatch, capsys):
    wave = approach(0.5e-6, 1e-6)
    make_run(tmp_path, {"0.3": wave, "0.9": wave}, supply=np.full_like(TIME, 1.8))
    failing_main(tmp_path, monkeypatch, capsys)


@pytest.mark.parametrize("ramp_end", [50e-6, TIME[-1], 2 * TIME[-1]])
def test_run_ending_before_the_supply_is_up_fails(tmp_path, monkeypatch, capsys, ramp_end):
    wave = approach(0.5e-6, 1e-6)
    make_run(tmp_path, {"0.3": wave, "0.9": wave}, supply=1.8 * TIME / ramp_end)
    failing_main(tmp_path, monkeypatch, capsys)
