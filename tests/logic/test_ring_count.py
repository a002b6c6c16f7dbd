"""Ring-cycle counts of ring_count against a free-running ring under Icarus."""

import os
import random
import sys
from pathlib import Path

import pytest

import cocotb
from cocotb.simtime import get_sim_time
from cocotb.triggers import First, ReadOnly, RisingEdge, Timer

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
BUILD = ROOT / "build" / "tests" / "logic" / "ring_count_tb"
sys.path.insert(0, str(HERE))

RING_GHZ = [2.3, 2.35, 2.45, 3.2, 4.0, 4.4]
TREE_CYCLES = [0.0, 1.0, 2.0, 3.5]
SPREAD_PHASES = 32
REF_PERIOD_FS = 4_000_000
TICKS_PER_CASE = 16
SEED = 20261221
SOURCES = ["ring_count.sv", "gray_count.sv", "front_ref.sv", "toggle_sync.sv", "reset_sync.sv"]


def value(handle):
    # read a settled signal, failing on x or z
    raw = handle.value
    if not raw.is_resolvable:
        raise AssertionError(f"{handle._name} is unknown: {raw}")
    return int(raw)


def even(fs):
    return 2 * round(fs / 2)


def reference_phases(period_fs, tree_fs, rng):
    """Offsets of the reference edge after the ring edge entering 0001, in odd femtoseconds."""
    span = 8 * period_fs
    # Spread over the eight ring cycles of div8, one draw a slot
    spread = [int((slot + rng.random()) * span / SPREAD_PHASES) | 1 for slot in range(SPREAD_PHASES)]

    # Add a femtosecond either side of the k = 7/0 and 3/4 edges and of clk_div8's own edges
    # Ring and clk_div8 edges fall on even femtoseconds and reference edges on odd ones,
    # so the simulator never has to order two clocks in one time step.
    near = []
    for edge in (0, 4 * period_fs, tree_fs, tree_fs + 4 * period_fs):
        near += [(edge + 1) % span, (edge - 1) % span]
    return spread + near


async def run_case(tb, half_fs, tree_fs, phase_fs):
    """Reset once and collect TICKS_PER_CASE delivered counts with their times."""
    period_fs = 2 * half_fs
    # stop the clocks and hold reset
    tb.restart.value = 1
    tb.rst_n.value = 0
    await Timer(12, unit="ns")
    problems = []
    if value(tb.tick) != 0 or value(tb.cycles) != 0:
        problems.append(f"reset outputs tick {value(tb.tick)} cycles {value(tb.cycles)}")

    # set the clocks and start on an even femtosecond
    tb.ring_half.value = half_fs
    tb.tree_delay.value = tree_fs
    tb.ref_delay.value = half_fs + phase_fs
    if get_sim_time("fs") % 2:
        await Timer(1, unit="fs")
    start = get_sim_time("fs")
    tb.restart.value = 0

    # release rst_n a quarter reference period after an edge, on an odd femtosecond
    first_ref = start + half_fs + phase_fs
    release = first_ref + 2 * REF_PERIOD_FS + REF_PERIOD_FS // 4
    await Timer(release - start, unit="fs")
    tb.rst_n.value = 1

    # collect the delivered counts
    limit = 12 * REF_PERIOD_FS + 6 * 8 * period_fs
    counts, times = [], []
    while len(counts) < TICKS_PER_CASE:
        timeout = Timer(limit, unit="fs")
        fired = await First(RisingEdge(tb.tick), timeout)
        if fired is timeout:
            problems.append(f"no tick within {limit / 1e6:.1f} ns after count {len(counts)}")
            break
        await ReadOnly()
        counts.append(value(tb.cycles))
        times.append(get_sim_time("fs"))
    await Timer(1, unit="fs")
    return counts, [release] + times, problems


def judge(counts, times, period_fs):
    """Every count within 1 of 4 f/f_ref, every four in a row within 1 of 16 f/f_ref."""
    per_tick = 4 * REF_PERIOD_FS / period_fs
    problems = []
    worst = [0.0, 0.0]
    for index, count in enumerate(counts):
        error = count - per_tick
        worst[0] = max(worst[0], abs(error))
        if abs(error) > 1:
            problems.append(f"count {index} reads {count} against {per_tick:.3f}")
    for index in range(len(counts) - 3):
        window = sum(counts[index:index + 4])
        error = window - 4 * per_tick
        worst[1] = max(worst[1], abs(error))
        if abs(error) > 1:
            problems.append(f"window {index} reads {window} against {4 * per_tick:.3f}")
    total = sum(counts)
    if abs(total - len(counts) * per_tick) > 1:
        problems.append(f"all {len(counts)} counts sum to {total} against {len(counts) * per_tick:.3f}")

    # Check the tick spacing, one logic period of synchroniser spread allowed
    logic_fs = 8 * period_fs
    first_limit = 11 * REF_PERIOD_FS + 6 * logic_fs
    if times[1] - times[0] > first_limit:
        problems.append(f"first count {(times[1] - times[0]) / 1e6:.2f} ns after release")
    for earlier, later in zip(times[1:], times[2:]):
        if abs(later - earlier - 4 * REF_PERIOD_FS) > logic_fs:
            problems.append(f"ticks {(later - earlier) / 1e6:.3f} ns apart")
    return problems, worst


@cocotb.test()
async def ring_sweep(tb):
    """Sweep the clock-tree delay and the reference phase at one ring frequency."""
    ghz = float(os.environ["RING_GHZ"])
    half_fs = even(1e6 / ghz / 2)
    period_fs = 2 * half_fs
    rng = random.Random(SEED + round(ghz * 1000))
    per_tick = 4 * REF_PERIOD_FS / period_fs
    tb._log.info(f"ring {1e6 / period_fs:.4f} GHz, {per_tick:.3f} ring cycles a tick")

    # start from an asserted reset
    tb.rst_n.value = 1
    await Timer(1, unit="ns")
    tb.rst_n.value = 0
    await Timer(1, unit="ns")
    tb.watch.value = 1

    misses = []
    cases = 0
    for tree in TREE_CYCLES:
        tree_fs = even(tree * period_fs)
        seen = set()
        worst = [0.0, 0.0]
        phases = reference_phases(period_fs, tree_fs, rng)
        for phase_fs in phases:
            counts, times, problems = await run_case(tb, half_fs, tree_fs, phase_fs)
            found, case_worst = judge(counts, times, period_fs)
            problems += found
            seen.update(counts)
            worst = [max(a, b) for a, b in zip(worst, case_worst)]
            cases += 1
            for problem in problems:
                misses.append(f"tree {tree} phase {phase_fs} fs: {problem}")
                tb._log.error(misses[-1])
        tb._log.info(f"tree {tree} ring cycles: {len(phases)} phases, counts {sorted(seen)}, "
                     f"worst error {worst[0]:.3f} a count and {worst[1]:.3f} a window of 4")

    unknown = value(tb.unknown_outputs)
    long_ticks = value(tb.long_ticks)
    tb._log.info(f"ring_count_cases = {cases}")
    tb._log.info(f"ring_count_misses = {len(misses)}, unknown outputs {unknown}, long ticks {long_ticks}")
    assert unknown == 0, f"{unknown} samples of tick or cycles unknown"
    assert long_ticks == 0, f"tick held {long_ticks} times for more than one logic cycle"
    assert not misses, f"{len(misses)} misses, first {misses[0]}"


@pytest.fixture(scope="module")
def runner():
    from cocotb_tools.runner import get_runner

    icarus = get_runner("icarus")
    print("building ring_count_tb", flush=True)
    icarus.build(
        sources=[HERE / "ring_count_tb.sv", *(ROOT / "rtl" / name for name in SOURCES)],
        hdl_toplevel="ring_count_tb",
        build_dir=BUILD,
        timescale=("1fs", "1fs"),
        always=True,
    )
    return icarus


@pytest.mark.parametrize("ghz", RING_GHZ)
def test_ring_count(runner, ghz):
    from cocotb_tools.check_results import get_results

    print(f"running ring_sweep at {ghz} GHz", flush=True)
    results = runner.test(
        hdl_toplevel="ring_count_tb",
        test_module="test_ring_count",
        testcase="ring_sweep",
        build_dir=BUILD,
        test_dir=BUILD,
        extra_env={"RING_GHZ": str(ghz)},
        results_xml=str(BUILD / f"ring_{ghz}.xml"),
        seed=1,
    )
    total, failed = get_results(results)
    print(f"{ghz} GHz: {total} run, {failed} failed", flush=True)
    assert total == 1, f"ring_sweep did not run at {ghz} GHz"
    assert failed == 0
