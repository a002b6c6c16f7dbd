"""Closed-loop harness of ctrl and the plant."""

import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from ridal import closed  # noqa: E402


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    path = tmp_path_factory.mktemp("closed")
    print(f"building the closed-loop top in {path}", flush=True)
    closed.build(path)
    return path


@pytest.fixture(scope="module")
def typical():
    return closed.logic_gains()["typical"]


def test_gain_sets_span_the_datasheet_range():
    sets = closed.logic_gains()
    assert sorted(sets) == ["high", "low", "typical"]
    for name, gains in sets.items():
        print(f"{name}: {gains.frequency(0, 0) / 1e9:.3f} to {gains.frequency(31, 1023) / 1e9:.3f} GHz", flush=True)
        assert gains.frequency(0, 0) < 2.3e9 and gains.frequency(31, 1023) > 4.4e9
        assert 120e3 < gains.kfine(25) < 170e3


def test_free_running_counts(folder, typical):
    points = [{"hz": 2.4e9, "ref_phase": 0.125}, {"hz": 4.0e9, "tree_s": 400e-12, "ref_phase": -0.25}]
    print("running the free-running count case", flush=True)
    result = closed.run_case("free_running", typical, folder, 3, kind="count", points=points, ticks=8)
    print(json.dumps(result, indent=1), flush=True)
    assert result["passed"], result["misses"]
    assert all(point["ticks"] >= 8 for point in result["points"])
    assert result["worst_window_error"] <= 1


def test_missing_gains_file_fails(folder, tmp_path):
    case_path = tmp_path / "case.json"
    case_path.write_text(json.dumps({"name": "no_gains", "kind": "count", "seed": 1, "points": [{"hz": 3e9}],
                                     "result": str(tmp_path / "result.json")}))
    print("running a case whose gains file is missing", flush=True)
    result = closed.run_files("no_gains", tmp_path / "absent.json", case_path, folder)["no_gains"]
    print(result["misses"], flush=True)
    assert result["passed"] is False
    assert any("FileNotFoundError" in miss for miss in result["misses"])


def test_unknown_case_kind_fails(folder, typical):
    print("running a case of an unknown kind", flush=True)
    result = closed.run_case("no_such_kind", typical, folder, 1, kind="no_such_kind")
    print(result["misses"], flush=True)
    assert result["passed"] is False
