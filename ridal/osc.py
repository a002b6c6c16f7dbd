"""Oscillator chain decks and ck0 frequency readout."""

import sys
from pathlib import Path

import numpy as np

from ridal import measure, spice

BANDS = 32
FINE_MAX = 1023
DRIVER = "INVx1_ASAP7_75t_R"
ICP_IDLE = 16

# largest time steps, the second only where the first stalls
STEPS = (4e-12, 2e-12)

# Trapezoidal integration slows a ring by about (2 pi f h)^2 / 12, 0.08% at 4 GHz
# and 4 ps, so the codes aimed for the loop are read at the loop's own 2 ps step.
LOOP_STEP = 2e-12
LEVEL = Path(__file__).resolve().parents[1] / "spice" / "oscillator.sp"

# Settling after a code step and the counting window, in seconds. The vring
# node and the DAC legs settle within about 1 ns, the rest is margin.
SETTLE = 1.3e-9
WINDOW = 1.8e-9
START = 3.0e-9

# shorter settling and window where a sweep needs band edges, not presets
SWEEP_SETTLE = 0.7e-9
SWEEP_WINDOW = 1.2e-9
SWEEP_EDGES = 2
EDGE = 20e-12


class MeasureError(RuntimeError):
    pass


def print_figures(figures, runs=(), tmax=None):
    """Print each figure as 'name = value', the form the sign-off reads, then the runs' step and cost."""
    if tmax is not None:
        figures["max_step_ps"] = tmax * 1e12
    if runs:
        figures["cpu_s"] = sum(run.cpu_s for run in runs)
        figures["steps"] = sum(run.steps for run in runs)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def bench_main(name, main):
    """Run a bench's main and exit with its code, or with 1 and the error on a failed run or reading."""
    try:
        sys.exit(main())
    except (spice.SimulationError, MeasureError) as error:
        print(f"{name}: FAILED: {error}", file=sys.stderr)
        sys.exit(1)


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


def point_frequency(time, wave, level, opens, closes, least, lenient=False):
    """Frequency at one code point from the rising edges inside [opens, closes], at least least of them.

    With lenient, a window with fewer edges gives 0 Hz where ck0 does not cross
    level in it at all (a stopped ring) and NaN where it does (a ring too slow
    for the window) instead of raising MeasureError.
    """
    try:
        return frequency(time, wave, level, opens, closes, least)
    except MeasureError:
        if not lenient:
            raise
    rises = edges(time, wave, level)
    falls = edges(time, wave, level, "fall")
    crossings = np.concatenate([rises, falls])
    if np.count_nonzero((crossings >= opens) & (crossings <= closes)) == 0:
        return 0.0
    return float("nan")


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


def next_stage(vdd_net, vss_net):
    """The gate load of a 2 + 2 fin clock buffer on every phase, the same in every deck that runs the oscillator.

    Gate-only devices: an unloaded output of its own would switch in about 2 ps and stall the time step.
    """
    lines = ["* next stage on every phase"]
    for index in range(8):
        lines.append(f"Nnext{index}n {vss_net} ck{index} {vss_net} {vss_net} nmos_lvt l=20n nfin=2")
        lines.append(f"Nnext{index}p {vdd_net} ck{index} {vdd_net} {vdd_net} pmos_lvt l=20n nfin=2")
    return lines


def instance(up, cp_en, vddb):
    """The oscillator level as Xosc, dn low, bias_fast low, codes on band*, fine* and icp*, the divider taps loaded by wire alone."""
    ports_band = " ".join(f"band{index}" for index in range(5))
    ports_fine = " ".join(f"fine{index}" for index in range(10))
    ports_icp = " ".join(f"icp{index}" for index in range(5))
    phases = " ".join(f"ck{index}" for index in range(8))
    return [
        f"Xosc {up} 0 {ports_icp} {cp_en} 0 {ports_band} {ports_fine} vp vpref vring {phases} tap0 tap4 vdd {vddb} 0 "
        "oscillator",
        "Ctap0 tap0 0 {0.15f*wire}",
        "Ctap4 tap4 0 {0.15f*wire}",
    ]


def chain(corner, steps, stop, extra=None, tmax=2e-12, icp=ICP_IDLE, ring_start=None):
    """Deck body: the oscillator level with the pump idle and a next stage on every phase, codes stepped.

    The dividers are left out. They hang behind the tap buffers, two stages from
    the phases, and their dynamic nodes stall the time step above 2 ps.

    steps is a list of (time, band, fine); extra is a list of (time, amps) for
    an ideal current step into vring, or None. icp is the idle pump's code.
    ring_start holds the eight ring nodes' voltages for the operating point,
    or None to start r0 at 0 and r4 at vdd.
    """
    vdd = corner.vdd
    lines = [
        "* supplies: core (bias, pump, prop, DACs, ring), phase buffers, code drivers and loads",
        "Vcore vdd 0 {vdd}",
        "Vbuf vddb 0 {vdd}",
        "Vlog vddl 0 {vdd}",
        "",
        "* oscillator chain, pump idle with up and dn low and cp_en low",
        *instance("0", "cp_en0", "vddb"),
    ]

    lines += next_stage("vddl", "0")

    # codes through kit inverters
    lines += code_drivers("band", 5, [(when, band) for when, band, _ in steps], vdd)
    lines += code_drivers("fine", 10, [(when, fine) for when, _, fine in steps], vdd)
    lines += code_drivers("icp", 5, [(0.0, icp)], vdd)
    lines += code_drivers("cp_en", 1, [(0.0, 0)], vdd)
    for name, width in (("band", 5), ("fine", 10), ("icp", 5), ("cp_en", 1)):
        for index in range(width):
            lines.append(f"C{name}{index} {name}{index} 0 {{0.15f*wire}}")

    # start the ring off its symmetric operating point
    if ring_start is None:
        lines.append(f".ic v(xosc.r0)=0 v(xosc.r4)={vdd}")
    else:
        if len(ring_start) != 8:
            raise ValueError(f"ring_start needs eight voltages, not {len(ring_start)}")
        lines.append(".ic " + " ".join(f"v(xosc.r{index})={value:.6g}" for index, value in enumerate(ring_start)))
    if extra:
        points = ["0 0"]
        last = 0.0
        for when, amps in extra:
            points.append(f"{when:.6e} {last:.6e} {when + EDGE:.6e} {amps:.6e}")
            last = amps
        lines.append(f"Iextra vdd vring pwl({' '.join(points)})")

    # the shunt gives the operating point a path at every node, 70 pA at most
    lines.append(f".options method=trap {spice.shunt(corner)}")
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


def run_points(name, corner, points, extra=None, settle=SETTLE, window=WINDOW, start=START, waves=(), least=3,
               max_steps=STEPS, slow=False, level=LEVEL, ring_start=None):
    """Run one stepped transient; return frequencies, windows and the result.

    level is the oscillator level's netlist, the project's own unless a bench
    gives a rewritten copy. ring_start goes to chain.

    The run takes the largest step of max_steps that gets through; result.tmax says which.
    With slow, a point with too few edges in its window reads NaN, or 0 Hz where
    the ring has stopped (point_frequency), and result.slow_points lists those
    points.
    """
    steps, windows, stop = schedule(points, settle, window, start)
    lost = 0.0
    for tmax in max_steps:
        body = chain(corner, steps, stop, extra, tmax, ring_start=ring_start)
        try:
            result = spice.run(name, body, corner, waves=["v(ck0)", "i(Vcore)", "i(Vbuf)", "v(vring)", *waves],
                               includes=[level])
            break
        except spice.SimulationError as error:
            if "too small" not in str(error).lower() or tmax == max_steps[-1]:
                raise
            lost += error.cpu_s
            log = corner.folder / f"{name}.log"
            log.replace(log.with_name(f"{name}.step{tmax * 1e12:g}ps.log"))
            print(f"{name}: time step too small at a largest step of {tmax * 1e12:g} ps, again smaller",
                  flush=True)
    result.tmax = tmax
    time = result.vectors["time"]

    # take CPU time from the process and steps from the data when the log has none
    if result.steps == 0:
        result.steps = int(time.size)
    result.cpu_s = max(result.cpu_s, result.own_cpu_s + lost)
    ck0 = result.vectors["v(ck0)"]
    freqs = []
    result.slow_points = []
    for point, (opens, closes) in zip(points, windows):
        try:
            freqs.append(frequency(time, ck0, corner.vdd / 2, opens, closes, least))
        except MeasureError:
            if not slow:
                raise
            result.slow_points.append(point)
            freqs.append(point_frequency(time, ck0, corner.vdd / 2, opens, closes, least, lenient=True))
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

    Three short runs: every fourth band at mid fine code, both fine ends of the
    band whose mid code lies nearest, and the interpolated code held over four
    windows at the loop's step, with an ideal current of kick amperes into vring
    during the third. The fine code is then moved by the local fine gain, and
    f_hz is the frequency that gain predicts there; f_read_hz is the reading at
    fine_read.
    """
    cpu = 0.0
    steps = 0

    def run(label, points, **timing):
        nonlocal cpu, steps
        freqs, _, result = run_points(f"{name}_{label}", corner, points, **timing)
        cpu += result.cpu_s
        steps += result.steps
        return freqs

    # coarse band sweep at mid fine code
    coarse = list(range(0, BANDS, 4)) + [BANDS - 1]
    freqs = run("coarse", [(band, 512) for band in coarse], settle=SWEEP_SETTLE, window=SWEEP_WINDOW,
                least=SWEEP_EDGES)
    band = int(round(float(np.interp(target, freqs, coarse))))

    # both fine ends of that band
    low, high = run("ends", [(band, 0), (band, FINE_MAX)], settle=SWEEP_SETTLE, window=SWEEP_WINDOW,
                    least=SWEEP_EDGES)
    if not low <= target <= high:
        raise MeasureError(f"{target / 1e9:.3f} GHz lies outside band {band}, {low / 1e9:.3f} to {high / 1e9:.3f} GHz")
    step = (high - low) / FINE_MAX
    read = min(max(int(round((target - low) / step)), 0), FINE_MAX)

    # the code four times: settling, before, with the kick, after
    extra = [(START + 2 * (WINDOW + SETTLE) - SETTLE, kick), (START + 3 * (WINDOW + SETTLE) - SETTLE, 0.0)]
    freqs = run("kring", [(band, read)] * 4, extra=extra, max_steps=(LOOP_STEP,))
    # average the windows either side so that a slow drift cancels
    kring = (freqs[2] - (freqs[1] + freqs[3]) / 2) / kick
    at_read = float((freqs[1] + freqs[3]) / 2)

    # aim again with the local fine gain
    fine = min(max(read + int(round((target - at_read) / step)), 0), FINE_MAX)
    return {"band": band, "fine": fine, "f_hz": at_read + (fine - read) * step, "fine_read": read,
            "f_read_hz": at_read, "fine_step_hz": float(step), "kring_hz_per_a": float(kring),
            "cpu_s": cpu, "steps": steps}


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
