"""Transistor run started in lock."""

import numpy as np

from ridal import measure, model

# cycles of the sign-level model, the fewest run_lock takes
MODEL_CYCLES = model.LOCK_SIGNS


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
