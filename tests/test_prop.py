"""Proportional node measurements"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import prop  # noqa: E402


def single_pole(frequency, resistance, pole):
    return resistance / np.sqrt(1 + (frequency / pole) ** 2)


def test_pole_of_an_rc_node():
    frequency = np.logspace(6, 10, 161)
    found = prop.pole(frequency, single_pole(frequency, 5e3, 150e6))
    assert found == pytest.approx(150e6, rel=0.01)


def test_pole_tells_a_factor_of_two():
    frequency = np.logspace(6, 10, 161)
    low = prop.pole(frequency, single_pole(frequency, 5e3, 75e6))
    high = prop.pole(frequency, single_pole(frequency, 5e3, 150e6))
    assert high / low == pytest.approx(2, rel=0.02)


def test_pole_needs_a_fall_within_the_sweep():
    frequency = np.logspace(6, 8, 81)
    with pytest.raises(ValueError):
        prop.pole(frequency, single_pole(frequency, 5e3, 1e9))


def test_pole_refuses_a_garbled_sweep():
    frequency = np.logspace(6, 10, 161)
    magnitude = single_pole(frequency, 5e3, 150e6)
    magnitude[40] = np.nan
    with pytest.raises(ValueError):
        prop.pole(frequency, magnitude)
    with pytest.raises(ValueError):
        prop.pole(frequency[::-1], magnitude[::-1])


def clamp_sweep(threshold_sink, resistance=5e3, gm=700e-6, vpref_level=0.4):
    """A follower that takes every sunk current above threshold_sink."""
    sink = np.linspace(0, 100e-6, 201)
    through_r = np.minimum(sink, threshold_sink)
    vp = vpref_level - through_r * resistance
    ring = -gm * (vpref_level - vp)
    return sink, vp, np.full_like(sink, vpref_level), ring


def test_clamp_threshold_known_answer():
    sink, vp, vpref_level, ring = clamp_sweep(10e-6)
    rise, held, sunk = prop.clamp(sink, vp, vpref_level, ring, 5e3)
    # the follower reaches its 1 uA on-current 1 uA past the threshold
    assert sunk == pytest.approx(11e-6, abs=0.3e-6)
    assert rise == pytest.approx(700e-6 * 5e3 * 10e-6, rel=0.02)
    assert held == pytest.approx(rise, rel=0.02)


def test_clamp_threshold_tells_a_factor_of_two():
    low = prop.clamp(*clamp_sweep(10e-6), 5e3)[0]
    high = prop.clamp(*clamp_sweep(20e-6), 5e3)[0]
    assert high / low == pytest.approx(2, rel=0.05)


def test_clamp_that_never_acts_fails():
    with pytest.raises(ValueError):
        prop.clamp(*clamp_sweep(200e-6), 5e3)


def test_clamp_refuses_a_falling_sweep():
    sink, vp, vpref_level, ring = clamp_sweep(10e-6)
    with pytest.raises(ValueError):
        prop.clamp(sink[::-1], vp[::-1], vpref_level, ring[::-1], 5e3)
