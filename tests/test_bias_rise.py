"""Known answers of the band search bench's gate line record"""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import bias_rise  # noqa: E402

UA = 1e-6


def record(dip, rise=10e-9, stop=720e-9, base=1000 * UA):
    """Time and DAC current that falls by dip for 40 ns after rise and then rises 1% above base."""
    time = np.linspace(0, stop, 72001)
    current = np.full_like(time, base)
    current[(time > rise) & (time < rise + 40e-9)] -= dip
    current[time >= rise + 40e-9] *= 1.01
    return time, current


def test_table_gives_the_dip_and_the_tail_as_shares():
    print("current 40% low for 40 ns after the rise, then 1% high")
    time, current = record(400 * UA)
    settled, table = bias_rise.rise_table(time, current, 10e-9)
    assert settled == pytest.approx(1000 * UA, rel=1e-9)
    assert len(table) == 350
    assert table[0] == (0.0, pytest.approx(-0.4, rel=1e-2))
    assert table[10][1] == pytest.approx(-0.4, rel=1e-3)
    assert table[20][0] == pytest.approx(40e-9)
    assert table[20][1] == pytest.approx(0.01, rel=1e-3)
    assert table[-1][1] == pytest.approx(0.01, rel=1e-3)


def test_larger_dip_reads_larger():
    print("dips of 200 and 400 uA, in both orders")
    for first, second in ((200 * UA, 400 * UA), (400 * UA, 200 * UA)):
        _, one = bias_rise.rise_table(*record(first), 10e-9)
        _, two = bias_rise.rise_table(*record(second), 10e-9)
        assert one[0][1] / two[0][1] == pytest.approx(first / second, rel=1e-3)


def test_short_or_broken_record_fails():
    print("record that ends before the table, and a record with a gap of NaN")
    time, current = record(400 * UA, stop=500e-9)
    with pytest.raises(ValueError, match="outside the record"):
        bias_rise.rise_table(time, current, 10e-9)
    time, current = record(400 * UA)
    current[5000] = np.nan
    with pytest.raises(ValueError, match="not finite"):
        bias_rise.rise_table(time, current, 10e-9)
    with pytest.raises(ValueError, match="settled DAC current"):
        bias_rise.rise_table(time, -np.abs(record(0.0)[1]), 10e-9)
