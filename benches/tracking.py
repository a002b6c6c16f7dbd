#!/usr/bin/env python3
"""Proportional gain against fine DAC gain"""

import re
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from ridal import spice  # noqa: E402
from ridal.osc import LEVEL, instance, next_stage  # noqa: E402
from pfd_pump import crossings, transient, window_mean  # noqa: E402

# operating point near 4 GHz at typical
BAND = 23
FINE_LOW = 256
FINE_HIGH = 768
ICP_CODE = 16
OFFSET = 0.02
R_NOMINAL = 5e3

# typical corner of the specification, used as the reference of the tracking figure
TYPICAL = {"model": "TT", "temp": 25.0, "vdd": 0.7, "rscale": 1.0, "cscale": 1.0}

# segments of the ring run: (fine, vp offset, cp_en); the first one only settles and
# is long, because a run started from the 25 C state needs about 10 ns to settle vpref
FIRST = 10e-9
SEGMENT = 2.5e-9
PLAN = [(FINE_LOW, 0.0, 0), (FINE_LOW, 0.0, 1), (FINE_LOW, -OFFSET, 0),
        (FINE_LOW, OFFSET, 0), (FINE_HIGH, 0.0, 0)]
SETTLE = 1e-9

# quiet time of the transconductor runs before the vp steps or the held UP
REST = 20e-9

# the ring deck stops with a too-small step at 2 ps and above
STEP_LIMITS = (1e-12, 0.5e-12)


def driver(name, node, points, vdd):
    """Own inverter driving node from a PWL of its complement, a real code edge."""
    text = " ".join(f"{time:.6e} {vdd * (1 - level):.4f}" for time, level in points)
    return (f"V{name} {name}_in 0 PWL({text})\n"
            f"N{name}n {node} {name}_in 0 0 nmos_rvt l=20n nfin=1\n"
            f"N{name}p {node} {name}_in vdd vdd pmos_rvt l=20n nfin=1\n"
            f"C{name} {node} 0 {{0.15f*wire}}")


def begin(index):
    """Start time of a segment."""
    return 0.0 if index == 0 else FIRST + (index - 1) * SEGMENT


def steps_of(values):
    """PWL points of a 0/1 level changing at segment boundaries with 20 ps edges."""
    points = [(0.0, values[0])]
    for index in range(1, len(values)):
        if values[index] != values[index - 1]:
            time = begin(index)
            points += [(time, values[index - 1]), (time + 20e-12, values[index])]
    return points


def ring_deck(corner):
    """The oscillator level with UP held and cp_en stepped, vp forced around vpref."""
    vdd = corner.vdd
    lines = [
        f"Vdd vdd 0 {vdd}",
        f".include {LEVEL}",
        *instance("up", "en", "vdd"),
        *next_stage("vdd", "0"),
        f".ic v(xosc.r0)=0 v(xosc.r4)={vdd}",
        f"Vup up 0 {vdd}",
    ]

    # vp held at vpref plus an offset, pump current read in the source
    offsets = [segment[1] for segment in PLAN]
    points = [(0.0, offsets[0])]
    for index in range(1, len(PLAN)):
        time = begin(index)
        points += [(time, offsets[index - 1]), (time + 20e-12, offsets[index])]
    lines.append("Evp vpf 0 vpref 0 1")
    lines.append("Voff vp vpf PWL(" + " ".join(f"{t:.6e} {v:.4f}" for t, v in points) + ")")

    # codes
    for k in range(5):
        lines.append(driver(f"b{k}", f"band{k}", steps_of([(BAND >> k) & 1] * len(PLAN)), vdd))
        lines.append(driver(f"i{k}", f"icp{k}", steps_of([(ICP_CODE >> k) & 1] * len(PLAN)), vdd))
    for k in range(10):
        lines.append(driver(f"f{k}", f"fine{k}", steps_of([(segment[0] >> k) & 1 for segment in PLAN]), vdd))
    lines.append(driver("en", "en", steps_of([segment[2] for segment in PLAN]), vdd))
    lines.append(f".options method=trap {spice.shunt(corner)}")
    stop = begin(len(PLAN))
    return "\n".join(lines), stop


def prop_deck(corner, vring, held):
    """Bias, pump and prop with vring held; vp forced in steps, or free under a held UP.

    Both start with REST of quiet. A start from the 25 C state slews vpref on its 2 pF for
    about 10 ns, and the gm reference follows, so the rest is twice that.
    """
    vdd = corner.vdd
    lines = [
        f"Vdd vdd 0 {vdd}",
        "Xbias 0 ibias vbp vbg vpref vdd 0 bias",
        "Xprop vp vpref vring vbg vdd 0 prop",
        f"Vring vring 0 {vring:.5f}",
        "Xpump up 0 icp0 icp1 icp2 icp3 icp4 en vp ibias vdd 0 pump",
        f"Vup up 0 {vdd}",
    ]
    code = 31 if held else ICP_CODE
    for k in range(5):
        lines.append(f"Vicp{k} icp{k} 0 {vdd if (code >> k) & 1 else 0}")
    if held:
        # quiet first, then UP held at the largest code with vp free
        lines.append(f"Ven en 0 PWL(0 0 {REST:.4e} 0 {REST + 20e-12:.4e} {vdd})")
        stop = REST + 5e-9
    else:
        lines.append("Ven en 0 0")
        lines.append("Evp vpf 0 vpref 0 1")
        steps = [(0.0, 0.0), (REST, 0.0), (REST + 20e-12, -OFFSET / 4), (REST + 2e-9, -OFFSET / 4),
                 (REST + 2.02e-9, OFFSET / 4)]
        lines.append("Voff vp vpf PWL(" + " ".join(f"{t:.4e} {v:.4f}" for t, v in steps) + ")")
        stop = REST + 4e-9
    lines.append(".options method=trap")
    return "\n".join(lines), stop


def typical_corner(corner):
    """The corner with a header for the typical process, supply, temperature and passives."""
    text = corner.header.read_text()
    text = re.sub(r"7nm_[A-Z]+\.pm", f"7nm_{TYPICAL['model']}.pm", text)
    text = re.sub(r"^\.temp .*$", f".temp {TYPICAL['temp']}", text, flags=re.M)
    for key in ("vdd", "rscale", "cscale"):
        text, count = re.subn(rf"^\.param {key}=.*$", f".param {key}={TYPICAL[key]}", text, flags=re.M)
        if count != 1:
            raise ValueError(f"header has {count} lines for {key}")
    folder = corner.folder / "typical"
    folder.mkdir(exist_ok=True)
    header = folder / "header.spice"
    header.write_text("* generated by benches/tracking.py from the corner header\n" + text)
    return replace(corner, name="tt", vdd=TYPICAL["vdd"], temp=TYPICAL["temp"], rscale=TYPICAL["rscale"],
                   cscale=TYPICAL["cscale"], header=header, folder=folder)


def measure(corner):
    """Kp*Icp*R, fine gain and transconductor figures at one corner."""
    cpu, steps = 0.0, 0
    body, stop = ring_deck(corner)
    result = transient("tracking_ring", body, corner, stop, ["v(ck0)", "i(voff)", "v(vring)", "v(vp)"],
                       STEP_LIMITS)
    cpu, steps = cpu + result.cpu_s, steps + result.steps
    t = result.vectors["time"]
    rises = crossings(t, result.vectors["v(ck0)"], corner.vdd / 2, True)
    freqs = []
    for index in range(len(PLAN)):
        start, end = begin(index) + SETTLE, begin(index + 1)
        inside = rises[(rises > start) & (rises < end)]
        if inside.size < 4:
            raise ValueError(f"segment {index}: only {inside.size} ck0 edges")
        freqs.append((inside.size - 1) / (inside[-1] - inside[0]))
    windows = [(begin(index) + SETTLE, begin(index + 1)) for index in range(len(PLAN))]
    current = window_mean(t, result.vectors["i(voff)"], windows)
    vring = window_mean(t, result.vectors["v(vring)"], windows)
    vp = window_mean(t, result.vectors["v(vp)"], windows)

    # the pump sinks from vp while cp_en is high, so the forcing source delivers Icp
    icp = current[0] - current[1]

    # The offset draws (vp - vpref)/R from vpref, which moves vpref and with it vp
    # over a few ns, so the gains use the vp measured in each window.
    kp = (freqs[2] - freqs[3]) / (vp[3] - vp[2])
    fine_gain = ((freqs[4] - freqs[0]) + kp * (vp[4] - vp[0])) / (FINE_HIGH - FINE_LOW)
    resistance = R_NOMINAL * corner.rscale
    if icp <= 0 or kp <= 0 or fine_gain <= 0:
        raise ValueError(f"wrong sign: Icp {icp:.3e} A, Kp {kp:.3e} Hz/V, fine gain {fine_gain:.3e} Hz/code")

    # transconductor alone at the measured vring
    body, stop = prop_deck(corner, vring[0], held=False)
    small = transient("tracking_gm", body, corner, stop, ["i(vring)"])
    cpu, steps = cpu + small.cpu_s, steps + small.steps
    ts = small.vectors["time"]
    # the transconductor current flows into the vring source
    iring = window_mean(ts, small.vectors["i(vring)"],
                        [(REST - 0.5e-9, REST), (REST + 1.5e-9, REST + 2e-9), (REST + 3.5e-9, REST + 4e-9)])
    gm = (iring[1] - iring[2]) / (OFFSET / 2)

    body, stop = prop_deck(corner, vring[0], held=True)
    held = transient("tracking_held", body, corner, stop, ["i(vring)", "v(vp)"])
    cpu, steps = cpu + held.cpu_s, steps + held.steps
    th = held.vectors["time"]
    ih = held.vectors["i(vring)"]
    quiet = window_mean(th, ih, [(REST - 0.5e-9, REST)])[0]
    extra = np.max(ih[th > REST]) - quiet

    return {
        "f_hz": freqs[0], "kp_hz_per_v": kp, "icp_a": icp, "kpr_hz": kp * icp * resistance,
        "fine_hz": fine_gain, "ratio_codes": kp * icp * resistance / fine_gain,
        "gm_s": gm, "iq_a": iring[0], "extra_a": extra, "kring_hz_per_a": kp / gm,
        "vring_v": vring[0], "cpu_s": cpu, "steps": steps,
    }


def main():
    corner = spice.corner()
    print(f"tracking: corner {corner.name}, ring, pump and prop", flush=True)
    here = measure(corner)
    if corner.name == "tt":
        reference = here
    else:
        print("tracking: the same at the typical corner, as the reference", flush=True)
        reference = measure(typical_corner(corner))
    tracking = (here["ratio_codes"] / reference["ratio_codes"] - 1) * 100

    print(f"tracking_pct = {tracking:.2f}")
    print(f"ratio_codes = {here['ratio_codes']:.2f}")
    print(f"ratio_typical_codes = {reference['ratio_codes']:.2f}")
    print(f"kp_icp_r_mhz = {here['kpr_hz'] / 1e6:.2f}")
    print(f"alpha = {here['kpr_hz'] / here['f_hz']:.4f}")
    print(f"fine_gain_khz = {here['fine_hz'] / 1e3:.2f}")
    print(f"f_ghz = {here['f_hz'] / 1e9:.4f}")
    print(f"kp_mhz_per_v = {here['kp_hz_per_v'] / 1e6:.1f}")
    print(f"icp_ua = {here['icp_a'] * 1e6:.2f}")
    print(f"gm_us = {here['gm_s'] * 1e6:.1f}")
    print(f"iq_ua = {here['iq_a'] * 1e6:.2f}")
    print(f"extra_max_ua = {here['extra_a'] * 1e6:.2f}")
    print(f"kring_mhz_per_ua = {here['kring_hz_per_a'] / 1e12:.3f}")
    print(f"vring_v = {here['vring_v']:.4f}")
    print(f"cpu_s = {here['cpu_s'] + (0 if reference is here else reference['cpu_s']):.1f}")
    print(f"steps = {here['steps'] + (0 if reference is here else reference['steps'])}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError) as error:
        print(f"tracking: FAILED: {error}", file=sys.stderr)
        sys.exit(1)
