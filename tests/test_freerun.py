"""Freerun case bench helpers"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import freerun  # noqa: E402


def test_difference_of_a_known_pair():
    print("freerun: 3.996 GHz against 4.000 GHz reads -0.1%, and the swapped pair +0.1001%")
    assert freerun.difference_pct(3.996e9, 4.0e9) == pytest.approx(-0.1, abs=1e-9)
    assert freerun.difference_pct(4.0e9, 3.996e9) == pytest.approx(0.4 / 3.996, abs=1e-9)


@pytest.mark.parametrize("loop_hz, chain_hz", [(float("nan"), 4e9), (4e9, 0.0), (0.0, 4e9), (4e9, float("inf"))])
def test_difference_refuses_a_missing_frequency(loop_hz, chain_hz):
    with pytest.raises(ValueError):
        freerun.difference_pct(loop_hz, chain_hz)


def test_cold_corner_runs_at_the_smaller_step():
    class Corner:
        temp = -40
    assert freerun.held_step(Corner) == freerun.COLD_STEP
    Corner.temp = 25
    assert freerun.held_step(Corner) == freerun.LOOP_STEP
