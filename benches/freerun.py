#!/usr/bin/env python3
"""Whole loop held in reset against the oscillator chain, at the same codes."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from ridal import measure, spice
from ridal.osc import LOOP_STEP, STEPS, run_points
from lock import INCLUDES, REF_PERIOD, deck, start_conditions

STOP = 24e-9
WINDOW_START = 12e-9


def main():
    corner = spice.corner()
    target = corner.ratio / REF_PERIOD
    codes, _, lines, start, cpu, steps = start_conditions(corner, target)

    # the chain at the same codes, at the loop's step and at the osc bench's
    readings = {}
    for label, max_steps in (("loop_step", (LOOP_STEP,)), ("bench_step", STEPS)):
        freqs, _, result = run_points(f"freerun_{label}", corner, [(codes["band"], codes["fine"])] * 2,
                                      max_steps=max_steps)
        cpu += result.cpu_s
        steps += result.steps
        readings[label] = (freqs[1], result.tmax)
    chain, at_bench_step = readings["loop_step"][0], readings["bench_step"][0]

    # the loop with its reference parked and reset held: the ring runs free at the presets
    run = spice.run("freerun", deck(corner, lines, start, STOP, held=True), corner, waves=["v(ck0)", "v(fb)"],
                    includes=INCLUDES)
    cpu += run.cpu_s
    steps += run.steps
    time = run.vectors["time"]
    ring = measure.crossings(time, run.vectors["v(ck0)"], corner.vdd / 2, "rise")
    fb = measure.crossings(time, run.vectors["v(fb)"], corner.vdd / 2, "rise")
    loop = measure.frequency(ring[ring > WINDOW_START])
    divided = measure.frequency(fb[fb > WINDOW_START]) * corner.ratio

    print(f"band = {codes['band']}")
    print(f"fine = {codes['fine']}")
    print(f"chain_ghz = {chain / 1e9:.6f}")
    print(f"loop_ghz = {loop / 1e9:.6f}")
    print(f"loop_fb_ghz = {divided / 1e9:.6f}")
    print(f"difference_pct = {(loop / chain - 1) * 100:.4f}")
    print(f"difference_mhz = {(loop - chain) / 1e6:.3f}")
    print(f"chain_bench_step_ghz = {at_bench_step / 1e9:.6f}")
    print(f"bench_step_max_ps = {readings['bench_step'][1] * 1e12:g}")
    print(f"difference_bench_step_pct = {(loop / at_bench_step - 1) * 100:.4f}")
    print(f"cpu_s = {cpu:.1f}")
    print(f"steps = {steps}")


if __name__ == "__main__":
    main()
