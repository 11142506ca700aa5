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
