#!/usr/bin/env python3
"""Reset test and closed-loop cases of ctrl."""

import dataclasses
import json
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

# One core: keep BLAS from starting threads of its own
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")

from ridal import spice  # noqa: E402
from ridal.rtl import parameter as rtl_parameter  # noqa: E402

SEED = 20261221
MISS_LIST = ROOT / "tests" / "cases" / "logic_misses.toml"
MODEL_CYCLES = 250_000
# the numerator of gain calibration, icp = ICP_NUM * N / dc, read from the logic
ICP_NUM = rtl_parameter("ICP_NUM")


def half_band_shift(gains):
    """The same ring moved up by half a band step, so the search's first answer sits one band off."""
    points = []
    for band, fine, hz in gains.ring:
        upper = min(band + 1, 31)
        lower = upper - 1
        step = gains.frequency(upper, 0) - gains.frequency(lower, 0)
        points.append((band, fine, hz + step / 2))
    return dataclasses.replace(gains, corner=f"{gains.corner}-half", ring=tuple(points))


def model_lock(gains, ratio):
    """1 ms of lock in the model alone, with the RTL's lock rules and the budget's noise."""
    from ridal import model

    band = model.band_for(gains, ratio * gains.f_ref)
    fine = model.fine_for(gains, band, ratio * gains.f_ref)
    span = gains.kfine(band) * model.FINE_TOP * 128 / gains.f_ref
    icp = min(max(round(ICP_NUM * ratio / span), 1), 31)
    shift = model.tracking_shift(round(span), ratio)
    run = model.run_lock(gains, ratio, icp, fine, MODEL_CYCLES, SEED, noise=True, band=band, step_shift=shift)
    figures = {"cycles": MODEL_CYCLES, "icp": icp, "step_shift": shift, "lock": run["lock"], "lol": run["lol"],
               "lock_cycle": run["lock_cycle"], "lol_reason": run["lol_reason"],
               "mean_error_ps": round(run["mean_error_s"] * 1e12, 2),
               "rms_error_ps": round(run["rms_error_s"] * 1e12, 2)}
    misses = []
    if not run["lock"]:
        misses.append("no lock")
    if run["lol"]:
        misses.append(f"loss of lock ({run['lol_reason']}) at cycle {run['lol_cycle']}")
    return {"passed": not misses, "misses": misses, **figures}


def sim_cases(sets):
    """Closed-loop cases as (gain set, settings), in the order they are printed."""
    low, typical, high = sets["low"], sets["typical"], sets["high"]
    listed = []

    def add(gains, name, kind, **settings):
        listed.append((gains, {"name": name, "kind": kind, "seed": SEED, **settings}))

    # Cold start at every N and gain set
    for label, gains in (("low", low), ("typical", typical), ("high", high)):
        for ratio in range(10, 17):
            add(gains, f"cold_{label}_{ratio}", "cold", ratio=ratio)

    # Relock one step up and down
    for label, gains, steps in (("low", low, ((15, 16), (16, 15))), ("typical", typical, ((12, 13), (13, 12))),
                                ("high", high, ((10, 11), (11, 10)))):
        for ratio_from, ratio_to in steps:
            add(gains, f"relock_{label}_{ratio_from}_{ratio_to}", "relock", ratio=ratio_from, ratio_to=ratio_to)

    # A larger change searches again, and a second step continues a walk under way
    add(typical, "jump_typical_16_12", "relock", ratio=16, ratio_to=12, expect_search=True, limit_us=5.0,
        timeout_us=8.0)
    add(typical, "double_step_typical_14_16", "relock", ratio=14, ratio_to=16, steps=[[0.0, 15], [0.15, 16]],
        limit_us=1.15)

    # A one-step change during band search and during calibration
    add(typical, "step_in_search_16_15", "cold", ratio=16, changes=[[0.4, 15]])
    add(typical, "step_in_calibration_16_15", "cold", ratio=16, changes=[[1.2, 15]])

    # Presets at the target, in tracking and in geared acquisition
    for gains, ratio, label in ((typical, 16, "typical"), (high, 10, "high")):
        for track, start in ((1, "track"), (0, "acquire")):
            add(gains, f"preset_{start}_{label}_{ratio}", "preset", ratio=ratio, track=track)

    # Ratio refused and ratio bits skewed across a clock edge (R8)
    add(typical, "ratio_bad", "ratio_bad", ratio=13, bad=[9, 17, 31, 0])
    patterns = [([0, 1, 2, 3, 4], 0.1), ([4, 3, 2, 1, 0], 0.45), ([2, 0, 4, 1, 3], 0.8), ([3, 1, 4, 0, 2], 0.3)]
    add(typical, "ratio_skew_R8", "skew", ratio=15, ratio_to=16, patterns=patterns)

    # First band off by one (R1)
    shifted = half_band_shift(typical)
    for ratio in range(10, 17):
        add(shifted, f"first_band_R1_{ratio}", "cold", ratio=ratio)

    # Count capture with tree delay and reference phase swept (R10)
    phases = [-0.375, -0.125, 0.125, 0.375]
    points = [{"hz": hz, "tree_s": tree, "ref_phase": phase}
              for hz in (2.3e9, 4.0e9, 4.4e9)
              for tree in (0.0, 150e-12, 2 / hz, 0.95 * 4 / hz)
              for phase in phases]
    add(typical, "count_capture_R10", "count", points=points, ticks=12)

    # Lock held 100 us (R3)
    add(low, "hold_100us_low_16_R3", "hold", ratio=16, hold_us=100.0)
    add(high, "hold_100us_high_10_R3", "hold", ratio=10, hold_us=100.0)

    # Pinned fine DAC sets loss of lock (R3)
    add(typical, "pinned_dac_R3", "pin", ratio=16, offset_hz=-8e6)

    # Lock after a relock judged on new signs (R12)
    add(typical, "relock_signs_R12", "relock", ratio=13, ratio_to=14, judge_signs=True)

    # Integral frozen 2 MHz off (F6)
    for sign, label in ((1, "high"), (-1, "low")):
        add(typical, f"frozen_2mhz_{label}_F6", "frozen", ratio=16, offset_hz=sign * 2e6, watch_us=2.0)

    # Counts at 2.35 and 2.45 GHz (F7)
    f7_points = [{"hz": hz, "ref_phase": phase} for hz in (2.35e9, 2.45e9)
                 for phase in (-0.4375, -0.3125, -0.1875, -0.0625, 0.0625, 0.1875, 0.3125, 0.4375)]
    add(typical, "count_low_ring_F7", "count", points=f7_points, ticks=12)

    # Bias wait with the ring at the plan's slowest logic clock (190 MHz) and at the band set's ends
    wait_points = [{"hz": hz, "ref_phase": phase} for hz in (1.52e9, 1.89e9, 4.67e9) for phase in phases]
    add(typical, "bias_wait_ends", "wait", points=wait_points)

    # Relock with the band step read as 62.5 or 93.8 MHz (F8)
    add(typical, "relock_step_62m5_F8", "relock", ratio=15, ratio_to=16, band_step=4)
    add(typical, "relock_step_93m8_F8", "relock", ratio=15, ratio_to=16, band_step=6)

    # A ring thrown 300 MHz off sets loss of lock at once
    add(typical, "ring_jump_300mhz", "jump", ratio=16, offset_hz=300e6, limit_us=0.3)

    # Dead fine DAC ends in cal_fail with the loop safe
    add(typical, "dead_fine_dac", "dead", ratio=16)

    # Loss of lock searches again and locks once the fine DAC is free
    add(typical, "recover_typical_16", "recover", ratio=16, offset_hz=-8e6)
    add(low, "recover_low_13", "recover", ratio=13, offset_hz=8e6)

    # Walks over the ratio range one step at a time keep the pump code of a fresh calibration (F10)
    for label, gains in (("low", low), ("typical", typical), ("high", high)):
        add(gains, f"walk_{label}_10_16_F10", "walk", ratios=list(range(10, 17)))
        add(gains, f"walk_{label}_16_10_F10", "walk", ratios=list(range(16, 9, -1)))
    return listed


def model_cases(sets):
    """Model runs as (name, function returning its judged dict)."""
    return [(f"model_1ms_R3_{label}", lambda gains=sets[label], ratio=ratio: model_lock(gains, ratio))
            for label, ratio in (("low", 16), ("typical", 16), ("high", 10))]


def shown(result):
    # the figures of a result on one line, without the bulky ones
    skip = {"name", "kind", "passed", "misses", "error", "series", "points", "steps", "refused"}
    return ", ".join(f"{key} {value}" for key, value in result.items() if key not in skip)


def report(name, result):
    # print one case as it comes and say whether it missed
    verdict = "PASS" if result.get("passed") else "MISS"
    print(f"logic: {name}: {verdict} {shown(result)}", flush=True)
    for miss in result.get("misses", []):
        print(f"logic:     {miss}", flush=True)
    return not result.get("passed")


def closed_cases(folder):
    """Run every closed-loop case and model run, print each with PASS or MISS, and return the misses."""
    from ridal import closed

    sets = closed.logic_gains()
    closed.build(folder)
    misses = []
    results = {}

    # Run the cases of one gain set in one simulator run, in listed order
    batches = []
    for gains, settings in sim_cases(sets):
        if not batches or batches[-1][0] is not gains:
            batches.append((gains, []))
        batches[-1][1].append(settings)
    for index, (gains, listing) in enumerate(batches):
        started = spice.process_cpu_s()
        names = [settings["name"] for settings in listing]
        print(f"logic: running {', '.join(names)} on {gains.corner}", flush=True)
        try:
            batch = closed.run_batch(f"batch{index:02d}", gains, folder, listing)
        except closed.ClosedError:
            raise
        except Exception as error:  # cases that cannot run count as failures
            batch = {name: {"passed": False, "misses": [f"raised {type(error).__name__}: {error}"]} for name in names}
        for name in names:
            results[name] = batch[name]
            if report(name, batch[name]):
                misses.append(name)
        spent = spice.process_cpu_s() - started
        print(f"logic: {len(names)} cases on {gains.corner} took {spent:.1f} s of CPU", flush=True)

    # The model alone
    for name, run in model_cases(sets):
        started = spice.process_cpu_s()
        try:
            result = run()
        except Exception as error:  # a run that cannot finish counts as a failure
            result = {"passed": False, "misses": [f"raised {type(error).__name__}: {error}"]}
        result["cpu_s"] = round(spice.process_cpu_s() - started, 2)
        results[name] = result
        if report(name, result):
            misses.append(name)
    (folder / "logic_cases.json").write_text(json.dumps(results, indent=1, default=str))
    return misses, len(results)


def reset_test(folder):
    """Run the Icarus reset test in folder; return its unknown output bits and its wrong bias_fast readings."""
    sources = sorted((ROOT / "rtl").glob("*.sv"))
    if not sources:
        sys.exit("logic: no RTL in rtl/")
    image = folder / "reset_tb.vvp"
    print("logic: compiling reset_tb", flush=True)
    subprocess.run(["iverilog", "-g2012", "-o", str(image), "-s", "reset_tb",
                    str(ROOT / "tests" / "logic" / "reset_tb.sv"), *map(str, sources)], check=True)
    print("logic: running reset_tb", flush=True)
    run = subprocess.run(["vvp", "-n", str(image)], cwd=folder, stdout=subprocess.PIPE,
                         stderr=subprocess.STDOUT, text=True)
    print(run.stdout, flush=True)
    unknowns = re.search(r"^reset_unknowns = (\d+)$", run.stdout, re.M)
    checks = re.search(r"^reset_checks = (\d+)$", run.stdout, re.M)
    bypass = re.search(r"^reset_bypass_errors = (\d+)$", run.stdout, re.M)
    if not unknowns or not checks or not bypass or int(checks.group(1)) == 0:
        sys.exit("logic: reset_tb printed no result")

    # vvp exits 1 on an unknown output or a wrong bias_fast; the counts are the figures
    if run.returncode != 0 and int(unknowns.group(1)) == 0 and int(bypass.group(1)) == 0:
        sys.exit(f"logic: vvp exited {run.returncode} with no unknown output or wrong bias_fast counted")
    return int(unknowns.group(1)), int(bypass.group(1))


def listed_misses():
    """Cases listed as misses, by name with their reasons."""
    try:
        entries = tomllib.loads(MISS_LIST.read_text()).get("miss", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        sys.exit(f"logic: cannot read {MISS_LIST}: {error}")
    listed = {}
    for entry in entries:
        if not isinstance(entry, dict) or not entry.get("name") or not entry.get("reason"):
            sys.exit(f"logic: {MISS_LIST} has an entry without a name and a reason: {entry!r}")
        listed[entry["name"]] = entry["reason"]
    return listed


def main():
    # signoff's files for this run; the test itself needs neither
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        if not os.environ.get(key) or not Path(os.environ[key]).exists():
            sys.exit(f"logic: {key} is unset or missing")
    Path(os.environ["SIGNOFF_HEADER"]).read_text()
    Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()

    # A reset test that cannot compile or run still lets the closed-loop cases run
    try:
        unknowns, bypass_errors = reset_test(folder)
    except (subprocess.CalledProcessError, SystemExit) as error:
        print(f"logic: reset test could not run ({error})", flush=True)
        unknowns = bypass_errors = None

    # Closed-loop cases under cocotb
    listed = listed_misses()
    misses, total = closed_cases(folder / "closed")
    print(f"logic: {total - len(misses)} of {total} closed-loop cases pass", flush=True)
    if misses:
        print(f"logic: misses {', '.join(misses)}", flush=True)

    # A wrong bias_fast in the reset test fails like a case
    if bypass_errors:
        print(f"logic: reset_tb: MISS bias_fast wrong at {bypass_errors} checks", flush=True)
        misses.append("reset_tb_bias_fast")

    # split off the listed misses, which stay in the bench
    unlisted = [name for name in misses if name not in listed]
    known = [name for name in misses if name in listed]
    for name in known:
        print(f"logic: listed miss {name}: {listed[name]}", flush=True)
    passing = sorted(set(listed) - set(misses))
    for name in passing:
        print(f"logic: listed miss {name} passed; take it off {MISS_LIST.name}", flush=True)

    # An event-driven run has no time steps
    print(f"failures = {len(unlisted)}")
    print(f"listed_misses = {len(known)}")
    print(f"listed_passing = {len(passing)}")
    if unknowns is not None:
        print(f"reset_unknowns = {unknowns}")
        print(f"reset_bypass_errors = {bypass_errors}")
    print(f"cpu_s = {spice.process_cpu_s():.2f}")
    print("steps = 0")
    if unknowns is None:
        sys.exit("logic: the reset test did not run")


if __name__ == "__main__":
    main()
