"""Known-answer tests of the pfd_pump, bbpd and tracking measurements"""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import bbpd  # noqa: E402
import pfd_pump  # noqa: E402
import tracking  # noqa: E402
from ridal import spice  # noqa: E402


def square(start, width, stop=4e-9, step=1e-12, vdd=0.7):
    t = np.arange(0, stop, step)
    v = np.where((t >= start) & (t < start + width), vdd, 0.0)
    return t, v


def test_crossings_find_both_edges():
    t, v = square(1e-9, 40e-12)
    assert pfd_pump.crossings(t, v, 0.35, True) == pytest.approx([1e-9 - 0.5e-12], abs=1e-12)
    assert pfd_pump.crossings(t, v, 0.35, False) == pytest.approx([1.04e-9 - 0.5e-12], abs=1e-12)


def test_crossings_refuse_garbled_input():
    with pytest.raises(ValueError):
        pfd_pump.crossings([0.0, 1.0, 2.0], [0.0, 1.0], 0.5, True)
    with pytest.raises(ValueError):
        pfd_pump.crossings([0.0], [0.0], 0.5, True)


def test_pulse_width_catches_a_factor_of_two():
    t, v = square(1e-9, 40e-12)
    width = pfd_pump.pulse_widths(t, v, 0.35, [(0.5e-9, 3e-9)])[0]
    assert width == pytest.approx(40e-12, abs=1e-12)
    t, v = square(1e-9, 80e-12)
    assert pfd_pump.pulse_widths(t, v, 0.35, [(0.5e-9, 3e-9)])[0] == pytest.approx(80e-12, abs=1e-12)


def test_window_charge_of_a_known_current():
    t = np.linspace(0, 8e-9, 801)
    i = np.where(t < 4e-9, 1e-6, -2e-6)
    charge = pfd_pump.window_charge(t, i, [(0, 4e-9), (4e-9, 8e-9)])
    assert charge == pytest.approx([4e-15, -8e-15], rel=1e-2)


def test_dead_zone_zero_for_a_linear_detector_and_found_when_flat():
    skews = np.array(pfd_pump.SKEWS_PS) * 1e-12
    assert pfd_pump.dead_zone(skews, skews.copy()) == 0
    flat = np.where(np.abs(skews) <= 4e-12, 0.0, skews)
    width = pfd_pump.dead_zone(skews, flat)
    assert 6e-12 <= width <= 10e-12


def test_dead_zone_refuses_a_swapped_sign():
    skews = np.array(pfd_pump.SKEWS_PS) * 1e-12
    with pytest.raises(ValueError):
        pfd_pump.dead_zone(skews, -skews)


def test_line_fit_zero():
    x = np.linspace(-20e-12, 20e-12, 9)
    slope, zero = pfd_pump.line_fit(x, 3.0 * (x - 2e-12), 10e-12)
    assert slope == pytest.approx(3.0)
    assert zero == pytest.approx(2e-12)


def test_code_figures_worst_in_both_orders():
    codes = np.arange(32)
    up = codes * 2.5e-6
    down = codes * 2.5e-6
    down[20] *= 1.05
    mismatch, step_max, step_min, unit = pfd_pump.code_figures(codes, up, down)
    assert mismatch == pytest.approx(100 * 0.05 / 1.025, rel=1e-3)
    swapped = pfd_pump.code_figures(codes, down, up)[0]
    assert swapped == pytest.approx(mismatch)
    assert unit == pytest.approx(2.5e-6, rel=1e-2)
    assert step_max > 11.0
    assert step_min < 4.0


def test_flip_bracket_and_its_failures():
    rows = np.array([[-2e-12, 0, 20e-12], [-1e-12, 0, 20e-12], [0.0, 1, 20e-12], [1e-12, 1, 20e-12]])
    assert bbpd.flip_bracket(rows) == (-1e-12, 0.0)
    assert bbpd.flip_bracket(rows[::-1]) == (-1e-12, 0.0)
    with pytest.raises(ValueError):
        bbpd.flip_bracket(rows[:2])
    garbled = rows.copy()
    garbled[0, 1] = 1
    with pytest.raises(ValueError):
        bbpd.flip_bracket(garbled)


def test_bbpd_linear_zero():
    skews = np.arange(-40e-12, 41e-12, 5e-12)
    assert bbpd.linear_zero(skews, skews - 3e-12, 20e-12) == pytest.approx(3e-12)
    with pytest.raises(ValueError):
        bbpd.linear_zero(skews, -(skews - 3e-12), 20e-12)


def test_typical_header(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* slow\n.include /opt/pdk/asap7/models/ngspice/7nm_SS.pm\n.temp 125\n"
                      ".param vdd=0.665\n.param rscale=1.2\n.param cscale=1.2\n.param wire=1\n")
    corner = spice.Corner("slow", 0.665, 125, 1.2, 1.2, 1, 16, header, tmp_path / "cells.spice", tmp_path)
    typical = tracking.typical_corner(corner)
    text = typical.header.read_text()
    assert "7nm_TT.pm" in text and ".temp 25.0" in text and ".param vdd=0.7" in text
    assert ".param rscale=1.0" in text and ".param wire=1" in text
    assert typical.rscale == 1.0 and typical.vdd == 0.7
    header.write_text("* nokit\n.temp 125\n")
    with pytest.raises(ValueError):
        tracking.typical_corner(corner)


def devices(path):
    """Model, length and fin count of every N device in a SPICE file, by name."""
    found = {}
    for line in path.read_text().splitlines():
        words = line.split("$")[0].split()
        if len(words) >= 7 and words[0].startswith("N"):
            size = dict(word.split("=", 1) for word in words[6:] if "=" in word)
            found[words[0]] = (words[5], size["l"], int(size["nfin"]))
    return found


def test_transconductor_sits_at_the_density_of_its_gm_reference():
    print("tracking: Ngm, the gm reference and Npsn share flavour, length and current density")
    bias = devices(ROOT / "spice" / "bias.sp")
    prop = devices(ROOT / "spice" / "prop.sp")
    unit = bias["Nq1"]
    for name, device in (("Nq2", bias["Nq2"]), ("Npsn", bias["Npsn"]), ("Ngm", prop["Ngm"]), ("Nmon", prop["Nmon"])):
        assert device[:2] == unit[:2], f"{name} is {device[:2]}, the gm reference {unit[:2]}"

    # Npsn takes the core current through the Nqd to Nnpr mirror
    assert bias["Nnpr"][:2] == bias["Nqd"][:2] == bias["Nqm"][:2]
    assert bias["Nqm"][2] == bias["Nqd"][2]
    assert bias["Npsn"][2] * bias["Nqd"][2] == unit[2] * bias["Nnpr"][2]
