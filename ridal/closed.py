"""Closed loop of ctrl and the plant."""

import copy
import json
import shutil
import sys
import threading
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
TOP = "loop_tb"
CASE_MODULE = "logic_cases"
CASE_TEST = "closed_case"
GAINS_FILE = ROOT / "tests" / "cases" / "logic_gains.toml"
BANDS = 32
FINE_TOP = 1023

_built = {}
_building = threading.Lock()


class ClosedError(RuntimeError):
    pass


def _sources():
    sources = sorted((ROOT / "rtl").glob("*.sv"))
    if not sources:
        raise ClosedError("no RTL in rtl/")
    return [BENCHES / f"{TOP}.sv", *sources]


def build(folder):
    """Compile the closed-loop top into folder once per process and return the runner."""
    folder = Path(folder).resolve()
    with _building:
        if folder not in _built:
            _built[folder] = _compile(folder)
        return _built[folder]


def _compile(folder):
    from cocotb_tools.runner import get_runner

    # The runner hands its own sys.path to the simulator as PYTHONPATH
    for path in (str(BENCHES), str(ROOT)):
        if path not in sys.path:
            sys.path.insert(0, path)

    # Build with Icarus into the folder's own sim_build
    runner = get_runner("icarus")
    sim_build = folder / "sim_build"
    sim_build.mkdir(parents=True, exist_ok=True)
    log = sim_build / "build.log"
    print(f"closed: building {TOP} into {sim_build}", flush=True)
    try:
        runner.build(sources=_sources(), hdl_toplevel=TOP, build_dir=sim_build,
                     timescale=("1ps", "1ps"), always=True, log_file=log)
    except (RuntimeError, SystemExit) as error:
        tail = log.read_text()[-3000:] if log.exists() else ""
        raise ClosedError(f"building {TOP} failed ({error}):\n{tail}") from error
    return runner


def _failed(name, reason, **figures):
    return {"name": name, "passed": False, "misses": [reason], **figures}


def run_case(name, gains, folder, seed, **settings):
    """Run one closed-loop case under cocotb and return its judged figures.

    A crash, a time-out in simulated time or a missing result is a failure.
    """
    return run_batch(name, gains, folder, [dict(name=name, seed=seed, **settings)])[name]


def run_batch(label, gains, folder, cases):
    """Run cases one after another in one simulator run and return their results by name.

    Each case is a dict of settings with its name, kind and seed. Every case
    resets ctrl and starts its own plant, but within one simulation, so its
    figures can differ from the same case run alone: a relock 16 to 15 at
    slow with doubled wires took 0.837 us second in a batch and 1.036 us alone.
    """
    folder = Path(folder).resolve()
    batch_dir = folder / "cases" / label
    if batch_dir.exists():
        shutil.rmtree(batch_dir)
    batch_dir.mkdir(parents=True)

    # Write the gains and the settings for the cocotb module
    gains_path = batch_dir / "gains.json"
    gains_path.write_text(gains.to_json())
    listing = []
    for case in cases:
        listing.append({**case, "seed": int(case["seed"]), "result": str(batch_dir / f"{case['name']}.json")})
    case_path = batch_dir / "cases.json"
    case_path.write_text(json.dumps({"cases": listing}, indent=1))
    return run_files(label, gains_path, case_path, folder)


def _read_result(name, path, log):
    # a missing or broken result file is a failure
    if not path.exists():
        return _failed(name, f"no result written, log {log}")
    try:
        result = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        return _failed(name, f"unreadable result ({error})")
    if "passed" not in result:
        return _failed(name, "result without a verdict", **result)
    result["passed"] = bool(result["passed"]) and not result.get("error")
    return result


def run_files(label, gains_path, case_path, folder):
    """Run the cocotb module on a gains file and a case file already written; results by case name."""
    folder = Path(folder).resolve()
    listing = json.loads(Path(case_path).read_text())
    cases = listing.get("cases", [listing])
    run_dir = Path(case_path).parent
    log = run_dir / "sim.log"
    # A runner keeps each test's settings on itself, so every run takes its own
    # copy, and cases can run in threads side by side.
    runner = copy.copy(build(folder))

    # Run the one cocotb test with the files named in the environment, BLAS on one thread
    environment = {"RIDAL_GAINS": str(gains_path), "RIDAL_CASE": str(case_path), "OPENBLAS_NUM_THREADS": "1",
                   "OMP_NUM_THREADS": "1"}
    crash = None
    try:
        runner.test(test_module=CASE_MODULE, hdl_toplevel=TOP, testcase=CASE_TEST,
                    build_dir=folder / "sim_build", test_dir=run_dir, extra_env=environment,
                    results_xml=str(run_dir / "results.xml"), seed=cases[0].get("seed", 1), log_file=log)
    except (RuntimeError, SystemExit) as error:
        crash = error

    # Read every result, a case without one having failed
    results = {}
    for case in cases:
        result = _read_result(case["name"], Path(case["result"]), log)
        if crash is not None and not Path(case["result"]).exists():
            result["misses"] = [f"simulation did not finish ({crash}), log {log}"]
        results[case["name"]] = result
    return results


def cold_lock(gains, ratio, folder, seed, **settings):
    """Cold start at ratio, timed from reset release to lock high with the phase settled."""
    name = settings.pop("name", f"cold_{gains.corner}_{ratio}")
    return run_case(name, gains, folder, seed, kind="cold", ratio=int(ratio), **settings)


def relock(gains, ratio_from, ratio_to, folder, seed, band_step=None, **settings):
    """Lock at ratio_from, then step to ratio_to, timed from the step to lock high and settled."""
    name = settings.pop("name", f"relock_{gains.corner}_{ratio_from}_{ratio_to}")
    if band_step is not None:
        settings["band_step"] = int(band_step)
    return run_case(name, gains, folder, seed, kind="relock", ratio=int(ratio_from),
                    ratio_to=int(ratio_to), **settings)


def walk(gains, ratios, folder, seed, name=None, **settings):
    """Cold start at ratios[0], then step through the rest one at a time, each step waiting for lock.

    Returns one dict per step, in order, with these keys:

    ratio_from, ratio_to  the step
    relock_us             ratio change to lock high with the phase settled; the time-out (4 us
                          unless timeout_us is given) when the step has any miss
    icp, gear_shift       pump code and gear shift at the end of the step
    icp_fresh             pump code a fresh calibration in the final band would give
    band, fine            codes at the end of the step
    misses, passed        what the step missed, and whether it passed

    A step that never ran (the cold start failed, or an earlier step never
    locked) is returned failed with the reason in misses.
    """
    ratios = [int(ratio) for ratio in ratios]
    if len(ratios) < 2:
        raise ValueError(f"a walk needs at least two ratios, not {ratios}")
    name = name or f"walk_{gains.corner}_{ratios[0]}_{ratios[-1]}"
    result = run_case(name, gains, folder, seed, kind="walk", ratios=ratios, **settings)
    steps = list(result.get("steps", []))
    timeout = settings.get("timeout_us", 4.0)
    reason = "; ".join(result.get("misses", [])) or "step not run"
    for ratio_from, ratio_to in list(zip(ratios, ratios[1:]))[len(steps):]:
        steps.append({"ratio_from": ratio_from, "ratio_to": ratio_to, "relock_us": timeout, "icp": None,
                      "icp_fresh": None, "gear_shift": None, "band": None, "fine": None,
                      "misses": [f"not run: {reason}"], "passed": False})
    return steps


def _band_set(figures):
    """Band set from the datasheet's figures, ((band, fine, hz), ...).

    The step falls from the largest band step at band 0 by the same amount each band, down to
    the step at 4 GHz, which the fine step and the least fine span fix, and stays there. Every
    band spans the least fine span in band steps.
    """
    from scipy.optimize import brentq

    lowest, highest = figures["lowest_hz"], figures["highest_hz"]
    largest, span = figures["largest_band_step_hz"], figures["least_fine_span_steps"]
    step_4ghz = figures["fine_step_4ghz_hz"] * FINE_TOP / span

    def steps_for(slope):
        return np.maximum(largest + slope * np.arange(BANDS), step_4ghz)

    def top_error(slope):
        steps = steps_for(slope)
        return lowest + steps[:-1].sum() + span * steps[-1] - highest

    # Fit the slope so that band 31 at fine 1023 meets the highest frequency
    slope = brentq(top_error, -largest / BANDS, 0.0)
    steps = steps_for(slope)
    bottoms = lowest + np.concatenate([[0.0], np.cumsum(steps[:-1])])
    points = []
    for band in range(BANDS):
        points.append((band, 0, float(bottoms[band])))
        points.append((band, FINE_TOP, float(bottoms[band] + span * steps[band])))
    return tuple(points)


def logic_gains(path=GAINS_FILE):
    """Gain sets low, typical and high of the logic bench, as Gains."""
    from ridal.model import Gains

    table = tomllib.loads(Path(path).read_text())
    common = table["common"]
    sets = {}
    for name in ("low", "typical", "high"):
        figures = table[name]
        ring = _band_set(figures)
        r_ohm = common["r_ohm"] * figures["rscale"]

        # Place Kp so that Kp*Icp*R follows the fine gain with the set's tracking error
        kp = []
        for band in range(BANDS):
            low_hz, high_hz = ring[2 * band][2], ring[2 * band + 1][2]
            kfine = (high_hz - low_hz) / FINE_TOP
            scale = common["kp_codes_per_v"] * (1 + figures["tracking"]) * common["r_ohm"] / r_ohm
            kp.append(((low_hz + high_hz) / 2, scale * kfine))
        sets[name] = Gains(corner=f"logic-{name}", f_ref=common["f_ref"], ring=ring, kp=tuple(kp),
                           icp_unit_a=common["icp_unit_a"], r_ohm=r_ohm,
                           cp_f=common["cp_f"] * figures["cscale"],
                           bbpd_offset_s=figures["bbpd_offset_s"], bbpd_decision_s=figures["bbpd_decision_s"],
                           sigma_s=common["sigma_s"],
                           clock_tree_s=common["clock_tree_s"], delay_cycles=common["delay_cycles"])
    return sets
