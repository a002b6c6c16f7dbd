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
