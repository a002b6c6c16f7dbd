"""Closed-loop cases of ctrl around the plant."""

import bisect
import json
import math
import os
import re
import sys
import traceback
from pathlib import Path

import cocotb
import numpy as np
from cocotb.triggers import ReadOnly, Timer
from cocotb.utils import get_sim_time

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from ridal.model import FINE_TOP, Gains, alpha_of, band_for, fine_for  # noqa: E402
from ridal.plant import Plant  # noqa: E402
from ridal.rtl import parameter as rtl_parameter  # noqa: E402

MODES = ("RESET", "SEARCH", "CALIBRATE", "ACQUIRE", "TRACK", "RELOCK", "FAIL")
CODE_FIELDS = ("band", "fine", "icp", "cp_en", "p", "s")
PEEKS = ("gear", "mode", "band_step")

# watch word of loop_tb, most significant field first
WATCH = (("gear", 8), ("mode", 8), ("band_step", 8), ("band", 5), ("fine", 10), ("icp", 5), ("cp_en", 1),
         ("bias_fast", 1), ("p", 4), ("s", 3), ("lock", 1), ("lol", 1), ("cal_fail", 1), ("ratio_bad", 1),
         ("fine_rail_hi", 1), ("fine_rail_lo", 1), ("mon_count", 10), ("mon_flag", 1))

RESET_HOLD_S = 40e-9
RELEASE_SKEW_S = 37e-12
SETTLE_SKEW_S = 15e-12
SETTLE_ERRORS = 32
SETTLE_SIGNS = 64
LOCK_SIGNS = 64

# Signs decided before the gear returned but still in the fb front end and
# its synchroniser reach the cleared sum, at most two pairs.
IN_FLIGHT_SIGNS = 4
EVENT_LIMIT = 3_000_000
COLD_LIMIT_S = 5e-6
RELOCK_LIMIT_S = 1e-6
# bias settling with the filter bypassed, the plan's cold-start budget
BIAS_WAIT_S = 0.4e-6
# modes with the loop closed, in which the bias filter is in
CLOSED_MODES = ("ACQUIRE", "TRACK", "RELOCK")
MARGIN_STEPS = 0.3
# the numerator of gain calibration, icp = ICP_NUM * N / dc, read from the logic
ICP_NUM = rtl_parameter("ICP_NUM")


def divider_code(n):
    swallow = 2 + n % 2
    return (n - swallow) // 2, swallow


def rtl_text():
    # ctrl.sv first, so that its own mode codes win
    paths = sorted((ROOT / "rtl").glob("*.sv"), key=lambda path: (path.name != "ctrl.sv", path.name))
    return "\n".join(path.read_text() for path in paths)


def mode_codes(text):
    """Numbers of the sequencer's modes, from localparams or an enum in the RTL."""
    codes = {}
    for name in MODES:
        hit = re.search(rf"\b{name}\s*=\s*(?:\d*'[sS]?([bdhBDH]))?([0-9a-fA-F_]+)", text)
        if hit:
            base = {"b": 2, "d": 10, "h": 16}.get((hit.group(1) or "d").lower())
            codes[name] = int(hit.group(2).replace("_", ""), base)
    if len(codes) == len(MODES):
        return {value: name for name, value in codes.items()}

    # fall back to the order of a plain enum
    for body in re.findall(r"enum\b[^{]*\{([^}]*)\}", text):
        names = [item.split("=")[0].strip() for item in body.split(",")]
        if set(MODES) <= set(names):
            return dict(enumerate(names))
    raise RuntimeError("no mode codes RESET..FAIL found in rtl/")


def count_instance(text):
    """Instance name of ring_count inside ctrl."""
    hit = re.search(r"^\s*ring_count\b\s*(?:#\s*\(.*?\)\s*)?(\w+)\s*\(", text, re.M | re.S)
    if not hit:
        raise RuntimeError("no ring_count instance found in rtl/")
    return hit.group(1)


class Loop:
    """Plant stepped event by event against ctrl in loop_tb."""

    def __init__(self, tb, gains, seed, noise=True, line=None):
        self.tb = tb
        self.gains = gains
        self.seed = seed
        self.noise = noise
        self.line = line
        self.modes = mode_codes(rtl_text())
        self.plant = None
        self.base_s = 0.0
        self.pending = None
        self.read_only = False
        self.watch = {}
        self.series = {}
        self.ref_edges = []
        self.fb_edges = []
        self.signs = []
        self.fine_force = None
        self.free_codes = None
        self.frozen_hz = None
        self.resets = []
        self.on_clock = []
        self.events = 0

    # time

    def now(self):
        return get_sim_time("ps") * 1e-12

    async def wait_until(self, time_s):
        # advance the simulator to an absolute time, never inside a read-only phase
        target = round(time_s * 1e12)
        delta = target - get_sim_time("ps")
        if delta > 0:
            await Timer(delta, unit="ps")
            self.read_only = False
        elif self.read_only:
            await Timer(1, unit="ps")
            self.read_only = False

    # outputs

    async def sample(self):
        # read the watch word after the clock edge has settled
        await ReadOnly()
        self.read_only = True
        raw = self.tb.watch.value
        values = {}
        if raw.is_resolvable:
            word = int(raw)
            for name, width in reversed(WATCH):
                values[name] = word & ((1 << width) - 1)
                word >>= width
        else:
            values = self.decode_unknown(str(raw))
        values["mode"] = "X" if values["mode"] is None else self.modes.get(values["mode"], f"code{values['mode']}")
        time = self.now()
        for name, value in values.items():
            if self.watch.get(name) != value:
                self.series.setdefault(name, []).append((time, value))
        self.watch = values
        return values

    def decode_unknown(self, bits):
        # an unknown internal peek reads None, an unknown output fails the case
        values = {}
        position = 0
        for name, width in WATCH:
            field = bits[position:position + width]
            position += width
            if set(field) <= {"0", "1"}:
                values[name] = int(field, 2)
            elif name in PEEKS:
                values[name] = None
            else:
                raise AssertionError(f"ctrl drives {name} unknown ({field}) at {self.now() * 1e9:.3f} ns")
        return values

    def plant_codes(self, values):
        codes = {name: values[name] for name in CODE_FIELDS}
        if self.free_codes:
            codes.update(self.free_codes)
        return codes

    def apply(self, values):
        # hand the plant the codes and bias_fast that ctrl shows
        self.plant.set_codes(**self.plant_codes(values))
        self.plant.set_bias_fast(values["bias_fast"])

    # plant

    async def start_plant(self, start_phase_s=0.0, tree_s=None):
        # start a plant at the current time with the codes ctrl shows now
        await self.wait_until(self.now() + 1e-12)
        values = await self.sample()
        self.plant = Plant(self.gains, seed=self.seed, noise=self.noise, start_phase_s=start_phase_s, tree_s=tree_s,
                           line=self.line)
        self.apply(values)
        if self.fine_force is not None:
            self.plant.pin_fine(self.fine_force)
        if self.frozen_hz is not None:
            self.plant.freeze(self.frozen_hz)
        self.base_s = math.ceil(self.now() * 1e12 + 1) * 1e-12
        self.pending = None

    def pin_fine(self, code):
        self.fine_force = code
        self.plant.pin_fine(code)

    async def run(self, until_s, stop=None):
        """Step events up to until_s; return 'stop' when stop() holds after a clock edge."""
        tb = self.tb
        while True:
            if self.pending is None:
                self.pending = self.plant.next_event()
            time, kind, value = self.pending
            absolute = self.base_s + time
            if absolute >= until_s:
                await self.wait_until(until_s)
                return "time"
            self.pending = None
            await self.wait_until(absolute)
            self.events += 1
            if self.events > EVENT_LIMIT:
                raise RuntimeError(f"more than {EVENT_LIMIT} plant events in one case")

            # drive the input of this event
            if kind == "ring":
                tb.state.value = value
            elif kind == "clk":
                tb.clk_div8.value = value
                if value:
                    values = await self.sample()
                    self.apply(values)
                    for hook in self.on_clock:
                        hook(self, values)
                    if stop is not None and stop(self):
                        return "stop"
            elif kind == "ref":
                tb.refclk.value = value
                if value:
                    self.ref_edges.append(absolute)
            elif kind == "fb":
                tb.fb.value = value
                if value:
                    self.fb_edges.append(absolute)
                else:
                    # P and S are launched on fb's falling edge, so take them there
                    values = await self.sample()
                    self.apply(values)
            elif kind == "bb":
                tb.bb.value = value
                self.signs.append((absolute, 1 if value else -1))
            else:
                raise RuntimeError(f"plant returned an unknown event kind {kind!r}")

    # DUT inputs

    async def reset(self, ratio, preset=None, start_phase_s=0.0, tree_s=None):
        """Hold rst_n low with the plant running, release it off the clock grid and return the release time."""
        tb = self.tb
        await self.wait_until(self.now())
        tb.rst_n.value = 0
        tb.ratio.value = ratio
        tb.preset_en.value = 1 if preset else 0
        if preset:
            tb.preset_band.value = preset["band"]
            tb.preset_fine.value = preset["fine"]
            tb.preset_icp.value = preset["icp"]
            tb.preset_track.value = preset.get("track", 1)
        await self.start_plant(start_phase_s, tree_s)
        release = self.base_s + RESET_HOLD_S + RELEASE_SKEW_S
        self.resets.append((self.now(), release))
        await self.run(release)
        tb.rst_n.value = 1
        return release

    async def set_ratio(self, ratio):
        await self.wait_until(self.now())
        self.tb.ratio.value = ratio

    # records

    def changes(self, name, start=0.0, end=math.inf):
        series = self.series.get(name, [])
        first = bisect.bisect_left(series, start, key=lambda item: item[0])
        return [(time, value) for time, value in series[first:] if time <= end]

    def values_between(self, name, start, end):
        # every value the field held in [start, end]
        series = self.series.get(name, [])
        first = bisect.bisect_right(series, start, key=lambda item: item[0]) - 1
        last = bisect.bisect_right(series, end, key=lambda item: item[0])
        return {value for _, value in series[max(first, 0):last]}

    def held(self, name, time):
        # the value the field held at time, None before its first reading
        series = self.series.get(name, [])
        index = bisect.bisect_right(series, time, key=lambda item: item[0]) - 1
        return series[index][1] if index >= 0 else None

    def bypass_errors(self):
        """Readings since the first reset at which bias_fast is not high in reset and while the loop is open.

        Each is (time, mode, bias_fast). In reset, from the first reading after
        rst_n fell to its release, bias_fast must be high whatever the mode
        register still holds.
        """
        if not self.resets:
            return []
        first = self.resets[0][0]
        times = {time for name in ("mode", "bias_fast") for time, _ in self.series.get(name, []) if time >= first}
        times |= {time for pair in self.resets for time in pair}
        wrong = []
        for time in sorted(times):
            mode, level = self.held("mode", time), self.held("bias_fast", time)
            in_reset = any(start <= time <= release for start, release in self.resets)
            wanted = 1 if in_reset or mode not in CLOSED_MODES else 0
            if level != wanted:
                wrong.append((time, mode, level))
        return wrong

    def errors(self, start, end):
        # fb minus the nearest reference edge, for fb edges in [start, end]
        refs = np.asarray(self.ref_edges)
        fbs = np.asarray(self.fb_edges)
        fbs = fbs[(fbs >= start) & (fbs <= end)]
        if len(refs) < 2 or len(fbs) == 0:
            return np.zeros(0)
        index = np.clip(np.searchsorted(refs, fbs), 1, len(refs) - 1)
        before, after = refs[index - 1], refs[index]
        nearest = np.where(fbs - before < after - fbs, before, after)
        return fbs - nearest

    def settle_judge(self):
        """Function of time telling whether the phase sits settled at the detector zero just before it."""
        fb_times = np.asarray(self.fb_edges)
        errors = self.errors(-math.inf, math.inf)
        sign_times = np.asarray([when for when, _ in self.signs])
        sign_values = np.asarray([sign for _, sign in self.signs])

        def judge(time):
            last = int(np.searchsorted(fb_times, time, "right"))
            recent = errors[max(last - SETTLE_ERRORS, 0):last]
            latest = int(np.searchsorted(sign_times, time, "right"))
            signs = sign_values[max(latest - SETTLE_SIGNS, 0):latest]
            if len(recent) < SETTLE_ERRORS or len(signs) < SETTLE_SIGNS:
                return False, None
            mean = float(recent.mean())
            both = bool((signs > 0).any() and (signs < 0).any())
            return abs(mean - self.gains.bbpd_offset_s) <= SETTLE_SKEW_S and both, mean
        return judge

    def settled(self, time):
        return self.settle_judge()(time)

    def lock_settled_after(self, start, end=math.inf):
        """First time after start with lock high and the phase settled, and the lock rise before it."""
        judge = self.settle_judge()
        lock = self.changes("lock", start, end)
        rises = [time for time, value in lock if value == 1]
        falls = [time for time, value in lock if value == 0]
        fb_times = np.asarray(self.fb_edges)
        for rise in rises:
            drop = min([fall for fall in falls if fall > rise], default=min(end, self.now()))
            inside = fb_times[(fb_times > rise) & (fb_times < drop)]
            for edge in [rise, *inside]:
                good, _ = judge(edge)
                if good:
                    return float(edge), rise
        return None, (rises[0] if rises else None)


def timed_out(figures, key, timeout_s, misses):
    # a case with any miss reports its time-out, never the lock time it saw
    if misses:
        figures[key] = us(timeout_s)
        figures["timed_out"] = True
    return figures


def fresh_icp(gains, band, ratio):
    # the pump code a calibration in this band would give
    span = gains.kfine(band) * FINE_TOP * 128 / gains.f_ref
    return min(max(round(ICP_NUM * ratio / span), 1), 31)


def target_hz(gains, ratio):
    return ratio * gains.f_ref


def band_step_hz(gains, band):
    low = gains.frequency(max(band - 1, 0), FINE_TOP / 2)
    high = gains.frequency(min(band + 1, 31), FINE_TOP / 2)
    return (high - low) / (min(band + 1, 31) - max(band - 1, 0))


def fine_margin_steps(gains, band, hz):
    # distance of the target inside the band's fine range, in band steps
    low, high = gains.frequency(band, 0), gains.frequency(band, FINE_TOP)
    return min(hz - low, high - hz) / band_step_hz(gains, band)


def us(value):
    return None if value is None else round(value * 1e6, 4)


def ps(value):
    return None if value is None else round(value * 1e12, 2)


def lock_holds(hold_s):
    # stop once lock has been high for hold_s
    def stop(loop):
        lock_times = loop.changes("lock")
        return bool(lock_times) and lock_times[-1][1] == 1 and loop.now() - lock_times[-1][0] >= hold_s
    return stop


def in_range(values):
    return 0 <= values["band"] <= 31 and 0 <= values["fine"] <= FINE_TOP and 0 <= values["icp"] <= 31


def first_change(loop, name, values, start, end=math.inf):
    # time of the first reading after start at which the field takes one of values
    return next((time for time, value in loop.changes(name, start, end) if value in values and time > start), None)


def bypass_cycle(loop, start, end, misses, label):
    """bias_fast high from start through band search and calibration, falling as acquisition begins.

    Returns the times after start of the band search, of acquisition and of
    the fall of bias_fast, each None when it never came.
    """
    search = first_change(loop, "mode", {"SEARCH"}, start, end)
    acquire = first_change(loop, "mode", {"ACQUIRE"}, search if search is not None else start, end)
    fall = first_change(loop, "bias_fast", {0}, start, end)
    if loop.held("bias_fast", search if search is not None else start) != 1:
        misses.append(f"{label}: bias_fast low in band search")
    if search is not None and "CALIBRATE" not in loop.values_between("mode", search, acquire or end):
        misses.append(f"{label}: no calibration between band search and acquisition")
    if acquire is not None and fall != acquire:
        fell = "never" if fall is None else f"at {us(fall - start)} us"
        misses.append(f"{label}: bias_fast fell {fell}, acquisition began at {us(acquire - start)} us")
    return search, acquire, fall


async def lock_from_cold(loop, ratio, hold_s, timeout_s, misses, changes=(), preset=None):
    """Cold start at ratio, returning the release time and the lock figures.

    changes lists (microseconds after release, ratio) written during the start.
    """
    release = await loop.reset(ratio, preset=preset)
    loop.tb._log.info(f"released at {release * 1e6:.3f} us, N = {ratio}")
    for after_us, value in changes:
        await loop.run(release + after_us * 1e-6)
        await loop.set_ratio(value)
        ratio = value
    await loop.run(release + timeout_s, stop=lock_holds(hold_s))
    locked, rise = loop.lock_settled_after(release)
    values = loop.watch
    end = loop.now()
    _, mean = loop.settled(end)

    # bias_fast through the start, the bias wait before the band search
    if preset is None:
        search, acquire, fall = bypass_cycle(loop, release, end, misses, "cold start")
        wait = None if search is None else search - release
        if wait is not None and wait < BIAS_WAIT_S:
            misses.append(f"band search {wait * 1e6:.3f} us after release, the bias wait is "
                          f"{BIAS_WAIT_S * 1e6:.1f} us")
    else:
        search, wait = None, None
        fall = first_change(loop, "bias_fast", {0}, release, end)
        closing = first_change(loop, "mode", set(CLOSED_MODES), release, end)
        if closing is None or fall != closing:
            misses.append(f"bias_fast fell at {us(None if fall is None else fall - release)} us, the loop closed at "
                          f"{us(None if closing is None else closing - release)} us")
    figures = {
        "lock_us": us(None if locked is None else locked - release),
        "lock_rise_us": us(None if rise is None else rise - release),
        "settled": locked is not None,
        "band": values["band"], "fine": values["fine"], "icp": values["icp"],
        "band_step": values["band_step"],
        "cal_fail": values["cal_fail"], "lol": values["lol"], "lock": values["lock"],
        "mode": values["mode"],
        "gear_shift": values["gear"],
        "mean_error_ps": ps(mean),
        "alpha": round(alpha_of(loop.gains, target_hz(loop.gains, ratio), values["icp"]), 3),
        "fine_margin_steps": round(fine_margin_steps(loop.gains, values["band"], target_hz(loop.gains, ratio)), 3),
        "nearest_band": band_for(loop.gains, target_hz(loop.gains, ratio)),
        "search_bands": [value for time, value in loop.series.get("band", []) if time > release][:8],
        "modes": [value for time, value in loop.series.get("mode", []) if time > release],
        "bias_wait_us": us(wait),
        "bypass_open_us": us(None if fall is None else fall - release),
    }
    if locked is None:
        misses.append(f"no settled lock within {timeout_s * 1e6:.1f} us of release")
    if values["lol"]:
        misses.append("loss of lock set")
    if values["cal_fail"]:
        misses.append("calibration failed")
    if (values["p"], values["s"]) != divider_code(ratio):
        misses.append(f"divider code {values['p']}, {values['s']} is not N = {ratio}")
    return release, locked, figures


# cases

async def case_cold(loop, case, misses):
    ratio = case["ratio"]
    hold = case.get("hold_us", 0.5) * 1e-6
    changes = case.get("changes", [])
    if changes:
        ratio = changes[-1][1]
    release, locked, figures = await lock_from_cold(loop, case["ratio"], hold, case.get("timeout_us", 8.0) * 1e-6,
                                                    misses, changes=changes)
    margin = fine_margin_steps(loop.gains, figures["band"], target_hz(loop.gains, ratio))
    figures["fine_margin_steps"] = round(margin, 3)
    limit = case.get("limit_us", COLD_LIMIT_S * 1e6) * 1e-6
    if locked is not None and locked - release > limit:
        misses.append(f"lock after {(locked - release) * 1e6:.2f} us, limit {limit * 1e6:.1f} us")
    if locked is not None and loop.watch["lock"] != 1:
        misses.append("lock fell after it rose")
    if figures["fine_margin_steps"] < case.get("margin_steps", MARGIN_STEPS):
        misses.append(f"target {figures['fine_margin_steps']:.2f} band steps inside the fine range, "
                      f"needs {MARGIN_STEPS}")
    return timed_out(figures, "lock_us", case.get("timeout_us", 8.0) * 1e-6, misses)


async def case_preset(loop, case, misses):
    """Start from presets at the target, in tracking or in geared acquisition."""
    gains = loop.gains
    ratio = case["ratio"]
    band = band_for(gains, target_hz(gains, ratio))
    fine = fine_for(gains, band, target_hz(gains, ratio))
    span = gains.kfine(band) * FINE_TOP * 128 / gains.f_ref
    icp = min(max(round(ICP_NUM * ratio / span), 1), 31)
    preset = {"band": band, "fine": fine, "icp": icp, "track": case["track"]}
    release, locked, figures = await lock_from_cold(loop, ratio, case.get("hold_us", 0.5) * 1e-6,
                                                    case.get("timeout_us", 4.0) * 1e-6, misses, preset=preset)
    figures["preset"] = [band, fine, icp]
    limit = case.get("limit_us", 1.0) * 1e-6
    if locked is not None and locked - release > limit:
        misses.append(f"lock after {(locked - release) * 1e6:.2f} us, limit {limit * 1e6:.1f} us")
    expected = "TRACK" if case["track"] else "ACQUIRE"
    if not figures["modes"] or figures["modes"][0] != expected:
        misses.append(f"modes after release {figures['modes']}, expected {expected} first")
    if {"SEARCH", "CALIBRATE"} & set(figures["modes"]):
        misses.append("presets ran a band search or calibration")
    return timed_out(figures, "lock_us", case.get("timeout_us", 4.0) * 1e-6, misses)


async def locked_at(loop, ratio, misses, hold_s=0.3e-6):
    """Cold lock at ratio held hold_s, or a miss; returns the release time or None."""
    release, locked, figures = await lock_from_cold(loop, ratio, hold_s, 8e-6, misses)
    if locked is None:
        return None, figures
    return release, figures


async def relock_steps(loop, ratio_to, misses, limit_s, timeout_s=4e-6, hold_s=0.5e-6, ratio_writes=None,
                       expect_search=False):
    """Change the ratio and time the relock to lock high and settled."""
    start_values = dict(loop.watch)
    if ratio_writes is None:
        await loop.set_ratio(ratio_to)
    else:
        for when, value in ratio_writes:
            await loop.run(when)
            await loop.set_ratio(value)
    change = loop.now() if ratio_writes is None else ratio_writes[0][0]

    # run until lock has come back after a drop and held
    def stop(run_loop):
        falls = [time for time, value in run_loop.changes("lock", change) if value == 0]
        return bool(falls) and lock_holds(hold_s)(run_loop) and run_loop.changes("lock")[-1][0] > falls[0]

    await loop.run(change + timeout_s, stop=stop)
    falls = [time for time, value in loop.changes("lock", change) if value == 0]
    dropped = bool(falls)
    locked, rise = loop.lock_settled_after(falls[0] if falls else change)
    modes = loop.values_between("mode", change, loop.now())
    tracks = [time for time, value in loop.changes("mode", change) if value == "TRACK"]
    track = max([time for time in tracks if rise is None or time <= rise], default=None)
    acquires = [time for time, value in loop.changes("mode", change) if value == "ACQUIRE"]
    acquire = max([time for time in acquires if track is None or time <= track], default=None)
    handover_ps = None
    if acquire is not None:
        first = loop.errors(acquire, acquire + 4 / loop.gains.f_ref)
        handover_ps = ps(float(first[0])) if len(first) else None
    signs = None
    if track is not None and rise is not None:
        signs = sum(1 for when, _ in loop.signs if track <= when <= rise)
    values = loop.watch
    figures = {
        "relock_us": us(None if locked is None else locked - change),
        "lock_rise_us": us(None if rise is None else rise - change),
        "lock_dropped": dropped,
        "signs_track_to_lock": signs,
        "to_acquire_us": us(None if acquire is None else acquire - change),
        "gear_us": us(None if acquire is None or track is None else track - acquire),
        "handover_error_ps": handover_ps,
        "track_to_lock_us": us(None if track is None or rise is None else rise - track),
        "modes": sorted(str(mode) for mode in modes),
        "band_from": start_values["band"], "band": values["band"], "fine": values["fine"],
        "icp_from": start_values["icp"], "icp": values["icp"],
        "band_step": start_values["band_step"],
        "lol": values["lol"], "cal_fail": values["cal_fail"],
        "divider": [values["p"], values["s"]],
    }
    if not dropped:
        misses.append("lock never dropped after the ratio change")
    if locked is None:
        misses.append(f"no settled lock within {timeout_s * 1e6:.1f} us of the change")
    elif locked - change > limit_s:
        misses.append(f"relock after {(locked - change) * 1e6:.3f} us, limit {limit_s * 1e6:.1f} us")
    if "SEARCH" in modes and not expect_search:
        misses.append("a one-step change started a band search")
    if expect_search and "SEARCH" not in modes:
        misses.append("a larger change did not start a band search")
    if values["lol"]:
        misses.append("loss of lock set")
    if (values["p"], values["s"]) != divider_code(ratio_to):
        misses.append(f"divider code {values['p']}, {values['s']} is not N = {ratio_to}")

    # the bias filter stays in through a relock, and a band search bypasses it again
    bypass = loop.values_between("bias_fast", change, loop.now())
    figures["bias_fast_seen"] = sorted(bypass)
    if expect_search:
        bypass_cycle(loop, change, loop.now(), misses, "search after the ratio change")
    elif bypass != {0}:
        misses.append(f"bias_fast read {sorted(bypass)} through the relock, must stay 0")
    figures["gear_shift"] = values["gear"]
    figures["icp_fresh"] = fresh_icp(loop.gains, values["band"], ratio_to)
    return timed_out(figures, "relock_us", timeout_s, misses)


async def case_relock(loop, case, misses):
    release, cold = await locked_at(loop, case["ratio"], misses)
    if release is None:
        return {"cold": cold}
    if case.get("band_step") is not None:
        await loop.wait_until(loop.now())
        loop.tb.dut.band_step.value = case["band_step"]
        await loop.run(loop.now() + 20e-9)
        if loop.watch["band_step"] != case["band_step"]:
            misses.append(f"band_step reads {loop.watch['band_step']} after forcing {case['band_step']}")
    writes = None
    if case.get("steps"):
        now = loop.now()
        writes = [(now + after_us * 1e-6, value) for after_us, value in case["steps"]]
    figures = await relock_steps(loop, case["ratio_to"], misses, case.get("limit_us", 1.0) * 1e-6,
                                 timeout_s=case.get("timeout_us", 4.0) * 1e-6, ratio_writes=writes,
                                 expect_search=case.get("expect_search", False))
    figures["cold_lock_us"] = cold["lock_us"]
    if case.get("judge_signs"):
        signs = figures["signs_track_to_lock"]
        if signs is None or signs < LOCK_SIGNS - IN_FLIGHT_SIGNS:
            misses.append(f"lock judged {signs} detector signs after the gear returned, needs {LOCK_SIGNS}")
    return figures


async def case_walk(loop, case, misses):
    """Cold start at the first ratio, then one step at a time through the rest, each step relocked."""
    ratios = case["ratios"]
    limit = case.get("limit_us", 1.0) * 1e-6
    timeout = case.get("timeout_us", 4.0) * 1e-6
    release, cold = await locked_at(loop, ratios[0], misses)
    steps = []
    figures = {"cold_lock_us": cold.get("lock_us"), "cold_icp": cold.get("icp"), "steps": steps}
    if release is None:
        return figures
    for ratio_from, ratio_to in zip(ratios, ratios[1:]):
        loop.tb._log.info(f"walk step {ratio_from} -> {ratio_to}")
        step_misses = []
        step = await relock_steps(loop, ratio_to, step_misses, limit, timeout_s=timeout)

        # every step keeps the pump code of a fresh calibration at its N
        if step["icp"] is not None and abs(step["icp"] - step["icp_fresh"]) > 1:
            step_misses.append(f"pump code {step['icp']}, a fresh calibration gives {step['icp_fresh']}")
            timed_out(step, "relock_us", timeout, step_misses)
        step.update({"ratio_from": ratio_from, "ratio_to": ratio_to, "misses": step_misses,
                     "passed": not step_misses})
        steps.append(step)
        misses.extend(f"{ratio_from} -> {ratio_to}: {miss}" for miss in step_misses)
        if step.get("timed_out") and not loop.watch["lock"]:
            break

    last = steps[-1]
    figures.update({"icp": last["icp"], "icp_fresh": last["icp_fresh"], "band": last["band"],
                    "worst_relock_us": max(step["relock_us"] or math.inf for step in steps),
                    "icp_path": [step["icp"] for step in steps],
                    "icp_fresh_path": [step["icp_fresh"] for step in steps]})
    if len(steps) < len(ratios) - 1:
        misses.append(f"walk stopped after {len(steps)} of {len(ratios) - 1} steps")
    return figures


async def case_recover(loop, case, misses):
    """Pin the fine DAC until loss of lock, release it, and time the lock that follows."""
    ratio = case["ratio"]
    release, cold = await locked_at(loop, ratio, misses)
    if release is None:
        return {"cold": cold}
    band, fine = loop.watch["band"], loop.watch["fine"]
    code = min(max(fine + round(case["offset_hz"] / loop.gains.kfine(band)), 0), FINE_TOP)
    await loop.wait_until(loop.now())
    start = loop.now()
    loop.pin_fine(code)
    await loop.run(start + 3e-6, stop=lambda run_loop: run_loop.watch["lol"] == 1)
    rises = [time for time, value in loop.changes("lol", start) if value == 1]
    figures = {"cold_lock_us": cold["lock_us"], "fine_pinned": code,
               "lol_us": us(rises[0] - start) if rises else None}
    if not rises:
        misses.append("no loss of lock with the fine DAC pinned")
        return figures

    # release the DAC and wait for lock again
    await loop.wait_until(loop.now())
    freed = loop.now()
    loop.fine_force = None
    loop.plant.pin_fine(None)
    limit = case.get("limit_us", COLD_LIMIT_S * 1e6) * 1e-6
    timeout = case.get("timeout_us", 8.0) * 1e-6
    await loop.run(freed + timeout, stop=lock_holds(case.get("hold_us", 0.5) * 1e-6))
    locked, rise = loop.lock_settled_after(freed)
    modes = [value for time, value in loop.changes("mode", rises[0])]
    lol_seen = loop.values_between("lol", freed, loop.now())
    figures.update({"lock_us": us(None if locked is None else locked - freed), "modes": modes,
                    "lol_seen": sorted(lol_seen), "band": loop.watch["band"], "icp": loop.watch["icp"],
                    "lock": loop.watch["lock"]})
    if locked is None:
        misses.append(f"no settled lock within {timeout * 1e6:.1f} us of the release")
    elif locked - freed > limit:
        misses.append(f"lock {(locked - freed) * 1e6:.2f} us after the release, limit {limit * 1e6:.1f} us")
    if "SEARCH" not in modes:
        misses.append("no band search after the loss of lock")

    # the band search after the loss of lock bypasses the filter again until acquisition
    # The search starts at the clock edge that sets lol, so the watch opens a picosecond before it.
    lost = rises[0] - 1e-12
    search, _, fall = bypass_cycle(loop, lost, loop.now(), misses, "search after the loss of lock")
    bypass_rise = first_change(loop, "bias_fast", {1}, lost)
    figures.update({"bypass_rise_us": us(None if bypass_rise is None else bypass_rise - rises[0]),
                    "bypass_high_us": us(None if bypass_rise is None or fall is None else fall - bypass_rise)})
    if search is None:
        misses.append("bias_fast: no band search after the loss of lock")
    elif bypass_rise != search:
        misses.append(f"bias_fast rose at {figures['bypass_rise_us']} us after the loss of lock, the band search "
                      f"began at {us(search - rises[0])} us")
    if lol_seen != {1}:
        misses.append(f"lol read {sorted(lol_seen)} after the loss of lock, must stay 1")
    return timed_out(figures, "lock_us", timeout, misses)


async def case_ratio_bad(loop, case, misses):
    ratio = case["ratio"]
    release, cold = await locked_at(loop, ratio, misses)
    if release is None:
        return {"cold": cold}
    figures = {"refused": [], "cleared": []}
    for bad in case.get("bad", (9, 17, 31, 0)):
        before = dict(loop.watch)
        start = loop.now()
        await loop.set_ratio(bad)
        await loop.run(start + case.get("dwell_us", 0.4) * 1e-6)
        end = loop.now()
        changed = [name for name in ("band", "p", "s") if loop.values_between(name, start, end) != {before[name]}]
        modes = loop.values_between("mode", start, end)
        flagged = loop.watch["ratio_bad"]
        figures["refused"].append({"ratio": bad, "ratio_bad": flagged, "changed": changed,
                                   "modes": sorted(modes), "lock": loop.watch["lock"]})
        if not flagged:
            misses.append(f"ratio {bad} not flagged")
        if changed:
            misses.append(f"ratio {bad} changed {', '.join(changed)}")
        if modes != {"TRACK"}:
            misses.append(f"ratio {bad} left tracking ({sorted(modes)})")
        if 0 in loop.values_between("lock", start, end):
            misses.append(f"lock dropped while ratio {bad} was applied")

        # return to the good ratio
        await loop.set_ratio(ratio)
        await loop.run(loop.now() + 0.2e-6)
        figures["cleared"].append(loop.watch["ratio_bad"])
    figures["lol"] = loop.watch["lol"]
    if loop.watch["lol"]:
        misses.append("loss of lock set")
    return figures


async def case_skew(loop, case, misses):
    """Step the ratio with its bits changing at different times within one logic period."""
    start_ratio = case["ratio"]
    release, cold = await locked_at(loop, start_ratio, misses)
    if release is None:
        return {"cold": cold}
    good = {divider_code(start_ratio), divider_code(case["ratio_to"])}
    figures = {"steps": []}
    current = start_ratio
    for order, phase in case["patterns"]:
        target = case["ratio_to"] if current == start_ratio else start_ratio
        period = 8 / loop.plant.frequency()
        first = loop.now() + phase * period
        writes, value = [], current
        for rank, bit in enumerate(order):
            mask = 1 << bit
            value = (value & ~mask) | (target & mask)
            writes.append((first + rank * 0.9 * period / len(order), value))
        start = loop.now()
        step_misses = []
        step = await relock_steps(loop, target, step_misses, RELOCK_LIMIT_S, ratio_writes=writes)
        seen = divider_codes_between(loop, start, loop.now())
        wrong = sorted(seen - good)
        step.update({"from": current, "to": target, "order": order, "phase": phase,
                     "values": [value for _, value in writes], "divider_codes": sorted(seen)})
        figures["steps"].append(step)
        if wrong:
            misses.append(f"{current} -> {target}: divider codes {wrong} outside N = {start_ratio}, {case['ratio_to']}")
        misses.extend(f"{current} -> {target}: {miss}" for miss in step_misses)
        current = target
    return figures


def divider_codes_between(loop, start, end):
    # every (p, s) pair ctrl showed in [start, end], both read at the same clock edge
    changes = {}
    for name in ("p", "s"):
        for time, value in loop.series.get(name, []):
            changes.setdefault(time, {})[name] = value
    held = {}
    seen = set()
    for time in sorted(changes):
        if time > end:
            break
        held.update(changes[time])
        if time > start:
            seen.add((held["p"], held["s"]))
        else:
            at_start = (held.get("p"), held.get("s"))
    if changes and min(changes) <= start:
        seen.add(at_start)
    return seen


async def case_hold(loop, case, misses):
    ratio = case["ratio"]
    release, cold = await locked_at(loop, ratio, misses)
    if release is None:
        return {"cold": cold}
    start = loop.now()
    await loop.run(start + case["hold_us"] * 1e-6)
    end = loop.now()
    errors = loop.errors(start, end)
    fines = loop.values_between("fine", start, end)
    falls = [time for time, value in loop.changes("lock", start, end) if value == 0]
    figures = {"cold_lock_us": cold["lock_us"], "held_us": us(end - start), "lock_falls": len(falls),
               "lol": loop.watch["lol"], "lock": loop.watch["lock"],
               "mean_error_ps": ps(float(errors.mean())) if len(errors) else None,
               "rms_error_ps": ps(float(np.sqrt(np.mean((errors - errors.mean()) ** 2)))) if len(errors) else None,
               "fine_span": [min(fines), max(fines)], "band": loop.watch["band"]}
    bypass = loop.values_between("bias_fast", start, end)
    figures["bias_fast_seen"] = sorted(bypass)
    if falls or loop.watch["lock"] != 1:
        misses.append(f"lock fell {len(falls)} times in {case['hold_us']} us")
    if bypass != {0}:
        misses.append(f"bias_fast read {sorted(bypass)} while lock was held, must stay 0")
    if loop.watch["lol"]:
        misses.append("loss of lock set")
    return figures


async def case_pin(loop, case, misses):
    """Pin the fine DAC away from the locked code and time the loss of lock."""
    ratio = case["ratio"]
    release, cold = await locked_at(loop, ratio, misses)
    if release is None:
        return {"cold": cold}
    band, fine = loop.watch["band"], loop.watch["fine"]
    offset = round(case["offset_hz"] / loop.gains.kfine(band))
    code = min(max(fine + offset, 0), FINE_TOP)
    await loop.wait_until(loop.now())
    start = loop.now()
    loop.pin_fine(code)
    await loop.run(start + case.get("timeout_us", 3.0) * 1e-6, stop=lambda run_loop: run_loop.watch["lol"] == 1)
    rises = [time for time, value in loop.changes("lol", start) if value == 1]
    figures = {"cold_lock_us": cold["lock_us"], "fine_locked": fine, "fine_pinned": code,
               "lol_us": us(rises[0] - start) if rises else None, "lock": loop.watch["lock"],
               "fine_code": loop.watch["fine"]}
    if not rises:
        misses.append("no loss of lock")
    elif rises[0] - start > case.get("limit_us", 2.0) * 1e-6:
        misses.append(f"loss of lock after {(rises[0] - start) * 1e6:.2f} us, limit 2 us")
    if loop.watch["lock"]:
        misses.append("lock high with loss of lock set")
    return figures


async def case_jump(loop, case, misses):
    """Move the locked ring far off at once and time the loss of lock."""
    ratio = case["ratio"]
    release, cold = await locked_at(loop, ratio, misses)
    if release is None:
        return {"cold": cold}
    await loop.wait_until(loop.now())
    start = loop.now()
    loop.plant.freeze(target_hz(loop.gains, ratio) + case["offset_hz"])
    await loop.run(start + case.get("timeout_us", 2.0) * 1e-6, stop=lambda run_loop: run_loop.watch["lol"] == 1)
    rises = [time for time, value in loop.changes("lol", start) if value == 1]
    figures = {"cold_lock_us": cold["lock_us"], "offset_mhz": case["offset_hz"] / 1e6,
               "lol_us": us(rises[0] - start) if rises else None, "lock": loop.watch["lock"]}
    if not rises:
        misses.append("no loss of lock")
    elif rises[0] - start > case["limit_us"] * 1e-6:
        misses.append(f"loss of lock after {(rises[0] - start) * 1e6:.3f} us, limit {case['limit_us']} us")
    if loop.watch["lock"]:
        misses.append("lock high with loss of lock set")
    return figures


async def case_frozen(loop, case, misses):
    """Freeze the integral path's effect with the ring held off target, lock must stay low."""
    ratio = case["ratio"]
    gains = loop.gains
    aim = target_hz(gains, ratio) + case["offset_hz"]
    pinned = {}

    # pin the fine DAC at the code for the offset once the gear has returned
    def pin_on_track(run_loop, values):
        if not pinned and values["mode"] == "TRACK":
            code = fine_for(gains, values["band"], aim)
            run_loop.plant.pin_fine(code)
            run_loop.fine_force = code
            pinned.update(time=run_loop.now(), code=code, band=values["band"])

    loop.on_clock.append(pin_on_track)
    release = await loop.reset(ratio)
    await loop.run(release + case.get("timeout_us", 4.0) * 1e-6,
                   stop=lambda run_loop: bool(pinned) and run_loop.now() - pinned["time"] >= case["watch_us"] * 1e-6)
    if not pinned:
        misses.append("tracking never reached")
        return {"mode": loop.watch["mode"]}
    start = pinned["time"]
    ring_hz = gains.frequency(pinned["band"], pinned["code"])
    signs = [sign for when, sign in loop.signs if when >= start]
    lock_seen = loop.values_between("lock", start, loop.now())
    errors = loop.errors(start + 0.5e-6, loop.now())
    figures = {"pinned_us": us(start - release), "fine_pinned": pinned["code"],
               "ring_offset_mhz": round((ring_hz - target_hz(gains, ratio)) / 1e6, 3),
               "watched_us": us(loop.now() - start), "lock_seen": sorted(lock_seen), "lol": loop.watch["lol"],
               "sign_mean": round(float(np.mean(signs)), 3) if signs else None,
               "mean_error_ps": ps(float(errors.mean())) if len(errors) else None}
    if 1 in lock_seen:
        misses.append("lock rose with the ring held off target")
    return figures


async def case_dead(loop, case, misses):
    """Dead fine DAC: calibration fails and the loop stays safe."""
    ratio = case["ratio"]
    loop.fine_force = FINE_TOP // 2 + 1
    release = await loop.reset(ratio)
    await loop.run(release + case.get("timeout_us", 6.0) * 1e-6, stop=lambda run_loop: run_loop.watch["cal_fail"] == 1)
    rises = [time for time, value in loop.changes("cal_fail", release) if value == 1]
    figures = {"cal_fail_us": us(rises[0] - release) if rises else None}
    if not rises:
        misses.append("calibration did not fail")
        figures["mode"] = loop.watch["mode"]
        return figures

    # watch the safe state
    start = loop.now()
    unsafe = []

    def check(run_loop, values):
        if values["cp_en"] or values["lock"] or values["fine"] != 512 or not in_range(values):
            unsafe.append({name: values[name] for name in ("cp_en", "lock", "fine", "band", "mode")})

    loop.on_clock.append(check)
    await loop.run(start + case.get("watch_us", 1.0) * 1e-6)
    bands = loop.values_between("band", start, loop.now())
    figures.update({"mode": loop.watch["mode"], "cp_en": loop.watch["cp_en"], "fine": loop.watch["fine"],
                    "band": loop.watch["band"], "bands_seen": sorted(bands), "lock": loop.watch["lock"],
                    "unsafe_cycles": len(unsafe)})
    if unsafe:
        misses.append(f"{len(unsafe)} logic cycles unsafe after cal_fail, first {unsafe[0]}")
    if loop.watch["mode"] != "FAIL":
        misses.append(f"mode {loop.watch['mode']} after cal_fail")
    if len(bands) != 1:
        misses.append(f"band moved after cal_fail ({sorted(bands)})")
    return figures


async def case_count(loop, case, misses):
    """Free-running ring at fixed codes, every tick, 16-cycle count and monitor reading against the ring's frequency."""
    gains = loop.gains
    instance = count_instance(rtl_text())
    counter = getattr(loop.tb.dut, instance)
    ticks = []

    def read_tick(run_loop, values):
        if int(counter.tick.value):
            ticks.append(int(counter.cycles.value))

    loop.on_clock.append(read_tick)
    points = []
    for point in case["points"]:
        band = band_for(gains, point["hz"])
        fine = fine_for(gains, band, point["hz"])
        ring_hz = gains.frequency(band, fine)
        loop.free_codes = {"band": band, "fine": fine, "cp_en": 0}
        ticks.clear()
        phase = point.get("ref_phase", 0.0) / gains.f_ref
        release = await loop.reset(16, start_phase_s=phase, tree_s=point.get("tree_s"))
        await loop.run(release + case.get("ticks", 12) * 16e-9 + 60e-9)
        per_tick = 4 * ring_hz / gains.f_ref
        per_window = 16 * ring_hz / gains.f_ref
        windows = [sum(ticks[index:index + 4]) for index in range(len(ticks) - 3)]
        tick_error = max((abs(count - per_tick) for count in ticks), default=None)
        window_error = max((abs(count - per_window) for count in windows), default=None)

        # monitor readings since release, 16-cycle windows of clk_div8 edges
        readings = sorted({value for _, value in loop.changes("mon_count", release)})
        monitor_error = max((abs(reading - per_window / 8) for reading in readings), default=None)
        summary = {"hz": round(ring_hz), "tree_ps": ps(loop.plant.tree_s), "ref_phase": point.get("ref_phase", 0.0),
                   "ticks": len(ticks), "tick_error": None if tick_error is None else round(tick_error, 3),
                   "window_error": None if window_error is None else round(window_error, 3),
                   "monitor_readings": readings,
                   "monitor_error": None if monitor_error is None else round(monitor_error, 3)}
        points.append(summary)
        if len(windows) < case.get("ticks", 12) - 5:
            misses.append(f"{summary}: only {len(ticks)} ticks")
        elif window_error > 1 or tick_error > 1:
            misses.append(f"{summary}: count off by more than one")
        if monitor_error is None:
            misses.append(f"{summary}: no monitor reading")
        elif monitor_error > 1:
            misses.append(f"{summary}: monitor reading off by more than one")
    return {"points": points, "worst_window_error": max((point["window_error"] or 0) for point in points),
            "worst_monitor_error": max((point["monitor_error"] or 0) for point in points)}


async def case_wait(loop, case, misses):
    """Ring held at fixed frequencies from reset, the bias wait from release to the band search."""
    points = []
    for point in case["points"]:
        loop.frozen_hz = point["hz"]
        phase = point.get("ref_phase", 0.0) / loop.gains.f_ref
        release = await loop.reset(case.get("ratio", 16), start_phase_s=phase)
        await loop.run(release + 2 * BIAS_WAIT_S, stop=lambda run_loop: run_loop.watch["mode"] == "SEARCH")
        search = first_change(loop, "mode", {"SEARCH"}, release)
        wait = None if search is None else search - release
        high = loop.values_between("bias_fast", loop.resets[-1][0], loop.now())
        summary = {"hz": point["hz"], "ref_phase": point.get("ref_phase", 0.0), "wait_us": us(wait),
                   "bias_fast_seen": sorted(high)}
        points.append(summary)
        if wait is None:
            misses.append(f"{summary}: no band search within {2 * BIAS_WAIT_S * 1e6:.1f} us of release")
        elif wait < BIAS_WAIT_S:
            misses.append(f"{summary}: band search {wait * 1e6:.4f} us after release, the bias wait is "
                          f"{BIAS_WAIT_S * 1e6:.1f} us")
        if high != {1}:
            misses.append(f"{summary}: bias_fast read {sorted(high)} from reset to the band search")
    loop.frozen_hz = None
    waits = [point["wait_us"] for point in points if point["wait_us"] is not None]
    return {"points": points, "shortest_wait_us": min(waits, default=None), "longest_wait_us": max(waits, default=None)}


CASES = {"cold": case_cold, "preset": case_preset, "relock": case_relock, "ratio_bad": case_ratio_bad,
         "skew": case_skew, "hold": case_hold, "pin": case_pin, "jump": case_jump, "frozen": case_frozen,
         "dead": case_dead, "count": case_count, "walk": case_walk, "recover": case_recover, "wait": case_wait}


async def run_one(tb, gains_text, case):
    """Run one case and write its result file."""
    result = {"name": case["name"], "kind": case["kind"], "passed": False}
    misses = []
    loop = None
    try:
        # leave the previous case's read-only phase before driving anything
        await Timer(1, unit="ps")
        gains = Gains.from_json(gains_text())
        loop = Loop(tb, gains, case["seed"], noise=case.get("noise", True), line=case.get("line"))
        started = loop.now()
        figures = await CASES[case["kind"]](loop, case, misses)

        # bias_fast against the mode at every reading of the case
        wrong = loop.bypass_errors()
        figures["bypass_errors"] = len(wrong)
        if wrong:
            time, mode, level = wrong[0]
            misses.append(f"bias_fast {level} in {mode} at {us(time - started)} us, {len(wrong)} readings wrong")
        result.update(figures)
        result["passed"] = not misses
    except Exception as error:
        misses.append(f"case raised {type(error).__name__}: {error}")
        result["error"] = traceback.format_exc()
    result["misses"] = misses
    if loop is not None and case.get("dump"):
        result["series"] = {name: [(us(time - started), value) for time, value in loop.series.get(name, [])]
                            for name in case["dump"]}
    if loop is not None:
        result["simulated_us"] = us(loop.now() - started)
        result["events"] = loop.events
    Path(case["result"]).write_text(json.dumps(result, indent=1, default=str))
    tb._log.info(f"{case['name']}: {'PASS' if result['passed'] else 'MISS'} {misses}")


@cocotb.test()
async def closed_case(tb):
    """Closed-loop cases listed in $RIDAL_CASE, one after another, with the gains in $RIDAL_GAINS."""
    listing = json.loads(Path(os.environ["RIDAL_CASE"]).read_text())

    def gains_text():
        return Path(os.environ["RIDAL_GAINS"]).read_text()

    # Each case resets ctrl and starts its own plant, so one simulator run serves many
    for case in listing.get("cases", [listing]):
        await run_one(tb, gains_text, case)
