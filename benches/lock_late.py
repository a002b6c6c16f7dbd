#!/usr/bin/env python3
"""Whole loop on transistors, released with fb 3 ns behind the reference.

The long UP pulse of such a start drives the ring above its locked frequency; the
divider must keep dividing by N through it, and the loop must still lock. The run
starts like the lock bench (same presets and bias point), only the reference is
placed 3 ns ahead of the fb edge it predicts. Edges are paired in order, as the
PFD pairs them, so a slipped cycle shows as a growing error instead of a wrong
pairing.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import numpy as np

from ridal import measure, spice
from lock import INCLUDES, LEAD_IN, REF_PERIOD, SETTLED, deck, released, start_conditions, steer

LATE = 3e-9
CYCLES = 64


def figures(vectors, vdd, ratio, ref_edges, fb_edges, free_edge):
    """Figures of a late start from its waves and the edges after the reset release."""
    ring_edges = measure.crossings(vectors["time"], vectors["v(ck0)"], vdd / 2, "rise")
    fb_edges = fb_edges[fb_edges > ref_edges[0]]
    # UP must act in the first period: its fb edge comes before the predicted free one, and late
    lead = fb_edges[0] - ref_edges[0]
    if not (fb_edges[0] < free_edge and lead > LATE / 2):
        raise spice.SimulationError(f"the first fb edge came {lead * 1e9:.3f} ns after its reference edge and "
                                    f"{(fb_edges[0] - free_edge) * 1e12:.0f} ps from the free run's: not an UP start")
    count = min(ref_edges.size, fb_edges.size)
    if count < CYCLES - 4:
        raise spice.SimulationError(f"only {count} fb edges after the first reference edge of {CYCLES}")
    error = fb_edges[:count] - ref_edges[:count]

    # ring cycles in each feedback period, and the ring's highest frequency over eight cycles
    cycles = np.diff(np.searchsorted(ring_edges, fb_edges[:count]))
    ring_mid = ring_edges[(ring_edges > fb_edges[0]) & (ring_edges < fb_edges[count - 1])]
    peak = float(np.max(8 / (ring_mid[8:] - ring_mid[:-8])))
    # first cycle from which the error stays within 10 ps of its last value
    away = np.flatnonzero(np.abs(error - error[-1]) >= 10e-12)
    return {
        "initial_error_ps": f"{error[0] * 1e12:.2f}",
        "ring_peak_ghz": f"{peak / 1e9:.4f}",
        "divide_errors": int(np.count_nonzero(cycles != ratio)),
        "settled_cycle": int(away[-1] + 1) if away.size else 0,
        "mean_error_ps": f"{np.mean(error[-SETTLED:]) * 1e12:.3f}",
        "lock_pp_ps": f"{measure.peak_to_peak(error[-SETTLED:]) * 1e12:.3f}",
    }, error


def main():
    corner = spice.corner()
    ratio = corner.ratio
    target = ratio / REF_PERIOD
    codes, frequency, lines, start, cpu, steps = start_conditions(corner, target)
    print(f"preset_error_mhz = {(frequency - target) / 1e6:.3f}")

    # the first reference edge comes LATE ahead of the next fb edge
    stop = LEAD_IN + CYCLES * REF_PERIOD + REF_PERIOD / 2
    run = spice.run("lock_late", deck(corner, lines, start, stop), corner,
                    waves=["v(refb)", "v(fb)", "v(ck0)", "v(xpll.vp)"], includes=INCLUDES,
                    steer=steer(corner, ratio / frequency, LATE))
    cpu += run.cpu_s
    steps += run.steps
    first, ref_edges, fb_edges = released(run, corner, "lock_late")
    print(f"first regular reference edge at {first * 1e9:.3f} ns", flush=True)

    found, error = figures(run.vectors, corner.vdd, ratio, ref_edges, fb_edges, ref_edges[0] + LATE)
    with open(corner.folder / "lock_late_error.csv", "w") as handle:
        handle.write("cycle,error_ps\n")
        for index, value in enumerate(error):
            handle.write(f"{index},{value * 1e12:.3f}\n")
    print(f"chain_ghz = {frequency / 1e9:.5f}")
    for key, value in found.items():
        print(f"{key} = {value}")
    print(f"band = {codes['band']}")
    print(f"fine = {codes['fine']}")
    print(f"icp = {codes['icp']}")
    print(f"cpu_s = {cpu:.1f}")
    print(f"steps = {steps}")


if __name__ == "__main__":
    main()
