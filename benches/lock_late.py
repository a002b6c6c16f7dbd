#!/usr/bin/env python3
"""Whole loop on transistors, released with fb 3 ns behind the reference.

The long UP pulse of such a start drives the ring above its locked frequency; the
divider must keep dividing by N through it, and the loop must still lock. The run
starts like the lock bench (same presets and bias point), only the reference is
placed 3 ns ahead of fb. Edges are paired in order, as the PFD pairs them, so a
slipped cycle shows as a growing error instead of a wrong pairing.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import numpy as np

from ridal import measure, spice
from lock import CYCLES, REF_EDGE, REF_PERIOD, SETTLED, deck, start_conditions

LATE = 3e-9


def main():
    corner = spice.corner()
    ratio = corner.ratio
    target = ratio / REF_PERIOD
    codes, edges, lines, start, frequency, cpu, steps = start_conditions(corner, target)
    print(f"preset_error_mhz = {(frequency - target) / 1e6:.2f}")

    # the first free-run fb edge comes LATE after a reference edge. The fb glitch at the
    # start sets DN in the PFD, so an earlier reference edge clears it first (one period
    # before), and reset is released just after that edge, so the pump acts on the whole
    # first UP pulse
    first_ref = edges[0] - LATE
    while first_ref - REF_PERIOD > REF_EDGE:
        first_ref -= REF_PERIOD
    if first_ref + REF_PERIOD > edges[0] - LATE + REF_EDGE:
        raise spice.SimulationError("no reference edge clears the PFD before the late edge")
    release = first_ref + 0.1e-9
    stop = first_ref + CYCLES * REF_PERIOD + REF_PERIOD / 4
    print(f"first ref edge at {first_ref * 1e9:.3f} ns, reset released at {release * 1e9:.3f} ns", flush=True)
    run = spice.run("lock_late", deck(corner, first_ref, release, stop, lines, start, False), corner,
                    waves=["v(refb)", "v(fb)", "v(ck0)", "v(xpll.vp)"], includes=[Path("spice/pll.sp")])
    cpu += run.cpu_s
    steps += run.steps

    time = run.vectors["time"]
    half = corner.vdd / 2
    ref_edges = measure.crossings(time, run.vectors["v(refb)"], half, "rise")
    fb_edges = measure.crossings(time, run.vectors["v(fb)"], half, "rise")
    ring_edges = measure.crossings(time, run.vectors["v(ck0)"], half, "rise")
    # from the reference edge that starts the late UP pulse
    ref_edges = ref_edges[ref_edges > first_ref + REF_PERIOD / 2]
    fb_edges = fb_edges[fb_edges > ref_edges[0]]
    if abs(fb_edges[0] - ref_edges[0] - LATE) > 0.2e-9:
        raise spice.SimulationError(f"the first fb edge came {(fb_edges[0] - ref_edges[0]) * 1e9:.3f} ns after "
                                    f"the reference edge, not {LATE * 1e9:.1f} ns")
    count = min(ref_edges.size, fb_edges.size)
    if count < CYCLES - 4:
        raise spice.SimulationError(f"only {count} fb edges after the first reference edge of {CYCLES}")
    error = fb_edges[:count] - ref_edges[:count]

    # ring cycles in each feedback period, and the ring's highest frequency over eight cycles
    cycles = np.diff(np.searchsorted(ring_edges, fb_edges[:count]))
    wrong = int(np.count_nonzero(cycles != ratio))
    ring_mid = ring_edges[(ring_edges > fb_edges[0]) & (ring_edges < fb_edges[count - 1])]
    peak = float(np.max(8 / (ring_mid[8:] - ring_mid[:-8])))

    with open(corner.folder / "lock_late_error.csv", "w") as handle:
        handle.write("cycle,ref_ns,error_ps\n")
        for index, (edge, value) in enumerate(zip(ref_edges, error)):
            handle.write(f"{index},{edge * 1e9:.4f},{value * 1e12:.3f}\n")

    within = np.flatnonzero(np.abs(error) > 100e-12)
    print(f"initial_error_ps = {error[0] * 1e12:.2f}")
    print(f"free_run_ghz = {frequency / 1e9:.4f}")
    print(f"ring_peak_ghz = {peak / 1e9:.4f}")
    print(f"divide_errors = {wrong}")
    print(f"last_cycle_over_100ps = {int(within[-1]) if within.size else -1}")
    print(f"mean_error_ps = {np.mean(error[-SETTLED:]) * 1e12:.3f}")
    print(f"lock_pp_ps = {measure.peak_to_peak(error[-SETTLED:]) * 1e12:.3f}")
    print(f"band = {codes['band']}")
    print(f"fine = {codes['fine']}")
    print(f"icp = {codes['icp']}")
    print(f"cpu_s = {cpu:.1f}")
    print(f"steps = {steps}")


if __name__ == "__main__":
    main()
