"""Oscillator readout helpers."""

import numpy as np
import pytest

from ridal import osc


def sine(freq, stop=4e-9, step=1e-12, phase=0.0):
    time = np.arange(0.0, stop, step)
    return time, 0.35 + 0.3 * np.sin(2 * np.pi * freq * time + phase)


def square(freq, share, stop=4e-9, step=1e-12):
    time = np.arange(0.0, stop, step)
    position = (time * freq) % 1.0
    return time, np.where(position < share, 0.7, 0.0)


def test_edges_of_a_sine_both_ways():
    print("rising and falling edges of a 2.5 GHz sine")
    time, wave = sine(2.5e9, phase=0.3)
    rises = osc.edges(time, wave, 0.35)
    falls = osc.edges(time, wave, 0.35, "fall")
    assert np.allclose(np.diff(rises), 400e-12, atol=1e-14)
    first = falls[falls > rises[0]][0]
    assert first - rises[0] == pytest.approx(200e-12, abs=1e-14)


def test_frequency_known_answer_and_factor_two():
    print("frequency of 3 GHz and 6 GHz sines")
    time, wave = sine(3e9)
    assert osc.frequency(time, wave, 0.35, 0.5e-9, 3.5e-9) == pytest.approx(3e9, rel=1e-6)
    time, wave = sine(6e9)
    assert osc.frequency(time, wave, 0.35, 0.5e-9, 3.5e-9) == pytest.approx(6e9, rel=1e-6)


def test_frequency_fails_without_edges():
    print("frequency of a flat line and of garbled input")
    time = np.arange(0.0, 2e-9, 1e-12)
    with pytest.raises(osc.MeasureError):
        osc.frequency(time, np.zeros_like(time), 0.35, 0.0, 2e-9)
    with pytest.raises(osc.MeasureError):
        osc.frequency(np.array([]), np.array([]), 0.35, 0.0, 1e-9)
    wave = np.full_like(time, np.nan)
    with pytest.raises(osc.MeasureError):
        osc.frequency(time, wave, 0.35, 0.0, 2e-9)
    with pytest.raises(osc.MeasureError):
        osc.frequency(time[::-1], np.zeros_like(time), 0.35, 0.0, 2e-9)


def test_duty_both_ways():
    print("duty cycle of 30% and 70% square waves")
    time, wave = square(2e9, 0.3)
    assert osc.duty(time, wave, 0.35, 0.2e-9, 3.8e-9) == pytest.approx(0.3, abs=2e-3)
    time, wave = square(2e9, 0.7)
    assert osc.duty(time, wave, 0.35, 0.2e-9, 3.8e-9) == pytest.approx(0.7, abs=2e-3)


def test_code_drivers_carry_the_complement():
    print("code sources hold the complement of each bit")
    lines = osc.code_drivers("band", 3, [(0.0, 5), (1e-9, 2)], 0.7)
    sources = [line for line in lines if line.startswith("Vband")]
    inverters = [line for line in lines if line.startswith("Xband")]
    assert len(sources) == 3 and len(inverters) == 3
    # bit 0: 1 then 0, so the source goes 0 V then 0.7 V
    assert "pwl(0 0 1.000000e-09 0 1.020000e-09 0.7)" in sources[0]
    # bit 1: 0 then 1
    assert "pwl(0 0.7 1.000000e-09 0.7 1.020000e-09 0)" in sources[1]
    # bit 2: 1 then 0
    assert sources[2].endswith("1.020000e-09 0.7)")
    with pytest.raises(ValueError):
        osc.code_drivers("band", 3, [(0.0, 8)], 0.7)


def test_schedule_windows_follow_their_steps():
    print("step times and counting windows")
    steps, windows, stop = osc.schedule([(0, 0), (1, 0), (1, 1023)], settle=1e-9, window=2e-9, start=3e-9)
    assert windows[0] == pytest.approx((3e-9, 5e-9))
    assert steps[1][0] == pytest.approx(5e-9)
    assert windows[1] == pytest.approx((6e-9, 8e-9))
    assert stop == pytest.approx(11e-9)


def table(step=100e6, span=250e6, base=2.0e9):
    low = base + step * np.arange(osc.BANDS)
    return low, low + span


def test_band_figures_known_answer():
    print("band figures of an even table")
    low, high = table()
    found = osc.band_figures(low, high)
    assert found["fmin_ghz"] == pytest.approx(2.0)
    assert found["fmax_ghz"] == pytest.approx(2.0 + 3.1 + 0.25)
    assert found["overlap_pct"] == pytest.approx(60.0)
    assert found["band_step_max_mhz"] == pytest.approx(100.0)
    assert found["fine_span_min_steps"] == pytest.approx(2.5)
    assert found["fine_lsb_max_mhz"] == pytest.approx(250.0 / 1023)


def test_band_figures_pick_the_worst_in_either_place():
    print("least overlap and largest step, early and late in the table")
    for where in (6, 20):
        low, high = table()
        low[where + 1:] += 60e6
        high[where + 1:] += 60e6
        found = osc.band_figures(low, high)
        assert found["band_step_max_mhz"] == pytest.approx(160.0)
        assert found["overlap_pct"] == pytest.approx((250 - 160) / 250 * 100)


def test_band_figures_only_count_bands_in_range():
    print("overlap outside 2.5 to 4.0 GHz is left out")
    low, high = table()
    low[-1] += 200e6
    high[-1] += 200e6
    assert high[-2] > 4.0e9 and low[-2] > 4.0e9
    found = osc.band_figures(low, high)
    assert found["overlap_pct"] == pytest.approx(60.0)


def test_band_figures_refuse_bad_tables():
    print("bad band tables")
    low, high = table()
    with pytest.raises(osc.MeasureError):
        osc.band_figures(low[:-1], high[:-1])
    swapped = low.copy()
    swapped[[3, 4]] = swapped[[4, 3]]
    with pytest.raises(osc.MeasureError):
        osc.band_figures(swapped, high)
    with pytest.raises(osc.MeasureError):
        osc.band_figures(high, low)
    broken = low.copy()
    broken[5] = np.nan
    with pytest.raises(osc.MeasureError):
        osc.band_figures(broken, high)


def test_point_frequency_known_answer_and_a_slow_ring():
    print("a 3 GHz ring and a 1.1 GHz ring in a 1.2 ns window")
    time, wave = sine(3e9, stop=6e-9)
    assert osc.point_frequency(time, wave, 0.35, 2.0e-9, 3.2e-9, 3) == pytest.approx(3e9, rel=1e-6)
    assert osc.point_frequency(time, wave, 0.35, 2.0e-9, 3.2e-9, 3, lenient=True) == pytest.approx(3e9, rel=1e-6)
    time, wave = sine(1.1e9, stop=6e-9, phase=0.4)
    with pytest.raises(osc.MeasureError):
        osc.point_frequency(time, wave, 0.35, 2.0e-9, 3.2e-9, 3)
    assert np.isnan(osc.point_frequency(time, wave, 0.35, 2.0e-9, 3.2e-9, 3, lenient=True))
    assert osc.point_frequency(time, wave, 0.35, 0.5e-9, 5.5e-9, 3) == pytest.approx(1.1e9, rel=1e-4)


def test_point_frequency_stopped_ring_is_zero_and_garbled_fails():
    print("a ring that stops before the window, and a garbled wave")
    time = np.arange(0.0, 6e-9, 1e-12)
    stopped = np.where(time < 1.0e-9, 0.35 + 0.3 * np.sin(2 * np.pi * 3e9 * time), 0.7)
    assert osc.point_frequency(time, stopped, 0.35, 2.0e-9, 3.2e-9, 3, lenient=True) == 0.0
    with pytest.raises(osc.MeasureError):
        osc.point_frequency(time, stopped, 0.35, 2.0e-9, 3.2e-9, 3)
    with pytest.raises(osc.MeasureError):
        osc.point_frequency(time, np.full_like(time, np.nan), 0.35, 2.0e-9, 3.2e-9, 3, lenient=True)
