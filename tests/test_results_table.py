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


def test_missing_or_garbled_layout_figures_fail(tmp_path):
    with pytest.raises(ValueError):
        results_table.layout_figures(tmp_path, "bias")
    write_report(tmp_path, "bias", {"bias.area_um2": 6493.8})
    with pytest.raises(ValueError):
        results_table.layout_figures(tmp_path, "bias")
    write_report(tmp_path, "core", {"core.area_um2": "large", "core.wiring_fF": 1.0})
    with pytest.raises(ValueError):
        results_table.layout_figures(tmp_path, "core")
