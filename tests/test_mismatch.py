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


BITS = [1e-6, 2e-6, 4e-6, 8e-6, 16e-6]


def test_code_current_sums_its_bits():
    print("calibration: code 17 is bits 4 and 0, code 2 bit 1 alone")
    bits = [1.1e-6, 2.0e-6, 4.0e-6, 8.0e-6, 15.0e-6]
    assert mismatch.code_current(bits, 17) == pytest.approx(16.1e-6)
    assert mismatch.code_current(bits, 2) == pytest.approx(2.0e-6)
    assert mismatch.code_current(bits, 31) == pytest.approx(30.1e-6)


def test_code_current_refuses_a_bad_code_or_bits():
    print("calibration: code 0, code 32, four bits and a NaN bit are errors")
    for code in (0, 32, 2.5):
        with pytest.raises(mismatch.MismatchError):
            mismatch.code_current(BITS, code)
    with pytest.raises(mismatch.MismatchError):
        mismatch.code_current(BITS[:4], 3)
    with pytest.raises(mismatch.MismatchError):
        mismatch.code_current([np.nan, *BITS[1:]], 3)


def test_calibration_code_known_answers():
    print("calibration: alpha 0.0225 at code 2 and N = 16 reads 46.08 cycles and sets code 16")
    reading = 2 * 0.0225 * 16 * 64
    assert mismatch.calibration_code(reading, 16) == (16, False)
    # half the gain reads half the cycles and doubles the code
    assert mismatch.calibration_code(reading / 2, 16) == (31, True)
    assert mismatch.calibration_code(reading / 1.5, 16) == (24, False)
    # twice the gain halves it
    assert mismatch.calibration_code(reading * 2, 16) == (8, False)
    # N = 10 reads fewer cycles for the same alpha and sets the same code
    assert mismatch.calibration_code(2 * 0.0225 * 10 * 64, 10) == (16, False)


def test_calibration_code_rounds_half_up_and_limits():
    print("calibration: 16.5 rounds to 17, 31.49 to 31, 31.5 fails, a huge reading gives 1")
    numerator = 0.18 * 2 * 2 * 16 * 64
    assert mismatch.calibration_code(numerator / 16.5, 16) == (17, False)
    assert mismatch.calibration_code(numerator / 16.49, 16) == (16, False)
    assert mismatch.calibration_code(numerator / 31.49, 16) == (31, False)
    assert mismatch.calibration_code(numerator / 31.5, 16) == (31, True)
    assert mismatch.calibration_code(1e6, 16) == (1, False)
    assert mismatch.calibration_code(0.5, 16) == (31, True)


def test_calibration_code_refuses_a_missing_reading():
    print("calibration: a NaN reading or no ratio is an error")
    with pytest.raises(mismatch.MismatchError):
        mismatch.calibration_code(float("nan"), 16)
    with pytest.raises(mismatch.MismatchError):
        mismatch.calibration_code(46.0, 0)


READING = 2 * 0.0225 * 16 * 64


def reference(alpha=0.18):
    return {"reading": READING, "alpha": alpha, "code": 16, "swing": 50e-6, "gm": 1e-3, "bits": BITS}


def devices(swing=50e-6, gm=1e-3, bits=BITS):
    return {"swing": swing, "gm": gm, "bits": bits}


def test_calibrate_the_reference_itself():
    print("calibration: the reference devices keep their reading, code and alpha")
    result = mismatch.calibrate(reference(0.1805), devices(), 16)
    assert result == (pytest.approx(READING), 16, False, pytest.approx(0.1805))


def test_calibrate_removes_a_low_gm():
    print("calibration: gm and swing at 0.6 of the reference read 27.65 cycles, counted 28, set code 26")
    got, code, failed, alpha = mismatch.calibrate(reference(), devices(swing=30e-6, gm=0.6e-3), 16)
    assert got == pytest.approx(0.6 * READING)
    assert (code, failed) == (26, False)
    assert alpha == pytest.approx(0.18 * 0.6 * 26 / 16)


def test_calibrate_reads_the_swing_not_the_gm():
    print("calibration: a swing 10% wider than gm alone reads 10% more and lands alpha 10% low")
    got, code, _, alpha = mismatch.calibrate(reference(), devices(swing=55e-6), 16)
    assert got == pytest.approx(1.1 * READING)
    assert code == 14
    assert alpha == pytest.approx(0.18 * 14 / 16)


def test_calibrate_follows_the_bit_weights():
    print("calibration: bit 4 10% high lands alpha 10% high at code 16; bit 0 moves code 17 alone")
    strong_bit4 = [1e-6, 2e-6, 4e-6, 8e-6, 17.6e-6]
    _, code, _, alpha = mismatch.calibrate(reference(), devices(bits=strong_bit4), 16)
    assert code == 16
    assert alpha == pytest.approx(0.18 * 1.1)
    strong_bit0 = [1.5e-6, 2e-6, 4e-6, 8e-6, 16e-6]
    low = dict(reference(), reading=READING * 16 / 17)
    _, code, _, alpha = mismatch.calibrate(low, devices(bits=strong_bit0), 16)
    assert code == 17
    assert alpha == pytest.approx(0.18 * 17.5 / 16)


def test_calibrate_flags_a_gain_out_of_reach():
    print("calibration: gm and swing at 0.4 of the reference ask code 40, fail and hold 31")
    _, code, failed, alpha = mismatch.calibrate(reference(), devices(swing=20e-6, gm=0.4e-3), 16)
    assert (code, failed) == (31, True)
    assert alpha == pytest.approx(0.18 * 0.4 * 31 / 16)


def test_calibrate_refuses_a_missing_gm_or_swing():
    print("calibration: a gm of zero, a NaN swing or a missing entry is an error")
    for bad in (devices(gm=0.0), devices(swing=float("nan"))):
        with pytest.raises(mismatch.MismatchError):
            mismatch.calibrate(reference(), bad, 16)
    with pytest.raises(KeyError):
        mismatch.calibrate(reference(), {"gm": 1e-3, "bits": BITS}, 16)


def test_landing_known_answer():
    print("calibration: sigma, rms and worst of alphas against 0.18")
    alphas = [0.18, 0.18594, 0.1764, 0.18]
    land = mismatch.landing(alphas)
    assert land["sigma_pct"] == pytest.approx(np.std(alphas, ddof=1) / 0.18 * 100)
    assert land["rms_pct"] == pytest.approx(np.sqrt((3.3 ** 2 + 2.0 ** 2) / 4))
    assert land["worst_pct"] == pytest.approx(3.3)
    assert land["worst_index"] == 1
    assert land["outside"] == 1


def test_landing_picks_the_worst_in_both_orders():
    print("calibration: the worst deviation wins whichever comes first, and keeps its sign")
    low_first = mismatch.landing([0.171, 0.1845, 0.18])
    high_first = mismatch.landing([0.1845, 0.171, 0.18])
    assert low_first["worst_pct"] == pytest.approx(-5.0)
    assert high_first["worst_pct"] == pytest.approx(-5.0)
    assert (low_first["worst_index"], high_first["worst_index"]) == (0, 1)
    assert low_first["outside"] == 1
    assert mismatch.landing([0.18, 0.09])["worst_pct"] == pytest.approx(-50.0)


def test_landing_refuses_bad_alphas():
    print("calibration: one alpha, a NaN or a negative alpha is an error")
    for alphas in ([0.18], [0.18, float("nan")], [0.18, -0.1]):
        with pytest.raises(mismatch.MismatchError):
            mismatch.landing(alphas)
