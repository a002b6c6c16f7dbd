"""Settling run with a fitted behavioural oscillator."""

import math
import re
import sys
from pathlib import Path

import numpy as np

from ridal import measure, osc, spice

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import divider  # noqa: E402
import lock  # noqa: E402

PLL = ROOT / "spice" / "pll.sp"

# ring fit at the preset code
# vring settles within about 20 ps of a kick, so each window follows its kick closely.
KICKS = (0.0, 12e-6, -12e-6, 24e-6, -24e-6)
FIT_STEP = osc.LOOP_STEP
KICK_SETTLE = 0.7e-9
KICK_WINDOW = 1.2e-9

# proportional step after the kicks, the pump on at the preset code
# The phase is read one reference period after an UP pulse, when the loop's next edge would
# come, so alpha here is the share of the step that the next cycle sees.
PULSE_WIDTH = 100e-12
PULSE_LEAD = 1.5e-9
PULSE_READ = 0.5e-9

# agreement with find_code
# The first window comes before the bias has settled, so its frequency is held to 1% only.
KRING_TOLERANCE = 0.1
FREQUENCY_TOLERANCE = 1e-2

# divider fit
DIVIDER_SETTLE = 4e-9
DIVIDER_PERIODS = 2
DIVIDER_STEPS = (2e-12, 1e-12)
PHASE_SPREAD = 0.02

# behavioural edges before their drivers
SOURCE_EDGE = 20e-12
CLOCK_EDGE = 15e-12

# kit drivers of the behavioural outputs
DRIVERS = {"fb": "INVx4_ASAP7_75t_R", "clk_div8": "INVx2_ASAP7_75t_R", "state0": "INVx1_ASAP7_75t_R",
           "state1": "INVx1_ASAP7_75t_R", "state2": "INVx1_ASAP7_75t_R", "state3": "INVx1_ASAP7_75t_R"}
OUTPUTS = tuple(DRIVERS)

# phase integrator
# The phase is held as its deviation in cycles on 1 nF, so its charge stays far above chgtol.
INTEGRATOR_C = 1e-9

# settling run
# Largest steps of 3, 4, 5 and 10 ps stop with a time step too small within 14 ns at tt, at the
# first edges of fb or the div8 lines, with or without the detector, the PFD and the bridges.
# At fast (-40 C) 2 ps stops at 151 ns as well, so the run is made again at 1 ps.
MAX_STEPS = (2e-12, 1e-12)
SETTLED_ERROR = 3.5e-12

# The loop decays by 0.825 a cycle at tt and 0.9005 at slow, 0.86 and 0.69 of the pulse's alpha
# (0.203 and 0.143), so the smaller share sizes the run.
DECAY_SHARE = 0.69
LEAST_SETTLING = 17
FIRST_EDGE = 10e-9
P_S_GRACE = 20e-9


class FitError(RuntimeError):
    pass


def fit_poly(x, y, degree, name):
    """Least-squares polynomial in x, coefficients from the constant up, and the rms residual."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape:
        raise FitError(f"{name}: x and y must be 1-D and of one length")
    if x.size < degree + 2:
        raise FitError(f"{name}: {x.size} points, {degree + 2} needed for degree {degree} and a residual")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise FitError(f"{name}: holds non-finite values")
    if np.unique(x).size <= degree:
        raise FitError(f"{name}: {np.unique(x).size} distinct x for degree {degree}")
    coefficients = np.polynomial.polynomial.polyfit(x, y, degree)
    residual = y - np.polynomial.polynomial.polyval(x, coefficients)
    return [float(value) for value in coefficients], float(np.sqrt(np.mean(residual ** 2)))


def check_ratio(name, value, reference, tolerance):
    """Fail unless value lies within tolerance of reference, as a share."""
    if not (np.isfinite(value) and np.isfinite(reference)) or reference == 0:
        raise FitError(f"{name}: cannot compare {value} with {reference}")
    share = value / reference - 1
    if abs(share) > tolerance:
        raise FitError(f"{name}: {value:.5g} against {reference:.5g}, {share * 100:+.1f}% "
                       f"(at most {tolerance * 100:.1f}%)")
    return share


def ring_fit(voltage, current, frequency, kicks, kring_kick=None, f_chain=None):
    """Ring load I(V) and f(V) as parabolas about the first point, the preset without a kick.

    kicks holds the ideal current into vring at each point. The frequency's slope
    against it is find_code's Kring, and the value at the first point its reading.
    """
    voltage = np.asarray(voltage, dtype=float)
    if voltage.size == 0:
        raise FitError("ring fit: no points")
    v0 = float(voltage[0])
    current_terms, i_rms = fit_poly(voltage - v0, current, 2, "ring current")
    frequency_terms, f_rms = fit_poly(voltage - v0, frequency, 2, "ring frequency")
    _, kick_gain = fit_poly(kicks, frequency, 1, "frequency against the kick")[0]
    if current_terms[1] <= 0 or frequency_terms[1] <= 0:
        raise FitError(f"ring fit: current and frequency must rise with the supply "
                       f"({current_terms[1]:.4g} A/V, {frequency_terms[1]:.4g} Hz/V)")
    fit = {"v0": v0, "current": current_terms, "i_rms": i_rms, "frequency": frequency_terms, "f_rms": f_rms,
           "i0": current_terms[0], "conductance": current_terms[1], "f0": frequency_terms[0],
           "gain": frequency_terms[1], "kring": frequency_terms[1] / current_terms[1], "kring_kick": kick_gain}
    if kring_kick is not None:
        fit["kring_share"] = check_ratio("Kring from the kicks", kick_gain, kring_kick, KRING_TOLERANCE)
    if f_chain is not None:
        fit["f_share"] = check_ratio("frequency at the preset", float(frequency[0]), f_chain,
                                     FREQUENCY_TOLERANCE)
    return fit


def polynomial(terms, variable):
    """SPICE text of a polynomial in variable, in Horner's form so that no power of a negative base is taken."""
    text = f"({terms[-1]:.9e})"
    for value in reversed(terms[:-1]):
        text = f"({value:.9e}+{variable}*{text})"
    return text


def circular_phase(phases, period, name):
    """Mean of phases modulo period, in [0, period), failing on a wide spread."""
    phases = np.asarray(phases, dtype=float)
    if phases.size == 0:
        raise FitError(f"{name}: no edges")
    if not np.all(np.isfinite(phases)):
        raise FitError(f"{name}: holds non-finite values")
    angle = 2 * np.pi * phases / period
    mean = np.angle(np.mean(np.exp(1j * angle)))
    spread = np.abs(np.angle(np.exp(1j * (angle - mean)))) * period / (2 * np.pi)
    if spread.max() > PHASE_SPREAD * period:
        raise FitError(f"{name}: edges spread by {spread.max():.4f} cycles over a period of {period}")
    return float((mean * period / (2 * np.pi)) % period)


def wrapped(value, period):
    """value modulo period in [-period/2, period/2)."""
    return (value + period / 2) % period - period / 2


def probe_level():
    """The oscillator level with an ammeter in the ring's supply, as subckt oscillator_probe."""
    text = osc.LEVEL.read_text()
    ring = re.search(r"^xring vring (.*)$", text, re.M)
    if not ring or text.count(".subckt oscillator ") != 1 or text.count(".ends oscillator") != 1:
        raise FitError(f"{osc.LEVEL} no longer holds one oscillator with xring on vring")
    text = text.replace(".subckt oscillator ", ".subckt oscillator_probe ")
    text = text.replace(".ends oscillator", ".ends oscillator_probe")
    return text.replace(ring.group(0), f"vprobe vring vring_ring 0\nxring vring_ring {ring.group(1)}")


def kick_steps():
    """Ideal current steps into vring, one level a window of osc.schedule with the kick timing."""
    steps = []
    for index, amps in enumerate(KICKS[1:], start=1):
        steps.append((osc.START + index * (KICK_WINDOW + KICK_SETTLE) - KICK_SETTLE, amps))
    return steps


def ring_capacitance(time, vring, steps, levels, conductance, period):
    """Capacitance on vring from its time constant after each kick step.

    vring is averaged over an eighth of the ring period, which removes the ripple
    of the stages, and each time constant is read where the average has gone 63%
    of the way from the window before to the window after. The average of width w
    crosses there at tau (1 + ln((2 tau/w) sinh(w/(2 tau)))), which is solved for
    tau. conductance is the kick current over the move of vring.
    """
    time = np.asarray(time, dtype=float)
    vring = np.asarray(vring, dtype=float)
    width = period / 8
    grid = np.arange(time[0], time[-1], width / 32)
    smooth = np.convolve(np.interp(grid, time, vring), np.ones(32) / 32, mode="same")
    constants = []
    for (when, _), before, after in zip(steps, levels[:-1], levels[1:]):
        start = when + osc.EDGE / 2
        share = (smooth - before) / (after - before)
        inside = np.flatnonzero((grid > start) & (grid < start + KICK_SETTLE))
        crossed = inside[share[inside] >= 0.632]
        if not crossed.size or crossed[0] == inside[0]:
            raise FitError(f"vring never settles after the kick step at {when:.4e} s")
        index = crossed[0]
        fraction = (0.632 - share[index - 1]) / (share[index] - share[index - 1])
        delay = grid[index - 1] + fraction * (grid[index] - grid[index - 1]) - start
        tau = delay
        for _ in range(20):
            tau = delay / (1 + math.log(2 * tau / width * math.sinh(width / (2 * tau))))
        constants.append(tau)
    tau = float(np.mean(constants))
    if not 0 < tau < KICK_SETTLE / 3:
        raise FitError(f"vring time constant {tau:.3g} s does not settle within the kick windows")
    return tau * conductance, tau


def pulse_alpha(edges, enabled, pulse, width, period):
    """Phase step of ck0 one reference period after an UP pulse, as a share of the pulse width.

    The edges from enabled to the pulse give the free-running line, and the edges
    within PULSE_READ of pulse + period are compared with it.
    """
    edges = measure.edge_train("ck0 edges", edges, 3)
    before = edges[(edges > enabled) & (edges < pulse)]
    after = edges[np.abs(edges - pulse - period) < PULSE_READ]
    if before.size < 3 or after.size < 1:
        raise FitError(f"pulse: {before.size} edges before it and {after.size} after, 3 and 1 needed")
    slope, offset = np.polyfit(np.arange(before.size), before, 1)
    index = np.searchsorted(edges, after) - np.searchsorted(edges, before[0])
    advance = float(np.mean(offset + slope * index - after))
    return advance / width


def pulse_lines(body, corner, enabled, pulse):
    """Chain text with cp_en raised at enabled and an UP pulse of PULSE_WIDTH at pulse."""
    vdd = corner.vdd
    enable = f"Vcp_en0n cp_en0n 0 pwl(0 {vdd:.4g})"
    if body.count(enable) != 1 or body.count("\nXosc 0 0 ") != 1:
        raise FitError("the oscillator chain no longer holds cp_en and up as expected")
    body = body.replace(enable, f"Vcp_en0n cp_en0n 0 pwl(0 {vdd:.4g} {enabled:.6e} {vdd:.4g} "
                                f"{enabled + osc.EDGE:.6e} 0)")
    body = body.replace("\nXosc 0 0 ", "\nXosc up 0 ")
    return body + (f"\nVup up 0 pwl(0 0 {pulse:.6e} 0 {pulse + osc.EDGE:.6e} {vdd:.4g} "
                   f"{pulse + PULSE_WIDTH:.6e} {vdd:.4g} {pulse + PULSE_WIDTH + osc.EDGE:.6e} 0)")


def fit_ring(corner, band, fine, icp, kring_kick, f_chain, name="settle_ring"):
    """Ring supply current and ck0 frequency against V(vring) at the preset codes, kicked, then alpha."""
    steps, windows, enabled = osc.schedule([(band, fine)] * len(KICKS), KICK_SETTLE, KICK_WINDOW)
    pulse = enabled + PULSE_LEAD
    stop = pulse + lock.REF_PERIOD + 2 * PULSE_READ
    body = osc.chain(corner, steps, stop, kick_steps() + [(enabled, 0.0)], FIT_STEP, icp=icp)
    instance = re.search(r"^(Xosc .* 0) oscillator$", body, re.M)
    if not instance:
        raise FitError("the oscillator chain no longer places Xosc as expected")
    body = body.replace(instance.group(0), f"{instance.group(1)} oscillator_probe")
    body = probe_level() + "\n" + pulse_lines(body, corner, enabled, pulse)
    result = spice.run(name, body, corner, waves=["v(ck0)", "v(vring)", "i(v.xosc.vprobe)"])
    time = result.vectors["time"]
    if result.steps == 0:
        result.steps = int(time.size)
    points = []
    for opens, closes in windows:
        try:
            f = osc.frequency(time, result.vectors["v(ck0)"], corner.vdd / 2, opens, closes)
            v = osc.window_mean(result, "v(vring)", opens, closes)
            i = osc.window_mean(result, "i(v.xosc.vprobe)", opens, closes)
        except osc.MeasureError as error:
            raise spice.SimulationError(f"{name}: {error}") from error
        points.append((v, i, f))
    voltage, current, frequency = (np.array(column) for column in zip(*points))
    fit = ring_fit(voltage, current, frequency, KICKS, kring_kick, f_chain)
    conductance = abs(np.polyfit(voltage, KICKS, 1)[0])
    fit["capacitance"], fit["tau"] = ring_capacitance(time, result.vectors["v(vring)"], kick_steps(), voltage,
                                                      conductance, 1 / fit["f0"])
    try:
        edges = measure.crossings(time, result.vectors["v(ck0)"], corner.vdd / 2, "rise")
    except ValueError as error:
        raise spice.SimulationError(f"{name}: {error}") from error
    fit["alpha"] = pulse_alpha(edges, enabled + PULSE_READ, pulse, PULSE_WIDTH, lock.REF_PERIOD)
    return fit, points, result


def edge_line(name, node, vdd, period, rise, width, edge, theta, frequency, invert=True, vss="0"):
    """B-source of a periodic pulse in phase theta (cycles): high from rise for width cycles of period.

    The gain is set so that each edge takes about edge seconds from 10 to 90% at
    frequency, whatever the width.
    """
    if not 0 < width < period:
        raise FitError(f"{name}: width {width} must lie inside the period {period}")
    center = rise + width / 2
    threshold = math.cos(math.pi * width / period)
    gain = 2.2 * period / (edge * 2 * math.pi * frequency * math.sin(math.pi * width / period))
    sign = "-" if invert else "+"
    return (f"B{name} {node} {vss} V={vdd / 2:.6g}*(1{sign}tanh({gain:.6g}*(cos({2 * math.pi / period:.12g}*"
            f"({theta}-{center:.9g}))-{threshold:.9g})))")


def divider_deck(corner, frequency, stop, tmax):
    """Prescaler, counter and div8 clocked from ideal ck0 and ck4 through tap buffers, beside test copies of
    the behavioural outputs with the same drivers and loads."""
    vdd = corner.vdd
    theta = f"{frequency:.12g}*time"
    period = corner.ratio
    p, s = divider.logic_code(corner.ratio)
    lines = ["* supply", "vdd vdd 0 {vdd}", "",
             "* ideal ck0 and ck4 through tap buffers, as the ring drives them",
             edge_line("ck0", "ck0", vdd, 1, 0.0, 0.5, CLOCK_EDGE, theta, frequency, invert=False),
             edge_line("ck4", "ck4", vdd, 1, 0.5, 0.5, CLOCK_EDGE, theta, frequency, invert=False),
             "xtap0 ck0 tap0 vdd 0 tapbuf",
             "xtap4 ck4 tap4 vdd 0 tapbuf",
             "ctap0 tap0 0 {0.15f*wire}",
             "ctap4 tap4 0 {0.15f*wire}",
             "", "* dividers at the corner's ratio"]
    for bit, value in enumerate(divider.code_bits((p, s))):
        name = ["p0", "p1", "p2", "p3", "s0", "s1", "s2"][bit]
        lines.append(f"v{name}n {name}n 0 {vdd * (1 - value):.4g}")
        lines.append(f"x{name} 0 vdd {name}n {name} INVx1_ASAP7_75t_R")
    lines += ["xpre tap0 mc pre vdd 0 prescaler",
              "xcount pre p0 p1 p2 p3 s0 s1 s2 mc fb vdd 0 counter",
              "xdiv8 tap4 clk_div8 state0 state1 state2 state3 vdd 0 div8",
              "cmc mc 0 {0.15f*wire}",
              "cpre pre 0 {0.15f*wire}",
              "", "* fb loads"]
    lines += reference_loads("fb", "")
    lines += ["", "* behavioural copies, rising at phase 0"]
    for name in OUTPUTS:
        span = period if name == "fb" else 8
        width = 3.0 if name == "fb" else 4.0
        lines.append(edge_line(f"{name}_t", f"{name}_tn", vdd, span, 0.0, width, SOURCE_EDGE, theta, frequency))
        lines.append(f"x{name}_t 0 vdd {name}_tn {name}_t {DRIVERS[name]}")
    lines += reference_loads("fb_t", "_t")
    lines += ["", "* start one prescaler cycle before a reload, as the divider bench does",
              ".ic v(xcount.pq0)={0.9*vdd} v(xcount.pq1)=0 v(xcount.pq2)=0 v(xcount.pq3)=0",
              ".ic v(xcount.sq0)=0 v(xcount.sq1)=0 v(xcount.sq2)=0 v(xcount.fb_q)=0 v(xpre.a)=0 v(xpre.b)=0",
              ".options method=trap", divider.OPTIONS,
              f".tran 1p {stop:.6e} 0 {tmax:.3e}"]
    return "\n".join(lines)


def reference_loads(fb, tag):
    """Three INVx4 inputs on an fb net, the divider bench's stand-in for the PFD and the detector.

    The PFD and the detector themselves, with the reference held, leave the
    operating point without a solution.
    """
    return [f"xload{index}{tag} 0 vdd {fb} {fb}_load{index} INVx4_ASAP7_75t_R" for index in range(3)]


def fit_dividers(corner, frequency, name="settle_divider"):
    """Phases of fb, clk_div8 and the div8 states, and the offsets that place the behavioural copies on them."""
    stop = DIVIDER_SETTLE + DIVIDER_PERIODS * corner.ratio / frequency
    waves = ["v(tap0)", "v(tap4)"] + [f"v({name})" for name in OUTPUTS] + [f"v({name}_t)" for name in OUTPUTS]
    lost_cpu = 0.0
    lost_steps = 0
    for tmax in DIVIDER_STEPS:
        try:
            result = spice.run(name, divider_deck(corner, frequency, stop, tmax), corner, waves=waves)
            break
        except spice.SimulationError as error:
            if "too small" not in str(error).lower() or tmax == DIVIDER_STEPS[-1]:
                raise
            log = corner.folder / f"{name}.log"
            failed = log.with_name(f"{name}.step{tmax * 1e12:g}ps.log")
            log.replace(failed)
            seconds, count = log_figures(failed)
            lost_cpu += 0.0 if math.isnan(seconds) else seconds
            lost_steps += count
            print(f"{name}: time step too small at a largest step of {tmax * 1e12:g} ps after {seconds:.1f} s "
                  f"and {count} steps, again smaller", flush=True)
    time = result.vectors["time"]
    if result.steps == 0:
        result.steps = int(time.size)
    result.cpu_s += lost_cpu
    result.steps += lost_steps

    def edges(vector, edge):
        found = measure.crossings(time, result.vectors[vector], corner.vdd / 2, edge)
        return found[found > DIVIDER_SETTLE]

    # place each copy where its transistor original switches
    try:
        tap0 = edges("v(tap0)", "rise")
        tap4 = edges("v(tap4)", "rise")
        fits = {"tmax": tmax, "tap0_phase": circular_phase(tap0 * frequency, 1, "tap0"),
                "tap4_phase": circular_phase(tap4 * frequency, 1, "tap4")}
        for output in OUTPUTS:
            span = corner.ratio if output == "fb" else 8
            width = 3.0 if output == "fb" else 4.0
            real = [circular_phase(edges(f"v({output})", edge) * frequency, span, f"{output} {edge}")
                    for edge in ("rise", "fall")]
            test = [circular_phase(edges(f"v({output}_t)", edge) * frequency, span, f"{output} copy {edge}")
                    for edge in ("rise", "fall")]
            rise_delay = wrapped(test[0], span)
            fall_delay = wrapped(test[1] - width, span)
            rise = (real[0] - rise_delay) % span
            high = (real[1] - fall_delay - rise) % span
            clock = tap0 if output == "fb" else tap4
            first = edges(f"v({output})", "rise")
            latency = np.mean([edge - clock[clock < edge][-1] for edge in first if np.any(clock < edge)])
            fits[output] = {"rise": rise, "width": high, "period": span, "real_rise": real[0], "real_fall": real[1],
                          "copy_delay": (rise_delay, fall_delay), "from_tap": float(latency)}
    except (ValueError, IndexError) as error:
        raise spice.SimulationError(f"{name}: {error} (see {result.log})") from error
    return fits, result


def source_lines(path, names):
    """Lines of a level whose first word is one of names, in file order, each found once."""
    found = [line for line in path.read_text().splitlines() if line.split()[:1] and line.split()[0] in names]
    if sorted(line.split()[0] for line in found) != sorted(names):
        raise FitError(f"{path.name}: expected one line each of {', '.join(names)}")
    return found


def settle_level(corner, ring, dividers, nominal, offset, hold=0.0):
    """Behavioural oscillator and dividers on the transistor blocks, as subckts settle_osc and settle_pll.

    fb is held low until hold (s), so that the first edge the lock bench's steering
    takes comes after the bias has settled.
    """
    vdd = corner.vdd
    phases = " ".join(f"ck{index}" for index in range(8))
    bands = " ".join(f"band{index}" for index in range(5))
    fines = " ".join(f"fine{index}" for index in range(10))
    pumps = " ".join(f"icp{index}" for index in range(5))
    theta = f"({nominal:.12g}*time+v(dev)+{offset:.9g})"
    supply = f"(v(vring)-{ring['v0']:.6f})"
    blocks = source_lines(osc.LEVEL, ["xbias", "xpump", "xprop", "xband", "xfine", "cvp", "cvring", "cbias",
                                      "cvbp", "cvbg", "cvpref"])
    reference = source_lines(PLL, ["xrefbuf", "xpfd", "xbbpd", "cup", "cdn"])
    lines = [
        "* oscillator level: bias, pump, prop and DACs on transistors, the ring behavioural",
        f".subckt settle_osc up dn {pumps} cp_en bias_fast {bands} {fines} vp vpref vring fb clk_div8 "
        "state0 state1 state2 state3 vdd vss",
        *blocks,
        "",
        "* ring supply as a fitted load",
        f"Bring vring vss I={polynomial(ring['current'], supply)}",
        f"Cring vring vss {ring['capacitance']:.4e}",
        "",
        f"* phase against {nominal / 1e9:.6f} GHz in cycles",
        f"Bdev vss dev I={INTEGRATOR_C:.3g}*({polynomial(ring['frequency'], supply)}-{nominal:.12g})",
        f"Cdev dev vss {INTEGRATOR_C:.3g}",
        "Rdev dev vss 1e12",
        "",
        "* feedback, logic clock and div8 states from the phase, with the dividers' fitted delays",
    ]
    for name in OUTPUTS:
        fit = dividers[name]
        line = edge_line(name, f"{name}_n", vdd, fit["period"], fit["rise"], fit["width"], SOURCE_EDGE, theta,
                         nominal, vss="vss")
        if name == "fb":
            head, expression = line.split("V=", 1)
            line = (f"{head}V={vdd:.6g}-({vdd:.6g}-{expression})*0.5*(1+tanh((time-{hold:.6e})/"
                    f"{SOURCE_EDGE:.3e}))")
        lines.append(line)
        lines.append(f"x{name} vss vdd {name}_n {name} {DRIVERS[name]}")
    lines += [
        ".ends settle_osc",
        "",
        "* the IP with settle_osc in place of the oscillator level and the dividers",
        f".subckt settle_pll ref {bands}",
        f"+ {fines}",
        f"+ {pumps} cp_en bias_fast p0 p1 p2 p3 s0 s1 s2",
        f"+ {phases} clk_div8 state0 state1 state2 state3",
        "+ fb bb refb vdd vss",
        *reference,
        f"xosc up dn {pumps} cp_en bias_fast {bands} {fines} vp vpref vring fb clk_div8 state0 state1 state2 state3 "
        "vdd vss settle_osc",
        "",
        "* no phases here, so the phase ports only hold a path to ground",
        *[f"rck{index} ck{index} vss 1e6" for index in range(8)],
        ".ends settle_pll",
    ]
    return "\n".join(lines)


def replace_once(text, old, new):
    if text.count(old) != 1:
        raise FitError(f"the lock bench's deck no longer holds exactly one {old.strip()!r}")
    return text.replace(old, new)


def settle_deck(corner, lines, start, stop, max_step, held=False):
    """The lock bench's deck with settle_pll in place of pll, no phase loads and its own largest step."""
    text = lock.deck(corner, lines, start, stop, held=held)
    text = replace_once(text, "+ fb bb refb vdd 0 pll\n", "+ fb bb refb vdd 0 settle_pll\n")
    text = replace_once(text, "\n".join(osc.next_stage("vdd", "0")) + "\n", "")
    text = replace_once(text, f" v(xpll.xosc.r0)=0 v(xpll.xosc.r4)={corner.vdd}\n", "\n")
    text = replace_once(text, f" 0 {lock.MAX_STEP} uic\n", f" 0 {max_step:.3e} uic\n")
    return text


# nets of the chain's operating point that the settling deck holds: the
# oscillator level's transistor blocks, the proportional nets and the codes
SETTLE_NETS = re.compile(r"xpll\.(vp|vpref|vring|xosc\.(vbp|vbg|ibias|(xbias|xpump|xprop|xband|xfine)\..+))"
                         r"|band\d|fine\d|icp\d|cp_en")
START_LINE = re.compile(r"^\.ic v\(([^)]+)\)=(\S+)$")


def settle_start(start, vring):
    """The loop's .ic lines from the chain cut to the nets of the settling deck, vring at the fitted ring's level."""
    kept = []
    for line in start.splitlines():
        hit = START_LINE.match(line.strip())
        if not hit:
            raise FitError(f"not a single .ic line: {line!r}")
        if SETTLE_NETS.fullmatch(hit.group(1)):
            kept.append(line.strip() if hit.group(1) != "xpll.vring" else f".ic v(xpll.vring)={vring:.6f}")
    if sum(line.startswith(".ic v(xpll.vring)=") for line in kept) != 1:
        raise FitError("the start holds no single vring line")
    if not any(line.startswith(".ic v(xpll.xosc.vbp)=") for line in kept):
        raise FitError("the start holds no vbp line")
    return "\n".join(kept)


def settling_cycles(alpha):
    """Reference cycles for the decay from the start error to below SETTLED_ERROR, then the cycles judged."""
    if not 0 < alpha * DECAY_SHARE < 1:
        raise FitError(f"alpha {alpha} gives no decay")
    decay = math.ceil(math.log(SETTLED_ERROR / lock.START_ERROR) / math.log(1 - alpha * DECAY_SHARE))
    return max(decay, LEAST_SETTLING) + lock.SETTLED


def log_figures(path):
    """CPU seconds and accepted steps from an ngspice log."""
    text = path.read_text(errors="replace")
    steps = re.search(r"Accepted timepoints\s*=\s*(\d+)", text)
    cpu = re.search(r"Total analysis time \(seconds\)\s*=\s*([0-9.]+)", text)
    return (float(cpu.group(1)) if cpu else float("nan")), (int(steps.group(1)) if steps else 0)


def judge(corner, result, name="settle"):
    """Time error, decay and detector signs of a settling run, taken as the lock bench takes them."""
    first, ref_edges, fb_edges = lock.released(result, corner, name)
    time = result.vectors["time"]
    fb_edges = fb_edges[fb_edges < time[-1] - lock.SIGN_DELAY]

    # check the logic's divider code
    held = time > first + P_S_GRACE
    p = sum((result.vectors[f"v(p{bit})"][held] > corner.vdd / 2).astype(int) << bit for bit in range(4))
    s = sum((result.vectors[f"v(s{bit})"][held] > corner.vdd / 2).astype(int) << bit for bit in range(3))
    ratios = sorted(set((2 * p + s).tolist()))
    if ratios != [corner.ratio]:
        raise spice.SimulationError(f"{name}: the logic's P and S give ratios {ratios}, not {corner.ratio}")

    # pair edges, then take the decay and the signs
    try:
        error = measure.time_error(ref_edges, fb_edges)
    except ValueError as failure:
        raise spice.SimulationError(f"{name}: {failure}") from failure
    if len(error) < lock.SETTLED + 4:
        raise spice.SimulationError(f"{name}: only {len(error)} cycles paired, {lock.SETTLED + 4} needed")
    try:
        decay = lock.decay_per_cycle(error)
    except ValueError as failure:
        print(f"{name}: no decay_per_cycle: {failure}", flush=True)
        decay = float("nan")
    try:
        late, early = measure.sign_counts(fb_edges[len(error) - lock.TAIL:len(error)] + lock.SIGN_DELAY, time,
                                          result.vectors["v(bb)"], corner.vdd / 2)
    except ValueError as failure:
        raise spice.SimulationError(f"{name}: {failure}") from failure
    with open(corner.folder / f"{name}_error.csv", "w") as handle:
        handle.write("cycle,ref_ns,error_ps\n")
        for index, (edge, value) in enumerate(zip(fb_edges, error)):
            handle.write(f"{index},{(edge - value) * 1e9:.4f},{value * 1e12:.3f}\n")

    return {
        "settle_pp_ps": measure.peak_to_peak(error, last=lock.SETTLED) * 1e12,
        "mean_error_ps": float(np.mean(error[-lock.TAIL:])) * 1e12,
        "signs_late": late,
        "signs_early": early,
        "signs_fewer": min(late, early),
        "decay_per_cycle": decay,
        "initial_error_ps": error[0] * 1e12,
        "cycles": len(error),
        "error": error,
    }


def run(corner, max_steps=MAX_STEPS, cycles=None, presets=None):
    """Fit at the corner, run the settling loop and return its figures.

    presets takes what lock.start_conditions returned to a caller that has already
    found them, whose CPU time and steps then stay with that caller.
    """
    target = corner.ratio / lock.REF_PERIOD
    cpu = 0.0
    steps = 0

    def spent(name, seconds, count):
        nonlocal cpu, steps
        cpu += seconds
        steps += count
        print(f"{name}: cpu_s {seconds:.1f}, steps {count}", flush=True)

    # find presets and start as the lock bench does
    if presets is None:
        codes, f_chain, lines, start, used, taken = lock.start_conditions(corner, target)
        for name in ("lock_find_coarse", "lock_find_ends", "lock_find_kring", "lock_start"):
            seconds, count = log_figures(corner.folder / f"{name}.log")
            print(f"{name}: ngspice's own cpu_s {seconds:.1f}, steps {count}", flush=True)
        spent("presets", used, taken)
    else:
        codes, f_chain, lines, start, _, _ = presets
        print(f"settle: presets band {codes['band']} fine {codes['fine']} icp {codes['icp']} from the caller",
              flush=True)

    # fit the ring at the preset
    ring, points, result = fit_ring(corner, codes["band"], codes["fine"], codes["icp"], codes["kring"], f_chain)
    spent("settle_ring", result.cpu_s, result.steps)
    for (v, i, f), kick in zip(points, KICKS):
        print(f"settle_ring: kick {kick * 1e6:+.0f} uA, vring {v * 1e3:.3f} mV, ring {i * 1e6:.3f} uA, "
              f"ck0 {f / 1e9:.6f} GHz", flush=True)
    current, frequency = ring["current"], ring["frequency"]
    print(f"settle_ring: I = {current[0] * 1e6:.3f} uA + {current[1] * 1e6:.1f} uS x + {current[2] * 1e3:.2f} mA/V2 "
          f"x^2, x = V - {ring['v0'] * 1e3:.3f} mV, rms {ring['i_rms'] * 1e9:.1f} nA", flush=True)
    print(f"settle_ring: f = {frequency[0] / 1e9:.6f} GHz + {frequency[1] / 1e9:.4f} GHz/V x + "
          f"{frequency[2] / 1e12:.3f} THz/V2 x^2, rms {ring['f_rms'] / 1e6:.3f} MHz", flush=True)
    print(f"settle_ring: Kring {ring['kring'] / 1e12:.3f} MHz/uA of ring current, {ring['kring_kick'] / 1e12:.3f} "
          f"of kick against find_code's {codes['kring'] / 1e12:.3f} ({ring['kring_share'] * 100:+.1f}%), "
          f"f at the preset {ring['f_share'] * 100:+.3f}% from the chain", flush=True)
    print(f"settle_ring: vring settles in {ring['tau'] * 1e12:.1f} ps after a kick, so "
          f"{ring['capacitance'] * 1e15:.0f} fF on it", flush=True)
    print(f"settle_ring: a {PULSE_WIDTH * 1e12:.0f} ps UP pulse at pump code {codes['icp']} advances ck0 by "
          f"alpha {ring['alpha']:.4f} one reference period later", flush=True)

    # fit the divider delays at the target
    dividers, result = fit_dividers(corner, target)
    spent("settle_divider", result.cpu_s, result.steps)
    for name in OUTPUTS:
        fit = dividers[name]
        print(f"settle_divider: {name} rises {fit['from_tap'] * 1e12:.1f} ps after its tap, phase "
              f"{fit['real_rise']:.4f} to {fit['real_fall']:.4f} of {fit['period']} cycles; copy placed at "
              f"{fit['rise']:.4f} for {fit['width']:.4f} (its driver adds {fit['copy_delay'][0]:.4f} and "
              f"{fit['copy_delay'][1]:.4f})", flush=True)

    # choose the run length from the corner's own alpha
    alpha = lock.alpha_at(codes["icp"], ring["kring_kick"], target)
    count = cycles or settling_cycles(ring["alpha"])
    stop = FIRST_EDGE + (count + 1) * lock.REF_PERIOD + lock.SIGN_DELAY + lock.REF_PERIOD / 8
    print(f"settle: alpha {ring['alpha']:.4f} from the UP pulse ({alpha:.4f} from the fitted Kring and the typical "
          f"pump and gm), so {count} cycles", flush=True)

    # hold fb low until the bias has settled
    fb = dividers["fb"]
    offset = (fb["rise"] - target * FIRST_EDGE) % fb["period"]
    level = settle_level(corner, ring, dividers, target, offset, FIRST_EDGE - lock.REF_PERIOD / 4)
    start = settle_start(start, ring["v0"])
    waves = ["v(refb)", "v(fb)", "v(bb)", "v(xpll.vp)", "v(xpll.vpref)", "v(xpll.vring)",
             *[f"v({name}{bit})" for name, width in (("p", 4), ("s", 3)) for bit in range(width)]]

    # run the loop at the largest step that gets through
    for max_step in max_steps:
        body = level + "\n" + settle_deck(corner, lines, start, stop, max_step)
        try:
            result = spice.run("settle", body, corner, waves=waves, includes=[],
                               steer=lock.steer(corner, corner.ratio / f_chain, lock.START_ERROR))
            break
        except spice.SimulationError as error:
            if "too small" not in str(error).lower() or max_step == max_steps[-1]:
                raise
            failed = corner.folder / f"settle.step{max_step * 1e12:g}ps.log"
            (corner.folder / "settle.log").replace(failed)
            seconds, count = log_figures(failed)
            spent(f"settle at {max_step * 1e12:g} ps, time step too small", seconds, count)
    spent("settle", result.cpu_s, result.steps)
    loop = judge(corner, result)
    return {
        **loop,
        "alpha_set": alpha,
        "alpha_pulse": ring["alpha"],
        "band": codes["band"],
        "fine": codes["fine"],
        "icp": codes["icp"],
        "ring_v0_mv": ring["v0"] * 1e3,
        "ring_i0_ua": ring["i0"] * 1e6,
        "ring_g_us": ring["conductance"] * 1e6,
        "ring_f0_ghz": ring["f0"] / 1e9,
        "ring_kv_ghz_per_v": ring["gain"] / 1e9,
        "ring_c_ff": ring["capacitance"] * 1e15,
        "kring_fit_mhz_per_ua": ring["kring"] / 1e12,
        "kring_kicks_mhz_per_ua": ring["kring_kick"] / 1e12,
        "kring_kick_mhz_per_ua": codes["kring"] / 1e12,
        "fb_delay_ps": dividers["fb"]["from_tap"] * 1e12,
        "fb_width_cycles": dividers["fb"]["width"],
        "div8_delay_ps": dividers["clk_div8"]["from_tap"] * 1e12,
        "max_step_ps": max_step * 1e12,
        "cpu_s": cpu,
        "steps": steps,
    }


def main():
    corner = spice.corner()
    steps = (float(sys.argv[1]) * 1e-12,) if len(sys.argv) > 1 else MAX_STEPS
    cycles = int(sys.argv[2]) if len(sys.argv) > 2 else None
    figures = run(corner, steps, cycles)
    print("settle: error by cycle (ps) " + " ".join(f"{value * 1e12:.2f}" for value in figures.pop("error")))
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    main()
