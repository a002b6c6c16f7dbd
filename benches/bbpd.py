#!/usr/bin/env python3
"""Bang-bang detector bench"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from ridal import spice  # noqa: E402
from pfd_pump import PERIOD, clock_pwl, crossings, load_inverter, pulse_widths, transient  # noqa: E402

WARMUP = 2
COARSE_PS = np.arange(-40.0, 40.1, 5.0)
FINE_STEP_PS = 0.25
STEP_LIMITS = (2e-12, 1e-12, 0.5e-12)
DEADLINE = PERIOD / 2


def deck(corner, skews, name):
    """One transient with one ref-fb skew a cycle; bbpd and pfd see the same edges.

    The skew is fb minus ref at the sources, so a positive skew is ref first.
    """
    vdd = corner.vdd
    t0 = 1e-9
    ref_edges = [t0 + k * PERIOD for k in range(len(skews))]
    fb_edges = [edge + skew for edge, skew in zip(ref_edges, skews)]
    stop = ref_edges[-1] + PERIOD
    lines = [
        f"Vdd vdd 0 {vdd}",
        f"Vref srcref 0 PWL({clock_pwl(ref_edges, vdd, PERIOD / 2)})",
        f"Vfb srcfb 0 PWL({clock_pwl(fb_edges, vdd, PERIOD / 2)})",
        "Rref srcref pinref 50",
        "Rfb srcfb pinfb 50",
        "Xrbr pinref ref vdd 0 refbuf",
        "Xrbf pinfb fb vdd 0 refbuf",
        "Xbbpd fb ref bb vdd 0 bbpd",
        "Xpfd ref fb up dn vdd 0 pfd",
        load_inverter("lr", "ref"), load_inverter("lf", "fb"), load_inverter("lb", "bb"),
        load_inverter("lu", "up"), load_inverter("ld", "dn"),
    ]
    lines.append(".options method=trap")
    result = transient(name, "\n".join(lines), corner, stop,
                       ["v(fb)", "v(bb)", "v(xbbpd.setn)", "v(xbbpd.resn)", "v(up)", "v(dn)"], STEP_LIMITS)
    return result, ref_edges


def decisions(corner, skews, name):
    """Per cycle: bb before the next edge, decision time from fb, up minus dn width."""
    skews = [0.0] * WARMUP + list(skews)
    result, ref_edges = deck(corner, skews, name)
    vectors = result.vectors
    t = vectors["time"]
    level = corner.vdd / 2
    fb_rises = crossings(t, vectors["v(fb)"], level, True)
    # the sampler has decided when one of its buffered outputs, which rest low, rises
    setting = np.maximum(vectors["v(xbbpd.setn)"], vectors["v(xbbpd.resn)"])
    rows = []
    for k, (edge, skew) in enumerate(zip(ref_edges, skews)):
        if k < WARMUP:
            continue
        near = fb_rises[(fb_rises > edge - PERIOD / 4) & (fb_rises < edge + PERIOD / 4)]
        if near.size != 1:
            raise ValueError(f"{name}: cycle {k} has {near.size} fb edges")
        fb_edge = near[0]
        late = (t > fb_edge) & (t < fb_edge + DEADLINE)
        decided = np.nonzero(setting[late] > level)[0]
        delay = t[late][decided[0]] - fb_edge if decided.size else np.nan
        bb = np.interp(edge + PERIOD - 0.3e-9, t, vectors["v(bb)"])
        if abs(bb - level) < 0.4 * corner.vdd:
            bit = -1
        else:
            bit = int(bb > level)
        rows.append((skew, bit, delay))
    windows = [(edge - PERIOD / 4, edge + 3 * PERIOD / 4) for edge in ref_edges[WARMUP:]]
    difference = (pulse_widths(t, vectors["v(up)"], level, windows)
                  - pulse_widths(t, vectors["v(dn)"], level, windows))
    return np.array(rows), difference, result


def flip_bracket(rows):
    """Skews on both sides of the single 0 to 1 change of bb, in order of skew."""
    order = np.argsort(rows[:, 0])
    skews, bits = rows[order, 0], rows[order, 1]
    if np.any(bits < 0):
        lows = skews[bits == 0]
        highs = skews[bits == 1]
    else:
        lows, highs = skews[bits == 0], skews[bits == 1]
    if lows.size == 0 or highs.size == 0:
        raise ValueError("bb does not change over the sweep")
    if lows.max() > highs.min():
        raise ValueError(f"bb is not monotonic in skew: 0 at {lows.max()*1e12:.2f} ps, 1 at {highs.min()*1e12:.2f} ps")
    return lows.max(), highs.min()


def linear_zero(skews, values, span):
    """Zero of a straight line fitted to values against skew within span of their sign change."""
    order = np.argsort(skews)
    skews, values = skews[order], values[order]
    rough = None
    for k in range(len(skews) - 1):
        if values[k] <= 0 < values[k + 1]:
            rough = skews[k]
    if rough is None:
        raise ValueError("up minus dn width does not change sign over the sweep")
    near = np.abs(skews - rough) <= span
    slope, offset = np.polyfit(skews[near], values[near], 1)
    return -offset / slope


def main():
    corner = spice.corner()
    cpu, steps = 0.0, 0

    print(f"bbpd: corner {corner.name}, coarse sweep", flush=True)
    rows, difference, result = decisions(corner, COARSE_PS * 1e-12, "bbpd_coarse")
    cpu, steps = cpu + result.cpu_s, steps + result.steps
    low, high = flip_bracket(rows)
    pfd_zero = linear_zero(rows[:, 0], difference, 20e-12)
    print(f"bbpd: flip between {low*1e12:.2f} and {high*1e12:.2f} ps, pfd zero {pfd_zero*1e12:.2f} ps", flush=True)

    # sweep the bracket both ways, so a decision that depends on the last one shows
    print("bbpd: fine sweep, rising and falling skew", flush=True)
    fine = np.arange(low, high + 1e-16, FINE_STEP_PS * 1e-12)
    rows_fine, _, result = decisions(corner, np.concatenate([fine, fine[::-1]]), "bbpd_fine")
    cpu, steps = cpu + result.cpu_s, steps + result.steps
    rising, falling = rows_fine[:fine.size], rows_fine[fine.size:]
    low_up, high_up = flip_bracket(rising)
    low_down, high_down = flip_bracket(falling)
    hysteresis = abs((low_up + high_up) - (low_down + high_down)) / 2

    zero = ((low_up + high_up) + (low_down + high_down)) / 4
    everything = np.vstack([rows, rows_fine])
    undecided = everything[(everything[:, 1] < 0) | np.isnan(everything[:, 2])]
    width = undecided.shape[0] / 2 * FINE_STEP_PS * 1e-12
    slowest = np.nanmax(everything[:, 2])
    typical = np.nanmedian(rows[:, 2])

    table = corner.folder / "bbpd.csv"
    with table.open("w") as out:
        out.write("# generated by benches/bbpd.py\nskew_ps,bb,decision_ps\n")
        for skew, bit, delay in everything[np.argsort(everything[:, 0], kind="stable")]:
            out.write(f"{skew*1e12:.3f},{int(bit)},{delay*1e12:.2f}\n")

    print(f"offset_ps = {zero*1e12:.3f}")
    print(f"pfd_zero_ps = {pfd_zero*1e12:.3f}")
    print(f"pfd_bbpd_skew_ps = {(zero - pfd_zero)*1e12:.3f}")
    print(f"hysteresis_ps = {hysteresis*1e12:.3f}")
    print(f"metastable_ps = {width*1e12:.3f}")
    print(f"metastable_resolution_ps = {FINE_STEP_PS:.3f}")
    print(f"decision_ps = {typical*1e12:.2f}")
    print(f"decision_max_ps = {slowest*1e12:.2f}")
    print(f"cpu_s = {cpu:.1f}")
    print(f"steps = {steps}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError) as error:
        print(f"bbpd: FAILED: {error}", file=sys.stderr)
        sys.exit(1)
