import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import sweep_summary  # noqa: E402


@pytest.fixture
def configs(monkeypatch):
    monkeypatch.chdir(ROOT)
    return [tomllib.loads(Path(name).read_text()) for name in ("sweep/legexpo.toml", "signoff/legexpo.toml")]


def test_same_limits_library_and_cells(configs):
    main_job, signoff = configs
    for key in ("include", "library", "cell"):
        assert main_job[key] == signoff[key]


def test_benches_equal_their_signoff_entries(configs):
    main_job, signoff = configs
    benches = {bench["name"]: bench for bench in signoff["bench"]}
    assert [bench["name"] for bench in main_job["bench"]] == ["sweep"]
    for bench in main_job["bench"]:
        assert bench == benches[bench["name"]]


def test_every_sweep_row_but_the_crossing_rows(configs):
    full = sweep_summary.spec_rows("signoff/legexpo.toml")
    own = sweep_summary.spec_rows("sweep/legexpo.toml")
    swept = {name: row for name, row in full.items() if row["figure"].startswith("sweep.")}
    crossing = {name for name, row in swept.items() if "at" in row}
    assert len(crossing) == 10
    assert {name for name in own if name in swept} == set(swept) - crossing
    for name, row in own.items():
        assert row == full[name]
