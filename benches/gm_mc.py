#!/usr/bin/env python3
"""Mismatch of the proportional gain, raw and calibrated"""

import sys
from dataclasses import replace
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parent))
from ridal import blocks, osc, spice  # noqa: E402
from ridal import mismatch  # noqa: E402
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
UNIT_CODES = (8, 16, 24, 31)
# each bit alone, for the codes that calibration reads and sets
BIT_CODES = (1, 2, 4, 8, 16)
PUMP_CODES = tuple(sorted(set(UNIT_CODES + BIT_CODES)))

F_REF = 250e6

# Held states of the calibration transient. vp settles through R and Cp
# (about 1 ns) and the ring's supply with it, so each state settles for 6 ns
# before a 4 ns window, which leaves under 0.4% of the step.
HOLD_START = 3e-9
HOLD_SETTLE = 6e-9
HOLD_WINDOW = 4e-9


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


def swing_deck(corner, vring, held):
    """Bias and prop with vring held, and vp's current held at -held and at +held.

    The held currents stand in for the pump at CAL_CODE with UP and then DN
    held on, so the transconductor's current at each end gives the reading's
    chord, whose expansion over the held swing the small-signal gm leaves
    out. They run on bias and prop alone, because operating points of the
    whole oscillator level at the held currents found none for three seeds.
    """
    body = "\n".join([
        f"Vdd vdd 0 {corner.vdd}",
        "Xbias 0 ibias vbp vbg vpref vdd 0 bias",
        "Xprop vp vpref vring vbg vdd 0 prop",
        f"Vring vring 0 {vring:.5f}",
        "Iinject 0 vp dc 0",
        ".options rshunt=1e12",
    ])
    control = [
        f"alter iinject = {-held:.6e}",
        "op",
        "let held_up = vring#branch",
        "print held_up",
        f"alter iinject = {held:.6e}",
        "op",
        "let held_dn = vring#branch",
        "print held_dn",
    ]
    return body, control


def pump_steer(vdd, direction):
    """Operating points of blocks.pump_deck's circuit at every code of PUMP_CODES, one direction on.

    Each direction starts from its own operating point, because with the
    operating point of code 31 up as the start, the first code down of one
    seed found none.
    """
    lines = [f"alter ven = {vdd:.4g}", f"alter v{direction} = {vdd:.4g}"]
    state = [0] * 5
    for code in PUMP_CODES:
        for bit, level in enumerate(osc.bits(code, 5)):
            if level != state[bit]:
                lines.append(f"alter vc{bit} = {vdd * level:.4g}")
                state[bit] = level
        lines += ["op", f"let {direction}{code} = i(vmeas)", f"print {direction}{code}"]
    return lines


def operating_point(corner, label, vring):
    """gm of prop, the fine DAC unit, the pump unit and bits, and the transconductor's held swing at one draw."""
    print(f"gm_mc: {label}", flush=True)

    # the pump's unit over PUMP_CODES, vp held at vpref, one run a direction
    body, _, _ = blocks.pump_deck(corner, PUMP_CODES)
    runs = {direction: spice.run(f"gm_mc_pump_{direction}_{label}", body, corner,
                                 measures=[f"{direction}{code}" for code in PUMP_CODES],
                                 steer=pump_steer(corner.vdd, direction))
            for direction in ("up", "dn")}
    up = {code: -runs["up"].measures[f"up{code}"] for code in PUMP_CODES}
    down = {code: runs["dn"].measures[f"dn{code}"] for code in PUMP_CODES}
    pump_unit = blocks.unit_current(UNIT_CODES, [up[code] for code in UNIT_CODES],
                                    [down[code] for code in UNIT_CODES])

    # each bit as the loop applies it, the mean of up and down
    bits = np.array([(up[code] + down[code]) / 2 for code in BIT_CODES])

    # prop with vring held and the fine DAC
    small = spice.run(f"gm_mc_{label}", vpref.deck(corner, "vp", vring), corner,
                      measures=["fine_on", "fine_off", "gm_ac"], includes=[osc.LEVEL], steer=steer(corner.vdd))
    fine_unit = (small.measures["fine_on"] - small.measures["fine_off"]) / FINE_CODE
    if not fine_unit > 0:
        raise MismatchError(f"{label}: the fine DAC gives {fine_unit:g} A a code")

    # the transconductor's swing between the held states at this draw's CAL_CODE current
    body, control = swing_deck(corner, vring, mismatch.code_current(bits, mismatch.CAL_CODE))
    held = spice.run(f"gm_mc_swing_{label}", body, corner, measures=["held_up", "held_dn"], steer=control)
    swing = abs(held.measures["held_up"] - held.measures["held_dn"])
    return {"gm": small.measures["gm_ac"], "fine": fine_unit, "pump": pump_unit, "bits": bits, "swing": swing}


def held_reading(corner, label, band, fine):
    """c_up - c_dn over CAL_WINDOW reference cycles at CAL_CODE, from one transient of the oscillator level.

    UP and then DN are held on at the pump's up and dn ports, as the logic
    holds them, and each state's count is its window's ck0 frequency times
    CAL_WINDOW reference periods.
    """
    up = [(HOLD_START, HOLD_SETTLE + HOLD_WINDOW)]
    down = [(HOLD_START + HOLD_SETTLE + HOLD_WINDOW, HOLD_SETTLE + HOLD_WINDOW)]
    stop = HOLD_START + 2 * (HOLD_SETTLE + HOLD_WINDOW)
    lost = 0.0
    for tmax in blocks.PULSE_STEPS:
        body = blocks.pulse_deck(corner, band, fine, mismatch.CAL_CODE, up, down, stop, tmax)
        try:
            result = spice.run(f"gm_mc_held_{label}", body, corner, waves=["v(ck0)", "v(vp)"],
                               includes=[osc.LEVEL])
            break
        except spice.SimulationError as error:
            if "too small" not in str(error).lower() or tmax == blocks.PULSE_STEPS[-1]:
                raise
            lost += error.cpu_s
            print(f"gm_mc_held_{label}: time step too small at a largest step of {tmax * 1e12:g} ps, "
                  "again smaller", flush=True)
    result.cpu_s = max(result.cpu_s, result.own_cpu_s) + lost
    if result.steps == 0:
        result.steps = int(result.vectors["time"].size)

    # count each state's window
    time = result.vectors["time"]
    ck0 = result.vectors["v(ck0)"]
    level = corner.vdd / 2
    counts = []
    for begins, _ in (*up, *down):
        opens = begins + HOLD_SETTLE
        counts.append(osc.frequency(time, ck0, level, opens, opens + HOLD_WINDOW) * mismatch.CAL_WINDOW / F_REF)
    vp = [osc.window_mean(result, "v(vp)", begins + HOLD_SETTLE, begins + HOLD_SETTLE + HOLD_WINDOW)
          for begins, _ in (*up, *down)]
    print(f"gm_mc_held_{label}: {counts[0]:.2f} ring cycles with UP held, {counts[1]:.2f} with DN held, "
          f"vp {vp[0]:.4f} and {vp[1]:.4f} V", flush=True)
    return counts[0] - counts[1], (counts[0] + counts[1]) / 2 * F_REF / mismatch.CAL_WINDOW, result


def pulse_pair(name, corner, band, fine, code, slots, stop):
    """blocks.pulse_runs one run after the other, both at the largest step that carries them through.

    The bench runs one ngspice at a time, so that its twenty seeds and the
    transients share one core.
    """
    lost = 0.0
    for tmax in blocks.PULSE_STEPS:
        results = []
        try:
            for label, up, down in (("up", slots, []), ("dn", [], slots)):
                body = blocks.pulse_deck(corner, band, fine, code, up, down, stop, tmax)
                results.append(spice.run(f"{name}_{label}", body, corner, waves=["v(ck0)", "v(vp)", "v(vpref)"],
                                         includes=[osc.LEVEL]))
            break
        except spice.SimulationError as error:
            lost += error.cpu_s + sum(result.own_cpu_s for result in results)
            if "too small" not in str(error).lower() or tmax == blocks.PULSE_STEPS[-1]:
                raise
            print(f"{name}: time step too small at a largest step of {tmax * 1e12:g} ps, both again smaller",
                  flush=True)
    for result in results:
        result.tmax = tmax
        if result.steps == 0:
            result.steps = int(result.vectors["time"].size)
        result.cpu_s = max(result.cpu_s, result.own_cpu_s)
    results[1].cpu_s += lost
    return results


def pulse_alpha(corner, label, band, fine, code):
    """alpha at a pump code from up and dn pulses through the oscillator level, as the model bench reads it."""
    slots, stop = blocks.pulse_schedule()
    up, down = pulse_pair(f"gm_mc_pulse_{label}", corner, band, fine, code, slots, stop)
    edges, advances = blocks.edge_advance((down.vectors["time"], down.vectors["v(ck0)"]),
                                          (up.vectors["time"], up.vectors["v(ck0)"]), corner.vdd / 2, slots[0][0])
    vp_time = down.vectors["time"]
    vp_split = np.interp(vp_time, up.vectors["time"], up.vectors["v(vp)"]) - down.vectors["v(vp)"]
    moves = blocks.pulse_moves(edges, advances, slots, 1 / F_REF, vp_time, vp_split)
    alpha, _ = blocks.pulse_gain(moves)
    print(f"gm_mc_pulse_{label}: alpha {alpha:.4f} at code {code}, band {band} fine {fine}", flush=True)
    return alpha, [up, down]


def find_point(corner, label, target):
    """Band and fine code nearest target, from the first two runs of osc.find_code.

    The pulses and the held reading need the ring near target, not Kring, so
    the third run of osc.find_code, which reads Kring at the loop's step, is
    left out.
    """
    cost, steps = 0.0, 0
    coarse = list(range(0, osc.BANDS, 4)) + [osc.BANDS - 1]
    timing = {"settle": osc.SWEEP_SETTLE, "window": osc.SWEEP_WINDOW, "least": osc.SWEEP_EDGES}
    freqs, _, result = osc.run_points(f"gm_mc_find_{label}_coarse", corner, [(band, 512) for band in coarse],
                                      **timing)
    cost, steps = cost + result.cpu_s, steps + result.steps
    band = int(round(float(np.interp(target, freqs, coarse))))

    # both fine ends of that band
    ends, _, result = osc.run_points(f"gm_mc_find_{label}_ends", corner, [(band, 0), (band, osc.FINE_MAX)],
                                     **timing)
    cost, steps = cost + result.cpu_s, steps + result.steps
    if not ends[0] <= target <= ends[1]:
        raise osc.MeasureError(f"{target / 1e9:.3f} GHz lies outside band {band}, {ends[0] / 1e9:.3f} to "
                               f"{ends[1] / 1e9:.3f} GHz")
    fine = int(round((target - ends[0]) / (ends[1] - ends[0]) * osc.FINE_MAX))
    return {"band": band, "fine": fine, "cpu_s": cost, "steps": steps}


def calibration_run(corner, label, ratio):
    """Codes for N f_ref, the held reading there, the code it sets and the pulse alpha at that code."""
    found = find_point(corner, label, ratio * F_REF)
    print(f"gm_mc_find_{label}: band {found['band']} fine {found['fine']} for {ratio * F_REF / 1e9:.3f} GHz",
          flush=True)
    reading, hertz, held = held_reading(corner, label, found["band"], found["fine"])
    code, failed = mismatch.calibration_code(float(np.floor(reading + 0.5)), ratio)
    alpha, pulses = pulse_alpha(corner, label, found["band"], found["fine"], code)
    cost = found["cpu_s"] + held.cpu_s + sum(run.cpu_s for run in pulses)
    steps = found["steps"] + held.steps + sum(run.steps for run in pulses)
    return {"reading": reading, "code": code, "failed": failed, "alpha": alpha, "f_hz": hertz,
            "band": found["band"], "fine": found["fine"], "cpu_s": cost, "steps": steps}


def main():
    corner = spice.corner()
    resistance, _ = blocks.loop_filter(corner)
    text = corner.netlist.read_text()
    ratio = corner.ratio
    print(f"gm_mc: corner {corner.name}, {len(SEEDS)} seeds, R {resistance:.0f} ohm, offsets on "
          f"{', '.join(MISMATCHED)}, calibration at N = {ratio}", flush=True)
    started = spice.process_cpu_s()

    # hold vring where the nominal ring runs
    print("gm_mc: vring of the running ring, nominal devices", flush=True)
    vring, hertz, ring = vpref.running_level(corner)
    steps = ring.steps

    # nominal devices
    folder = corner.folder / "nominal"
    folder.mkdir(exist_ok=True)
    nominal_corner = replace(corner, folder=folder)
    nominal_point = operating_point(nominal_corner, "nominal", vring)
    gm_nominal, fine_nominal, pump_nominal, bits_nominal = (nominal_point[key] for key in
                                                            ("gm", "fine", "pump", "bits"))

    # one netlist copy a seed, offsets on every device of MISMATCHED
    points, corners = [], []
    for seed in SEEDS:
        folder = corner.folder / f"seed{seed:02d}"
        folder.mkdir(exist_ok=True)
        netlist = folder / "cells_mismatch.spice"
        netlist.write_text(with_offsets(text, draw(text, seed, MISMATCHED)))
        corners.append(replace(corner, folder=folder, netlist=netlist))
        points.append(operating_point(corners[-1], f"seed{seed:02d}", vring))
    gms, fines, pumps, bits = ([point[key] for point in points] for key in ("gm", "fine", "pump", "bits"))
    steps += (len(SEEDS) + 1) * (5 + 2 * len(PUMP_CODES))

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

    # calibration on the nominal devices, transients at N f_ref
    print("gm_mc: held reading and pump pulses, nominal devices", flush=True)
    nominal = calibration_run(nominal_corner, "nominal", ratio)
    steps += nominal["steps"]
    reading_bits = mismatch.code_current(bits_nominal, mismatch.CAL_CODE)
    reading_alpha = nominal["reading"] / (2 * ratio * mismatch.CAL_WINDOW)
    held_error = (reading_alpha * mismatch.code_current(bits_nominal, nominal["code"]) / reading_bits
                  / nominal["alpha"] - 1) * 100

    # every seed from its swing, gm and bit currents
    reference = dict(nominal_point, reading=nominal["reading"], alpha=nominal["alpha"], code=nominal["code"])
    calibrated = [mismatch.calibrate(reference, point, ratio) for point in points]
    alphas = [alpha for _, _, _, alpha in calibrated]
    land = mismatch.landing(alphas)
    worst = land["worst_index"]
    worst_reading, worst_code, worst_failed, worst_alpha = calibrated[worst]

    # the same transients on the worst seed's devices check that arithmetic
    print(f"gm_mc: held reading and pump pulses, seed {SEEDS[worst]}", flush=True)
    check = calibration_run(corners[worst], f"seed{SEEDS[worst]:02d}", ratio)
    steps += check["steps"]
    check_alpha = mismatch.scaled(nominal["alpha"], gms[worst] * mismatch.code_current(bits[worst], check["code"]),
                                  gm_nominal * mismatch.code_current(bits_nominal, nominal["code"]))
    spent = spice.process_cpu_s() - started

    # one row a seed, nominal devices first
    table = corner.folder / "gm_mc.csv"
    with table.open("w") as out:
        out.write("# generated by benches/gm_mc.py\n"
                  "seed,gm_us,swing_ua,bit0_ua,bit1_ua,bit2_ua,bit3_ua,bit4_ua,fine_na,reading_cycles,code,failed,"
                  "alpha\n")
        rows = [(0, nominal_point, (nominal["reading"], nominal["code"], nominal["failed"], nominal["alpha"]))]
        rows += list(zip(SEEDS, points, calibrated))
        for seed, point, (reading, code, failed, alpha) in rows:
            out.write(f"{seed},{point['gm'] * 1e6:.3f},{point['swing'] * 1e6:.4f},"
                      + ",".join(f"{value * 1e6:.5f}" for value in point["bits"])
                      + f",{point['fine'] * 1e9:.4f},{reading:.4f},{code},{int(failed)},{alpha:.6f}\n")

    for seed, value in zip(SEEDS, gm_r):
        print(f"gm_r_seed_{seed} = {value:.5f}")
    print(f"gm_r_nominal = {gm_r_nominal:.5f}")
    print(f"gm_us_nominal = {gm_nominal * 1e6:.2f}")
    print(f"gm_r_mean = {np.mean(gm_r):.5f}")
    print(f"gm_r_sigma_pct = {gm_r_sigma:.3f}")
    print(f"gm_r_worst_pct = {gm_r_worst:.3f}")
    print(f"pump_unit_ua_nominal = {pump_nominal * 1e6:.4f}")
    print(f"pump_unit_sigma_pct = {spread(pumps, pump_nominal)[0]:.3f}")
    for index, code in enumerate(BIT_CODES):
        column = [bit[index] for bit in bits]
        print(f"pump_bit{index}_ua_nominal = {bits_nominal[index] * 1e6:.4f}")
        print(f"pump_bit{index}_sigma_pct = {spread(column, bits_nominal[index])[0]:.3f}")
    weights = [mismatch.code_current(bit, mismatch.CAL_CODE) / mismatch.CAL_CODE
               / (mismatch.code_current(bit, 31) / 31) for bit in bits]
    print(f"cal_weight_sigma_pct = {spread(weights, 1.0)[0]:.3f}")
    print(f"held_swing_ua_nominal = {nominal_point['swing'] * 1e6:.4f}")
    print(f"held_swing_sigma_pct = {spread([point['swing'] for point in points], nominal_point['swing'])[0]:.3f}")
    print(f"fine_unit_na_nominal = {fine_nominal * 1e9:.4f}")
    print(f"fine_unit_sigma_pct = {spread(fines, fine_nominal)[0]:.3f}")
    print(f"alpha_product_nominal = {product_nominal:.3f}")
    print(f"alpha_sigma_pct = {alpha_sigma:.3f}")
    print(f"alpha_worst_pct = {alpha_worst:.3f}")

    # calibration, nominal devices
    print(f"cal_band_nominal = {nominal['band']}")
    print(f"cal_fine_nominal = {nominal['fine']}")
    print(f"cal_f_ghz_nominal = {nominal['f_hz'] / 1e9:.4f}")
    print(f"held_reading_nominal_cycles = {nominal['reading']:.3f}")
    print(f"cal_code_nominal = {nominal['code']}")
    print(f"alpha_pulse_nominal = {nominal['alpha']:.5f}")
    print(f"held_vs_pulse_nominal_pct = {held_error:.3f}")

    # calibration, every seed
    for seed, (reading, code, failed, alpha) in zip(SEEDS, calibrated):
        print(f"cal_code_seed_{seed} = {code}")
        print(f"alpha_calibrated_seed_{seed} = {alpha:.5f}")
    print(f"alpha_calibrated_mean = {np.mean(alphas):.5f}")
    print(f"alpha_calibrated_sigma_pct = {land['sigma_pct']:.3f}")
    print(f"alpha_calibrated_rms_pct = {land['rms_pct']:.3f}")
    print(f"alpha_calibrated_worst_pct = {land['worst_pct']:.3f}")
    print(f"alpha_calibrated_outside_3pct = {land['outside']}")
    print(f"calibration_fails = {sum(1 for _, _, failed, _ in calibrated if failed)}")
    print(f"cal_code_min = {min(code for _, code, _, _ in calibrated)}")
    print(f"cal_code_max = {max(code for _, code, _, _ in calibrated)}")
    print(f"worst_seed = {SEEDS[worst]}")
    print(f"worst_cal_code = {worst_code}")
    print(f"worst_cal_failed = {int(worst_failed)}")
    print(f"worst_alpha_calibrated = {worst_alpha:.5f}")

    # the worst seed's transients against the arithmetic
    print(f"worst_held_reading_cycles = {check['reading']:.3f}")
    print(f"worst_held_reading_predicted_cycles = {worst_reading:.3f}")
    print(f"worst_check_cal_code = {check['code']}")
    print(f"worst_check_f_ghz = {check['f_hz'] / 1e9:.4f}")
    print(f"worst_alpha_pulse = {check['alpha']:.5f}")
    print(f"worst_alpha_predicted = {check_alpha:.5f}")
    print(f"worst_pulse_vs_predicted_pct = {(check['alpha'] / check_alpha - 1) * 100:.3f}")
    print(f"vring_v = {vring:.5f}")
    print(f"f_ghz = {hertz / 1e9:.4f}")
    print(f"cpu_s = {spent:.2f}")
    # a DC or AC run counts one step a point, an operating point one
    print(f"steps = {steps}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, blocks.BlockError, osc.MeasureError, MismatchError, ValueError,
            KeyError) as error:
        print(f"gm_mc: FAILED: {error}", file=sys.stderr)
        sys.exit(1)
