"""Known answers of the vpref bench and the lock bench's decay fit"""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import lock  # noqa: E402
import vpref  # noqa: E402

FREQUENCY = np.logspace(3, 9, 121)


def far_end(resistance=5e3, stiff=100.0, capacitance=1e-12, filter_cap=212e-15):
    """Magnitudes at vp and vpref for 1 A into vp, and vpref's own impedance, of R and Cp on a stiff node."""
    s = 2j * np.pi * FREQUENCY
    own = 1 / (1 / stiff + s * capacitance)
    filter_ = resistance / (1 + s * resistance * filter_cap)
    return np.abs(filter_ + own), np.abs(own), np.abs(own)


def test_share_of_a_known_divider():
    print("vpref: share of R against a 100 ohm far end")
    vp, far, _ = far_end()
    low, high = vpref.share(FREQUENCY, vp, far)
    assert low == pytest.approx(100 / 5100, rel=1e-3)
    assert high > low


def test_share_needs_its_points():
    print("vpref: a sweep without 100 MHz fails")
    vp, far, _ = far_end()
    keep = ~np.isclose(FREQUENCY, 1e8)
    with pytest.raises(ValueError):
        vpref.share(FREQUENCY[keep], vp[keep], far[keep])


def test_share_needs_a_moving_vp():
    print("vpref: a dead vp fails")
    _, far, _ = far_end()
    with pytest.raises(ValueError):
        vpref.share(FREQUENCY, np.zeros_like(far), far)


def test_worst_impedance_finds_a_peak():
    print("vpref: the largest impedance up to 1 GHz")
    _, _, own = far_end()
    peak = own.copy()
    index = int(np.argmin(np.abs(FREQUENCY - 3e7)))
    peak[index] = 180.0
    worst, where = vpref.worst_impedance(FREQUENCY, peak)
    assert worst == pytest.approx(180.0)
    assert where == pytest.approx(FREQUENCY[index])


def test_worst_impedance_needs_the_whole_sweep():
    print("vpref: a sweep that stops short of 1 GHz fails")
    _, _, own = far_end()
    short = FREQUENCY < 5e8
    with pytest.raises(ValueError):
        vpref.worst_impedance(FREQUENCY[short], own[short])


def test_worst_impedance_refuses_nan():
    print("vpref: a NaN in the impedance fails")
    _, _, own = far_end()
    own[10] = np.nan
    with pytest.raises(ValueError):
        vpref.worst_impedance(FREQUENCY, own)


def test_decay_of_a_geometric_error():
    print("lock: decay of a geometric error, the cycles past the crossing ignored")
    late = -2e-12 * np.cos(np.arange(16))
    error = np.concatenate(([100e-12], 90e-12 * 0.82 ** np.arange(13), late))
    assert lock.decay_per_cycle(error) == pytest.approx(0.82, rel=1e-9)


def test_decay_skips_the_first_cycle():
    print("lock: the first cycle does not enter the fit")
    error = np.concatenate(([100e-12], 60e-12 * 0.7 ** np.arange(8), [-1e-12, 1e-12]))
    assert lock.decay_per_cycle(error) == pytest.approx(0.7, rel=1e-9)


def test_decay_needs_cycles_before_the_crossing():
    print("lock: a crossing in the third cycle leaves no fit")
    with pytest.raises(ValueError):
        lock.decay_per_cycle(np.array([100e-12, 50e-12, 10e-12, -5e-12, 2e-12, -1e-12]))


def test_cycle_means():
    print("lock: mean of a wave over each cycle")
    time = np.linspace(0, 4e-9, 4001)
    wave = np.where(time < 2e-9, 0.28, 0.30)
    means = lock.cycle_means(np.array([0, 1e-9, 2e-9, 3e-9]), time, wave)
    assert means == pytest.approx([0.28, 0.28, 0.30], abs=1e-4)
    with pytest.raises(ValueError):
        lock.cycle_means(np.array([0, 1e-15]), time, wave)
