"""Edge, count and spur measurements."""

import numpy as np


def _values(name, values, least=1):
    # check a 1-D record of finite numbers
    values = np.asarray(values, dtype=float)
    if values.ndim != 1:
        raise ValueError(f"{name}: expected a 1-D array, got shape {values.shape}")
    if values.size < least:
        raise ValueError(f"{name}: needs at least {least} values, got {values.size}")
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{name}: holds NaN or infinite values")
    return values


def edge_train(name, edges, least=2):
    """Edge times as an array, checked to be finite and strictly increasing."""
    edges = _values(name, edges, least)
    step = np.diff(edges)
    if np.any(step <= 0):
        first = int(np.flatnonzero(step <= 0)[0])
        raise ValueError(f"{name}: times must increase strictly (edge {first + 1} is not after edge {first})")
    return edges


def _regular(name, edges, tolerance):
    # reject a train with a missing or an extra edge
    edges = edge_train(name, edges, 3)
    step = np.diff(edges)
    period = np.median(step)
    odd = np.flatnonzero(np.abs(step / period - 1) > tolerance)
    if odd.size:
        first = int(odd[0])
        raise ValueError(f"{name}: period after edge {first} is {step[first] / period:.2f} times the median, "
                         "so an edge is missing or extra")
    return edges, period


def crossings(t, v, level, edge="rise"):
    """Times where v crosses level, interpolated linearly between samples."""
    t = _values("time", t, 2)
    v = _values("signal", v, 2)
    if t.size != v.size:
        raise ValueError(f"time has {t.size} samples but the signal has {v.size}")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time must increase strictly")
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be 'rise' or 'fall', not {edge!r}")
    if not np.isfinite(level):
        raise ValueError(f"level must be finite, not {level}")
    span = f"{v.min():g} to {v.max():g}"

    # turn a falling edge into a rising one
    if edge == "fall":
        v, level = -v, -level
    before, after = v[:-1], v[1:]
    hits = np.flatnonzero((before < level) & (after >= level))
    if hits.size == 0:
        raise ValueError(f"signal ({span}) never crosses {abs(level):g} on a {edge} edge")
    share = (level - before[hits]) / (after[hits] - before[hits])
    return t[hits] + share * (t[hits + 1] - t[hits])


def periods(edges):
    """Intervals between successive edges."""
    return np.diff(edge_train("edges", edges))


def frequency(edges):
    """Mean frequency over the whole periods between the first and last edge."""
    edges = edge_train("edges", edges)
    return (edges.size - 1) / (edges[-1] - edges[0])


def time_error(ref_edges, fb_edges, tolerance=0.25):
    """fb minus the nearest ref edge, for every fb edge; positive when fb is late.

    Both trains must be regular to within tolerance of the reference period, and
    successive fb edges must pair with successive ref edges, so a missing edge or a
    cycle slip fails instead of shifting the pairing.
    """
    ref, period = _regular("reference edges", ref_edges, tolerance)
    fb, fb_period = _regular("feedback edges", fb_edges, tolerance)
    if abs(fb_period / period - 1) > tolerance:
        raise ValueError(f"feedback period {fb_period:.4g} s does not match the reference period {period:.4g} s")

    # pair each fb edge with the nearest ref edge
    index = np.clip(np.searchsorted(ref, fb), 1, ref.size - 1)
    nearest = np.where(fb - ref[index - 1] <= ref[index] - fb, index - 1, index)
    error = fb - ref[nearest]
    far = np.flatnonzero(np.abs(error) > period / 2)
    if far.size:
        raise ValueError(f"feedback edge {far[0]} lies over half a period from every reference edge")
    jump = np.flatnonzero(np.diff(nearest) != 1)
    if jump.size:
        raise ValueError(f"feedback edges {jump[0]} and {jump[0] + 1} do not pair with successive reference edges "
                         "(missing edge or cycle slip)")
    return error


def peak_to_peak(values, last=None):
    """Peak-to-peak of the last values (all of them when last is None)."""
    values = _values("values", values, 2)
    if last is not None:
        if int(last) != last or last < 2:
            raise ValueError(f"last must be a whole number of at least 2, not {last}")
        if values.size < last:
            raise ValueError(f"asked for the last {last} values, only {values.size} given")
        values = values[-int(last):]
    return float(values.max() - values.min())


def spurs(edges, f_ref, tolerance=0.25):
    """Spur level in dBc at each reference offset h*f_ref up to f_out/2.

    The edges' deviation from a straight-line fit is the clock's time deviation,
    sampled once per output period. A sinusoidal time deviation of amplitude A at
    offset f_m gives sidebands of 20*log10(pi*f_out*A) dBc each.

    Leakage is held down in two ways. The record is cut to the longest whole number
    of reference cycles that also holds a whole number of output periods, so every
    reference harmonic falls on a DFT bin. A periodic Hann window then leaves a tone
    on a bin in that bin and its two neighbours only, with no scalloping loss, and
    the sidelobes of anything off the bins (settling, the fit's residue) fall at
    18 dB per octave.
    """
    edges, _ = _regular("edges", edges, tolerance)
    if not (np.isfinite(f_ref) and f_ref > 0):
        raise ValueError(f"f_ref must be a positive frequency, not {f_ref}")
    edges = edges - edges[0]
    f_out = 1 / np.polyfit(np.arange(edges.size), edges, 1)[0]
    ratio = f_out / f_ref
    if ratio < 2:
        raise ValueError(f"no reference offset below f_out/2 (f_out/f_ref = {ratio:.3f})")

    # cut the latest coherent record
    for cycles in range(int((edges.size - 1) / ratio), 1, -1):
        if abs(cycles * ratio - round(cycles * ratio)) < 0.01:
            break
    else:
        raise ValueError(f"{edges.size} edges hold no two whole reference cycles of whole output periods "
                         f"(f_out/f_ref = {ratio:.4f})")
    count = round(cycles * ratio)
    record = edges[-count:]

    # take the deviation from a straight line
    index = np.arange(count)
    slope, offset = np.polyfit(index, record, 1)
    deviation = record - (offset + slope * index)
    f_out = 1 / slope

    # evaluate the windowed DFT at each reference harmonic
    window = 0.5 - 0.5 * np.cos(2 * np.pi * index / count)
    harmonics = np.arange(1, int(f_out / (2 * f_ref) + 0.01) + 1)
    offsets = harmonics * f_ref
    tone = np.exp(-2j * np.pi * np.outer(offsets / f_out, index))
    amplitude = 2 * np.abs(tone @ (window * deviation)) / window.sum()

    # halve the one at f_out/2, where the sampled tone is real and its DFT holds all of it
    amplitude[np.abs(2 * offsets - f_out) < 1e-3 * f_out] /= 2

    # floor at 1 zs, far below the resolution of edge times, so a noiseless clock stays finite
    amplitude = np.maximum(amplitude, 1e-21)
    return offsets, 20 * np.log10(np.pi * f_out * amplitude)


def spur_dbc(edges, f_ref, tolerance=0.25):
    """Largest spur at a reference offset, in dBc."""
    return float(spurs(edges, f_ref, tolerance)[1].max())


def counts_in_windows(edges, window_starts, window_length):
    """Edges in each window [start, start + length), so abutting windows share none."""
    edges = edge_train("edges", edges)
    starts = _values("window starts", window_starts)
    if not (np.isfinite(window_length) and window_length > 0):
        raise ValueError(f"window length must be positive, not {window_length}")
    ends = starts + window_length
    if starts.min() < edges[0] or ends.max() > edges[-1]:
        raise ValueError(f"windows span {starts.min():.4g} to {ends.max():.4g} s, outside the edge record "
                         f"{edges[0]:.4g} to {edges[-1]:.4g} s")
    return np.searchsorted(edges, ends, "left") - np.searchsorted(edges, starts, "left")


def phase_spacing(edges_by_phase, period=None):
    """Deviation of ck0..ck7 from an even T/8 grid, and the largest one, in seconds.

    Each phase's offset after a ck0 edge is averaged over the cycles in which every
    phase has an edge within one period; the grid c + k*T/8 is fitted in c alone.
    T is the mean ck0 period unless given.
    """
    if len(edges_by_phase) != 8:
        raise ValueError(f"expected eight phases ck0..ck7, got {len(edges_by_phase)}")
    phases = [edge_train(f"ck{k} edges", edges, 3) for k, edges in enumerate(edges_by_phase)]
    ck0 = phases[0]
    if period is None:
        period = (ck0[-1] - ck0[0]) / (ck0.size - 1)
    elif not (np.isfinite(period) and period > 0):
        raise ValueError(f"period must be positive, not {period}")

    # first edge of each phase at or after every ck0 edge
    offsets = np.full((8, ck0.size), np.inf)
    for k, edges in enumerate(phases):
        index = np.searchsorted(edges, ck0, "left")
        found = index < edges.size
        offsets[k, found] = edges[index[found]] - ck0[found]

    # average over whole cycles
    whole = np.all(offsets < period, axis=0)
    if not whole.any():
        raise ValueError(f"no ck0 edge has an edge of every phase within the following {period:.4g} s")
    mean = offsets[:, whole].mean(axis=1)

    # fit the grid
    deviation = mean - np.arange(8) * period / 8
    deviation -= deviation.mean()
    far = np.flatnonzero(np.abs(deviation) > period / 16)
    if far.size:
        k = int(far[0])
        raise ValueError(f"ck{k} lies {deviation[k]:.4g} s off the even grid, beyond T/16 = {period / 16:.4g} s, "
                         "so phases are swapped or one is missing")
    return deviation, float(np.abs(deviation).max())


def quadrature_spacing(edges_by_phase, tolerance=0.25):
    """Deviation of the quadrature spacings from T/4, and the largest one, in seconds.

    The spacings run from ck0 to ck2, ck2 to ck4, ck4 to ck6 and ck6 to the
    next ck0. edges_by_phase holds the rising edges of those four phases.
    Each spacing is averaged over the ck0 cycles that hold an edge of every
    phase, and T is the mean period of those cycles, so the four deviations
    sum to zero.
    """
    names = ("ck0", "ck2", "ck4", "ck6")
    if len(edges_by_phase) != len(names):
        raise ValueError(f"expected the four phases ck0, ck2, ck4 and ck6, got {len(edges_by_phase)}")

    # every phase regular and at ck0's rate
    phases = []
    rates = []
    for name, edges in zip(names, edges_by_phase):
        edges, period = _regular(f"{name} edges", edges, tolerance)
        phases.append(edges)
        rates.append(period)
    for name, period in zip(names[1:], rates[1:]):
        if abs(period / rates[0] - 1) > tolerance:
            raise ValueError(f"{name} has a period of {period:.4g} s against ck0's {rates[0]:.4g} s")

    # each ck0 cycle with the first edge of every phase in it
    starts, ends = phases[0][:-1], phases[0][1:]
    times = [starts]
    for edges in phases[1:]:
        index = np.searchsorted(edges, starts, "left")
        found = np.full(starts.size, np.inf)
        inside = index < edges.size
        found[inside] = edges[index[inside]]
        times.append(found)
    times.append(ends)
    times = np.vstack(times)
    whole = np.all(times[1:4] < ends, axis=0)
    if not whole.any():
        raise ValueError("no ck0 cycle holds an edge of every phase")

    # average the spacings over whole cycles
    period = float(np.mean(ends[whole] - starts[whole]))
    deviation = np.diff(times[:, whole], axis=0).mean(axis=1) - period / 4
    far = np.flatnonzero(np.abs(deviation) > period / 8)
    if far.size:
        k = int(far[0])
        raise ValueError(f"{names[k]} to {names[(k + 1) % 4]} lies {deviation[k]:.4g} s off T/4, beyond "
                         f"T/8 = {period / 8:.4g} s, so phases are swapped or one is missing")
    return deviation, float(np.abs(deviation).max())


def sign_counts(sample_times, time, wave, level):
    """Reads of wave above and below level at the sample times, as (above, below).

    A read within 5% of the wave's full span of level is undecided and fails.
    """
    time = _values("time", time, 2)
    wave = _values("signal", wave, 2)
    samples = _values("sample times", sample_times)
    if time.size != wave.size:
        raise ValueError(f"time has {time.size} samples but the signal has {wave.size}")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time must increase strictly")
    if not np.isfinite(level):
        raise ValueError(f"level must be finite, not {level}")
    outside = np.flatnonzero((samples < time[0]) | (samples > time[-1]))
    if outside.size:
        first = int(outside[0])
        raise ValueError(f"sample {first} at {samples[first]:.4g} s lies outside the record "
                         f"{time[0]:.4g} to {time[-1]:.4g} s")

    # read each sample
    read = np.interp(samples, time, wave)
    margin = 0.05 * (wave.max() - wave.min())
    near = np.flatnonzero(np.abs(read - level) <= margin)
    if near.size:
        first = int(near[0])
        raise ValueError(f"sample {first} at {samples[first]:.4g} s reads {read[first]:.4g}, within {margin:.3g} "
                         f"of level {level:g}, so it is undecided")
    above = int(np.count_nonzero(read > level))
    return above, samples.size - above


def counts_between(edges, marks):
    """Edges in each interval [mark, next mark), one count fewer than there are marks.

    The edges must cover the marks, so a record cut short fails rather than
    counting its last interval low.
    """
    edges = edge_train("edges", edges)
    marks = edge_train("marks", marks)
    if marks[0] < edges[0] or marks[-1] > edges[-1]:
        raise ValueError(f"marks span {marks[0]:.4g} to {marks[-1]:.4g} s, outside the edge record "
                         f"{edges[0]:.4g} to {edges[-1]:.4g} s")
    return np.diff(np.searchsorted(edges, marks, "left"))


def count_error(counts, ratio):
    """Largest distance of the counts from the ratio."""
    counts = _values("counts", counts)
    if not (np.isfinite(ratio) and ratio > 0):
        raise ValueError(f"ratio must be positive, not {ratio}")
    return float(np.max(np.abs(counts - ratio)))


def step_error(measured, modelled, step):
    """Largest difference of two step responses, as a share of the step.

    Both responses hold one value a reference cycle from the step's cycle on.
    """
    measured = _values("measured response", measured, 2)
    modelled = _values("modelled response", modelled, 2)
    if measured.size != modelled.size:
        raise ValueError(f"the measured response has {measured.size} cycles, the modelled one {modelled.size}")
    if not (np.isfinite(step) and step != 0):
        raise ValueError(f"step must be a finite, non-zero size, not {step}")
    return float(np.max(np.abs(measured - modelled)) / abs(step))
