#!/usr/bin/env python3
"""Frequency monitor reference at 10.2 times the reference."""

import os
import re
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from ridal import monitor  # noqa: E402

RATIO = 10.2
REF_PERIOD = 4e-9
CODE = 4
WINDOWS = 20
SEED = 7


def read_corner():
    # read the corner from the header and confirm the netlist
    paths = {key: os.environ.get(key) for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST")}
    for key, path in paths.items():
        if not path or not Path(path).is_file():
            sys.exit(f"monitor_ref: {key} does not name a file ({path!r})")
    header = Path(paths["SIGNOFF_HEADER"]).read_text()
    netlist = Path(paths["SIGNOFF_NETLIST"]).read_text()
    if ".subckt div8" not in netlist.lower():
        sys.exit("monitor_ref: the netlist holds no div8")
    temp = re.search(r"^\s*\.temp\s+([-+0-9.eE]+)", header, re.M | re.I)
    vdd = re.search(r"\bvdd\s*=\s*([-+0-9.eE]+)", header, re.I)
    if not temp or not vdd:
        sys.exit("monitor_ref: no .temp or vdd in the header")
    return float(vdd.group(1)), float(temp.group(1))


def main():
    vdd, temp = read_corner()
    print(f"monitor_ref: corner {vdd:g} V, {temp:g} C (the reference does not depend on it)")

    # draw the start phase and count
    phase = np.random.default_rng(SEED).random()
    cycles = monitor.window_cycles(CODE)
    print(f"monitor_ref: ratio {RATIO}, {WINDOWS} windows of {cycles} cycles, clk_div8 phase {phase:.4f}")
    readings = monitor.readings_at_ratio(RATIO, REF_PERIOD, CODE, WINDOWS, phase)
    print("monitor_ref: counts " + " ".join(str(count) for count in readings.counts))

    print(f"mean_count = {readings.counts.mean():.4f}")
    print(f"min_count = {readings.counts.min()}")
    print(f"max_count = {readings.counts.max()}")
    print(f"cpu_s = {time.process_time():.3f}")
    print("steps = 0")


if __name__ == "__main__":
    main()
