"""Block measurements for the loop model."""

import ast
import math
import operator
import re
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from ridal import osc, spice

# SPICE scale suffixes, longest first so that "meg" wins over "m"
SUFFIXES = (("meg", 1e6), ("mil", 25.4e-6), ("t", 1e12), ("g", 1e9), ("k", 1e3), ("m", 1e-3), ("u", 1e-6),
            ("n", 1e-9), ("p", 1e-12), ("f", 1e-15), ("a", 1e-18))
_NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([a-z]*)$", re.I)
_OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv}

# pump codes read at the operating point, both directions
PUMP_CODES = tuple(range(1, 32))

# vp offsets that read the proportional gain, as tracking.py uses
KP_OFFSET = 0.02


class BlockError(RuntimeError):
    pass


def spice_number(text):
    """Value of a SPICE number such as 5k, 212f or 1.2e-3 (units after the suffix are ignored)."""
    hit = _NUMBER.match(text.strip())
    if not hit:
        raise BlockError(f"not a SPICE number: {text!r}")
    value = float(hit.group(1))
    tail = hit.group(2).lower()
    for suffix, scale in SUFFIXES:
        if tail.startswith(suffix):
            return value * scale
    return value


def evaluate(expression, params):
    """Value of a brace expression of numbers, parameters and + - * / ( )."""
    text = expression.strip()
    if text.startswith("{") and text.endswith("}"):
        text = text[1:-1]
    names = {key.lower(): float(value) for key, value in params.items()}

    # turn SPICE numbers into plain ones before parsing
    def plain(match):
        return repr(spice_number(match.group(0)))

    text = re.sub(r"(?<![a-z_\d.])(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?[a-z]*", plain, text, flags=re.I)
    try:
        tree = ast.parse(text, mode="eval")
    except SyntaxError as error:
        raise BlockError(f"cannot read the expression {expression!r}") from error

    def value(node):
        if isinstance(node, ast.Expression):
            return value(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            if node.id.lower() not in names:
                raise BlockError(f"unknown parameter {node.id!r} in {expression!r}")
            return names[node.id.lower()]
        if isinstance(node, ast.BinOp) and type(node.op) in _OPERATORS:
            return _OPERATORS[type(node.op)](value(node.left), value(node.right))
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd)):
            sign = -1.0 if isinstance(node.op, ast.USub) else 1.0
            return sign * value(node.operand)
        raise BlockError(f"unsupported term in {expression!r}")

    return value(tree)


def joined_lines(text):
    """Lines of a netlist with each continuation line joined to the line before."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    return joined


def subckt_lines(text, name):
    """Lines of one subcircuit, continuation lines joined, comments dropped."""
    body = None
    for line in joined_lines(text):
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1].lower() == name.lower():
            if body is not None:
                raise BlockError(f"subcircuit {name} is defined twice")
            body = []
            continue
        if body is not None and head == ".ends" and (len(words) == 1 or words[1].lower() == name.lower()):
            return body
        if body is not None and not head.startswith("*"):
            body.append(line.split("$")[0].strip())
    raise BlockError(f"subcircuit {name} not found or not closed")


def element_value(text, subckt, element, params):
    """Value of a two-terminal element (R or C) of a subcircuit, its expression evaluated with params."""
    found = [line.split() for line in subckt_lines(text, subckt)
             if line.split() and line.split()[0].lower() == element.lower()]
    if len(found) != 1:
        raise BlockError(f"{subckt}: {len(found)} elements named {element}")
    words = found[0]
    if len(words) < 4:
        raise BlockError(f"{subckt}: element {element} has no value")
    return evaluate(words[3], params), (words[1], words[2])


def loop_filter(corner):
    """R and Cp of prop at the corner, from the corner's netlist and its rscale and cscale."""
    text = corner.netlist.read_text()
    params = {"rscale": corner.rscale, "cscale": corner.cscale, "wire": corner.wire}
    resistance, nodes_r = element_value(text, "prop", "Rp", params)
    capacitance, nodes_c = element_value(text, "prop", "Cp", params)

    # both must sit between vp and vpref
    for label, nodes in (("Rp", nodes_r), ("Cp", nodes_c)):
        if {node.lower() for node in nodes} != {"vp", "vpref"}:
            raise BlockError(f"prop: {label} joins {nodes[0]} and {nodes[1]}, not vp and vpref")
    if not (resistance > 0 and capacitance > 0):
        raise BlockError(f"prop: R = {resistance:g}, Cp = {capacitance:g}")
    return resistance, capacitance


def pump_deck(corner, codes=PUMP_CODES):
    """Bias and pump with vp held at vpref, and control lines that read the current at every code."""
    vdd = corner.vdd
    lines = [
        f"Vdd vdd 0 {vdd}",
        "Xbias 0 ibias vbp vbg vpref vdd 0 bias",
        "Xpump up dn c0 c1 c2 c3 c4 en vp ibias vdd 0 pump",
        "Ehold hold 0 vpref 0 1",
        "Vmeas vpm hold 0",
        "Rmeas vp vpm 20",
        "Vup up 0 0",
        "Vdn dn 0 0",
        "Ven en 0 0",
        *[f"Vc{bit} c{bit} 0 0" for bit in range(5)],
        # Keep 1 Gohm here. The pump reads ibias ahead of the DAC gate line's filter, so it
        # loads no filtered line, and at -40 C this deck found no operating point with 1 Tohm
        # or 10 Gohm, while earlier releases found one with 1 Gohm.
        ".options rshunt=1e9",
    ]

    # one operating point per code and direction, then both off
    steer = [f"alter ven = {vdd:.4g}"]
    state = [0] * 5
    for direction, other in (("up", "dn"), ("dn", "up")):
        steer += [f"alter v{direction} = {vdd:.4g}", f"alter v{other} = 0"]
        for code in codes:
            for bit in range(5):
                level = (code >> bit) & 1
                if level != state[bit]:
                    steer.append(f"alter vc{bit} = {vdd * level:.4g}")
                    state[bit] = level
            steer += ["op", f"let {direction}{code} = i(vmeas)", f"print {direction}{code}"]
    steer += ["alter ven = 0", "op", "let leak = i(vmeas)", "print leak", "let vq = v(vpref)", "print vq"]
    measures = [f"{direction}{code}" for direction in ("up", "dn") for code in codes] + ["leak", "vq"]
    return "\n".join(lines), steer, measures


def pump_currents(corner, name="model_pump", codes=PUMP_CODES):
    """Up and down currents at each code, and the leakage and vpref with cp_en low, at the operating point."""
    body, steer, measures = pump_deck(corner, codes)
    result = spice.run(name, body, corner, measures=measures, steer=steer)
    result.cpu_s = max(result.cpu_s, result.own_cpu_s)

    # up sinks from vp, so the held source delivers it
    up = np.array([-result.measures[f"up{code}"] for code in codes])
    down = np.array([result.measures[f"dn{code}"] for code in codes])
    return np.array(codes), up, down, abs(result.measures["leak"]), result.measures["vq"], result


def unit_current(codes, up, down):
    """Slope of the mean of up and down currents over the codes, as pfd_pump.py fits it."""
    codes = np.asarray(codes, dtype=float)
    mean = (np.asarray(up, dtype=float) + np.asarray(down, dtype=float)) / 2
    if codes.size < 2 or codes.size != mean.size:
        raise BlockError("unit_current: needs two or more codes with one current each")
    if np.any(mean <= 0):
        raise BlockError(f"pump current not positive at code {int(codes[np.argmax(mean <= 0)])}")
    unit = float(np.polyfit(codes, mean, 1)[0])
    if unit <= 0:
        raise BlockError("pump current does not rise with the code")
    return unit


def level_pwl(steps, levels):
    """PWL points of a level that changes with the code steps of osc.schedule."""
    if len(steps) != len(levels):
        raise BlockError(f"{len(steps)} code steps but {len(levels)} levels")
    points = [f"0 {levels[0]:.6g}"]
    for (when, _, _), before, after in zip(steps[1:], levels[:-1], levels[1:]):
        if after != before:
            points.append(f"{when:.6e} {before:.6g} {when + osc.EDGE:.6e} {after:.6g}")
    return " ".join(points)


def chain_vp(name, corner, points, levels, settle, window, start, least=osc.SWEEP_EDGES, max_steps=osc.STEPS):
    """The oscillator chain with vp held at a level for each (band, fine) point.

    vp is held against ground, not against vpref, because current through R
    moves vpref by more than half the offset at the operating point and keeps
    it moving for several ns. Returns the frequencies, the mean vp in each
    window and the result.
    """
    steps, windows, stop = osc.schedule(points, settle, window, start)
    forcing = ["* vp held", f"Vvp vp 0 pwl({level_pwl(steps, levels)})"]
    lost = 0.0
    for tmax in max_steps:
        body = osc.chain(corner, steps, stop, None, tmax) + "\n" + "\n".join(forcing)
        try:
            result = spice.run(name, body, corner, waves=["v(ck0)", "v(vp)", "v(vpref)"], includes=[osc.LEVEL])
            break
        except spice.SimulationError as error:
            if "too small" not in str(error).lower() or tmax == max_steps[-1]:
                raise
            lost += error.cpu_s
            log = corner.folder / f"{name}.log"
            log.replace(log.with_name(f"{name}.step{tmax * 1e12:g}ps.log"))
            print(f"{name}: time step too small at a largest step of {tmax * 1e12:g} ps, again smaller",
                  flush=True)
    result.tmax = tmax
    if result.steps == 0:
        result.steps = int(result.vectors["time"].size)
    result.cpu_s = max(result.cpu_s, result.own_cpu_s + lost)

    # frequency and vp in every window
    time = result.vectors["time"]
    ck0 = result.vectors["v(ck0)"]
    freqs = np.array([osc.frequency(time, ck0, corner.vdd / 2, opens, closes, least) for opens, closes in windows])
    vp = np.array([osc.window_mean(result, "v(vp)", opens, closes) for opens, closes in windows])
    return freqs, vp, windows, result


def proportional_gain(freq_low, freq_high, vp_low, vp_high):
    """Kp in Hz per volt toward a faster ring, from the windows at the lower and the higher vp.

    The transconductor is a PMOS with its gate on vp, so the ring speeds up as vp
    falls and the pump's up current pulls vp down. The model's prop deviation is
    counted toward a faster ring, so Kp is positive.
    """
    if vp_high <= vp_low:
        raise BlockError(f"vp offsets did not separate: {vp_low:.5f} V and {vp_high:.5f} V")
    kp = (freq_low - freq_high) / (vp_high - vp_low)
    if kp <= 0:
        raise BlockError(f"ring does not speed up as vp falls: {freq_low:.6e} Hz at {vp_low:.5f} V, "
                         f"{freq_high:.6e} Hz at {vp_high:.5f} V")
    return kp


# pump pulses through the oscillator level

# Widths and spacing of the pump pulses. Against the stiff vpref the advance
# settles with a tail of 1.1 to 2.2 ns. The spacing stays at 8 ns, because at
# 6 ns the fit below had 3 ns of edges, and their 0.3 ps of edge noise threw
# its time constant anywhere from 1.1 to 30 ns (alpha 0.093 to 0.173 at tt).
PULSE_WIDTHS = (50e-12, 150e-12)
PULSE_SPACING = 8e-9
PULSE_START = 2e-9
PULSE_STEPS = (4e-12, 2e-12)

# Slow tails of the pulse response, fitted from one reference period after
# each pulse. The time constant comes from the difference of vp between the
# two runs, which is smooth, because a free fit on the advance's edges let their
# 0.3 ps of noise throw a 1 ps tail anywhere from 1.1 to 30 ns. A tail longer
# than TAIL_LONGEST fails the measurement, because the window up to the next
# pulse no longer pins its end.
TAIL_TAUS = tuple(np.geomspace(0.1e-9, 30e-9, 481))
TAIL_FROM = 4e-9
TAIL_LONGEST = 4e-9


def pulse_schedule(widths=PULSE_WIDTHS, spacing=PULSE_SPACING, start=PULSE_START):
    """Pulse slots (time, width), one a width, and the stop time after the last slot."""
    slots = [(start + index * spacing, float(width)) for index, width in enumerate(widths)]
    return slots, start + len(slots) * spacing


def pulse_drivers(name, pulses, vdd):
    """A pump input driven through a kit inverter, with a pulse of each (time, width)."""
    points = [f"0 {vdd:.4g}"]
    for when, width in pulses:
        points.append(f"{when:.6e} {vdd:.4g} {when + osc.EDGE:.6e} 0 "
                      f"{when + width:.6e} 0 {when + width + osc.EDGE:.6e} {vdd:.4g}")
    return [f"V{name}n {name}n 0 pwl({' '.join(points)})", f"X{name} 0 vddl {name}n {name} {osc.DRIVER}",
            f"C{name} {name} 0 {{0.15f*wire}}"]


def pulse_deck(corner, band, fine, icp, up, down, stop, tmax):
    """The oscillator level with the pump on at icp, pulses (time, width) on up and dn, codes held from the start.

    A pulse's width runs between the 50% points of its driver's input, as a
    PFD pulse of that width would.
    """
    vdd = corner.vdd
    codes = " ".join([*(f"icp{i}" for i in range(5)), "cp_en0", "0", *(f"band{i}" for i in range(5)),
                      *(f"fine{i}" for i in range(10))])
    phases = " ".join(f"ck{index}" for index in range(8))
    lines = [
        "Vcore vdd 0 {vdd}",
        "Vbuf vddb 0 {vdd}",
        "Vlog vddl 0 {vdd}",
        "",
        "* oscillator level, pump enabled",
        f"Xosc up dn {codes} vp vpref vring {phases} tap0 tap4 vdd vddb 0 oscillator",
        "Ctap0 tap0 0 {0.15f*wire}",
        "Ctap4 tap4 0 {0.15f*wire}",
    ]
    lines += osc.next_stage("vddl", "0")

    # centre each pulse on its driver's edges
    lines += pulse_drivers("up", [(when - osc.EDGE / 2, width) for when, width in up], vdd)
    lines += pulse_drivers("dn", [(when - osc.EDGE / 2, width) for when, width in down], vdd)

    # hold the codes through kit inverters
    lines += osc.code_drivers("band", 5, [(0.0, band)], vdd)
    lines += osc.code_drivers("fine", 10, [(0.0, fine)], vdd)
    lines += osc.code_drivers("icp", 5, [(0.0, icp)], vdd)
    lines += osc.code_drivers("cp_en", 1, [(0.0, 1)], vdd)
    for name, width in (("band", 5), ("fine", 10), ("icp", 5), ("cp_en", 1)):
        for index in range(width):
            lines.append(f"C{name}{index} {name}{index} 0 {{0.15f*wire}}")

    lines.append(f".ic v(xosc.r0)=0 v(xosc.r4)={vdd}")

    # Shunt the pulse runs below 0 C with 1 Gohm, as every release before the 1 Tohm
    # shunts did: at fast, N = 16, the up run stalled at 0.5 ns with 10 Gohm, and the
    # 0.25 mV that 1 Gohm pulls the gate line moves the ring current by about 0.25%.
    shunt = "rshunt=1e9" if corner.temp < spice.COLD_SHUNT_BELOW else spice.shunt(corner)
    lines.append(f".options method=trap {shunt}")
    lines.append(f".tran 1p {stop:.6e} 0 {tmax:.3e}")
    return "\n".join(lines)


def pulse_runs(name, corner, band, fine, icp, slots, stop, max_steps=PULSE_STEPS, workers=2):
    """The same deck twice, pulsed on up in every slot and on dn in every slot, at one largest step.

    Both runs start alike and share the step limit, so the drift of the start
    cancels between them, while each slot moves them apart by the sum of its
    up and dn moves. Both move to the next smaller step when either stalls.
    workers runs them side by side, or one after the other with 1.
    """
    def run(label, up, down, tmax):
        body = pulse_deck(corner, band, fine, icp, up, down, stop, tmax)
        return spice.run(f"{name}_{label}", body, corner, waves=["v(ck0)", "v(vp)", "v(vpref)"], includes=[osc.LEVEL])

    # both at once
    lost = 0.0
    for tmax in max_steps:
        with ThreadPoolExecutor(workers) as pool:
            jobs = [pool.submit(run, label, up, down, tmax) for label, up, down in (("up", slots, []), ("dn", [], slots))]
        failures = [job.exception() for job in jobs if job.exception() is not None]
        if not failures:
            results = [job.result() for job in jobs]
            break
        lost += sum(getattr(failure, "cpu_s", 0.0) for failure in failures)
        lost += sum(job.result().own_cpu_s for job in jobs if job.exception() is None)
        error = failures[0]
        if not isinstance(error, spice.SimulationError) or "too small" not in str(error).lower() \
                or tmax == max_steps[-1]:
            raise error
        print(f"{name}: time step too small at a largest step of {tmax * 1e12:g} ps, both again smaller",
              flush=True)
    for result in results:
        result.tmax = tmax
        if result.steps == 0:
            result.steps = int(result.vectors["time"].size)
        result.cpu_s = max(result.cpu_s, result.own_cpu_s)
    results[1].cpu_s += lost
    return results


def edge_advance(behind, ahead, level, start):
    """Edge times of one run and how far the other run's same-numbered edges come earlier.

    behind and ahead are (time, wave) pairs. Edges are paired by their count,
    so both runs must hold the same number of edges before start.
    """
    late = osc.edges(*behind, level)
    early = osc.edges(*ahead, level)
    before_late = int(np.searchsorted(late, start))
    before_early = int(np.searchsorted(early, start))
    if before_late != before_early or before_late < 2:
        raise BlockError(f"the runs hold {before_late} and {before_early} edges before the first pulse")
    count = min(late.size, early.size)
    if count - before_late < 8:
        raise BlockError(f"only {count - before_late} edges after the first pulse")
    return late[:count], late[:count] - early[:count]


def decay_time(times, values):
    """Time constant of values = amplitude exp(-t / tau), by least squares over the TAIL_TAUS grid."""
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.size < 4:
        raise BlockError(f"a decay fit needs four or more points, has {times.size}")
    if not np.any(values):
        raise BlockError("a decay fit needs a wave that is not zero")
    best = None
    for tau in TAIL_TAUS:
        shape = np.exp(-(times - times[0]) / tau)
        amplitude = float(shape @ values / (shape @ shape))
        residual = float(np.sum((amplitude * shape - values) ** 2))
        if best is None or residual < best[0]:
            best = (residual, float(tau))
    return best[1]


def tail_fit(times, advances, tau):
    """Final advance and the amplitude of its tail of tau, advance = final + amplitude exp(-t / tau)."""
    times = np.asarray(times, dtype=float)
    advances = np.asarray(advances, dtype=float)
    if times.size < 4:
        raise BlockError(f"a tail fit needs four or more edges, has {times.size}")
    basis = np.column_stack([np.ones_like(times), np.exp(-times / tau)])
    solution, _, _, _ = np.linalg.lstsq(basis, advances, rcond=None)
    return float(solution[0]), float(solution[1])


def pulse_moves(edges, advances, slots, period, vp_time, vp_split, spacing=PULSE_SPACING):
    """Final advance and the advance one reference period after each slot's start.

    vp_split is vp of the up-pulsed run less that of the dn-pulsed run at
    vp_time. Its decay from TAIL_FROM on gives the slow tail's time constant,
    and the advance from TAIL_FROM on is fitted with a final value and that
    tail. What a slot still moves later is taken off the slots after it, so
    that a tail longer than the spacing does not bias them.
    """
    edges = np.asarray(edges, dtype=float)
    advances = np.array(advances, dtype=float)
    vp_time = np.asarray(vp_time, dtype=float)
    vp_split = np.asarray(vp_split, dtype=float)
    moves = []
    for when, width in slots:
        window = (edges > when + TAIL_FROM) & (edges < when + spacing)
        if window.sum() < 4:
            raise BlockError(f"only {int(window.sum())} edges between {when + TAIL_FROM:.3e} and "
                             f"{when + spacing:.3e} s")
        before = edges < when
        if before.sum() < 2:
            raise BlockError(f"no edges before the pulse at {when:.3e} s")
        base = float(advances[before][-1])

        # time constant from the vp split, then the advance's final value and tail
        settling = (vp_time > when + TAIL_FROM) & (vp_time < when + spacing)
        tau = decay_time(vp_time[settling], vp_split[settling])
        if tau > TAIL_LONGEST:
            raise BlockError(f"the pulse at {when:.3e} s leaves a tail of {tau * 1e9:.2f} ns, longer than "
                             f"{TAIL_LONGEST * 1e9:g} ns, which a spacing of {spacing * 1e9:g} ns cannot resolve")
        final, amplitude = tail_fit(edges[window] - when, advances[window] - base, tau)
        early = float(np.interp(when + period, edges, advances)) - base
        moves.append({"time": when, "width": width, "final": final, "early": early, "tau": tau,
                      "tail": -amplitude * math.exp(-period / tau)})

        # take the rest of this slot's tail off every edge it was fitted on and after
        later = edges > when + TAIL_FROM
        advances[later] -= amplitude * np.exp(-(edges[later] - when) / tau)
    return moves


def pulse_gain(moves):
    """alpha and carry from the slots' moves.

    Each slot holds an up pulse in one run and a dn pulse in the other, so
    the slope of the final advance over the width is twice the mean alpha, and a
    constant offset of either pulse's width cancels in it. carry is the share
    of the final advance that comes after one reference period.
    """
    widths = np.array([move["width"] for move in moves], dtype=float)
    finals = np.array([move["final"] for move in moves], dtype=float)
    if np.unique(widths).size < 2:
        raise BlockError("pulse gain needs two or more widths")
    slope = float(np.polyfit(widths, finals, 1)[0])
    if slope <= 0:
        raise BlockError(f"up pulses do not run ahead of dn pulses (slope {slope:.4g})")
    carries = [1 - move["early"] / move["final"] for move in moves]
    return slope / 2, float(np.mean(carries))


def decision_times(time, fb, bb, level, deadline):
    """Delay from each fb rise to the first change of bb within deadline after it, NaN where bb holds."""
    rises = osc.edges(time, fb, level)
    changes = np.sort(np.concatenate([osc.edges(time, bb, level, "rise"), osc.edges(time, bb, level, "fall")]))
    delays = np.full(rises.size, np.nan)
    for index, rise in enumerate(rises):
        after = changes[(changes > rise) & (changes < rise + deadline)]
        if after.size:
            delays[index] = after[0] - rise
    return rises, delays
