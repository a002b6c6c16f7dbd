#!/usr/bin/env python3
"""ctrl through the kit's stock OpenROAD flow."""

import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from ridal import flow, spice  # noqa: E402

CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "ctrl.sdc"
REPORT = ROOT / "flow" / "report.tcl"
THREADS = 2
STAGE = Path("asap7") / "ctrl" / "base"


def fail(message):
    sys.exit(f"flow: {message}")


def run_folder():
    """The bench's own folder: signoff's, or the one given on the command line."""
    if os.environ.get("SIGNOFF_DIR"):
        # read signoff's files for this run; the flow itself needs neither
        for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
            path = os.environ.get(key)
            if not path or not Path(path).is_file():
                fail(f"{key} does not name a file ({path!r})")
        Path(os.environ["SIGNOFF_HEADER"]).read_text()
        if ".subckt div8" not in Path(os.environ["SIGNOFF_NETLIST"]).read_text().lower():
            fail("the netlist holds no div8")
        return Path(os.environ["SIGNOFF_DIR"]).resolve()
    if len(sys.argv) != 2:
        fail("give a run folder outside the repository, or run under signoff")
    folder = Path(sys.argv[1]).resolve()
    if folder.is_relative_to(ROOT):
        fail(f"{folder} lies inside the repository")
    print("flow: run by hand, so there is no signoff header or netlist to read", flush=True)
    return folder


def commit():
    # name the commit, and say when the worktree differs from it
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    state = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True)
    if head.returncode != 0:
        return "unknown"
    return head.stdout.strip() + ("-modified" if state.stdout.strip() else "")


def make(folder, work, log_name, step, *targets):
    """Run the stock flow's make on targets, its output in log_name."""
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        fail(f"FLOW_HOME does not name the flow ({flow_home!r})")
    # Drop an outer make's flags: under `make test` they carry -j and its jobserver,
    # and the stock flow's steps then race on their shared result files.
    environment = {key: value for key, value in os.environ.items()
                   if key not in ("MAKEFLAGS", "MFLAGS", "GNUMAKEFLAGS", "MAKELEVEL", "MAKEFILES")}
    environment.update(TMPDIR="/tmp", RIDAL_SDC=str(SDC))
    command = ["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
               f"NUM_CORES={THREADS}", *targets]
    log = folder / log_name
    started = time.monotonic()
    with log.open("w") as output:
        result = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, env=environment)
    print(f"flow: {step} took {time.monotonic() - started:.0f} s (log {log.name})", flush=True)
    if result.returncode != 0:
        print("".join(log.read_text(errors="replace").splitlines(keepends=True)[-30:]), flush=True)
        fail(f"{step} failed, make exited {result.returncode}")
    return log


def read(path):
    if not path.is_file():
        fail(f"no {path}")
    return path.read_text(errors="replace")


def main():
    folder = run_folder()
    folder.mkdir(parents=True, exist_ok=True)

    # start from an empty work area
    work = folder / "orfs"
    shutil.rmtree(work, ignore_errors=True)
    sources = sorted((ROOT / "rtl").glob("*.sv"))
    if not sources:
        fail("no RTL in rtl/")
    revision = commit()
    if os.environ.get("SIGNOFF_DIR"):
        command = f"benches/flow.py under signoff at {os.environ.get('SIGNOFF_CORNER', 'no corner')}"
    else:
        command = " ".join(sys.argv)
    (folder / "flow_run.txt").write_text(f"command = {command}\ncommit = {revision}\nfolder = {folder}\n")
    print(f"flow: commit {revision}, {len(sources)} sources in rtl/, work in {work}", flush=True)

    # synthesise, place, build the tree, route and finish
    started = time.monotonic()
    make(folder, work, "make_flow.log", "synthesis to finish", "finish")

    # time the routed design and estimate its power
    report = make(folder, work, "make_report.log", "timing and power", "run", f"RUN_SCRIPT={REPORT}",
                  "RUN_LOG_NAME_STEM=7_ridal_report")
    wall = time.monotonic() - started

    # read the figures
    try:
        violations = flow.route_violations(read(work / "reports" / STAGE / "5_route_drc.rpt"),
                                           read(work / "logs" / STAGE / "5_2_route.json"))
        text = read(report)
        figures = flow.timing_and_power(text)
        design = flow.report_values(text)
    except flow.FlowError as error:
        fail(str(error))
    for corner in flow.CORNERS:
        print(f"flow: {corner} setup slack {figures[f'{corner}_setup_slack_ns']:.3f} ns, "
              f"hold slack {figures[f'{corner}_hold_slack_ns']:.3f} ns", flush=True)
    width = design.get(("design", "die_width_um"), float("nan"))
    height = design.get(("design", "die_height_um"), float("nan"))
    cells = design.get(("design", "cells"), float("nan"))
    print(f"flow: {cells:.0f} cells on a die of {width:.2f} x {height:.2f} um, wall time {wall:.0f} s", flush=True)

    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {figures['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {figures['hold_slack_ns']:.4f}")
    print(f"logic_power_mw = {figures['logic_power_mw']:.4f}")
    print(f"cpu_s = {spice.process_cpu_s():.1f}")
    # The flow has no simulator time steps
    print("steps = 0")


if __name__ == "__main__":
    main()
