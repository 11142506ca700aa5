import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import results_table  # noqa: E402

LOWER = {"name": "span", "min": 20, "unit": "dB"}
UPPER = {"name": "deviation", "max": 2, "unit": "dB"}
BOTH = {"name": "wake_peak", "min": -3, "max": 3, "unit": "dB"}


def test_worst_in_either_order():
    for values in ([("tt", 22.0), ("ff_hot", 20.2)], [("ff_hot", 20.2), ("tt", 22.0)]):
        assert results_table.worst(LOWER, values) == 20.2
        assert results_table.worst(UPPER, values) == 22.0
    for values in ([("tt", 0.1), ("ff_hot", 1.6)], [("ff_hot", 1.6), ("tt", 0.1)]):
        assert results_table.worst(BOTH, values) == 1.6
    assert results_table.worst(BOTH, [("tt", -2.9), ("ff_hot", 1.6)]) == -2.9


def test_met_holds_both_limits():
    assert results_table.met(BOTH, 2.9) and results_table.met(BOTH, -2.9)
    assert not results_table.met(BOTH, 3.1) and not results_table.met(BOTH, -3.1)
    assert results_table.met(LOWER, 20) and not results_table.met(LOWER, 19.9)
    assert results_table.limit(BOTH) == "at least -3 and at most 3 dB"


def test_missing_values_fail(tmp_path):
    with pytest.raises(ValueError):
        results_table.values_of(tmp_path / "values.csv")
    (tmp_path / "values.csv").write_text("row,where,value\nspan,tt,abc\n")
    with pytest.raises(ValueError):
        results_table.values_of(tmp_path / "values.csv")


def write_report(folder, block, figures):
    (folder / block).mkdir(parents=True)
    (folder / block / "report.json").write_text(results_table.json.dumps({"figures": figures}))


def test_layout_figures_of_each_block(tmp_path):
    write_report(tmp_path, "ladder", {"ladder.area_um2": 36480.3, "ladder.wiring_fF": 3394.0, "spec.x": 1})
    assert results_table.layout_figures(tmp_path, "ladder") == (36480.3, 3394.0)


def test_layout_figures_of_a_block_in_another_configuration(tmp_path):
    write_report(tmp_path, "bias", {"bias.area_um2": 6493.8, "bias.wiring_fF": 548.6,
                                    "window.area_um2": 3587.9, "window.wiring_fF": 315.2})
    assert results_table.layout_figures(tmp_path, "window", "bias") == (3587.9, 315.2)
    assert results_table.layout_figures(tmp_path, "bias") == (6493.8, 548.6)
    with pytest.raises(ValueError):
        results_table.layout_figures(tmp_path, "window")


def test_missing_or_garbled_layout_figures_fail(tmp_path):
    with pytest.raises(ValueError):
        results_table.layout_figures(tmp_path, "bias")
    write_report(tmp_path, "bias", {"bias.area_um2": 6493.8})
    with pytest.raises(ValueError):
        results_table.layout_figures(tmp_path, "bias")
    write_report(tmp_path, "core", {"core.area_um2": "large", "core.wiring_fF": 1.0})
    with pytest.raises(ValueError):
        results_table.layout_figures(tmp_path, "core")


# WAKE-UP TABLE
WAKE_ROWS = [
    {"name": "wake", "figure": "wake.settle_us", "max": 20, "unit": "us"},
    {"name": "wake_ss_hot", "figure": "wake.settle_us", "max": 20, "unit": "us", "corners": ["ss_cold"],
     "at": {"temp": 70, "vdd": [1.62, 1.98]}},
    {"name": "wake_sleep_0p5", "figure": "wake_sleep.sleep_0p5_settle_us", "max": 20, "unit": "us", "corners": ["tt"]},
    {"name": "wake_samples", "figure": "wake_low.settle_us", "max": 20, "unit": "us", "samples": 3,
     "corners": ["ff_hot", "ss_cold"]},
    {"name": "reference_startup_ff_low_supply", "figure": "startup.pbias_us", "max": 5, "unit": "us", "corners": ["ff_hot"],
     "at": {"vdd": 1.62}},
]
WAKE_CASES = [case for case in results_table.WAKE_CASES if case[0] in {row["name"] for row in WAKE_ROWS}]
SAMPLES = {"ff_hot": [(19.2, -7.0, 9.1), (20.4, -6.5, 10.2), (18.1, -8.0, 8.8)],
           "ss_cold": [(17.0, -9.0, 7.0), (18.0, -8.5, 7.5), (19.0, -8.8, 7.2)]}


def wake_figures(time, peak, excursion):
    return {"settle_us": time, "peak_over_db": peak, "excursion_db_0p3": excursion}


def wake_points(order=1):
    """(row, where, bench, printed figures) of a made-up run."""
    points = [("wake", corner, "wake", wake_figures(*figures))
              for corner, figures in (("tt", (13.951, 1.078, 6.2)), ("ss_cold", (19.113, 0.63, 8.1)),
                                      ("ff_hot", (19.667, 1.729, 9.0)))]
    points += [("wake_ss_hot", "ss_cold temp=70 vdd=1.62", "wake", wake_figures(20.899, 0.146, 10.3)),
               ("wake_ss_hot", "ss_cold temp=70 vdd=1.98", "wake", wake_figures(18.5, 0.3, 9.9)),
               ("wake_sleep_0p5", "tt", "wake_sleep", {"sleep_0p5_settle_us": 12.0, "sleep_0p5_peak_over_db": 0.8,
                                                       "sleep_3_settle_us": 11.0}),
               ("reference_startup_ff_low_supply", "ff_hot vdd=1.62", "startup", {"pbias_us": 4.98, "startup_us": 9.1})]
    for corner, samples in SAMPLES.items():
        numbered = list(enumerate(samples, 1))[::order]
        points += [("wake_samples", f"{corner} sample {number}", "wake_low", wake_figures(*figures))
                   for number, figures in numbered]
    return points


def make_wake_run(folder, points):
    lines = ["row,where,value,unit,netlist"]
    logs = {}
    for row, where, bench, figures in points:
        key = next(name for name in figures if name.endswith("settle_us") or name == "pbias_us")
        lines.append(f"{row},{where},{figures[key]},us,configured")
        logs.setdefault((bench, where), {}).update(figures)
    (folder / "values.csv").write_text("\n".join(lines) + "\n")
    for (bench, where), figures in logs.items():
        run = folder / "spec" / bench / where.replace(" ", "_").replace("=", "_")
        run.mkdir(parents=True, exist_ok=True)
        (run / "post.log").write_text("".join(f"{name} = {value:.3f}\n" for name, value in figures.items()))
    return folder / "spec"


def wake_table(folder, rows=WAKE_ROWS, pending=()):
    values = results_table.values_of(folder / "values.csv")
    return results_table.wake_lines(rows, values, folder / "spec", set(pending), WAKE_CASES)


KNOWN_WAKE_TABLE = """\
| Row | Case | Point | Time us | Limit | Status | Peak dB | Excursion at 0.3 V dB |
|---|---|---|---|---|---|---|---|
| wake | from power-down | tt | 13.95 | at most 20 us | met | 1.078 | 6.2 |
| wake | from power-down | ss_cold | 19.11 | at most 20 us | met | 0.63 | 8.1 |
| wake | from power-down | ff_hot | 19.67 | at most 20 us | met | 1.729 | 9 |
| wake_ss_hot | from power-down | ss_cold temp=70 vdd=1.62 | 20.9 | at most 20 us | MISSED | 0.146 | 10.3 |
| wake_ss_hot | from power-down | ss_cold temp=70 vdd=1.98 | 18.5 | at most 20 us | met | 0.3 | 9.9 |
| wake_sleep_0p5 | after 0.5 us of power-down | tt | 12 | at most 20 us | met | 0.8 |  |
| wake_samples | mismatch samples, 0.3 V only | ff_hot | 20.4 (worst of 3, 2 hold) | at most 20 us | MISSED | -6.5 | 10.2 |
| wake_samples | mismatch samples, 0.3 V only | ss_cold | 19 (worst of 3, 3 hold) | at most 20 us | met | -8.5 | 7.5 |
| reference_startup_ff_low_supply | scale reference (pbias) | ff_hot vdd=1.62 | 4.98 | at most 5 us | met |  |  |"""


@pytest.mark.parametrize("order", [1, -1])
def test_known_wake_table_in_either_order(tmp_path, order):
    make_wake_run(tmp_path, wake_points(order))
    assert "\n".join(wake_table(tmp_path)) == KNOWN_WAKE_TABLE


def test_pending_samples_and_moved_points_as_printed_by_signoff_sim(tmp_path):
    points = [(row, where.replace("temp=70", "temp=70.0"), bench, figures) for row, where, bench, figures in wake_points()]
    make_wake_run(tmp_path, points)
    lines = wake_table(tmp_path, pending={"wake_samples"})
    assert "| ss_cold temp=70 vdd=1.62 | 20.9 |" in lines[5]
    assert lines[8].endswith("| missed, pending | -6.5 | 10.2 |")


def without(points, row, where=None):
    return [point for point in points if not (point[0] == row and where in (None, point[1]))]


@pytest.mark.parametrize("points", [
    without(wake_points(), "wake_sleep_0p5"),
    without(wake_points(), "wake", "ff_hot"),
    without(wake_points(), "wake_ss_hot", "ss_cold temp=70 vdd=1.98"),
    without(wake_points(), "wake_samples", "ss_cold sample 2"),
    wake_points() + [("wake", "tt", "wake", wake_figures(14.0, 1.0, 6.0))],
])
def test_missing_or_doubled_figure_fails(tmp_path, points):
    make_wake_run(tmp_path, points)
    with pytest.raises(ValueError):
        wake_table(tmp_path)


def test_row_missing_from_the_configuration_fails(tmp_path):
    make_wake_run(tmp_path, wake_points())
    with pytest.raises(ValueError, match="no row wake_samples"):
        wake_table(tmp_path, rows=[row for row in WAKE_ROWS if row["name"] != "wake_samples"])


def test_garbled_value_fails(tmp_path):
    make_wake_run(tmp_path, wake_points())
    text = (tmp_path / "values.csv").read_text()
    (tmp_path / "values.csv").write_text(text.replace("wake,tt,13.951", "wake,tt,13.9x"))
    with pytest.raises(ValueError):
        wake_table(tmp_path)


def test_unreadable_point_fails(tmp_path):
    points = [(row, where.replace("temp=70", "temp70"), bench, figures) for row, where, bench, figures in wake_points()]
    make_wake_run(tmp_path, points)
    with pytest.raises(ValueError, match="not understood"):
        wake_table(tmp_path)


def log_of(spec, bench, folder):
    return spec / bench / folder / "post.log"


@pytest.mark.parametrize("change", [
    lambda log: log.unlink(),
    lambda log: log.write_text(log.read_text().replace("excursion_db_0p3 = 9.000\n", "")),
    lambda log: log.write_text(log.read_text().replace("peak_over_db = 1.729", "peak_over_db = 1.7x")),
    lambda log: log.write_text(log.read_text().replace("settle_us = 19.667", "settle_us = 18.667")),
])
def test_missing_garbled_or_stale_printout_fails(tmp_path, change):
    spec = make_wake_run(tmp_path, wake_points())
    change(log_of(spec, "wake", "ff_hot"))
    with pytest.raises(ValueError):
        wake_table(tmp_path)


def test_datasheet_has_the_wake_markers():
    text = (results_table.ROOT / results_table.DATASHEET).read_text()
    assert text.index(results_table.WAKE_START) < text.index(results_table.WAKE_END)


def test_figure_at_a_point_the_row_does_not_name_fails(tmp_path):
    make_wake_run(tmp_path, wake_points() + [("wake_ss_hot", "ss_cold temp=0 vdd=1.62", "wake", wake_figures(15.0, 0.2, 8.0))])
    with pytest.raises(ValueError, match="does not name"):
        wake_table(tmp_path)
