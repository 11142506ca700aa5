import importlib
import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
table = importlib.import_module("mismatch_table")

SETS = {"sets": [{"group": "pairs", "devices": ["x"], "sigma_db": [0.3, 0.1, 0.0]},
                 {"group": "string", "devices": ["y"], "sigma_db": [0.4, 0.0, 0.1]},
                 {"group": "pairs", "devices": ["z"], "sigma_db": [0.0, 0.0, 0.2]}]}


def groups_run(folder, sets=SETS, commit="abc1234"):
    run = folder / "groups"
    (run / "spec" / "groups" / "tt").mkdir(parents=True)
    (run / "spec" / "groups" / "tt" / "groups.json").write_text(json.dumps(sets))
    if commit is not None:
        (folder / "groups.commit").write_text(commit + "\n")
    return run


def test_group_sigmas_sum_sets_and_sort_in_either_order(tmp_path):
    for order, name in ((SETS["sets"], "a"), (list(reversed(SETS["sets"])), "b")):
        mismatch, commit = table.read_groups(groups_run(tmp_path / name, {"sets": order}))
        found = table.group_sigmas(mismatch)
        assert list(found) == ["string", "pairs"]
        assert found["pairs"][2] == pytest.approx(0.2)
        assert found["string"][0] == pytest.approx(0.4)
        assert commit == "abc1234"


def test_document_holds_model_and_samples(tmp_path):
    mismatch, commit = table.read_groups(groups_run(tmp_path))
    samples = {0.3: 0.55, 0.6: 0.12, 0.9: 0.2, "span": 0.6}
    text = table.document(mismatch, commit, samples, 30, "def5678")
    assert "| Iout at 0.3 V | 0.50 | 0.55 |" in text
    assert "| span | 0.47 | 0.60 |" in text  # span moves -0.3, -0.3 and 0.2
    assert "| all | 0.500 |" in text and "def5678" in text


def test_missing_or_garbled_runs_fail(tmp_path):
    with pytest.raises(ValueError):
        table.read_groups(tmp_path / "nothing")
    with pytest.raises(ValueError):
        table.read_groups(groups_run(tmp_path / "nocommit", commit=None))
    run = groups_run(tmp_path / "garbled")
    (run / "spec" / "groups" / "tt" / "groups.json").write_text("{sets")
    with pytest.raises(ValueError):
        table.read_groups(run)
    assert table.main(["mismatch_table.py", str(tmp_path / "nothing"), str(tmp_path), str(tmp_path / "out.md")]) == 1
