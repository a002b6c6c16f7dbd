#!/usr/bin/env python3
"""Whole loop on transistors."""

import csv
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import numpy as np

from ridal import cosim, measure, osc, spice

REF_PERIOD = 4e-9
CYCLES = 64
SETTLED = 32
START_ERROR = 100e-12
PRE_STOP = 17e-9
SETTLE = 1e-9
REF_EDGE = 30e-12
RING_SUPPLY = 0.43
MAX_STEP = 2e-12

# proportional path at typical, from the pfd_pump and prop benches
PUMP_UNIT = 2.66e-6
PROP_GM = 974e-6
PROP_R = 5e3
ALPHA = 0.18


def pump_code(kring, target):
    # alpha = Kring * gm * Icp * R / f_out
    current = ALPHA * target / (kring * PROP_GM * PROP_R)
    return int(min(max(round(current / PUMP_UNIT), 1), 31))


def bias_point(corner, codes):
    """Operating point of bias, pump, prop and both DACs at the preset codes, as .ic lines."""
    levels = []
    for name, width in (("band", 5), ("fine", 10)):
        for bit in range(width):
            level = corner.vdd if codes[name] >> bit & 1 else 0.0
            levels.append(f"v{name}{bit} {name}{bit} 0 {level}")
    body = "\n".join(levels) + f"""
vdd vdd 0 {{vdd}}
vring vring 0 {RING_SUPPLY}
xbias ibias vbp vbg vpref vdd 0 bias
xpump 0 0 0 0 0 0 0 0 vp ibias vdd 0 pump
xprop vp vpref vring vbg vdd 0 prop
xband band0 band1 band2 band3 band4 vbp vring vdd 0 dac_band
xfine fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 vbp vring vdd 0 dac_fine
.op
"""
    result = spice.run("lock_bias", body, corner, control=["print all"])

    # every net of these blocks but the codes and the ring supply
    point = {}
    for line in result.log.read_text(errors="replace").splitlines():
        hit = re.match(r"^\s*([a-z][\w.]*)\s*=\s*([-+0-9.e]+)\s*$", line, re.I)
        if not hit or "#" in line:
            continue
        node = hit.group(1).lower()
        if node in ("vdd", "vring") or re.fullmatch(r"(band|fine)\d", node):
            continue
        if node.split(".")[0] in ("xbias", "xpump", "xprop", "xband", "xfine") or "." not in node:
            point[node] = float(hit.group(2))
    if not {"vbp", "vbg", "vpref", "vp", "ibias"} <= set(point):
        raise spice.SimulationError(f"lock_bias: bias voltages missing from {result.log}")
    lines = [f".ic v(xpll.{node})={value:.5f}" for node, value in sorted(point.items())]
    return "\n".join(lines), point, result


def deck(corner, ref_delay, reset_release, stop, lines, start, measure_power=True):
    vdd = corner.vdd
    high = REF_PERIOD / 2 - REF_EDGE
    return f"""
* supply and reference: 50 ohm source with 30 ps edges and a pad load
vdd vdd 0 {{vdd}}
vref refsrc 0 pulse(0 {vdd} {ref_delay:.6e} {REF_EDGE} {REF_EDGE} {high:.6e} {REF_PERIOD})
rref refsrc ref 50
cref ref 0 20f

* the IP
xpll ref band0 band1 band2 band3 band4
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9
+ icp0 icp1 icp2 icp3 icp4 cp_en p0 p1 p2 p3 s0 s1 s2
+ ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 clk_div8 state0 state1 state2 state3
+ fb bb refb vdd 0 pll

* logic, co-simulated
vrst rst_n 0 pwl(0 0 {reset_release:.9e} 0 {reset_release + 20e-12:.9e} {vdd})
{lines}

* start from the bias point, the ring off its symmetric point
{start}
.ic v(vdd)={vdd} v(xpll.r0)=0 v(xpll.r4)={vdd}
.options method=trap
.tran 1p {stop:.6e} 0 {MAX_STEP} uic
""" + (f".meas tran ivdd avg i(vdd) from={stop - SETTLED * REF_PERIOD:.6e} to={stop:.6e}\n" if measure_power else "")


def start_conditions(corner, target):
    """Preset codes from short oscillator runs, aimed again from a free run of the whole loop.

    Returns the codes, the fb edges of the last free run, its co-simulation lines,
    the bias point's .ic lines, its ring frequency, and the CPU seconds and steps spent.
    """
    ratio = corner.ratio
    cpu = 0.0
    steps = 0
    includes = [Path("spice/pll.sp")]

    def presets(aim, name):
        found = osc.find_code(corner, aim, name=name)
        codes = {"band": found["band"], "fine": found["fine"],
                 "icp": pump_code(found["kring_hz_per_a"], target)}
        print(f"{name}: band {codes['band']} fine {codes['fine']} icp {codes['icp']}, "
              f"{found['f_hz'] / 1e9:.4f} GHz in the oscillator bench for {aim / 1e9:.4f} GHz, "
              f"Kring {found['kring_hz_per_a'] / 1e12:.2f} MHz/uA", flush=True)
        return codes, found

    def free_run(codes, name):
        # whole loop with reset held: the ring runs free at the preset codes
        start, point, result = bias_point(corner, codes)
        print(f"{name}: bias point vbp {point['vbp']:.4f} vpref {point['vpref']:.4f} V, "
              f"{len(point)} nets from the operating point", flush=True)
        lines = "\n".join(cosim.spice_lines(corner.folder, codes["band"], codes["fine"], codes["icp"],
                                            ratio, corner.vdd, supply=("vdd", "0")))
        run = spice.run(name, deck(corner, 1.0, 1.0, PRE_STOP, lines, start, False), corner,
                        waves=["v(fb)"], includes=includes)
        edges = measure.crossings(run.vectors["time"], run.vectors["v(fb)"], corner.vdd / 2, "rise")
        edges = edges[edges > SETTLE]
        if len(edges) < 2:
            raise spice.SimulationError(f"{name}: {len(edges)} fb edges after {SETTLE * 1e9:.1f} ns, 2 needed")
        # the first period still holds the start-up
        frequency = ratio / (edges[-1] - edges[-2])
        print(f"{name}: fb edges at {', '.join(f'{t * 1e9:.3f}' for t in edges)} ns, "
              f"ring at {frequency / 1e9:.4f} GHz", flush=True)
        return edges, frequency, lines, start, run

    # the transconductor current and the loop's loads move the ring, so aim the codes again once
    codes, found = presets(target, "lock_find")
    cpu += found["cpu_s"]
    steps += found["steps"]
    edges, frequency, lines, start, run = free_run(codes, "lock_free")
    cpu += run.cpu_s
    steps += run.steps
    codes, found = presets(target * found["f_hz"] / frequency, "lock_refind")
    cpu += found["cpu_s"]
    steps += found["steps"]
    edges, frequency, lines, start, run = free_run(codes, "lock_pre")
    cpu += run.cpu_s
    steps += run.steps
    return codes, edges, lines, start, frequency, cpu, steps


def main():
    corner = spice.corner()
    target = corner.ratio / REF_PERIOD
    includes = [Path("spice/pll.sp")]
    codes, edges, lines, start, frequency, cpu, steps = start_conditions(corner, target)
    print(f"preset_error_mhz = {(frequency - target) / 1e6:.2f}")

    # place the reference 100 ps ahead of the second fb edge, release reset after the first
    first_ref = edges[1] - START_ERROR
    while first_ref - REF_PERIOD > REF_EDGE:
        first_ref -= REF_PERIOD
    release = edges[0] + 0.1e-9
    print(f"first ref edge at {first_ref * 1e9:.3f} ns, reset released at {release * 1e9:.3f} ns", flush=True)

    # the locking run
    stop = first_ref + CYCLES * REF_PERIOD + REF_PERIOD / 4
    run = spice.run("lock", deck(corner, first_ref, release, stop, lines, start), corner,
                    measures=["ivdd"], waves=["v(refb)", "v(fb)", "v(xpll.vp)", "v(xpll.vring)"],
                    includes=includes)
    cpu += run.cpu_s
    steps += run.steps

    # time error at the PFD inputs, cycle by cycle
    time = run.vectors["time"]
    ref_edges = measure.crossings(time, run.vectors["v(refb)"], corner.vdd / 2, "rise")
    fb_edges = measure.crossings(time, run.vectors["v(fb)"], corner.vdd / 2, "rise")
    ref_edges = ref_edges[ref_edges > release]
    fb_edges = fb_edges[fb_edges > release]
    error = measure.time_error(ref_edges, fb_edges)
    if len(error) < CYCLES - 4:
        raise spice.SimulationError(f"only {len(error)} cycles paired of {CYCLES}")
    tail = error[-SETTLED:]
    with open(corner.folder / "lock_error.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["cycle", "ref_ns", "error_ps"])
        # each fb edge with the reference edge it pairs with
        for index, (edge, value) in enumerate(zip(fb_edges, error)):
            writer.writerow([index, f"{(edge - value) * 1e9:.4f}", f"{value * 1e12:.3f}"])

    power = -run.measures["ivdd"] * corner.vdd
    print(f"initial_error_ps = {error[0] * 1e12:.2f}")
    print(f"mean_error_ps = {np.mean(tail) * 1e12:.3f}")
    print(f"lock_pp_ps = {measure.peak_to_peak(tail) * 1e12:.3f}")
    print(f"power_mw = {power * 1e3:.3f}")
    print(f"band = {codes['band']}")
    print(f"fine = {codes['fine']}")
    print(f"icp = {codes['icp']}")
    print(f"cpu_s = {cpu:.1f}")
    print(f"steps = {steps}")


if __name__ == "__main__":
    main()
