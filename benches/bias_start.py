#!/usr/bin/env python3
"""Cold start of the bias and its gate line"""

import re
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from ridal import measure, osc, rtl, spice  # noqa: E402

BAND = 31
FINE = 512
FINE_MAX = 1023
# The pump conducts at its highest code with up and dn high into the held vp.
# Its load on ibias is the same gates as when idle, and every net of it has a
# path to a rail: idle, the nets between its off switches hold only leakage,
# and the operating point fails below 0 C.
ICP = 31
RING_SUPPLY = 0.45
HOT = 125.0

# The sequencer leaves reset after SETTLE_TICKS window ticks of four
# reference cycles each. Arming the capture, a first capture that only primes
# the count and the synchronisers of each tick all lengthen the wait, so the
# band search never starts sooner than this.
SETTLE_TICKS = rtl.parameter("SETTLE_TICKS")
REFERENCE_GHZ = 0.25
TICK_NS = 4 / REFERENCE_GHZ
BIAS_WAIT_NS = SETTLE_TICKS * TICK_NS

RAMP_NS = 10.0
AFTER_NS = 200.0
STEP_AFTER_NS = 100.0
BEFORE_NS = 0.1
# The held ring supply's current rings from one time step to the next under
# the trapezoidal rule, by up to a fine code after bias_fast falls, so each
# reading is the mean over a window of at least MEAN_STEPS steps.
MEAN_NS = 1.0
MEAN_STEPS = 8
# output resistance of the supply and its package
SOURCE_OHM = 1.0
EDGE = 20e-12
TMAX = 0.1e-9

# One fine code is about 2.5 uV of the gate line, so the transient's
# tolerances are far below ngspice's defaults. The operating points keep the
# defaults, under which gmin stepping converges; they agree with a run at
# reltol=1e-5 within 0.2 nA.
OPTIONS = ".options reltol=1e-6 vntol=1e-8"

# Time is written to twelve digits, since at the default of eight two steps
# near a breakpoint print as the same time.
WAVE_DIGITS = ("set numdgt=12",)

# name, bias_fast level, fine code
POINTS = (("bypassed", 1, FINE), ("filtered", 0, FINE), ("fine_zero", 0, 0), ("fine_full", 0, FINE_MAX))
POINT_LEVELS = ("i", "vbp", "vdd")

_ANALYSIS_TEMP = re.compile(r"Doing analysis at TEMP\s*=\s*([-+0-9.eE]+)")


def held(level, ramp):
    """A source's value, level, or with ramp a rise from 0 to level over ramp seconds."""
    return f"{level:.6g}" if ramp is None else f"pwl(0 0 {ramp:.6e} {level:.6g})"


def circuit(vdd, fine_nodes, ramp=None):
    """Bias with the pump on ibias and both DACs on vbp into a held ring supply, band BAND.

    With ramp, the supply and the held nets rise from 0 together over ramp
    seconds, so the transient starts from the plain operating point at 0 V.
    """
    band = " ".join(["vdd"] * 5)
    icp = " ".join("vdd" if level else "0" for level in osc.bits(ICP, 5))
    return [
        "* supply through its source resistance",
        f"Vsupply supply 0 {held(vdd, ramp)}",
        f"Rsource supply vdd {SOURCE_OHM}",
        "",
        "* bias, the pump conducting, both DACs",
        "Xbias bias_fast ibias vbp vbg vpref vdd 0 bias",
        f"Xpump vdd vdd {icp} vdd vp ibias vdd 0 pump",
        f"Xband {band} vbp vring vdd 0 dac_band",
        f"Xfine {' '.join(fine_nodes)} vbp vring vdd 0 dac_fine",
        "",
        "* held ring supply and pump output",
        f"Vring vring 0 {held(RING_SUPPLY, ramp)}",
        f"Vvp vp 0 {held(vdd / 2, ramp)}",
        "",
        "* wire loads",
        "Cvbp vbp 0 {0.15f*wire}",
        "Cibias ibias 0 {0.15f*wire}",
        "Cvbg vbg 0 {0.15f*wire}",
        "Cvpref vpref 0 {0.15f*wire}",
        "Cvring vring 0 {0.15f*wire}",
        "Cfast bias_fast 0 {0.15f*wire}",
    ]


def fast_driver(wave):
    """bias_fast from a kit inverter on vdd, its input the source value wave."""
    return [f"Vfastn fast_n 0 {wave}", f"Xfast 0 vdd fast_n bias_fast {osc.DRIVER}"]


def point_deck(corner):
    """DC deck of the operating points, whose sources point_steer alters between them."""
    lines = circuit(corner.vdd, [f"fine{index}" for index in range(10)])
    lines += fast_driver("0")
    for index, level in enumerate(osc.bits(FINE, 10)):
        lines.append(f"Vfine{index} fine{index} 0 {corner.vdd * level:.6g}")
    return "\n".join(lines)


def point_measures():
    return [f"{level}_{name}" for name, _, _ in POINTS for level in POINT_LEVELS]


def point_steer(corner):
    """One operating point for each of POINTS, its ring current, vbp and vdd printed."""
    lines = []
    for name, fast, fine in POINTS:
        lines.append(f"alter vfastn dc = {0 if fast else corner.vdd:.6g}")
        for index, level in enumerate(osc.bits(fine, 10)):
            lines.append(f"alter vfine{index} dc = {corner.vdd * level:.6g}")
        lines += ["op", f"let i_{name} = i(vring)", f"let vbp_{name} = v(vbp)", f"let vdd_{name} = v(vdd)",
                  f"print i_{name} vbp_{name} vdd_{name}"]
    return lines


def start_deck(corner):
    """Transient deck: vdd ramped from 0, bias_fast high to the end of the wait, then low."""
    ramp = RAMP_NS * 1e-9
    wait = BIAS_WAIT_NS * 1e-9
    stop = wait + AFTER_NS * 1e-9
    lines = circuit(corner.vdd, ["vdd" if level else "0" for level in osc.bits(FINE, 10)], ramp)
    lines += fast_driver(f"pwl(0 0 {wait:.6e} 0 {wait + EDGE:.6e} {corner.vdd:.6g})")
    lines.append(OPTIONS)
    lines.append(".options method=trap")
    lines.append(f".tran 1p {stop:.6e} 0 {TMAX:.3e}")
    return "\n".join(lines)


def hot_corner(corner, temp=HOT):
    """The corner with its header's temperature replaced by temp, in a folder of its own."""
    text, count = re.subn(r"^\.temp .*$", f".temp {temp:g}", corner.header.read_text(), flags=re.M)
    if count != 1:
        raise spice.SimulationError(f"the corner header has {count} .temp lines")
    folder = corner.folder / "hot"
    folder.mkdir(exist_ok=True)
    header = folder / "header.spice"
    header.write_text(f"* {corner.name} at {temp:g} C\n" + text)
    return replace(corner, temp=temp, header=header, folder=folder)


def check_temperature(text, temp):
    """Raise unless every analysis in the log text ran at temp."""
    seen = [float(value) for value in _ANALYSIS_TEMP.findall(text)]
    if not seen:
        raise spice.SimulationError("the log names no analysis temperature")
    wrong = [value for value in seen if abs(value - temp) > 1e-6]
    if wrong:
        raise spice.SimulationError(f"an analysis ran at {wrong[0]:g} C, not {temp:g} C")


def currents(measures):
    """The ring current at each of POINTS, checked finite and positive."""
    found = {}
    for name, _, _ in POINTS:
        value = measures.get(f"i_{name}")
        if value is None:
            raise ValueError(f"operating point {name} is missing")
        if not np.isfinite(value) or value <= 0:
            raise ValueError(f"operating point {name} gives {value} A into the ring supply")
        found[name] = float(value)
    return found


def fine_code(zero, full):
    """Current of one fine code from the DAC current at fine 0 and at fine FINE_MAX."""
    if not (np.isfinite(zero) and np.isfinite(full)) or full <= zero:
        raise ValueError(f"the DACs give {full} A at fine {FINE_MAX} against {zero} A at fine 0")
    return (full - zero) / FINE_MAX


def settle_pct(at_wait, final):
    """Distance of the current at the end of the wait from its settled value, in percent."""
    if not (np.isfinite(at_wait) and np.isfinite(final)) or final <= 0:
        raise ValueError(f"settled current {final} A, {at_wait} A at the end of the wait")
    return abs(at_wait - final) / final * 100


def value_at(time, wave, when):
    """wave at when, interpolated; when must lie within the record."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.size < 2 or time.size != wave.size or not np.all(np.isfinite(wave)):
        raise ValueError("the record is empty, uneven or not finite")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time must increase strictly")
    if not time[0] <= when <= time[-1]:
        raise ValueError(f"{when:.4e} s lies outside the record, {time[0]:.4e} to {time[-1]:.4e} s")
    return float(np.interp(when, time, wave))


def mean_before(time, wave, when, span=MEAN_NS * 1e-9, least=MEAN_STEPS):
    """Mean of wave over the span ending at when, from its trapezoidal integral."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    start = when - span
    value_at(time, wave, start)
    value_at(time, wave, when)
    inside = (time > start) & (time < when)
    if np.count_nonzero(inside) < least:
        raise ValueError(f"{np.count_nonzero(inside)} time steps in the {span:.2e} s before {when:.4e} s, "
                         f"fewer than {least}")
    grid = np.concatenate(([start], time[inside], [when]))
    values = np.interp(grid, time, wave)
    return float(np.sum((values[1:] + values[:-1]) * np.diff(grid)) / 2 / span)


def bypass_fall(time, fast, level, after):
    """Time of the one fall of bias_fast through level later than after."""
    falls = measure.crossings(time, fast, level, "fall")
    falls = falls[falls > after]
    if falls.size != 1:
        raise ValueError(f"bias_fast falls {falls.size} times after {after:.3e} s, not once")
    return float(falls[0])


def bypass_step(time, current, fall, before=BEFORE_NS * 1e-9, after=STEP_AFTER_NS * 1e-9):
    """Change of the current from before ahead of the fall of bias_fast to after past it, each a window's mean."""
    return mean_before(time, current, fall + after) - mean_before(time, current, fall - before)


def operating_points(name, corner):
    """The operating points of POINTS at the corner, their run checked for the corner's temperature."""
    result = spice.run(name, point_deck(corner), corner, measures=point_measures(), steer=point_steer(corner))
    check_temperature(result.log.read_text(errors="replace"), corner.temp)
    return currents(result.measures), result


def main():
    corner = spice.corner()
    print(f"bias_start: corner {corner.name}, {corner.vdd:g} V, {corner.temp:g} C, rscale {corner.rscale:g}, "
          f"cscale {corner.cscale:g}, band {BAND} fine {FINE}, wait {BIAS_WAIT_NS:g} ns", flush=True)

    # operating points at the corner and at 125 C
    print("bias_start: operating points at the corner", flush=True)
    here, points = operating_points("bias_start_points", corner)
    code = fine_code(here["fine_zero"], here["fine_full"])
    print(f"bias_start: operating points at {HOT:g} C", flush=True)
    warm, hot_points = operating_points("bias_start_hot", hot_corner(corner))
    hot_code = fine_code(warm["fine_zero"], warm["fine_full"])

    # cold start with the bypass opening at the end of the wait
    print("bias_start: cold start", flush=True)
    start = spice.run("bias_start", start_deck(corner), corner,
                      waves=["i(vring)", "v(bias_fast)", "v(vdd)", "v(vbp)"], control=WAVE_DIGITS)
    check_temperature(start.log.read_text(errors="replace"), corner.temp)
    time = start.vectors["time"]
    current = start.vectors["i(vring)"]
    fall = bypass_fall(time, start.vectors["v(bias_fast)"], corner.vdd / 2, RAMP_NS * 1e-9)
    at_wait = mean_before(time, current, fall - BEFORE_NS * 1e-9)
    step = bypass_step(time, current, fall)

    # fall of the DAC gates' source-gate voltage and of vdd as the bypass opens
    shifts = {}
    for label, measures in (("", points.measures), ("_125", hot_points.measures)):
        gate = {name: measures[f"vdd_{name}"] - measures[f"vbp_{name}"] for name in ("bypassed", "filtered")}
        shifts[f"vsg_shift{label}_uv"] = (gate["bypassed"] - gate["filtered"]) * 1e6
        shifts[f"vdd_shift{label}_uv"] = (measures["vdd_bypassed"] - measures["vdd_filtered"]) * 1e6

    print(f"settle_pct = {settle_pct(at_wait, here['bypassed']):.5f}")
    print(f"bypass_step_codes = {abs(step) / code:.4f}")
    print(f"bypass_step_signed_codes = {step / code:.4f}")
    print(f"leak_codes_125 = {(warm['bypassed'] - warm['filtered']) / hot_code:.3f}")
    print(f"leak_codes = {(here['bypassed'] - here['filtered']) / code:.3f}")
    for key, value in shifts.items():
        print(f"{key} = {value:.2f}")
    print(f"i_dac_ua = {here['bypassed'] * 1e6:.4f}")
    print(f"i_dac_wait_ua = {at_wait * 1e6:.4f}")
    print(f"fine_code_na = {code * 1e9:.4f}")
    print(f"fine_code_125_na = {hot_code * 1e9:.4f}")
    print(f"fall_ns = {fall * 1e9:.4f}")
    print(f"cpu_s = {points.cpu_s + hot_points.cpu_s + start.cpu_s:.2f}")
    # an operating point counts as one step
    print(f"steps = {start.steps + 2 * len(POINTS)}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError, KeyError) as error:
        print(f"bias_start: FAILED: {error}", file=sys.stderr)
        sys.exit(1)
