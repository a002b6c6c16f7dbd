"""Known-answer tests of the edge, count and spur measurements."""

import numpy as np
import pytest

from ridal import measure

F_REF = 250e6
F_OUT = 4e9


def clock(f_out, count, deviations=(), start=1.234e-9):
    # build edges of an ideal clock with sinusoidal time deviations (amplitude, offset, phase)
    ideal = start + np.arange(count) / f_out
    edges = ideal.copy()
    for amplitude, offset, phase in deviations:
        edges += amplitude * np.sin(2 * np.pi * offset * ideal + phase)
    return edges


def formula_dbc(f_out, amplitude):
    return 20 * np.log10(np.pi * f_out * amplitude)


# crossings

def test_crossings_of_a_triangle_rise_and_fall():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 1.0, 0.0, 1.0, 0.0])
    assert measure.crossings(t, v, 0.25, "rise") == pytest.approx([0.25, 2.25], abs=1e-12)
    assert measure.crossings(t, v, 0.25, "fall") == pytest.approx([1.75, 3.75], abs=1e-12)
    assert measure.crossings(t, v, 0.75, "rise") == pytest.approx([0.75, 2.75], abs=1e-12)


def test_crossings_of_a_sampled_sine():
    f = 3e9
    t = np.arange(0, 4e-9, 0.5e-12)
    v = 0.35 + 0.35 * np.sin(2 * np.pi * f * t - 0.4)
    rise = measure.crossings(t, v, 0.35, "rise")
    fall = measure.crossings(t, v, 0.35, "fall")
    assert rise == pytest.approx((0.4 / (2 * np.pi) + np.arange(12)) / f, abs=1e-15)
    assert fall == pytest.approx((0.4 / (2 * np.pi) + 0.5 + np.arange(12)) / f, abs=1e-15)


def test_crossings_sample_on_level_counts_once():
    t = np.arange(5.0)
    v = np.array([0.0, 0.5, 1.0, 0.5, 0.0])
    assert list(measure.crossings(t, v, 0.5, "rise")) == [1.0]
    assert list(measure.crossings(t, v, 0.5, "fall")) == [3.0]


@pytest.mark.parametrize("t, v, message", [
    ([], [], "at least 2"),
    ([0.0, 1.0, 2.0], [0.0, 1.0], "samples"),
    ([0.0, 2.0, 1.0], [0.0, 1.0, 0.0], "increase"),
    ([0.0, 1.0, 1.0], [0.0, 1.0, 0.0], "increase"),
    ([0.0, 1.0, 2.0], [0.0, np.nan, 0.0], "NaN"),
    ([0.0, np.nan, 2.0], [0.0, 1.0, 0.0], "NaN"),
    ([0.0, 1.0, 2.0], [0.2, 0.2, 0.2], "never crosses"),
    ([[0.0, 1.0]], [[0.0, 1.0]], "1-D"),
])
def test_crossings_bad_input(t, v, message):
    with pytest.raises(ValueError, match=message):
        measure.crossings(t, v, 0.5)


def test_crossings_wrong_direction_or_name():
    t = np.arange(3.0)
    with pytest.raises(ValueError, match="never crosses 0.5 on a rise"):
        measure.crossings(t, [1.0, 0.6, 0.0], 0.5, "rise")
    with pytest.raises(ValueError, match="never crosses 0.5 on a fall"):
        measure.crossings(t, [0.0, 0.6, 1.0], 0.5, "fall")
    with pytest.raises(ValueError, match="'rise' or 'fall'"):
        measure.crossings(t, [0.0, 0.6, 1.0], 0.5, "up")


# periods and frequency

def test_periods_and_frequency():
    edges = np.array([0.0, 1.0, 2.5, 3.0]) * 1e-9
    assert measure.periods(edges) == pytest.approx([1e-9, 1.5e-9, 0.5e-9], rel=1e-12)
    assert measure.frequency(edges) == pytest.approx(1e9, rel=1e-12)
    assert measure.frequency(np.arange(11) * 0.4e-9) == pytest.approx(2.5e9, rel=1e-12)


@pytest.mark.parametrize("edges, message", [
    ([], "at least 2"),
    ([1e-9], "at least 2"),
    ([0.0, 2e-9, 1e-9], "increase"),
    ([0.0, np.nan, 2e-9], "NaN"),
])
def test_periods_bad_input(edges, message):
    with pytest.raises(ValueError, match=message):
        measure.periods(edges)
    with pytest.raises(ValueError, match=message):
        measure.frequency(edges)


# time error

def test_time_error_sign_and_values():
    ref = np.arange(20) * 4e-9
    late = np.array([10, -20, 35, 0, 5] * 4) * 1e-12
    assert measure.time_error(ref, ref + late) == pytest.approx(late, abs=1e-18)
    assert measure.time_error(ref, ref - 30e-12) == pytest.approx(np.full(20, -30e-12), abs=1e-18)


def test_time_error_shorter_feedback_train():
    ref = np.arange(20) * 4e-9
    fb = ref[3:15] + 1.5e-9
    assert measure.time_error(ref, fb) == pytest.approx(np.full(12, 1.5e-9), abs=1e-18)


@pytest.mark.parametrize("case, message", [
    ("fb missing", "missing or extra"),
    ("ref missing", "missing or extra"),
    ("fb extra", "missing or extra"),
    ("fb twice as fast", "does not match"),
    ("cycle slip", "successive reference edges"),
    ("fb outside", "half a period"),
    ("fb empty", "at least 3"),
    ("ref nan", "NaN"),
])
def test_time_error_fails_when_trains_do_not_pair(case, message):
    ref = np.arange(20) * 4e-9
    fb = ref + 100e-12
    if case == "fb missing":
        fb = np.delete(fb, 7)
    elif case == "ref missing":
        ref = np.delete(ref, 7)
    elif case == "fb extra":
        fb = np.sort(np.append(fb, 30e-9))
    elif case == "fb twice as fast":
        fb = np.arange(40) * 2e-9
    elif case == "cycle slip":
        ref = np.arange(30) * 4e-9
        fb = np.arange(20) * 4.2e-9 + 100e-12
    elif case == "fb outside":
        fb = np.arange(25) * 4e-9 + 100e-12
    elif case == "fb empty":
        fb = []
    elif case == "ref nan":
        ref[4] = np.nan
    with pytest.raises(ValueError, match=message):
        measure.time_error(ref, fb)


# peak to peak

def test_peak_to_peak():
    values = [1.0, 5.0, 2.0, 3.0]
    assert measure.peak_to_peak(values) == 4.0
    assert measure.peak_to_peak(values, last=3) == 3.0
    assert measure.peak_to_peak(values, last=2) == 1.0
    assert measure.peak_to_peak([5.0, -1.0]) == measure.peak_to_peak([-1.0, 5.0]) == 6.0


@pytest.mark.parametrize("values, last, message", [
    ([], None, "at least 2"),
    ([1.0], None, "at least 2"),
    ([1.0, 2.0], 3, "only 2 given"),
    ([1.0, 2.0, 3.0], 1, "at least 2"),
    ([1.0, 2.0, 3.0], 2.5, "whole number"),
    ([1.0, np.nan, 3.0], 2, "NaN"),
])
def test_peak_to_peak_bad_input(values, last, message):
    with pytest.raises(ValueError, match=message):
        measure.peak_to_peak(values, last=last)


# spur

def test_spur_of_a_clean_clock():
    assert measure.spur_dbc(clock(F_OUT, 64 * 16), F_REF) < -80
    assert measure.spur_dbc(clock(F_OUT * (1 + 20e-6), 64 * 16 + 7), F_REF) < -80


def test_spur_of_half_a_picosecond_at_the_reference():
    edges = clock(F_OUT, 64 * 16, [(0.5e-12, F_REF, 0.3)])
    assert measure.spur_dbc(edges, F_REF) == pytest.approx(formula_dbc(F_OUT, 0.5e-12), abs=0.5)
    assert formula_dbc(F_OUT, 0.5e-12) == pytest.approx(-44.04, abs=0.01)


def test_spur_doubles_by_six_db():
    single = measure.spur_dbc(clock(F_OUT, 64 * 16, [(0.5e-12, F_REF, 1.0)]), F_REF)
    double = measure.spur_dbc(clock(F_OUT, 64 * 16, [(1e-12, F_REF, 1.0)]), F_REF)
    assert double - single == pytest.approx(6.0, abs=0.05)


def test_spur_scales_with_the_output_frequency():
    f_out = 2.5e9
    edges = clock(f_out, 40 * 10, [(0.5e-12, F_REF, 2.0)])
    assert measure.spur_dbc(edges, F_REF) == pytest.approx(formula_dbc(f_out, 0.5e-12), abs=0.5)
    assert formula_dbc(f_out, 0.5e-12) - formula_dbc(F_OUT, 0.5e-12) == pytest.approx(-4.08, abs=0.01)


def test_spur_picks_the_largest_in_both_orders():
    first = clock(F_OUT, 64 * 16, [(0.5e-12, F_REF, 0.1), (0.2e-12, 3 * F_REF, 0.7)])
    third = clock(F_OUT, 64 * 16, [(0.2e-12, F_REF, 0.1), (0.5e-12, 3 * F_REF, 0.7)])
    for edges, big, small in ((first, 0, 2), (third, 2, 0)):
        offsets, levels = measure.spurs(edges, F_REF)
        assert offsets == pytest.approx(np.arange(1, 9) * F_REF)
        assert levels[big] == pytest.approx(formula_dbc(F_OUT, 0.5e-12), abs=0.5)
        assert levels[small] == pytest.approx(formula_dbc(F_OUT, 0.2e-12), abs=0.5)
        assert measure.spur_dbc(edges, F_REF) == pytest.approx(formula_dbc(F_OUT, 0.5e-12), abs=0.5)


def test_spur_at_half_the_output_frequency():
    count = 64 * 16
    edges = clock(F_OUT, count) + 0.5e-12 * np.cos(np.pi * np.arange(count))
    offsets, levels = measure.spurs(edges, F_REF)
    assert offsets[-1] == pytest.approx(F_OUT / 2)
    assert levels[-1] == pytest.approx(formula_dbc(F_OUT, 0.5e-12), abs=0.5)
    assert levels[:-1].max() < -80


def test_spur_at_a_fractional_ratio():
    f_out = 10.2 * F_REF
    edges = clock(f_out, 1000, [(0.5e-12, F_REF, 0.5)])
    assert measure.spur_dbc(edges, F_REF) == pytest.approx(formula_dbc(f_out, 0.5e-12), abs=0.5)


def test_spur_ignores_a_tone_off_the_reference_offsets():
    edges = clock(F_OUT, 64 * 16, [(1e-12, 1.5 * F_REF, 0.2)])
    assert measure.spur_dbc(edges, F_REF) < formula_dbc(F_OUT, 1e-12) - 60


@pytest.mark.parametrize("case, message", [
    ("missing edge", "missing or extra"),
    ("extra edge", "missing or extra"),
    ("empty", "at least 3"),
    ("nan", "NaN"),
    ("reversed", "increase"),
    ("short", "no two whole reference cycles"),
    ("reference too fast", "below f_out/2"),
    ("zero reference", "positive frequency"),
])
def test_spur_bad_input(case, message):
    edges = clock(F_OUT, 64 * 16, [(0.5e-12, F_REF, 0.3)])
    f_ref = F_REF
    if case == "missing edge":
        edges = np.delete(edges, 300)
    elif case == "extra edge":
        edges = np.sort(np.append(edges, edges[300] + 0.5 / F_OUT))
    elif case == "empty":
        edges = []
    elif case == "nan":
        edges[10] = np.nan
    elif case == "reversed":
        edges = edges[::-1]
    elif case == "short":
        edges = edges[:20]
    elif case == "reference too fast":
        f_ref = F_OUT / 1.5
    elif case == "zero reference":
        f_ref = 0.0
    with pytest.raises(ValueError, match=message):
        measure.spur_dbc(edges, f_ref)


# counts in windows

def test_counts_in_windows():
    edges = np.arange(101) * 1e-9
    assert list(measure.counts_in_windows(edges, [0.0, 10e-9, 20e-9], 10e-9)) == [10, 10, 10]
    assert list(measure.counts_in_windows(edges, [0.0, 40e-9], 20e-9)) == [20, 20]
    assert list(measure.counts_in_windows(edges, [0.5e-9], 10e-9)) == [10]
    fast = np.arange(201) * 0.5e-9
    assert list(measure.counts_in_windows(fast, [0.0, 10e-9], 10e-9)) == [20, 20]


def test_counts_in_windows_boundary_edge_counts_once():
    edges = np.array([0.0, 1.0, 2.0, 2.5, 3.0, 4.0])
    assert list(measure.counts_in_windows(edges, [0.0, 2.0], 2.0)) == [2, 3]


@pytest.mark.parametrize("edges, starts, length, message", [
    ([], [0.0], 1.0, "at least 2"),
    ([0.0, 1.0, 2.0], [], 1.0, "at least 1"),
    ([0.0, 1.0, 2.0], [1.5], 1.0, "outside the edge record"),
    ([0.0, 1.0, 2.0], [-0.5], 1.0, "outside the edge record"),
    ([0.0, 1.0, 2.0], [0.0], 0.0, "positive"),
    ([0.0, 1.0, 2.0], [0.0], np.nan, "positive"),
    ([0.0, 1.0, 2.0], [np.nan], 1.0, "NaN"),
    ([0.0, 2.0, 1.0], [0.0], 1.0, "increase"),
])
def test_counts_in_windows_bad_input(edges, starts, length, message):
    with pytest.raises(ValueError, match=message):
        measure.counts_in_windows(edges, starts, length)


# phase spacing

def eight_phases(delays=(0.0,) * 8, count=40, start=1.234e-9, early=()):
    # ck0..ck7 at F_OUT, phase k delayed by delays[k]; phases in early start one period sooner
    period = 1 / F_OUT
    trains = []
    for k in range(8):
        first = start + k * period / 8 + delays[k] - (period if k in early else 0.0)
        trains.append(first + np.arange(count) * period)
    return trains


def test_phase_spacing_of_ideal_phases():
    print("spacing of eight ideal phases at 4 GHz")
    deviation, largest = measure.phase_spacing(eight_phases())
    assert deviation == pytest.approx(np.zeros(8), abs=1e-15)
    assert largest == pytest.approx(0.0, abs=1e-15)
    deviation, largest = measure.phase_spacing(eight_phases(), period=1 / F_OUT)
    assert largest == pytest.approx(0.0, abs=1e-15)


def test_phase_spacing_of_two_delayed_phases_in_both_orders():
    print("spacing with ck4 and ck0 delayed by 3.4 ps and 1.7 ps, then swapped")
    # the grid takes up the mean delay, 5.1 ps / 8 = 0.6375 ps, from every phase
    delays = np.zeros(8)
    delays[4], delays[0] = 3.4e-12, 1.7e-12
    deviation, largest = measure.phase_spacing(eight_phases(delays))
    known = np.array([1.0625, -0.6375, -0.6375, -0.6375, 2.7625, -0.6375, -0.6375, -0.6375]) * 1e-12
    assert deviation == pytest.approx(known, abs=1e-16)
    assert largest == pytest.approx(2.7625e-12, abs=1e-16)

    delays[4], delays[0] = 1.7e-12, 3.4e-12
    deviation, largest = measure.phase_spacing(eight_phases(delays))
    known = np.array([2.7625, -0.6375, -0.6375, -0.6375, 1.0625, -0.6375, -0.6375, -0.6375]) * 1e-12
    assert deviation == pytest.approx(known, abs=1e-16)
    assert largest == pytest.approx(2.7625e-12, abs=1e-16)


def test_phase_spacing_averages_over_cycles():
    print("spacing with ck2 moving +-0.5 ps on alternate cycles")
    trains = eight_phases()
    trains[2] = trains[2] + 0.5e-12 * (-1.0) ** np.arange(trains[2].size)
    deviation, largest = measure.phase_spacing(trains)
    assert largest == pytest.approx(0.0, abs=1e-15)


def test_phase_spacing_of_a_phase_starting_before_ck0():
    print("spacing with ck6 and ck7 starting a period before ck0")
    deviation, largest = measure.phase_spacing(eight_phases(early=(6, 7)))
    assert largest == pytest.approx(0.0, abs=1e-15)
    # 3.4 ps on ck6 alone leaves 3.4 * 7/8 on it and -3.4/8 on the rest
    delays = np.zeros(8)
    delays[6] = 3.4e-12
    deviation, largest = measure.phase_spacing(eight_phases(delays, early=(6,)))
    known = np.full(8, -0.425e-12)
    known[6] = 2.975e-12
    assert deviation == pytest.approx(known, abs=1e-16)
    assert largest == pytest.approx(2.975e-12, abs=1e-16)


@pytest.mark.parametrize("case, message", [
    ("ck2 and ck6 swapped", "swapped"),
    ("seven phases", "eight phases"),
    ("nine phases", "eight phases"),
    ("empty phase", "at least 3"),
    ("two edges", "at least 3"),
    ("nan", "NaN"),
    ("reversed", "increase"),
    ("no whole cycle", "no ck0 edge"),
    ("zero period", "positive"),
])
def test_phase_spacing_bad_input(case, message):
    print(f"spacing fails: {case}")
    trains = eight_phases()
    period = None
    if case == "ck2 and ck6 swapped":
        trains[2], trains[6] = trains[6], trains[2]
    elif case == "seven phases":
        del trains[5]
    elif case == "nine phases":
        trains.append(trains[7])
    elif case == "empty phase":
        trains[3] = []
    elif case == "two edges":
        trains[3] = trains[3][:2]
    elif case == "nan":
        trains[3][7] = np.nan
    elif case == "reversed":
        trains[3] = trains[3][::-1]
    elif case == "no whole cycle":
        trains[5] = trains[5] + 100 / F_OUT
    elif case == "zero period":
        period = 0.0
    with pytest.raises(ValueError, match=message):
        measure.phase_spacing(trains, period)


# quadrature spacing

def quadrature(delays=(0.0,) * 8, **options):
    # ck0, ck2, ck4 and ck6 of eight_phases
    return eight_phases(delays, **options)[0::2]


def test_quadrature_of_ideal_phases():
    print("quadrature of ideal phases at 4 GHz")
    deviation, largest = measure.quadrature_spacing(quadrature())
    assert deviation == pytest.approx(np.zeros(4), abs=1e-15)
    assert largest == pytest.approx(0.0, abs=1e-15)


def test_quadrature_known_answer():
    print("quadrature with ck2 3 ps late: +3 ps, then -3 ps, in the first two spacings")
    delays = np.zeros(8)
    delays[2] = 3e-12
    deviation, largest = measure.quadrature_spacing(quadrature(delays))
    assert deviation == pytest.approx(np.array([3.0, -3.0, 0.0, 0.0]) * 1e-12, abs=1e-16)
    assert largest == pytest.approx(3e-12, abs=1e-16)


def test_quadrature_worst_in_both_orders():
    print("quadrature picks the largest spacing error wherever it stands and whatever its sign")
    # delays of ck2, ck4, ck6 give spacings (d2, d4 - d2, d6 - d4, -d6) off T/4
    delays = np.zeros(8)
    delays[2], delays[4] = 1e-12, 3e-12
    deviation, largest = measure.quadrature_spacing(quadrature(delays))
    assert deviation == pytest.approx(np.array([1.0, 2.0, -3.0, 0.0]) * 1e-12, abs=1e-16)
    assert largest == pytest.approx(3e-12, abs=1e-16)

    delays[2], delays[4] = 3e-12, 1e-12
    deviation, largest = measure.quadrature_spacing(quadrature(delays))
    assert deviation == pytest.approx(np.array([3.0, -2.0, -1.0, 0.0]) * 1e-12, abs=1e-16)
    assert largest == pytest.approx(3e-12, abs=1e-16)


def test_quadrature_averages_over_cycles():
    print("quadrature with ck4 moving +-0.5 ps on alternate cycles and 1 ps late")
    trains = quadrature()
    trains[2] = trains[2] + 1e-12 + 0.5e-12 * (-1.0) ** np.arange(trains[2].size)
    deviation, largest = measure.quadrature_spacing(trains)
    assert deviation == pytest.approx(np.array([0.0, 1.0, -1.0, 0.0]) * 1e-12, abs=0.03e-12)


def test_quadrature_of_a_phase_starting_before_ck0():
    print("quadrature with ck6 starting a period before ck0, 2 ps early")
    delays = np.zeros(8)
    delays[6] = -2e-12
    deviation, largest = measure.quadrature_spacing(quadrature(delays, early=(6,)))
    assert deviation == pytest.approx(np.array([0.0, 0.0, -2.0, 2.0]) * 1e-12, abs=1e-16)
    assert largest == pytest.approx(2e-12, abs=1e-16)


def test_quadrature_catches_a_doubled_error():
    print("quadrature of ck2 6 ps late reads twice that of 3 ps, not the same")
    delays = np.zeros(8)
    delays[2] = 3e-12
    _, single = measure.quadrature_spacing(quadrature(delays))
    delays[2] = 6e-12
    _, double = measure.quadrature_spacing(quadrature(delays))
    assert double == pytest.approx(2 * single, abs=1e-16)
    assert double != pytest.approx(single, abs=1e-12)


@pytest.mark.parametrize("case, message", [
    ("ck2 and ck6 swapped", "swapped"),
    ("ck4 at twice the rate", "period"),
    ("ck6 at half the rate", "period"),
    ("ck4 one edge missing", "missing or extra"),
    ("three phases", "four phases"),
    ("eight phases", "four phases"),
    ("empty phase", "at least 3"),
    ("two edges", "at least 3"),
    ("nan", "NaN"),
    ("reversed", "increase"),
    ("no whole cycle", "no ck0 cycle"),
])
def test_quadrature_bad_input(case, message):
    print(f"quadrature fails: {case}")
    trains = quadrature()
    period = 1 / F_OUT
    if case == "ck2 and ck6 swapped":
        trains[1], trains[3] = trains[3], trains[1]
    elif case == "ck4 at twice the rate":
        trains[2] = trains[2][0] + np.arange(2 * trains[2].size) * period / 2
    elif case == "ck6 at half the rate":
        trains[3] = trains[3][::2]
    elif case == "ck4 one edge missing":
        trains[2] = np.delete(trains[2], 10)
    elif case == "three phases":
        del trains[3]
    elif case == "eight phases":
        trains = eight_phases()
    elif case == "empty phase":
        trains[2] = []
    elif case == "two edges":
        trains[2] = trains[2][:2]
    elif case == "nan":
        trains[2][7] = np.nan
    elif case == "reversed":
        trains[2] = trains[2][::-1]
    elif case == "no whole cycle":
        trains[3] = trains[3] + 100 * period
    with pytest.raises(ValueError, match=message):
        measure.quadrature_spacing(trains)


# sign counts

def square_wave(cycles, period=1e-9, edge=20e-12, high=0.7):
    # trapezoid high for the first half of each cycle, with linear edges
    time = np.arange(0.0, cycles * period + 0.5e-12, 1e-12)
    position = (time / period) % 1.0
    knots = np.array([0.0, edge, period / 2, period / 2 + edge, period]) / period
    return time, np.interp(position, knots, [0.0, high, high, 0.0, 0.0])


def sample_times(high_cycles, low_cycles, period=1e-9):
    # middle of the high half or of the low half of the named cycles
    return np.concatenate([(np.asarray(high_cycles) + 0.25) * period, (np.asarray(low_cycles) + 0.75) * period])


def test_sign_counts_in_both_orders():
    print("sign counts of 5 high and 11 low reads, then 11 high and 5 low")
    time, wave = square_wave(16)
    cycles = np.arange(16)
    assert measure.sign_counts(sample_times(cycles[:5], cycles[5:]), time, wave, 0.35) == (5, 11)
    assert measure.sign_counts(sample_times(cycles[:11], cycles[11:]), time, wave, 0.35) == (11, 5)
    assert measure.sign_counts(sample_times(cycles[3:14], cycles[:3]), time, wave, 0.35) == (11, 3)


@pytest.mark.parametrize("case, message", [
    ("middle of a rise", "undecided"),
    ("middle of a fall", "undecided"),
    ("before the record", "outside the record"),
    ("after the record", "outside the record"),
    ("nan in wave", "NaN"),
    ("nan in time", "NaN"),
    ("nan in samples", "NaN"),
    ("time not increasing", "increase"),
    ("no samples", "at least 1"),
])
def test_sign_counts_bad_input(case, message):
    print(f"sign counts fail: {case}")
    time, wave = square_wave(16)
    samples = sample_times([0, 1, 2], [3, 4])
    if case == "middle of a rise":
        samples = np.append(samples, 3e-9 + 10e-12)
    elif case == "middle of a fall":
        samples = np.append(samples, 3.5e-9 + 10e-12)
    elif case == "before the record":
        samples = np.append(samples, -1e-12)
    elif case == "after the record":
        samples = np.append(samples, time[-1] + 1e-12)
    elif case == "nan in wave":
        wave[100] = np.nan
    elif case == "nan in time":
        time[100] = np.nan
    elif case == "nan in samples":
        samples[2] = np.nan
    elif case == "time not increasing":
        time[100] = time[99]
    elif case == "no samples":
        samples = []
    with pytest.raises(ValueError, match=message):
        measure.sign_counts(samples, time, wave, 0.35)


# ring cycles between feedback edges

def test_counts_between_feedback_edges():
    ring = np.arange(200) * 0.25e-9 + 0.01e-9
    fb = np.arange(10) * 4e-9 + 1e-9
    assert list(measure.counts_between(ring, fb)) == [16] * 9
    assert measure.count_error(measure.counts_between(ring, fb), 16) == 0


def test_counts_between_catch_a_missing_and_an_extra_ring_edge():
    print("count error: one ring edge dropped, one added")
    ring = np.arange(200) * 0.25e-9 + 0.01e-9
    fb = np.arange(10) * 4e-9 + 1e-9
    dropped = measure.counts_between(np.delete(ring, 40), fb)
    added = measure.counts_between(np.sort(np.append(ring, 30.1e-9)), fb)
    assert list(dropped) == [16, 16, 15, 16, 16, 16, 16, 16, 16]
    assert list(added) == [16] * 7 + [17, 16]
    assert measure.count_error(dropped, 16) == measure.count_error(added, 16) == 1


def test_counts_between_edge_on_a_mark_counts_once():
    edges = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    assert list(measure.counts_between(edges, [0.0, 2.0, 4.0])) == [2, 2]


def test_count_error_of_a_divide_by_ten_against_sixteen():
    assert measure.count_error([10, 10, 10], 16) == 6
    assert measure.count_error([16, 15, 18], 16) == 2


@pytest.mark.parametrize("edges, marks, message", [
    ([], [0.0, 1.0], "at least 2"),
    ([0.0, 1.0, 2.0], [], "at least 2"),
    ([0.0, 1.0, 2.0], [0.5], "at least 2"),
    ([0.0, 1.0, 2.0], [0.5, 2.5], "outside the edge record"),
    ([0.0, 1.0, 2.0], [-0.5, 1.5], "outside the edge record"),
    ([0.0, 2.0, 1.0, 3.0], [0.5, 1.5], "increase"),
    ([0.0, 1.0, 2.0, 3.0], [2.5, 0.5], "increase"),
    ([0.0, np.nan, 2.0], [0.5, 1.5], "NaN"),
])
def test_counts_between_bad_input(edges, marks, message):
    with pytest.raises(ValueError, match=message):
        measure.counts_between(edges, marks)


@pytest.mark.parametrize("counts, ratio, message", [
    ([], 16, "at least 1"),
    ([16, np.nan], 16, "NaN"),
    ([16, 16], 0, "positive"),
])
def test_count_error_bad_input(counts, ratio, message):
    with pytest.raises(ValueError, match=message):
        measure.count_error(counts, ratio)


# step responses

def test_step_error_of_equal_and_offset_responses():
    response = 50e-12 * 0.8 ** np.arange(14)
    assert measure.step_error(response, response, 50e-12) == 0
    assert measure.step_error(response, response + 5e-12, 50e-12) == pytest.approx(0.1)
    assert measure.step_error(response, response + 5e-12, -50e-12) == pytest.approx(0.1)


def test_step_error_catches_a_factor_of_two_and_a_swapped_sign():
    print("step error: a response halved, and one of the wrong sign")
    response = 50e-12 * 0.8 ** np.arange(14)
    assert measure.step_error(response, response / 2, 50e-12) == pytest.approx(0.5)
    assert measure.step_error(response, -response, 50e-12) == pytest.approx(2.0)


@pytest.mark.parametrize("measured, modelled, step, message", [
    ([], [], 50e-12, "at least 2"),
    ([1e-12], [1e-12], 50e-12, "at least 2"),
    ([1e-12, 2e-12, 3e-12], [1e-12, 2e-12], 50e-12, "cycles"),
    ([1e-12, np.nan], [1e-12, 2e-12], 50e-12, "NaN"),
    ([1e-12, 2e-12], [1e-12, 2e-12], 0.0, "non-zero"),
    ([1e-12, 2e-12], [1e-12, 2e-12], np.nan, "non-zero"),
])
def test_step_error_bad_input(measured, modelled, step, message):
    with pytest.raises(ValueError, match=message):
        measure.step_error(measured, modelled, step)
