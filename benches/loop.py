#!/usr/bin/env python3
"""Loop bench: transistor run started in lock, and the model beside it."""

import csv
import importlib.util
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import numpy as np  # noqa: E402

import bbpd  # noqa: E402
import lock  # noqa: E402
from ridal import blocks, cosim, loop, measure, model, monitor, osc, rtl, settle, spice  # noqa: E402

# the model bench, for its detector ladder and CPU count
_spec = importlib.util.spec_from_file_location("model_bench", Path(__file__).resolve().parent / "model.py")
model_bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(model_bench)

F_REF = 1 / lock.REF_PERIOD

# Cycles from the first regular reference edge: the spur record from SPUR_FROM
# up to the step, the step at STEP_CYCLE, and its response to the end.
# window_ring_cycles sums the ring cycles of the last MONITOR_CYCLES.
CYCLES = 24
SPUR_FROM = 2
STEP_CYCLE = 10
BASELINE = 4
MONITOR_CYCLES = 16
STEP = 50e-12

# The co-simulated monitor reads 16-cycle windows. Its first opens on the
# sixth reference edge after release, cycle 5, and closes at cycle 21. The
# reading shows three to four logic periods later, since the simulated
# synchroniser never misses the toggle: 102 to 104 ns at tt and 110 to
# 114 ns at fast (N = 10), inside the run's 116 ns.
MONITOR_CODE = 0

# The divider's first real edge came at 8.3 ns at tt and slow and at 13.4 ns
# at fast, and the first regular reference edge one fb period after it.
RUN_IN = 18e-9

# Largest steps of the transistor run. At -40 C the whole loop stops with a
# time step too small 3.5 ns into the ring's start at 2 ps, and an aborted run
# can leave ngspice waiting on its co-simulated logic for good, so a corner
# below 0 C starts at 1 ps.
STEPS = (lock.MAX_STEP, 1e-12)
COLD_STEPS = (1e-12,)
COLD = 0.0

# The fine code is aimed from the oscillator chain's reading alone. The loop
# starts from the chain's operating point at its codes, so that the DAC gate
# line, which its 25 us filter holds through the run, sits where the chain had
# it (freerun case bench). The fb period read in the run-in, one period after
# the divider's first real edge, disagreed with the static error of the locked
# run by about 0.8 MHz at tt and 5 MHz at slow, so it is not used.

# nets of the logic's codes and of the monitor, as cosim.decode reads them
CODE_NETS = tuple(cosim.OUTPUTS)
MONITOR_NETS = tuple(cosim.MONITOR_OUTPUTS)

WAVES = ["v(refb)", "v(fb)", "v(bb)", "v(ck0)", "v(xpll.vp)", "v(clk_div8)", "v(rst_n)",
         *(f"v({net})" for net in CODE_NETS + MONITOR_NETS)]


# The settling run's own folder: it runs beside the transistor run, which
# shares no file with it.
SETTLING_FOLDER = "settling"


class LoopError(RuntimeError):
    pass


def detector(corner):
    """Detector's zero, the PFD's zero and the detector's decision time, from two short bbpd runs."""
    skews = np.array(model_bench.DETECTOR_COARSE_PS, dtype=float) * 1e-12
    print(f"loop: detector at skews {', '.join(f'{skew:g}' for skew in model_bench.DETECTOR_COARSE_PS)} ps",
          flush=True)
    rows, difference, coarse = bbpd.decisions(corner, skews, "loop_bbpd_coarse")
    low, high = bbpd.flip_bracket(rows)
    pfd_zero = bbpd.linear_zero(rows[:, 0], difference, 20e-12)

    # decision times where bb changed at a resolved skew
    _, delays = blocks.decision_times(coarse.vectors["time"], coarse.vectors["v(fb)"], coarse.vectors["v(bb)"],
                                      corner.vdd / 2, bbpd.DEADLINE)
    cycle_skews = np.concatenate([np.zeros(bbpd.WARMUP), skews])
    if delays.size != cycle_skews.size:
        raise blocks.BlockError(f"detector run shows {delays.size} fb edges for {cycle_skews.size} cycles")
    resolved = delays[(np.abs(cycle_skews) >= model_bench.DETECTOR_RESOLVED_PS * 1e-12) & np.isfinite(delays)]
    if resolved.size < 4:
        raise blocks.BlockError(f"bb changed after only {resolved.size} resolved detector cycles")

    # ladder over the flip both ways
    ladder = np.arange(low, high + 1e-16, model_bench.DETECTOR_FINE_PS * 1e-12)
    print(f"loop: detector ladder from {low * 1e12:g} to {high * 1e12:g} ps both ways", flush=True)
    rows_fine, _, fine = bbpd.decisions(corner, np.concatenate([ladder, ladder[::-1]]), "loop_bbpd_fine")
    rising = bbpd.flip_bracket(rows_fine[:ladder.size])
    falling = bbpd.flip_bracket(rows_fine[ladder.size:])
    zero = (sum(rising) + sum(falling)) / 4
    return zero, pfd_zero, float(np.median(resolved)), [coarse, fine]


def pulses(corner, band, fine, icp):
    """alpha per pump code, carry and frequency from up and dn pulses at the run's codes.

    The two pulse runs go one after the other, since they run beside the
    transistor run.
    """
    slots, stop = blocks.pulse_schedule()
    print(f"loop: pump pulses of {', '.join(f'{width * 1e12:g}' for _, width in slots)} ps at band {band}, "
          f"fine {fine}, icp {icp}", flush=True)
    up, down = blocks.pulse_runs("loop_pulse", corner, band, fine, icp, slots, stop, workers=1)
    edges, advances = blocks.edge_advance((down.vectors["time"], down.vectors["v(ck0)"]),
                                          (up.vectors["time"], up.vectors["v(ck0)"]), corner.vdd / 2,
                                          slots[0][0])
    hz = float(np.mean([model_bench.run_frequency(run, corner.vdd / 2, slots[0][0] / 2) for run in (up, down)]))
    vp_time = down.vectors["time"]
    vp_split = np.interp(vp_time, up.vectors["time"], up.vectors["v(vp)"]) - down.vectors["v(vp)"]
    moves = blocks.pulse_moves(edges, advances, slots, lock.REF_PERIOD, vp_time, vp_split)
    alpha, carry = blocks.pulse_gain(moves)
    return alpha / icp, carry, hz, [up, down]


def steer(corner, fb_period, error):
    """Control lines: place the reference error ahead of fb, release reset, and step the reference.

    As in the lock bench, the run stops at the first real fb edge, aims the
    first regular reference edge from the predicted fb period and clears the PFD.
    The clear pulse's own edge through the reference buffer then gives the
    buffer's delay, which the first regular edge is moved earlier by, so that
    it reaches refb error ahead of fb. A quarter period before the step's edge,
    with the reference low, the pulse is moved STEP earlier.
    """
    vdd = corner.vdd
    half = vdd / 2
    ramp = lock.REF_EDGE
    high = lock.REF_PERIOD / 2 - ramp

    def crossing(net, name):
        return [
            "let last = length(time) - 1",
            f"let {name} = time[last - 1] + ({half} - v({net})[last - 1]) * (time[last] - time[last - 1])"
            f" / (v({net})[last] - v({net})[last - 1])",
        ]

    # the glitch at the start, its fall, then the first real edge
    lines = []
    for sense in (">", "<", ">"):
        lines += [f"stop when v(fb) {sense} {half}", "resume" if lines else "run", "delete all"]
    lines += crossing("fb", "edge")
    lines += [
        f"let aim = edge + {fb_period:.6e} - ({error:.6e}) - {ramp / 2:.3e}",
        f"let clear = time[last] + {ramp:.3e}",
        "let clearwidth = (aim - clear) / 2",
        f"let release = clear + {lock.RELEASE_DELAY:.3e}",
        f"alter vclear pulse = [ 0 {vdd} $&clear {ramp} {ramp} $&clearwidth 1 ]",
        f"alter vrst pulse = [ 0 {vdd} $&release 20p 20p 1 2 ]",
        f"stop when v(refb) > {half}",
        "resume",
        "delete all",
    ]
    lines += crossing("refb", "cleared")
    lines += [
        f"let buffer = cleared - clear - {ramp / 2:.3e}",
        "let first = aim - buffer",
        f"let stepat = first + {STEP_CYCLE * lock.REF_PERIOD - lock.REF_PERIOD / 4:.6e}",
        f"let moved = first - {STEP:.3e}",
        "print edge clear buffer first release stepat",
        f"alter vref pulse = [ 0 {vdd} $&first {ramp} {ramp} {high:.6e} {lock.REF_PERIOD} ]",
        "stop when time > $&stepat",
        "resume",
        "delete all",
        f"alter vref pulse = [ 0 {vdd} $&moved {ramp} {ramp} {high:.6e} {lock.REF_PERIOD} ]",
        "resume",
    ]
    return lines


def transistor_run(corner, body, lines):
    """The steered whole-loop run at the first largest step of STEPS that does not stall.

    Returns the result, its largest step, and the CPU seconds and steps of
    the runs that stalled.
    """
    tran = f" 0 {lock.MAX_STEP} uic"
    if body.count(tran) != 1:
        raise LoopError(f"the loop deck holds {body.count(tran)} .tran lines ending in{tran}")
    lost_cpu, lost_steps = 0.0, 0
    steps = COLD_STEPS if corner.temp < COLD else STEPS
    for step in steps:
        try:
            result = spice.run("loop", body.replace(tran, f" 0 {step:.3e} uic"), corner, waves=WAVES,
                               includes=lock.INCLUDES, steer=lines)
            return result, step, lost_cpu, lost_steps
        except spice.SimulationError as failure:
            if "too small" not in str(failure).lower() or step == steps[-1]:
                raise
            log = corner.folder / "loop.log"
            text = log.read_text(errors="replace")
            lost_cpu += sum(float(value) for value in re.findall(r"Total analysis time \(seconds\)\s*=\s*([0-9.]+)",
                                                                 text))
            lost_steps += sum(int(value) for value in re.findall(r"Accepted timepoints\s*=\s*(\d+)", text))
            log.replace(log.with_name(f"loop.step{step * 1e12:g}ps.log"))
            print(f"loop: time step too small at a largest step of {step * 1e12:g} ps, again smaller", flush=True)


def logged(run, names):
    """Values that the steer printed into the run's log."""
    found = {}
    for line in run.log.read_text(errors="replace").splitlines():
        words = line.split("=")
        if len(words) == 2 and words[0].strip().lower() in names:
            try:
                found[words[0].strip().lower()] = float(words[1])
            except ValueError:
                pass
    missing = [name for name in names if name not in found]
    if missing:
        raise spice.SimulationError(f"the run did not print {', '.join(missing)} (see {run.log})")
    return found


def settling(corner, found):
    """Figures of the settling run from the chain's own presets, named settle_*, with its CPU and steps.

    The settling run starts in geared acquisition at the code the chain found,
    not at the transistor run's code for the detector's zero. It runs in its
    own folder, with its own start and compiled logic, beside the transistor run.
    """
    folder = corner.folder / SETTLING_FOLDER
    folder.mkdir(exist_ok=True)
    corner = replace(corner, folder=folder, header=corner.header.resolve(), netlist=corner.netlist.resolve())
    target = corner.ratio * F_REF
    codes = {"band": found["band"], "fine": found["fine"], "icp": lock.pump_code(found["kring_hz_per_a"], target),
             "kring": found["kring_hz_per_a"], "fine_step": found["fine_step_hz"]}
    start, _, chain = loop.chain_start(corner, codes, "settle_start")
    lines = lock.preset_lines(corner, codes)
    figures = settle.run(corner, presets=(codes, found["f_hz"], lines, start, 0.0, 0))
    if "settle_pp_ps" not in figures:
        raise LoopError("the settling run returned no settle_pp_ps")
    named = {name if name.startswith("settle_") else f"settle_{name}": value for name, value in figures.items()
             if name not in ("error", "cpu_s", "steps")}
    return named, figures["cpu_s"] + chain.cpu_s, figures["steps"] + chain.steps


def main():
    corner = spice.corner()
    target = corner.ratio * F_REF
    print(f"loop: corner {corner.name}, N = {corner.ratio}", flush=True)

    # One run goes beside the main line at a time, so that the bench keeps
    # two simulations at once: the detector beside the presets, then the
    # settling run and the pump pulses beside the transistor run.
    spent = {}
    with ThreadPoolExecutor(1) as beside:
        detector_run = beside.submit(detector, corner)
        found = osc.find_code(corner, target, name="loop_find")
        spent["presets"] = (found["cpu_s"], found["steps"])
        icp = lock.pump_code(found["kring_hz_per_a"], target)
        print(f"loop_find: band {found['band']} fine {found['fine']} icp {icp}, {found['f_hz'] / 1e9:.5f} GHz "
              f"predicted, fine gain {found['fine_step_hz'] / 1e3:.1f} kHz a code", flush=True)
        settling_run = beside.submit(settling, corner, found)
        figures, runs = transistor_figures(corner, found, spent, detector_run, beside)
        settled, settle_cpu, settle_steps = settling_run.result()
    spent["settling run"] = (settle_cpu, settle_steps)
    figures = {**settled, **figures}
    for name, (cpu, steps) in spent.items():
        print(f"loop: {name}: {cpu:.1f} s CPU, {steps} steps", flush=True)
    figures["spice_cpu_s"] = sum(run.cpu_s for run in runs) + settle_cpu
    figures["cpu_s"] = spice.process_cpu_s()
    figures["steps"] = sum(run.steps for run in runs) + settle_steps
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}", flush=True)


def monitor_limits(ratio):
    """mon_win, mon_min and mon_max of the co-simulated monitor: 16 cycles, within one count of 2N."""
    return MONITOR_CODE, 2 * ratio - 1, 2 * ratio + 1


def loop_start(corner, band, fine, icp):
    """The .ic lines, chain operating point, co-simulation lines and operating-point run of the loop at the codes."""
    codes = {"band": band, "fine": fine, "icp": icp}
    start, point, chain = loop.chain_start(corner, codes, "loop_start")
    return start, point, lock.preset_lines(corner, codes, track=True, monitor=monitor_limits(corner.ratio)), chain


def transistor_figures(corner, found, spent, detector_run, beside):
    """The transistor run from the chain's presets, and its figures beside the model's; its runs and CPU.

    detector_run is the detector's future; the pump pulses go to the executor
    beside once the run's codes are known.
    """
    ratio = corner.ratio
    target = ratio * F_REF
    band = found["band"]
    icp = lock.pump_code(found["kring_hz_per_a"], target)
    shift = model.tracking_shift(rtl.parameter("DC_DEFAULT"), ratio)
    runs = []

    # detector's zero against the PFD's
    zero, pfd_zero, decision, detector_runs = detector_run.result()
    runs += detector_runs
    spent["detector"] = (sum(run.cpu_s for run in detector_runs), sum(run.steps for run in detector_runs))
    skew = zero - pfd_zero
    print(f"loop: detector's zero {zero * 1e12:.3f} ps, PFD's zero {pfd_zero * 1e12:.3f} ps, skew "
          f"{skew * 1e12:.3f} ps, decision {decision * 1e12:.2f} ps", flush=True)

    # Aim the fine code that holds the loop at the detector's zero with the
    # pump code's alpha from the block figures. The pulse alpha, measured
    # beside the run, moves that aim by under a tenth of a fine code.
    alpha_set = lock.alpha_at(icp, found["kring_hz_per_a"], target)
    f_hold = loop.hold_frequency(target, alpha_set, skew, F_REF)
    fine = loop.matching_fine(found["fine_read"], found["f_read_hz"], found["fine_step_hz"], f_hold)
    f_loop = found["f_read_hz"] + (fine - found["fine_read"]) * found["fine_step_hz"]
    start, point, lines, chain = loop_start(corner, band, fine, icp)
    runs.append(chain)
    spent["start"] = (chain.cpu_s, chain.steps)
    print(f"loop: fine {fine} for {f_hold / 1e9:.6f} GHz in the loop at alpha {alpha_set:.4f}, "
          f"{f_loop / 1e9:.6f} GHz predicted there by the chain, vbp {point['xosc.vbp'] * 1e3:.4f} mV", flush=True)

    # gains the way the loop applies them, beside the transistor run
    pulse_run = beside.submit(pulses, corner, band, fine, icp)

    # the transistor run
    stop = RUN_IN + CYCLES * lock.REF_PERIOD + lock.REF_PERIOD / 2
    run, max_step, lost_cpu, lost_steps = transistor_run(corner, lock.deck(corner, lines, start, stop),
                                                         steer(corner, ratio / f_loop, zero))
    run.cpu_s += lost_cpu
    run.steps += lost_steps
    runs.append(run)
    spent["transistor run"] = (run.cpu_s, run.steps)
    placed = logged(run, ("edge", "buffer", "first", "stepat"))
    first, ref_edges, fb_edges = lock.released(run, corner, "loop")
    print(f"loop: first regular reference edge at {first * 1e9:.3f} ns, step at cycle {STEP_CYCLE}, "
          f"{len(fb_edges)} fb edges, {run.cpu_s:.1f} s CPU, {run.steps} steps", flush=True)

    # time error cycle by cycle
    error = measure.time_error(ref_edges, fb_edges)
    if error.size < CYCLES:
        raise LoopError(f"only {error.size} cycles paired, {CYCLES} needed")
    if fb_edges.size < CYCLES + 1:
        raise LoopError(f"no fb edge closes cycle {CYCLES - 1}")
    error = error[:CYCLES]
    fb_edges = fb_edges[:CYCLES + 1]
    refs = fb_edges[:CYCLES] - error
    time = run.vectors["time"]
    ring = measure.crossings(time, run.vectors["v(ck0)"], corner.vdd / 2, "rise")

    # ring cycles in each feedback period, and over the monitor's window
    counts, count_error = loop.ring_counts(ring, fb_edges, ratio)
    window = int(np.sum(counts[-MONITOR_CYCLES:]))

    # spur before the step, from the ring's own edges
    record = ring[(ring >= fb_edges[SPUR_FROM]) & (ring < refs[STEP_CYCLE])]
    spur = measure.spur_dbc(record, F_REF)

    # pulse gains from beside the run
    alpha_per_code, carry, pulse_hz, pulse_runs = pulse_run.result()
    runs += pulse_runs
    spent["pulses"] = (sum(run.cpu_s for run in pulse_runs), sum(run.steps for run in pulse_runs))
    alpha = alpha_per_code * icp
    print(f"loop: alpha {alpha:.4f} at icp {icp} from the pulses ({alpha_set:.4f} set), carry {carry:.4f}, at "
          f"{pulse_hz / 1e9:.5f} GHz", flush=True)

    # response to the step against the model's
    measured, baseline = loop.response(error, STEP_CYCLE, BASELINE)
    gains = loop.step_gains(corner.name, band, fine, f_hold, found["fine_step_hz"], alpha_per_code, carry,
                            lock.PUMP_UNIT, *blocks.loop_filter(corner), skew, decision)
    modelled = loop.model_step(gains, ratio, icp, fine, band, shift, STEP, measured.size)
    step_error = measure.step_error(measured, modelled, STEP)

    # proportional path: vp in the step's cycle against the cycles before
    vp = lock.cycle_means(np.append(refs, refs[-1] + lock.REF_PERIOD), time, run.vectors["v(xpll.vp)"])
    vp_change, vp_right = loop.proportional_sign(vp[SPUR_FROM:STEP_CYCLE], vp[STEP_CYCLE], STEP)

    # integral path: mean fine code before the step and over the last cycles
    levels = {net: run.vectors[f"v({net})"] for net in CODE_NETS}
    decoded = cosim.decode(levels, corner.vdd)
    before = loop.time_average(time, decoded["fine"], refs[STEP_CYCLE - BASELINE], refs[STEP_CYCLE])
    after = loop.time_average(time, decoded["fine"], refs[CYCLES - BASELINE], fb_edges[CYCLES])
    least = 2 ** shift / 2 ** model.FRACTION_BITS
    fine_change, fine_right = loop.integral_sign(before, after, STEP, least)

    # detector signs a nanosecond after each fb edge before the step
    late, early = measure.sign_counts(fb_edges[SPUR_FROM:STEP_CYCLE] + lock.SIGN_DELAY, time, run.vectors["v(bb)"],
                                      corner.vdd / 2)
    last = {name: int(np.asarray(value)[-1]) for name, value in decoded.items()}

    # monitor: the last reading of a window opened once the ring and dividers ran
    div8 = measure.crossings(time, run.vectors["v(clk_div8)"], corner.vdd / 2, "rise")
    release = measure.crossings(time, run.vectors["v(rst_n)"], corner.vdd / 2, "rise")[0]
    running = max(placed["edge"], div8[0])
    shown = cosim.decode({net: run.vectors[f"v({net})"] for net in MONITOR_NETS}, corner.vdd, fields=cosim.MONITOR)
    all_refs = measure.crossings(time, run.vectors["v(refb)"], corner.vdd / 2, "rise")
    try:
        reading = monitor.loop_reading(time, shown["mon_count"], all_refs, release, running, div8, MONITOR_CODE)
    except monitor.NoReading as why:
        reading = None
        print(f"loop: no monitor_error, since no monitor window opened after the ring and dividers ran "
              f"({running * 1e9:.3f} ns) and showed its reading in the run: {why}", flush=True)
    else:
        flag = int(shown["mon_flag"][np.searchsorted(time, reading["read_at"], "right") - 1])
        appeared = "as the reading before it" if reading["appeared"] is None else \
            f"from {reading['appeared'] * 1e9:.3f} ns"
        low, high = monitor_limits(ratio)[1:]
        print(f"loop: monitor window opened at {reading['opened'] * 1e9:.3f} ns and closed at "
              f"{reading['closed'] * 1e9:.3f} ns, with rst_n released at {release * 1e9:.3f} ns and the ring "
              f"and dividers running from {running * 1e9:.3f} ns. mon_count reads {reading['count']} {appeared}, "
              f"mon_flag {flag} for [{low}, {high}]", flush=True)

    with open(corner.folder / "loop_error.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["cycle", "ref_ns", "error_ps", "ring_cycles", "vp_mv", "model_ps"])
        for index in range(CYCLES):
            model_ps = f"{(modelled[index - STEP_CYCLE] + baseline) * 1e12:.3f}" if index >= STEP_CYCLE else ""
            writer.writerow([index, f"{refs[index] * 1e9:.4f}", f"{error[index] * 1e12:.3f}", int(counts[index]),
                             f"{vp[index] * 1e3:.3f}", model_ps])

    figures = {
        "count_error": count_error,
        "correction_sign": int(vp_right and fine_right),
        "spur_dbc": spur,
        "step_error_pct": step_error * 100,
        "start_error_ps": error[0] * 1e12,
        "detector_zero_ps": zero * 1e12,
        "pfd_zero_ps": pfd_zero * 1e12,
        "pfd_skew_ps": skew * 1e12,
        "decision_ps": decision * 1e12,
        "buffer_delay_ps": placed["buffer"] * 1e12,
        "predicted_error_mhz": (f_loop - f_hold) / 1e6,
        "mean_error_before_ps": float(np.mean(error[SPUR_FROM:STEP_CYCLE])) * 1e12,
        "drift_before_ps_per_cycle": float(np.polyfit(np.arange(SPUR_FROM, STEP_CYCLE),
                                                      error[SPUR_FROM:STEP_CYCLE], 1)[0]) * 1e12,
        "signs_late_before": late,
        "signs_early_before": early,
        "step_seen_ps": measured[0] * 1e12,
        "response_next_ps": measured[1] * 1e12,
        "response_last_ps": measured[-1] * 1e12,
        "model_next_ps": modelled[1] * 1e12,
        "model_last_ps": modelled[-1] * 1e12,
        "vp_step_mv": vp_change * 1e3,
        "vp_spread_before_mv": float(np.ptp(vp[SPUR_FROM:STEP_CYCLE])) * 1e3,
        "fine_before": before,
        "fine_after": after,
        "fine_change": fine_change,
        "proportional_sign": int(vp_right),
        "integral_sign": int(fine_right),
        "window_ring_cycles": window,
        **({"monitor_count": reading["count"], "monitor_error": abs(reading["count"] - 2 * ratio)} if reading else {}),
        "alpha_pulse": alpha,
        "alpha_set": alpha_set,
        "carry": carry,
        "model_delay_cycles": model.delay_at(gains, ratio),
        "tracking_shift": shift,
        "max_step_ps": max_step * 1e12,
        "band": band,
        "fine": fine,
        "icp": icp,
        "band_end": last["band"],
        "icp_end": last["icp"],
        "cp_en_end": last["cp_en"],
        "bias_fast_end": last["bias_fast"],
    }
    return figures, runs


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, osc.MeasureError, blocks.BlockError, cosim.CosimError, LoopError,
            ValueError) as failure:
        print(f"loop: FAILED: {failure}", file=sys.stderr)
        sys.exit(1)
