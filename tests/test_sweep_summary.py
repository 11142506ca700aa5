import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import sweep_summary  # noqa: E402

CONFIG = '''
[[spec]]
name = "span"
figure = "sweep.span_db"
min = 20
about = "Output span"

[[spec]]
name = "cover_typical"
figure = "sweep.cover_db"
min = 0
corners = ["tt"]
reason = "typical only"
about = "Cover at tt"

[[spec]]
name = "span_24db"
figure = "sweep.span_db"
min = 24
stretch = true
about = "Span of 24 dB"

[[spec]]
name = "span_hot"
figure = "sweep.span_db"
min = 20
corners = ["ss_cold"]
at = {temp = 70}
about = "Span when hot"

[[spec]]
name = "deviation_cold"
figure = "sweep.deviation_db"
max = 2
corners = ["ff_hot"]
at = {temp = 0, vdd = [1.62, 1.98]}
about = "Deviation when cold"
'''

HEAD = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"
TABLE = HEAD + """| Output span | at least 20 | 22.095 | dB | tt | 22.095 | 22.095 | met on the schematic |
| Cover at tt | at least 0 | 0.8774 | dB | tt | 0.8774 | 0.8774 | met on the schematic |
| Span of 24 dB | at least 24 | 22.095 | dB | tt | 22.095 | 22.095 | missed on the schematic (stretch) |
| Span when hot | at least 20 | 19.148 | dB | tt temp=70 | 19.148 | 19.148 | missed on the schematic |
| Deviation when cold | at most 2 | 2.1546 | dB | tt temp=0 vdd=1.98 | 1.9416 | 2.1546 | missed on the schematic |
"""
VALUES = """row,where,value,unit,netlist
span,tt,22.0946,dB,schematic
cover_typical,tt,0.8774,dB,schematic
span_24db,tt,22.0946,dB,schematic
span_hot,tt temp=70,19.1485,dB,schematic
deviation_cold,tt temp=0 vdd=1.62,1.9416,dB,schematic
deviation_cold,tt temp=0 vdd=1.98,2.1546,dB,schematic
"""
PENDING = "legexpo:spec:span_hot          19.1 dB at the hot crossing\nlegexpo:mutants  not yet\n"


@pytest.fixture
def project(tmp_path, monkeypatch):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff/legexpo.toml").write_text(CONFIG)
    (tmp_path / "signoff/pending").write_text(PENDING)
    spec = tmp_path / "run/spec"
    spec.mkdir(parents=True)
    (spec / "table.md").write_text(TABLE)
    (spec / "values.csv").write_text(VALUES)
    monkeypatch.chdir(tmp_path)
    return spec


def run(spec, corner="tt", table=TABLE, values=VALUES):
    (spec / "table.md").write_text(table)
    (spec / "values.csv").write_text(values)
    rows = sweep_summary.spec_rows("signoff/legexpo.toml")
    joined = sweep_summary.join(sweep_summary.read_table(spec / "table.md"),
                                sweep_summary.read_values(spec / "values.csv"), rows)
    return sweep_summary.summary(joined, rows, corner, sweep_summary.pending_rows("signoff/pending"))


# KNOWN ANSWERS
def test_corner_rows_and_moved_rows_apart(project):
    lines, met = run(project)
    assert met
    corner = lines[lines.index("ROWS AT tt") + 1:lines.index("CROSSING ROWS, THEIR `at` APPLIED TO tt")]
    assert corner == ["  met    span 22.095 dB (at least 20)",
                      "  met    cover_typical 0.8774 dB (at least 0)",
                      "  MISSED span_24db 22.095 dB (at least 24), stretch"]
    assert "  MISSED span_hot 19.148 dB (at least 20) at tt temp=70, pending" in lines
    assert lines[-1] == ("make sweep: at tt all 2 binding rows are met, and the stretch rows span_24db miss. "
                         "At the moved points 2 of 2 crossing rows miss, listed above.")


def test_moved_row_lists_only_its_missed_points(project):
    lines, _ = run(project)
    listed = [line for line in lines if "deviation_cold" in line]
    assert listed == ["  MISSED deviation_cold 2.1546 dB (at most 2) at tt temp=0 vdd=1.98"]


@pytest.mark.parametrize("low_supply, high_supply", [(2.0416, 2.1546), (2.1546, 2.0416)])
def test_both_missed_points_in_either_order(project, low_supply, high_supply):
    worst_where = "tt temp=0 vdd=" + ("1.62" if low_supply > high_supply else "1.98")
    worst = max(low_supply, high_supply)
    table = TABLE.replace("| 2.1546 | dB | tt temp=0 vdd=1.98 | 1.9416 | 2.1546 |",
                          f"| {worst} | dB | {worst_where} | 2.0416 | 2.1546 |")
    values = (VALUES.replace("vdd=1.62,1.9416", f"vdd=1.62,{low_supply}")
                    .replace("vdd=1.98,2.1546", f"vdd=1.98,{high_supply}"))
    lines, _ = run(project, table=table, values=values)
    assert [line for line in lines if "deviation_cold" in line] == [
        f"  MISSED deviation_cold {low_supply} dB (at most 2) at tt temp=0 vdd=1.62",
        f"  MISSED deviation_cold {high_supply} dB (at most 2) at tt temp=0 vdd=1.98"]


def test_binding_miss_at_corner_fails(project):
    table = TABLE.replace("| at least 20 | 22.095 | dB | tt | 22.095 | 22.095 | met", "| at least 20 | 19.5 | dB | tt | 19.5 | 19.5 | missed")
    values = VALUES.replace("span,tt,22.0946", "span,tt,19.5")
    lines, met = run(project, table=table, values=values)
    assert not met
    assert "  MISSED span 19.5 dB (at least 20)" in lines
    assert lines[-1].startswith("make sweep: at tt 1 of 2 binding rows miss (span)")


def test_row_of_another_corner_is_not_binding(project):
    table = TABLE.replace("| tt |", "| ff_hot |").replace(" tt temp", " ff_hot temp").replace(
        "| at least 0 | 0.8774 | dB | ff_hot | 0.8774 | 0.8774 | met", "| at least 0 | -0.67 | dB | ff_hot | -0.67 | -0.67 | missed")
    values = VALUES.replace(",tt", ",ff_hot").replace("0.8774", "-0.67")
    lines, met = run(project, corner="ff_hot", table=table, values=values)
    assert met
    assert "  missed cover_typical -0.67 dB (at least 0) at ff_hot (the row is held at tt only)" not in lines
    assert "  missed cover_typical -0.67 dB (at least 0) (the row is held at tt only)" in lines


def test_main_prints_and_exits(project, capsys):
    assert sweep_summary.main([str(project), "tt"]) == 0
    assert capsys.readouterr().out.splitlines()[-1].startswith("make sweep: at tt all 2 binding rows are met")


def corner_only(text):
    return "".join(line for line in text.splitlines(keepends=True) if "hot" not in line and "cold" not in line)


def test_crossing_rows_left_out_are_listed_as_not_run(project, capsys):
    (project / "table.md").write_text(corner_only(TABLE))
    (project / "values.csv").write_text(corner_only(VALUES))
    assert sweep_summary.main([str(project), "tt"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[lines.index("CROSSING ROWS, NOT RUN BY make sweep") + 1:-1] == [
        "  NOT RUN span_hot at ss_cold temp=70",
        "  NOT RUN deviation_cold at ff_hot temp=0 vdd=1.62,1.98"]
    assert "CROSSING ROWS, THEIR `at` APPLIED TO tt" not in lines
    assert lines[-1] == ("make sweep: at tt all 2 binding rows are met, and the stretch rows span_24db miss. "
                         "The 2 crossing rows listed above were not run (signoff run holds them).")


def test_only_the_rows_left_out_are_not_run(project):
    rows = sweep_summary.spec_rows("signoff/legexpo.toml")
    values = sweep_summary.read_values(project / "values.csv")
    assert sweep_summary.not_run(rows, values) == []
    del values["deviation_cold"]
    assert sweep_summary.not_run(rows, values) == ["deviation_cold"]


def test_moved_run_and_not_run_rows_are_not_mixed(project):
    lines, _ = run(project)
    assert not any("NOT RUN" in line for line in lines)
    assert "were not run" not in lines[-1]


# BROKEN INPUTS
def test_corner_row_left_out_fails(project, capsys):
    (project / "table.md").write_text(TABLE.replace("| Cover at tt | at least 0 | 0.8774 | dB | tt | 0.8774 | 0.8774 | met on the schematic |\n", ""))
    (project / "values.csv").write_text(VALUES.replace("cover_typical,tt,0.8774,dB,schematic\n", ""))
    assert sweep_summary.main([str(project), "tt"]) == 1
    assert "rows cover_typical were not run" in capsys.readouterr().err


def test_missing_table_fails(project, capsys):
    (project / "table.md").unlink()
    assert sweep_summary.main([str(project), "tt"]) == 1
    assert "table.md: missing" in capsys.readouterr().err


def test_missing_values_fail(project):
    (project / "values.csv").unlink()
    assert sweep_summary.main([str(project), "tt"]) == 1


@pytest.mark.parametrize("broken", [
    TABLE.replace("| met on the schematic |\n| Cover", "| not run |\n| Cover"),
    TABLE.replace("| 22.095 | dB | tt | 22.095 | 22.095 | met", "| nan? | dB | tt | 22.095 | 22.095 | met"),
    TABLE.replace("| Output span | at least 20 |", "| Output span |"),
    "| Row | Worst |\n|---|---|\n| Output span | 22.095 |\n",
    HEAD,
])
def test_garbled_table_fails(project, broken):
    (project / "table.md").write_text(broken)
    assert sweep_summary.main([str(project), "tt"]) == 1


def test_table_and_values_that_disagree_fail(project):
    with pytest.raises(ValueError):
        run(project, values=VALUES.replace("span,tt,22.0946", "span,tt,21.0"))


def test_unknown_row_fails(project):
    with pytest.raises(ValueError):
        run(project, table=TABLE.replace("| Output span |", "| Output swing |"))


def test_point_at_another_corner_fails(project):
    with pytest.raises(ValueError):
        run(project, corner="ss_cold")


def test_worst_point_that_holds_but_reads_missed_fails(project):
    values = VALUES.replace("2.1546", "1.99")
    table = TABLE.replace("| 2.1546 | dB | tt temp=0 vdd=1.98 | 1.9416 | 2.1546 |", "| 1.99 | dB | tt temp=0 vdd=1.98 | 1.9416 | 1.99 |")
    with pytest.raises(ValueError):
        run(project, table=table, values=values)


def test_usage(project):
    assert sweep_summary.main([str(project)]) == 2
