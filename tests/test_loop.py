"""Known-answer tests of the in-lock run's figures."""

import numpy as np
import pytest

from ridal import loop, model

F_REF = 250e6
STEP = 50e-12


def gains(alpha_per_code=0.18 / 16, carry=0.3, skew=1.95e-12, f_hold=4e9):
    return loop.step_gains("tt", 23, 400, f_hold, 150e3, alpha_per_code, carry, 2.662e-6, 5000.0, 1e-12, skew,
                           27e-12)


# lock point

def test_hold_frequency_runs_the_ring_slow_for_a_late_fb():
    assert loop.hold_frequency(4e9, 0.18, 0.0, F_REF) == 4e9
    slow = loop.hold_frequency(4e9, 0.18, 2e-12, F_REF)
    assert slow == pytest.approx(4e9 / (1 + 0.18 * 2e-12 * F_REF))
    assert 4e9 - slow == pytest.approx(360e3, rel=1e-3)
    assert loop.hold_frequency(4e9, 0.18, -2e-12, F_REF) > 4e9


def test_hold_frequency_holds_the_phase():
    print("hold frequency: one cycle of the ring and one pump pulse leave the phase where it was")
    alpha, skew = 0.18, 2e-12
    f_hold = loop.hold_frequency(4e9, alpha, skew, F_REF)
    period = 1 / F_REF
    moved = 16 / f_hold - period - alpha * skew
    assert moved == pytest.approx(0.0, abs=1e-18)


def test_matching_fine():
    assert loop.matching_fine(400, 4.0e9, 150e3, 4.0e9) == 400
    assert loop.matching_fine(400, 4.0e9, 150e3, 4.0e9 - 360e3) == 398
    assert loop.matching_fine(400, 4.0e9, 150e3, 4.0e9 + 1.5e6) == 410


@pytest.mark.parametrize("read, step, wanted, message", [
    (400, 0.0, 4e9, "positive"),
    (400, -150e3, 4e9, "positive"),
    (10, 150e3, 4e9 - 3e6, "outside"),
    (1020, 150e3, 4e9 + 3e6, "outside"),
])
def test_matching_fine_bad_input(read, step, wanted, message):
    with pytest.raises(ValueError, match=message):
        loop.matching_fine(read, 4e9, step, wanted)


# waves and responses

def test_time_average_of_a_square_wave():
    time = np.linspace(0, 8e-9, 8001)
    wave = np.where((time % 2e-9) < 1e-9, 401.0, 400.0)
    assert loop.time_average(time, wave, 0.0, 8e-9) == pytest.approx(400.5, abs=2e-3)
    assert loop.time_average(time, wave, 0.0, 0.5e-9) == pytest.approx(401.0)


@pytest.mark.parametrize("opens, closes, message", [
    (2e-9, 1e-9, "empty"),
    (9e-9, 10e-9, "no samples"),
])
def test_time_average_bad_input(opens, closes, message):
    time = np.linspace(0, 8e-9, 81)
    with pytest.raises(ValueError, match=message):
        loop.time_average(time, np.ones_like(time), opens, closes)


def test_response_takes_off_the_baseline():
    error = np.concatenate([np.full(10, -2e-12), -2e-12 + STEP * 0.8 ** np.arange(14)])
    measured, baseline = loop.response(error, 10, 4)
    assert baseline == pytest.approx(-2e-12)
    assert measured == pytest.approx(STEP * 0.8 ** np.arange(14))


@pytest.mark.parametrize("step_cycle, before", [(10, 0), (3, 4), (23, 4), (24, 4)])
def test_response_bad_input(step_cycle, before):
    with pytest.raises(ValueError, match="does not fit"):
        loop.response(np.zeros(24), step_cycle, before)


# correction signs

def test_proportional_sign_right_and_wrong():
    print("proportional sign: vp must fall for a late fb and rise for an early one")
    before = [0.2800, 0.2802, 0.2799, 0.2801]
    change, right = loop.proportional_sign(before, 0.2750, STEP)
    assert change == pytest.approx(-0.00505) and right
    assert not loop.proportional_sign(before, 0.2850, STEP)[1]
    assert loop.proportional_sign(before, 0.2850, -STEP)[1]


def test_proportional_sign_needs_a_move_out_of_the_spread():
    before = [0.2800, 0.2810, 0.2790, 0.2805]
    assert not loop.proportional_sign(before, 0.2795, STEP)[1]


@pytest.mark.parametrize("before, step", [([0.28], STEP), ([0.28, 0.28], 0.0)])
def test_proportional_sign_bad_input(before, step):
    with pytest.raises(ValueError, match="proportional sign"):
        loop.proportional_sign(before, 0.27, step)


def test_integral_sign_right_and_wrong():
    print("integral sign: the fine code must rise for a late fb and fall for an early one")
    least = 2 ** 4 / 256
    assert loop.integral_sign(400.2, 400.8, STEP, least) == (pytest.approx(0.6), True)
    assert not loop.integral_sign(400.8, 400.2, STEP, least)[1]
    assert loop.integral_sign(400.8, 400.2, -STEP, least)[1]
    assert not loop.integral_sign(400.2, 400.23, STEP, least)[1]


@pytest.mark.parametrize("step, least", [(0.0, 0.0625), (STEP, 0.0)])
def test_integral_sign_bad_input(step, least):
    with pytest.raises(ValueError, match="integral sign"):
        loop.integral_sign(400.0, 401.0, step, least)


# model step

def test_step_gains_put_the_ring_at_the_hold_frequency():
    found = gains()
    assert found.frequency(23, 400) == pytest.approx(4e9)
    assert found.kfine(23) == pytest.approx(150e3)
    assert model.alpha_of(found, 4e9, 16) == pytest.approx(0.18)


def test_model_step_starts_at_the_step_and_decays():
    response = loop.model_step(gains(), 16, 16, 400, 23, 4, STEP, 14)
    assert response.size == 14
    assert response[0] == pytest.approx(STEP)
    assert np.all(np.diff(response) < 0)
    assert 0 < response[-1] < 0.2 * STEP


def test_model_step_catches_a_factor_of_two_in_alpha():
    print("model step: a halved alpha moves the response by more than 20% of the step")
    full = loop.model_step(gains(), 16, 16, 400, 23, 4, STEP, 14)
    half = loop.model_step(gains(alpha_per_code=0.09 / 16), 16, 16, 400, 23, 4, STEP, 14)
    assert np.max(np.abs(full - half)) / STEP > 0.2


def test_model_step_follows_the_sign_of_the_step():
    late = loop.model_step(gains(), 16, 16, 400, 23, 4, STEP, 14)
    early = loop.model_step(gains(), 16, 16, 400, 23, 4, -STEP, 14)
    assert early[0] == pytest.approx(-STEP)
    assert np.max(np.abs(late + early)) < 0.05 * STEP


@pytest.mark.parametrize("cycles", [1, loop.MODEL_CYCLES + 1])
def test_model_step_bad_cycles(cycles):
    with pytest.raises(ValueError, match="cycles"):
        loop.model_step(gains(), 16, 16, 400, 23, 4, STEP, cycles)


# ring counts

def test_ring_counts_catch_a_swallowed_cycle():
    print("ring counts: a period of fifteen ring cycles is caught")
    ring = np.arange(200) * 0.25e-9 + 0.01e-9
    fb = np.arange(10) * 4e-9 + 1e-9
    counts, error = loop.ring_counts(ring, fb, 16)
    assert error == 0
    counts, error = loop.ring_counts(np.delete(ring, 100), fb, 16)
    assert error == 1 and 15 in counts


# start of the loop

def test_loop_start_places_the_nets_in_the_oscillator_level():
    point = {"vbp": 0.4, "vbg": 0.34, "vpref": 0.2832, "vp": 0.2831, "ibias": 0.33, "xbias.ng": 0.32}
    lines = loop.loop_start(point, "test").splitlines()
    assert ".ic v(xpll.vp)=0.28310" in lines
    assert ".ic v(xpll.vpref)=0.28320" in lines
    assert ".ic v(xpll.xosc.vbp)=0.40000" in lines
    assert ".ic v(xpll.xosc.xbias.ng)=0.32000" in lines
    assert lines[-1] == f".ic v(xpll.vring)={loop.RING_SUPPLY}"


def test_loop_start_fails_without_a_bias_net():
    with pytest.raises(Exception, match="bias voltages missing"):
        loop.loop_start({"vbp": 0.4, "vpref": 0.28, "vp": 0.28, "ibias": 0.33}, "test")


def test_bias_nets_kept():
    assert loop._kept("vbp") and loop._kept("xbias.ng") and loop._kept("xfine.vbpf")
    for node in ("vdd", "vring", "band3", "fine9", "n.xband.nbase#di", "xband.xinv0.x_pm_invx1_asap7_75t_r%a.1",
                 "xpll.other.node"):
        assert not loop._kept(node)


def test_bias_deck_sets_the_codes():
    class Corner:
        vdd = 0.7
    deck = loop.bias_deck(Corner, {"band": 23, "fine": 415})
    assert "vband0 band0 0 0.7" in deck and "vband3 band3 0 0.0" in deck and "vband4 band4 0 0.7" in deck
    assert "vfine0 fine0 0 0.7" in deck and "vfine1 fine1 0 0.7" in deck and "vfine5 fine5 0 0.0" in deck
    assert ".op" not in deck and ".tran" not in deck


def test_chain_nets_renamed_into_the_loop():
    print("chain start: the chain's nets renamed into the loop's deck, its own supplies and drivers left out")
    point = {"xosc.vbp": 0.369766, "xosc.vbg": 0.276, "vpref": 0.3654, "vp": 0.3653, "vring": 0.4123,
             "xosc.xbias.diode": 0.3698, "tap0": 0.05, "tap4": 0.65, "band3": 0.7, "fine9": 0.0, "icp4": 0.7,
             "cp_en0": 0.0, "ck5": 0.31, "vdd": 0.7, "vddb": 0.7, "vddl": 0.7, "band0n": 0.0,
             "xband0.x_pm_invx1_asap7_75t_r%a.1": 0.1, "n.xosc.xtap4.np2#t": 0.2, "xosc.r0": 0.0, "xosc.r4": 0.7,
             "xosc.r2": 0.31}
    lines = loop.chain_nets(point).splitlines()
    for line in (".ic v(xpll.xosc.vbp)=0.369766", ".ic v(xpll.vring)=0.412300", ".ic v(xpll.vp)=0.365300",
                 ".ic v(xpll.tap0)=0.050000", ".ic v(band3)=0.700000", ".ic v(cp_en)=0.000000",
                 ".ic v(ck5)=0.310000", ".ic v(xpll.xosc.xbias.diode)=0.369800", ".ic v(xpll.xosc.r2)=0.310000"):
        assert line in lines
    assert len(lines) == 14
    assert not any(word in line for line in lines for word in ("vdd", "band0n", "xband0", "#", "xosc.r0)", "r4)"))


def test_chain_nets_need_the_bias_lines():
    with pytest.raises(Exception, match="xpll.xosc.vbp"):
        loop.chain_nets({"xosc.vbg": 0.27, "vpref": 0.36, "vp": 0.36, "vring": 0.41})
    with pytest.raises(Exception, match="xpll.vring"):
        loop.chain_nets({"xosc.vbp": 0.37, "xosc.vbg": 0.27, "vpref": 0.36, "vp": 0.36})
