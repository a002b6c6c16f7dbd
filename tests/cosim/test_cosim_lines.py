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


def test_monitor_leaves_the_code_nets_as_they_are():
    plain = cosim.spice_lines(SCRATCH, 9, 700, 12, 11, 0.7, prefix="top_")
    lines = cosim.spice_lines(SCRATCH, 9, 700, 12, 11, 0.7, prefix="top_", monitor=(0, 21, 23))
    instance = next(line for line in lines if line.startswith("atop_ctrl "))
    outputs = instance.split("[")[2].split("]")[0].split()
    assert len(outputs) == 42 and outputs[-1] == "top_ctrl_q_mon_flag" and outputs[31] == "top_ctrl_q_mon_count0"
    bridge = next(line for line in lines if line.startswith("atop_ctrl_mon "))
    assert bridge.split("[")[2].split("]")[0].split() == [f"top_mon_count{bit}" for bit in range(10)] + ["top_mon_flag"]
    assert bridge.endswith("top_ctrl_dac")
    assert [line for line in lines if not line.startswith(("atop_ctrl ", "atop_ctrl_mon "))] == \
        [line for line in plain if not line.startswith("atop_ctrl ")]
    text = (SCRATCH / "top_ctrl_cosim.sv").read_text()
    assert ".mon_win(3'd0), .mon_min(10'd21), .mon_max(10'd23)" in text
    assert "output wire [30:0] dout,\n    output wire [10:0] monitor_out\n" in text


def test_wrapper_puts_the_monitor_on_its_own_port_uninverted():
    # no port may be wider than 32 bits under d_cosim
    text = cosim.wrapper_text(9, 700, 12, 11, monitor=(4, 500, 520))
    codes = text.split("assign dout = ~{")[1].split("}")[0].split(",")
    assert [item.strip() for item in codes][-1] == "lol" and len(codes) == 31
    monitor = text.split("assign monitor_out = {")[1].split("}")[0].split(",")
    assert [item.strip() for item in monitor] == [f"mon_count[{bit}]" for bit in range(10)] + ["mon_flag"]
    assert ".mon_win(3'd4), .mon_min(10'd500), .mon_max(10'd520)" in text
    unread = cosim.wrapper_text(9, 700, 12, 11)
    assert ".mon_win(3'd0), .mon_min(10'd0), .mon_max(10'd1023)" in unread
    assert "output wire [30:0] dout\n);" in unread and "monitor_out" not in unread


@pytest.mark.parametrize("monitor", [(8, 0, 10), (0, 1024, 0), (0, 0, -1), (0, 1), (0.5, 0, 10)])
def test_wrapper_rejects_monitor_settings_that_do_not_fit(monitor):
    with pytest.raises(cosim.CosimError):
        cosim.wrapper_text(9, 700, 12, 11, monitor=monitor)


def test_decode_monitor_and_missing_net():
    levels = {net: 0.0 for net in cosim.MONITOR_OUTPUTS}
    levels["mon_count5"] = np.array([0.0, 0.7])
    levels["mon_count0"] = 0.7
    levels["mon_flag"] = np.array([0.7, 0.0])
    read = cosim.decode(levels, 0.7, fields=cosim.MONITOR)
    assert list(read["mon_count"]) == [1, 33] and list(read["mon_flag"]) == [1, 0]
    del levels["mon_count9"]
    with pytest.raises(cosim.CosimError, match="mon_count9"):
        cosim.decode(levels, 0.7, fields=cosim.MONITOR)
    with pytest.raises(cosim.CosimError, match="band0"):
        cosim.decode(levels, 0.7)
