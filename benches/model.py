#!/usr/bin/env python3
"""Loop model bench"""

import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parent))
import bbpd  # noqa: E402
import pfd_pump  # noqa: E402
from ridal import blocks, closed, measure, model, noise, osc, rtl, spice  # noqa: E402

F_REF = 250e6
TARGET_RATIOS = (10, 16)
COLD_RATIOS = tuple(range(10, 17))
RELOCK_STEPS = ((15, 16), (16, 15), (10, 11), (11, 10))
WALKS = (tuple(range(10, 17)), tuple(range(16, 9, -1)))
SEED = 1
# closed-loop cases at once, each one Icarus process
CLOSED_THREADS = 3
ICP_NUM = rtl.parameter("ICP_NUM")
ALPHA_TARGET = 0.18
ZETA_LEAST = 1.2

# Simulated time limits of the closed runs, the relock one being the relock
# case's own. A run that never locks, or misses anything, reports its limit.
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

# Detector skews in ps, alternating in sign so that bb changes every cycle
# and each change gives a decision time, then a fine ladder over the flip
DETECTOR_COARSE_PS = (40, -40, 20, -20, 10, -10, 6, -6, 3, -3, 0)
DETECTOR_FINE_PS = 0.5
DETECTOR_RESOLVED_PS = 10

# Offsets of the noise estimate, and the detector's sigma of the plan's budget
NOISE_OFFSETS = np.geomspace(noise.F_LOW, noise.F_HIGH, 400)
BUDGET_SIGMA = 3.8e-12
SIGMA_ROUNDS = 8
REFPATH_CYCLES = 3
OPEN_LOOP = ("ring", "dac", "bias", "transconductor", "resistor", "pump")
REFERENCE_SIDE = ("refbuf", "pfd", "divider")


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


def in_parallel(*calls):
    """Results of (function, *args) calls, each in its own thread, in the order given."""
    with ThreadPoolExecutor(len(calls)) as pool:
        jobs = [pool.submit(function, *args) for function, *args in calls]
        return [job.result() for job in jobs]


def measure_grid(corner):
    """Band grid of the ring at both fine ends."""
    points = grid_points()
    print(f"model: ring at {len(points)} grid points", flush=True)
    freqs, _, grid = osc.run_points("model_grid", corner, points, settle=SETTLE, window=WINDOW, start=START,
                                    least=osc.SWEEP_EDGES)
    print(f"model: grid took {grid.steps} steps at a largest step of {grid.tmax * 1e12:g} ps, "
          f"{grid.cpu_s:.1f} s CPU", flush=True)
    return points, freqs, grid


def measure_kp(corner, quiescent, points, freqs, grid):
    """Kp around the quiescent vp at the mid fine code of the bands nearest the targets."""
    ring = tuple((band, fine, float(freq)) for (band, fine), freq in zip(points, freqs))
    mids = mid_frequencies(points, freqs)

    # One run for each target, so that no band step lies between its windows.
    # A step of 20 bands left a tail of +1.4% after 1.5 ns. Start at the grid's
    # step, since a chain that stalls at 4 ps at this corner stalls in each run.
    steps = tuple(step for step in osc.STEPS if step <= grid.tmax)

    def run(ratio):
        band = target_band(mids, ratio * F_REF)
        print(f"model: Kp at band {band}, fine {MID_FINE}, vp offsets of {blocks.KP_OFFSET * 1e3:g} mV", flush=True)
        levels = [quiescent + offset for offset in OFFSETS]
        freqs, vp, _, result = blocks.chain_vp(f"model_kp_{ratio}", corner, [(band, MID_FINE)] * len(OFFSETS),
                                               levels, SETTLE, WINDOW, START, max_steps=steps)
        print(f"model: Kp run at N = {ratio} took {result.steps} steps at a largest step of "
              f"{result.tmax * 1e12:g} ps, {result.cpu_s:.1f} s CPU", flush=True)

        # average both windows below, and tag the gain with the grid's frequency
        below, below_vp = (freqs[0] + freqs[2]) / 2, (vp[0] + vp[2]) / 2
        return band, (float(mids[band]), blocks.proportional_gain(below, freqs[1], below_vp, vp[1])), result

    found = in_parallel(*[(run, ratio) for ratio in TARGET_RATIOS])
    bands = {ratio: band for ratio, (band, _, _) in zip(TARGET_RATIOS, found)}
    kp = tuple(gain for _, gain, _ in found)
    return ring, kp, bands, [grid, *(result for _, _, result in found)]


def measure_pump(corner):
    """Pump unit current, leakage and the quiescent vp (vpref) at the operating point."""
    print(f"model: pump current at codes {blocks.PUMP_CODES[0]} to {blocks.PUMP_CODES[-1]}, up and down",
          flush=True)
    codes, up, down, leakage, quiescent, result = blocks.pump_currents(corner)
    return blocks.unit_current(codes, up, down), leakage, quiescent, result


def run_frequency(result, level, start):
    """Mean ck0 frequency of a run from start on."""
    rises = osc.edges(result.vectors["time"], result.vectors["v(ck0)"], level)
    return measure.frequency(rises[rises > start])


def measure_pulses(corner, gains, bands):
    """alpha per pump code and carry from up and dn pulses at the calibrated pump code of each target.

    The codes are those that gain calibration would set at the grid's fine
    span, so the pulses see the pump and prop at the loop's own current.
    """
    slots, stop = blocks.pulse_schedule()

    # Start at 4 ps even where the grid needed 2 ps. The pulse decks hold
    # their codes from the start, and a stall falls back to 2 ps by itself.
    steps = blocks.PULSE_STEPS

    def run(ratio):
        band = bands[ratio]
        fine = model.fine_for(gains, band, ratio * F_REF)
        span = model.fine_span(gains, band)
        icp = model.pump_code(ratio, span, ICP_NUM)
        print(f"model: pump pulses of {', '.join(f'{width * 1e12:g}' for _, width in slots)} ps at N = {ratio}, "
              f"band {band}, fine {fine}, icp {icp} (span {span})", flush=True)
        up, down = blocks.pulse_runs(f"model_pulse_{ratio}", corner, band, fine, icp, slots, stop, max_steps=steps)
        print(f"model: pulse runs at N = {ratio} took {up.steps} and {down.steps} steps at a largest step of "
              f"{up.tmax * 1e12:g} ps, {up.cpu_s + down.cpu_s:.1f} s CPU", flush=True)

        # advance of the up-pulsed run over the dn-pulsed one
        edges, advances = blocks.edge_advance((down.vectors["time"], down.vectors["v(ck0)"]),
                                              (up.vectors["time"], up.vectors["v(ck0)"]), corner.vdd / 2,
                                              slots[0][0])
        # tag the row with both runs' mean frequency after the ring's start, where up and dn cancel
        hz = float(np.mean([run_frequency(result, corner.vdd / 2, slots[0][0] / 2) for result in (up, down)]))

        # vp of the up-pulsed run less the dn-pulsed one, on the dn run's time points
        vp_time = down.vectors["time"]
        vp_split = np.interp(vp_time, up.vectors["time"], up.vectors["v(vp)"]) - down.vectors["v(vp)"]
        moves = blocks.pulse_moves(edges, advances, slots, 1 / F_REF, vp_time, vp_split)
        for move in moves:
            print(f"model: N = {ratio}, {move['width'] * 1e12:g} ps pair: lead {move['early'] * 1e12:.3f} ps "
                  f"after one period, {move['final'] * 1e12:.3f} ps in all, {move['tail'] * 1e12:.3f} ps of it "
                  f"in a tail of {move['tau'] * 1e9:.2f} ns", flush=True)
        alpha, carry = blocks.pulse_gain(moves)
        figures = {
            f"pulse_f_n{ratio}_ghz": hz / 1e9,
            f"pulse_icp_n{ratio}": icp,
            f"alpha_pulse_n{ratio}": alpha,
            f"alpha_static_n{ratio}": model.static_alpha(gains, hz, icp),
            f"carry_n{ratio}": carry,
            f"icp_num_for_alpha_n{ratio}": ALPHA_TARGET / (alpha / icp) * span / ratio,
        }
        return (float(hz), alpha / icp, carry), figures, [up, down]

    found = in_parallel(*[(run, ratio) for ratio in TARGET_RATIOS])
    figures = {name: value for _, part, _ in found for name, value in part.items()}
    figures["carry_rc"] = model.carry_of(gains)
    return tuple(row for row, _, _ in found), figures, [result for _, _, runs in found for result in runs]


def measure_detector(corner):
    """Skew of the detector's zero and its decision time after fb, from two short bbpd runs."""
    print(f"model: detector at skews {', '.join(f'{skew:g}' for skew in DETECTOR_COARSE_PS)} ps", flush=True)
    skews = np.array(DETECTOR_COARSE_PS, dtype=float) * 1e-12
    rows, _, coarse = bbpd.decisions(corner, skews, "model_bbpd_coarse")
    low, high = bbpd.flip_bracket(rows)

    # decision times where bb changed at a resolved skew
    time = coarse.vectors["time"]
    _, delays = blocks.decision_times(time, coarse.vectors["v(fb)"], coarse.vectors["v(bb)"], corner.vdd / 2,
                                      bbpd.DEADLINE)
    cycle_skews = np.concatenate([np.zeros(bbpd.WARMUP), skews])
    if delays.size != cycle_skews.size:
        raise blocks.BlockError(f"detector run shows {delays.size} fb edges for {cycle_skews.size} cycles")
    resolved = delays[(np.abs(cycle_skews) >= DETECTOR_RESOLVED_PS * 1e-12) & np.isfinite(delays)]
    if resolved.size < 4:
        raise blocks.BlockError(f"bb changed after only {resolved.size} resolved detector cycles")

    # ladder over the flip both ways, so a decision that depends on the last one shows
    ladder = np.arange(low, high + 1e-16, DETECTOR_FINE_PS * 1e-12)
    print(f"model: detector ladder from {low * 1e12:g} to {high * 1e12:g} ps both ways", flush=True)
    rows_fine, _, fine = bbpd.decisions(corner, np.concatenate([ladder, ladder[::-1]]), "model_bbpd_fine")
    rising = bbpd.flip_bracket(rows_fine[:ladder.size])
    falling = bbpd.flip_bracket(rows_fine[ladder.size:])
    offset = (sum(rising) + sum(falling)) / 4
    return offset, float(np.median(resolved)), float(np.nanmax(delays)), [coarse, fine]


def show(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}", flush=True)


def crashed(result):
    # the cocotb module writes simulated_us on every run that reaches its end
    return "error" in result or "simulated_us" not in result


def case_time(result, key, timeout_us):
    """A case's time in us, or its time-out when it missed anything or never got there."""
    if result.get("misses") or not result.get("passed") or result.get(key) is None:
        return timeout_us
    return float(result[key])


def closed_runs(gains, folder):
    """Cold starts, relocks and ratio walks of the logic against the plant.

    Returns the figures, the codes (label, N, icp, tracking shift) the logic
    ended each run with, the crashes and what could not run.
    """
    figures, codes, crashes, unrun = {}, [], [], []
    walk = getattr(closed, "walk", None)
    if walk is None:
        unrun.append("ridal.closed has no walk(), so the ratio walks did not run")

    # start every case, each its own simulation
    closed.build(folder / "closed")
    with ThreadPoolExecutor(CLOSED_THREADS) as pool:
        cold_jobs = [pool.submit(closed.cold_lock, gains, ratio, folder / "closed", SEED, name=f"cold_{ratio}",
                                 timeout_us=COLD_TIMEOUT_US) for ratio in COLD_RATIOS]
        relock_jobs = [pool.submit(closed.relock, gains, ratio_from, ratio_to, folder / "closed", SEED,
                                   name=f"relock_{ratio_from}_{ratio_to}") for ratio_from, ratio_to in RELOCK_STEPS]
        walk_jobs = [pool.submit(walk, gains, ratios, folder / "closed", SEED, name=f"walk_{ratios[0]}_{ratios[-1]}")
                     for ratios in (WALKS if walk else ())]

    # cold start at every ratio
    print(f"model: cold start at N = {COLD_RATIOS[0]} to {COLD_RATIOS[-1]}", flush=True)
    cold = []
    for ratio, job in zip(COLD_RATIOS, cold_jobs):
        result = job.result()
        if crashed(result):
            crashes.append(f"cold start at N = {ratio}: {'; '.join(result.get('misses', []))}")
            continue
        time = case_time(result, "lock_us", COLD_TIMEOUT_US)
        cold.append(time)
        codes.append((f"cold {ratio}", ratio, result["icp"], result["gear_shift"]))
        print(f"model: N = {ratio}: lock at {result.get('lock_us')} us, band {result['band']}, fine {result['fine']}, "
              f"icp {result['icp']}, shift {result['gear_shift']}, misses {result['misses']}"
              + ("" if time != COLD_TIMEOUT_US else f", taken as its time-out of {COLD_TIMEOUT_US:g} us"),
              flush=True)
    figures["cold_lock_us"] = max(cold, default=COLD_TIMEOUT_US)

    # relock after one step each way
    relocks = []
    for (ratio_from, ratio_to), job in zip(RELOCK_STEPS, relock_jobs):
        result = job.result()
        if crashed(result):
            crashes.append(f"relock {ratio_from} -> {ratio_to}: {'; '.join(result.get('misses', []))}")
            continue
        time = case_time(result, "relock_us", RELOCK_TIMEOUT_US)
        relocks.append(time)
        print(f"model: N = {ratio_from} -> {ratio_to}: relock at {result.get('relock_us')} us, "
              f"misses {result['misses']}"
              + ("" if time != RELOCK_TIMEOUT_US else f", taken as its time-out of {RELOCK_TIMEOUT_US:g} us"),
              flush=True)
    figures["relock_pairs_us"] = max(relocks, default=RELOCK_TIMEOUT_US)

    # walk the ratio one step at a time both ways
    walked = []
    for ratios, job in zip(WALKS, walk_jobs):
        label = f"walk_{ratios[0]}_{ratios[-1]}"
        print(f"model: walk {' -> '.join(str(ratio) for ratio in ratios)}", flush=True)
        steps = job.result()
        if len(steps) != len(ratios) - 1:
            crashes.append(f"{label}: {len(steps)} results for {len(ratios) - 1} steps")
            continue
        # A step that never ran comes back failed without codes, and counts as its time-out
        for ratio_from, ratio_to, result in zip(ratios, ratios[1:], steps):
            time = case_time(result, "relock_us", RELOCK_TIMEOUT_US)
            walked.append(time)
            if result.get("icp") is not None and result.get("gear_shift") is not None:
                codes.append((f"walk {ratio_from}->{ratio_to}", ratio_to, result["icp"], result["gear_shift"]))
            print(f"model: {ratio_from} -> {ratio_to}: relock at {result.get('relock_us')} us, icp {result['icp']}, "
                  f"shift {result['gear_shift']}, misses {result['misses']}"
                  + ("" if time != RELOCK_TIMEOUT_US else f", taken as its time-out of {RELOCK_TIMEOUT_US:g} us"),
                  flush=True)
    if walked:
        figures["relock_walk_us"] = max(walked)
    figures["relock_us"] = max([figures["relock_pairs_us"], *walked])
    return figures, codes, crashes, unrun


def transfer(gains, ratio, icp, shift):
    """alpha, beta, bandwidth, peaking and phase margin at one set of codes."""
    f_out = ratio * gains.f_ref
    alpha = model.alpha_of(gains, f_out, icp)
    beta = model.beta_of(gains, f_out, gains.kfine(model.band_for(gains, f_out)), step_shift=shift)
    found = model.loop_figures(alpha, beta, model.carry_of(gains, f_out), model.delay_at(gains, ratio), gains.f_ref)
    return {"alpha": alpha, "beta": beta, **found}


def jitter_rows(gains, codes):
    """Jitter-transfer figures at sigma and sigma/2 over every set of codes, the rows taking the worse.

    Returns the figures and the lines that explain them.
    """
    if not codes:
        raise ValueError("no closed run ended with codes to judge the jitter transfer at")
    figures, notes = {}, []
    quiet = replace(gains, sigma_s=gains.sigma_s / 2)
    for tag, scaled in (("sigma", gains), ("half_sigma", quiet)):
        found = [(label, transfer(scaled, ratio, icp, shift)) for label, ratio, icp, shift in codes]
        low = min(found, key=lambda item: item[1]["bandwidth_hz"])
        high = max(found, key=lambda item: item[1]["bandwidth_hz"])
        peak = max(found, key=lambda item: item[1]["peaking_db"])
        margin = min(found, key=lambda item: item[1]["phase_margin_deg"])
        figures[f"jtf_bw_low_{tag}_mhz"] = low[1]["bandwidth_hz"] / 1e6
        figures[f"jtf_bw_high_{tag}_mhz"] = high[1]["bandwidth_hz"] / 1e6
        figures[f"jtf_peaking_{tag}_db"] = peak[1]["peaking_db"]
        figures[f"phase_margin_{tag}_deg"] = margin[1]["phase_margin_deg"]
        notes.append(f"at sigma {scaled.sigma_s * 1e12:.2f} ps: bandwidth {low[1]['bandwidth_hz'] / 1e6:.3f} MHz "
                     f"({low[0]}) to {high[1]['bandwidth_hz'] / 1e6:.3f} MHz ({high[0]}), peaking "
                     f"{peak[1]['peaking_db']:.3f} dB ({peak[0]}), phase margin "
                     f"{margin[1]['phase_margin_deg']:.1f} degrees ({margin[0]})")
    for name in ("jtf_bw_low", "jtf_bw_high", "jtf_peaking"):
        unit = "db" if name == "jtf_peaking" else "mhz"
        pick = min if name == "jtf_bw_low" else max
        figures[f"{name}_{unit}"] = pick(figures[f"{name}_sigma_{unit}"], figures[f"{name}_half_sigma_{unit}"])

    # damping at the lowest alpha and sigma/2
    label, ratio, icp, shift = min(codes, key=lambda item: model.alpha_of(gains, item[1] * gains.f_ref, item[2]))
    zeta = model.damping(quiet, ratio, icp, shift)
    figures["zeta_low_alpha_half_sigma"] = zeta
    figures["zeta_shift"] = shift
    note = f"zeta {zeta:.3f} at the lowest alpha ({label}, icp {icp}, shift {shift}) and sigma/2"
    if zeta < ZETA_LEAST:
        meeting = [step for step in range(shift - 1, -1, -1) if model.damping(quiet, ratio, icp, step) >= ZETA_LEAST]
        if meeting:
            figures["zeta_shift_needed"] = meeting[0]
            note += f", below {ZETA_LEAST}; a tracking shift of {meeting[0]} would meet it"
        else:
            note += f", below {ZETA_LEAST} at every tracking shift"
    notes.append(note)
    return figures, notes


def measure_refpath(corner):
    """Slew of refbuf's output and the pump's on-time from the PFD, with ref and fb edges together."""
    vdd = corner.vdd
    edges = [1e-9 + index * pfd_pump.PERIOD for index in range(REFPATH_CYCLES)]
    lines = [
        f"Vdd vdd 0 {vdd}",
        f"Vref srcref 0 PWL({pfd_pump.clock_pwl(edges, vdd, pfd_pump.PERIOD / 2)})",
        f"Vfb srcfb 0 PWL({pfd_pump.clock_pwl(edges, vdd, pfd_pump.PERIOD / 2)})",
        "Rref srcref pinref 50",
        "Rfb srcfb pinfb 50",
        "Xrbr pinref ref vdd 0 refbuf",
        "Xrbf pinfb fb vdd 0 refbuf",
        "Xpfd ref fb up dn vdd 0 pfd",
        pfd_pump.load_inverter("lr", "ref"), pfd_pump.load_inverter("lf", "fb"),
        pfd_pump.load_inverter("lu", "up"), pfd_pump.load_inverter("ld", "dn"),
        ".options method=trap",
    ]
    stop = edges[-1] + pfd_pump.PERIOD
    result = pfd_pump.transient("model_refpath", "\n".join(lines), corner, stop, ["v(ref)", "v(up)", "v(dn)"],
                                (2e-12, 1e-12))
    time = result.vectors["time"]
    level = vdd / 2
    slew = noise.slew_at(time, result.vectors["v(ref)"], level)

    # both pulses of every cycle after the first
    windows = [(edge - pfd_pump.PERIOD / 4, edge + pfd_pump.PERIOD / 2) for edge in edges[1:]]
    widths = [pfd_pump.pulse_widths(time, result.vectors[name], level, windows) for name in ("v(up)", "v(dn)")]
    return slew, float(np.mean(widths)), result


def loop_point(gains, ratio, icp, shift, sigma):
    """alpha, beta, carry and delay of the model at a ratio, pump code, tracking shift and detector sigma."""
    f_out = ratio * gains.f_ref
    scaled = replace(gains, sigma_s=sigma)
    beta = model.beta_of(scaled, f_out, gains.kfine(model.band_for(gains, f_out)), step_shift=shift)
    return model.alpha_of(gains, f_out, icp), beta, model.carry_of(gains, f_out), model.delay_at(gains, ratio)


def measure_front(corner):
    """Slew and pump on-time of the reference path, and one logic stage's noise."""
    slew, width, refpath = measure_refpath(corner)
    loads = pfd_pump.load_inverter("lo", "out").splitlines()
    frequency, density, level, stage_run = noise.stage_noise("model_noise_stage", corner, loads)
    return slew, width, (frequency, density, level), [refpath, stage_run]


def measure_isf(corner, gains, steps):
    """The ring's ISF and open-loop noise at each target ratio, one thread a ratio.

    The kicked runs start at the largest of steps, the ones the grid got through.
    """
    def run(ratio):
        f_out = ratio * F_REF
        band = model.band_for(gains, f_out)
        fine = model.fine_for(gains, band, f_out)
        print(f"model: ring noise at N = {ratio}: band {band}, fine {fine}, {noise.KICK_COUNT} kicks "
              f"and {noise.KICK_DOUBLED} doubled", flush=True)
        return noise.ring_noise(f"model_isf_{ratio}", corner, band, fine, gains.frequency(band, fine),
                                NOISE_OFFSETS, steps)

    return dict(zip(TARGET_RATIOS, in_parallel(*[(run, ratio) for ratio in TARGET_RATIOS])))


def measure_noise(corner, gains, codes, front, rings):
    """Random jitter by source at each target ratio, and the detector's sigma that the estimate gives.

    Returns the figures, the spectra for the CSV and the runs.
    """
    figures, spectra = {}, {}
    slew, width, (frequency, density, level), runs = front
    runs = list(runs)
    fraction = noise.on_fraction(width, F_REF)
    stage = noise.edge_jitter(frequency, density, slew)
    edge = {"refbuf": stage * np.sqrt(noise.REFBUF_STAGES), "pfd": stage * np.sqrt(noise.PFD_STAGES),
            "divider": stage * np.sqrt(noise.DIVIDER_STAGES)}
    figures["ref_slew_v_per_ns"] = slew * 1e-9
    figures["pump_on_ps"] = width * 1e12
    figures["pump_on_fraction"] = fraction
    figures["stage_jitter_fs"] = stage * 1e15
    figures["stage_level_v"] = level
    print(f"model: noise: refbuf stage at {level:.3f} V, {stage * 1e15:.1f} fs an edge at "
          f"{slew * 1e-9:.2f} V/ns; pump on {width * 1e12:.1f} ps a cycle", flush=True)

    cold = {ratio: (icp, shift) for label, ratio, icp, shift in codes if label == f"cold {ratio}"}
    sigmas = {}
    for ratio in TARGET_RATIOS:
        if ratio not in cold:
            raise ValueError(f"no cold start at N = {ratio} ended with codes for the noise estimate")
        icp, shift = cold[ratio]
        f_out = ratio * F_REF
        band = model.band_for(gains, f_out)
        fine = model.fine_for(gains, band, f_out)
        print(f"model: noise at N = {ratio}: band {band}, fine {fine}, icp {icp}", flush=True)
        ring = rings[ratio]
        runs += ring["runs"]
        block_frequency, groups, per_code, block_run = noise.block_noise(f"model_noise_blocks_{ratio}", corner,
                                                                         band, fine, icp, ring["vring"])
        runs.append(block_run)
        kring = gains.kfine(band) / per_code
        idle, on = groups["idle"], groups["on"]
        currents = {"dac": idle.get("dac"), "bias": idle.get("bias"), "transconductor": idle.get("prop_gm"),
                    "resistor": idle.get("prop_r"), "pump": fraction * on.get("pump") + (1 - fraction) * idle.get("pump")}
        open_loop = {"ring": ring["s_phi"]}
        for name, current in currents.items():
            open_loop[name] = noise.current_phase_noise(NOISE_OFFSETS, block_frequency, current, kring)
        f_ring = 1 / ring["period"]
        reference = {name: noise.reference_phase_noise(NOISE_OFFSETS, value, F_REF, f_ring)
                     for name, value in edge.items()}
        quantization = model.quantization_noise(gains.kfine(band), NOISE_OFFSETS, F_REF)

        # the detector's sigma sets beta, which shapes the noise it is taken from
        sigma = BUDGET_SIGMA
        for _ in range(SIGMA_ROUNDS):
            response = noise.loop_response(NOISE_OFFSETS, *loop_point(gains, ratio, icp, shift, sigma), F_REF)
            sources, jitter, total, detector = noise.estimate(NOISE_OFFSETS, open_loop, reference, quantization,
                                                              response, f_ring)
            if abs(detector - sigma) < 1e-3 * sigma:
                break
            sigma = detector
        sigmas[ratio] = detector
        spectra[ratio] = sources

        tag = f"n{ratio}"
        figures[f"rj_{tag}_ps"] = total * 1e12
        for name, value in jitter.items():
            figures[f"rj_{name}_{tag}_ps"] = value * 1e12
        figures[f"sigma_detector_{tag}_ps"] = detector * 1e12
        figures[f"gamma_rms_{tag}"] = ring["gamma_rms"]
        figures[f"gamma_dc_{tag}"] = ring["gamma_dc"]
        figures[f"q_max_{tag}_fc"] = ring["q_max"] * 1e15
        figures[f"ring_node_{tag}_ff"] = ring["capacitance"] * 1e15
        figures[f"kick_linearity_{tag}"] = ring["linearity"]
        figures[f"kring_{tag}_mhz_per_ua"] = kring / 1e12
        figures[f"f_ring_{tag}_ghz"] = f_ring / 1e9
        print(f"model: N = {ratio}: {ring['kicks']} kicks, Gamma rms {ring['gamma_rms']:.3f}, dc "
              f"{ring['gamma_dc']:.3f}, q_max {ring['q_max'] * 1e15:.2f} fC, doubled kicks read "
              f"{ring['linearity']:.2f} times a single one in all "
              f"({', '.join(f'{value:.2f}' for value in ring['ratios'])})", flush=True)
        shares = ", ".join(f"{name} {value * 1e12:.3f} ps ({100 * value ** 2 / total ** 2:.1f}%)"
                           for name, value in sorted(jitter.items(), key=lambda item: -item[1]))
        print(f"model: N = {ratio}: random jitter {total * 1e12:.3f} ps rms, 100 kHz to 125 MHz: {shares}; "
              f"sigma at the detector {detector * 1e12:.3f} ps", flush=True)

    figures["rj_ps"] = max(figures[f"rj_n{ratio}_ps"] for ratio in TARGET_RATIOS)
    figures["sigma_detector_ps"] = min(sigmas.values()) * 1e12
    figures["noise_spice_cpu_s"] = sum(run.cpu_s for run in runs)
    return figures, spectra, min(sigmas.values()), runs


def write_spectra(path, spectra, corner):
    """L(f) in dBc/Hz of each source at each target ratio, for the phase noise plot."""
    names = [*OPEN_LOOP, *REFERENCE_SIDE, "quantization"]
    found = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    commit = found.stdout.strip() if found.returncode == 0 else "no git commit"
    with open(path, "w") as handle:
        handle.write(f"# model bench at {commit}, corner {corner.name}, wire {corner.wire:g}, estimate from .noise "
                     "and the ISF with BSIM-CMG default noise\n")
        handle.write(",".join(["ratio", "offset_hz", *names]) + "\n")
        for ratio, sources in spectra.items():
            for index, offset in enumerate(NOISE_OFFSETS):
                values = [10 * np.log10(max(sources[name][index], 1e-30)) for name in names]
                handle.write(",".join([str(ratio), f"{offset:.6e}", *(f"{value:.3f}" for value in values)]) + "\n")


def main():
    corner = spice.corner()
    print(f"model: corner {corner.name}, wire {corner.wire:g}", flush=True)
    folder = corner.folder

    # block runs at the corner
    resistance, capacitance = blocks.loop_filter(corner)
    pumped, gridded, detected = in_parallel((measure_pump, corner), (measure_grid, corner),
                                            (measure_detector, corner))
    unit, leakage, quiescent, pump_run = pumped
    offset, decision, slowest, detector_runs = detected
    ring, kp, bands, ring_runs = measure_kp(corner, quiescent, *gridded)
    ring_steps = tuple(step for step in osc.STEPS if step <= ring_runs[0].tmax)
    static = model.Gains(corner=corner.name, f_ref=F_REF, ring=ring, kp=kp, icp_unit_a=unit, r_ohm=resistance,
                         cp_f=capacitance)

    # start the noise runs that need only the ring's grid
    # The ring's codes come from the grid alone, so its ISF runs go beside the
    # pulse and closed runs, the longest chain of a corner.
    with ThreadPoolExecutor(2) as beside:
        front_job = beside.submit(measure_front, corner)
        rings_job = beside.submit(measure_isf, corner, static, ring_steps)
        pulse, pulse_figures, pulse_runs = measure_pulses(corner, static, bands)
        runs = [pump_run, *ring_runs, *detector_runs, *pulse_runs]

        # gains as measured, the delay following from the front end at each ratio
        gains = replace(static, pulse=pulse, bbpd_offset_s=offset, bbpd_decision_s=decision)
        figures = {}
        for (hz, gain), ratio in zip(kp, TARGET_RATIOS):
            figures[f"band_n{ratio}"] = bands[ratio]
            figures[f"f_mid_n{ratio}_ghz"] = hz / 1e9
            figures[f"kfine_n{ratio}_khz"] = gains.kfine(bands[ratio]) / 1e3
            figures[f"kp_n{ratio}_ghz_per_v"] = gain / 1e9
        figures.update(pulse_figures)
        figures["iu_ua"] = unit * 1e6
        figures["pump_leakage_na"] = leakage * 1e9
        figures["vp_quiescent_v"] = quiescent
        figures["r_kohm"] = resistance / 1e3
        figures["cp_ff"] = capacitance * 1e15
        figures["bbpd_offset_ps"] = offset * 1e12
        figures["bbpd_decision_ps"] = decision * 1e12
        figures["bbpd_decision_max_ps"] = slowest * 1e12
        capture = model.capture_edge()
        for ratio in COLD_RATIOS:
            figures[f"delay_n{ratio}_cycles"] = model.delay_at(gains, ratio, capture)
        figures["spice_cpu_s"] = sum(run.cpu_s for run in runs)
        figures["spice_steps"] = sum(run.steps for run in runs)
        show(figures)
        edge = "rising" if capture == "rise" else "falling"
        print(f"model: the front end takes the sign on fb's {edge} edge", flush=True)

        # logic against the plant, the noise runs still going beside it
        figures, codes, crashes, unrun = closed_runs(gains, folder)
    if crashes:
        raise ClosedCrash("; ".join(crashes))
    for label, ratio, icp, shift in codes:
        if label.startswith("cold") and ratio in TARGET_RATIOS:
            figures[f"icp_n{ratio}"] = icp
            figures[f"step_shift_n{ratio}"] = shift
            figures[f"alpha_n{ratio}"] = model.alpha_of(gains, ratio * F_REF, icp)

    # random jitter, and the detector's sigma it gives
    noise_figures, spectra, sigma, noise_runs = measure_noise(corner, gains, codes, front_job.result(),
                                                              rings_job.result())
    figures.update(noise_figures)
    runs += noise_runs
    write_spectra(folder / "phase_noise.csv", spectra, corner)

    # jitter transfer at the logic's own codes, at the estimated sigma and at the budget's
    # The rows take the worst of both sets. The estimate is far above the budget
    # while the bias noise reaches the ring, and a quieter loop peaks more.
    estimate, notes = jitter_rows(replace(gains, sigma_s=sigma), codes)
    figures.update({f"estimate_{name}": value for name, value in estimate.items()})
    for note in notes:
        print(f"model: estimated sigma: {note}", flush=True)
    budget, notes = jitter_rows(replace(gains, sigma_s=BUDGET_SIGMA), codes)
    figures.update({f"budget_{name}": value for name, value in budget.items()})
    for note in notes:
        print(f"model: budget sigma: {note}", flush=True)
    figures["jtf_bw_low_mhz"] = min(estimate["jtf_bw_low_mhz"], budget["jtf_bw_low_mhz"])
    figures["jtf_bw_high_mhz"] = max(estimate["jtf_bw_high_mhz"], budget["jtf_bw_high_mhz"])
    figures["jtf_peaking_db"] = max(estimate["jtf_peaking_db"], budget["jtf_peaking_db"])
    figures["zeta_low_alpha_half_sigma"] = min(estimate["zeta_low_alpha_half_sigma"],
                                               budget["zeta_low_alpha_half_sigma"])
    figures["cpu_s"] = spice.process_cpu_s()
    figures["steps"] = sum(run.steps for run in runs)
    show(figures)
    for reason in unrun:
        print(f"model: FAILED: {reason}", file=sys.stderr, flush=True)
    return 1 if unrun else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, osc.MeasureError, blocks.BlockError, closed.ClosedError, ClosedCrash,
            noise.NoiseError, ValueError) as error:
        print(f"model: FAILED: {error}", file=sys.stderr)
        sys.exit(1)
