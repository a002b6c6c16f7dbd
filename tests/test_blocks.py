"""Known answers of the block measurement helpers."""

from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from ridal import blocks

PROP = """* prop
.subckt prop vp vpref vring vbg vdd vss
Rp vp vpref {5k*rscale}
Cp vp vpref {212f*cscale} $ pole
Cvp vp vss {0.15f*wire}
.ends prop
.subckt other a b
Rp a b 1k
.ends other
"""


def test_spice_numbers():
    print("blocks: SPICE numbers")
    assert blocks.spice_number("5k") == pytest.approx(5e3)
    assert blocks.spice_number("212f") == pytest.approx(212e-15)
    assert blocks.spice_number("2.5Meg") == pytest.approx(2.5e6)
    assert blocks.spice_number("1e-3") == pytest.approx(1e-3)
    assert blocks.spice_number("3mA") == pytest.approx(3e-3)
    with pytest.raises(blocks.BlockError):
        blocks.spice_number("k5")


def test_expressions():
    print("blocks: brace expressions")
    assert blocks.evaluate("{5k*rscale}", {"rscale": 1.2}) == pytest.approx(6e3)
    assert blocks.evaluate("{(1p+0.5p)*cscale/2}", {"cscale": 0.8}) == pytest.approx(0.6e-12)
    assert blocks.evaluate("-2*x2", {"x2": 3}) == pytest.approx(-6)
    with pytest.raises(blocks.BlockError):
        blocks.evaluate("{5k*nokit}", {"rscale": 1})
    with pytest.raises(blocks.BlockError):
        blocks.evaluate("{__import__('os')}", {})


def test_loop_filter(tmp_path):
    print("blocks: R and Cp of prop at a corner")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(PROP)
    corner = SimpleNamespace(netlist=netlist, rscale=0.8, cscale=1.2, wire=2)
    resistance, capacitance = blocks.loop_filter(corner)
    assert resistance == pytest.approx(4e3)
    assert capacitance == pytest.approx(254.4e-15)


def test_loop_filter_missing(tmp_path):
    print("blocks: prop without Cp fails")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(PROP.replace("Cp vp vpref {212f*cscale} $ pole\n", ""))
    corner = SimpleNamespace(netlist=Path(netlist), rscale=1, cscale=1, wire=1)
    with pytest.raises(blocks.BlockError):
        blocks.loop_filter(corner)


def test_unit_current():
    print("blocks: pump unit current from a line")
    codes = np.arange(1, 32)
    up = 2.7e-6 * codes + 0.05e-6
    down = 2.6e-6 * codes - 0.05e-6
    assert blocks.unit_current(codes, up, down) == pytest.approx(2.65e-6)
    with pytest.raises(blocks.BlockError):
        blocks.unit_current(codes, -up, -down)


def test_level_pwl():
    print("blocks: vp levels follow the code steps")
    steps = [(0.0, 4, 512), (3.7e-9, 4, 512), (5.4e-9, 4, 512), (7.1e-9, 24, 512)]
    text = blocks.level_pwl(steps, [0.26, 0.30, 0.26, 0.26])
    assert text == "0 0.26 3.700000e-09 0.26 3.720000e-09 0.3 5.400000e-09 0.3 5.420000e-09 0.26"
    with pytest.raises(blocks.BlockError):
        blocks.level_pwl(steps, [0.26])


def test_proportional_gain():
    print("blocks: Kp toward a faster ring")
    assert blocks.proportional_gain(4.1e9, 3.9e9, 0.26, 0.30) == pytest.approx(5e9)
    with pytest.raises(blocks.BlockError):
        blocks.proportional_gain(3.9e9, 4.1e9, 0.26, 0.30)
