"""Oscillator bench: band set, fine range, gains and power."""

import csv
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from ridal import measure, spice  # noqa: E402
from ridal.osc import (BANDS, FINE_MAX, SWEEP_EDGES, SWEEP_SETTLE, SWEEP_WINDOW, MeasureError,  # noqa: E402
                       band_figures, duty, edges, print_figures, run_points, window_mean)

PHASES = [f"v(ck{index})" for index in range(8)]
SPACING_STEP = 2e-12
# the buffers' self-bias settles from the start with about 1.8 ns, and an input offset moves rising edges
SPACING_START = 10e-9

CHECK_LOW = 2.5e9
CHECK_HIGH = 4.0e9

# a ring too slow for the sweep's 1.2 ns windows: over 10 ns even 0.3 GHz gives three rising edges
ENDS_WINDOW = 10e-9


def sweep_order():
    # climb every band at fine 0, then come down at fine 1023, so that each step
    # moves the DACs by one band unit and only one step swings the whole fine span
    return [(band, 0) for band in range(BANDS)] + [(band, FINE_MAX) for band in reversed(range(BANDS))]


def tables(points, freqs):
    low = np.zeros(BANDS)
    high = np.zeros(BANDS)
    for (band, fine), value in zip(points, freqs):
        if fine == 0:
            low[band] = value
        else:
            high[band] = value
    return low, high


def nearest(points, freqs, target, fine=None):
    chosen = [index for index, point in enumerate(points) if fine is None or point[1] == fine]
    return min(chosen, key=lambda index: abs(freqs[index] - target))


def figures(corner, points, freqs, windows, result, low, high, found, spent):
    """Gains, core current, phase spacing, power, duty and headroom into found; the spacing run into spent."""
    # gains near 2.5 and 4.0 GHz: fine LSB and Kring from the change of the core current
    for label, target in (("2g5", 2.5e9), ("4g0", 4.0e9)):
        band = int(np.argmin(np.abs((low + high) / 2 - target)))
        at_low = points.index((band, 0))
        at_high = points.index((band, FINE_MAX))
        current_low = -window_mean(result, "i(Vcore)", *windows[at_low])
        current_high = -window_mean(result, "i(Vcore)", *windows[at_high])
        found[f"band_{label}"] = band
        found[f"kvco_fine_{label}_khz_per_code"] = (high[band] - low[band]) / FINE_MAX / 1e3
        found[f"kring_{label}_ghz_per_ma"] = (high[band] - low[band]) / (current_high - current_low) / 1e12

    # core current and vring at the points nearest 2.5, 4.0 and 4.4 GHz
    labels = (("2g5", 2.5e9), ("4g0", 4.0e9), ("4g4", 4.4e9))
    chosen = [nearest(points, freqs, target) for _, target in labels]
    for (label, _), index in zip(labels, chosen):
        opens, closes = windows[index]
        found[f"ring_{label}_f_ghz"] = freqs[index] / 1e9
        found[f"core_{label}_ma"] = -window_mean(result, "i(Vcore)", opens, closes) * 1e3
        found[f"vring_{label}_v"] = window_mean(result, "v(vring)", opens, closes)

    # phase spacing at the same codes, at a finer step and over longer windows
    print("osc: phase spacing at the codes nearest 2.5, 4.0 and 4.4 GHz", flush=True)
    _, spaced, fine_run = run_points("osc_spacing", corner, [points[index] for index in chosen], waves=PHASES[1:],
                                     start=SPACING_START, max_steps=(SPACING_STEP,))
    spent.append(fine_run)
    time = fine_run.vectors["time"]
    edges_by_phase = [edges(time, fine_run.vectors[wave], corner.vdd / 2) for wave in PHASES]
    spacing = []
    for (label, _), (opens, closes) in zip(labels, spaced):
        rises = [crossing[(crossing >= opens) & (crossing <= closes)] for crossing in edges_by_phase]
        _, largest = measure.phase_spacing(rises)
        found[f"spacing_{label}_ps"] = largest * 1e12
        spacing.append(largest)
    found["spacing_ps"] = max(spacing) * 1e12

    # power and duty cycle at the point nearest 4 GHz
    index = nearest(points, freqs, 4.0e9)
    opens, closes = windows[index]
    found["power_f_ghz"] = freqs[index] / 1e9
    found["power_core_mw"] = -window_mean(result, "i(Vcore)", opens, closes) * corner.vdd * 1e3
    found["power_buffers_mw"] = -window_mean(result, "i(Vbuf)", opens, closes) * corner.vdd * 1e3
    found["duty_ck0_pct"] = duty(result.vectors["time"], result.vectors["v(ck0)"], corner.vdd / 2,
                                 opens, closes) * 100

    # DAC headroom at 4.4 GHz
    found["dac_headroom_mv"] = (corner.vdd - found["vring_4g4_v"]) * 1e3



def main():
    corner = spice.corner()
    points = sweep_order()
    print(f"osc: {len(points)} code points at corner {corner.name}, wire {corner.wire:g}", flush=True)
    freqs, windows, result = run_points("osc", corner, points, settle=SWEEP_SETTLE, window=SWEEP_WINDOW,
                                        start=2e-9, least=SWEEP_EDGES, slow=True)
    low, high = tables(points, freqs)
    if not (np.all(np.diff(low) > 0) and np.all(np.diff(high) > 0) and np.all(high > low)):
        print("osc: frequency is not monotonic in the band code", flush=True)
    print(f"osc: {result.steps} steps at a largest step of {result.tmax * 1e12:g} ps, {result.cpu_s:.1f} s CPU",
          flush=True)

    # tuning table
    table = corner.folder / "osc_tuning.csv"
    with open(table, "w", newline="") as handle:
        handle.write("# generated by benches/osc.py\n")
        writer = csv.writer(handle)
        writer.writerow(["band", "fine", "f_GHz"])
        for band in range(BANDS):
            writer.writerow([band, 0, f"{low[band] / 1e9:.6f}"])
            writer.writerow([band, FINE_MAX, f"{high[band] / 1e9:.6f}"])

    # the range first: a ring that runs too slow for the sweep's windows or
    # stops still gives these, from the two ends of the band set rerun alone
    spent = [result]
    found = {"slow_points": len(result.slow_points)}
    if result.slow_points:
        print(f"osc: {len(result.slow_points)} code points gave fewer than {SWEEP_EDGES} rising edges in their "
              f"window, from {result.slow_points[0]} on; the ends of the band set again over "
              f"{ENDS_WINDOW * 1e9:g} ns windows", flush=True)
        ends, _, ends_run = run_points("osc_ends", corner, [(0, 0), (BANDS - 1, FINE_MAX)], window=ENDS_WINDOW,
                                       slow=True)
        spent.append(ends_run)
        low[0], high[-1] = ends
    for name, value in (("fmin_ghz", low[0]), ("fmax_ghz", high[-1])):
        if np.isfinite(value):
            found[name] = value / 1e9
        else:
            print(f"osc: {name} left out: too few edges even in the long window", flush=True)
    try:
        found.update(band_figures(low, high, CHECK_LOW, CHECK_HIGH))
        figures(corner, points, freqs, windows, result, low, high, found, spent)
    except MeasureError as error:
        # the rows of the figures left out then have no value
        print(f"osc: the figures after the range are left out: {error}", flush=True)

    print_figures(found, spent, result.tmax)
    return 0


if __name__ == "__main__":
    sys.exit(main())
