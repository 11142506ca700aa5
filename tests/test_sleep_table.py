import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import sleep_table  # noqa: E402


def printout(slow_signal="iout", slow=16.0):
    """The figures of one wake_sleep run: 12 us everywhere but one signal at 0.5 us and 0.3 V."""
    found = {}
    for sleep in sleep_table.SLEEPS:
        for level in sleep_table.LEVELS:
            for signal in sleep_table.SIGNALS:
                found[f"sleep_{sleep}_{signal}_{level}_us"] = 12.0
    found[f"sleep_0p5_{slow_signal}_0p3_us"] = slow
    found["sleep_0p5_settle_us"] = max(slow, 12.0)
    found["sleep_3_settle_us"] = 12.0
    return found


def test_each_sleep_and_level_takes_its_slowest_signal():
    for signal in sleep_table.SIGNALS:
        result = sleep_table.times(printout(signal, 16.0))
        assert result[("0p5", "0p3")] == 16.0
        assert result[("0p5", "0p9")] == 12.0 and result[("3", "0p3")] == 12.0


def test_worst_in_either_order():
    found = printout("iout", 16.0)
    found["sleep_0p5_io1_sq2_0p9_us"] = 8.0
    assert sleep_table.times(found)[("0p5", "0p9")] == 12.0
    found = printout("io1_sq2", 8.0)
    found["sleep_0p5_iout_0p3_us"] = 16.0
    found["sleep_0p5_settle_us"] = 16.0
    assert sleep_table.times(found)[("0p5", "0p3")] == 16.0


def test_missing_figure_fails():
    found = printout()
    del found["sleep_3_io1_sq1_0p9_us"]
    with pytest.raises(ValueError):
        sleep_table.times(found)
    found = printout()
    del found["sleep_0p5_settle_us"]
    with pytest.raises(ValueError):
        sleep_table.times(found)


def test_levels_that_disagree_with_the_bench_fail():
    found = printout("iout", 16.0)
    found["sleep_0p5_settle_us"] = 8.0
    with pytest.raises(ValueError):
        sleep_table.times(found)


def test_table_marks_a_miss_and_names_the_commit():
    results = {point: sleep_table.times(printout()) for point in sleep_table.POINTS}
    results[("ss_cold", "1.98", "0")] = sleep_table.times(printout("iout", 24.7))
    text = sleep_table.table(results, "abc1234")
    lines = text.splitlines()
    assert lines[0] == sleep_table.START and lines[-1] == sleep_table.END
    assert "commit abc1234" in text
    assert "| ss, 1.98 V, 0 C | 24.7 | 12 | 12 | 12 | 24.7 | at most 20 us | MISSED |" in lines
    assert "| tt, 1.62 V, 0 C | 16 | 12 | 12 | 12 | 16 | at most 20 us | met |" in lines
    assert sum(line.endswith("| met |") for line in lines) == 11


def test_run_folder_follows_signoff_sim():
    assert sleep_table.run_folder(("ss_cold", "1.98", "70")).name == "ss_cold_temp_70.0_vdd_1.98"


def test_garbled_printout_fails(tmp_path):
    log = tmp_path / "post.log"
    log.write_text("sleep_0p5_iout_0p3_us = 1.2.3\n")
    with pytest.raises(ValueError):
        sleep_table.printed(log)
    with pytest.raises(ValueError):
        sleep_table.printed(tmp_path / "absent.log")
