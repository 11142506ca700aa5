import numpy as np
import pytest

import settle

STEP_S = 10e-9
SUPPLY_V = 1.8
TARGETS = {"0.3": 0.5e-6, "0.9": 5e-6}
FB_TARGET_A = 1e-6
BAND_FACTOR = np.log(1 / (1 - 10 ** (-0.5 / 20)))  # time constants to settle within 0.5 dB from below


def write(path, *columns):
    scale = columns[0]
    np.savetxt(path, np.column_stack([item for column in columns[1:] for item in (scale, column)]))


def diode_voltage(current):
    return 0.3 + 0.1 * np.log(current / 1e-8)


def edge_of(sleep):
    return settle.SLEEP_START_S + float(sleep) * 1e-6


def timeline(sleep):
    end = edge_of(sleep) + settle.SLEEP_RUN_S
    return np.linspace(0, end, int(round(end / STEP_S)) + 1)


def pd_wave(time, start, length):
    corners = [0, start, start + settle.PD_EDGE_S, start + length, start + length + settle.PD_EDGE_S, time[-1]]
    return np.interp(time, corners, [0, 0, SUPPLY_V, SUPPLY_V, 0, 0])


def slept(time, target, edge, tau, asleep=1e-3):
    """Awake at target, then asleep at a small share of it, then back from the edge with tau."""
    value = np.full_like(time, target)
    value[(time >= settle.SLEEP_START_S) & (time < edge)] = asleep * target
    after = time >= edge
    value[after] = target * (1 - (1 - asleep) * np.exp(-(time[after] - edge) / tau))
    return value


def make_run(folder, taus=None, heights=None, sleeps=settle.SLEEPS, levels=tuple(TARGETS)):
    """Every signal settles with 1 us from its sleep's edge, unless taus[(sleep, level, signal)] says
    otherwise; heights[(sleep, level)] adds a bump of Iout to that size at 10 us after the edge."""
    taus = taus or {}
    heights = heights or {}
    current = np.linspace(0.02e-6, 4e-6, 200)
    write(folder / "replica.txt", current, diode_voltage(current))
    for level in levels:
        fb = np.array([diode_voltage(FB_TARGET_A)])
        write(folder / f"operating_{level}.txt", np.zeros(1), np.array([TARGETS[level]]), fb, fb)
    for sleep in sleeps:
        time = timeline(sleep)
        edge = edge_of(sleep)
        length = edge - settle.SLEEP_START_S
        for level in levels:
            target = TARGETS[level]
            tau = {signal: taus.get((sleep, level, signal), 1e-6) for signal in settle.SIGNALS}
            iout = slept(time, target, edge, tau["iout"])
            if (sleep, level) in heights:
                iout += (heights[(sleep, level)] - target) * np.exp(-(((time - edge - 10e-6) / 0.5e-6) ** 2))
            fb = [diode_voltage(slept(time, FB_TARGET_A, edge, tau[signal])) for signal in settle.SIGNALS[1:]]
            write(folder / f"sleep_{sleep}_{level}.txt", time, iout, *fb)
            write(folder / f"pd_sleep_{sleep}_{level}.txt", time, pd_wave(time, settle.SLEEP_START_S, length),
                  np.full_like(time, SUPPLY_V))


def printed(folder, monkeypatch, capsys, options=()):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    assert settle.main(["--sleep", *options]) == 0
    return {name: float(value) for name, value in (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


def failing_main(folder, monkeypatch, capsys, options=()):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    assert settle.main(["--sleep", *options]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.startswith("settle: ")
    return captured.err


# KNOWN ANSWERS
def test_each_sleep_is_timed_from_its_own_edge(tmp_path, monkeypatch, capsys):
    make_run(tmp_path, taus={("0.5", "0.3", "iout"): 2e-6, ("3", "0.9", "io1_sq1"): 3e-6})
    found = printed(tmp_path, monkeypatch, capsys)
    assert found["sleep_0p5_iout_0p3_us"] == pytest.approx(2 * BAND_FACTOR, rel=0.01)
    assert found["sleep_0p5_settle_us"] == found["sleep_0p5_iout_0p3_us"]
    assert found["sleep_3_io1_sq1_0p9_us"] == pytest.approx(3 * BAND_FACTOR, rel=0.01)
    assert found["sleep_3_settle_us"] == found["sleep_3_io1_sq1_0p9_us"]
    assert found["sleep_3_iout_0p3_us"] == pytest.approx(BAND_FACTOR, rel=0.01)


def test_printed_names(tmp_path, monkeypatch, capsys):
    make_run(tmp_path)
    names = []
    for sleep in ("0p5", "3"):
        names += [f"sleep_{sleep}_{signal}_{level}_us" for level in ("0p3", "0p9") for signal in settle.SIGNALS]
        names += [f"sleep_{sleep}_{name}" for name in ("settle_us", "peak_over_db_0p3", "peak_over_db_0p9", "peak_over_db")]
    assert list(printed(tmp_path, monkeypatch, capsys)) == names


LONG = ("--sleep-us", "100", "--levels", "0.3")


def test_long_sleep_at_one_level_known_answer(tmp_path, monkeypatch, capsys):
    make_run(tmp_path, taus={("100", "0.3", "io1_sq2"): 2e-6}, sleeps=("100",), levels=("0.3",))
    found = printed(tmp_path, monkeypatch, capsys, LONG)
    assert found["sleep_100_io1_sq2_0p3_us"] == pytest.approx(2 * BAND_FACTOR, rel=0.01)
    assert found["sleep_100_iout_0p3_us"] == pytest.approx(BAND_FACTOR, rel=0.01)
    assert found["sleep_100_settle_us"] == found["sleep_100_io1_sq2_0p3_us"]
    assert [name for name in found if "0p9" in name] == []

    make_run(tmp_path, heights={("100", "0.3"): 10e-6}, sleeps=("100",), levels=("0.3",))
    found = printed(tmp_path, monkeypatch, capsys, LONG)
    assert found["sleep_100_peak_over_db"] == pytest.approx(20 * np.log10(2), abs=0.01)


def test_long_sleep_is_timed_from_its_own_edge(tmp_path, monkeypatch, capsys):
    # the same run named as a 3 us sleep is refused: its pd falls 97 us later than that
    make_run(tmp_path, sleeps=("100",), levels=("0.3",))
    for name in ("sleep_100_0.3.txt", "pd_sleep_100_0.3.txt"):
        (tmp_path / name).rename(tmp_path / name.replace("100", "3"))
    assert "pd of the 3 us sleep at vctrl = 0.3 V" in failing_main(tmp_path, monkeypatch, capsys,
                                                                 ("--sleep-us", "3", "--levels", "0.3"))


def test_long_sleep_without_its_runs_fails(tmp_path, monkeypatch, capsys):
    make_run(tmp_path)
    failing_main(tmp_path, monkeypatch, capsys, LONG)


@pytest.mark.parametrize("text", ["0", "-5", "ten", "1e4", "nan", "inf"])
def test_sleep_length_that_is_not_a_plain_positive_number_is_refused(capsys, text):
    with pytest.raises(SystemExit) as stop:
        settle.main(["--sleep", "--sleep-us", text])
    assert stop.value.code != 0
    assert "--sleep-us" in capsys.readouterr().err


# WORST OF SIGNALS, LEVELS AND SLEEPS
@pytest.mark.parametrize("slow, fast", [(("0.3", "io1_sq2"), ("0.9", "iout")), (("0.9", "iout"), ("0.3", "io1_sq2"))])
def test_settle_is_the_slowest_signal_and_level(tmp_path, monkeypatch, capsys, slow, fast):
    make_run(tmp_path, taus={("0.5",) + slow: 3e-6, ("0.5",) + fast: 2e-6})
    found = printed(tmp_path, monkeypatch, capsys)
    slow_name = f"sleep_0p5_{slow[1]}_{slow[0].replace('.', 'p')}_us"
    assert found["sleep_0p5_settle_us"] == found[slow_name] == pytest.approx(3 * BAND_FACTOR, rel=0.01)


@pytest.mark.parametrize("slow, fast", [("0.5", "3"), ("3", "0.5")])
def test_each_sleep_keeps_its_own_worst(tmp_path, monkeypatch, capsys, slow, fast):
    make_run(tmp_path, taus={(slow, "0.9", "io1_sq2"): 3e-6})
    found = printed(tmp_path, monkeypatch, capsys)
    assert found[f"sleep_{slow.replace('.', 'p')}_settle_us"] == pytest.approx(3 * BAND_FACTOR, rel=0.01)
    assert found[f"sleep_{fast.replace('.', 'p')}_settle_us"] == pytest.approx(BAND_FACTOR, rel=0.01)


@pytest.mark.parametrize("high, low", [("0.3", "0.9"), ("0.9", "0.3")])
def test_peak_of_each_sleep_and_level(tmp_path, monkeypatch, capsys, high, low):
    make_run(tmp_path, heights={("3", high): 10e-6, ("3", low): 6e-6})
    found = printed(tmp_path, monkeypatch, capsys)
    assert found[f"sleep_3_peak_over_db_{high.replace('.', 'p')}"] == pytest.approx(20 * np.log10(2), abs=0.01)
    assert found[f"sleep_3_peak_over_db_{low.replace('.', 'p')}"] == pytest.approx(20 * np.log10(6 / 5), abs=0.01)
    assert found["sleep_3_peak_over_db"] == found[f"sleep_3_peak_over_db_{high.replace('.', 'p')}"]
    assert found["sleep_0p5_peak_over_db"] == pytest.approx(0, abs=0.01)


# PD WINDOW
def test_pd_window_known_answer():
    time = timeline("3")
    rise, fall = settle.pd_window(time, pd_wave(time, 2e-6, 3e-6), np.full_like(time, SUPPLY_V))
    assert rise == pytest.approx(2.005e-6, abs=1e-12)
    assert fall == pytest.approx(5.005e-6, abs=1e-12)


@pytest.mark.parametrize("start, length", [(2e-6, 3e-6), (2e-6, 0.3e-6), (1e-6, 0.5e-6), (2.1e-6, 0.5e-6)])
def test_sleep_of_the_wrong_length_or_place_fails(tmp_path, monkeypatch, capsys, start, length):
    make_run(tmp_path)
    time = timeline("0.5")
    write(tmp_path / "pd_sleep_0.5_0.9.txt", time, pd_wave(time, start, length), np.full_like(time, SUPPLY_V))
    assert "pd of the 0.5 us sleep at vctrl = 0.9 V" in failing_main(tmp_path, monkeypatch, capsys)


@pytest.mark.parametrize("shape", ["flat", "inverted", "low", "twice"])
def test_pd_of_another_shape_fails(tmp_path, monkeypatch, capsys, shape):
    make_run(tmp_path)
    time = timeline("3")
    pd = pd_wave(time, settle.SLEEP_START_S, 3e-6)
    pd = {"flat": np.zeros_like(time), "inverted": SUPPLY_V - pd, "low": 0.9 * pd,
          "twice": pd + pd_wave(time, 20e-6, 1e-6)}[shape]
    write(tmp_path / "pd_sleep_3_0.3.txt", time, pd, np.full_like(time, SUPPLY_V))
    failing_main(tmp_path, monkeypatch, capsys)


# REFUSED RUNS
def test_run_that_starts_asleep_fails(tmp_path, monkeypatch, capsys):
    make_run(tmp_path)
    time, (iout, fb1, fb2) = settle.read_columns(tmp_path / "sleep_0.5_0.3.txt", 3)
    iout[time < settle.SLEEP_START_S] = 1e-12
    write(tmp_path / "sleep_0.5_0.3.txt", time, iout, fb1, fb2)
    assert "did not start awake" in failing_main(tmp_path, monkeypatch, capsys)


def test_run_that_ends_early_fails(tmp_path, monkeypatch, capsys):
    make_run(tmp_path)
    time, columns = settle.read_columns(tmp_path / "sleep_3_0.9.txt", 3)
    early = time <= edge_of("3") + 20e-6
    write(tmp_path / "sleep_3_0.9.txt", time[early], *[column[early] for column in columns])
    assert "ends at 25.00 us" in failing_main(tmp_path, monkeypatch, capsys)


def test_unsettled_run_fails(tmp_path, monkeypatch, capsys):
    make_run(tmp_path, taus={("3", "0.3", "io1_sq1"): 100e-6})
    assert "io1_sq1 at vctrl = 0.3 V" in failing_main(tmp_path, monkeypatch, capsys)


@pytest.mark.filterwarnings("ignore:loadtxt")
@pytest.mark.parametrize("name", ["sleep_0.5_0.9.txt", "pd_sleep_3_0.3.txt", "operating_0.3.txt", "replica.txt"])
@pytest.mark.parametrize("text", [None, "", "0 1e-6 0 nan\n", "time iout fb1 fb2\n"])
def test_missing_or_garbled_input_fails(tmp_path, monkeypatch, capsys, name, text):
    make_run(tmp_path)
    if text is None:
        (tmp_path / name).unlink()
    else:
        (tmp_path / name).write_text(text)
    failing_main(tmp_path, monkeypatch, capsys)


@pytest.mark.parametrize("options, named", [(["--sleep", "--end-us", "30"], "--end-us"),
                                            (["--sleep-us", "100"], "--sleep-us")])
def test_options_of_the_other_bench_are_refused(capsys, options, named):
    with pytest.raises(SystemExit) as stop:
        settle.main(options)
    assert stop.value.code != 0
    assert named in capsys.readouterr().err
