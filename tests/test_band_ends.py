"""Known answers of the band_ends and drift benches"""

import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import band_ends  # noqa: E402
import drift  # noqa: E402
from ridal import spice  # noqa: E402
from ridal.osc import MeasureError  # noqa: E402

HEADER = """* slow
.include /kit/models/ngspice/7nm_SS.pm
.option seed=1
.temp 125
.param vdd=0.665
.param rscale=1.2
.param cscale=1.2
.param wire=1
.param ratio=16
"""


def corner_in(folder, text=HEADER):
    header = folder / "header.spice"
    header.write_text(text)
    return spice.Corner(name="slow", vdd=0.665, temp=125.0, rscale=1.2, cscale=1.2, wire=1.0, ratio=16,
                        header=header, netlist=folder / "cells.spice", folder=folder)


def test_unit_ratio_known_answer_and_factor_two():
    print("band_ends: unit ratio of 1.2 uA over 1.0 uA, then twice the current")
    assert band_ends.unit_ratio(1.2e-6, 1.0e-6) == pytest.approx(1.2)
    assert band_ends.unit_ratio(2.4e-6, 1.0e-6) == pytest.approx(2.4)
    assert band_ends.unit_ratio(1.0e-6, 2.0e-6) == pytest.approx(0.5)


@pytest.mark.parametrize("unit, typical", [(0.0, 1e-6), (-1e-6, 1e-6), (1e-6, 0.0), (math.nan, 1e-6),
                                           (1e-6, math.inf), ("1e-6", 1e-6), (None, 1e-6)])
def test_unit_ratio_fails_on_missing_or_garbled_currents(unit, typical):
    print(f"band_ends: unit ratio of {unit!r} over {typical!r} must fail")
    with pytest.raises(MeasureError):
        band_ends.unit_ratio(unit, typical)


def test_end_figures_known_answer():
    print("band_ends: ends of 2.05 and 4.58 GHz")
    found, notes = band_ends.end_figures(2.05e9, 4.58e9)
    assert found == {"fmin_ghz": pytest.approx(2.05), "fmax_ghz": pytest.approx(4.58)}
    assert notes == []


def test_end_figures_swapped_ends_fail():
    print("band_ends: a lowest end above the highest must fail")
    with pytest.raises(MeasureError):
        band_ends.end_figures(4.58e9, 2.05e9)


@pytest.mark.parametrize("low, high, kept", [(math.nan, 4.58e9, ["fmax_ghz"]), (0.0, 4.58e9, ["fmax_ghz"]),
                                             (2.05e9, math.nan, ["fmin_ghz"]), (None, None, [])])
def test_end_figures_leave_out_what_was_not_measured(low, high, kept):
    print(f"band_ends: ends {low!r} and {high!r} keep {kept}")
    found, notes = band_ends.end_figures(low, high)
    assert sorted(found) == kept
    assert len(notes) == 2 - len(kept)


def test_largest_drift_known_answer_and_factor_two():
    print("drift: 3.90, 4.00 and 4.20 GHz at -40, 25 and 125 C, then all doubled")
    worst, slopes = drift.largest_drift((-40, 25, 125), (3.90e9, 4.00e9, 4.20e9))
    assert worst == pytest.approx(2e6)
    assert slopes == [pytest.approx(0.1e9 / 65), pytest.approx(2e6)]
    doubled, _ = drift.largest_drift((-40, 25, 125), (7.80e9, 8.00e9, 8.40e9))
    assert doubled == pytest.approx(2 * worst)


def test_largest_drift_picks_the_worse_interval_either_way():
    print("drift: the steeper interval cold, then hot, then the points out of order")
    cold, _ = drift.largest_drift((-40, 25, 125), (3.80e9, 4.00e9, 4.05e9))
    hot, _ = drift.largest_drift((-40, 25, 125), (3.95e9, 4.00e9, 4.20e9))
    assert cold == pytest.approx(0.2e9 / 65)
    assert hot == pytest.approx(2e6)
    shuffled, slopes = drift.largest_drift((125, -40, 25), (4.05e9, 3.80e9, 4.00e9))
    assert shuffled == pytest.approx(cold)
    assert slopes[0] == pytest.approx(0.2e9 / 65)


def test_largest_drift_takes_the_magnitude():
    print("drift: a ring that slows as it warms")
    worst, slopes = drift.largest_drift((-40, 25, 125), (4.20e9, 4.00e9, 3.90e9))
    assert worst == pytest.approx(0.2e9 / 65)
    assert slopes[0] < 0 and slopes[1] < 0


@pytest.mark.parametrize("temperatures, frequencies", [
    ((-40, 25, 125), (3.9e9, 4.0e9)),
    ((25,), (4.0e9,)),
    ((-40, 25, 125), (3.9e9, math.nan, 4.2e9)),
    ((-40, 25, 125), (3.9e9, 0.0, 4.2e9)),
    ((-40, 25, 25), (3.9e9, 4.0e9, 4.1e9)),
    ((-40, math.nan, 125), (3.9e9, 4.0e9, 4.2e9)),
])
def test_largest_drift_fails_on_missing_or_garbled_input(temperatures, frequencies):
    print(f"drift: {temperatures} against {frequencies} must fail")
    with pytest.raises(MeasureError):
        drift.largest_drift(temperatures, frequencies)


def test_largest_drift_fails_on_text():
    print("drift: frequencies given as words must fail")
    with pytest.raises((MeasureError, ValueError)):
        drift.largest_drift((-40, 25, 125), ("fast", "faster", "fastest"))


def test_variant_rewrites_one_line_each(tmp_path):
    print("spice.variant: typical process, temperature and passives from the slow header")
    corner = corner_in(tmp_path)
    typical = spice.variant(corner, "typical", process="tt", temp=25, vdd=0.7, rscale=1, cscale=1)
    text = typical.header.read_text()
    assert "7nm_TT.pm" in text and "7nm_SS.pm" not in text
    assert ".temp 25\n" in text and ".temp 125" not in text
    assert ".param vdd=0.7\n" in text and ".param rscale=1\n" in text and ".param cscale=1\n" in text
    assert ".param wire=1\n" in text and ".param ratio=16\n" in text
    assert (typical.temp, typical.vdd, typical.rscale, typical.cscale, typical.wire) == (25.0, 0.7, 1, 1, 1.0)
    assert typical.folder == tmp_path / "typical"
    assert corner.header.read_text() == HEADER


def test_variant_changes_the_temperature_alone(tmp_path):
    print("spice.variant: the slow header at -40 C, nothing else changed")
    corner = corner_in(tmp_path)
    cold = spice.variant(corner, "cold", temp=-40)
    assert cold.header.read_text().splitlines()[1:] == HEADER.replace(".temp 125", ".temp -40").splitlines()
    assert (cold.temp, cold.vdd, cold.rscale, cold.cscale) == (-40.0, 0.665, 1.2, 1.2)


@pytest.mark.parametrize("text", [HEADER.replace(".temp 125\n", ""), HEADER + ".temp 25\n",
                                  HEADER.replace("7nm_SS.pm", "models.lib")])
def test_variant_fails_on_a_header_it_cannot_place(tmp_path, text):
    print("spice.variant: a header without one line to change must fail")
    corner = corner_in(tmp_path, text)
    with pytest.raises(spice.SimulationError):
        spice.variant(corner, "typical", process="tt", temp=25)
