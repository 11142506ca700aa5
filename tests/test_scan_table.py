import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import scan_table  # noqa: E402

SCALES = np.array([0.8, 1.0, 1.2])
SPAN = np.array([26.0, 22.0, 18.0])  # 20 dB at 1.1
DEVIATION = np.array([3.0, 1.5, 1.0])  # 2 dB at 0.9333


def test_window_known_answer():
    low, high = scan_table.window(SCALES, SPAN, DEVIATION)
    assert low == pytest.approx(0.8 + 0.2 * 1.0 / 1.5, abs=1e-3)
    assert high == pytest.approx(1.1, abs=1e-3)


def test_window_none_when_rows_never_hold_together():
    assert scan_table.window(SCALES, SPAN - 10, DEVIATION) is None


def test_margin_picks_the_worse_corner_in_both_orders():
    windows = {"a": (0.9, 1.1), "b": (0.95, 1.2)}
    near_low = {"a": 1.0, "b": 0.96}  # b sits 1% above its low edge
    near_high = {"b": 1.0, "a": 1.09}  # a sits 1% under its high edge
    inside, corner = scan_table.margin(near_low, windows, 1.0)
    assert corner == "b" and inside == pytest.approx(np.log(0.96 / 0.95))
    inside, corner = scan_table.margin(near_high, windows, 1.0)
    assert corner == "a" and inside == pytest.approx(np.log(1.1 / 1.09))


def test_margin_is_negative_outside_and_scale_counts():
    windows = {"a": (0.9, 1.1)}
    assert scan_table.margin({"a": 1.0}, windows, 1.2)[0] == pytest.approx(np.log(1.1 / 1.2))
    assert scan_table.margin({"a": 2.0}, windows, 0.5)[0] == pytest.approx(np.log(1.1))


def test_best_scale_centres_one_corner():
    scale, inside, _ = scan_table.best_scale({"a": 1.0}, {"a": (0.9, 1.1)})
    assert scale == pytest.approx(np.sqrt(0.99), abs=1e-3)
    assert inside == pytest.approx(np.log(1.1 / np.sqrt(0.99)), abs=1e-3)


def test_windows_table_reads_scales_in_order():
    figures = {"span_db_1p0": 22.0, "deviation_db_1p0": 1.5, "span_db_0p8": 26.0, "deviation_db_0p8": 3.0, "x_ua": 1.0}
    scales, span, deviation = scan_table.windows_table(figures)
    assert list(scales) == [0.8, 1.0] and list(span) == [26.0, 22.0] and list(deviation) == [3.0, 1.5]


def test_windows_table_fails_on_a_missing_figure():
    with pytest.raises(ValueError):
        scan_table.windows_table({"span_db_1p0": 22.0, "span_db_0p8": 26.0, "deviation_db_0p8": 3.0})


def test_read_log_known_and_broken(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("span_db_1p0 = 22.2\nthreshold_ua = 0.33\n")
    assert scan_table.read_log(log) == {"span_db_1p0": 22.2, "threshold_ua": 0.33}
    log.write_text("span_db_1p0 = twenty\n")
    with pytest.raises(ValueError):
        scan_table.read_log(log)
    log.write_text("nothing here\n")
    with pytest.raises(ValueError):
        scan_table.read_log(log)
    with pytest.raises(ValueError):
        scan_table.read_log(tmp_path / "absent.log")
