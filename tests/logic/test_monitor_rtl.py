"""Frequency monitor of ctrl against the monitor's Python reference under Icarus."""

import math
import os
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

import cocotb
from cocotb.simtime import get_sim_time
from cocotb.triggers import First, ReadOnly, RisingEdge, Timer

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
BUILD = ROOT / "build" / "tests" / "logic" / "monitor_tb"
CASES = ROOT / "tests" / "cases" / "monitor_cases.toml"
sys.path.insert(0, str(ROOT))

from ridal import monitor  # noqa: E402

REF_PERIOD_FS = 4_000_000
RESET_HOLD_FS = 12_000_000
MODES = ("RESET", "SEARCH", "CALIBRATE", "ACQUIRE", "TRACK", "RELOCK", "FAIL")
PRESET = {"band": 16, "fine": 512, "icp": 16}

# Logic periods from a capture to its reading, as the loop bench takes them
EARLIEST, LATEST = monitor.READ_LATENCY
# Reference cycles from release to the first capture: two to arm, four to the first
ARM_CYCLES = 6


def load_cases():
    """Ratios, window phases and the window sequence, checked."""
    cases = tomllib.loads(CASES.read_text())
    ratios, phases, windows = cases.get("ratios"), cases.get("phase"), cases.get("window")
    if not ratios or not phases or not windows:
        raise ValueError(f"{CASES} needs ratios, [[phase]] and [[window]] entries")
    for phase in phases:
        if set(phase) != {"ref_phase", "release_cycles", "tree", "start"} or phase["start"] not in (
                "cold", "track", "acquire"):
            raise ValueError(f"{CASES}: bad phase {phase}")
        if not 0 <= phase["tree"] < 4 or phase["release_cycles"] % 1 == 0:
            raise ValueError(f"{CASES}: tree must be under 4 ring cycles and release off a reference edge: {phase}")
    for window in windows:
        if set(window) != {"code", "limits"} or not 0 <= window["code"] <= 7:
            raise ValueError(f"{CASES}: bad window {window}")
    return ratios, phases, windows


def value(handle):
    # read a settled signal, failing on x or z
    raw = handle.value
    if not raw.is_resolvable:
        raise AssertionError(f"{handle._name} is unknown: {raw}")
    return int(raw)


def even(fs):
    return 2 * round(fs / 2)


def window_limits(kind, ideal):
    """[mon_min, mon_max] around an ideal reading."""
    low, high = math.floor(ideal), math.ceil(ideal)
    if kind == "tight":
        return low, high
    if kind == "inside":
        return low - 1, high + 1
    if kind == "above":
        return 0, low - 1
    if kind == "below":
        return high + 1, 1023
    raise ValueError(f"unknown limits {kind!r}")


def plan(windows, ratio):
    """Code, effective code, cycles and limits of each window in turn."""
    planned = []
    for window in windows:
        effective = min(window["code"], monitor.LARGEST_CODE)
        cycles = monitor.window_cycles(effective)
        planned.append({"code": window["code"], "effective": effective, "cycles": cycles,
                        "limits": window_limits(window["limits"], cycles * ratio / 8)})
    return planned


async def record_captures(tb, since, captures):
    # time and held word of every capture in the reference domain
    front = tb.dut.counter.front
    while True:
        await front.toggle.value_change
        await ReadOnly()
        now = get_sim_time("fs")
        if now > since:
            captures.append((now, value(front.held_rise), value(front.held_fall), value(front.held_state)))


def sample(tb):
    dut = tb.dut
    return {"reset": value(dut.reset), "loaded": value(dut.monitor.loaded), "primed": value(dut.monitor.primed),
            "remaining": value(dut.monitor.remaining), "count": value(tb.mon_count), "flag": value(tb.mon_flag),
            "mode": value(dut.mode)}


def write_window(tb, entry):
    tb.mon_win.value = entry["code"]


def write_limits(tb, entry):
    tb.mon_min.value, tb.mon_max.value = entry["limits"]


async def run_case(tb, ratio, phase, windows):
    """Reset once, read every window of the sequence and judge it against the reference."""
    half = even(REF_PERIOD_FS / ratio / 2)
    period = 2 * half
    exact = REF_PERIOD_FS / period
    div8_period = 8 * period
    planned = plan(windows, exact)
    problems = []

    # stop the clocks and hold reset
    tb.restart.value = 1
    tb.rst_n.value = 0
    tb.preset_en.value = phase["start"] != "cold"
    tb.preset_track.value = phase["start"] == "track"
    tb.preset_band.value, tb.preset_fine.value, tb.preset_icp.value = (PRESET[key] for key in ("band", "fine", "icp"))
    write_window(tb, planned[0])
    write_limits(tb, planned[0])
    await Timer(RESET_HOLD_FS, unit="fs")
    await ReadOnly()
    if value(tb.mon_count) != 0 or value(tb.mon_flag) != 0:
        problems.append(f"reset without a clock reads {value(tb.mon_count)}, flag {value(tb.mon_flag)}")

    # start the ring on an even femtosecond, the reference on odd ones
    await Timer(1, unit="fs")
    tb.ring_half.value = half
    tb.tree_delay.value = even(phase["tree"] * period)
    ref_delay = int(phase["ref_phase"] * div8_period) | 1
    tb.ref_delay.value = ref_delay
    if get_sim_time("fs") % 2:
        await Timer(1, unit="fs")
    start = get_sim_time("fs")
    tb.restart.value = 0
    release = start + ref_delay + even(phase["release_cycles"] * REF_PERIOD_FS)
    captures = []
    recorder = cocotb.start_soon(record_captures(tb, release, captures))
    await Timer(release - start, unit="fs")
    tb.rst_n.value = 1

    # read every logic cycle until the last window closes
    total = sum(entry["cycles"] for entry in planned)
    deadline = release + (ARM_CYCLES + 4 + total) * REF_PERIOD_FS + 2 * LATEST * div8_period
    previous = None
    opened = None
    closes = []
    modes = []
    while len(closes) < len(planned):
        timeout = Timer(max(deadline - get_sim_time("fs"), 1), unit="fs")
        fired = await First(RisingEdge(tb.clk_div8), timeout)
        if fired is timeout:
            problems.append(f"{len(closes)} of {len(planned)} windows closed by {deadline / 1e6:.1f} ns")
            break
        await ReadOnly()
        now = get_sim_time("fs")
        state = sample(tb)
        mode = MODES[state["mode"]] if state["mode"] < len(MODES) else f"code{state['mode']}"
        if not modes or modes[-1] != mode:
            modes.append(mode)
        writes = []

        # the registers before this edge tell what it did
        acted = previous is not None and not previous["reset"] and previous["loaded"]
        if acted and not previous["primed"]:
            word = (value(tb.dut.counter.word_rise), value(tb.dut.counter.word_fall),
                    value(tb.dut.counter.word_state))
            matches = [time for time, *held in captures if tuple(held) == word]
            if len(matches) != 1:
                problems.append(f"first window's word {word} matches {len(matches)} captures")
                break
            opened = matches[0]
            writes.append((write_window, planned[1] if len(planned) > 1 else planned[0]))
        elif acted and previous["remaining"] == 1:
            closes.append((now, state["count"], state["flag"]))
            if len(closes) + 1 < len(planned):
                writes.append((write_window, planned[len(closes) + 1]))
            if len(closes) < len(planned):
                writes.append((write_limits, planned[len(closes)]))
        elif previous is not None and (state["count"], state["flag"]) != (previous["count"], previous["flag"]):
            problems.append(f"reading moved from {previous['count']} to {state['count']} at {now / 1e6:.3f} ns "
                            "with no window closing")
        if opened is None and (state["count"], state["flag"]) != (0, 0):
            problems.append(f"reading {state['count']}, flag {state['flag']} before the first window")
        previous = state

        # leave the read-only phase before writing
        if writes:
            await Timer(1, unit="fs")
            for write, entry in writes:
                write(tb, entry)
    recorder.cancel()
    await Timer(1, unit="fs")

    # captures where the loop bench's model of front_ref puts them
    refs = start + ref_delay + REF_PERIOD_FS * np.arange(int((deadline - start) / REF_PERIOD_FS) + 2)
    modelled = monitor.capture_edges(refs.astype(float), float(release))
    times = [time for time, *_ in captures]
    if not times or list(modelled[:len(times)]) != times:
        problems.append(f"captures at {[time / 1e6 for time in times[:3]]} ns, "
                        f"monitor.capture_edges gives {[time / 1e6 for time in modelled[:3]]} ns")

    # the reference from the capture edge that opened the first window
    expected = []
    if opened is not None:
        if not times or opened != times[0]:
            problems.append(f"first window opened at the capture of {opened / 1e6:.3f} ns, not the first after "
                            f"release")
        div8 = start + half + 16 * half * np.arange(int((deadline - start) / div8_period) + 2)
        bound = opened
        for index, entry in enumerate(planned):
            refs = bound + REF_PERIOD_FS * np.arange(entry["cycles"] + 1)
            reading = monitor.monitor(refs.astype(float), div8.astype(float), entry["effective"], *entry["limits"])
            expected.append((int(refs[-1]), int(reading.counts[0]), bool(reading.flags[0])))
            bound = int(refs[-1])

    # each reading, its flag and its time against the reference
    for index, ((close, count, flag), (time, got, got_flag)) in enumerate(zip(expected, closes)):
        entry = planned[index]
        if (got, bool(got_flag)) != (count, flag):
            problems.append(f"window {index} (code {entry['code']}, limits {entry['limits']}) reads {got}, flag "
                            f"{got_flag}, the reference {count}, flag {int(flag)}")
        if not close + EARLIEST * div8_period < time <= close + LATEST * div8_period:
            problems.append(f"window {index} closed at {close / 1e6:.3f} ns, its reading came at {time / 1e6:.3f} ns")
    summary = (f"ratio {exact:.4f}, ref phase {phase['ref_phase']}, release {phase['release_cycles']} cycles, "
               f"tree {phase['tree']}, {phase['start']}: readings {[got for _, got, _ in closes]}, "
               f"reference {[count for _, count, _ in expected]}, flags {''.join(str(flag) for _, _, flag in closes)}, "
               f"modes {'>'.join(modes)}")
    return summary, problems, closes, planned


@cocotb.test()
async def monitor_sweep(tb):
    """Every window phase and the window sequence at one ring frequency."""
    ratios, phases, windows = load_cases()
    ratio = float(os.environ["MONITOR_RATIO"])
    if ratio not in ratios:
        raise ValueError(f"ratio {ratio} is not in {CASES}")
    tb._log.info(f"ring at {ratio} times the reference, {len(phases)} phases, {len(windows)} windows each")

    misses = []
    sides = {"high": 0, "low": 0, "clear": 0}
    for phase in phases:
        summary, problems, closes, planned = await run_case(tb, ratio, phase, windows)
        tb._log.info(summary)
        for problem in problems:
            misses.append(f"{summary.split(':')[0]}: {problem}")
            tb._log.error(misses[-1])
        for (_, got, flag), entry in zip(closes, planned):
            low, high = entry["limits"]
            side = "clear" if not flag else "high" if got > high else "low" if got < low else "clear"
            sides[side] += 1
    tb._log.info(f"monitor_flags = {sides['high']} above, {sides['low']} below, {sides['clear']} clear")
    tb._log.info(f"monitor_misses = {len(misses)}")
    assert not misses, f"{len(misses)} misses, first {misses[0]}"
    assert sides["high"] and sides["low"] and sides["clear"], f"flag sides not all seen: {sides}"


@pytest.fixture(scope="module")
def runner():
    from cocotb_tools.runner import get_runner

    sources = sorted((ROOT / "rtl").glob("*.sv"))
    assert sources, "no RTL found in rtl/"
    icarus = get_runner("icarus")
    print("building monitor_tb", flush=True)
    icarus.build(
        sources=[ROOT / "tests" / "cases" / "monitor_tb.sv", *sources],
        hdl_toplevel="monitor_tb",
        build_dir=BUILD,
        timescale=("1fs", "1fs"),
        always=True,
    )
    return icarus


@pytest.mark.parametrize("ratio", load_cases()[0])
def test_monitor(runner, ratio):
    from cocotb_tools.check_results import get_results

    print(f"running monitor_sweep at {ratio} times the reference", flush=True)
    results = runner.test(
        hdl_toplevel="monitor_tb",
        test_module="test_monitor_rtl",
        testcase="monitor_sweep",
        build_dir=BUILD,
        test_dir=BUILD,
        extra_env={"MONITOR_RATIO": str(ratio)},
        results_xml=str(BUILD / f"monitor_{ratio}.xml"),
        seed=1,
    )
    total, failed = get_results(results)
    print(f"ratio {ratio}: {total} run, {failed} failed", flush=True)
    assert total == 1, f"monitor_sweep did not run at {ratio}"
    assert failed == 0
