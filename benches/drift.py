#!/usr/bin/env python3
"""Oscillator drift with temperature at fixed codes"""

import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from ridal import spice  # noqa: E402
from ridal.osc import LOOP_STEP, MeasureError, bench_main, find_code, print_figures, run_points  # noqa: E402

TARGET = 4.0e9
TEMPERATURES = (-40.0, 25.0, 125.0)
LABELS = ("cold", "room", "hot")

# The codes are held over a longer window than a preset's, at the loop's
# step. The smaller step serves only where the loop's step stalls.
WINDOW = 4e-9
STEPS = (LOOP_STEP, 1e-12)


def largest_drift(temperatures, frequencies):
    """Largest |df/dT| between neighbouring temperatures in Hz per kelvin, and the slope of each interval."""
    temperatures = np.asarray(temperatures, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if temperatures.ndim != 1 or temperatures.shape != frequencies.shape:
        raise MeasureError(f"{temperatures.size} temperatures against {frequencies.size} frequencies")
    if temperatures.size < 2:
        raise MeasureError("drift needs two temperatures or more")
    if not (np.all(np.isfinite(temperatures)) and np.all(np.isfinite(frequencies))):
        raise MeasureError("temperatures and frequencies must be finite")
    if np.any(frequencies <= 0):
        raise MeasureError("a frequency is not positive, so the ring does not run there")

    # neighbouring temperatures, coldest first
    order = np.argsort(temperatures)
    temperatures = temperatures[order]
    frequencies = frequencies[order]
    if np.any(np.diff(temperatures) <= 0):
        raise MeasureError("temperatures must differ")
    slopes = np.diff(frequencies) / np.diff(temperatures)
    return float(np.max(np.abs(slopes))), [float(slope) for slope in slopes]


def main():
    corner = spice.corner()
    print(f"drift: corner {corner.name}, {corner.temp:g} C, {corner.vdd:g} V, rscale {corner.rscale:g}, "
          f"cscale {corner.cscale:g}, wire {corner.wire:g}", flush=True)

    # codes nearest the target at the corner
    print(f"drift: searching {TARGET / 1e9:.3f} GHz at the corner", flush=True)
    found = find_code(corner, TARGET, name="drift_find")
    band, fine = found["band"], found["fine"]
    cpu, steps = found["cpu_s"], found["steps"]
    print(f"drift: band {band}, fine {fine}, {found['f_hz'] / 1e9:.4f} GHz expected, {found['cpu_s']:.1f} s CPU",
          flush=True)

    # the same codes at each temperature, nothing else changed
    frequencies = []
    for temperature, label in zip(TEMPERATURES, LABELS):
        here = spice.variant(corner, label, temp=temperature)
        print(f"drift: band {band}, fine {fine} at {temperature:g} C", flush=True)
        (frequency,), _, result = run_points(f"drift_{label}", here, [(band, fine)], window=WINDOW,
                                             max_steps=STEPS)
        print(f"drift: {frequency / 1e9:.5f} GHz, {result.steps} steps at a largest step of "
              f"{result.tmax * 1e12:g} ps, {result.cpu_s:.1f} s CPU", flush=True)
        frequencies.append(float(frequency))
        cpu += result.cpu_s
        steps += result.steps
    drift, slopes = largest_drift(TEMPERATURES, frequencies)

    figures = {"drift_mhz_per_k": drift / 1e6,
               "drift_cold_mhz_per_k": slopes[0] / 1e6,
               "drift_hot_mhz_per_k": slopes[1] / 1e6}
    for label, frequency in zip(LABELS, frequencies):
        figures[f"f_{label}_ghz"] = frequency / 1e9
    figures.update({"band": band, "fine": fine, "cpu_s": cpu, "steps": steps})
    for label, value in figures.items():
        if not math.isfinite(value):
            raise MeasureError(f"{label} is not finite")
    print_figures(figures)
    return 0


if __name__ == "__main__":
    bench_main("drift", main)
