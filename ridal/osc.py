"""Oscillator chain decks and ck0 frequency readout."""

import resource
import sys

import numpy as np

from ridal import measure, spice

BANDS = 32
FINE_MAX = 1023
DRIVER = "INVx1_ASAP7_75t_R"

# Settling after a code step and the counting window, in seconds. The vring
# node and the DAC legs settle within about 1 ns, the rest is margin.
SETTLE = 1.3e-9
WINDOW = 1.8e-9
START = 3.0e-9
EDGE = 20e-12


class MeasureError(RuntimeError):
    pass


def edges(time, wave, level, edge="rise"):
    """Interpolated crossings of level (ridal.measure), with its errors as MeasureError."""
    try:
        return measure.crossings(time, wave, level, edge)
    except ValueError as error:
        raise MeasureError(str(error)) from error


def frequency(time, wave, level, start, stop, least=3):
    """Mean frequency from the rising edges inside [start, stop]."""
    rises = edges(time, wave, level)
    rises = rises[(rises >= start) & (rises <= stop)]
    if rises.size < least:
        raise MeasureError(f"only {rises.size} rising edges between {start:.3e} and {stop:.3e} s")
    return measure.frequency(rises)


def duty(time, wave, level, start, stop):
    """Share of each period spent above level, averaged over [start, stop]."""
    rises = edges(time, wave, level)
    falls = edges(time, wave, level, "fall")
    rises = rises[(rises >= start) & (rises <= stop)]
    if rises.size < 3:
        raise MeasureError(f"only {rises.size} rising edges between {start:.3e} and {stop:.3e} s")
    highs = []
    for begin, end in zip(rises[:-1], rises[1:]):
        fall = falls[(falls > begin) & (falls < end)]
        if fall.size != 1:
            raise MeasureError(f"{fall.size} falling edges in the period at {begin:.3e} s")
        highs.append((fall[0] - begin) / (end - begin))
    return float(np.mean(highs))


def bits(value, width):
    if not 0 <= value < 2 ** width:
        raise ValueError(f"code {value} does not fit {width} bits")
    return [(value >> index) & 1 for index in range(width)]


def code_drivers(name, width, steps, vdd):
    """PWL sources through kit inverters onto name0..name{width-1}.

    steps is a list of (time, code). Each source carries the complement, so the
    inverter output is the code itself with a real edge.
    """
    lines = []
    for index in range(width):
        points = []
        last = None
        for when, code in steps:
            level = vdd * (1 - bits(code, width)[index])
            if last is None:
                points.append(f"0 {level:.4g}")
            elif level != last:
                points.append(f"{when:.6e} {last:.4g} {when + EDGE:.6e} {level:.4g}")
            last = level
        lines.append(f"V{name}{index}n {name}{index}n 0 pwl({' '.join(points)})")
        lines.append(f"X{name}{index} 0 vddl {name}{index}n {name}{index} {DRIVER}")
    return lines


def chain(corner, steps, stop, extra=None, tmax=2e-12):
    """Deck body: bias, DACs, ring and eight cml2cmos, with codes stepped.

    steps is a list of (time, band, fine); extra is a list of (time, amps) for
    an ideal current step into vring, or None.
    """
    vdd = corner.vdd
    ports_band = " ".join(f"band{index}" for index in range(5))
    ports_fine = " ".join(f"fine{index}" for index in range(10))
    phases = " ".join(f"p{index}" for index in range(8))
    lines = [
        "* supplies: core (bias, DACs, ring), buffers, code drivers and loads",
        "* Vsense reads the ring current between the DACs and vring",
        "Vcore vdd 0 {vdd}",
        "Vbuf vddb 0 {vdd}",
        "Vlog vddl 0 {vdd}",
        "",
        "* oscillator chain",
        "Xbias ibias vbp vbg vpref vdd 0 bias",
        "Nibias ibias ibias 0 0 nmos_lvt l=40n nfin=4",
        f"Xband {ports_band} vbp vdac vdd 0 dac_band",
        f"Xfine {ports_fine} vbp vdac vdd 0 dac_fine",
        "Vsense vdac vring 0",
        f"Xring vring {phases} 0 ring",
    ]
    for index in range(8):
        lines.append(f"Xck{index} p{index} p{(index + 4) % 8} ck{index} vddb 0 cml2cmos")

    # next-stage loads: two kit inverter inputs on ck0 and ck4, one elsewhere
    for index in range(8):
        lines.append(f"Xload{index} 0 vddl ck{index} load{index} {DRIVER}")
        lines.append(f"Cload{index} load{index} 0 {{0.15f*wire}}")
    for index in (0, 4):
        lines.append(f"Xloadb{index} 0 vddl ck{index} loadb{index} {DRIVER}")
        lines.append(f"Cloadb{index} loadb{index} 0 {{0.15f*wire}}")

    # codes through kit inverters
    lines += code_drivers("band", 5, [(when, band) for when, band, _ in steps], vdd)
    lines += code_drivers("fine", 10, [(when, fine) for when, _, fine in steps], vdd)
    for index in range(5):
        lines.append(f"Cband{index} band{index} 0 {{0.15f*wire}}")
    for index in range(10):
        lines.append(f"Cfine{index} fine{index} 0 {{0.15f*wire}}")

    # kick the ring off its symmetric operating point
    lines.append("Ikick 0 p0 pulse(0 20u 50p 10p 10p 50p)")
    if extra:
        points = ["0 0"]
        last = 0.0
        for when, amps in extra:
            points.append(f"{when:.6e} {last:.6e} {when + EDGE:.6e} {amps:.6e}")
            last = amps
        lines.append(f"Iextra vdd vring pwl({' '.join(points)})")

    lines.append(".options method=trap")
    lines.append(f".tran 1p {stop:.6e} 0 {tmax:.3e}")
    return "\n".join(lines)


def schedule(points, settle=SETTLE, window=WINDOW, start=START):
    """Step times for (band, fine) points: each holds settle + window."""
    steps = []
    windows = []
    when = 0.0
    for number, (band, fine) in enumerate(points):
        begin = 0.0 if number == 0 else when
        steps.append((begin, band, fine))
        opens = (start if number == 0 else when + settle)
        windows.append((opens, opens + window))
        when = opens + window
    return steps, windows, when


def run_points(name, corner, points, extra=None, settle=SETTLE, window=WINDOW, tmax=2.5e-12):
    """Run one stepped transient; return frequencies, windows and the result."""
    steps, windows, stop = schedule(points, settle, window)
    body = chain(corner, steps, stop, extra, tmax)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = spice.run(name, body, corner, waves=["v(ck0)", "i(Vcore)", "i(Vbuf)", "i(Vsense)", "v(vring)"])
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    time = result.vectors["time"]

    # take CPU time and steps from the child and the data when the log has none
    if result.steps == 0:
        result.steps = int(time.size)
    child = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    result.cpu_s = max(result.cpu_s, child)
    ck0 = result.vectors["v(ck0)"]
    freqs = [frequency(time, ck0, corner.vdd / 2, opens, closes) for opens, closes in windows]
    return np.array(freqs), windows, result


def window_mean(result, vector, opens, closes):
    time = result.vectors["time"]
    values = result.vectors[vector]
    inside = (time >= opens) & (time <= closes)
    if inside.sum() < 2:
        raise MeasureError(f"no samples of {vector} in the window")
    return np.trapezoid(values[inside], time[inside]) / (time[inside][-1] - time[inside][0])


def ck0_frequency(corner, band, fine, name="osc_point"):
    """ck0 frequency at fixed band and fine codes, one short transient."""
    freqs, _, result = run_points(name, corner, [(band, fine)])
    return freqs[0], result


def band_figures(low, high, check_low=2.5e9, check_high=4.0e9):
    """Range, overlap, step and fine figures from the band table in Hz.

    low[b] and high[b] are the frequencies of band b at fine 0 and 1023. The
    overlap counts the bands that reach into [check_low, check_high].
    """
    low = np.asarray(low, dtype=float)
    high = np.asarray(high, dtype=float)
    if low.shape != (BANDS,) or high.shape != (BANDS,):
        raise MeasureError(f"band tables must hold {BANDS} values each")
    if not (np.all(np.isfinite(low)) and np.all(np.isfinite(high))):
        raise MeasureError("band tables hold non-finite values")
    span = high - low
    steps_low = np.diff(low)
    steps_high = np.diff(high)
    if np.any(span <= 0) or np.any(steps_low <= 0):
        raise MeasureError("frequency does not rise with the band and fine codes")
    step = np.append(steps_low, steps_low[-1])
    touching = [band for band in range(BANDS - 1) if high[band] >= check_low and low[band] <= check_high]
    if not touching:
        raise MeasureError("no band reaches the checked range")
    overlap = [(high[band] - low[band + 1]) / span[band] * 100 for band in touching]
    return {
        "fmin_ghz": low[0] / 1e9,
        "fmax_ghz": high[-1] / 1e9,
        "overlap_pct": min(overlap),
        "band_step_max_mhz": max(steps_low.max(), steps_high.max()) / 1e6,
        "band_step_min_mhz": min(steps_low.min(), steps_high.min()) / 1e6,
        "fine_span_min_steps": float(np.min(span / step)),
        "fine_lsb_max_mhz": span.max() / FINE_MAX / 1e6,
        "fine_lsb_min_mhz": span.min() / FINE_MAX / 1e6,
    }


def find_code(corner, target, name="osc_find", kick=10e-6):
    """Band and fine code nearest target (Hz), with Kring there.

    Three short runs: every fourth band at mid fine code, then the three bands
    around the estimate at fine 0 and 1023, and last the chosen code held over
    four windows with an ideal current of kick amperes into vring during the
    third.
    """
    cpu = 0.0
    steps = 0

    # coarse band sweep at mid fine code
    coarse = list(range(0, BANDS, 4)) + [BANDS - 1]
    freqs, _, result = run_points(f"{name}_coarse", corner, [(band, 512) for band in coarse])
    cpu += result.cpu_s
    steps += result.steps
    estimate = float(np.interp(target, freqs, coarse))
    centre = int(round(estimate))

    # both fine ends of the bands around the estimate
    nearby = [band for band in (centre - 1, centre, centre + 1) if 0 <= band < BANDS]
    points = [(band, 0) for band in nearby] + [(band, FINE_MAX) for band in reversed(nearby)]
    freqs, _, result = run_points(f"{name}_bands", corner, points)
    cpu += result.cpu_s
    steps += result.steps
    ends = dict(zip(points, freqs))
    inside = [band for band in nearby if ends[(band, 0)] <= target <= ends[(band, FINE_MAX)]]
    if not inside:
        raise MeasureError(f"{target / 1e9:.3f} GHz lies in none of bands {nearby}")
    band = min(inside, key=lambda item: abs((target - ends[(item, 0)])
                                            / (ends[(item, FINE_MAX)] - ends[(item, 0)]) - 0.5))
    low, high = ends[(band, 0)], ends[(band, FINE_MAX)]
    fine = int(round(FINE_MAX * (target - low) / (high - low)))
    fine = min(max(fine, 0), FINE_MAX)

    # the chosen code four times: settling, before, with the kick, after
    extra = [(START + 2 * (WINDOW + SETTLE) - SETTLE, kick), (START + 3 * (WINDOW + SETTLE) - SETTLE, 0.0)]
    freqs, _, result = run_points(f"{name}_kring", corner, [(band, fine)] * 4, extra=extra)
    cpu += result.cpu_s
    steps += result.steps
    # average the windows either side so that a slow drift cancels
    kring = (freqs[2] - (freqs[1] + freqs[3]) / 2) / kick
    return {"band": band, "fine": fine, "f_hz": float((freqs[1] + freqs[3]) / 2),
            "kring_hz_per_a": float(kring), "cpu_s": cpu, "steps": steps}


def main():
    corner = spice.corner()
    targets = [float(item) * 1e9 for item in sys.argv[1:]] or [2.5e9, 4.0e9]
    for target in targets:
        print(f"osc: searching {target / 1e9:.3f} GHz at corner {corner.name}", flush=True)
        found = find_code(corner, target)
        tag = f"{target / 1e9:.2f}".replace(".", "g")
        print(f"band_{tag} = {found['band']}")
        print(f"fine_{tag} = {found['fine']}")
        print(f"f_{tag}_ghz = {found['f_hz'] / 1e9:.6f}")
        print(f"kring_{tag}_hz_per_a = {found['kring_hz_per_a']:.6g}")
        print(f"cpu_s_{tag} = {found['cpu_s']:.1f}")
        print(f"steps_{tag} = {found['steps']}")


if __name__ == "__main__":
    main()
