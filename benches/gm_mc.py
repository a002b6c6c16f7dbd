#!/usr/bin/env python3
"""Mismatch of gm*R and of alpha's product"""

import resource
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parent))
from ridal import blocks, osc, spice  # noqa: E402
from ridal.mismatch import MismatchError, draw, spread, with_offsets  # noqa: E402
import vpref  # noqa: E402

SEEDS = tuple(range(1, 21))

# Every device of these subcircuits carries an offset. The ring, its buffers,
# both DACs and the kit cells carry none, so the ring's gain is common to
# both paths and the fine DAC unit moves only through vbp from bias.
MISMATCHED = ("bias", "prop", "pump")

GM_AT = 1e6
# one AC point at GM_AT, where the prop bench reads gm
SWEEP = f"ac lin 1 {GM_AT:g} {GM_AT:g}"
# the fine code that vpref.deck holds (bit 9 alone), read against code 0
FINE_BIT = 9
FINE_CODE = 2 ** FINE_BIT

# Pump codes of the unit's fit. Four codes, not the 31 of the model bench,
# keep twenty seeds within the bench's time, and the point with cp_en low is
# left out, since one seed's bias found no operating point there.
PUMP_CODES = (8, 16, 24, 31)


def steer(vdd):
    """The fine DAC's current at FINE_CODE and at 0, then gm at GM_AT, FINE_CODE held."""
    return [
        f"dc vfine{FINE_BIT} {vdd:.4g} 0 {-vdd:.4g}",
        "let fine_on = vhold#branch[0]",
        "let fine_off = vhold#branch[1]",
        "print fine_on",
        "print fine_off",
        SWEEP,
        "let gm_ac = mag(vhold#branch) / mag(v(vp))",
        "print gm_ac",
    ]


def operating_point(corner, label, vring):
    """gm of prop, the fine DAC unit and the pump unit at one draw's operating point, and the runs."""
    print(f"gm_mc: {label}", flush=True)
    small = spice.run(f"gm_mc_{label}", vpref.deck(corner, "vp", vring), corner,
                      measures=["fine_on", "fine_off", "gm_ac"], includes=[osc.LEVEL], steer=steer(corner.vdd))
    fine_unit = (small.measures["fine_on"] - small.measures["fine_off"]) / FINE_CODE
    if not fine_unit > 0:
        raise MismatchError(f"{label}: the fine DAC gives {fine_unit:g} A a code")

    # the pump's unit over PUMP_CODES of both directions, vp held at vpref
    body, lines, measures = blocks.pump_deck(corner, PUMP_CODES)
    cut = lines.index("alter ven = 0")
    pump = spice.run(f"gm_mc_pump_{label}", body, corner, measures=measures[:2 * len(PUMP_CODES)],
                     steer=lines[:cut])
    up = [-pump.measures[f"up{code}"] for code in PUMP_CODES]
    down = [pump.measures[f"dn{code}"] for code in PUMP_CODES]
    pump_unit = blocks.unit_current(PUMP_CODES, up, down)
    return small.measures["gm_ac"], fine_unit, pump_unit, [small, pump]


def main():
    corner = spice.corner()
    resistance, _ = blocks.loop_filter(corner)
    text = corner.netlist.read_text()
    print(f"gm_mc: corner {corner.name}, {len(SEEDS)} seeds, R {resistance:.0f} ohm, offsets on "
          f"{', '.join(MISMATCHED)}", flush=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)

    # hold vring where the nominal ring runs
    print("gm_mc: vring of the running ring, nominal devices", flush=True)
    vring, hertz, ring = vpref.running_level(corner)
    runs = [ring]

    # nominal devices
    folder = corner.folder / "nominal"
    folder.mkdir(exist_ok=True)
    gm_nominal, fine_nominal, pump_nominal, done = operating_point(replace(corner, folder=folder), "nominal",
                                                                   vring)
    runs += done

    # one netlist copy a seed, offsets on every device of MISMATCHED
    gms, fines, pumps = [], [], []
    for seed in SEEDS:
        folder = corner.folder / f"seed{seed:02d}"
        folder.mkdir(exist_ok=True)
        netlist = folder / "cells_mismatch.spice"
        netlist.write_text(with_offsets(text, draw(text, seed, MISMATCHED)))
        gm, fine, pump, done = operating_point(replace(corner, folder=folder, netlist=netlist), f"seed{seed:02d}",
                                               vring)
        gms.append(gm)
        fines.append(fine)
        pumps.append(pump)
        runs += done
    after = resource.getrusage(resource.RUSAGE_CHILDREN)

    # a model that ignored delvtrand would leave every seed at the nominal value
    gm_r = np.array(gms) * resistance
    gm_r_nominal = gm_nominal * resistance
    if np.all(np.abs(gm_r / gm_r_nominal - 1) < 1e-6):
        raise MismatchError("no seed moves gm*R: the offsets did not reach the devices")
    gm_r_sigma, gm_r_worst = spread(gm_r, gm_r_nominal)

    # Alpha's product, gm*R times the pump unit over the fine DAC unit. It
    # leaves out the ring's gain (common to both paths), mismatch in both DACs,
    # the ring and the kit cells, resistor and capacitor mismatch between Rq
    # and Rp, and the move of vring with each seed's ring current.
    product = gm_r * np.array(pumps) / np.array(fines)
    product_nominal = gm_r_nominal * pump_nominal / fine_nominal
    alpha_sigma, alpha_worst = spread(product, product_nominal)

    for seed, value in zip(SEEDS, gm_r):
        print(f"gm_r_seed_{seed} = {value:.5f}")
    print(f"gm_r_nominal = {gm_r_nominal:.5f}")
    print(f"gm_us_nominal = {gm_nominal * 1e6:.2f}")
    print(f"gm_r_mean = {np.mean(gm_r):.5f}")
    print(f"gm_r_sigma_pct = {gm_r_sigma:.3f}")
    print(f"gm_r_worst_pct = {gm_r_worst:.3f}")
    print(f"pump_unit_ua_nominal = {pump_nominal * 1e6:.4f}")
    print(f"pump_unit_sigma_pct = {spread(pumps, pump_nominal)[0]:.3f}")
    print(f"fine_unit_na_nominal = {fine_nominal * 1e9:.4f}")
    print(f"fine_unit_sigma_pct = {spread(fines, fine_nominal)[0]:.3f}")
    print(f"alpha_product_nominal = {product_nominal:.3f}")
    print(f"alpha_sigma_pct = {alpha_sigma:.3f}")
    print(f"alpha_worst_pct = {alpha_worst:.3f}")
    print(f"vring_v = {vring:.5f}")
    print(f"f_ghz = {hertz / 1e9:.4f}")
    spent = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    print(f"cpu_s = {max(spent, sum(run.cpu_s for run in runs)):.2f}")
    # a DC or AC run counts one step a point, an operating point one
    print(f"steps = {ring.steps + (len(SEEDS) + 1) * (3 + 2 * len(PUMP_CODES))}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, blocks.BlockError, osc.MeasureError, MismatchError, ValueError,
            KeyError) as error:
        print(f"gm_mc: FAILED: {error}", file=sys.stderr)
        sys.exit(1)
