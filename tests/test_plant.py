"""Known-answer tests of the time-domain plant."""

import json
import math

import pytest

from ridal import model
from ridal.plant import DAC_BAND_CODES, DAC_BASE_CODES, JOHNSON, Plant

F_REF = 250e6
PERIOD = 1 / F_REF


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


def divider(ratio):
    swallow = 2 + ratio % 2
    return (ratio - swallow) // 2, swallow


def events(plant, until):
    # collect events up to and including the first one after a time
    found = []
    while not found or found[-1][0] <= until:
        found.append(plant.next_event())
    return found


def rising(found, kind):
    # rising edges after the levels at time 0
    return [when for when, name, value in found if name == kind and value == 1 and when > 0]


def free_plant(hz, ratio=16, start_phase_s=0.0, **changes):
    plant = Plant(typical(**changes), 1, noise=False, start_phase_s=start_phase_s)
    plant.freeze(hz)
    plant.set_codes(20, 512, 12, 0, *divider(ratio))
    return plant


# ring, div8 and clock

def test_free_ring_at_3g2_counts_and_johnson_states():
    print("ring frozen at 3.2 GHz for 100 ns")
    plant = free_plant(3.2e9, start_phase_s=100e-12)
    found = events(plant, 100e-9)
    ring = [event for event in found if event[1] == "ring" and 0 < event[0] < 100e-9]
    assert len(ring) == 320
    assert ring[1][0] - ring[0][0] == pytest.approx(312.5e-12, rel=1e-9)
    states = [event[2] for event in ring]
    start = JOHNSON.index(states[0])
    assert states == [JOHNSON[(start + k) % 8] for k in range(320)]


def test_clock_has_eight_state_changes_a_period_behind_the_tree():
    print("clk_div8 at 3.2 GHz, 150 ps tree")
    plant = free_plant(3.2e9)
    found = events(plant, 100e-9)
    clock_rises = rising(found, "clk")
    assert len(clock_rises) >= 39
    for first, second in zip(clock_rises, clock_rises[1:]):
        changes = [event for event in found if event[1] == "ring" and first <= event[0] < second]
        assert len(changes) == 8
        assert second - first == pytest.approx(8 / 3.2e9, rel=1e-9)
    rises_at = [event[0] for event in found if event[1] == "ring" and event[2] == 0b0001]
    falls_at = [event[0] for event in found if event[1] == "ring" and event[2] == 0b1110]
    clock_falls = [when for when, kind, value in found if kind == "clk" and value == 0 and when > 0]
    assert clock_rises[:10] == pytest.approx([t + 150e-12 for t in rises_at[:10]], abs=1e-18)
    assert clock_falls[:10] == pytest.approx([t + 150e-12 for t in falls_at[:10]], abs=1e-18)


@pytest.mark.parametrize("ratio", [10, 13, 16])
def test_fb_every_n_ring_edges(ratio):
    print(f"fb at N = {ratio}")
    plant = free_plant(ratio * F_REF, ratio)
    found = events(plant, 60e-9)
    fb = rising(found, "fb")
    ring = [when for when, kind, _ in found if kind == "ring" and when > 0]
    assert len(fb) >= 10
    falls = [when for when, kind, value in found if kind == "fb" and value == 0 and when > 0]
    for first, second, fall in zip(fb, fb[1:], falls):
        assert sum(first < t <= second for t in ring) == ratio
        assert sum(first < t <= fall for t in ring) == ratio // 2
    assert fb[1] - fb[0] == pytest.approx(PERIOD, rel=1e-9)


def test_ratio_change_takes_effect_at_reload():
    print("N from 16 to 15 between fb edges")
    plant = free_plant(4e9)
    found = events(plant, 10e-9)
    plant.set_codes(20, 512, 12, 0, *divider(15))
    found += events(plant, 30e-9)
    fb = rising(found, "fb")
    spans = [round((second - first) * 4e9) for first, second in zip(fb, fb[1:])]
    assert spans[0] == 16
    assert set(spans[2:]) == {15}


def test_first_fb_edge_at_the_start_phase():
    print("first fb edge 60 ps after the first reference edge, codes at 4 GHz")
    gains = typical()
    band = model.band_for(gains, 4e9)
    for phase in (60e-12, -60e-12):
        plant = Plant(gains, 1, noise=False, start_phase_s=phase)
        plant.set_codes(band, model.fine_for(gains, band, 4e9), 12, 0, *divider(16))
        found = events(plant, 6e-9)
        assert rising(found, "ref")[0] == pytest.approx(PERIOD, abs=1e-18)
        assert rising(found, "fb")[0] == pytest.approx(PERIOD + phase, abs=1e-16)


# detector

@pytest.mark.parametrize("late", [True, False])
def test_bb_is_one_when_fb_is_late(late):
    print(f"bb with fb {'late' if late else 'early'} and drifting, decided 35 ps after fb")
    hz = 4e9 * (1 - 2e-4) if late else 4e9 * (1 + 2e-4)
    plant = free_plant(hz, start_phase_s=20e-12 if late else -20e-12, bbpd_decision_s=35e-12)
    found = events(plant, 100e-9)
    fb = rising(found, "fb")
    decisions = [event for event in found if event[1] == "bb" and event[0] > 0]
    assert len(decisions) in (len(fb), len(fb) - 1)
    for (when, _, value), edge in zip(decisions, fb):
        assert when - edge == pytest.approx(35e-12, abs=1e-18)
        assert value == (1 if late else 0)


def test_bb_decided_after_its_own_fb_edge():
    print("fb steps from 30 ps early to 30 ps late; each sign follows its own edge, 60 ps later")
    plant = free_plant(4e9, start_phase_s=-30e-12, bbpd_decision_s=60e-12)
    found = events(plant, 20e-9)
    plant.shift_reference(-60e-12)
    found += events(plant, 60e-9)
    fb = rising(found, "fb")
    shown = [(when, value) for when, kind, value in found if kind == "bb" and when > 0]
    for edge, (when, value) in zip(fb, shown):
        assert when - edge == pytest.approx(60e-12, abs=1e-18)
        assert value == (1 if edge > 20e-9 else 0)

    # a zero decision time still shows bb after the edge
    plant = free_plant(4e9, start_phase_s=20e-12)
    found = events(plant, 20e-9)
    fb = rising(found, "fb")
    shown = [when for when, kind, value in found if kind == "bb" and when > 0]
    assert [round((when - edge) * 1e12, 6) for edge, when in zip(fb, shown)] == [1.0] * len(shown)


def test_bb_follows_the_detector_offset():
    print("fb 20 ps late against a 30 ps detector zero, then 40 ps late")
    for phase, expected in ((20e-12, 0), (40e-12, 1)):
        plant = free_plant(4e9, start_phase_s=phase, bbpd_offset_s=30e-12)
        found = events(plant, 40e-9)
        assert {value for when, kind, value in found if kind == "bb" and when > 0} == {expected}


def test_bb_noise_spreads_signs():
    print("fb 3.8 ps late with 3.8 ps of detector noise")
    plant = Plant(typical(), 9, noise=True, start_phase_s=3.8e-12)
    plant.freeze(4e9)
    plant.set_codes(20, 512, 12, 0, *divider(16))
    found = events(plant, 2e-6)
    values = [value for when, kind, value in found if kind == "bb" and when > 0]
    share = sum(values) / len(values)
    # P(1) = Phi(1) = 0.841, and Phi(0.5) = 0.691 at twice the noise
    assert share == pytest.approx(0.841, abs=0.05)


# pump and prop node

def fb_edges(gains, band, fine, cp_en, phase, count, icp=12):
    plant = Plant(gains, 1, noise=False, start_phase_s=phase)
    plant.set_codes(band, fine, icp, cp_en, *divider(16))
    found = []
    while len(found) < count:
        when, kind, value = plant.next_event()
        if kind == "fb" and value == 1 and when > 0:
            found.append(when)
    return found


@pytest.mark.parametrize("phase", [100e-12, -100e-12, 40e-12])
def test_pump_pulse_moves_the_ring_by_alpha_times_the_error(phase):
    print(f"pump pulse from a {phase * 1e12:+.0f} ps error")
    gains = typical()
    band = model.band_for(gains, 4e9)
    fine = model.fine_for(gains, band, 4e9)
    idle = fb_edges(gains, band, fine, 0, phase, 3)
    pumped = fb_edges(gains, band, fine, 1, phase, 3)
    f_ring = gains.frequency(band, fine)
    assert idle[1] - idle[0] == pytest.approx(16 / f_ring, rel=1e-12)
    alpha = model.alpha_of(gains, f_ring, 12)
    assert idle[1] - pumped[1] == pytest.approx(alpha * phase, rel=0.1)


def test_pump_pulse_closed_form_with_the_pole():
    print("prop area of a 100 ps pulse before the next fb edge")
    gains = typical()
    band = model.band_for(gains, 4e9)
    fine = model.fine_for(gains, band, 4e9)
    idle = fb_edges(gains, band, fine, 0, 100e-12, 2)
    pumped = fb_edges(gains, band, fine, 1, 100e-12, 2)

    # a rectangular pulse of I*R through the pole, integrated up to the next fb edge
    tau = gains.r_ohm * gains.cp_f
    width, span = 100e-12, idle[1] - PERIOD
    f_ring = gains.frequency(band, fine)
    level = 12 * gains.icp_unit_a * gains.r_ohm
    peak = level * (1 - math.exp(-width / tau))
    area = level * (width - tau * (1 - math.exp(-width / tau))) + peak * tau * (1 - math.exp(-(span - width) / tau))
    assert idle[1] - pumped[1] == pytest.approx(gains.kp_at(f_ring) * area / f_ring, rel=0.02)


def test_pump_off_leaves_the_ring_alone():
    gains = typical()
    assert fb_edges(gains, 20, 512, 0, 50e-12, 4, icp=31) == fb_edges(gains, 20, 512, 0, 50e-12, 4, icp=1)


def test_pinned_fine_dac_ignores_the_fine_code():
    print("fine DAC pinned at 300, codes 300 and 700")
    periods = []
    for fine in (300, 700):
        plant = Plant(typical(), 1, noise=False)
        plant.set_codes(20, 300, 12, 0, *divider(16))
        plant.pin_fine(300)
        plant.set_codes(20, fine, 12, 0, *divider(16))
        fb = rising(events(plant, 30e-9), "fb")
        periods.append(fb[2] - fb[1])
    assert periods[0] == periods[1] == pytest.approx(16 / typical().frequency(20, 300), rel=1e-12)


# DAC gate line after bias_fast moves

def line_plant(table, tau_s=25e-6):
    plant = Plant(typical(), 1, noise=False, line={"table": table, "tau_s": tau_s})
    plant.set_bias_fast(0)
    plant.set_codes(20, 512, 12, 0, *divider(16))
    return plant


def run_to(plant, until):
    while plant.time < until:
        plant.next_event()


def test_rise_replays_the_dac_change_along_the_fine_gain():
    print("bias_fast rises with the DAC current 10% low for 100 ns, then 1% high")
    plant = line_plant([(0.0, -0.1), (100e-9, 0.01)])
    codes = DAC_BASE_CODES + DAC_BAND_CODES * 20 + 512
    base = typical().frequency(20, 512)
    run_to(plant, 10e-9)
    assert plant.frequency() == pytest.approx(base, rel=1e-12)
    plant.set_bias_fast(1)
    start = plant.time
    run_to(plant, start + 50e-9)
    assert plant.frequency() == pytest.approx(base - 0.1 * codes * 143e3, rel=1e-9)
    assert plant.frequency() < base
    run_to(plant, start + 150e-9)
    assert plant.frequency() == pytest.approx(base + 0.01 * codes * 143e3, rel=1e-9)

    # the last change holds while bias_fast stays high
    run_to(plant, start + 2e-6)
    assert plant.frequency() == pytest.approx(base + 0.01 * codes * 143e3, rel=1e-9)


def test_fall_decays_the_change_over_the_filter_time():
    print("bias_fast falls with the DAC current 1% high, filter at 1 us")
    plant = line_plant([(0.0, 0.01)], tau_s=1e-6)
    codes = DAC_BASE_CODES + DAC_BAND_CODES * 20 + 512
    base = typical().frequency(20, 512)
    plant.set_bias_fast(1)
    run_to(plant, 100e-9)
    plant.set_bias_fast(0)
    fall = plant.time
    run_to(plant, fall + 1e-6 + 1e-9)
    assert plant.frequency() - base == pytest.approx(0.01 * codes * 143e3 * math.exp(-1), rel=0.03)
    run_to(plant, fall + 6e-6)
    assert plant.frequency() == pytest.approx(base, rel=1e-12)


def test_ring_slows_no_further_than_its_floor():
    print("DAC current 90% low, 400 kHz a fine code")
    ring = []
    for band in range(32):
        low = 2.25e9 + 68e6 * band
        ring += [(band, 0, low), (band, 1023, low + 400e3 * 1023)]
    gains = typical(ring=tuple(ring))
    plant = Plant(gains, 1, noise=False, line={"table": [(0.0, -0.9)], "tau_s": 1e-6})
    plant.set_bias_fast(0)
    plant.set_codes(20, 512, 12, 0, *divider(16))
    plant.set_bias_fast(1)
    run_to(plant, 10e-9)
    assert plant.frequency() == pytest.approx(0.05 * gains.frequency(20, 512), rel=1e-12)


def test_without_a_line_bias_fast_moves_nothing():
    print("no gate line given")
    plant = Plant(typical(), 1, noise=False)
    plant.set_codes(20, 512, 12, 0, *divider(16))
    plant.set_bias_fast(0)
    plant.set_bias_fast(1)
    run_to(plant, 100e-9)
    assert plant.frequency() == pytest.approx(typical().frequency(20, 512), rel=1e-12)


@pytest.mark.parametrize("line, message", [
    ({"table": [], "tau_s": 1e-6}, "non-empty"),
    ({"table": [(1e-9, 0.1), (0.5e-9, 0.1)], "tau_s": 1e-6}, "rising in time"),
    ({"table": [(-1e-9, 0.1)], "tau_s": 1e-6}, "from zero on"),
    ({"table": [(0.0, -1.0)], "tau_s": 1e-6}, "above -1"),
    ({"table": [(0.0, float("nan"))], "tau_s": 1e-6}, "finite"),
    ({"table": [(0.0, 0.1)], "tau_s": 0.0}, "time constant"),
])
def test_garbled_gate_line_fails(line, message):
    print(f"gate line {line}")
    with pytest.raises(ValueError, match=message):
        Plant(typical(), 1, noise=False, line=line)


def test_bias_fast_must_be_a_level():
    print("bias_fast of 2")
    with pytest.raises(ValueError, match="0 or 1"):
        Plant(typical(), 1, noise=False).set_bias_fast(2)


# bad input

def test_missing_or_garbled_gains_fail():
    print("plant refuses missing or garbled gains")
    with pytest.raises(TypeError, match="must be a Gains"):
        Plant(None, 1)
    with pytest.raises(TypeError, match="must be a Gains"):
        Plant(typical().to_json(), 1)
    data = json.loads(typical().to_json())
    del data["r_ohm"]
    with pytest.raises(ValueError, match="miss the field"):
        Plant(model.Gains.from_json(json.dumps(data)), 1)
    data = json.loads(typical().to_json())
    data["cp_f"] = "0.2p"
    with pytest.raises(ValueError, match="must be a number"):
        Plant(model.Gains.from_json(json.dumps(data)), 1)


@pytest.mark.parametrize("case, error, message", [
    ("no codes", RuntimeError, "set_codes"),
    ("band 32", ValueError, "band"),
    ("fine 1024", ValueError, "fine"),
    ("start phase", ValueError, "half a reference period"),
])
def test_plant_bad_use(case, error, message):
    with pytest.raises(error, match=message):
        plant = Plant(typical(), 1, start_phase_s=3e-9 if case == "start phase" else 0.0)
        if case == "band 32":
            plant.set_codes(32, 512, 12, 0, 7, 2)
        elif case == "fine 1024":
            plant.set_codes(20, 1024, 12, 0, 7, 2)
        plant.next_event()


def test_reference_phase_step():
    print("reference 30 ps later from 20 ns on, ring frozen at 4 GHz")
    plant = free_plant(4e9)
    found = events(plant, 20e-9)
    plant.shift_reference(30e-12)
    found += events(plant, 60e-9)
    refs = rising(found, "ref")
    steps = [round((second - first) * 1e12, 3) for first, second in zip(refs, refs[1:])]
    assert steps.count(4030.0) == 1 and set(steps) == {4000.0, 4030.0}
    decisions = [(when, value) for when, kind, value in found if kind == "bb" and when > 0]
    assert {value for when, value in decisions if when > 21e-9} == {0}
    with pytest.raises(ValueError, match="in the past"):
        plant.shift_reference(-5e-9)
