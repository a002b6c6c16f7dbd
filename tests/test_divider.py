"""Known-answer tests of the divider bench's counting and judging."""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

_PATH = Path(__file__).resolve().parents[1] / "benches" / "divider.py"
_SPEC = importlib.util.spec_from_file_location("divider_bench", _PATH)
divider = importlib.util.module_from_spec(_SPEC)
_SPEC.loader.exec_module(divider)

PERIOD = 1 / 4.4e9


def train(count, spacing, start=0.123e-9):
    return start + spacing * np.arange(count)


# codes

def test_logic_codes_of_the_ratios():
    assert divider.logic_code(16) == (7, 2)
    assert divider.logic_code(11) == (4, 3)
    assert divider.logic_code(10) == (4, 2)
    for n in range(10, 17):
        assert divider.ratio(divider.logic_code(n)) == n


def test_logic_code_refuses_a_ratio_outside_the_range():
    with pytest.raises(ValueError):
        divider.logic_code(9)
    with pytest.raises(ValueError):
        divider.logic_code(17)


def test_code_bits_lsb_first():
    assert divider.code_bits((7, 2)) == [1, 1, 1, 0, 0, 1, 0]
    assert divider.code_bits((4, 3)) == [0, 0, 1, 0, 1, 1, 0]
    with pytest.raises(ValueError):
        divider.code_bits((16, 2))
    with pytest.raises(ValueError):
        divider.code_bits((7, 8))


def test_same_ratio_codes_keep_the_ratio_and_s_at_most_p():
    for n in range(10, 17):
        code = divider.logic_code(n)
        other = divider.same_ratio(code)
        if other is None:
            continue
        assert other != code
        assert divider.ratio(other) == n
        assert 1 <= other[1] <= other[0]


# clock

def test_clock_rises_follow_the_segments():
    points, rises, stop = divider.clock_pwl([(4e9, 3), (2e9, 2)], 0.7)
    assert np.diff(rises) == pytest.approx([250e-12, 250e-12, 250e-12, 500e-12], abs=1e-15)
    assert stop == pytest.approx(100e-12 + 3 * 250e-12 + 2 * 500e-12)
    times = [time for time, _ in points]
    assert all(b >= a for a, b in zip(times, times[1:]))


def test_clock_refuses_a_bad_segment():
    with pytest.raises(ValueError):
        divider.clock_pwl([(0.0, 3)], 0.7)
    with pytest.raises(ValueError):
        divider.clock_pwl([(4e9, 0)], 0.7)


# counting

def test_cycles_per_period_counts_clock_rises():
    clock = train(200, PERIOD)
    fb = clock[5::13][:10] + 60e-12
    assert list(divider.cycles_per_period(clock, fb)) == [13] * 9


def test_cycles_per_period_sees_a_missing_feedback_edge():
    clock = train(200, PERIOD)
    fb = np.delete(clock[5::16][:10] + 60e-12, 4)
    counts = divider.cycles_per_period(clock, fb)
    assert 32 in counts
    assert sorted(set(counts)) == [16, 32]


def test_cycles_per_period_refuses_swapped_or_empty_edges():
    clock = train(100, PERIOD)
    fb = clock[[30, 10, 50]] + 60e-12
    with pytest.raises(ValueError):
        divider.cycles_per_period(clock, fb)
    with pytest.raises(ValueError):
        divider.cycles_per_period(clock, [])


# judging

def test_allowed_ratios_inside_and_outside_the_window():
    start = (7, 2)
    changes = [(10e-9, (4, 3))]
    window = 1.5 * PERIOD
    assert divider.allowed_ratios(10.2e-9, start, changes, window) == {16, 11}
    assert divider.allowed_ratios(9.9e-9, start, changes, window) == {16}
    assert divider.allowed_ratios(11e-9, start, changes, window) == {11}


def test_judge_passes_old_then_new_and_flags_others():
    start = (7, 2)
    fb = np.array([0.0, 16, 32, 43, 54]) * PERIOD + 1e-9
    changes = [(fb[2] - 5 * PERIOD, (4, 3))]
    window = 1.5 * PERIOD
    good = [16, 16, 11, 11]
    assert divider.judge_periods(fb, good, start, changes, window, skip=0) == []
    assert divider.judge_periods(fb, [16, 16, 14, 11], start, changes, window, skip=0) == [2]
    # a counter that ignores the update is caught
    assert divider.judge_periods(fb, [16, 16, 16, 16], start, changes, window, skip=0) == [2, 3]
    # a change right at a reload allows either ratio there, and only the new one after
    late = [(fb[2] - 0.5 * PERIOD, (4, 3))]
    assert divider.judge_periods(fb, [16, 16, 16, 11], start, late, window, skip=0) == []
    assert divider.judge_periods(fb, [16, 16, 16, 16], start, late, window, skip=0) == [3]


def test_judge_needs_one_count_per_period():
    with pytest.raises(ValueError):
        divider.judge_periods(np.arange(5.0), [16, 16], (7, 2), [], PERIOD)


# schedule

def test_predicted_reloads_follow_the_sampled_code():
    reloads = divider.predict_reloads(1e-9, PERIOD, (7, 2), [(1e-9 + 20 * PERIOD, (4, 3))], 1e-9 + 60 * PERIOD)
    steps = np.round(np.diff(reloads) / PERIOD).astype(int)
    assert list(steps[:3]) == [16, 16, 11]


def test_schedule_offsets_from_the_second_reload_after_each_change():
    plan = [(-100e-12, (4, 3)), (200e-12, (7, 2))]
    changes = divider.schedule(1e-9, PERIOD, plan, (7, 2))
    assert changes[0][0] == pytest.approx(1e-9 + 32 * PERIOD - 100e-12)
    # the change comes 100 ps before the reload at 32 cycles, so that reload takes ratio 11
    assert changes[1][0] == pytest.approx(1e-9 + 43 * PERIOD + 200e-12)
    late = divider.schedule(1e-9, PERIOD, [(-10e-12, (4, 3)), (0.0, (7, 2))], (7, 2))
    assert late[1][0] == pytest.approx(1e-9 + 48 * PERIOD)


def test_sweep_plan_covers_every_ratio_and_ends_at_16():
    plan = divider.sweep_plan(16 * PERIOD)
    assert 16 <= len(plan) <= 32
    assert plan[-1][1] == (7, 2)
    assert {divider.ratio(code) for _, code in plan} == set(range(10, 17))
    near = [offset for offset, _ in plan if abs(offset) < 150e-12]
    assert len(near) >= 8


# div8

def test_johnson_sequence_is_clean():
    state = "0000"
    states = []
    for _ in range(24):
        states.append(state)
        state = divider.johnson_step(state)
    assert states[:9] == ["0000", "1000", "1100", "1110", "1111", "0111", "0011", "0001", "0000"]
    assert divider.johnson_errors(states) == 0


def test_johnson_errors_count_bad_and_reversed_states():
    assert divider.johnson_errors(["0000", "1000", "0101", "1110"]) == 1
    assert divider.johnson_errors(["0000", "0001", "0011", "0111"]) == 3
    assert divider.johnson_errors(["0000", "1000", "1000", "1100"]) == 1


# launch from fb's falling edge

def test_launch_plan_takes_every_ratio_in_turn():
    plan = divider.launch_plan()
    assert [offset for offset, _ in plan] == pytest.approx([k * 50e-12 for k in range(21)])
    ratios = [divider.ratio(code) for _, code in plan]
    assert set(ratios) == set(range(10, 17))
    assert ratios[0] == divider.LAUNCH_ORDER[1]
    assert ratios[-1] == divider.LAUNCH_ORDER[0]

    # the latest launch comes in a ratio-10 period
    assert ratios[-2] == 10
    assert all(a != b for a, b in zip(ratios, ratios[1:]))
    with pytest.raises(ValueError):
        divider.launch_plan(order=(16, 16))


def test_launch_schedule_places_each_launch_after_its_fb_fall():
    fall = 682e-12
    plan = [(0.0, (4, 3)), (300e-12, (4, 2)), (1e-9, (7, 2))]
    changes = divider.launch_schedule(1e-9, PERIOD, fall, plan, (7, 2))
    # reloads at 16, then 16 + 16, then + 11, each launch in the period before the code is taken
    assert changes[0][0] == pytest.approx(1e-9 + 16 * PERIOD + fall)
    assert changes[1][0] == pytest.approx(1e-9 + 32 * PERIOD + fall + 300e-12)
    assert changes[2][0] == pytest.approx(1e-9 + 43 * PERIOD + fall + 1e-9)
    reloads = divider.predict_reloads(1e-9, PERIOD, (7, 2), changes, changes[-1][0] + 40 * PERIOD)
    steps = np.round(np.diff(reloads) / PERIOD).astype(int)
    assert list(steps[:5]) == [16, 16, 11, 10, 16]


def test_launch_schedule_refuses_a_launch_near_the_next_reload():
    with pytest.raises(ValueError):
        divider.launch_schedule(1e-9, PERIOD, 682e-12, [(0.0, (4, 2)), (1.3e-9, (7, 2))], (7, 2))
    with pytest.raises(ValueError):
        divider.launch_schedule(1e-9, PERIOD, 682e-12, [(-10e-12, (4, 2))], (7, 2))


def test_launch_offsets_from_the_last_fall_before():
    falls = np.array([1.0, 3.0, 5.0]) * 1e-9
    changes = [(1.2e-9, (4, 2)), (3.05e-9, (7, 2)), (0.5e-9, (4, 3))]
    offsets = divider.launch_offsets(changes, falls)
    assert offsets[:2] == pytest.approx([0.2e-9, 0.05e-9])
    assert np.isnan(offsets[2])
    with pytest.raises(ValueError):
        divider.launch_offsets(changes, [3e-9, 1e-9])


def test_code_arrivals_take_the_bits_that_move():
    vdd = 0.7
    time = np.linspace(0, 2e-9, 2001)

    def step(at, up):
        level = np.clip((time - at) / 20e-12, 0, 1)
        return vdd * (level if up else 1 - level)

    # (7, 2) to (4, 3): p0 and p1 fall at 1.01 and 1.03 ns, s0 rises at 1.02 ns
    waves = {name: np.full_like(time, vdd * bit) for name, bit in
             zip(("p0", "p1", "p2", "p3", "s0", "s1", "s2"), divider.code_bits((7, 2)))}
    waves["p0"] = step(1.0e-9, False)
    waves["p1"] = step(1.02e-9, False)
    waves["s0"] = step(1.01e-9, True)
    arrivals = divider.code_arrivals(time, waves, [(1.0e-9, (4, 3))], (7, 2), vdd)
    assert arrivals[0] == pytest.approx([1.01e-9, 1.03e-9], abs=1e-13)

    # a bit that never moves is an error
    waves["s0"] = np.zeros_like(time)
    with pytest.raises(ValueError):
        divider.code_arrivals(time, waves, [(1.0e-9, (4, 3))], (7, 2), vdd)
