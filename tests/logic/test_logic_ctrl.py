"""Run the ctrl cocotb bench under Icarus."""

import sys
from pathlib import Path

import pytest

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
BUILD = ROOT / "build" / "tests" / "logic"
sys.path.insert(0, str(HERE))

from cocotb_tools.runner import get_runner  # noqa: E402
from cocotb_tools.check_results import get_results  # noqa: E402

CASES = ["sign_transfer", "fine_rails", "reset_codes", "gear_steps", "ratio_changes", "lock_judgement",
         "divider_launch"]


@pytest.fixture(scope="module")
def runner():
    sources = sorted((ROOT / "rtl").glob("*.sv"))
    assert sources, "no RTL found in rtl/"
    icarus = get_runner("icarus")
    print(f"building ctrl_clock_tb from {len(sources)} RTL files", flush=True)
    icarus.build(
        sources=[HERE / "ctrl_clock_tb.sv", *sources],
        hdl_toplevel="ctrl_clock_tb",
        build_dir=BUILD / "ctrl_clock_tb",
        timescale=("1ps", "1ps"),
        always=True,
    )
    return icarus


@pytest.mark.parametrize("case", CASES)
def test_ctrl_bench(runner, case):
    print(f"running cocotb case {case}", flush=True)
    results = runner.test(
        hdl_toplevel="ctrl_clock_tb",
        test_module="ctrl_bench",
        testcase=case,
        build_dir=BUILD / "ctrl_clock_tb",
        test_dir=BUILD / "ctrl_clock_tb",
        results_xml=str(BUILD / "ctrl_clock_tb" / f"{case}.xml"),
        seed=1,
    )
    total, failed = get_results(results)
    print(f"{case}: {total} run, {failed} failed", flush=True)
    assert total == 1, f"{case} did not run"
    assert failed == 0
