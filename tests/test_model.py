"""Known-answer tests of the loop model."""

import importlib.util
import json
import subprocess
import math
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from ridal import model

F_REF = 250e6


def typical(**changes):
    # 32 bands 68 MHz apart, 143 kHz a fine code, Kp 4.67 GHz/V, pole of R and Cp at 150 MHz
    ring = []
    for band in range(32):
        low = 2.25e9 + 68e6 * band
        ring += [(band, 0, low), (band, 1023, low + 143e3 * 1023)]
    values = dict(corner="tt", ring=tuple(ring), kp=((4e9, 4.67e9),), icp_unit_a=2.66e-6, r_ohm=5e3,
                  cp_f=1 / (2 * math.pi * 5e3 * 150e6))
    values.update(changes)
    return model.Gains(**values)


def two_bands():
    # bands 0 and 4 measured, band 4 with a third point at fine 512
    ring = ((0, 0, 2.0e9), (0, 1023, 2.2e9), (4, 0, 2.4e9), (4, 512, 2.5e9), (4, 1023, 2.64e9))
    return model.Gains(corner="hand", ring=ring, kp=((3e9, 4e9), (4e9, 5e9)), icp_unit_a=2e-6, r_ohm=4e3,
                       cp_f=0.2e-12)


# continuous type-II loop

@pytest.mark.parametrize("zeta, known", [(0.707, 2.09), (1.0, 1.25), (2.0, 0.40)])
def test_type2_peaking_against_its_closed_form(zeta, known):
    print(f"type-II peaking at zeta {zeta}")
    fn = 1e6
    bandwidth, peaking = model.response_figures(lambda f: abs(model.type2_transfer(f, zeta, fn)), 1e3, 1e9)
    assert peaking == pytest.approx(model.type2_peaking_db(zeta), abs=1e-4)
    assert model.type2_peaking_db(zeta) == pytest.approx(known, abs=0.01)
    assert bandwidth == pytest.approx(model.type2_bandwidth(zeta, fn), rel=1e-6)


def test_type2_bandwidth_at_zeta_one():
    print("type-II bandwidth at zeta 1, sqrt(3 + sqrt(10)) fn")
    assert model.type2_bandwidth(1.0, 1e6) == pytest.approx(2.4823e6, rel=1e-4)


# quantization

def test_quantization_term_with_typed_numbers():
    print("L(1 MHz) for a 143 kHz step at 250 MHz")
    level = model.quantization_noise(143e3, 1e6, 250e6)
    assert level == pytest.approx(6.8163e-12, rel=1e-4)
    assert 10 * math.log10(level) == pytest.approx(-111.66, abs=0.01)
    assert model.quantization_noise(286e3, 2e6, 250e6) == pytest.approx(level, rel=1e-12)


# z-domain loop

def proportional_bandwidth(alpha):
    # |H| = alpha / |z - 1 + alpha| falls to 1/sqrt(2) where |z - 1 + alpha|^2 = 2 alpha^2
    cosine = (2 - 2 * alpha - alpha ** 2) / (2 * (1 - alpha))
    return math.acos(cosine) * F_REF / (2 * math.pi)


@pytest.mark.parametrize("alpha, known", [(0.18, 7.92e6), (0.12, 5.09e6)])
def test_proportional_loop_bandwidth(alpha, known):
    print(f"proportional loop alone at alpha {alpha}")
    bandwidth, peaking = model.transfer_figures(alpha, 0.0, 0.0, 3.5, F_REF)
    assert bandwidth == pytest.approx(proportional_bandwidth(alpha), rel=1e-6)
    assert bandwidth == pytest.approx(known, rel=0.005)
    assert peaking == pytest.approx(0.0, abs=1e-9)
    z = np.exp(2j * np.pi * bandwidth / F_REF)
    assert abs(alpha / (z - 1 + alpha)) == pytest.approx(1 / math.sqrt(2), rel=1e-6)


def test_slow_discrete_loop_matches_the_continuous_one():
    print("alpha 0.02, beta 1e-4 without delay against zeta 1")
    alpha, beta = 0.02, 1e-4
    zeta, fn = model.type2_equivalent(alpha, beta, F_REF)
    assert zeta == pytest.approx(1.0)
    assert fn == pytest.approx(397.9e3, rel=1e-3)
    bandwidth, peaking = model.transfer_figures(alpha, beta, 0.0, 0.0, F_REF)
    assert bandwidth == pytest.approx(model.type2_bandwidth(zeta, fn), rel=0.02)
    assert peaking == pytest.approx(model.type2_peaking_db(zeta), abs=0.05)


def test_delay_lowers_the_bandwidth_and_raises_the_peaking():
    print("delay 3 against 4, with the pole and without")
    carry = math.exp(-1 / (F_REF * 5e3 * 0.2122e-12))
    quick = model.transfer_figures(0.12, 0.0019, carry, 3, F_REF)
    slow = model.transfer_figures(0.12, 0.0019, carry, 4, F_REF)
    bare = model.transfer_figures(0.12, 0.0019, 0.0, 3, F_REF)
    assert slow[0] < quick[0]
    assert slow[1] > quick[1] > bare[1]

    # the pole holds back 2.3% of each pulse for later cycles, a small change
    assert quick[0] == pytest.approx(bare[0], rel=0.01)


def test_difference_equations_give_the_transfer():
    print("time-domain loop at 6 MHz against H(z)")
    alpha, beta, carry, delay = 0.18, 0.0019, 0.023, 3
    count = 6000
    cycles = np.arange(count)
    reference = np.sin(2 * np.pi * 6e6 / F_REF * cycles)
    output = np.zeros(count)
    errors = np.zeros(count)
    filtered = 0.0
    for k in range(count - 1):
        errors[k] = output[k] - reference[k]
        filtered = (1 - carry) * errors[k] + carry * filtered
        integral = beta * errors[:max(k - delay + 1, 0)].sum()
        output[k + 1] = output[k] - alpha * filtered - integral
    tail = slice(count // 2, count)
    window = np.hanning(count // 2)
    gain = np.abs(np.fft.rfft(output[tail] * window)).max() / np.abs(np.fft.rfft(reference[tail] * window)).max()
    z = np.exp(2j * np.pi * 6e6 / F_REF)
    assert gain == pytest.approx(abs(model.closed_loop(z, alpha, beta, carry, delay)), rel=1e-3)


def test_unstable_loop_fails():
    print("alpha 2.1 is unstable")
    with pytest.raises(ValueError, match="unstable"):
        model.transfer_figures(2.1, 0.001, 0.0, 3, F_REF)
    with pytest.raises(ValueError, match="unstable"):
        model.transfer_figures(2.1, 0.0, 0.0, 3, F_REF)


# loop gains

def test_alpha_and_beta_from_typical_gains():
    print("alpha at icp 12 and 4 GHz, beta at 0.19 MHz a code")
    gains = typical()
    assert model.alpha_of(gains, 4e9, 12) == pytest.approx(0.18633, rel=1e-4)
    assert model.beta_of(gains, 4e9, 0.19e6) == pytest.approx(0.002493, rel=1e-3)
    assert model.beta_of(replace(gains, sigma_s=1.9e-12), 4e9, 0.19e6) == pytest.approx(0.004987, rel=1e-3)
    assert model.pole_hz(gains) == pytest.approx(150e6, rel=1e-9)
    assert model.detector_gain(3.8e-12) == pytest.approx(2.0997e11, rel=1e-4)


def test_jitter_transfer_of_typical_gains_and_a_halved_pump():
    print("jitter transfer at N = 16, icp 12, then with half the pump unit current")
    bandwidth, peaking, alpha, beta = model.jitter_transfer(typical(delay_cycles=3.5), 16, 12)
    assert alpha == pytest.approx(0.18633, rel=1e-4)
    assert beta == pytest.approx(0.0018766, rel=1e-3)
    assert bandwidth == pytest.approx(8.38e6, rel=0.01)
    assert peaking == pytest.approx(0.38, abs=0.02)
    halved, _, alpha, _ = model.jitter_transfer(typical(icp_unit_a=1.33e-6, delay_cycles=3.5), 16, 12)
    assert alpha == pytest.approx(0.09317, rel=1e-3)
    assert halved < 5e6


# gains

def test_frequency_interpolation_by_hand():
    print("frequency within and between measured bands")
    gains = two_bands()
    assert gains.frequency(0, 0) == 2.0e9
    assert gains.frequency(0, 511.5) == pytest.approx(2.1e9, rel=1e-12)
    assert gains.frequency(4, 256) == pytest.approx(2.45e9, rel=1e-12)
    assert gains.frequency(4, 767.5) == pytest.approx(2.57e9, rel=1e-12)
    assert gains.frequency(2, 0) == pytest.approx(2.2e9, rel=1e-12)
    assert gains.frequency(1, 1023) == pytest.approx(2.31e9, rel=1e-12)
    assert gains.frequency(3, 512) == pytest.approx(0.25 * (2.0e9 + 0.2e9 * 512 / 1023) + 0.75 * 2.5e9, rel=1e-12)
    assert gains.kfine(0) == pytest.approx(0.2e9 / 1023, rel=1e-12)
    assert gains.kfine(2) == pytest.approx(0.22e9 / 1023, rel=1e-12)


def test_kp_interpolation_by_hand():
    print("kp between and beyond its points")
    gains = two_bands()
    assert gains.kp_at(3.5e9) == pytest.approx(4.5e9, rel=1e-12)
    assert gains.kp_at(3.25e9) == pytest.approx(4.25e9, rel=1e-12)
    assert gains.kp_at(2e9) == 4e9
    assert gains.kp_at(5e9) == 5e9


@pytest.mark.parametrize("band, fine, message", [
    (5, 0, "outside the measured bands"),
    (-1, 0, "outside the measured bands"),
    (2, 1024, "outside 0..1023"),
    (2, -1, "outside 0..1023"),
])
def test_frequency_out_of_range(band, fine, message):
    with pytest.raises(ValueError, match=message):
        two_bands().frequency(band, fine)


def test_band_and_fine_for_a_frequency():
    gains = typical()
    band = model.band_for(gains, 4e9)
    assert band == 25
    assert gains.frequency(band, model.fine_for(gains, band, 4e9)) == pytest.approx(4e9, abs=143e3)


def test_json_round_trip():
    print("gains to JSON and back")
    gains = two_bands()
    again = model.Gains.from_json(gains.to_json())
    assert again == gains
    assert again.frequency(3, 512) == gains.frequency(3, 512)


def garble(case):
    data = json.loads(two_bands().to_json())
    if case.startswith("missing "):
        del data[case.split()[1]]
    elif case == "unknown field":
        data["gain"] = 1.0
    elif case == "text for a number":
        data["r_ohm"] = "5k"
    elif case == "negative capacitor":
        data["cp_f"] = -0.2e-12
    elif case == "bool for a number":
        data["icp_unit_a"] = True
    elif case == "short ring row":
        data["ring"][1] = [0, 1023]
    elif case == "band 40":
        data["ring"][0][0] = 40
    elif case == "fractional fine":
        data["ring"][2][1] = 0.5
    elif case == "no fine 1023":
        data["ring"] = data["ring"][1:]
    elif case == "ring not a list":
        data["ring"] = 2.0e9
    elif case == "empty kp":
        data["kp"] = []
    elif case == "empty corner":
        data["corner"] = " "
    return json.dumps(data)


@pytest.mark.parametrize("case, message", [
    ("missing corner", "miss the field"),
    ("missing ring", "miss the field"),
    ("missing kp", "miss the field"),
    ("missing r_ohm", "miss the field"),
    ("missing cp_f", "miss the field"),
    ("missing f_ref", "miss the field"),
    ("missing sigma_s", "miss the field"),
    ("missing delay_cycles", "miss the field"),
    ("unknown field", "unknown field"),
    ("text for a number", "must be a number"),
    ("negative capacitor", "must be above 0"),
    ("bool for a number", "must be a number"),
    ("short ring row", "3 entries"),
    ("band 40", "0..31"),
    ("fractional fine", "whole code"),
    ("no fine 1023", "fine 0 and 1023"),
    ("ring not a list", "list of 3-tuples"),
    ("empty kp", "kp is empty"),
    ("empty corner", "corner must be a name"),
])
def test_from_json_fails_on_a_garbled_field(case, message):
    print(f"gains refused: {case}")
    with pytest.raises(ValueError, match=message):
        model.Gains.from_json(garble(case))


@pytest.mark.parametrize("text, message", [
    ("", "not JSON"),
    ("{corner: tt}", "not JSON"),
    ("[1, 2]", "JSON object"),
    ('{"corner": "tt", "r_ohm": NaN}', "miss the field"),
    (None, "not JSON"),
])
def test_from_json_fails_on_garbage(text, message):
    with pytest.raises(ValueError, match=message):
        model.Gains.from_json(text)


def test_from_json_fails_on_nan():
    data = json.loads(two_bands().to_json())
    data["sigma_s"] = float("nan")
    with pytest.raises(ValueError, match="finite"):
        model.Gains.from_json(json.dumps(data))


# sign-level runs

def test_error_decays_by_one_minus_alpha_before_the_integral_acts():
    print("noiseless run from 100 ps, first cycles")
    gains = typical()
    band = model.band_for(gains, 4e9)
    fine = model.fine_for(gains, band, 4e9)
    run = model.run_lock(gains, 16, 12, fine, 64, 1, noise=False, start_error_s=100e-12)
    alpha = model.alpha_of(gains, 4e9, 12)
    keep = 1 - alpha * (1 - model.carry_of(gains))
    drift = (4e9 - gains.frequency(band, fine)) / 4e9 / F_REF
    assert run["error_s"][1] == pytest.approx(100e-12 * keep + drift, rel=0.01)
    assert run["error_s"][3] / run["error_s"][2] == pytest.approx(keep, abs=0.02)


def test_paired_signs_step_the_accumulator():
    print("64 cycles of late fb with the fine DAC pinned 2 MHz slow, delay 5")
    gains = typical(delay_cycles=5.0)
    band = model.band_for(gains, 4e9)
    fine = model.fine_for(gains, band, 4e9 - 2e6)
    run = model.run_lock(gains, 16, 12, fine, 64, 1, noise=False, start_error_s=20e-12, pin_fine=fine)
    assert set(run["signs"]) == {1}

    # pairs end on odd cycles and act 4.5 cycles later, so 30 of 32 land, each 2 * 16 / 256 of a code
    assert run["fine"] == pytest.approx(fine + 30 * 32 / 256, abs=1e-12)


@pytest.mark.parametrize("ratio", [10, 16])
def test_lock_holds_for_a_millisecond(ratio):
    print(f"1 ms of lock at N = {ratio}, with the budget's noise")
    gains = typical()
    f_out = ratio * F_REF
    band = model.band_for(gains, f_out)
    icp = round(0.18 / model.alpha_of(gains, f_out, 1))
    run = model.run_lock(gains, ratio, icp, model.fine_for(gains, band, f_out), 250_000, 11)
    print(f"lock at cycle {run['lock_cycle']}, rms {run['rms_error_s'] * 1e12:.2f} ps")
    assert run["lock"] and not run["lol"]
    assert run["lock_cycle"] == model.LOCK_SIGNS - 1
    assert abs(run["mean_error_s"]) < 1e-12
    assert abs(run["sign_mean"]) < 0.01


def test_noiseless_lock_at_a_detector_offset():
    print("noiseless lock with the detector's zero at 5 ps")
    gains = typical(bbpd_offset_s=5e-12)
    band = model.band_for(gains, 4e9)
    run = model.run_lock(gains, 16, 12, model.fine_for(gains, band, 4e9), 20_000, 3, noise=False)
    assert run["lock"] and not run["lol"]
    assert run["mean_error_s"] == pytest.approx(5e-12, abs=0.5e-12)


@pytest.mark.parametrize("offset_hz", [2e6, -2e6])
def test_pinned_fine_dac_sets_loss_of_lock(offset_hz):
    print(f"fine DAC pinned {offset_hz / 1e6:+.0f} MHz off")
    gains = typical()
    band = model.band_for(gains, 4e9)
    fine = model.fine_for(gains, band, 4e9 + offset_hz)
    run = model.run_lock(gains, 16, 12, fine, 2000, 5, pin_fine=fine)
    assert run["lol"] and not run["lock"] and run["lock_cycle"] is None
    assert run["lol_cycle"] < 500
    assert run["lol_reason"] == "signs"
    assert math.copysign(1, run["mean_error_s"]) == math.copysign(1, -offset_hz)


def test_run_lock_bad_input():
    gains = typical()
    with pytest.raises(ValueError, match="at least 64"):
        model.run_lock(gains, 16, 12, 500, 10, 1)
    with pytest.raises(ValueError, match="0..1023"):
        model.run_lock(gains, 16, 12, 1024, 100, 1)


def test_tracking_shift_follows_the_logic_rule():
    # gain calibration lowers the tracking step by one shift above a fine span dc of 5 N and by two above 10 N
    assert model.tracking_shift(50, 10) == model.STEP_SHIFT
    assert model.tracking_shift(51, 10) == model.STEP_SHIFT - 1
    assert model.tracking_shift(100, 10) == model.STEP_SHIFT - 1
    assert model.tracking_shift(101, 10) == model.STEP_SHIFT - 2
    assert model.tracking_shift(78, 16) == model.STEP_SHIFT
    assert model.tracking_shift(110, 16) == model.STEP_SHIFT - 1


# python-control loop

def test_control_matches_the_closed_form():
    print("python-control against the closed form at alpha 0.18, beta 0.0025")
    for carry, delay in ((0.023, 3.5), (0.23, 3.26), (0.0, 4.29)):
        figures = model.loop_figures(0.18, 0.0025, carry, delay, F_REF)
        bandwidth, peaking = model.transfer_figures(0.18, 0.0025, carry, delay, F_REF)
        assert figures["bandwidth_hz"] == pytest.approx(bandwidth, rel=1e-4)
        assert figures["peaking_db"] == pytest.approx(peaking, rel=1e-4, abs=1e-6)

        # the transfer itself, at a few points on the unit circle
        closed = model.closed_transfer(0.18, 0.0025, carry, delay, F_REF)
        for f in (1e6, 8e6, 40e6):
            z = np.exp(2j * np.pi * f / F_REF)
            assert complex(closed(z)) == pytest.approx(model.closed_loop(z, 0.18, 0.0025, carry, delay), rel=1e-9)


def test_phase_margin_of_the_proportional_loop():
    print("phase margin of alpha / (z - 1), 90 degrees less half the crossover angle")
    for alpha in (0.12, 0.18, 0.3):
        crossover = 2 * math.asin(alpha / 2)
        figures = model.loop_figures(alpha, 0.0, 0.0, 3.5, F_REF)
        assert figures["phase_margin_deg"] == pytest.approx(90 - math.degrees(crossover) / 2, abs=1e-3)
        assert figures["crossover_hz"] == pytest.approx(crossover * F_REF / (2 * math.pi), rel=1e-4)


def test_phase_step_follows_the_difference_equations():
    print("phase step of control's H(z) against the recursion, 200 cycles")
    alpha, beta, carry, delay = 0.18, 0.0025, 0.2, 3
    figures = model.loop_figures(alpha, beta, carry, delay, F_REF, step_cycles=200)
    output = np.zeros(201)
    errors = np.zeros(201)
    filtered = 0.0
    for k in range(200):
        errors[k] = output[k] - 1.0
        filtered = (1 - carry) * errors[k] + carry * filtered
        integral = beta * errors[:max(k - delay + 1, 0)].sum()
        output[k + 1] = output[k] - alpha * filtered - integral
    assert figures["step"] == pytest.approx(output[:200], abs=1e-9)
    assert figures["step"][-1] == pytest.approx(1.0, abs=0.01)


def test_unstable_loop_fails_in_control():
    with pytest.raises(ValueError, match="unstable"):
        model.loop_figures(2.1, 0.001, 0.0, 3, F_REF)


# pulse rows

def pulsed(**changes):
    # alpha of 0.023 a code at 2.5 GHz and 0.0225 at 4 GHz, carry 0.25 and 0.21
    return typical(pulse=((4e9, 0.0225, 0.21), (2.5e9, 0.023, 0.25)), **changes)


def test_pulse_rows_set_alpha_carry_kp_and_tau():
    print("alpha, carry, Kp and tau from the pulse rows")
    gains = pulsed()
    assert gains.pulse[0][0] == 2.5e9
    assert model.alpha_of(gains, 4e9, 16) == pytest.approx(0.36, rel=1e-12)
    assert model.alpha_of(gains, 3.25e9, 10) == pytest.approx(0.22750, rel=1e-12)
    assert model.alpha_of(gains, 5e9, 10) == pytest.approx(0.225, rel=1e-12)
    assert model.static_alpha(gains, 4e9, 12) == pytest.approx(0.18633, rel=1e-4)
    assert model.carry_of(gains, 4e9) == pytest.approx(0.21)
    assert model.carry_of(gains) == pytest.approx(0.23)
    assert model.carry_of(typical()) == pytest.approx(math.exp(-150e6 * 2 * math.pi / F_REF), rel=1e-9)

    # Kp that gives the pulses' alpha, and the time constant whose share past 4 ns is the mean carry
    assert model.alpha_of(typical(kp=((4e9, gains.loop_kp(4e9)),)), 4e9, 16) == pytest.approx(0.36, rel=1e-12)
    assert gains.loop_kp(4e9) == pytest.approx(2 * 0.0225 / 0.18633 * 12 * 4.67e9 / 2, rel=1e-4)
    assert math.exp(-1 / (F_REF * gains.prop_tau())) == pytest.approx(0.23, rel=1e-12)
    assert typical().prop_tau() == pytest.approx(5e3 / (2 * math.pi * 5e3 * 150e6), rel=1e-12)


@pytest.mark.parametrize("rows, message", [
    (((4e9, 0.02, 1.0),), "below 1"),
    (((4e9, 0.02, 0.0),), "above 0"),
    (((4e9, -0.02, 0.2),), "above 0"),
    (((4e9, 0.02),), "3 entries"),
    (((4e9, 0.02, 0.2), (4e9, 0.03, 0.2)), "twice"),
])
def test_bad_pulse_rows_fail(rows, message):
    with pytest.raises(ValueError, match=message):
        typical(pulse=rows)


def test_json_round_trip_with_pulse_rows_and_a_derived_delay():
    gains = pulsed(bbpd_offset_s=-2.1e-12, bbpd_decision_s=30e-12)
    again = model.Gains.from_json(gains.to_json())
    assert again == gains
    assert again.delay_cycles is None
    assert model.alpha_of(again, 4e9, 16) == model.alpha_of(gains, 4e9, 16)


# loop delay

def test_pump_code_mirrors_gain_calibration():
    print("icp = ICP_NUM N / span, rounded half up, held to 1..31")
    assert model.pump_code(16, 78, 74) == 15
    assert model.pump_code(10, 143, 74) == 5
    assert model.pump_code(16, 74, 74) == 16
    assert model.pump_code(10, 148, 74) == 5
    assert model.pump_code(16, 5000, 74) == 1
    assert model.pump_code(16, 2, 74) == 31
    with pytest.raises(ValueError):
        model.pump_code(16, 0, 74)


def test_fine_span_counts_ring_cycles_of_128_reference_cycles():
    gains = typical()
    assert model.fine_span(gains, 25) == round(143e3 * 1023 * 128 / F_REF)


@pytest.mark.parametrize("ratio, decision, capture, known", [
    (16, 30e-12, "rise", 1 + 0.5 + 0.0375 + 27.5 / 16),
    (10, 30e-12, "rise", 1 + 0.5 + 0.0375 + 27.5 / 10),
    (10, 30e-12, "fall", 0.5 + 0.5 + 0.0375 + 27.5 / 10),
    (11, 30e-12, "fall", 5 / 11 + 0.5 + 0.0375 + 27.5 / 11),
    (16, 2.1e-9, "fall", 1.5 + 0.5 + 0.0375 + 27.5 / 16),
    (16, 0.0, "rise", 1.5 + 0.0375 + 27.5 / 16),
])
def test_loop_delay_by_hand(ratio, decision, capture, known):
    print(f"delay at N = {ratio}, decision {decision * 1e12:g} ps, sign taken on fb's {capture}")
    assert model.loop_delay(ratio, decision, F_REF, 150e-12, capture) == pytest.approx(known, rel=1e-12)


def test_loop_delay_bad_input():
    with pytest.raises(ValueError, match="capture"):
        model.loop_delay(16, 30e-12, F_REF, 150e-12, "both")
    with pytest.raises(ValueError, match="one reference period"):
        model.loop_delay(16, 4e-9, F_REF, 150e-12)
    with pytest.raises(ValueError, match="ratio"):
        model.loop_delay(16.5, 30e-12, F_REF, 150e-12)


def test_capture_edge_reads_the_front_end():
    print("fb edge of the sign pairing, from the RTL and from two hand-written front ends")
    assert model.capture_edge() in ("rise", "fall")
    rising = "always_ff @(posedge fb or negedge rst_n)\n if (!second) first_sign <= bb;\nendmodule"
    falling = ("always_ff @(posedge fb or negedge rst_n) armed <= 1;\n"
               "always_ff @(negedge fb or negedge rst_n)\n if (!second) first_sign <= bb;\nendmodule")
    assert model.capture_edge(rising) == "rise"
    assert model.capture_edge(falling) == "fall"
    with pytest.raises(ValueError, match="first_sign"):
        model.capture_edge("always_ff @(posedge fb) armed <= 1;\nendmodule")


def test_delay_at_takes_the_gains_own_or_derives_it():
    assert model.delay_at(typical(delay_cycles=3.5), 10) == 3.5
    gains = typical(bbpd_decision_s=30e-12)
    assert model.delay_at(gains, 16, "rise") == pytest.approx(1.5 + 0.0375 + 27.5 / 16)
    assert model.delay_at(gains, 10, "rise") > model.delay_at(gains, 16, "rise")


# model bench

def bench():
    # the bench script as a module, under a name apart from ridal.model
    path = Path(__file__).resolve().parents[1] / "benches" / "model.py"
    spec = importlib.util.spec_from_file_location("model_bench", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def case(**figures):
    return {"passed": True, "misses": [], "simulated_us": 5.0, "band": 20, "fine": 500, "icp": 14,
            "gear_shift": 4, **figures}


def test_a_forced_miss_reads_the_time_out():
    print("a lock at 2.7 us followed by loss of lock reads as the 8 us time-out")
    module = bench()
    assert module.case_time(case(lock_us=2.7), "lock_us", 8.0) == 2.7
    missed = case(lock_us=2.7, passed=False, misses=["loss of lock set"])
    assert module.case_time(missed, "lock_us", 8.0) == 8.0
    assert module.case_time(case(lock_us=2.7, misses=["lock fell after it rose"]), "lock_us", 8.0) == 8.0
    assert module.case_time(case(lock_us=None, passed=False, misses=["no lock"]), "lock_us", 8.0) == 8.0
    assert module.case_time(case(lock_us=2.7, passed=False), "lock_us", 8.0) == 8.0


def stub_closed(monkeypatch, module, walk=True, miss_cold=None, miss_walk=99):
    # cold starts lock at 2 + N / 10 us, relocks at 0.8 us, walk steps at 0.5 + N / 100 us
    def cold_lock(gains, ratio, folder, seed, name, timeout_us):
        result = case(lock_us=2.0 + ratio / 10, icp=ratio - 2, gear_shift=3 if ratio < 12 else 4)
        if ratio == miss_cold:
            result.update(passed=False, misses=["loss of lock set"])
        return result

    def relock(gains, ratio_from, ratio_to, folder, seed, name):
        return case(relock_us=0.8)

    def walk_stub(gains, ratios, folder, seed, name):
        # steps as closed.walk returns them, without the case's own simulated time
        steps = []
        for ratio_from, ratio_to in zip(ratios, ratios[1:]):
            result = {"ratio_from": ratio_from, "ratio_to": ratio_to, "relock_us": 0.5 + ratio_to / 100,
                      "icp": ratio_to - 4, "icp_fresh": ratio_to - 4, "gear_shift": 4, "band": 20, "fine": 500,
                      "misses": [], "passed": True}
            if ratio_to == miss_walk and ratios[0] < ratios[-1]:
                result.update(passed=False, misses=["loss of lock set"])
            if ratio_to == miss_walk + 1 and ratios[0] < ratios[-1]:
                result.update(passed=False, misses=["not run: loss of lock set"], icp=None, gear_shift=None,
                              relock_us=4.0)
            steps.append(result)
        return steps

    monkeypatch.setattr(module.closed, "cold_lock", cold_lock)
    monkeypatch.setattr(module.closed, "relock", relock)
    if walk:
        monkeypatch.setattr(module.closed, "walk", walk_stub, raising=False)
    else:
        monkeypatch.delattr(module.closed, "walk", raising=False)


def test_closed_runs_with_stubs_take_the_walks(monkeypatch, tmp_path):
    print("walks 10 -> 16 and 16 -> 10 add their steps' codes and relock times")
    module = bench()
    stub_closed(monkeypatch, module)
    figures, codes, crashes, unrun = module.closed_runs(typical(), tmp_path)
    assert not crashes and not unrun
    assert figures["cold_lock_us"] == pytest.approx(3.6)
    assert figures["relock_pairs_us"] == pytest.approx(0.8)
    assert figures["relock_walk_us"] == pytest.approx(0.66)
    assert figures["relock_us"] == pytest.approx(0.8)
    assert len(codes) == 7 + 12
    assert ("walk 15->16", 16, 12, 4) in codes and ("walk 11->10", 10, 6, 4) in codes


def test_closed_runs_report_time_outs_of_missed_cases(monkeypatch, tmp_path):
    module = bench()
    stub_closed(monkeypatch, module, miss_cold=13, miss_walk=14)
    figures, codes, crashes, _ = module.closed_runs(typical(), tmp_path)
    assert not crashes
    assert figures["cold_lock_us"] == module.COLD_TIMEOUT_US
    assert figures["relock_us"] == module.RELOCK_TIMEOUT_US

    # the step that never ran leaves no codes, the one that missed keeps its own
    assert not [item for item in codes if item[0] == "walk 14->15"]
    assert [item for item in codes if item[0] == "walk 13->14"]


def test_closed_runs_without_a_walk_say_so(monkeypatch, tmp_path):
    module = bench()
    stub_closed(monkeypatch, module, walk=False)
    figures, codes, crashes, unrun = module.closed_runs(typical(), tmp_path)
    assert unrun and "walk" in unrun[0]
    assert len(codes) == 7
    assert "relock_walk_us" not in figures


def test_jitter_rows_take_the_worse_sigma_and_codes():
    print("jitter rows over two code sets at sigma and sigma/2, in both orders")
    module = bench()
    gains = typical(delay_cycles=3.5)
    codes = [("a", 16, 12, 4), ("b", 10, 5, 3)]
    figures, notes = module.jitter_rows(gains, codes)
    again, _ = module.jitter_rows(gains, codes[::-1])
    assert again == figures
    every = {}
    for tag, sigma in (("sigma", 3.8e-12), ("half_sigma", 1.9e-12)):
        scaled = replace(gains, sigma_s=sigma)
        every[tag] = [model.jitter_transfer(scaled, ratio, icp, shift) for _, ratio, icp, shift in codes]
    bandwidths = [item[0] for found in every.values() for item in found]
    peaks = [item[1] for found in every.values() for item in found]
    assert figures["jtf_bw_low_mhz"] == pytest.approx(min(bandwidths) / 1e6, rel=1e-9)
    assert figures["jtf_bw_high_mhz"] == pytest.approx(max(bandwidths) / 1e6, rel=1e-9)
    assert figures["jtf_peaking_db"] == pytest.approx(max(peaks), rel=1e-9)
    assert figures["jtf_peaking_half_sigma_db"] > figures["jtf_peaking_sigma_db"]

    # zeta at the lowest alpha (b) and sigma/2, and the shift that would meet 1.2
    zeta = model.damping(replace(gains, sigma_s=1.9e-12), 10, 5, 3)
    assert figures["zeta_low_alpha_half_sigma"] == pytest.approx(zeta)
    assert zeta < 1.2
    assert model.damping(replace(gains, sigma_s=1.9e-12), 10, 5, figures["zeta_shift_needed"]) >= 1.2
    assert "would meet it" in notes[-1]


def test_jitter_rows_need_codes():
    with pytest.raises(ValueError, match="no closed run"):
        bench().jitter_rows(typical(), [])


# loop delay against the logic

@pytest.fixture(scope="module")
def delay_bench(tmp_path_factory):
    # ctrl with the testbench that times one pair of late signs
    root = Path(__file__).resolve().parents[1]
    built = tmp_path_factory.mktemp("delay") / "delay_tb.vvp"
    sources = [str(root / "tests" / "cases" / "delay_tb.sv"), *sorted(str(path) for path in (root / "rtl").glob("*.sv"))]
    subprocess.run(["iverilog", "-g2012", "-o", str(built), "-s", "delay_tb", *sources], check=True,
                   capture_output=True, text=True)
    return built


def pair_timing(built, ratio, phase, first):
    # times of the late pair's signs, of the up toggle and of the accumulator's rise, in ps
    run = subprocess.run(["vvp", "-n", str(built), f"+n={ratio}", f"+phase={phase}", f"+first={first}"],
                         check=True, capture_output=True, text=True)
    signs, ups, rises = {}, [], []
    last = None
    for line in run.stdout.splitlines():
        words = line.split()
        if words[0] == "sign":
            signs[int(words[1])] = int(words[2])
        elif words[0] == "up" and int(words[1]) > 1:
            ups.append(int(words[1]))
        elif words[0] == "acc":
            value = int(words[2])
            if last is not None and value > last:
                rises.append(int(words[1]))
            last = value
        elif words[0] == "mode":
            raise AssertionError(f"ctrl left tracking: {line}")
    return signs, ups, rises


@pytest.mark.parametrize("ratio", [16, 11])
def test_loop_delay_matches_the_logic(delay_bench, ratio):
    print(f"late pair through ctrl at N = {ratio}, every div8 phase")
    period = 4000
    ring = period / ratio
    capture = model.capture_edge()
    delays = []
    for phase in range(8):
        found = []
        for first in (20, 21):
            signs, ups, rises = pair_timing(delay_bench, ratio, phase, first)
            if ups:
                found.append((first, signs, ups, rises))

        # one of the two starts is paired as the logic pairs it
        assert len(found) == 1, f"phase {phase}: {len(found)} starts made an up pair"
        first, signs, ups, rises = found[0]
        assert len(ups) == 1 and len(rises) == 1
        taken = signs[first + 2] if capture == "rise" else signs[first + 1] + (ratio // 2) * ring
        assert ups[0] == pytest.approx(taken, abs=1)

        # the fine register follows the accumulator one clk_div8 period later
        applied = rises[0] + 8 * ring
        delays.append((applied - (signs[first] + signs[first + 1]) / 2) / period)
    derived = model.loop_delay(ratio, 30e-12, 250e6, 150e-12, capture)
    print(f"mean over the phases {np.mean(delays):.4f} cycles, derived {derived:.4f}")
    assert np.mean(delays) == pytest.approx(derived, abs=0.002)
    assert max(delays) - min(delays) == pytest.approx(7 * ring / period, abs=0.002)


def test_plant_takes_the_pulse_gain_and_its_tau():
    print("plant Kp and tau from the pulse rows, and from the static gains without them")
    from ridal.plant import Plant

    for gains in (typical(), pulsed()):
        plant = Plant(gains, seed=1, noise=False)
        plant.set_codes(25, 512, 12, 1, 7, 2)
        assert plant.kp == pytest.approx(gains.loop_kp(plant.base_hz), rel=1e-12)
        assert plant.tau == pytest.approx(gains.prop_tau(), rel=1e-12)
        alpha = plant.kp * 12 * gains.icp_unit_a * gains.r_ohm / plant.base_hz
        assert alpha == pytest.approx(model.alpha_of(gains, plant.base_hz, 12), rel=1e-12)
