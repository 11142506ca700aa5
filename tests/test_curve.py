import numpy as np
import pytest

import curve

VCTRL = np.round(np.arange(0.0, 1.8001, 0.005), 4)


def exponential(span_db, low_current):
    return low_current * 10 ** (span_db / 20 * (VCTRL - 0.3) / 0.6)


def write(path, vctrl, iout):
    np.savetxt(path, np.column_stack((vctrl, vctrl, vctrl, iout)))
    return path


def test_exponential_known_answer():
    result = curve.figures(VCTRL, exponential(22.0, 0.45e-6))
    assert result["span_db"] == pytest.approx(22.0, abs=0.01)
    assert result["min_slope_db_per_v"] == pytest.approx(22.0 / 0.6, rel=0.01)
    assert result["deviation_db"] < 0.01
    assert result["cover_db"] == pytest.approx(20 * np.log10(0.5 / 0.45), abs=0.01)
    assert result["foldback_db"] == 0.0
    assert result["iout_0p3_ua"] == pytest.approx(0.45, rel=1e-3)


def test_bowed_curve_deviation():
    # a parabola of 3 dB across the range leaves a least-squares residual of 3/6 dB at the ends
    x = (VCTRL - 0.3) / 0.6
    iout = 1e-6 * 10 ** ((20 * x + 3.0 * x**2) / 20)
    result = curve.figures(VCTRL, iout)
    assert result["deviation_db"] == pytest.approx(0.5, abs=0.02)
    assert result["span_db"] == pytest.approx(23.0, abs=0.01)


def test_dip_gives_negative_slope():
    iout = exponential(20.0, 0.5e-6)
    iout[(VCTRL > 0.6) & (VCTRL < 0.65)] *= 0.8
    result = curve.figures(VCTRL, iout)
    assert result["min_slope_db_per_v"] < -10


def test_foldback_below_range():
    iout = exponential(20.0, 0.5e-6)
    below = VCTRL < 0.3
    iout[below] = 0.5e-6 * (1 + (0.3 - VCTRL[below]) / 0.3)
    assert curve.figures(VCTRL, iout)["foldback_db"] == pytest.approx(20 * np.log10(2), abs=0.01)


@pytest.mark.parametrize("low, span, worst", [(0.4e-6, 21.0, "high"), (0.48e-6, 24.0, "low")])
def test_cover_takes_the_worse_end(low, span, worst):
    iout = exponential(span, low)
    low_margin = 20 * np.log10(0.5e-6 / low)
    high_margin = 20 * np.log10(low * 10 ** (span / 20) / 5e-6)
    expected = min(low_margin, high_margin)
    assert (low_margin < high_margin) == (worst == "low")
    assert curve.figures(VCTRL, iout)["cover_db"] == pytest.approx(expected, abs=0.01)


def test_reads_wrdata_columns(tmp_path):
    path = write(tmp_path / "sweep.txt", VCTRL, exponential(20.0, 0.5e-6))
    vctrl, iout = curve.read_sweep(path)
    assert vctrl[-1] == pytest.approx(1.8)
    assert iout[0] < iout[-1]


def test_missing_file_fails(tmp_path):
    with pytest.raises(ValueError):
        curve.read_sweep(tmp_path / "sweep.txt")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text("0.0 0.0 0.0 1e-6\nError: no convergence\n")
    with pytest.raises(ValueError):
        curve.read_sweep(path)


def test_short_sweep_fails():
    with pytest.raises(ValueError):
        curve.figures(VCTRL[VCTRL < 0.7], exponential(20.0, 0.5e-6)[VCTRL < 0.7])


def test_nonpositive_output_fails():
    iout = exponential(20.0, 0.5e-6)
    iout[VCTRL == 0.5] = -1e-9
    with pytest.raises(ValueError):
        curve.figures(VCTRL, iout)


def test_main_prints_figures(tmp_path, monkeypatch, capsys):
    write(tmp_path / "sweep.txt", VCTRL, exponential(20.0, 0.5e-6))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert curve.main() == 0
    assert "span_db = 20.00" in capsys.readouterr().out


def test_main_fails_without_data(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert curve.main() == 1


# RANGE SWEEP
RANGE = np.round(np.arange(0.3, 0.9001, 0.02), 4)
FULL = np.round(np.arange(0.0, 1.8001, 0.01), 4)


def bowed(vctrl, bow_db):
    x = (vctrl - 0.3) / 0.6
    return 1e-6 * 10 ** ((20 * x + bow_db * x**2) / 20)


def test_range_known_answer():
    iout = 0.45e-6 * 10 ** (22.0 / 20 * (RANGE - 0.3) / 0.6)
    result = curve.figures(RANGE, iout, full=False)
    assert result["span_db"] == pytest.approx(22.0, abs=0.01)
    assert result["deviation_db"] < 0.01
    assert result["iout_0p3_ua"] == pytest.approx(0.45, rel=1e-3)
    assert result["iout_0p9_ua"] == pytest.approx(0.45 * 10 ** (22.0 / 20), rel=1e-3)
    assert "foldback_db" not in result


def test_range_falling_curve_gives_negative_span():
    iout = 5e-6 * 10 ** (-20.0 / 20 * (RANGE - 0.3) / 0.6)
    result = curve.figures(RANGE, iout, full=False)
    assert result["span_db"] == pytest.approx(-20.0, abs=0.01)
    assert result["min_slope_db_per_v"] < 0


@pytest.mark.parametrize("bow_db", [3.0, 8.0])
def test_range_deviation_agrees_with_full_sweep(bow_db):
    # a line fitted to the 20 mV points alone reads the 8 dB bow 0.022 dB low
    full = curve.figures(FULL, bowed(FULL, bow_db))
    coarse = curve.figures(RANGE, bowed(RANGE, bow_db), full=False)
    assert coarse["deviation_db"] == pytest.approx(full["deviation_db"], abs=0.005)
    assert coarse["span_db"] == pytest.approx(full["span_db"], abs=1e-6)


def test_range_gives_no_foldback_from_points_below():
    vctrl = np.concatenate(([0.28], RANGE))
    iout = bowed(vctrl, 0.0)
    iout[0] = 2e-6
    assert "foldback_db" not in curve.figures(vctrl, iout, full=False)
    assert "foldback_db" in curve.figures(FULL, bowed(FULL, 0.0))


def test_full_sweep_still_needs_points_from_0_v():
    with pytest.raises(ValueError):
        curve.figures(RANGE, bowed(RANGE, 0.0))


@pytest.mark.parametrize("vctrl", [RANGE[1:], RANGE[:-1]])
def test_range_must_cover_both_ends(vctrl):
    with pytest.raises(ValueError):
        curve.figures(vctrl, bowed(vctrl, 0.0), full=False)


def test_main_range_reads_its_own_file(tmp_path, monkeypatch, capsys):
    write(tmp_path / "sweep_range.txt", RANGE, bowed(RANGE, 0.0))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert curve.main(["--range"]) == 0
    out = capsys.readouterr().out
    assert "span_db = 20.00" in out and "foldback" not in out
    assert curve.main([]) == 1


def test_main_range_fails_without_data(tmp_path, monkeypatch):
    write(tmp_path / "sweep.txt", FULL, bowed(FULL, 0.0))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert curve.main(["--range"]) == 1


def test_main_refuses_unknown_argument(tmp_path, monkeypatch):
    write(tmp_path / "sweep.txt", FULL, bowed(FULL, 0.0))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert curve.main(["--rangee"]) == 2
