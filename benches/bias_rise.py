#!/usr/bin/env python3
"""Band search from a running loop"""

import json
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

# One core: keep BLAS from starting threads of its own
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")

from bias_start import WAVE_DIGITS, check_temperature, fast_driver, mean_before  # noqa: E402
from ridal import blocks, closed, measure, osc, spice  # noqa: E402

# Tracking state at N = 16, typical: the codes the loop holds there
BAND = 18
FINE = 437
ICP = 16
# ring supply level near 4 GHz
RING_LEVEL = 0.43
SOURCE_OHM = 1.0

RISE_NS = 10.0
RECORD_NS = 700.0
BIN_NS = 2.0
BEFORE_NS = 5.0
TAIL_NS = 20.0
TMAX = 0.1e-9
EDGE = 50e-12
# times after the rise at which the DAC current is printed in fine codes
READ_NS = (30.0, 100.0, 200.0, 690.0)
# The tracking state's operating point fails at reltol 1e-5 and below, so the
# run takes 1e-4, about one fine code of the DAC current.
OPTIONS = ".options reltol=1e-4 vntol=1e-8"

# gain set of the logic bench at each corner
GAIN_SETS = {"tt": "typical", "slow": "low", "fast": "high"}
SEEDS = (20261221, 20261222)
TIMEOUT_US = 8.0


def circuit(corner, fine_nodes):
    """Bias, pump, prop and both DACs as the oscillator level wires them, the ring supply held.

    The DACs feed vdac and prop feeds vring, both held at RING_LEVEL, so
    that the DAC current is read apart. The pump conducts both ways at ICP
    into vp, which loads ibias as the idle pump does and gives every net a
    path to a rail below 0 C.
    """
    band = " ".join("vdd" if level else "0" for level in osc.bits(BAND, 5))
    icp = " ".join("vdd" if level else "0" for level in osc.bits(ICP, 5))
    return [
        "* supply through its source resistance",
        f"Vsupply supply 0 {corner.vdd:.6g}",
        f"Rsource supply vdd {SOURCE_OHM}",
        "",
        "* bias, pump and prop",
        "Xbias bias_fast ibias vbp vbg vpref vdd 0 bias",
        f"Xpump vdd vdd {icp} vdd vp ibias vdd 0 pump",
        "Xprop vp vpref vring vbg vdd 0 prop",
        "",
        "* both DACs into their own held supply",
        f"Xband {band} vbp vdac vdd 0 dac_band",
        f"Xfine {' '.join(fine_nodes)} vbp vdac vdd 0 dac_fine",
        f"Vdac vdac 0 {RING_LEVEL}",
        f"Vring vring 0 {RING_LEVEL}",
        "",
        "* wire loads of the oscillator level",
        "Cvp vp 0 {0.15f*wire}",
        "Cvring vring 0 {0.15f*wire}",
        "Cvdac vdac 0 {0.15f*wire}",
        "Cibias ibias 0 {0.15f*wire}",
        "Cvbp vbp 0 {0.15f*wire}",
        "Cvbg vbg 0 {0.15f*wire}",
        "Cvpref vpref 0 {0.15f*wire}",
        "Cfast bias_fast 0 {0.15f*wire}",
    ]


def code_deck(corner):
    """DC deck of the tracking state with the fine bits on sources that code_steer alters."""
    lines = circuit(corner, [f"fine{index}" for index in range(10)])
    lines += fast_driver(f"{corner.vdd:.6g}")
    lines.append(f".options {spice.shunt(corner)}")
    for index, level in enumerate(osc.bits(FINE, 10)):
        lines.append(f"Vfine{index} fine{index} 0 {corner.vdd * level:.6g}")
    return "\n".join(lines)


def code_steer(corner):
    """Operating points at fine 0 and fine 1023, bias_fast low."""
    lines = []
    for label, fine in (("zero", 0), ("full", 1023)):
        for index, level in enumerate(osc.bits(fine, 10)):
            lines.append(f"alter vfine{index} dc = {corner.vdd * level:.6g}")
        lines += ["op", f"let i_{label} = i(vdac)", f"print i_{label}"]
    return lines


def rise_deck(corner):
    """Transient from the tracking state's operating point, bias_fast raised at RISE_NS."""
    rise = RISE_NS * 1e-9
    stop = rise + (RECORD_NS + BEFORE_NS) * 1e-9
    lines = circuit(corner, ["vdd" if level else "0" for level in osc.bits(FINE, 10)])
    lines += fast_driver(f"pwl(0 {corner.vdd:.6g} {rise:.6e} {corner.vdd:.6g} {rise + EDGE:.6e} 0)")
    lines.append(OPTIONS)
    lines.append(f".options method=trap {spice.shunt(corner)}")
    lines.append(f".tran 1p {stop:.6e} 0 {TMAX:.3e}")
    return "\n".join(lines)


def rise_table(time, current, rise, record=RECORD_NS * 1e-9, bin_s=BIN_NS * 1e-9, before=BEFORE_NS * 1e-9):
    """The settled current before rise and the relative change of each bin after it.

    Returns (settled, [(start of bin after rise, mean change over settled), ...]).
    """
    settled = mean_before(time, current, rise, span=before)
    if not settled > 0:
        raise ValueError(f"settled DAC current {settled} A before the rise")
    bins = int(round(record / bin_s))
    if bins < 1:
        raise ValueError("the record is shorter than one bin")
    table = []
    for index in range(bins):
        start = rise + index * bin_s
        value = mean_before(time, current, start + bin_s, span=bin_s, least=2)
        table.append((index * bin_s, (value - settled) / settled))
    return settled, table


def line_tau(corner):
    """Time constant of the DAC gate line's filter, Rf Cf of bias at the corner."""
    text = corner.netlist.read_text()
    params = {"rscale": corner.rscale, "cscale": corner.cscale, "wire": corner.wire}
    resistance, _ = blocks.element_value(text, "bias", "Rf", params)
    capacitance, _ = blocks.element_value(text, "bias", "Cf", params)
    if not (resistance > 0 and capacitance > 0):
        raise ValueError(f"bias: Rf = {resistance:g}, Cf = {capacitance:g}")
    return resistance * capacitance


def search_cases(line):
    """Band searches from a running loop, each with the gate line's answer to bias_fast."""
    cases = []
    for seed in SEEDS:
        for ratio_from, ratio_to in ((16, 12), (10, 14)):
            cases.append({"name": f"change_{ratio_from}_{ratio_to}_{seed}", "kind": "relock", "ratio": ratio_from,
                          "ratio_to": ratio_to, "expect_search": True, "limit_us": TIMEOUT_US,
                          "timeout_us": TIMEOUT_US, "seed": seed, "line": line})
        cases.append({"name": f"lost_lock_16_{seed}", "kind": "recover", "ratio": 16, "offset_hz": -8e6,
                      "limit_us": TIMEOUT_US, "timeout_us": TIMEOUT_US, "seed": seed, "line": line})
    return cases


def search_time(result):
    """Time from the ratio change or the release of the fine DAC to settled lock, in us, or None."""
    if result.get("timed_out"):
        return None
    return result.get("relock_us", result.get("lock_us"))


def main():
    corner = spice.corner()
    print(f"bias_rise: corner {corner.name}, {corner.vdd:g} V, {corner.temp:g} C, rscale {corner.rscale:g}, "
          f"cscale {corner.cscale:g}, band {BAND}, fine {FINE}, icp {ICP}", flush=True)

    # fine code current in the tracking state
    print("bias_rise: operating points at fine 0 and 1023", flush=True)
    points = spice.run("bias_rise_codes", code_deck(corner), corner, measures=["i_zero", "i_full"],
                       steer=code_steer(corner))
    check_temperature(points.log.read_text(errors="replace"), corner.temp)
    code_a = (points.measures["i_full"] - points.measures["i_zero"]) / 1023
    if not code_a > 0:
        raise ValueError(f"fine code current {code_a} A")

    # bias_fast raised from the tracking state
    print("bias_rise: bias_fast raised from tracking", flush=True)
    run = spice.run("bias_rise", rise_deck(corner), corner, waves=["i(vdac)", "v(bias_fast)", "v(vbp)"],
                    control=WAVE_DIGITS)
    check_temperature(run.log.read_text(errors="replace"), corner.temp)
    time = run.vectors["time"]
    current = run.vectors["i(vdac)"]
    rises = measure.crossings(time, run.vectors["v(bias_fast)"], corner.vdd / 2, "rise")
    if rises.size != 1:
        raise ValueError(f"bias_fast rises {rises.size} times, not once")
    rise = float(rises[0])
    settled, table = rise_table(time, current, rise)
    for after in READ_NS:
        value = mean_before(time, current, rise + after * 1e-9, span=1e-9)
        print(f"bias_rise: {after:g} ns after the rise: {(value - settled) / code_a:+.1f} fine codes", flush=True)
    tail = mean_before(time, current, time[-1], span=TAIL_NS * 1e-9)
    (corner.folder / "bias_rise_table.json").write_text(json.dumps({"settled_a": settled, "code_a": code_a,
                                                                     "table": table}))

    # searches on the logic bench's plant with this answer
    if corner.name not in GAIN_SETS:
        raise ValueError(f"no logic gain set for corner {corner.name}")
    gains = closed.logic_gains()[GAIN_SETS[corner.name]]
    line = {"table": table, "tau_s": line_tau(corner)}
    cases = search_cases(line)
    print(f"bias_rise: {len(cases)} searches on the {GAIN_SETS[corner.name]} gain set", flush=True)
    results = closed.run_batch("searches", gains, corner.folder / "closed", cases)
    unlocked = 0
    times = []
    for case in cases:
        result = results[case["name"]]
        taken = search_time(result)
        if not result.get("passed"):
            unlocked += 1
        else:
            times.append(taken)
        shown = ", ".join(f"{key} {result[key]}" for key in ("band", "icp", "cal_fail") if key in result)
        print(f"bias_rise: {case['name']}: {'PASS' if result.get('passed') else 'MISS'}, lock {taken} us, {shown}",
              flush=True)
        for miss in result.get("misses", []):
            print(f"bias_rise:     {miss}", flush=True)

    print(f"unlocked_cases = {unlocked}")
    if times:
        print(f"search_lock_us = {max(times):.3f}")
    print(f"dac_ua = {settled * 1e6:.3f}")
    print(f"fine_code_na = {code_a * 1e9:.4f}")
    print(f"dip_codes = {min(value for _, value in table) * settled / code_a:.1f}")
    print(f"tail_codes = {(tail - settled) / code_a:.2f}")
    print(f"cpu_s = {spice.process_cpu_s():.2f}")
    print(f"steps = {run.steps + 2}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, closed.ClosedError, blocks.BlockError, ValueError, KeyError) as error:
        print(f"bias_rise: FAILED: {error}", file=sys.stderr)
        sys.exit(1)
