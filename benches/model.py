#!/usr/bin/env python3
"""Loop model bench"""

import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from ridal import blocks, closed, model, osc, spice  # noqa: E402

F_REF = 250e6
TARGET_RATIOS = (10, 16)
COLD_RATIOS = tuple(range(10, 17))
RELOCK_STEPS = ((15, 16), (16, 15), (10, 11), (11, 10))
SEED = 1

# Simulated time limits of the closed runs, the relock one being the relock
# case's own. A run that never locks reports its limit.
COLD_TIMEOUT_US = 8.0
RELOCK_TIMEOUT_US = 4.0

# Band grid of the ring: every fourth band and the top one, at both fine ends.
# The chain runs at 4 ps with the 2 ps fallback, as the osc bench does, while the
# loop runs at 2 ps. The freerun case bench read the loop 0.041% below the chain
# at 2 ps and 0.071% above it at 4 ps. Each grid reading also carries the slow
# tail of the DAC bias after its code step, about +0.2% at tt against the osc
# bench's table, so the model's ring sits 0.1 to 0.2% above the loop's.
GRID_BANDS = tuple(range(0, osc.BANDS, 4)) + (osc.BANDS - 1,)
MID_FINE = 512

# Windows of the stepped runs. 1.1 ns holds two rising edges down to 1.9 GHz.
SETTLE = 0.6e-9
WINDOW = 1.1e-9
START = 2e-9

# vp offsets of the gain runs, below, above and below again the quiescent point,
# so that a drift of the ring from the start cancels to first order
OFFSETS = (-blocks.KP_OFFSET, blocks.KP_OFFSET, -blocks.KP_OFFSET)


class ClosedCrash(RuntimeError):
    pass


def grid_points():
    """Both fine ends of each grid band, climbing.

    Each step then moves the DACs up by about two band units, and every reading
    carries about the same settling error, so that it cancels in the fine gain. A
    four-band step followed by a fall of the fine span read the fine gain 16% low
    after 0.6 ns of settling.
    """
    return [(band, fine) for band in GRID_BANDS for fine in (0, osc.FINE_MAX)]


def mid_frequencies(points, freqs):
    """Frequency at the mid fine code of every band, linear in fine and between grid bands."""
    low = {band: freq for (band, fine), freq in zip(points, freqs) if fine == 0}
    high = {band: freq for (band, fine), freq in zip(points, freqs) if fine == osc.FINE_MAX}
    bands = sorted(low)
    mids = [low[band] + (high[band] - low[band]) * MID_FINE / osc.FINE_MAX for band in bands]
    if np.any(np.diff(mids) <= 0):
        raise osc.MeasureError("frequency at the mid fine code does not rise with the band")
    return np.interp(np.arange(osc.BANDS), bands, mids)


def target_band(mids, target):
    """Band whose mid fine code lies nearest the target."""
    return int(np.argmin(np.abs(mids - target)))


def measure_ring(corner, quiescent):
    """Band grid, then Kp around the quiescent vp at the mid fine code of the bands nearest the targets."""
    points = grid_points()
    print(f"model: ring at {len(points)} grid points", flush=True)
    freqs, _, grid = osc.run_points("model_grid", corner, points, settle=SETTLE, window=WINDOW, start=START,
                                    least=osc.SWEEP_EDGES)
    print(f"model: grid took {grid.steps} steps at a largest step of {grid.tmax * 1e12:g} ps, "
          f"{grid.cpu_s:.1f} s CPU", flush=True)
    ring = tuple((band, fine, float(freq)) for (band, fine), freq in zip(points, freqs))
    mids = mid_frequencies(points, freqs)

    # One run for each target, so that no band step lies between its windows.
    # A step of 20 bands left a tail of +1.4% after 1.5 ns. Start at the grid's
    # step, since a chain that stalls at 4 ps at this corner stalls in each run.
    runs = [grid]
    kp = []
    bands = {}
    steps = tuple(step for step in osc.STEPS if step <= grid.tmax)
    for ratio in TARGET_RATIOS:
        band = target_band(mids, ratio * F_REF)
        print(f"model: Kp at band {band}, fine {MID_FINE}, vp offsets of {blocks.KP_OFFSET * 1e3:g} mV", flush=True)
        levels = [quiescent + offset for offset in OFFSETS]
        freqs, vp, _, result = blocks.chain_vp(f"model_kp_{ratio}", corner, [(band, MID_FINE)] * len(OFFSETS),
                                               levels, SETTLE, WINDOW, START, max_steps=steps)
        print(f"model: Kp run took {result.steps} steps at a largest step of {result.tmax * 1e12:g} ps, "
              f"{result.cpu_s:.1f} s CPU", flush=True)
        runs.append(result)

        # average both windows below, and tag the gain with the grid's frequency
        below, below_vp = (freqs[0] + freqs[2]) / 2, (vp[0] + vp[2]) / 2
        kp.append((float(mids[band]), blocks.proportional_gain(below, freqs[1], below_vp, vp[1])))
        bands[ratio] = band
    return ring, tuple(kp), bands, runs


def measure_pump(corner):
    """Pump unit current, leakage and the quiescent vp (vpref) at the operating point."""
    print(f"model: pump current at codes {blocks.PUMP_CODES[0]} to {blocks.PUMP_CODES[-1]}, up and down",
          flush=True)
    codes, up, down, leakage, quiescent, result = blocks.pump_currents(corner)
    return blocks.unit_current(codes, up, down), leakage, quiescent, result


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def show(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}", flush=True)


def crashed(result):
    # the cocotb module writes simulated_us on every run that reaches its end
    return "error" in result or "simulated_us" not in result


def main():
    corner = spice.corner()
    print(f"model: corner {corner.name}, wire {corner.wire:g}", flush=True)
    folder = corner.folder

    # block runs at the corner
    resistance, capacitance = blocks.loop_filter(corner)
    unit, leakage, quiescent, pump_run = measure_pump(corner)
    ring, kp, bands, ring_runs = measure_ring(corner, quiescent)
    steps = pump_run.steps + sum(run.steps for run in ring_runs)
    print("model: detector offset not run, so bbpd_offset_s is 0 (listed in signoff/pending as model_detector_offset)",
          flush=True)

    # gains as measured
    gains = model.Gains(corner=corner.name, f_ref=F_REF, ring=ring, kp=kp, icp_unit_a=unit, r_ohm=resistance,
                        cp_f=capacitance)
    figures = {}
    for (hz, gain), ratio in zip(kp, TARGET_RATIOS):
        figures[f"band_n{ratio}"] = bands[ratio]
        figures[f"f_mid_n{ratio}_ghz"] = hz / 1e9
        figures[f"kfine_n{ratio}_khz"] = gains.kfine(bands[ratio]) / 1e3
        figures[f"kp_n{ratio}_ghz_per_v"] = gain / 1e9
    figures["iu_ua"] = unit * 1e6
    figures["pump_leakage_na"] = leakage * 1e9
    figures["vp_quiescent_v"] = quiescent
    figures["r_kohm"] = resistance / 1e3
    figures["cp_ff"] = capacitance * 1e15
    figures["spice_cpu_s"] = pump_run.cpu_s + sum(run.cpu_s for run in ring_runs)
    show(figures)

    # cold start of the logic against the plant
    figures = {}
    cold = {}
    crashes = []
    print(f"model: cold start at N = {COLD_RATIOS[0]} to {COLD_RATIOS[-1]}", flush=True)
    for ratio in COLD_RATIOS:
        result = closed.cold_lock(gains, ratio, folder / "closed", SEED, name=f"cold_{ratio}",
                                  timeout_us=COLD_TIMEOUT_US)
        cold[ratio] = result
        if crashed(result):
            crashes.append(f"cold start at N = {ratio}: {'; '.join(result.get('misses', []))}")
            continue
        print(f"model: N = {ratio}: lock at {result['lock_us']} us, band {result['band']}, fine {result['fine']}, "
              f"icp {result['icp']}, misses {result['misses']}", flush=True)
    times = [COLD_TIMEOUT_US if result.get("lock_us") is None else result["lock_us"] for result in cold.values()]
    figures["cold_lock_us"] = max(times)

    # relock after one step each way
    relocks = []
    for ratio_from, ratio_to in RELOCK_STEPS:
        result = closed.relock(gains, ratio_from, ratio_to, folder / "closed", SEED,
                               name=f"relock_{ratio_from}_{ratio_to}")
        if crashed(result):
            crashes.append(f"relock {ratio_from} -> {ratio_to}: {'; '.join(result.get('misses', []))}")
            continue
        print(f"model: N = {ratio_from} -> {ratio_to}: relock at {result.get('relock_us')} us, "
              f"misses {result['misses']}", flush=True)
        relocks.append(RELOCK_TIMEOUT_US if result.get("relock_us") is None else result["relock_us"])
    figures["relock_us"] = max(relocks, default=RELOCK_TIMEOUT_US)
    if crashes:
        raise ClosedCrash("; ".join(crashes))

    # jitter transfer after calibration, at the logic's own pump code and tracking step
    bandwidths, peaking = [], []
    for ratio in TARGET_RATIOS:
        icp, shift = cold[ratio]["icp"], cold[ratio]["gear_shift"]
        bandwidth, peak, alpha, beta = model.jitter_transfer(gains, ratio, icp, step_shift=shift)
        bandwidths.append(bandwidth)
        peaking.append(peak)
        figures[f"icp_n{ratio}"] = icp
        figures[f"step_shift_n{ratio}"] = shift
        figures[f"alpha_n{ratio}"] = alpha
        figures[f"beta_n{ratio}"] = beta
    figures["jtf_bw_low_mhz"] = min(bandwidths) / 1e6
    figures["jtf_bw_high_mhz"] = max(bandwidths) / 1e6
    figures["jtf_peaking_db"] = max(peaking)

    figures["cpu_s"] = cpu_seconds()
    figures["steps"] = steps
    show(figures)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, osc.MeasureError, blocks.BlockError, closed.ClosedError, ClosedCrash,
            ValueError) as error:
        print(f"model: FAILED: {error}", file=sys.stderr)
        sys.exit(1)
