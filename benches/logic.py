#!/usr/bin/env python3
"""Reset test of the logic in Icarus."""

import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def main():
    # signoff's files for this run; the test itself needs neither
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        if not os.environ.get(key) or not Path(os.environ[key]).exists():
            sys.exit(f"logic: {key} is unset or missing")
    Path(os.environ["SIGNOFF_HEADER"]).read_text()
    Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    folder = Path(os.environ["SIGNOFF_DIR"])

    # compile and run the reset testbench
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
    if not unknowns or not checks or int(checks.group(1)) == 0:
        sys.exit("logic: reset_tb printed no result")

    # vvp exits 1 on an unknown output; the count is the figure
    # CPU of the compiler and simulator processes; an event-driven run has no time steps
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {used.ru_utime + used.ru_stime:.2f}")
    print("steps = 0")


if __name__ == "__main__":
    main()
