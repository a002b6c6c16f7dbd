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
