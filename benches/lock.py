#!/usr/bin/env python3
"""Whole loop on transistors."""

import csv
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import numpy as np

from ridal import cosim, measure, osc, spice
from ridal.loop import chain_start

REF_PERIOD = 4e-9
# The 32 cycles judged must start after the decay from 100 ps, below about
# 3.5 ps. With the stiff vpref, alpha = 0.18 decays by about 0.82 a cycle and
# gets there by cycle 17, so the run takes 49 cycles. The soft vpref decayed
# by 0.70 to 0.72 and needed 44. Check decay_per_cycle after a run.
CYCLES = 49
SETTLED = 32
TAIL = 16
START_ERROR = 100e-12
LEAD_IN = 8e-9
RELEASE_DELAY = 0.1e-9
REF_EDGE = 30e-12
MAX_STEP = 2e-12
SIGN_DELAY = 1e-9

# the DAC gate line's hold through the start, well before the first fb edge
PIN_RELEASE = 2e-9
PIN_EDGE = 20e-12

INCLUDES = [Path("spice/oscillator.sp"), Path("spice/pll.sp")]

# proportional path at typical
# PUMP_UNIT is the pfd_pump bench's unit current and PROP_GM the tracking
# bench's gm, both read against the stiff vpref. PROP_R is vp's impedance at
# 1 MHz in the vpref bench, R plus what is left of vpref's own.
PUMP_UNIT = 2.522e-6
PROP_GM = 1480e-6
PROP_R = 5012
ALPHA = 0.18

# deck nets into the logic, in the order of cosim.INPUTS
LOGIC_INPUTS = ("refb", "fb", "bb", "clk_div8", "state0", "state1", "state2", "state3", "rst_n")


def pump_code(kring, target):
    # alpha = Kring * gm * Icp * R / f_out
    current = ALPHA * target / (kring * PROP_GM * PROP_R)
    return int(min(max(round(current / PUMP_UNIT), 1), 31))


def alpha_at(code, kring, target):
    """alpha that the proportional path's figures give at a pump code."""
    return kring * PROP_GM * code * PUMP_UNIT * PROP_R / target


def decay_per_cycle(error, skip=1):
    """Ratio of successive time errors, fitted before the first zero crossing.

    The first skip cycles are left out, because the pump comes on during the
    first pulse and may miss part of it. The fit is the least-squares d of
    e[k+1] = d * e[k] over the cycles left.
    """
    error = np.asarray(error, dtype=float)
    if error.size < skip + 3:
        raise ValueError(f"decay_per_cycle: {error.size} cycles, {skip + 3} needed")
    signs = np.sign(error)
    crossing = np.flatnonzero(signs[skip:] != signs[skip])
    end = skip + (int(crossing[0]) if crossing.size else error.size - skip)
    before = error[skip:end]
    if before.size < 3:
        raise ValueError(f"decay_per_cycle: {before.size} cycles before the first zero crossing, 3 needed")
    return float(np.dot(before[:-1], before[1:]) / np.dot(before[:-1], before[:-1]))


def cycle_means(edges, time, wave):
    """Mean of wave over each cycle from one edge to the next."""
    means = []
    for opens, closes in zip(edges[:-1], edges[1:]):
        inside = (time >= opens) & (time <= closes)
        if inside.sum() < 2:
            raise ValueError(f"no samples between {opens:.4e} and {closes:.4e} s")
        means.append(np.trapezoid(wave[inside], time[inside]) / (time[inside][-1] - time[inside][0]))
    return np.array(means)


def start_level(start, net="xpll.xosc.vbp"):
    """The value that the .ic lines give one net."""
    found = re.findall(rf"^\.ic v\({re.escape(net)}\)=([-+0-9.e]+)\s*$", start, re.M)
    if len(found) != 1:
        raise spice.SimulationError(f"the loop's start gives {net} {len(found)} values, not one")
    return float(found[0])


def deck(corner, lines, start, stop, held=False):
    """The loop with its reference parked and reset held until steer() places and releases them."""
    vdd = corner.vdd
    reset = "0" if held else f"pulse(0 {vdd} 1 20p 20p 1 2)"
    vbp = start_level(start)
    return f"""
* supply, and the reference through 50 ohm with 30 ps edges and a pad load
* vclear adds one pulse that clears the PFD before the first regular edge
vdd vdd 0 {{vdd}}
vref refsrc refclear 0
vclear refclear 0 0
rref refsrc ref 50
cref ref 0 20f

* the IP
xpll ref band0 band1 band2 band3 band4
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9
+ icp0 icp1 icp2 icp3 icp4 cp_en bias_hold p0 p1 p2 p3 s0 s1 s2
+ ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 clk_div8 state0 state1 state2 state3
+ fb bb refb vdd 0 pll
{chr(10).join(osc.next_stage("vdd", "0"))}

* bias line in tracking
* The run starts in tracking from the filtered bias point, so the bias
* block's bias_fast is held low. ctrl's bias_fast, high while reset is
* held before the first reference edge, would close the bypass then and
* leave its transient on the 25 us filter; its level is read on its own net
* instead.
vhold bias_hold 0 0

* logic, co-simulated, in reset until steer() releases it
vrst rst_n 0 {reset}
{lines}

* DAC gate line held at its start value through the start
* With uic, every net without an ideal capacitor leaves its .ic value in the
* first step and returns within about 50 ps, and that move kicked the line
* by 0.16 mV at tt, which its 25 us filter keeps through any run. A switch
* holds the line until PIN_RELEASE and then leaves it through 1e15 ohm.
vpin pin 0 {vbp:.6f}
vpinctl pin_control 0 pwl(0 1 {PIN_RELEASE:.3e} 1 {PIN_RELEASE + PIN_EDGE:.3e} 0)
spin xpll.xosc.vbp pin pin_control 0 pin_switch
.model pin_switch sw vt=0.5 vh=0 ron=1 roff=1e15

* start from the chain's operating point, the ring off its symmetric point
{start}
.ic v(vdd)={vdd} v(xpll.xosc.r0)=0 v(xpll.xosc.r4)={vdd}
.options method=trap
.tran 1p {stop:.6e} 0 {MAX_STEP} uic
"""


def steer(corner, fb_period, error):
    """Control lines: run to the first real rising fb edge, then place the reference and release reset.

    That edge leaves DN set in the PFD, so a pulse right after it clears the PFD
    while the pump is still off. The first regular reference edge comes error
    ahead of the next fb edge, predicted from fb_period. The pump comes on at the
    second clk_div8 edge after the release, so it may miss part of the first pulse.
    """
    vdd = corner.vdd
    half = vdd / 2
    high = REF_PERIOD / 2 - REF_EDGE
    lines = []
    # the glitch at the start, its fall, then the first real edge
    for crossing in (">", "<", ">"):
        lines += [f"stop when v(fb) {crossing} {half}", "resume" if lines else "run", "delete all"]
    lines += [
        "let last = length(time) - 1",
        f"let edge = time[last - 1] + ({half} - v(fb)[last - 1]) * (time[last] - time[last - 1])"
        " / (v(fb)[last] - v(fb)[last - 1])",
        f"let first = edge + {fb_period - error:.6e} - {REF_EDGE / 2:.3e}",
        f"let clear = time[last] + {REF_EDGE:.3e}",
        "let clearwidth = (first - clear) / 2",
        f"let release = clear + {RELEASE_DELAY:.3e}",
        "print edge first clear release",
        f"alter vref pulse = [ 0 {vdd} $&first {REF_EDGE} {REF_EDGE} {high:.6e} {REF_PERIOD} ]",
        f"alter vclear pulse = [ 0 {vdd} $&clear {REF_EDGE} {REF_EDGE} $&clearwidth 1 ]",
        f"alter vrst pulse = [ 0 {vdd} $&release 20p 20p 1 2 ]",
        "resume",
    ]
    return lines


def start_conditions(corner, target):
    """Preset codes from the oscillator chain, and the loop's start from the chain's operating point there.

    Returns the codes, the chain's frequency at them, the co-simulation lines, the
    .ic lines, and the CPU seconds and steps spent.
    """
    found = osc.find_code(corner, target, name="lock_find")
    codes = {"band": found["band"], "fine": found["fine"], "icp": pump_code(found["kring_hz_per_a"], target),
             "kring": found["kring_hz_per_a"], "fine_step": found["fine_step_hz"]}
    print(f"lock_find: band {codes['band']} fine {codes['fine']} icp {codes['icp']}, "
          f"{found['f_hz'] / 1e9:.5f} GHz predicted in the oscillator chain for {target / 1e9:.5f} GHz "
          f"({found['f_read_hz'] / 1e9:.5f} GHz read at fine {found['fine_read']}), "
          f"Kring {found['kring_hz_per_a'] / 1e12:.3f} MHz/uA", flush=True)
    start, point, result = chain_start(corner, codes, "lock_start")
    print(f"lock_start: vbp {point['xosc.vbp']:.6f} vpref {point['vpref']:.6f} vring {point['vring']:.4f} V, "
          f"{len(start.splitlines())} nets from the chain's operating point", flush=True)
    lines = preset_lines(corner, codes)
    return codes, found["f_hz"], lines, start, found["cpu_s"] + result.cpu_s, found["steps"] + result.steps


def preset_lines(corner, codes, track=False, monitor=None):
    """Co-simulation lines of the logic at the preset codes, in geared acquisition or in tracking.

    monitor = (mon_win, mon_min, mon_max) brings the monitor's reading out
    on nets of its own (cosim.spice_lines).
    """
    return "\n".join(cosim.spice_lines(corner.folder, codes["band"], codes["fine"], codes["icp"], corner.ratio,
                                       corner.vdd, inputs=LOGIC_INPUTS, supply=("vdd", "0"), track=track,
                                       monitor=monitor))


def released(run, corner, name):
    """Reference and fb edges from the first regular reference edge that steer() placed."""
    text = run.log.read_text(errors="replace")
    placed = {}
    for key in ("clear", "first"):
        hit = re.search(rf"^{key}\s*=\s*([-+0-9.e]+)", text, re.M | re.I)
        if not hit:
            raise spice.SimulationError(f"{name}: the run never placed its reference (see {run.log})")
        placed[key] = float(hit.group(1))
    time = run.vectors["time"]
    ref_edges = measure.crossings(time, run.vectors["v(refb)"], corner.vdd / 2, "rise")
    fb_edges = measure.crossings(time, run.vectors["v(fb)"], corner.vdd / 2, "rise")
    ref_edges = ref_edges[ref_edges > (placed["clear"] + placed["first"]) / 2]
    return placed["first"], ref_edges, fb_edges[fb_edges > placed["first"] - REF_PERIOD / 2]


def main():
    corner = spice.corner()
    target = corner.ratio / REF_PERIOD
    codes, f_chain, lines, start, cpu, steps = start_conditions(corner, target)
    print(f"preset_error_mhz = {(f_chain - target) / 1e6:.3f}", flush=True)

    fb_period = corner.ratio / f_chain

    # the locking run
    stop = LEAD_IN + CYCLES * REF_PERIOD + REF_PERIOD / 2
    run = spice.run("lock", deck(corner, lines, start, stop), corner,
                    waves=["v(refb)", "v(fb)", "v(bb)", "i(vdd)", "v(xpll.vp)", "v(xpll.vpref)", "v(xpll.vring)"],
                    includes=INCLUDES, steer=steer(corner, fb_period, START_ERROR))
    cpu += run.cpu_s
    steps += run.steps
    first, ref_edges, fb_edges = released(run, corner, "lock")
    print(f"lock: first regular reference edge at {first * 1e9:.3f} ns, {len(fb_edges)} fb edges from it",
          flush=True)

    # time error at the PFD inputs, cycle by cycle
    error = measure.time_error(ref_edges, fb_edges)
    if len(error) < SETTLED + 4:
        raise spice.SimulationError(f"only {len(error)} cycles paired, {SETTLED + 4} needed")
    # Leave out the decay figure alone, not the whole run, when its fit fails.
    try:
        decay = decay_per_cycle(error)
    except ValueError as failure:
        print(f"lock: no decay_per_cycle: {failure}", flush=True)
        decay = None

    # average vp and vpref over each cycle from its reference edge
    time = run.vectors["time"]
    starts = np.append(fb_edges[:len(error)] - error, fb_edges[len(error) - 1] - error[-1] + REF_PERIOD)
    starts = starts[starts <= time[-1]]
    vp = cycle_means(starts, time, run.vectors["v(xpll.vp)"])
    vpref = cycle_means(starts, time, run.vectors["v(xpll.vpref)"])
    with open(corner.folder / "lock_error.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["cycle", "ref_ns", "error_ps", "vp_mv", "vpref_mv"])
        for index, (edge, value) in enumerate(zip(fb_edges, error)):
            levels = [f"{vp[index] * 1e3:.3f}", f"{vpref[index] * 1e3:.3f}"] if index < len(vp) else ["", ""]
            writer.writerow([index, f"{(edge - value) * 1e9:.4f}", f"{value * 1e12:.3f}", *levels])

    # detector signs a nanosecond after each of the last fb edges
    late, early = measure.sign_counts(fb_edges[len(error) - TAIL:len(error)] + SIGN_DELAY, time,
                                      run.vectors["v(bb)"], corner.vdd / 2)

    # supply power over the cycles judged
    paired = fb_edges[:len(error)]
    opens, closes = paired[-SETTLED - 1], paired[-1]
    inside = (time >= opens) & (time <= closes)
    power = -np.trapezoid(run.vectors["i(vdd)"][inside], time[inside]) / (closes - opens) * corner.vdd

    print(f"cycles = {len(error)}")
    print(f"initial_error_ps = {error[0] * 1e12:.2f}")
    if decay is not None:
        print(f"decay_per_cycle = {decay:.4f}")
    print(f"alpha_set = {alpha_at(codes['icp'], codes['kring'], target):.4f}")
    print(f"vpref_swing_mv = {(np.max(vpref) - np.min(vpref)) * 1e3:.3f}")
    print(f"mean_error_ps = {np.mean(error[-TAIL:]) * 1e12:.3f}")
    print(f"signs_late = {late}")
    print(f"signs_early = {early}")
    print(f"signs_fewer = {min(late, early)}")
    print(f"lock_pp_ps = {measure.peak_to_peak(error, last=SETTLED) * 1e12:.3f}")
    print(f"power_mw = {power * 1e3:.3f}")
    print(f"band = {codes['band']}")
    print(f"fine = {codes['fine']}")
    print(f"icp = {codes['icp']}")
    print(f"cpu_s = {cpu:.1f}")
    print(f"steps = {steps}")


if __name__ == "__main__":
    main()
