"""Known-answer tests of the frequency monitor reference."""

import numpy as np
import pytest

from ridal import monitor

REF_PERIOD = 4e-9
PHASES = [index / 16 for index in range(16)] + list(np.random.default_rng(3).random(8))


# known answers

@pytest.mark.parametrize("ratio", range(10, 17))
def test_integer_ratio_reads_two_n_at_every_phase(ratio):
    for phase in PHASES:
        readings = monitor.readings_at_ratio(ratio, REF_PERIOD, 0, 8, phase)
        assert list(readings.counts) == [2 * ratio] * 8, f"phase {phase}"


def test_ratio_10_2_over_twenty_256_cycle_windows():
    for phase in PHASES:
        counts = monitor.readings_at_ratio(10.2, REF_PERIOD, 4, 20, phase).counts
        assert set(counts) <= {326, 327}, f"phase {phase}"
        assert counts.mean() == pytest.approx(326.4, abs=1e-9), f"phase {phase}"
        assert np.count_nonzero(counts == 327) == 8


def test_window_lengths_16_to_256():
    assert [monitor.window_cycles(code) for code in range(5)] == [16, 32, 64, 128, 256]
    for code in range(5):
        counts = monitor.readings_at_ratio(12, REF_PERIOD, code, 3, 0.3).counts
        assert list(counts) == [24 << code] * 3
    short = monitor.readings_at_ratio(10.2, REF_PERIOD, 0, 5, 0.3).counts
    assert set(short) <= {20, 21} and short.sum() == 102


def test_windows_abut():
    ref = monitor.reference_edges(1.0, 48)
    div8 = np.array([0.5, 3.0, 16.0, 20.0, 31.9, 32.0, 40.0, 47.0, 48.5])
    readings = monitor.monitor(ref, div8, 0, 0, 1023)
    assert list(readings.counts) == [2, 3, 3]
    assert list(readings.times) == [16.0, 32.0, 48.0]


# flag and held reading

def test_flag_outside_min_and_max():
    readings = monitor.readings_at_ratio(12, REF_PERIOD, 0, 4, 0.2)
    assert not monitor.readings_at_ratio(12, REF_PERIOD, 0, 4, 0.2, 24, 24).flags.any()
    assert monitor.readings_at_ratio(12, REF_PERIOD, 0, 4, 0.2, 25, 40).flags.all()
    assert monitor.readings_at_ratio(12, REF_PERIOD, 0, 4, 0.2, 10, 23).flags.all()
    assert list(readings.counts) == [24] * 4


def test_flag_picks_the_right_windows_in_both_orders():
    counts = monitor.readings_at_ratio(10.2, REF_PERIOD, 0, 5, 0.3).counts
    high = monitor.readings_at_ratio(10.2, REF_PERIOD, 0, 5, 0.3, 20, 20).flags
    low = monitor.readings_at_ratio(10.2, REF_PERIOD, 0, 5, 0.3, 21, 21).flags
    assert list(high) == list(counts == 21)
    assert list(low) == list(counts == 20)
    assert high.any() and low.any()


def test_reading_is_held_until_the_next_window_closes():
    ref = monitor.reference_edges(1.0, 32)
    div8 = np.concatenate([np.arange(0.25, 16, 0.5), np.arange(16.0, 33, 0.25)])
    readings = monitor.monitor(ref, div8, 0, 30, 34)
    assert readings.held(16.0) == (32, False)
    assert readings.held(31.9) == (32, False)
    assert readings.held(32.0) == (64, True)
    with pytest.raises(ValueError, match="no window has closed"):
        readings.held(15.9)


# bad input

@pytest.mark.parametrize("case, message", [
    ("ref reversed", "increase"),
    ("div8 reversed", "increase"),
    ("ref empty", "at least 2"),
    ("div8 empty", "at least 2"),
    ("div8 nan", "NaN"),
    ("ref short", "no whole window"),
    ("div8 stops", "do not cover"),
    ("div8 starts late", "do not cover"),
    ("code 5", "0 to 4"),
    ("code half", "0 to 4"),
    ("min too wide", "10-bit"),
    ("max negative", "10-bit"),
])
def test_bad_input_fails(case, message):
    ref = monitor.reference_edges(REF_PERIOD, 32)
    div8 = monitor.div8_edges(12, REF_PERIOD, 32, 0.4)
    code, low, high = 0, 0, 1023
    if case == "ref reversed":
        ref = ref[::-1]
    elif case == "div8 reversed":
        div8[[3, 4]] = div8[[4, 3]]
    elif case == "ref empty":
        ref = []
    elif case == "div8 empty":
        div8 = []
    elif case == "div8 nan":
        div8[5] = np.nan
    elif case == "ref short":
        ref = ref[:16]
    elif case == "div8 stops":
        div8 = div8[:40]
    elif case == "div8 starts late":
        div8 = div8[10:]
    elif case == "code 5":
        code = 5
    elif case == "code half":
        code = 0.5
    elif case == "min too wide":
        low = 1024
    elif case == "max negative":
        high = -1
    with pytest.raises(ValueError, match=message):
        monitor.monitor(ref, div8, code, low, high)


def test_bad_generator_input_fails():
    with pytest.raises(ValueError, match="phase"):
        monitor.div8_edges(12, REF_PERIOD, 16, 1.0)
    with pytest.raises(ValueError, match="ratio"):
        monitor.div8_edges(0, REF_PERIOD, 16, 0.0)
    with pytest.raises(ValueError, match="positive period"):
        monitor.reference_edges(-REF_PERIOD, 16)


def test_count_overflow_fails():
    with pytest.raises(ValueError, match="overflows"):
        monitor.readings_at_ratio(40, REF_PERIOD, 4, 1, 0.5)


# captures and the loop run's reading

LOGIC_PERIOD = 2e-9
FIRST_REF = 11.94e-9
RELEASE = 8.08e-9
OPENED = FIRST_REF + 5 * REF_PERIOD
CLOSED = OPENED + 16 * REF_PERIOD


def loop_record(readings=(32,), arrive=3.5, end=116e-9, logic=LOGIC_PERIOD):
    """A run's reference edges, clk_div8 edges, time samples and mon_count, readings arriving arrive periods late."""
    refs = np.concatenate([[8.0e-9], FIRST_REF + REF_PERIOD * np.arange(int((end - FIRST_REF) / REF_PERIOD) + 1)])
    div8 = 0.31e-9 + logic * np.arange(int(end / logic))
    time = np.arange(0, end, 5e-12)
    counts = np.zeros(time.size, dtype=int)
    for index, reading in enumerate(readings):
        counts[time >= CLOSED + index * 16 * REF_PERIOD + arrive * logic] = reading
    return time, counts, refs, div8


def test_captures_on_every_fourth_edge_from_the_sixth_after_release():
    refs = np.arange(28) * REF_PERIOD
    captures = monitor.capture_edges(refs, 1.5 * REF_PERIOD)
    assert list(captures / REF_PERIOD) == pytest.approx([7, 11, 15, 19, 23, 27])
    assert monitor.windows(captures, 0) == [(pytest.approx(7 * REF_PERIOD), pytest.approx(23 * REF_PERIOD))]
    assert monitor.windows(captures[:4], 0) == []
    assert monitor.windows(monitor.capture_edges(np.arange(80) * REF_PERIOD, 0.5e-9), 1) == [
        (pytest.approx(6 * REF_PERIOD), pytest.approx(38 * REF_PERIOD)),
        (pytest.approx(38 * REF_PERIOD), pytest.approx(70 * REF_PERIOD))]
    assert monitor.windows(captures, 1) == []


def test_loop_reading_known_answer():
    time, counts, refs, div8 = loop_record()
    reading = monitor.loop_reading(time, counts, refs, RELEASE, 8.3e-9, div8)
    assert reading["count"] == 32
    assert reading["opened"] == pytest.approx(OPENED) and reading["closed"] == pytest.approx(CLOSED)
    assert reading["appeared"] == pytest.approx(CLOSED + 3.5 * LOGIC_PERIOD, abs=6e-12)


def test_loop_reading_catches_a_factor_of_two():
    # a doubled reading reads doubled, and one twice as late as it can be fails
    time, counts, refs, div8 = loop_record(readings=(64,))
    assert monitor.loop_reading(time, counts, refs, RELEASE, 8.3e-9, div8)["count"] == 64
    time, counts, refs, div8 = loop_record(arrive=7.0)
    with pytest.raises(ValueError, match="while its reading was held"):
        monitor.loop_reading(time, counts, refs, RELEASE, 8.3e-9, div8)
    time, counts, refs, div8 = loop_record(arrive=1.75)
    with pytest.raises(ValueError, match="before its reading could come"):
        monitor.loop_reading(time, counts, refs, RELEASE, 8.3e-9, div8)

    # a logic clock at half the rate brings the reading twice as late
    time, counts, refs, div8 = loop_record(arrive=3.5, logic=2 * LOGIC_PERIOD, end=130e-9)
    assert monitor.loop_reading(time, counts, refs, RELEASE, 8.3e-9, div8)["count"] == 32


@pytest.mark.parametrize("readings", [(32, 33), (33, 32)])
def test_loop_reading_takes_the_last_window(readings):
    time, counts, refs, div8 = loop_record(readings=readings, end=190e-9)
    reading = monitor.loop_reading(time, counts, refs, RELEASE, 8.3e-9, div8)
    assert reading["count"] == readings[1]
    assert reading["closed"] == pytest.approx(CLOSED + 16 * REF_PERIOD)


def test_loop_reading_equal_to_the_one_before():
    time, counts, refs, div8 = loop_record(readings=(32, 32), end=190e-9)
    reading = monitor.loop_reading(time, counts, refs, RELEASE, 8.3e-9, div8)
    assert reading["count"] == 32 and reading["appeared"] is None
    assert reading["closed"] == pytest.approx(CLOSED + 16 * REF_PERIOD)


def test_loop_reading_needs_a_window_after_the_ring_ran():
    time, counts, refs, div8 = loop_record()
    with pytest.raises(monitor.NoReading, match="opened before the ring"):
        monitor.loop_reading(time, counts, refs, RELEASE, OPENED + 1e-12, div8)


def test_loop_reading_needs_the_reading_inside_the_run():
    # a run that ends before the reading shows gives no reading, never a zero
    time, counts, refs, div8 = loop_record(end=CLOSED + 3 * LOGIC_PERIOD)
    with pytest.raises(monitor.NoReading, match="had not shown"):
        monitor.loop_reading(time, counts, refs, RELEASE, 8.3e-9, div8)

    # one that ends after it showed but before it was due still reads it
    time, counts, refs, div8 = loop_record(end=CLOSED + 4.5 * LOGIC_PERIOD)
    assert monitor.loop_reading(time, counts, refs, RELEASE, 8.3e-9, div8)["count"] == 32

    # too few captures for a window
    time, counts, refs, div8 = loop_record(end=CLOSED - REF_PERIOD)
    with pytest.raises(monitor.NoReading, match="no whole window"):
        monitor.loop_reading(time, counts, refs, RELEASE, 8.3e-9, div8)


@pytest.mark.parametrize("case, error, message", [
    ("stuck at reset", monitor.NoReading, "from reset"),
    ("counts short", ValueError, "shape"),
    ("counts float", ValueError, "whole numbers"),
    ("counts wide", ValueError, "whole numbers"),
    ("time nan", ValueError, "NaN"),
    ("refs empty", ValueError, "at least 2"),
    ("div8 empty", ValueError, "at least 2"),
    ("div8 missing in window", ValueError, "edges in the window"),
    ("release nan", ValueError, "release"),
    ("running nan", ValueError, "running"),
])
def test_loop_reading_bad_input_fails(case, error, message):
    time, counts, refs, div8 = loop_record()
    release, running = RELEASE, 8.3e-9
    if case == "stuck at reset":
        counts[:] = 0
    elif case == "counts short":
        counts = counts[:-1]
    elif case == "counts float":
        counts = counts.astype(float)
    elif case == "counts wide":
        counts[-1] = 1024
    elif case == "time nan":
        time = time.copy()
        time[10] = np.nan
    elif case == "refs empty":
        refs = []
    elif case == "div8 empty":
        div8 = []
    elif case == "div8 missing in window":
        div8 = div8[div8 < OPENED]
    elif case == "release nan":
        release = np.nan
    elif case == "running nan":
        running = np.nan
    with pytest.raises(error, match=message):
        monitor.loop_reading(time, counts, refs, release, running, div8)
