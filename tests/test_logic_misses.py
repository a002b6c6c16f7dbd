"""Listed misses of the logic bench"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import logic  # noqa: E402


def test_committed_list_names_each_case_with_a_reason():
    listed = logic.listed_misses()
    assert listed, "the committed list is read"
    assert all(reason.strip() for reason in listed.values())


@pytest.mark.parametrize("text", ["[[miss]]\nname = \"relock_low_15_16\"\n", "[[miss]\nname = 1", "[[miss]]\nreason = \"x\"\n"])
def test_garbled_or_incomplete_list_fails(tmp_path, monkeypatch, text):
    path = tmp_path / "misses.toml"
    path.write_text(text)
    monkeypatch.setattr(logic, "MISS_LIST", path)
    with pytest.raises(SystemExit):
        logic.listed_misses()


def test_missing_list_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(logic, "MISS_LIST", tmp_path / "absent.toml")
    with pytest.raises(SystemExit):
        logic.listed_misses()
