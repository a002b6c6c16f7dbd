"""Known answers of the bias cold-start bench"""

import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import bias_start  # noqa: E402
from ridal import spice  # noqa: E402

UA = 1e-6
NA = 1e-9


def record(jump, fall=192e-9, stop=392e-9, base=600 * UA):
    """Time, bias_fast and ring current of a cold start whose current moves by jump once bias_fast falls."""
    time = np.linspace(0, stop, 39201)
    fast = np.where(time < fall, 0.7, 0.0)
    ramp = (time > fall - 10e-12) & (time < fall + 10e-12)
    fast[ramp] = 0.7 * (fall + 10e-12 - time[ramp]) / 20e-12
    fast[time < 10e-9] = 0.7 * time[time < 10e-9] / 10e-9
    current = base + np.where(time > fall, jump * (1 - np.exp(-(time - fall) / 5e-9)), 0.0)
    return time, fast, current


def test_fine_code_of_a_known_span():
    print("bias_start: one fine code from a span of 1023 codes of 30 nA")
    zero = 600 * UA
    assert bias_start.fine_code(zero, zero + 1023 * 30 * NA) == pytest.approx(30 * NA, rel=1e-12)


def test_fine_code_doubles_with_its_span():
    print("bias_start: twice the span gives twice the code")
    zero = 600 * UA
    one = bias_start.fine_code(zero, zero + 1023 * 30 * NA)
    assert bias_start.fine_code(zero, zero + 2 * 1023 * 30 * NA) == pytest.approx(2 * one, rel=1e-12)


def test_fine_code_refuses_swapped_ends():
    print("bias_start: fine 0 above fine 1023 fails")
    with pytest.raises(ValueError):
        bias_start.fine_code(630 * UA, 600 * UA)
    with pytest.raises(ValueError):
        bias_start.fine_code(600 * UA, np.nan)


def test_settle_of_a_known_shortfall():
    print("bias_start: 0.18 uA short of 600 uA is 0.03%, on either side")
    assert bias_start.settle_pct(599.82 * UA, 600 * UA) == pytest.approx(0.03, rel=1e-9)
    assert bias_start.settle_pct(600.18 * UA, 600 * UA) == pytest.approx(0.03, rel=1e-9)
    assert bias_start.settle_pct(599.64 * UA, 600 * UA) == pytest.approx(0.06, rel=1e-9)


def test_settle_refuses_a_dead_reference():
    print("bias_start: a settled current of zero or NaN fails")
    with pytest.raises(ValueError):
        bias_start.settle_pct(1 * UA, 0.0)
    with pytest.raises(ValueError):
        bias_start.settle_pct(np.nan, 600 * UA)


def test_bypass_step_of_a_known_jump():
    print("bias_start: a jump of 45 nA, settled within 100 ns, read in full and with its sign")
    time, fast, current = record(45 * NA)
    fall = bias_start.bypass_fall(time, fast, 0.35, 10e-9)
    assert fall == pytest.approx(192e-9, abs=1e-12)
    assert bias_start.bypass_step(time, current, fall) == pytest.approx(45 * NA, rel=1e-6)
    time, fast, current = record(-90 * NA)
    assert bias_start.bypass_step(time, current, fall) == pytest.approx(-90 * NA, rel=1e-6)


def test_mean_removes_step_to_step_ringing():
    print("bias_start: a current that alternates by 1 uA from one step to the next reads as its mean")
    time = np.arange(0, 20e-9, 0.1e-9)
    ringing = 600 * UA + np.where(np.arange(time.size) % 2, 0.5 * UA, -0.5 * UA)
    assert bias_start.mean_before(time, ringing, 15e-9) == pytest.approx(600 * UA, abs=0.06 * UA)
    assert abs(bias_start.value_at(time, ringing, 15e-9) - 600 * UA) > 0.4 * UA


def test_mean_of_a_ramp_is_its_midpoint():
    print("bias_start: the mean over the last 1 ns of a ramp is its value 0.5 ns earlier")
    time = np.linspace(0, 20e-9, 401)
    ramp = 600 * UA + time * 1e3
    assert bias_start.mean_before(time, ramp, 15e-9) == pytest.approx(600 * UA + 14.5e-9 * 1e3, rel=1e-9)


def test_mean_wants_enough_steps_inside_the_record():
    print("bias_start: a window with too few steps, or past the record, fails")
    time = np.linspace(0, 20e-9, 41)
    flat = np.full_like(time, 600 * UA)
    with pytest.raises(ValueError):
        bias_start.mean_before(time, flat, 15e-9)
    time = np.linspace(0, 20e-9, 401)
    flat = np.full_like(time, 600 * UA)
    with pytest.raises(ValueError):
        bias_start.mean_before(time, flat, 25e-9)
    with pytest.raises(ValueError):
        bias_start.mean_before(time, flat, 0.5e-9)


def test_bypass_fall_skips_the_ramp_and_wants_one_fall():
    print("bias_start: the ramp is not a fall, and a second fall fails")
    time, fast, _ = record(0.0)
    assert bias_start.bypass_fall(time, fast, 0.35, 10e-9) == pytest.approx(192e-9, abs=1e-12)
    twice = fast.copy()
    twice[(time > 100e-9) & (time < 120e-9)] = 0.0
    with pytest.raises(ValueError):
        bias_start.bypass_fall(time, twice, 0.35, 10e-9)
    with pytest.raises(ValueError):
        bias_start.bypass_fall(time, np.full_like(time, 0.7), 0.35, 10e-9)


def test_value_at_refuses_a_short_or_garbled_record():
    print("bias_start: a read past the record's end, a NaN or a repeated time fails")
    time, _, current = record(0.0, stop=250e-9)
    with pytest.raises(ValueError):
        bias_start.value_at(time, current, 292e-9)
    garbled = current.copy()
    garbled[100] = np.nan
    with pytest.raises(ValueError):
        bias_start.value_at(time, garbled, 100e-9)
    repeated = time.copy()
    repeated[101] = repeated[100]
    with pytest.raises(ValueError):
        bias_start.value_at(repeated, current, 100e-9)


def test_currents_need_every_point():
    print("bias_start: a missing or negative operating point fails")
    measures = {f"i_{name}": 600 * UA for name, _, _ in bias_start.POINTS}
    assert bias_start.currents(measures)["filtered"] == pytest.approx(600 * UA)
    lost = dict(measures)
    del lost["i_fine_full"]
    with pytest.raises(ValueError):
        bias_start.currents(lost)
    with pytest.raises(ValueError):
        bias_start.currents({**measures, "i_bypassed": -600 * UA})


def test_temperature_read_from_the_log():
    print("bias_start: the log's analysis temperature must be the one asked for")
    log = "Doing analysis at TEMP = 125.000000 and TNOM = 27.000000\n" * 4
    bias_start.check_temperature(log, 125.0)
    with pytest.raises(spice.SimulationError):
        bias_start.check_temperature(log, 25.0)
    with pytest.raises(spice.SimulationError):
        bias_start.check_temperature(log + "Doing analysis at TEMP = 25.000000 and TNOM = 27.000000\n", 125.0)
    with pytest.raises(spice.SimulationError):
        bias_start.check_temperature("Circuit: * bias_start_hot\n", 125.0)


def test_hot_corner_replaces_the_one_temperature(tmp_path):
    print("bias_start: the hot header holds .temp 125 alone, and two .temp lines fail")
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.temp 25\n.param vdd=0.7\n")
    corner = spice.Corner("tt", 0.7, 25.0, 1.0, 1.0, 1.0, 16, header, tmp_path / "cells.spice", tmp_path)
    hot = bias_start.hot_corner(corner)
    text = hot.header.read_text()
    assert re.findall(r"^\.temp .*$", text, re.M) == [".temp 125"]
    assert hot.temp == 125.0 and hot.folder != corner.folder
    header.write_text("* tt\n.temp 25\n.temp 27\n")
    with pytest.raises(spice.SimulationError):
        bias_start.hot_corner(corner)


def test_wait_matches_the_sequencer():
    print("bias_start: the wait is the logic's SETTLE_TICKS ticks of four 4 ns reference cycles, 24 ticks in 384 ns")
    for name in ("ctrl.sv", "sequencer.sv"):
        text = (ROOT / "rtl" / name).read_text()
        ticks = re.search(r"parameter\s+int\s+SETTLE_TICKS\s*=\s*(\d+)", text)
        assert ticks and int(ticks.group(1)) == bias_start.SETTLE_TICKS, name
    capture = (ROOT / "rtl" / "front_ref.sv").read_text()
    assert re.search(r"logic \[1:0\]\s+phase;", capture) and "phase == 2'd3" in capture
    assert bias_start.SETTLE_TICKS == 24
    assert bias_start.BIAS_WAIT_NS == pytest.approx(384.0)
