"""Checks of the d_cosim glue that need no ngspice."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from ridal import cosim  # noqa: E402

SCRATCH = ROOT / "build" / "tests" / "cosim" / "lines"


def test_lines_use_one_vector_each_way():
    lines = cosim.spice_lines(SCRATCH, 9, 700, 12, 11, 0.7, prefix="top_")
    instance = next(line for line in lines if line.startswith("atop_ctrl "))
    vectors = instance.split("[")[1:]
    assert len(vectors) == 2
    assert len(vectors[0].split("]")[0].split()) == 9
    bridge = next(line for line in lines if line.startswith("atop_ctrl_in "))
    assert bridge.split("[")[1].split("]")[0].split() == ["refclk", "fb", "bb", "clk_div8", "state0", "state1",
                                                          "state2", "state3", "rst_n"]
    assert len(vectors[1].split("]")[0].split()) == 31
    inverters = [line for line in lines if line.endswith(cosim.INVERTER)]
    assert len(inverters) == 31
    assert inverters[21].split()[4] == "top_bias_fast"
    assert inverters[-1].split()[4] == "top_lol"
    assert inverters[0].split()[1:5] == ["vss", "vdd", "top_ctrl_n_band0", "top_band0"]
    assert any("in_low=0.35 in_high=0.35" in line for line in lines)
    assert (SCRATCH / "top_ctrl_cosim.vvp").exists()
    print("lines:", len(lines))


def test_wrapper_complements_in_spice_order():
    text = cosim.wrapper_text(9, 700, 12, 11)
    assert "`timescale" in text
    body = text.split("assign dout = ~{")[1].split("}")[0].split(",")
    assert [item.strip() for item in body][:2] == ["band[0]", "band[1]"]
    assert [item.strip() for item in body][-3:] == ["s[2]", "lock", "lol"]
    assert [item.strip() for item in body][20:22] == ["cp_en", "bias_fast"]
    assert ".bias_fast(bias_fast)" in text
    assert "10'd700" in text and "5'd11" in text
    assert ".preset_track(1'b0)" in text
    assert ".preset_track(1'b1)" in cosim.wrapper_text(9, 700, 12, 11, track=True)
    inputs = text.split("assign {")[1].split("}")[0].split(",")
    assert [item.strip() for item in inputs] == ["refclk", "fb", "bb", "clk_div8", "state[0]", "state[1]",
                                                 "state[2]", "state[3]", "rst_n"]


@pytest.mark.parametrize("band, fine, icp, ratio", [(32, 0, 0, 10), (0, 1024, 0, 10), (0, 0, -1, 10), (0, 0, 0, 32), (0, 1.5, 0, 10)])
def test_wrapper_rejects_codes_that_do_not_fit(band, fine, icp, ratio):
    with pytest.raises(cosim.CosimError):
        cosim.wrapper_text(band, fine, icp, ratio)


def test_bad_prefix_and_supply_fail():
    with pytest.raises(cosim.CosimError):
        cosim.spice_lines(SCRATCH, 1, 2, 3, 12, 0.7, prefix="x1.")
    with pytest.raises(cosim.CosimError):
        cosim.spice_lines(SCRATCH, 1, 2, 3, 12, 7.0)


def test_decode_known_levels_and_missing_net():
    levels = {net: 0.0 for net in cosim.OUTPUTS}
    for net in ("band0", "band2", "fine9", "fine1", "icp4", "cp_en", "p3", "s1", "lol"):
        levels[net] = 0.7
    levels["fine0"] = np.array([0.0, 0.7])
    codes = cosim.decode(levels, 0.7)
    assert codes["band"] == 5 and codes["icp"] == 16 and codes["cp_en"] == 1 and codes["bias_fast"] == 0
    assert codes["p"] == 8 and codes["s"] == 2
    assert codes["lock"] == 0 and codes["lol"] == 1
    assert list(codes["fine"]) == [514, 515]
    levels["bias_fast"] = 0.7
    assert cosim.decode(levels, 0.7)["bias_fast"] == 1
    del levels["s2"]
    with pytest.raises(cosim.CosimError, match="s2"):
        cosim.decode(levels, 0.7)
