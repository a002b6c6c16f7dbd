#!/usr/bin/env python3
"""Whole loop held in reset against the oscillator chain."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import numpy as np

from ridal import loop, measure, osc, spice
from lock import INCLUDES, MAX_STEP, REF_PERIOD, deck, preset_lines, pump_code

# The held loop's ring starts from uic and its vring settles within about 1 ns,
# so the window opens well after that and holds about 64 ring cycles at 4 GHz.
STOP = 24e-9
WINDOW_START = 8e-9

# The whole loop stops with a time step too small 3.5 ns into the ring's start
# at 2 ps below 0 C, so a cold corner runs at 1 ps, as the loop bench does.
LOOP_STEP = osc.LOOP_STEP
COLD_STEP = 1e-12
COLD = 0.0

# the DAC gate line in the chain's level and in the loop's
CHAIN_VBP = "v(xosc.vbp)"
LOOP_VBP = "v(xpll.xosc.vbp)"


def held_step(corner):
    return COLD_STEP if corner.temp < COLD else LOOP_STEP


def held_run(corner, lines, start, max_step, name="freerun"):
    """The loop with its reference parked and reset held at the presets, at a largest step of max_step."""
    body = deck(corner, lines, start, STOP, held=True)
    tran = f" 0 {MAX_STEP} uic"
    if body.count(tran) != 1:
        raise spice.SimulationError(f"{name}: the lock bench's deck holds {body.count(tran)} lines ending in{tran}")
    body = body.replace(tran, f" 0 {max_step:.3e} uic")
    return spice.run(name, body, corner, waves=["v(ck0)", "v(fb)", LOOP_VBP, "v(xpll.vring)"], includes=INCLUDES)


def difference_pct(loop_hz, chain_hz):
    """The loop's frequency against the chain's, in %."""
    if not (np.isfinite(loop_hz) and np.isfinite(chain_hz) and chain_hz > 0 and loop_hz > 0):
        raise ValueError(f"cannot compare {loop_hz} Hz with {chain_hz} Hz")
    return (loop_hz / chain_hz - 1) * 100


def main():
    corner = spice.corner()
    target = corner.ratio / REF_PERIOD
    runs = []

    # presets and prediction from the chain, as the loop and lock benches find them
    found = osc.find_code(corner, target, name="freerun_find")
    codes = {"band": found["band"], "fine": found["fine"], "icp": pump_code(found["kring_hz_per_a"], target)}
    print(f"freerun: band {codes['band']} fine {codes['fine']} icp {codes['icp']}, chain predicts "
          f"{found['f_hz'] / 1e9:.6f} GHz ({found['f_read_hz'] / 1e9:.6f} GHz read at fine {found['fine_read']}), "
          f"{found['cpu_s']:.1f} s CPU", flush=True)

    # the chain at the presets, at the loop's step
    freqs, windows, chain = osc.run_points("freerun_chain", corner, [(codes["band"], codes["fine"])] * 2,
                                           max_steps=(LOOP_STEP,), waves=[CHAIN_VBP])
    runs.append(chain)
    chain_time = chain.vectors["time"]
    chain_vbp = chain.vectors[CHAIN_VBP]
    print(f"freerun_chain: {freqs[1] / 1e9:.6f} GHz over {windows[1][0] * 1e9:.2f} to {windows[1][1] * 1e9:.2f} ns, "
          f"vbp {chain_vbp[0] * 1e3:.4f} mV at the operating point, {chain.cpu_s:.1f} s CPU", flush=True)

    # the chain's operating point at the presets, from which the loop starts
    start, point, bias = loop.chain_start(corner, codes, "freerun_start")
    runs.append(bias)
    print(f"freerun_start: vbp {point['xosc.vbp'] * 1e3:.4f} mV, vpref {point['vpref'] * 1e3:.4f} mV, vring "
          f"{point['vring'] * 1e3:.3f} mV", flush=True)

    # the loop held in reset, the reference parked: the ring runs free at the presets
    max_step = held_step(corner)
    held = held_run(corner, preset_lines(corner, codes), start, max_step)
    runs.append(held)
    time = held.vectors["time"]
    ring = measure.crossings(time, held.vectors["v(ck0)"], corner.vdd / 2, "rise")
    fb = measure.crossings(time, held.vectors["v(fb)"], corner.vdd / 2, "rise")
    ring = ring[ring > WINDOW_START]
    fb = fb[fb > WINDOW_START]
    if ring.size < 16 or fb.size < 3:
        raise spice.SimulationError(f"freerun: {ring.size} ck0 and {fb.size} fb edges after "
                                    f"{WINDOW_START * 1e9:g} ns, 16 and 3 needed")
    held_hz = measure.frequency(ring)
    divided_hz = measure.frequency(fb) * corner.ratio
    loop_vbp = loop.time_average(time, held.vectors[LOOP_VBP], WINDOW_START, STOP)
    vring = loop.time_average(time, held.vectors["v(xpll.vring)"], WINDOW_START, STOP)
    chain_window_vbp = loop.time_average(chain_time, chain_vbp, *windows[1])
    print(f"freerun: held loop {held_hz / 1e9:.6f} GHz at a largest step of {max_step * 1e12:g} ps, vring "
          f"{vring * 1e3:.3f} mV, {held.cpu_s:.1f} s CPU, {held.steps} steps", flush=True)

    figures = {
        "band": codes["band"],
        "fine": codes["fine"],
        "chain_predicted_ghz": found["f_hz"] / 1e9,
        "chain_ghz": freqs[1] / 1e9,
        "loop_ghz": held_hz / 1e9,
        "loop_fb_ghz": divided_hz / 1e9,
        "difference_pct": difference_pct(held_hz, found["f_hz"]),
        "difference_chain_pct": difference_pct(held_hz, freqs[1]),
        "difference_mhz": (held_hz - found["f_hz"]) / 1e6,
        "vbp_chain_mv": chain_window_vbp * 1e3,
        "vbp_loop_mv": loop_vbp * 1e3,
        "vbp_difference_uv": (loop_vbp - chain_window_vbp) * 1e6,
        "vbp_start_move_uv": (loop_vbp - point["xosc.vbp"]) * 1e6,
        "max_step_ps": max_step * 1e12,
        "find_cpu_s": found["cpu_s"],
        "held_cpu_s": held.cpu_s,
        "cpu_s": found["cpu_s"] + sum(run.cpu_s for run in runs),
        "steps": found["steps"] + sum(run.steps for run in runs),
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}", flush=True)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, osc.MeasureError, ValueError) as failure:
        print(f"freerun: FAILED: {failure}", file=sys.stderr)
        sys.exit(1)
