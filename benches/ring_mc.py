#!/usr/bin/env python3
"""Quadrature of the ring and its buffers over fixed mismatch seeds"""

import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from ridal import measure, mismatch, osc, spice  # noqa: E402

SEEDS = tuple(range(1, 21))

# Threshold mismatch of ridal.mismatch, 20 mV for one fin at 20 nm scaled by
# the root of the area, on every device of the ring and of each phase's own
# cml2cmos and tapbuf. Bias, pump, prop, both DACs, the code drivers and the
# next-stage loads keep nominal devices.
PHASES = 8
BUFFERS = (("xbuf", "cml2cmos"), ("xtap", "tapbuf"))

TARGETS = (("4g0", 4.0e9), ("2g5", 2.5e9))
FINE_MID = 512
COARSE_BANDS = tuple(range(0, osc.BANDS, 4)) + (osc.BANDS - 1,)

# the osc bench's step for phase spacing
STEP = 2e-12

# Settle and read each point over a little more than four ck0 cycles. The
# start's residue decays with about 1.1 ns and is three times larger at
# 2.5 GHz, so that point settles longer. Each window holds four rising edges
# of every phase down to 3.6 and 2.3 GHz, and whole ck0 cycles are averaged.
START = {"4g0": 1.2e-9, "2g5": 2.2e-9}
WINDOW = {"4g0": 1.1e-9, "2g5": 1.75e-9}
# three whole ck0 cycles at the least
LEAST_EDGES = 4

# Start every ring node at half of vring, r0 and r4 KICK either side, in place
# of the chain's r0 at 0 and r4 at vdd. The buffers' input couplings (200 kOhm
# on 8 fF) then start near their running charge, alike in every buffer, so the
# quadrature settles within START rather than the osc bench's 10 ns. What is
# left of the start decays with about 1.1 ns and shows in the nominal figure.
KICK = 10e-3

# two ngspice runs at once, each on one thread
WORKERS = 2


@dataclass
class Job:
    """One run of one seed at one point, and what it measured."""
    label: str
    seed: int | None
    point: str
    codes: tuple
    level: float
    netlist: Path
    oscillator: Path
    folder: Path
    quadrature: np.ndarray | None = None
    quadrature_worst: float | None = None
    spacing_worst: float | None = None
    frequency: float | None = None
    result: spice.Result | None = None


def separate_buffers(text, level_text):
    """The cells with a copy of cml2cmos and tapbuf for each phase, and the oscillator level placing them."""
    copies = []
    for index in range(PHASES):
        for instance, subckt in BUFFERS:
            name = f"{subckt}_{index}"
            copies.append(mismatch.copy_subckt(text, subckt, name))
            level_text = mismatch.rebind(level_text, f"{instance}{index}", name)
    return text.rstrip("\n") + "\n\n" + "\n\n".join(copies) + "\n", level_text


def mismatched():
    return ["ring"] + [f"{subckt}_{index}" for _, subckt in BUFFERS for index in range(PHASES)]


def find_codes(corner):
    """Band at fine FINE_MID nearest each target, and half of vring there, from one nominal run."""
    points = [(band, FINE_MID) for band in COARSE_BANDS]
    freqs, windows, result = osc.run_points("ring_mc_find", corner, points, settle=osc.SWEEP_SETTLE,
                                            window=osc.SWEEP_WINDOW, least=osc.SWEEP_EDGES)
    if not np.all(np.diff(freqs) > 0):
        raise osc.MeasureError("frequency does not rise with the band code at fine 512")
    vring = [osc.window_mean(result, "v(vring)", opens, closes) for opens, closes in windows]

    found = {}
    for label, target in TARGETS:
        if not freqs[0] <= target <= freqs[-1]:
            raise osc.MeasureError(f"{target / 1e9:.2f} GHz lies outside {freqs[0] / 1e9:.3f} to "
                                   f"{freqs[-1] / 1e9:.3f} GHz at fine 512")
        band = int(round(float(np.interp(target, freqs, COARSE_BANDS))))
        found[label] = (band, float(np.interp(band, COARSE_BANDS, vring)) / 2)
    return found, result


def ring_start(level):
    return [level - KICK if index == 0 else level + KICK if index == PHASES // 2 else level
            for index in range(PHASES)]


def rising_edges(result, window, vdd):
    """Rising edges of ck0..ck7 inside the window, at least LEAST_EDGES of each."""
    stamps = result.vectors["time"]
    opens, closes = window
    found = []
    for index in range(PHASES):
        rises = osc.edges(stamps, result.vectors[f"v(ck{index})"], vdd / 2)
        rises = rises[(rises >= opens) & (rises <= closes)]
        if rises.size < LEAST_EDGES:
            raise osc.MeasureError(f"ck{index} has {rises.size} rising edges in the window, fewer than {LEAST_EDGES}")
        found.append(rises)
    return found


def spacing_figures(edges_by_phase):
    """Quadrature deviations, the largest of them and the largest eight-phase deviation, in seconds."""
    try:
        deviation, largest = measure.quadrature_spacing(edges_by_phase[0::2])
        _, spacing = measure.phase_spacing(edges_by_phase)
    except ValueError as error:
        raise osc.MeasureError(str(error)) from error
    return deviation, largest, spacing


def worst(values):
    """The largest of a set of non-negative figures, failing on none or on one that is not finite."""
    values = np.asarray(values, dtype=float).ravel()
    if values.size == 0:
        raise mismatch.MismatchError("no figures to take the worst of")
    if not np.all(np.isfinite(values)) or np.any(values < 0):
        raise mismatch.MismatchError("a figure is not finite or is negative")
    return float(values.max())


def moved(nominal, seeds, least=1e-15):
    """Fail unless some seed's deviations differ from the nominal ones by more than least seconds."""
    nominal = np.asarray(nominal, dtype=float)
    seeds = np.asarray(seeds, dtype=float)
    if seeds.size == 0 or seeds.shape[1:] != nominal.shape:
        raise mismatch.MismatchError(f"seed deviations of shape {seeds.shape} against nominal {nominal.shape}")
    if not np.any(np.abs(seeds - nominal) > least):
        raise mismatch.MismatchError("no seed moves the spacing: the offsets did not reach the devices")


def sample_sigma(deviations):
    """Largest over the spacings of the sample sigma over seeds, deviations as (seeds, spacings)."""
    deviations = np.asarray(deviations, dtype=float)
    if deviations.ndim != 2 or deviations.shape[0] < 2:
        raise mismatch.MismatchError("a sample sigma needs two or more seeds")
    return float(np.std(deviations, axis=0, ddof=1).max())


def run(job, corner):
    """Run one job at its point, started near the running ring, and measure its spacing."""
    here = replace(corner, folder=job.folder, netlist=job.netlist)
    waves = [f"v(ck{index})" for index in range(1, PHASES)]
    freqs, windows, result = osc.run_points(f"ring_mc_{job.point}", here, [job.codes], start=START[job.point],
                                            window=WINDOW[job.point], waves=waves, max_steps=(STEP,), level=job.oscillator,
                                            ring_start=ring_start(job.level))
    edges = rising_edges(result, windows[0], corner.vdd)
    job.quadrature, job.quadrature_worst, job.spacing_worst = spacing_figures(edges)
    job.frequency = float(freqs[0])
    job.result = result
    print(f"ring_mc: {job.label} at {job.point}, {job.frequency / 1e9:.4f} GHz, quadrature "
          f"{' '.join(f'{value * 1e12:+.3f}' for value in job.quadrature)} ps, {result.cpu_s:.1f} s CPU",
          flush=True)
    return job


def prepare(corner, label, seed, codes, text, oscillator_text):
    """Jobs of one seed (None for nominal devices) at both points, with its netlist and level written."""
    folder = corner.folder / label
    folder.mkdir(exist_ok=True)
    if seed is not None:
        text = mismatch.with_offsets(text, mismatch.draw(text, seed, mismatched()))
    netlist = folder / "cells_mismatch.spice"
    netlist.write_text(text)
    oscillator = folder / "oscillator_mismatch.sp"
    oscillator.write_text(oscillator_text)
    return [Job(label, seed, point, (band, FINE_MID), level, netlist, oscillator, folder)
            for point, (band, level) in codes.items()]


def run_all(jobs, corner):
    """Run the jobs WORKERS at a time; the first failure stops those not yet started."""
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = [pool.submit(run, job, corner) for job in jobs]
        try:
            return [future.result() for future in futures]
        except BaseException:
            pool.shutdown(wait=True, cancel_futures=True)
            raise


def main():
    started = time.monotonic()
    corner = spice.corner()
    print(f"ring_mc: corner {corner.name}, {len(SEEDS)} seeds, offsets on the ring and on each phase's cml2cmos "
          f"and tapbuf", flush=True)

    # codes nearest each target, nominal devices
    print(f"ring_mc: bands {COARSE_BANDS[0]} to {COARSE_BANDS[-1]} in fours at fine {FINE_MID}, nominal devices",
          flush=True)
    codes, find = find_codes(corner)
    for point, (band, level) in codes.items():
        print(f"ring_mc: {point} at band {band}, fine {FINE_MID}, ring started at {level:.4f} V", flush=True)

    # one netlist a seed, every buffer its own copy
    text, oscillator_text = separate_buffers(corner.netlist.read_text(), osc.LEVEL.read_text())
    jobs = prepare(corner, "nominal", None, codes, text, oscillator_text)
    for seed in SEEDS:
        jobs += prepare(corner, f"seed{seed:02d}", seed, codes, text, oscillator_text)
    done = run_all(jobs, corner)

    # figures per point
    found = {}
    runs = [find] + [job.result for job in done]
    for point, _ in TARGETS:
        nominal = next(job for job in done if job.point == point and job.seed is None)
        seeds = sorted((job for job in done if job.point == point and job.seed is not None), key=lambda job: job.seed)
        deviations = np.array([job.quadrature for job in seeds])
        moved(nominal.quadrature, deviations)
        found[f"band_{point}"] = nominal.codes[0]
        found[f"fine_{point}"] = nominal.codes[1]
        found[f"f_{point}_ghz"] = nominal.frequency / 1e9
        for job in seeds:
            found[f"quad_{point}_seed_{job.seed}_ps"] = job.quadrature_worst * 1e12
        for job in seeds:
            found[f"spacing_{point}_seed_{job.seed}_ps"] = job.spacing_worst * 1e12
        found[f"quad_nominal_{point}_ps"] = nominal.quadrature_worst * 1e12
        found[f"spacing_nominal_{point}_ps"] = nominal.spacing_worst * 1e12
        found[f"quad_sigma_{point}_ps"] = sample_sigma(deviations) * 1e12
        found[f"quad_error_{point}_ps"] = worst([job.quadrature_worst for job in seeds]) * 1e12
        found[f"spacing_worst_{point}_ps"] = worst([job.spacing_worst for job in seeds]) * 1e12

    # worst over seeds and points
    labels = [point for point, _ in TARGETS]
    found["quad_nominal_ps"] = worst([found[f"quad_nominal_{point}_ps"] for point in labels])
    found["quad_sigma_ps"] = worst([found[f"quad_sigma_{point}_ps"] for point in labels])
    found["quad_error_ps"] = worst([found[f"quad_error_{point}_ps"] for point in labels])
    found["spacing_worst_ps"] = worst([found[f"spacing_worst_{point}_ps"] for point in labels])
    found["wall_s"] = time.monotonic() - started
    osc.print_figures(found, runs, STEP)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, osc.MeasureError, mismatch.MismatchError, ValueError, KeyError) as error:
        print(f"ring_mc: FAILED: {error}", file=sys.stderr)
        sys.exit(1)
