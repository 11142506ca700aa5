import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import settle

TIME = np.linspace(0, 40e-6, 4001)


def approach(target, tau, sign=-1, start=1.0):
    after = np.clip(TIME - settle.EDGE_S, 0, None)
    return target * (1 + sign * start * np.exp(-after / tau))


def test_first_order_settling_known_answer():
    tau = 2e-6
    value = approach(2e-6, tau)
    value[TIME < settle.EDGE_S] = 1e-12
    # 20 log10(1 - e^-x) = -0.5 dB at x = ln(1 / (1 - 10^(-0.5/20)))
    expected = tau * np.log(1 / (1 - 10 ** (-0.5 / 20)))
    assert settle.settle_time(TIME, value, 2e-6) == pytest.approx(expected, rel=0.01)


def test_overshoot_from_above():
    tau = 1e-6
    value = approach(1e-6, tau, sign=+1)
    expected = tau * np.log(1 / (10 ** (0.5 / 20) - 1))
    assert settle.settle_time(TIME, value, 1e-6) == pytest.approx(expected, rel=0.01)


def test_never_settles():
    value = approach(1e-6, 1e-6) * 0.5
    assert settle.settle_time(TIME, value, 1e-6) is None


def test_diode_table_maps_voltage_to_current():
    current = np.array([1e-7, 1e-6, 2e-6])
    voltage = np.array([0.4, 0.5, 0.55])
    assert settle.diode_current(0.5, voltage, current) == pytest.approx(1e-6)
    with pytest.raises(ValueError):
        settle.diode_current(0.5, voltage[::-1], current)


def write(path, *columns):
    scale = columns[0]
    np.savetxt(path, np.column_stack([item for column in columns[1:] for item in (scale, column)]))


def make_run(folder, slow_signal):
    current = np.linspace(0.02e-6, 4e-6, 200)
    voltage = 0.3 + 0.1 * np.log(current / 1e-8)
    write(folder / "replica.txt", current, voltage)
    target_voltage = 0.3 + 0.1 * np.log(0.5e-6 / 1e-8)
    taus = {"iout": 1e-6, "io1_sq1": 1e-6, "io1_sq2": 1e-6}
    taus[slow_signal] = 3e-6
    for level in settle.LEVELS:
        write(folder / f"operating_{level}.txt", np.zeros(1), np.array([2e-6]), np.array([target_voltage]), np.array([target_voltage]))
        iout = approach(2e-6, taus["iout"], start=0.999)
        fb = [0.3 + 0.1 * np.log(approach(0.5e-6, taus[name], start=0.999) / 1e-8) for name in ("io1_sq1", "io1_sq2")]
        write(folder / f"wake_{level}.txt", TIME, iout, *fb)


@pytest.mark.parametrize("slow", ["io1_sq1", "io1_sq2", "iout"])
def test_wake_takes_the_slowest_signal(tmp_path, slow):
    make_run(tmp_path, slow)
    times = settle.wake(tmp_path)
    worst = max(times, key=times.get)
    assert worst.startswith(slow)
    expected = 3e-6 * np.log(1 / (1 - 10 ** (-0.5 / 20)))
    assert max(times.values()) == pytest.approx(expected, rel=0.02)


def test_missing_run_fails(tmp_path):
    make_run(tmp_path, "iout")
    (tmp_path / "wake_0.9.txt").unlink()
    with pytest.raises(ValueError):
        settle.wake(tmp_path)


def test_garbled_run_fails(tmp_path):
    make_run(tmp_path, "iout")
    (tmp_path / "wake_0.3.txt").write_text("time value\nnan nan\n")
    with pytest.raises(ValueError):
        settle.wake(tmp_path)


# OUTPUT PEAK
def spike(final, peak, at=20e-6, width=1e-6):
    value = approach(final, 1e-6, start=0.999)
    return value + (peak - final) * np.exp(-(((TIME - at) / width) ** 2))


def test_peak_over_final_value_known_answer():
    value = spike(6e-6, 6.6e-6)
    assert settle.peak_over_db(value) == pytest.approx(20 * np.log10(1.1), abs=0.01)


def test_peak_over_top_of_range_known_answer():
    assert settle.peak_over_db(spike(0.5e-6, 10e-6)) == pytest.approx(20 * np.log10(2), abs=0.01)
    assert settle.peak_over_db(spike(0.5e-6, 2.5e-6)) == pytest.approx(-20 * np.log10(2), abs=0.01)


def test_peak_refuses_a_reversed_or_broken_output():
    with pytest.raises(ValueError):
        settle.peak_over_db(-spike(0.5e-6, 10e-6))
    broken = spike(0.5e-6, 10e-6)
    broken[100] = np.nan
    with pytest.raises(ValueError):
        settle.peak_over_db(broken)


@pytest.mark.parametrize("spiked, other", [("0.3", "0.9"), ("0.9", "0.3")])
def test_peaks_take_each_level(tmp_path, spiked, other):
    make_run(tmp_path, "iout")
    finals = {"0.3": 0.5e-6, "0.9": 6e-6}
    heights = {spiked: 20e-6, other: finals[other]}
    fb = np.full_like(TIME, 0.5)
    for level in settle.LEVELS:
        write(tmp_path / f"wake_{level}.txt", TIME, spike(finals[level], heights[level]), fb, fb)
    found = settle.peaks(tmp_path)
    expected = 20 * np.log10(20e-6 / max(finals[spiked], 5e-6))
    assert found[spiked] == pytest.approx(expected, abs=0.01)
    assert found[other] < expected - 3
    assert max(found.values()) == found[spiked]


def test_peaks_missing_run_fails(tmp_path):
    make_run(tmp_path, "iout")
    (tmp_path / "wake_0.3.txt").unlink()
    with pytest.raises(ValueError):
        settle.peaks(tmp_path)


def test_peaks_garbled_run_fails(tmp_path):
    make_run(tmp_path, "iout")
    (tmp_path / "wake_0.9.txt").write_text("0 1e-6 0\n1e-6 nan 0.5\n")
    with pytest.raises(ValueError):
        settle.peaks(tmp_path)


# PRINTED FIGURES
def printed(folder, monkeypatch, capsys, *args):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    assert settle.main(list(args)) == 0
    return {name: float(value) for name, value in (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


def failing_main(folder, monkeypatch, capsys, *args):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    assert settle.main(list(args)) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.startswith("settle: ")
    return captured.err


def test_wake_prints_its_figures_and_the_excursion(tmp_path, monkeypatch, capsys):
    make_run(tmp_path, "io1_sq2")
    found = printed(tmp_path, monkeypatch, capsys)
    names = [f"{signal}_{level}_us" for level in ("0p3", "0p9") for signal in settle.SIGNALS]
    names += ["settle_us", "peak_over_db_0p3", "peak_over_db_0p9", "peak_over_db", "excursion_db_0p3"]
    assert list(found) == names
    expected = 3 * np.log(1 / (1 - 10 ** (-0.5 / 20)))
    assert found["settle_us"] == pytest.approx(expected, rel=0.02)


@pytest.mark.parametrize("low, high", [(2.0, 4.0), (4.0, 2.0)])
def test_excursion_is_the_low_level_over_its_own_final_value(tmp_path, monkeypatch, capsys, low, high):
    make_run(tmp_path, "iout")
    fb_level = 0.3 + 0.1 * np.log(0.5e-6 / 1e-8)
    fb = np.full_like(TIME, fb_level)
    for level, final, height in (("0.3", 0.5e-6, low), ("0.9", 5e-6, high)):
        write(tmp_path / f"operating_{level}.txt", np.zeros(1), np.array([final]), np.array([fb_level]), np.array([fb_level]))
        write(tmp_path / f"wake_{level}.txt", TIME, spike(final, height * final), fb, fb)
    found = printed(tmp_path, monkeypatch, capsys)
    assert found["excursion_db_0p3"] == pytest.approx(20 * np.log10(low), abs=0.01)
    assert found["peak_over_db_0p3"] == pytest.approx(20 * np.log10(low * 0.5e-6 / 5e-6), abs=0.01)


def test_excursion_of_a_rising_output_is_zero(tmp_path, monkeypatch, capsys):
    make_run(tmp_path, "iout")
    assert printed(tmp_path, monkeypatch, capsys)["excursion_db_0p3"] == pytest.approx(0, abs=1e-6)


# SHORT RUN AT ONE LEVEL
SHORT = TIME <= 30e-6


def test_short_run_at_the_low_level(tmp_path, monkeypatch, capsys):
    make_run(tmp_path, "io1_sq1")
    for level in settle.LEVELS:
        time, columns = settle.read_columns(tmp_path / f"wake_{level}.txt", 3)
        write(tmp_path / f"wake_{level}.txt", time[SHORT], *[column[SHORT] for column in columns])
    (tmp_path / "wake_0.9.txt").unlink()
    (tmp_path / "operating_0.9.txt").unlink()
    found = printed(tmp_path, monkeypatch, capsys, "--levels", "0.3", "--end-us", "30")
    assert list(found) == ["iout_0p3_us", "io1_sq1_0p3_us", "io1_sq2_0p3_us", "settle_us",
                           "peak_over_db_0p3", "peak_over_db", "excursion_db_0p3"]
    expected = 3 * np.log(1 / (1 - 10 ** (-0.5 / 20)))
    assert found["settle_us"] == found["io1_sq1_0p3_us"] == pytest.approx(expected, rel=0.02)


def test_run_that_ends_early_fails(tmp_path, monkeypatch, capsys):
    make_run(tmp_path, "iout")
    time, columns = settle.read_columns(tmp_path / "wake_0.9.txt", 3)
    write(tmp_path / "wake_0.9.txt", time[SHORT], *[column[SHORT] for column in columns])
    assert "ends at 30.00 us" in failing_main(tmp_path, monkeypatch, capsys)


@pytest.mark.filterwarnings("ignore:loadtxt")
@pytest.mark.parametrize("name, text", [("wake_0.3.txt", None), ("replica.txt", None), ("operating_0.9.txt", ""),
                                        ("wake_0.9.txt", "0 1e-6 0 0.5\n"), ("wake_0.3.txt", "time iout\n")])
def test_missing_or_garbled_input_fails(tmp_path, monkeypatch, capsys, name, text):
    make_run(tmp_path, "iout")
    if text is None:
        (tmp_path / name).unlink()
    else:
        (tmp_path / name).write_text(text)
    failing_main(tmp_path, monkeypatch, capsys)


def test_script_exits_non_zero_on_an_empty_folder(tmp_path):
    script = Path(settle.__file__)
    result = subprocess.run([sys.executable, str(script)], cwd=script.parent, env={**os.environ, "SIGNOFF_DIR": str(tmp_path)},
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert result.stdout == ""
    assert "replica.txt: missing" in result.stderr
