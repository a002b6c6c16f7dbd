#!/usr/bin/env python3
"""Feedback divider and div8 bench"""

import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from ridal import measure, spice  # noqa: E402

EDGE = 30e-12
CODE_EDGE = 20e-12
F_SWEEP = 4.4e9
F_DELAY = 4.0e9
F_MAX_STEPS = (4.7e9, 5.0e9, 5.3e9)
SETTLE = 8.5e-9
CODE_ORDER = (16, 11, 14, 13, 10, 15, 12)
WIDE = 14
DENSE_PS = (-120, -105, -95, -85, -75, -65, -55, -40)
LAST_PS = -70
# The logic launches P and S on fb's falling edge. Its falling-edge flop (the kit's
# DFFLQNx1) gives Q 33 to 180 ps after the clock over the kit's corners at moderate
# slew and load, and the clock tree and the code driver add to that, so the
# launch is swept over a window well beyond that range.
LAUNCH_OFFSETS_PS = tuple(range(0, 1001, 50))
# ends at 10, so that the latest launch comes in the shortest period
LAUNCH_ORDER = (16, 11, 14, 13, 12, 15, 10)
LAUNCH_GUARD = 2
LAUNCH_TOLERANCE = 5e-12
LAUNCH_CYCLES = 2 * 16
DIV8_CASES = ((2.3e9, "0101"), (3.3e9, "0010"), (4.4e9, "1011"))
DIV8_CYCLES = 72
DIV8_RECOVERY = 16
MAX_STEP = "2p"
DIV8_STEP = "1p"

# At -40 C the floating stack and dynamic nodes leave the operating point without a
# solution, so every node gets 1 Gohm to ground (under 2 mV/ns on a dynamic node).
# Longer steps end in a too-small step at a clock edge (the div8 deck at -40 C needs 1 ps).
OPTIONS = ".options rshunt=1e9"


def logic_code(n):
    """(P, S) for ratio n as the logic sends it, S = 2 + n mod 2 and P = (n - S)/2."""
    if not 10 <= n <= 16:
        raise ValueError(f"ratio {n} outside 10..16")
    s = 2 + n % 2
    return ((n - s) // 2, s)


def ratio(code):
    return 2 * code[0] + code[1]


def code_bits(code):
    """p0..p3 and s0..s2 of a (P, S) code."""
    p, s = code
    if not (0 <= p < 16 and 0 <= s < 8):
        raise ValueError(f"code {code} does not fit four P bits and three S bits")
    return [(p >> k) & 1 for k in range(4)] + [(s >> k) & 1 for k in range(3)]


def clock_pwl(segments, vdd, edge=EDGE):
    """PWL points of a clock made of (frequency, cycles) segments, and the mid-edge times of its rises."""
    points, rises = [(0.0, 0.0)], []
    t = 100e-12
    for frequency, cycles in segments:
        if frequency <= 0 or cycles < 1:
            raise ValueError(f"bad clock segment ({frequency}, {cycles})")
        period = 1.0 / frequency
        for _ in range(int(cycles)):
            points += [(t, 0.0), (t + edge, vdd), (t + period / 2, vdd), (t + period / 2 + edge, 0.0)]
            rises.append(t + edge / 2)
            t += period
    return points, np.array(rises), t


def pwl_text(points):
    # one source line, continued every few points
    pairs = [f"{t * 1e12:.3f}p {v:.4g}" for t, v in points]
    lines = [" ".join(pairs[k:k + 8]) for k in range(0, len(pairs), 8)]
    return "pwl(" + "\n+ ".join(lines) + ")"


def predict_reloads(first, period, start_code, changes, stop, lead=50e-12):
    """Reload times of an ideal divider from a known reload, the code sampled lead before each reload."""
    reloads = [first]
    while reloads[-1] < stop:
        sampled = reloads[-1] - lead
        code = start_code
        for time, value in changes:
            if time <= sampled:
                code = value
        reloads.append(reloads[-1] + ratio(code) * period)
    return np.array(reloads)


def same_ratio(code):
    """Another code of the same ratio with 1 <= S <= P, many bits apart, or None."""
    p, s = code
    for other in ((p - 1, s + 2), (p + 1, s - 2), (p - 2, s + 4)):
        if 1 <= other[1] <= other[0] and other[0] < 16 and other[1] < 8:
            return other
    return None


def sweep_plan(period, wide=WIDE, dense_ps=DENSE_PS, last_ps=LAST_PS, order=CODE_ORDER):
    """(offset, code) of every change: ratio changes spread over a period, each followed where
    possible by a change to a code of the same ratio close to the reload, and a last ratio change
    close to the reload into ratio 16."""
    plan, dense = [], list(dense_ps)
    for index in range(wide):
        new = logic_code(order[(index + 1) % len(order)])
        plan.append(((-0.5 + (index + 0.5) / wide) * period, new))
        other = same_ratio(new)
        if dense and other is not None and index < wide - 1:
            plan.append((dense.pop(0) * 1e-12, other))
    if plan[-1][1] != logic_code(order[0]):
        raise ValueError("the wide changes must end at the first code")
    plan[-1] = (plan[-1][0], logic_code(order[-2]))
    plan.append((last_ps * 1e-12, logic_code(order[0])))
    return plan


def schedule(first, period, plan, start_code):
    """Change times, each offset from the second predicted reload after the change before it."""
    changes = []
    anchor = first
    for offset, code in plan:
        reloads = predict_reloads(first, period, start_code, changes, anchor + 40 * period)
        later = reloads[reloads > anchor + 1e-12]
        target = later[1] + offset
        if changes and target <= changes[-1][0]:
            raise ValueError("code changes out of order")
        changes.append((target, code))
        anchor = target
    return changes


def launch_plan(offsets_ps=LAUNCH_OFFSETS_PS, order=LAUNCH_ORDER):
    """(offset after fb falls, code) of every launch, the ratios taken in turn from order[1] on."""
    if len(set(order)) < 2:
        raise ValueError("the launch order needs at least two ratios")
    return [(offset * 1e-12, logic_code(order[(index + 1) % len(order)])) for index, offset in enumerate(offsets_ps)]


def launch_schedule(first, period, fall_after, plan, start_code, guard=LAUNCH_GUARD):
    """Launch times, one each feedback period from the one after first, each offset from that period's fb fall.

    Every launch must come guard clock periods or more before the next reload,
    so that the reload after it takes the new code.
    """
    changes = []
    code = start_code
    reload = first + ratio(code) * period
    for offset, new in plan:
        if offset < 0:
            raise ValueError(f"launch offset {offset:.4g} s is before fb falls")
        time = reload + fall_after + offset
        following = reload + ratio(code) * period
        if time > following - guard * period:
            raise ValueError(f"a launch {offset * 1e12:.0f} ps after fb falls at ratio {ratio(code)} "
                             f"comes within {guard} clock periods of the next reload")
        changes.append((time, new))
        code = new
        reload = following
    return changes


def launch_offsets(changes, fb_falls):
    """Each change minus the last fb fall before it, NaN where none came before."""
    fb_falls = measure.edge_train("fb falls", fb_falls, 1)
    offsets = []
    for time, _ in changes:
        before = fb_falls[fb_falls < time]
        offsets.append(time - before[-1] if before.size else np.nan)
    return np.array(offsets)


def cycles_per_period(clock_rises, fb_rises):
    """Clock rises in each interval (fb[k], fb[k+1]]."""
    clock_rises = measure.edge_train("clock rises", clock_rises)
    fb_rises = measure.edge_train("fb rises", fb_rises)
    upper = np.searchsorted(clock_rises, fb_rises[1:], "right")
    lower = np.searchsorted(clock_rises, fb_rises[:-1], "right")
    return upper - lower


def allowed_ratios(reload, first_code, changes, window):
    """Ratios a period that starts at reload may divide by: those of the codes present in [reload - window, reload]."""
    code = first_code
    allowed = set()
    for time, value in changes:
        if time <= reload - window:
            code = value
    allowed.add(ratio(code))
    for time, value in changes:
        if reload - window < time <= reload:
            allowed.add(ratio(value))
    return allowed


def judge_periods(fb_rises, counts, first_code, changes, window, skip=1):
    """Indices of periods that divide by no ratio allowed at their reload, after skip start-up periods."""
    if len(counts) != len(fb_rises) - 1:
        raise ValueError("one count per feedback period is needed")
    bad = []
    for index in range(skip, len(counts)):
        if counts[index] not in allowed_ratios(fb_rises[index], first_code, changes, window):
            bad.append(index)
    return bad


def johnson_step(state):
    """Next state of a four-bit Johnson counter, state0 <= not state3 and state[k+1] <= state[k]."""
    return ("1" if state[3] == "0" else "0") + state[:3]


def johnson_errors(states):
    """Samples that are not a valid Johnson state or do not follow the one before."""
    valid = {"0000", "1000", "1100", "1110", "1111", "0111", "0011", "0001"}
    errors = 0
    for index, state in enumerate(states):
        if state not in valid:
            errors += 1
        elif index and states[index - 1] in valid and johnson_step(states[index - 1]) != state:
            errors += 1
    return errors


def divider_deck(corner, clock_points, changes, stop):
    # prescaler and counter driven as a ring buffer and the logic would drive them
    vdd = corner.vdd
    lines = ["vdd vdd 0 {vdd}", "vclock source 0 " + pwl_text(clock_points),
             "rsource source ck_a {100*rscale}",
             "xck1 0 vdd ck_a ck_b INVx2_ASAP7_75t_R",
             "xck2 0 vdd ck_b clk INVx4_ASAP7_75t_R"]
    names = ["p0", "p1", "p2", "p3", "s0", "s1", "s2"]
    for bit, name in enumerate(names):
        level = 1 - code_bits(logic_code(CODE_ORDER[0]))[bit]
        points = [(0.0, level * vdd)]
        for time, value in changes:
            new = 1 - code_bits(value)[bit]
            if new != level:
                points += [(time, level * vdd), (time + CODE_EDGE, new * vdd)]
                level = new
        lines.append(f"vcode{bit} {name}_n 0 " + pwl_text(points))
        lines.append(f"xcode{bit} 0 vdd {name}_n {name} INVx1_ASAP7_75t_R")
    lines += ["xpre clk mc pout vdd 0 prescaler",
              "xcnt pout p0 p1 p2 p3 s0 s1 s2 mc fb vdd 0 counter",
              "xfb1 0 vdd fb fb_l1 INVx4_ASAP7_75t_R",
              "xfb2 0 vdd fb fb_l2 INVx4_ASAP7_75t_R",
              "xfb3 0 vdd fb fb_l3 INVx4_ASAP7_75t_R",
              # start one prescaler cycle before a reload, so the first one comes at once;
              # a high node held exactly at vdd leaves the operating point singular
              ".ic v(xcnt.pq0)={0.9*vdd} v(xcnt.pq1)=0 v(xcnt.pq2)=0 v(xcnt.pq3)=0",
              ".ic v(xcnt.sq0)=0 v(xcnt.sq1)=0 v(xcnt.sq2)=0 v(xcnt.fb_q)=0 v(xpre.a)=0 v(xpre.b)=0",
              ".options method=trap",
              OPTIONS,
              f".tran 1p {stop * 1e9:.4f}n 0 {MAX_STEP}"]
    return "\n".join(lines)


def div8_deck(corner, frequency, state, cycles):
    # div8 on a buffered clock, started from a given state by .ic on its flop outputs
    points, _, stop = clock_pwl([(frequency, cycles)], corner.vdd)
    # state0 = x0, state1 = not x1, state2 = x2, state3 = not x3
    bits = [int(state[0]), 1 - int(state[1]), int(state[2]), 1 - int(state[3])]
    ic = " ".join(f"v(xdiv.x{k})={bit * 0.9 * corner.vdd:.4g}" for k, bit in enumerate(bits))
    lines = ["vdd vdd 0 {vdd}", "vclock source 0 " + pwl_text(points),
             "rsource source ck_a {100*rscale}",
             "xck1 0 vdd ck_a ck_b INVx2_ASAP7_75t_R",
             "xck2 0 vdd ck_b clk INVx4_ASAP7_75t_R",
             "xdiv clk out st0 st1 st2 st3 vdd 0 div8",
             "xload 0 vdd out out_l INVx2_ASAP7_75t_R",
             f".ic {ic}",
             ".options method=trap",
             OPTIONS,
             f".tran 1p {stop * 1e9:.4f}n 0 {DIV8_STEP}"]
    return "\n".join(lines), stop


def simulate(name, body, corner, waves):
    """Run one deck; CPU seconds from the child process and steps from the written time points."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = spice.run(name, body, corner, waves=waves)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    steps = result.steps or len(result.vectors.get("time", []))
    return result, max(cpu, result.cpu_s), steps


def finished(result, stop, name):
    # ngspice can stop early without an error
    time = result.vectors.get("time")
    if time is None or time[-1] < stop * 0.999:
        raise spice.SimulationError(f"{name}: transient ended before {stop:.4g} s")
    return time


def rises(time, values, level, name):
    # a signal that never rises gives an empty train
    try:
        return measure.crossings(time, values, level, "rise")
    except ValueError as error:
        print(f"{name}: {error}", flush=True)
        return np.array([])


def code_arrivals(time, waves, changes, start_code, vdd, span=300e-12):
    """(first, last) crossing of vdd/2 at the counter's code pins after each change, over the bits it moves."""
    names = ("p0", "p1", "p2", "p3", "s0", "s1", "s2")
    arrivals = []
    old = code_bits(start_code)
    for when, code in changes:
        new = code_bits(code)
        inside = (time >= when) & (time <= when + span)
        hits = []
        for bit, name in enumerate(names):
            if new[bit] == old[bit]:
                continue
            try:
                crossing = measure.crossings(time[inside], waves[name][inside], vdd / 2,
                                             "rise" if new[bit] else "fall")
            except ValueError:
                crossing = []
            if len(crossing) != 1:
                raise ValueError(f"{name} did not move exactly once within {span * 1e12:.0f} ps of the change "
                                 f"at {when * 1e9:.3f} ns")
            hits.append(crossing[0])
        if not hits:
            raise ValueError(f"the change at {when * 1e9:.3f} ns moves no code bit")
        arrivals.append((min(hits), max(hits)))
        old = new
    return np.array(arrivals)


class Runs:
    """Decks run so far, with their CPU and time steps."""

    def __init__(self, corner):
        self.corner = corner
        self.cpu = 0.0
        self.steps = 0

    def transient(self, name, body, stop, waves):
        result, used, taken = simulate(name, body, self.corner, waves)
        self.cpu += used
        self.steps += taken
        return result, finished(result, stop, name)


def settle(runs):
    """Last fb rise and the fb pulse width at a fixed ratio-16 code, or None where no whole period came."""
    vdd = runs.corner.vdd
    print(f"divider: corner {runs.corner.name}, settling at {F_SWEEP / 1e9:.1f} GHz", flush=True)
    points, _, stop = clock_pwl([(F_SWEEP, int(SETTLE * F_SWEEP))], vdd)
    result, time = runs.transient("divider_settle", divider_deck(runs.corner, points, [], stop), stop,
                                  ["v(clk)", "v(fb)"])
    clock = rises(time, result.vectors["v(clk)"], vdd / 2, "clk")
    fb = rises(time, result.vectors["v(fb)"], vdd / 2, "fb")
    fall = rises(time, -result.vectors["v(fb)"], -vdd / 2, "fb fall")
    if fb.size < 3 or cycles_per_period(clock, fb)[-1] != CODE_ORDER[0] or not np.any(fall > fb[-2]):
        print(f"divider: no two whole ratio-{CODE_ORDER[0]} periods while settling, no sweep", flush=True)
        return None
    width = fall[fall > fb[-2]][0] - fb[-2]
    print(f"divider: fb high {width * 1e12:.1f} ps at ratio {CODE_ORDER[0]}", flush=True)
    return fb[-1], width


def reload_sweep(runs, first):
    """Sweep the P, S change across the reload, then step the clock up; print where a code mixed."""
    corner, vdd = runs.corner, runs.corner.vdd
    period = 1.0 / F_SWEEP
    start_code = logic_code(CODE_ORDER[0])
    changes = schedule(first, period, sweep_plan(CODE_ORDER[0] * period), start_code)
    end_sweep = changes[-1][0] + 2 * 16 * period
    segments = [(F_SWEEP, int(np.ceil(end_sweep * F_SWEEP)) - 1), (F_DELAY, 2 * 16 + 4)]
    segments += [(frequency, 2 * 16 + 4) for frequency in F_MAX_STEPS]
    points, ideal, stop = clock_pwl(segments, vdd)
    bounds = np.cumsum([0] + [cycles for _, cycles in segments])
    print(f"reload: {len(changes)} code changes across the reload, then {len(segments) - 1} clock steps, "
          f"{stop * 1e9:.1f} ns", flush=True)
    result, time = runs.transient("divider_sweep", divider_deck(corner, points, changes, stop), stop,
                                  ["v(clk)", "v(fb)"])
    clock = rises(time, result.vectors["v(clk)"], vdd / 2, "clk")
    fb_wave = result.vectors["v(fb)"]
    fb = rises(time, fb_wave, vdd / 2, "fb")
    figures = {"stopped": 1, "mixed": None, "fmax": 0.0}
    if fb.size < 3 or clock.size < 10:
        return figures

    # judge every period against the codes present at its reload
    counts = cycles_per_period(clock, fb)
    figures["stopped"] = int(np.any(counts > 64) or (stop - fb[-1]) > 64 / F_MAX_STEPS[-1] + 64 * period)
    window = 1.5 * period
    sweep_end = ideal[bounds[1] - 1]
    in_sweep = [k for k in range(len(counts)) if fb[k + 1] <= sweep_end]
    mixed = [k for k in judge_periods(fb, counts, start_code, changes, window) if k in in_sweep]
    figures["mixed"] = len(mixed)
    for index in mixed:
        near = [when - fb[index] for when, _ in changes if fb[index] - window < when <= fb[index]]
        place = ", ".join(f"{offset * 1e12:.0f}" for offset in near) or "no"
        print(f"reload: period {index} at {fb[index] * 1e9:.3f} ns divides by {counts[index]}, allowed "
              f"{sorted(allowed_ratios(fb[index], start_code, changes, window))}, change {place} ps from fb",
              flush=True)

    # report the ratios seen and where each change fell
    print(f"reload: ratios seen {sorted({int(counts[k]) for k in in_sweep[1:]})}", flush=True)
    near = [(when - fb[np.argmin(np.abs(fb - when))]) * 1e12 for when, _ in changes]
    print("reload: change minus nearest fb edge (ps): " + " ".join(f"{value:.0f}" for value in near), flush=True)

    # every whole period inside each faster segment at ratio 16
    figures["fmax"] = F_SWEEP / 1e9
    for index, frequency in enumerate(F_MAX_STEPS):
        start = ideal[bounds[2 + index]]
        end = ideal[bounds[3 + index] - 1]
        inside = [k for k in range(len(counts)) if fb[k] >= start and fb[k + 1] <= end]
        print(f"divider: {frequency / 1e9:.1f} GHz ratios {[int(counts[k]) for k in inside]}", flush=True)
        if not inside or any(counts[k] != 16 for k in inside):
            break
        figures["fmax"] = frequency / 1e9

    # feedback pulse, edges and clock-to-fb delay at 4 GHz and at the sweep frequency
    fall = rises(time, -fb_wave, -vdd / 2, "fb fall")
    for label, lo, hi in (("4.0", ideal[bounds[1]], ideal[bounds[2] - 1]), ("4.4", fb[1], sweep_end)):
        picks = [edge for edge in fb if lo + 2e-9 < edge < hi]
        if not picks:
            continue
        widths = [fall[fall > edge][0] - edge for edge in picks if np.any(fall > edge)]
        delays = [edge - clock[clock < edge][-1] for edge in picks]
        print(f"fb_width_ps_{label.replace('.', 'p')} = {min(widths) * 1e12:.1f}")
        print(f"clk_to_fb_ps_{label.replace('.', 'p')} = {np.mean(delays) * 1e12:.1f}")
    low = rises(time, fb_wave, 0.2 * vdd, "fb 20%")
    high = rises(time, fb_wave, 0.8 * vdd, "fb 80%")
    rise_times = [high[high > edge][0] - edge for edge in low[2:] if np.any(high > edge)]
    print(f"fb_rise_ps = {np.max(rise_times) * 1e12:.1f}")
    return figures


def launch_sweep(runs, first, fall_after):
    """Launch every new code from fb's falling edge, offsets swept, and judge each period against it."""
    corner, vdd = runs.corner, runs.corner.vdd
    period = 1.0 / F_SWEEP
    start_code = logic_code(LAUNCH_ORDER[0])
    changes = launch_schedule(first, period, fall_after, launch_plan(), start_code)
    cycles = int(np.ceil((changes[-1][0] + LAUNCH_CYCLES * period) * F_SWEEP))
    points, _, stop = clock_pwl([(F_SWEEP, cycles)], vdd)
    names = ["p0", "p1", "p2", "p3", "s0", "s1", "s2"]
    print(f"launch: {len(changes)} codes launched {LAUNCH_OFFSETS_PS[0]} to {LAUNCH_OFFSETS_PS[-1]} ps after fb "
          f"falls, {stop * 1e9:.1f} ns", flush=True)
    result, time = runs.transient("divider_launch", divider_deck(corner, points, changes, stop), stop,
                                  ["v(clk)", "v(fb)"] + [f"v({name})" for name in names])
    clock = rises(time, result.vectors["v(clk)"], vdd / 2, "clk")
    fb = rises(time, result.vectors["v(fb)"], vdd / 2, "fb")
    fall = rises(time, -result.vectors["v(fb)"], -vdd / 2, "fb fall")
    figures = {"stopped": 1, "bad": 1, "lead_ps": None, "lag_ps": None}
    if fb.size < 3 or clock.size < 10 or fall.size < 2:
        return figures

    # judge every period after the first launch against the code launched before it
    counts = cycles_per_period(clock, fb)
    figures["stopped"] = int(np.any(counts > 64) or (stop - fb[-1]) > 64 * period)
    judged = [k for k in range(len(counts)) if fb[k] > changes[0][0]]
    bad = [k for k in judge_periods(fb, counts, start_code, changes, 1.5 * period) if k in judged]
    figures["bad"] = len(bad) if judged else 1
    for index in bad:
        print(f"launch: period {index} at {fb[index] * 1e9:.3f} ns divides by {counts[index]}, allowed "
              f"{sorted(allowed_ratios(fb[index], start_code, changes, 1.5 * period))}", flush=True)
    print(f"launch: ratios seen {sorted({int(counts[k]) for k in judged})}", flush=True)

    # check that each launch came where it was meant to, once no period went wrong
    offsets = launch_offsets(changes, fall)
    print("launch: launch minus fb fall (ps): " + " ".join(f"{value * 1e12:.0f}" for value in offsets), flush=True)
    if not bad:
        meant = np.array([offset for offset, _ in launch_plan()])
        off = np.abs(offsets - meant)
        if not np.all(off <= LAUNCH_TOLERANCE):
            worst = int(np.nanargmax(off)) if np.any(np.isfinite(off)) else 0
            raise spice.SimulationError(f"launch {worst} came {offsets[worst] * 1e12:.1f} ps after fb fell, "
                                        f"meant {meant[worst] * 1e12:.0f} ps")

    # where the launched codes reach the counter against its reloads
    arrivals = code_arrivals(time, {name: result.vectors[f"v({name})"] for name in names}, changes, start_code,
                             vdd)
    lead = [fb[fb > last][0] - last for _, last in arrivals if np.any(fb > last)]
    lag = [first_bit - fb[fb < first_bit][-1] for first_bit, _ in arrivals]
    driver = arrivals[:, 1] - np.array([when for when, _ in changes])
    figures["lead_ps"] = min(lead) * 1e12
    figures["lag_ps"] = min(lag) * 1e12
    print(f"launch: code pins settle {np.min(driver) * 1e12:.1f} to {np.max(driver) * 1e12:.1f} ps after the "
          f"driver starts", flush=True)
    return figures


def div8_check(runs, frequency, state):
    """div8 errors from a bad start state: output periods other than 8 and invalid or out-of-turn states."""
    corner, vdd = runs.corner, runs.corner.vdd
    name = f"div8_{frequency / 1e9:.1f}".replace(".", "p")
    body, stop = div8_deck(corner, frequency, state, DIV8_CYCLES)
    print(f"div8: {frequency / 1e9:.1f} GHz from state {state}", flush=True)
    result, time = runs.transient(name, body, stop, ["v(clk)", "v(out)", "v(st0)", "v(st1)", "v(st2)", "v(st3)"])
    clock = rises(time, result.vectors["v(clk)"], vdd / 2, "div8 clk")
    out = rises(time, result.vectors["v(out)"], vdd / 2, "div8 out")
    errors = 0
    settled = clock[DIV8_RECOVERY] if clock.size > DIV8_RECOVERY else np.inf
    late = out[out > settled]
    if late.size < 4:
        errors += 1
    else:
        errors += int(np.sum(cycles_per_period(clock, late) != 8))
    samples = []
    for edge in clock[DIV8_RECOVERY:-1]:
        index = np.searchsorted(time, edge + 0.6 / frequency)
        samples.append("".join("1" if result.vectors[f"v(st{k})"][index] > vdd / 2 else "0" for k in range(4)))
    errors += johnson_errors(samples)
    print(f"div8: {frequency / 1e9:.1f} GHz errors {errors}", flush=True)
    return errors


def main():
    runs = Runs(spice.corner())

    # find the reload phase with a fixed code
    settled = settle(runs)
    reload = {"stopped": 1, "mixed": None, "fmax": 0.0}
    launch = {"stopped": 1, "bad": 1, "lead_ps": None, "lag_ps": None}
    if settled is not None:
        first, fall_after = settled

        # sweep the change across the reload, for the record
        reload = reload_sweep(runs, first)

        # launch from fb's falling edge as the logic does, judged
        launch = launch_sweep(runs, first, fall_after)
        if launch["lead_ps"] is not None:
            print(f"divider: launched codes reach the counter {launch['lead_ps']:.0f} ps or more before fb rises "
                  f"and {launch['lag_ps']:.0f} ps or more after", flush=True)

    # div8 from bad start states across its clock range
    div8_errors = sum(div8_check(runs, frequency, state) for frequency, state in DIV8_CASES)

    print(f"bad_periods = {launch['bad']}")
    print(f"stopped = {max(reload['stopped'], launch['stopped'])}")
    print(f"div8_errors = {div8_errors}")
    print(f"fmax_ghz = {reload['fmax']:.1f}")
    if reload["mixed"] is not None:
        print(f"reload_mixed_periods = {reload['mixed']}")
    if launch["lead_ps"] is not None:
        print(f"launch_lead_ps = {launch['lead_ps']:.1f}")
        print(f"launch_lag_ps = {launch['lag_ps']:.1f}")
    print(f"cpu_s = {runs.cpu:.1f}")
    print(f"steps = {runs.steps}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
