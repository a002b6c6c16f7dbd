"""Fixed-seed mismatch helpers"""

import numpy as np
import pytest

from ridal import mismatch

NETLIST = """* two blocks
.subckt bias a b vdd vss
Nq1 a a vdd vdd pmos_sram l=40n nfin=20 $ unit device
Rq vdd a {5k*rscale}
Nq2 b a vdd vdd pmos_sram l=40n nfin=40
.ends bias
.subckt ring a vss
Nr1 a a vss vss nmos_rvt l=20n nfin=1
.ends ring
"""


def test_sigma_of_a_minimum_device():
    print("mismatch: one fin at 20 nm has 20 mV")
    assert mismatch.threshold_sigma(1, 20e-9) == pytest.approx(20e-3)


def test_sigma_falls_with_the_root_of_area():
    print("mismatch: four times the area halves the sigma, fins, length and m alike")
    unit = mismatch.threshold_sigma(20, 40e-9)
    assert unit == pytest.approx(20e-3 * np.sqrt(20e-9 / (20 * 40e-9)))
    assert mismatch.threshold_sigma(80, 40e-9) == pytest.approx(unit / 2)
    assert mismatch.threshold_sigma(20, 160e-9) == pytest.approx(unit / 2)
    assert mismatch.threshold_sigma(20, 40e-9, 4) == pytest.approx(unit / 2)


def test_sigma_refuses_a_device_without_area():
    print("mismatch: no fins is an error")
    with pytest.raises(mismatch.MismatchError):
        mismatch.threshold_sigma(0, 40e-9)


def test_devices_read_in_deck_order():
    print("mismatch: devices of one subcircuit with fins and length")
    found = mismatch.devices(NETLIST, "bias")
    assert [item[0] for item in found] == ["Nq1", "Nq2"]
    assert found[1][1:] == pytest.approx((40, 40e-9, 1))


def test_draws_repeat_for_a_seed():
    print("mismatch: the same seed draws the same offsets, another seed others")
    first = mismatch.draw(NETLIST, 3, ("bias",))
    again = mismatch.draw(NETLIST, 3, ("bias",))
    other = mismatch.draw(NETLIST, 4, ("bias",))
    assert first == again
    assert first["bias"]["Nq1"] != other["bias"]["Nq1"]


def test_draws_follow_each_sigma():
    print("mismatch: 2,000 seeds give each device its own sigma")
    samples = np.array([[value for value in mismatch.draw(NETLIST, seed, ("bias",))["bias"].values()]
                        for seed in range(1, 2001)])
    expected = [mismatch.threshold_sigma(20, 40e-9), mismatch.threshold_sigma(40, 40e-9)]
    assert np.std(samples, axis=0) == pytest.approx(expected, rel=0.06)


def test_offsets_land_on_the_listed_subcircuits_alone():
    print("mismatch: delvtrand on every device of bias, before the comment, none on the ring")
    offsets = {"bias": {"Nq1": 1e-3, "Nq2": -2e-3}}
    text = mismatch.with_offsets(NETLIST, offsets)
    lines = text.splitlines()
    assert "Nq1 a a vdd vdd pmos_sram l=40n nfin=20 delvtrand=1.000000e-03 $ unit device" in lines
    assert "Nq2 b a vdd vdd pmos_sram l=40n nfin=40 delvtrand=-2.000000e-03" in lines
    assert "Nr1 a a vss vss nmos_rvt l=20n nfin=1" in lines


def test_offsets_without_a_device_fail():
    print("mismatch: an offset with no device to carry it is an error")
    with pytest.raises(mismatch.MismatchError):
        mismatch.with_offsets(NETLIST, {"bias": {"Nq1": 1e-3, "Nq2": 0.0, "Nq9": 1e-3}})


def test_spread_known_answer():
    print("mismatch: sample sigma and the largest deviation against nominal")
    sigma, worst = mismatch.spread([9.0, 11.0, 10.0, 12.0], 10.0)
    assert sigma == pytest.approx(np.std([9.0, 11.0, 10.0, 12.0], ddof=1) / 10 * 100)
    assert worst == pytest.approx(20.0)
    _, worst = mismatch.spread([7.0, 11.0], 10.0)
    assert worst == pytest.approx(-30.0)


def test_spread_refuses_too_few_or_bad_samples():
    print("mismatch: one sample or a NaN is an error")
    with pytest.raises(mismatch.MismatchError):
        mismatch.spread([1.0], 1.0)
    with pytest.raises(mismatch.MismatchError):
        mismatch.spread([1.0, np.nan], 1.0)


def test_copy_keeps_ports_and_devices():
    print("mismatch: a copy of bias under its own name, comments dropped")
    copy = mismatch.copy_subckt(NETLIST, "bias", "bias_1")
    lines = copy.splitlines()
    assert lines[0] == ".subckt bias_1 a b vdd vss"
    assert lines[-1] == ".ends bias_1"
    assert "Nq1 a a vdd vdd pmos_sram l=40n nfin=20" in lines
    assert [item[0] for item in mismatch.devices(NETLIST + copy, "bias_1")] == ["Nq1", "Nq2"]


def test_copies_take_their_own_draws():
    print("mismatch: two copies of one subcircuit draw different offsets")
    copies = [mismatch.copy_subckt(NETLIST, "ring", name) for name in ("ring_0", "ring_1")]
    text = NETLIST + "\n".join(copies)
    offsets = mismatch.draw(text, 5, ("ring_0", "ring_1"))
    assert offsets["ring_0"]["Nr1"] != offsets["ring_1"]["Nr1"]
    placed = mismatch.with_offsets(text, offsets)
    assert "Nr1 a a vss vss nmos_rvt l=20n nfin=1\n" in placed
    assert placed.count("delvtrand=") == 2


def test_copy_of_a_missing_subcircuit_fails():
    print("mismatch: no subcircuit to copy is an error")
    with pytest.raises(mismatch.MismatchError):
        mismatch.copy_subckt(NETLIST, "tapbuf", "tapbuf_0")


LEVEL = """* two buffers
.subckt pair a b out0 out1 vdd vss
xbuf0 a b out0 vdd vss cml2cmos
Xbuf1 b a out1 vdd vss cml2cmos $ the other side
xbuf10 a b out0 vdd vss cml2cmos
.ends pair
"""


def test_rebind_moves_one_instance():
    print("mismatch: xbuf1 placed as cml2cmos_1, the comment and the other instances kept")
    text = mismatch.rebind(LEVEL, "xbuf1", "cml2cmos_1")
    lines = text.splitlines()
    assert "Xbuf1 b a out1 vdd vss cml2cmos_1 $ the other side" in lines
    assert "xbuf0 a b out0 vdd vss cml2cmos" in lines
    assert "xbuf10 a b out0 vdd vss cml2cmos" in lines


@pytest.mark.parametrize("text, instance", [
    (LEVEL, "xbuf7"),
    (LEVEL + "xbuf0 a b out0 vdd vss cml2cmos\n", "xbuf0"),
    ("xbuf0 a b out0 vdd vss cml2cmos gain=2\n", "xbuf0"),
])
def test_rebind_refuses_a_missing_twice_placed_or_parametrised_instance(text, instance):
    print(f"mismatch: rebinding {instance} fails")
    with pytest.raises(mismatch.MismatchError):
        mismatch.rebind(text, instance, "cml2cmos_0")
