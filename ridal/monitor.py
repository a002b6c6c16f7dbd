"""Frequency monitor reference."""

from dataclasses import dataclass

import numpy as np

from ridal.measure import edge_train

BASE_CYCLES = 16
LARGEST_CODE = 4
COUNT_BITS = 10


def window_cycles(code):
    """Reference cycles in the window of mon_win code m: 16 * 2**m."""
    if int(code) != code or not 0 <= code <= LARGEST_CODE:
        raise ValueError(f"window code must be a whole number from 0 to {LARGEST_CODE}, not {code}")
    return BASE_CYCLES << int(code)


@dataclass
class Readings:
    counts: np.ndarray
    flags: np.ndarray
    times: np.ndarray

    def held(self, time):
        """Count and flag held in the register at time."""
        index = int(np.searchsorted(self.times, time, "right")) - 1
        if index < 0:
            raise ValueError(f"no window has closed by {time:.4g} s (first closes at {self.times[0]:.4g} s)")
        return int(self.counts[index]), bool(self.flags[index])


def monitor(ref_edges, div8_edges, code, mon_min, mon_max):
    """Count clk_div8 rising edges over abutting windows of reference cycles.

    The window opens on the first reference edge, and the edge that closes each
    window opens the next. An edge of clk_div8 on a window's boundary counts in
    the window that it opens. Each reading is held from its closing edge on, and
    flagged when outside [mon_min, mon_max].
    """
    ref = edge_train("reference edges", ref_edges)
    div8 = edge_train("clk_div8 edges", div8_edges)
    cycles = window_cycles(code)
    for name, value in (("mon_min", mon_min), ("mon_max", mon_max)):
        if int(value) != value or not 0 <= value < 1 << COUNT_BITS:
            raise ValueError(f"{name} must be a {COUNT_BITS}-bit count, not {value}")
    windows = (ref.size - 1) // cycles
    if windows < 1:
        raise ValueError(f"{ref.size} reference edges hold no whole window of {cycles} cycles")
    bounds = ref[: windows * cycles + 1 : cycles]

    # require clk_div8 to run over every window, since it also clocks the monitor
    gap = np.diff(div8).max()
    if div8[0] > bounds[0] + gap or div8[-1] < bounds[-1] - gap:
        raise ValueError(f"clk_div8 edges ({div8[0]:.4g} to {div8[-1]:.4g} s) do not cover the windows "
                         f"({bounds[0]:.4g} to {bounds[-1]:.4g} s)")

    # count edges in [open, close) and compare
    counts = np.diff(np.searchsorted(div8, bounds, "left"))
    if counts.max() >= 1 << COUNT_BITS:
        raise ValueError(f"count {counts.max()} overflows the {COUNT_BITS}-bit reading")
    flags = (counts < mon_min) | (counts > mon_max)
    return Readings(counts, flags, bounds[1:])


def reference_edges(period, cycles):
    """Rising edges of the reference, one more than cycles, the first at 0."""
    if not (np.isfinite(period) and period > 0) or int(cycles) != cycles or cycles < 1:
        raise ValueError(f"need a positive period and whole cycles, got {period} and {cycles}")
    return np.arange(int(cycles) + 1) * period


def div8_edges(ratio, period, cycles, phase):
    """Rising edges of clk_div8 for f_out = ratio * f_ref over cycles reference periods.

    The first edge falls phase clk_div8 periods after the first reference edge.
    Positions are worked out in reference cycles before scaling by the period, so
    an edge that lands on a reference edge lands on it exactly.
    """
    if not (np.isfinite(ratio) and ratio > 0):
        raise ValueError(f"ratio must be positive, not {ratio}")
    if not (np.isfinite(phase) and 0 <= phase < 1):
        raise ValueError(f"phase must lie in [0, 1), not {phase}")
    reference_edges(period, cycles)
    count = int(np.ceil(cycles * ratio / 8)) + 2
    return (phase + np.arange(count)) * 8 / ratio * period


def readings_at_ratio(ratio, period, code, windows, phase, mon_min=0, mon_max=(1 << COUNT_BITS) - 1):
    """Monitor readings for an ideal clock at ratio times the reference."""
    cycles = window_cycles(code) * windows
    return monitor(reference_edges(period, cycles), div8_edges(ratio, period, cycles, phase),
                   code, mon_min, mon_max)


# ctrl's captures: front_ref arms on the second reference edge after rst_n
# rises and captures the clk_div8 count on every fourth edge from then on
ARM_EDGES = 2
CAPTURE_CYCLES = 4

# Logic periods from a capture to its reading on mon_count: the toggle's
# two-flop synchroniser, the word's load and the reading's register, and one
# more when the synchroniser's first flop misses the toggle.
READ_LATENCY = (3, 5)

# allowance for the co-simulation's bridges and its logic delay
BRIDGE_SLACK = 0.1e-9


class NoReading(ValueError):
    """No window of the monitor both opened and showed its reading within a run."""


def capture_edges(ref_edges, release):
    """Reference edges on which ctrl captures the clk_div8 count, from rst_n's release at release."""
    ref = edge_train("reference edges", ref_edges)
    if not np.isfinite(release):
        raise ValueError(f"release must be a finite time, not {release}")
    return ref[ref > release][ARM_EDGES + CAPTURE_CYCLES - 1::CAPTURE_CYCLES]


def windows(captures, code):
    """(open, close) of every whole window over the captures, the first opening on the first capture."""
    captures = np.asarray(captures, dtype=float)
    per = window_cycles(code) // CAPTURE_CYCLES
    whole = max(captures.size - 1, 0) // per
    return [(float(captures[k * per]), float(captures[(k + 1) * per])) for k in range(whole)]


def loop_reading(time, counts, ref_edges, release, running, div8_edges, code=0):
    """The last reading that ctrl's monitor showed on mon_count in a run, of a window opened after running.

    counts holds mon_count decoded at each time sample, and the windows
    follow ctrl's captures from rst_n's release. A window counts when it
    opened at or after running and its reading showed within the run.
    mon_count must stay as it is from the window's close until three logic
    periods after it, and from five logic periods after it until the next
    reading can come. The first window's reading must replace the reset
    value. A later one may equal the reading before it, which is then taken
    as its own once five logic periods have passed.

    Returns opened, closed, appeared (None for an equal reading), the count
    and the time it was read at. Raises NoReading, saying why, when no
    window qualifies, and ValueError on a bad record or on a mon_count that
    moved when no reading was due.
    """
    time = edge_train("time", time)
    counts = np.asarray(counts)
    if counts.shape != time.shape:
        raise ValueError(f"mon_count has shape {counts.shape} against {time.size} time samples")
    if counts.dtype.kind not in "iu" or counts.min() < 0 or counts.max() >= 1 << COUNT_BITS:
        raise ValueError(f"mon_count must hold {COUNT_BITS}-bit whole numbers")
    div8 = edge_train("clk_div8 edges", div8_edges)
    if not np.isfinite(running):
        raise ValueError(f"running must be a finite time, not {running}")
    captures = capture_edges(ref_edges, release)
    bounds = windows(captures, code)
    if not bounds:
        raise NoReading(f"{captures.size} captures after the release at {release * 1e9:.3f} ns hold no whole "
                        f"window of {window_cycles(code)} cycles")

    end = time[-1]
    moves = time[np.flatnonzero(np.diff(counts) != 0) + 1]
    found, reasons = [], []
    for index, (opened, closed) in enumerate(bounds):
        inside = div8[(div8 >= opened) & (div8 <= closed)]
        if inside.size < 2:
            raise ValueError(f"clk_div8 has {inside.size} edges in the window from {opened * 1e9:.3f} ns")
        period = float(np.median(np.diff(inside)))
        earliest = closed + READ_LATENCY[0] * period - BRIDGE_SLACK
        latest = closed + READ_LATENCY[1] * period + BRIDGE_SLACK
        read_by = min(latest, end)
        span = f"window {opened * 1e9:.3f} to {closed * 1e9:.3f} ns"

        # quiet before the reading can come
        early = moves[(moves > closed) & (moves <= earliest)]
        if early.size:
            raise ValueError(f"{span}: mon_count moved at {early[0] * 1e9:.3f} ns, before its reading could come")

        # the reading, shown within the run
        arrivals = moves[(moves > earliest) & (moves <= read_by)]
        appeared = float(arrivals[-1]) if arrivals.size else None
        if latest > end and (appeared is None or appeared > end - BRIDGE_SLACK):
            reasons.append(f"{span}: its reading was due by {latest * 1e9:.3f} ns and had not shown when the run "
                           f"ended at {end * 1e9:.3f} ns")
            continue

        # held until the next reading can come
        hold_end = end if index + 1 == len(bounds) else min(end, bounds[index + 1][1] + READ_LATENCY[0] * period
                                                               - BRIDGE_SLACK)
        late = moves[(moves > read_by) & (moves <= hold_end)]
        if late.size:
            raise ValueError(f"{span}: mon_count moved at {late[0] * 1e9:.3f} ns while its reading was held")
        sample = int(np.searchsorted(time, read_by, "right")) - 1
        if appeared is None and index == 0:
            raise NoReading(f"{span}: mon_count still read {int(counts[sample])} from reset at "
                            f"{latest * 1e9:.3f} ns")
        if opened < running:
            reasons.append(f"{span}: opened before the ring and dividers ran ({running * 1e9:.3f} ns)")
            continue
        found.append({"opened": opened, "closed": closed, "appeared": appeared, "count": int(counts[sample]),
                      "read_at": float(time[sample])})
    if not found:
        raise NoReading("; ".join(reasons))
    return found[-1]
