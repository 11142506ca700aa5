import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import crossings  # noqa: E402

OUTPUT = """sweep ss_hot: span_db=17.908, min_slope_db_per_v=13.963, foldback_db=0.7952
sweep ss_hot temp=70: span_db=99, min_slope_db_per_v=99
combiner ss_hot vdd=1.62: iout_err_range_pct=0.2
combiner ss_hot vdd=1.98: iout_err_range_pct=0.4
loop ss_hot: gain_max=0.44208, gain_max_1=0.43792
loop ss_hot mismatch: gain_max=0.43613..0.45134(sigma 0.00377)
row span, missed on the schematic: 17.908 dB (at least 20) at ss_hot
"""
WAKE = """wake ss_hot: iout_0p3_us=20.899, io1_sq1_0p3_us=14.379, io1_sq2_0p3_us=15.659, iout_0p9_us=16.8, \
io1_sq1_0p9_us=16.94, io1_sq2_0p9_us=16.74, settle_us=20.899, peak_over_db_0p3=-7.987, peak_over_db_0p9=0.146, \
peak_over_db=0.146
row wake, missed: 20.899 us (at most 20) at ss_hot
startup ss_hot: nbias_us=10.1, pbias_us=4.976, startup_us=10.1
wake_chain ss_hot: iout_enters_us=10.819, iout_us=20.899, threshold_enters_us=0.676, threshold_us=0.676, \
pbias_enters_us=3.276, pbias_us=4.996, nbias_enters_us=5.176, nbias_us=10.199, pcas_enters_us=6.941, pcas_us=15.279
"""


def test_reads_the_corner_line_only():
    found = crossings.figures(OUTPUT, "sweep", "ss_hot")
    assert found["span_db"] == [17.908]
    assert found["min_slope_db_per_v"] == [13.963]
    assert crossings.figures(OUTPUT, "loop", "ss_hot")["gain_max"] == [0.44208]


def test_lines_at_other_supplies_add_their_values():
    assert crossings.figures(OUTPUT, "combiner", "ss_hot")["iout_err_range_pct"] == [0.2, 0.4]
    with pytest.raises(ValueError):
        crossings.figures(OUTPUT, "combiner", "ss_hot_low")


def test_shortened_line_keeps_its_first_figures():
    text = "model tt_hot: error_db=0.0337, span_db=19.207, tap2_v=0.7638, copy1=1.9997 and 3 more\n"
    found = crossings.figures(text, "model", "tt_hot")
    assert found["error_db"] == [0.0337] and found["span_db"] == [19.207]
    assert "copy1" in found and "offset_na" not in found


def test_range_keeps_both_ends():
    text = "mid tt: out_db=5.9418..7.2532(sigma 0.343)\n"
    assert crossings.figures(text, "mid", "tt")["out_db"] == [5.9418, 7.2532]


@pytest.mark.parametrize("ends, kind, expected", [([0.2, 0.9], "max", 0.9), ([0.9, 0.2], "max", 0.9),
                                                  ([0.2, 0.9], "min", 0.2), ([0.9, 0.2], "min", 0.2)])
def test_judges_the_worst_end_in_either_order(ends, kind, expected):
    value, _ = crossings.judge(ends, (kind, 0.5))
    assert value == expected


def test_limits_and_sign():
    assert crossings.judge([17.9], ("min", 20)) == (17.9, False)
    assert crossings.judge([-3.0], ("min", 0)) == (-3.0, False)
    assert crossings.judge([3.0], ("min", 0)) == (3.0, True)
    assert crossings.judge([0.9], ("max", 0.7)) == (0.9, False)


def test_reads_the_wake_and_startup_lines():
    wake = crossings.figures(WAKE, "wake", "ss_hot")
    assert wake["settle_us"] == [20.899]
    assert wake["peak_over_db"] == [0.146] and wake["peak_over_db_0p3"] == [-7.987]
    assert crossings.figures(WAKE, "startup", "ss_hot")["pbias_us"] == [4.976]
    chain = crossings.figures(WAKE, "wake_chain", "ss_hot")
    assert chain["nbias_us"] == [10.199] and chain["pbias_us"] == [4.996]


@pytest.mark.parametrize("ends, expected", [([2.5, -0.5], 2.5), ([-0.5, 2.5], 2.5), ([-2.8, 2.5], -2.8),
                                            ([2.5, -2.8], -2.8), ([-3.4, 3.2], -3.4), ([3.2, -3.4], -3.4)])
def test_judges_the_end_nearest_a_bound_in_either_order(ends, expected):
    value, _ = crossings.judge(ends, ("between", (-3, 3)))
    assert value == expected


def test_two_sided_limit_and_sign():
    limit = ("between", (-3, 3))
    assert crossings.judge([0.146], limit) == (0.146, True)
    assert crossings.judge([-2.9], limit) == (-2.9, True)
    assert crossings.judge([3.1], limit) == (3.1, False)
    assert crossings.judge([-3.1], limit) == (-3.1, False)
    assert crossings.judge([6.0], limit) == (6.0, False)


def test_unknown_limit_fails():
    with pytest.raises(ValueError):
        crossings.judge([1.0], ("least", 0))


def test_wake_columns_mark_a_miss():
    results = {(bench, "ss_hot"): crossings.figures(WAKE, bench, "ss_hot") for bench in ("wake", "startup", "wake_chain")}
    text = crossings.table(results, "abc1234")
    header, row = ([cell.strip() for cell in line.strip("|").split("|")] for line in text.splitlines()
                   if line.startswith(("| Crossing |", "| ss_hot |")))
    cells = dict(zip(header, row))
    assert cells["wake-up us"] == "20.9 MISS"
    assert cells["wake-up peak dB"] == "0.146"
    assert cells["reference start-up us"] == "4.98"
    assert cells["nbias settling us"] == "10.2"
    assert cells["span dB"] == "not run"


def test_wake_line_without_settling_time_is_not_a_pass():
    results = {("wake", "ss_hot"): crossings.figures("wake ss_hot: peak_over_db=0.146\n", "wake", "ss_hot")}
    row = next(line for line in crossings.table(results, "abc1234").splitlines() if line.startswith("| ss_hot"))
    assert "| not run | 0.146 |" in row


def test_garbled_wake_line_fails():
    with pytest.raises(ValueError):
        crossings.figures("wake ss_hot: settle_us=20.9us, peak_over_db=0.146\n", "wake", "ss_hot")


def test_missing_bench_fails():
    with pytest.raises(ValueError):
        crossings.figures(OUTPUT, "servo", "ss_hot")


def test_garbled_figure_fails():
    with pytest.raises(ValueError):
        crossings.figures("sweep ss_hot: span_db=abc, min_slope_db_per_v=1\n", "sweep", "ss_hot")


def test_table_marks_misses_and_runs_not_made():
    results = {("sweep", "ss_hot"): crossings.figures(OUTPUT, "sweep", "ss_hot"), ("loop", "ss_hot"): "failed"}
    text = crossings.table(results, "abc1234")
    row = next(line for line in text.splitlines() if line.startswith("| ss_hot"))
    assert "17.9 MISS" in row
    assert "not run (failed)" in row
    assert "abc1234" in text
