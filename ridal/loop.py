"""Transistor run started in lock."""

import re
from dataclasses import replace

import numpy as np

from ridal import measure, model, osc, spice

# cycles of the sign-level model, the fewest run_lock takes
MODEL_CYCLES = model.LOCK_SIGNS

RING_SUPPLY = 0.43

# nets of the oscillator level that are ports of pll's own nets
SHARED_NETS = ("vp", "vpref", "vring")

# blocks of the bias deck whose nets start the loop
BIAS_BLOCKS = ("xbias", "xpump", "xprop", "xband", "xfine")

# Settling of the bias deck from the 25 C point where the corner's own
# operating point fails. At fast (-40 C) vbp, vpref and vp moved by under
# 0.02 mV between 20 and 40 ns.
SETTLE_STOP = 40e-9
SETTLE_STEP = 20e-12


def bias_deck(corner, codes):
    """Bias, pump, prop and both DACs at the codes, the ring's supply held, with no analysis line."""
    levels = []
    for name, width in (("band", 5), ("fine", 10)):
        for bit in range(width):
            level = corner.vdd if codes[name] >> bit & 1 else 0.0
            levels.append(f"v{name}{bit} {name}{bit} 0 {level}")
    return "\n".join(levels) + f"""
vdd vdd 0 {{vdd}}
vring vring 0 {RING_SUPPLY}
xbias 0 ibias vbp vbg vpref vdd 0 bias
xpump 0 0 0 0 0 0 0 0 vp ibias vdd 0 pump
xprop vp vpref vring vbg vdd 0 prop
xband band0 band1 band2 band3 band4 vbp vring vdd 0 dac_band
xfine fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 vbp vring vdd 0 dac_fine
"""


def _kept(node):
    # every net of the bias deck's blocks but the codes and the supplies
    if not re.fullmatch(r"[a-z][\w.]*", node) or node in ("vdd", "vring") or re.fullmatch(r"(band|fine)\d", node):
        return False
    return node.split(".")[0] in BIAS_BLOCKS or "." not in node


def loop_start(point, name):
    """.ic lines of the loop from the bias deck's nets, which sit in the loop's oscillator level."""
    if not {"vbp", "vbg", "vpref", "vp", "ibias"} <= set(point):
        raise spice.SimulationError(f"{name}: bias voltages missing")
    names = {node: f"xpll.{node}" if node in SHARED_NETS else f"xpll.xosc.{node}" for node in point}
    lines = [f".ic v({names[node]})={value:.5f}" for node, value in sorted(point.items())]
    lines.append(f".ic v(xpll.vring)={RING_SUPPLY}")
    return "\n".join(lines)


def bias_point(corner, codes, name="lock_bias"):
    """Operating point of bias, pump, prop and both DACs at the preset codes, as .ic lines of the loop."""
    result = spice.run(name, bias_deck(corner, codes) + ".op\n", corner, control=["print all"])
    point = {}
    for line in result.log.read_text(errors="replace").splitlines():
        hit = re.match(r"^\s*([a-z][\w.]*)\s*=\s*([-+0-9.e]+)\s*$", line, re.I)
        if hit and "#" not in line and _kept(hit.group(1).lower()):
            point[hit.group(1).lower()] = float(hit.group(2))
    if not {"vbp", "vbg", "vpref", "vp", "ibias"} <= set(point):
        raise spice.SimulationError(f"{name}: bias voltages missing from {result.log}")
    return loop_start(point, name), point, result


def settled_bias_point(corner, codes, name="loop_bias"):
    """The bias deck's point at the corner, settled by a transient from its operating point at 25 C.

    This serves where the corner's own operating point fails. The nets' last
    values of the transient become the loop's .ic lines.
    """
    text, count = re.subn(r"^\.temp .*$", ".temp 25", corner.header.read_text(), flags=re.M)
    if count != 1:
        raise spice.SimulationError(f"{name}: the corner header has {count} .temp lines")
    folder = corner.folder / "warm"
    folder.mkdir(exist_ok=True)
    header = folder / "header.spice"
    header.write_text(f"* {corner.name} at 25 C\n" + text)
    _, warm, warm_result = bias_point(replace(corner, header=header, folder=folder), codes, name=f"{name}_warm")

    # settle at the corner from the 25 C point
    # The held nets need their own .ic as well, because uic starts every
    # net without one at 0 V, and vdd at 0 V threw vbp to 1.13 V at the start.
    held = {"vdd": corner.vdd, "vring": RING_SUPPLY}
    for net, width in (("band", 5), ("fine", 10)):
        held.update({f"{net}{bit}": corner.vdd if codes[net] >> bit & 1 else 0.0 for bit in range(width)})
    start = "\n".join(f".ic v({node})={value:.6g}" for node, value in sorted({**warm, **held}.items()))
    body = bias_deck(corner, codes) + start + f"\n.tran 1p {SETTLE_STOP:.3e} 0 {SETTLE_STEP:.3e} uic\n"
    result = spice.run(name, body, corner, waves=["all"])
    point = {key.lower(): float(values[-1]) for key, values in result.vectors.items()
             if key != "time" and _kept(key.lower())}

    # Take vbp from the diode, since the DAC gate line's filter (about 25 us)
    # holds it at the 25 C point through the transient.
    if "xbias.diode" not in point:
        raise spice.SimulationError(f"{name}: the bias diode's net is missing from the settling")
    point["vbp"] = point["xbias.diode"]
    result.cpu_s += warm_result.cpu_s
    result.steps += warm_result.steps
    return loop_start(point, name), point, result


def start_point(corner, codes, name):
    """The loop's .ic lines from the bias deck's operating point, or from its settling where that fails."""
    try:
        return bias_point(corner, codes, name=name)
    except spice.SimulationError:
        log = corner.folder / f"{name}.log"
        if "operating point could not be simulated" not in log.read_text(errors="replace").lower():
            raise
    print(f"{name}: no operating point at the corner, settled from the one at 25 C instead", flush=True)
    return settled_bias_point(corner, codes, name=f"{name}_settled")


# top-level nets of the oscillator chain that are nets of the loop's deck too
CHAIN_PORTS = {"vp": "xpll.vp", "vpref": "xpll.vpref", "vring": "xpll.vring", "tap0": "xpll.tap0",
               "tap4": "xpll.tap4"}
CHAIN_CODES = re.compile(r"(band[0-4]|fine\d|icp[0-4]|cp_en0|ck[0-7])")


def chain_nets(point):
    """The loop's .ic lines from the oscillator chain's operating point, its nets renamed into the loop's deck.

    Every net of the oscillator level, the code nets and the phases keep their
    value; the chain's own supplies and code drivers are left out.
    """
    names = {}
    for node, value in point.items():
        if "#" in node or "%" in node or node in ("xosc.r0", "xosc.r4"):
            continue
        if node.startswith("xosc."):
            names[f"xpll.{node}"] = value
        elif node in CHAIN_PORTS:
            names[CHAIN_PORTS[node]] = value
        elif CHAIN_CODES.fullmatch(node):
            names["cp_en" if node == "cp_en0" else node] = value
    missing = [net for net in ("xpll.xosc.vbp", "xpll.xosc.vbg", "xpll.vpref", "xpll.vp", "xpll.vring")
               if net not in names]
    if missing:
        raise spice.SimulationError(f"chain operating point: {', '.join(missing)} missing")
    return "\n".join(f".ic v({net})={value:.6f}" for net, value in sorted(names.items()))


def chain_start(corner, codes, name):
    """.ic lines of the loop from the oscillator chain's operating point at the codes, the point and the run.

    The whole loop starts from the state in which the chain that found its
    codes holds them, so that the DAC gate line, which its 25 us filter keeps
    through any run, sits where the chain had it.
    """
    body = osc.chain(corner, [(0.0, codes["band"], codes["fine"])], 1e-9, icp=codes["icp"])
    tran = re.search(r"^\.tran .*$", body, re.M)
    if not tran:
        raise spice.SimulationError(f"{name}: the oscillator chain holds no .tran line")
    result = spice.run(name, body.replace(tran.group(0), ".op"), corner, control=["print all"],
                       includes=[osc.LEVEL])
    point = {}
    for line in result.log.read_text(errors="replace").splitlines():
        hit = re.match(r"^\s*([a-z][\w.#%]*)\s*=\s*([-+0-9.e]+)\s*$", line, re.I)
        if hit:
            point[hit.group(1).lower()] = float(hit.group(2))
    return chain_nets(point), point, result


def hold_frequency(target, alpha, skew, f_ref):
    """Ring frequency at which the proportional path holds a static skew at the PFD.

    A skew of fb late at the PFD (positive) pumps up by alpha times itself every
    cycle, so the ring must run that much slow on its own to stay put.
    """
    if not (target > 0 and f_ref > 0 and alpha >= 0):
        raise ValueError(f"target {target}, f_ref {f_ref} and alpha {alpha} must be positive")
    return target / (1 + alpha * skew * f_ref)


def matching_fine(fine_read, f_read, fine_step, wanted):
    """Fine code nearest a wanted frequency, from a reading at one code and the local fine gain."""
    if not fine_step > 0:
        raise ValueError(f"fine gain must be positive, not {fine_step}")
    code = fine_read + round((wanted - f_read) / fine_step)
    if not 0 <= code <= model.FINE_TOP:
        raise ValueError(f"{wanted / 1e9:.6f} GHz needs fine code {code}, outside 0..{model.FINE_TOP}")
    return int(code)


def time_average(time, wave, opens, closes):
    """Mean of a wave over [opens, closes], by the trapezoidal rule."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if not closes > opens:
        raise ValueError(f"window {opens:.4g} to {closes:.4g} s is empty")
    inside = (time >= opens) & (time <= closes)
    if inside.sum() < 2:
        raise ValueError(f"no samples between {opens:.4g} and {closes:.4g} s")
    return float(np.trapezoid(wave[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def response(error, step_cycle, before):
    """Time error from the step's cycle on, less the mean of the cycles just before it."""
    error = np.asarray(error, dtype=float)
    if not 1 <= before <= step_cycle < error.size - 1:
        raise ValueError(f"a step at cycle {step_cycle} with {before} cycles before it does not fit "
                         f"{error.size} cycles")
    baseline = float(np.mean(error[step_cycle - before:step_cycle]))
    return error[step_cycle:] - baseline, baseline


def proportional_sign(vp_before, vp_step, step):
    """Move of vp in the step's cycle from its mean before, and whether it corrects the step.

    A late fb (positive step) must pump up, which pulls vp down, and the move
    must stand out of the spread of the cycles before.
    """
    vp_before = np.asarray(vp_before, dtype=float)
    if vp_before.size < 2 or step == 0:
        raise ValueError("the proportional sign needs two cycles before a step of non-zero size")
    change = float(vp_step - np.mean(vp_before))
    right = np.sign(change) == -np.sign(step) and abs(change) > np.ptp(vp_before)
    return change, bool(right)


def integral_sign(fine_before, fine_after, step, least):
    """Move of the mean fine code over the response, and whether it corrects the step.

    A late fb (positive step) must raise the fine code, which speeds the ring, by
    at least least codes.
    """
    if step == 0 or not least > 0:
        raise ValueError("the integral sign needs a step of non-zero size and a positive least move")
    change = float(fine_after - fine_before)
    right = np.sign(change) == np.sign(step) and abs(change) >= least
    return change, bool(right)


def step_gains(corner, band, fine, f_hold, fine_step, alpha_per_code, carry, unit, resistance, capacitance,
               skew, decision):
    """Gains of the sign-level model at one band, with the ring at f_hold at the run's fine code.

    The pump unit and R only scale Kp and cancel in the phase move, which comes
    from the pulse-measured alpha per code and its carry.
    """
    low = f_hold - fine * fine_step
    ring = ((band, 0, low), (band, model.FINE_TOP, low + model.FINE_TOP * fine_step))
    kp = ((f_hold, alpha_per_code * f_hold / (unit * resistance)),)
    return model.Gains(corner=corner, ring=ring, kp=kp, icp_unit_a=unit, r_ohm=resistance, cp_f=capacitance,
                       bbpd_offset_s=skew, bbpd_decision_s=decision, pulse=((f_hold, alpha_per_code, carry),))


def model_step(gains, ratio, icp, fine, band, shift, step, cycles):
    """The model's time error after a phase step, less its run without the step.

    Both runs start at the detector's zero, noiseless, so the difference is the
    step's own response from its cycle on.
    """
    if not 2 <= cycles <= MODEL_CYCLES:
        raise ValueError(f"cycles must lie in 2..{MODEL_CYCLES}, not {cycles}")
    errors = []
    for extra in (step, 0.0):
        run = model.run_lock(gains, ratio, icp, fine, MODEL_CYCLES, seed=1, noise=False, band=band,
                             start_error_s=gains.bbpd_offset_s + extra, step_shift=shift)
        errors.append(run["error_s"])
    return (errors[0] - errors[1])[:cycles]


def ring_counts(ring_edges, fb_edges, ratio):
    """Ring cycles in each feedback period and their largest distance from N."""
    counts = measure.counts_between(ring_edges, fb_edges)
    return counts, measure.count_error(counts, ratio)
