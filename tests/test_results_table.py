"""Results table of the datasheet."""

import importlib.util
from pathlib import Path

import pytest

_path = Path(__file__).resolve().parents[1] / "scripts" / "results_table.py"
_spec = importlib.util.spec_from_file_location("results_table", _path)
results_table = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(results_table)


def write_values(folder, lines):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "values.csv").write_text("row,where,value,unit,netlist\n" + "\n".join(lines) + "\n")
    return folder


SPECS = [
    {"name": "spur", "figure": "loop.spur_dbc", "max": -32, "unit": "dBc"},
    {"name": "span", "figure": "model.jtf_bw_low_mhz", "min": 5, "max": 12, "unit": "MHz"},
    {"name": "wide", "figure": "osc.fmax_ghz", "min": 4, "unit": "GHz", "at": {"wire": 2}},
]


def test_worst_point_in_both_orders():
    # the worst is the least margin, whichever comes first
    for points in ([("tt", 3.0), ("slow", 1.0)], [("slow", 1.0), ("tt", 3.0)]):
        assert results_table.worst(points, None, 4.0) == ("tt", 3.0)
        assert results_table.worst(points, 0.5, None) == ("slow", 1.0)
    assert results_table.margin(11.0, 5, 12) == pytest.approx(1.0)
    assert results_table.margin(6.0, 5, 12) == pytest.approx(1.0)
    assert results_table.margin(13.0, 5, 12) == pytest.approx(-1.0)


def test_table_gives_corners_margin_and_source(tmp_path):
    folder = write_values(tmp_path / "a", ["spur,tt,-60,dBc,schematic", "spur,slow,-40,dBc,schematic",
                                           "spur,fast,-50,dBc,schematic", "span,tt,11.5,MHz,schematic",
                                           "span,slow,6,MHz,schematic", "wide,tt wire=2,4.5,GHz,schematic"])
    runs = [("run A", *results_table.read_values("run A", folder))]
    lines = results_table.table(SPECS, runs, {"span"})
    text = "\n".join(lines)
    assert "     - -40" in text
    assert "+8 dBc at slow (met)" in text
    assert "+0.5 MHz at tt (met)" in text
    assert "span (pending)" in text
    assert results_table.WIRE_STAND_IN in text
    assert "     - run A" in text


def test_later_run_takes_precedence_and_a_miss_shows(tmp_path):
    first = write_values(tmp_path / "a", ["spur,tt,-60,dBc,schematic"])
    second = write_values(tmp_path / "b", ["spur,tt,-30,dBc,schematic"])
    runs = [("run A", *results_table.read_values("run A", first)),
            ("run B", *results_table.read_values("run B", second))]
    text = "\n".join(results_table.table(SPECS[:1], runs, set()))
    assert "-2 dBc at tt (missed)" in text
    assert "run B" in text and "run A" not in text


def test_unmeasured_row_says_so(tmp_path):
    folder = write_values(tmp_path / "a", ["spur,tt,-60,dBc,schematic"])
    runs = [("run A", *results_table.read_values("run A", folder))]
    text = "\n".join(results_table.table(SPECS, runs, set()))
    assert "not measured" in text


def test_missing_or_garbled_values_fail(tmp_path):
    with pytest.raises(results_table.TableError):
        results_table.read_values("none", tmp_path / "missing")
    garbled = write_values(tmp_path / "g", ["spur,tt,abc,dBc,schematic"])
    with pytest.raises(results_table.TableError):
        results_table.read_values("garbled", garbled)
    corner = write_values(tmp_path / "c", ["spur,typical,-60,dBc,schematic"])
    with pytest.raises(results_table.TableError):
        results_table.read_values("corner", corner)
    (tmp_path / "h").mkdir()
    (tmp_path / "h" / "values.csv").write_text("row,value\nspur,-60\n")
    with pytest.raises(results_table.TableError):
        results_table.read_values("header", tmp_path / "h")


def test_readme_block_is_replaced_and_markers_are_required(tmp_path):
    folder = write_values(tmp_path / "a", ["spur,tt,-60,dBc,schematic"])
    runs = [("run A", *results_table.read_values("run A", folder))]
    lines = results_table.markdown(SPECS[:1], runs, set())
    assert lines[0].startswith("| Row | Limit | tt |")
    text = f"intro\n{results_table.README_START}\nold\n{results_table.README_END}\nafter\n"
    replaced = results_table.replace_block(text, lines, "README")
    assert "old" not in replaced and "| spur | at most -32 dBc | -60 |" in replaced
    assert replaced.startswith("intro\n") and replaced.endswith("after\n")
    with pytest.raises(results_table.TableError):
        results_table.replace_block("no markers", lines, "README")


def test_corners_merge_over_runs(tmp_path):
    first = write_values(tmp_path / "a", ["spur,tt,-60,dBc,schematic", "spur,slow,-50,dBc,schematic"])
    second = write_values(tmp_path / "b", ["spur,slow,-55,dBc,schematic"])
    runs = [("run A", *results_table.read_values("run A", first)),
            ("run B", *results_table.read_values("run B", second))]
    (cells,) = results_table.entries(SPECS[:1], runs, set())
    assert cells[2:5] == ("-60", "-55", "")
    assert cells[-1] == "run A, run B"
