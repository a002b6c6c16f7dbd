#!/usr/bin/env python3
"""Band set ends and the DAC reference"""

import math
import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from ridal import spice  # noqa: E402
from ridal.osc import BANDS, FINE_MAX, MeasureError, bench_main, bits, print_figures, run_points  # noqa: E402

# a ring too slow for the sweep's 1.2 ns windows: over 10 ns even 0.3 GHz gives three rising edges
ENDS_WINDOW = 10e-9
ENDS = ((0, 0), (BANDS - 1, FINE_MAX))

# the bias block's ports up to its supplies, the one line to follow a change of its port list
BIAS_PORTS = "0 ibias vbp vbg vpref"

# DAC codes of the reference's operating point, mid-range as the vpref bench holds them
BAND = 16
FINE = 512

# held ring supply and the replica's drain, near where a running ring and a DAC leg sit
RING_SUPPLY = 0.45
UNIT_DRAIN = 0.4

# the specification's typical corner, the reference of unit_ratio
TYPICAL = {"process": "tt", "temp": 25.0, "vdd": 0.7, "rscale": 1.0, "cscale": 1.0}


def reference_deck(corner):
    """Bias with both DACs on vbp at fixed codes, their outputs on a held ring supply, and a one-fin replica."""
    lines = [
        "* supply",
        "Vdd vdd 0 {vdd}",
        "",
        "* bias with its DAC loads",
        f"Xbias {BIAS_PORTS} vdd 0 bias",
        "Xband band0 band1 band2 band3 band4 vbp vring vdd 0 dac_band",
        "Xfine fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 vbp vring vdd 0 dac_fine",
        f"Vring vring 0 {RING_SUPPLY}",
    ]
    for name, width, value in (("band", 5, BAND), ("fine", 10, FINE)):
        for bit, level in enumerate(bits(value, width)):
            lines.append(f"V{name}{bit} {name}{bit} 0 {corner.vdd if level else 0}")
    lines += [
        "",
        "* one DAC fin, its drain held",
        "Nunit unit vbp vdd vdd pmos_lvt l=80n nfin=1",
        f"Vunit unit 0 {UNIT_DRAIN}",
        "",
        "* a path at every node for the operating point, as in the oscillator benches",
        f".options {spice.shunt(corner)}",
    ]
    return "\n".join(lines)


def reference_point(corner, name):
    """DAC current per fin in amperes and vbp, from one operating point."""
    steer = ["op", "let unit_a = i(vunit)", "print unit_a", "let vbp_v = v(vbp)", "print vbp_v"]
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = spice.run(name, reference_deck(corner), corner, measures=["unit_a", "vbp_v"], steer=steer)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    result.cpu_s = max(result.cpu_s, (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime))

    # the replica sources its current into the held drain, so it enters the source's positive node
    return result.measures["unit_a"], result.measures["vbp_v"], result


def unit_ratio(unit, typical):
    """DAC current per fin over the same at typical."""
    for label, value in (("unit current", unit), ("typical unit current", typical)):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise MeasureError(f"{label} must be a positive number, not {value!r}")
    return unit / typical


def end_figures(low, high):
    """fmin_ghz and fmax_ghz from the readings at the two ends in Hz, a ring too slow or stopped left out.

    A stopped or too slow ring gives no figure, so its row has no value and
    fails, since the band set's lowest running frequency is then unknown.
    """
    found = {}
    notes = []
    for label, value in (("fmin_ghz", low), ("fmax_ghz", high)):
        if not isinstance(value, (int, float)) or math.isnan(value):
            notes.append(f"{label} left out: too few edges even in the long window")
        elif value <= 0 or math.isinf(value):
            notes.append(f"{label} left out: the ring does not run ({value!r} Hz)")
        else:
            found[label] = value / 1e9
    if len(found) == 2 and found["fmin_ghz"] >= found["fmax_ghz"]:
        raise MeasureError(f"the lowest end reads {low / 1e9:.4f} GHz, not below the highest, {high / 1e9:.4f} GHz")
    return found, notes


def main():
    corner = spice.corner()
    print(f"band_ends: corner {corner.name}, {corner.temp:g} C, {corner.vdd:g} V, rscale {corner.rscale:g}, "
          f"cscale {corner.cscale:g}, wire {corner.wire:g}", flush=True)

    # both ends of the band set
    print(f"band_ends: band {ENDS[0][0]}, fine {ENDS[0][1]} and band {ENDS[1][0]}, fine {ENDS[1][1]} over "
          f"{ENDS_WINDOW * 1e9:g} ns windows", flush=True)
    (low, high), _, ends_run = run_points("band_ends", corner, list(ENDS), window=ENDS_WINDOW, slow=True)
    print(f"band_ends: {ends_run.steps} steps at a largest step of {ends_run.tmax * 1e12:g} ps, "
          f"{ends_run.cpu_s:.1f} s CPU", flush=True)
    found, notes = end_figures(float(low), float(high))
    for note in notes:
        print(f"band_ends: {note}", flush=True)

    # the reference at the corner and at typical
    print(f"band_ends: reference operating point at band {BAND}, fine {FINE}", flush=True)
    unit, vbp, here = reference_point(corner, "band_ends_reference")
    typical = spice.variant(corner, "typical", **TYPICAL)
    print("band_ends: the same at typical, 25 C, rscale 1, cscale 1", flush=True)
    unit_typical, vbp_typical, there = reference_point(typical, "band_ends_reference_typical")
    found["unit_ua"] = unit * 1e6
    found["unit_typical_ua"] = unit_typical * 1e6
    found["unit_ratio"] = unit_ratio(unit, unit_typical)
    found["vbp_v"] = vbp
    found["vbp_typical_v"] = vbp_typical

    print_figures(found, (ends_run, here, there), ends_run.tmax)
    return 0


if __name__ == "__main__":
    bench_main("band_ends", main)
