"""cocotb bench of ctrl with ring-derived clocks."""

import random

import cocotb
from cocotb.triggers import FallingEdge, First, ReadOnly, RisingEdge, Timer
from cocotb.utils import get_sim_time

STEP_SHIFT = 4
HOLD_PAIRS = 20
DWELL_PAIRS = 2
# pairs after the gear at two and then one shift above its base
SETTLE_PAIRS = 16
# gear starts above the tracking step: from a calibration or preset, and from a relock or rail step
NARROW_STEPS = 4
WIDE_STEPS = 6
TAKE_BACK = 3
LANDING_MARGIN = 128
FINE_MAX = 1023
PAIRS = 40
SEED = 20261220
MID = {"band": 16, "fine": 512, "icp": 16}
QUALIFY_CYCLES = 10
# fb falling edges from the logic's new P, S word to its launch
LAUNCH_EDGES = 4
# fine span assumed before a calibration; the logic tracks one shift lower above 5 N and two above 10 N,
# and the gear runs from one shift lower above 7 N
DC_DEFAULT = 104
MODES = {"RESET": 0, "SEARCH": 1, "CALIBRATE": 2, "ACQUIRE": 3, "TRACK": 4, "RELOCK": 5, "FAIL": 6}
MODE_NAMES = {code: name for name, code in MODES.items()}
# modes with the loop closed, in which the bias filter is in
CLOSED_MODES = ("ACQUIRE", "TRACK", "RELOCK")


def tracking_shift(span, ratio):
    return STEP_SHIFT - (span > 5 * ratio) - (span > 10 * ratio)


def base_shift(span, ratio):
    return STEP_SHIFT - (span > 7 * ratio)


def divider_code(n):
    swallow = 2 + n % 2
    return (n - swallow) // 2, swallow


def value(handle):
    # read a settled signal, failing on x or z
    raw = handle.value
    if not raw.is_resolvable:
        raise AssertionError(f"{handle._name} is unknown: {raw}")
    return int(raw)


def outputs(tb):
    names = ("band", "fine", "icp", "cp_en", "bias_fast", "p", "s", "lock", "lol", "cal_fail", "ratio_bad",
             "fine_rail_hi", "fine_rail_lo", "mon_count", "mon_flag")
    return {name: value(getattr(tb, name)) for name in names}


async def apply_reset(tb, ratio=16, preset=None, divide=10, phase=0, track=True, ring_ratio=None):
    # hold the clocks in restart, set the inputs and pull rst_n low
    # The reference runs at 1/ring_ratio of the ring, by default 1/divide.
    tb.restart.value = 1
    tb.fb_enable.value = 0
    tb.count_clear.value = 1
    tb.divide.value = divide
    tb.phase.value = phase
    tb.ref_quarters.value = 4 * (ring_ratio or divide)
    tb.bb.value = 0
    tb.ratio.value = ratio
    tb.preset_en.value = 1 if preset else 0
    tb.preset_track.value = 1 if track else 0
    band, fine, icp = preset if preset else (0, 0, 0)
    tb.preset_band.value = band
    tb.preset_fine.value = fine
    tb.preset_icp.value = icp
    tb.rst_n.value = 0
    await Timer(1000, unit="ps")


async def release(tb):
    # start the clocks, release rst_n off the clock grid and wait out the synchroniser
    tb.restart.value = 0
    await Timer(1037, unit="ps")
    tb.rst_n.value = 1
    for _ in range(4):
        await RisingEdge(tb.clk_div8)
    tb.count_clear.value = 0


async def start_pairs(tb):
    # run fb until front_fb is armed and the next edge opens a pair
    # Alternate bb meanwhile, so every pair sent so far sums to zero.
    tb.fb_enable.value = 1
    front = tb.dut.front
    level = 0
    while True:
        level ^= 1
        tb.bb.value = level
        await FallingEdge(tb.fb)
        await Timer(30, unit="ps")
        if value(front.armed) == 1 and value(front.second) == 0:
            return


def pending_levels(tb):
    # zero pairs sent by front_fb but not yet counted in the logic clock
    front = value(tb.dut.front.level_toggle)
    counted = value(tb.dut.level_sync.last)
    return 1 if front != counted else 0


async def send_signs(tb, signs):
    # present one sign before each fb falling edge, where front_fb takes it
    for sign in signs:
        tb.bb.value = 1 if sign > 0 else 0
        await FallingEdge(tb.fb)
        await Timer(30, unit="ps")


@cocotb.test()
async def sign_transfer(tb):
    """Every +2, -2 and zero pair reaches the logic at N = 10..16 and 32 clock phases."""
    rng = random.Random(SEED)
    failures = []
    segments = 0
    for divide in range(10, 17):
        for phase in range(32):
            await apply_reset(tb, ratio=divide, preset=(MID["band"], MID["fine"], MID["icp"]),
                              divide=divide, phase=phase)
            await release(tb)
            await start_pairs(tb)
            await ReadOnly()
            start = value(tb.dut.accumulator.acc)
            shift = value(tb.dut.gear_shift)
            want_shift = tracking_shift(DC_DEFAULT, divide)
            if shift != want_shift:
                failures.append((divide, phase, "shift", shift, want_shift))
                tb._log.error(f"N {divide} phase {phase}: tracking shift {shift}, expected {want_shift}")
            await Timer(1, unit="ps")
            levels_before = value(tb.level_count) + pending_levels(tb)
            signs = [rng.choice((-1, 1)) for _ in range(2 * PAIRS)]
            await send_signs(tb, signs)
            tb.fb_enable.value = 0
            for _ in range(8):
                await RisingEdge(tb.clk_div8)
            await ReadOnly()
            end = value(tb.dut.accumulator.acc)

            pairs = list(zip(signs[0::2], signs[1::2]))
            ups = sum(1 for first, second in pairs if first + second == 2)
            downs = sum(1 for first, second in pairs if first + second == -2)
            levels = len(pairs) - ups - downs
            got_ups, got_downs = value(tb.up_count), value(tb.down_count)
            got_levels = value(tb.level_count) - levels_before
            moved = (end - start) >> shift if end >= start else -((start - end) >> shift)
            exact = (end - start) % (1 << shift) == 0
            segments += 1
            if (got_ups, got_downs, got_levels) != (ups, downs, levels) or moved != sum(signs) or not exact:
                failures.append((divide, phase, sum(signs), moved, ups, got_ups, downs, got_downs, levels, got_levels))
                tb._log.error(f"N {divide} phase {phase}: signs {sum(signs)}, accumulated {(end - start) / (1 << shift)}, "
                              f"+2 pairs {ups} got {got_ups}, -2 pairs {downs} got {got_downs}, "
                              f"zero pairs {levels} got {got_levels}")
            await Timer(100, unit="ps")
        tb._log.info(f"N = {divide}: 32 phases run, {len(failures)} mismatches so far")
    tb._log.info(f"sign_segments = {segments}")
    tb._log.info(f"sign_mismatches = {len(failures)}")
    assert segments == 7 * 32, "not every ratio and phase ran"
    assert not failures, f"{len(failures)} segments lost or doubled signs, first {failures[0]}"


async def drive_to_rail(tb, level, cycles_limit, hold_cycles):
    """Hold bb at level and check fine every logic cycle until the rail holds."""
    tb.bb.value = level
    previous = value(tb.fine)
    previous_top = value(tb.dut.accumulator.acc) >> 8
    history, problems = [], []
    held = 0
    for cycle in range(cycles_limit):
        await RisingEdge(tb.clk_div8)
        await ReadOnly()
        fine = value(tb.fine)
        acc = value(tb.dut.accumulator.acc)
        top = acc >> 8
        rail = value(tb.fine_rail_hi if level else tb.fine_rail_lo)
        history.append(fine)
        if not 0 <= fine <= FINE_MAX:
            problems.append(f"cycle {cycle}: fine {fine} outside 0..1023")
        if abs(fine - previous) > 1:
            problems.append(f"cycle {cycle}: fine jumped {previous} -> {fine}")
        if (level and top < previous_top) or (not level and top > previous_top):
            problems.append(f"cycle {cycle}: accumulator moved against the sign, {previous_top} -> {top}")
        at_rail = acc == ((FINE_MAX << 8) if level else 0)
        if rail != at_rail:
            problems.append(f"cycle {cycle}: rail flag {rail} with accumulator {acc:#x}")
        if at_rail:
            # fine is registered from the accumulator and its dither one cycle later
            if held >= 1 and fine != (FINE_MAX if level else 0):
                problems.append(f"cycle {cycle}: fine {fine} at the rail")
            held += 1
            if held >= hold_cycles:
                break
        previous, previous_top = fine, top
        if problems and len(problems) > 20:
            break
        if cycle % 4096 == 0:
            tb._log.info(f"cycle {cycle}: fine {fine}")
    else:
        problems.append(f"rail not reached in {cycles_limit} cycles")

    await Timer(1, unit="ps")

    # check the 64-cycle means never move against the sign
    blocks = [sum(history[index:index + 64]) / 64 for index in range(0, len(history) - 63, 64)]
    for first, second in zip(blocks, blocks[1:]):
        if (level and second < first - 1 / 64) or (not level and second > first + 1 / 64):
            problems.append(f"64-cycle mean of fine moved {first:.3f} -> {second:.3f}")
            break
    for problem in problems[:10]:
        tb._log.error(problem)
    return problems, len(history)


@cocotb.test()
async def fine_rails(tb):
    """The accumulator driven into both rails keeps fine in 0..1023 and monotonic."""
    # at N = 16 the default fine span puts the tracking step at STEP_SHIFT - 1
    await apply_reset(tb, ratio=16, preset=(MID["band"], 1000, MID["icp"]), divide=16, phase=5)
    await release(tb)
    tb.fb_enable.value = 1

    tb._log.info("driving up from fine 1000")
    problems, cycles = await drive_to_rail(tb, 1, 4000, 256)
    tb._log.info(f"upper rail after {cycles} cycles, {len(problems)} problems")
    assert value(tb.fine) == FINE_MAX and value(tb.fine_rail_hi) == 1

    tb._log.info("driving down from the upper rail to the lower rail")
    down_problems, cycles = await drive_to_rail(tb, 0, 80000, 256)
    tb._log.info(f"lower rail after {cycles} cycles, {len(down_problems)} problems")
    problems += down_problems
    assert value(tb.fine) == 0 and value(tb.fine_rail_lo) == 1

    tb._log.info("leaving the lower rail")
    tb.bb.value = 1
    for _ in range(400):
        await RisingEdge(tb.clk_div8)
    await ReadOnly()
    if value(tb.fine_rail_lo) != 0 or value(tb.dut.accumulator.acc) == 0:
        problems.append("accumulator stuck at the lower rail")
        tb._log.error(problems[-1])
    tb._log.info(f"rail_problems = {len(problems)}")
    assert not problems, f"{len(problems)} rail problems, first: {problems[0]}"


async def check_codes(tb, expected, when):
    await ReadOnly()
    got = outputs(tb)
    wrong = {name: (got[name], want) for name, want in expected.items() if got[name] != want}
    tb._log.info(f"{when}: {got}")
    assert not wrong, f"{when}: (got, expected) {wrong}"
    await Timer(1, unit="ps")


@cocotb.test()
async def reset_codes(tb):
    """rst_n loads the mid codes, or the presets with preset_en."""
    p_code, s_code = divider_code(12)
    mid = {"band": 16, "fine": 512, "icp": 16, "cp_en": 0, "bias_fast": 1, "p": p_code, "s": s_code,
           "lock": 0, "lol": 0, "cal_fail": 0, "ratio_bad": 0, "fine_rail_hi": 0, "fine_rail_lo": 0}

    # mid codes, before and after release, with signs arriving
    await apply_reset(tb, ratio=12)
    await check_codes(tb, {**mid, "mon_count": 0, "mon_flag": 0}, "mid codes in reset without a clock")
    await release(tb)
    await start_pairs(tb)
    await send_signs(tb, [1] * 40)
    await check_codes(tb, mid, "mid codes after release, bb high")

    # presets, and tracking from the start
    preset = (3, 1000, 21)
    want = {"band": 3, "fine": 1000, "icp": 21, "cp_en": 1, "bias_fast": 0, "p": p_code, "s": s_code,
            "lock": 0, "lol": 0, "cal_fail": 0, "ratio_bad": 0, "fine_rail_hi": 0, "fine_rail_lo": 0}
    await apply_reset(tb, ratio=12, preset=preset)
    await check_codes(tb, {**want, "cp_en": 0, "bias_fast": 1, "mon_count": 0, "mon_flag": 0},
                      "presets in reset without a clock")
    await release(tb)
    await check_codes(tb, want, "presets after release")
    await start_pairs(tb)
    await send_signs(tb, [1] * 40)
    await ReadOnly()
    assert value(tb.fine) > 1000, "fine did not rise from the preset with bb high"
    assert value(tb.cp_en) == 1
    await Timer(1, unit="ps")

    # presets on the rails
    for fine, hi, lo in ((1023, 1, 0), (0, 0, 1)):
        await apply_reset(tb, ratio=12, preset=(0, fine, 0))
        await check_codes(tb, {"fine": fine, "fine_rail_hi": hi, "fine_rail_lo": lo}, f"preset fine {fine} in reset")
        await release(tb)
        await check_codes(tb, {"fine": fine, "fine_rail_hi": hi, "fine_rail_lo": lo}, f"preset fine {fine} after release")

    # ratio outside 10..16 at reset falls back to 16, later ones are kept or ignored
    # P and S leave the start code only on fb's falling edges, so fb runs here.
    await apply_reset(tb, ratio=20)
    await check_codes(tb, {**dict(zip(("p", "s"), divider_code(16))), "ratio_bad": 1}, "ratio 20 in reset")
    await release(tb)
    tb.fb_enable.value = 1
    for ratio, kept in ((11, 11), (9, 11), (31, 11), (16, 16), (0, 16), (10, 10)):
        tb.ratio.value = ratio
        for _ in range(QUALIFY_CYCLES):
            await RisingEdge(tb.clk_div8)
        for _ in range(LAUNCH_EDGES):
            await FallingEdge(tb.fb)
        bad = 0 if 10 <= ratio <= 16 else 1
        await check_codes(tb, {**dict(zip(("p", "s"), divider_code(kept))), "ratio_bad": bad}, f"ratio {ratio}")


async def settle_events(tb, cycles=8):
    # stop fb between pairs and let the last pair reach the accumulator
    tb.fb_enable.value = 0
    for _ in range(cycles):
        await RisingEdge(tb.clk_div8)
    await ReadOnly()


async def resume_pairs(tb):
    # let fb run again from the next pair
    await Timer(1, unit="ps")
    tb.fb_enable.value = 1


class Gear:
    """The integral's step ladder for pairs of equal signs, as the RTL steps it."""

    def __init__(self, shift, base, track):
        self.shift, self.base, self.track = shift, base, track
        self.settle = self.stepped = self.dwell = 0
        self.have_last = False
        self.last_up = False
        self.done = False

    def pair(self, up):
        # return the accumulator's move for one pair
        full = 2 << self.shift
        if self.settle:
            self.settle -= 1
            if self.settle == SETTLE_PAIRS:
                self.shift = self.base + 1
            elif self.settle == 0:
                self.shift = self.track
            return full if up else -full
        if self.have_last and up != self.last_up and self.dwell == 0:
            # a reversal quarters the step from four shifts above the base, else halves it,
            # takes back the lag at large steps and hands over from one above the base
            drop = 2 if self.shift >= self.base + 4 else 1
            new = 2 << (self.shift - drop) if self.shift > self.base else full
            move = new + (min(TAKE_BACK, self.stepped) * full if self.shift >= self.base + 3 else 0)
            if self.shift == self.base + 1:
                self.shift, self.settle, self.done = self.base + 2, 2 * SETTLE_PAIRS, True
            elif self.shift > self.base:
                self.shift -= drop
            self.stepped, self.last_up = 1, up
            self.dwell = DWELL_PAIRS if self.base < self.shift <= self.base + 2 else 0
            return move if up else -move
        self.stepped = min(self.stepped + 1, 3)
        if self.dwell:
            self.dwell -= 1
        else:
            self.last_up = up
        self.have_last = True
        return full if up else -full


@cocotb.test()
async def gear_steps(tb):
    """Geared acquisition holds its first pairs, cuts its step at each reversal and returns to tracking."""
    problems = []
    await apply_reset(tb, ratio=16, preset=(MID["band"], MID["fine"], 12), divide=16, phase=3, track=False)
    await release(tb)
    await ReadOnly()
    mode, shift = value(tb.dut.mode), value(tb.dut.gear_shift)
    tb._log.info(f"released in {MODE_NAMES[mode]} with gear shift {shift}, cp_en {value(tb.cp_en)}")
    if (mode, shift, value(tb.cp_en)) != (MODES["ACQUIRE"], STEP_SHIFT + NARROW_STEPS, 1):
        problems.append(f"start: mode {MODE_NAMES[mode]}, shift {shift}, cp_en {value(tb.cp_en)}")
    await Timer(1, unit="ps")
    await start_pairs(tb)
    await settle_events(tb)

    # a preset start holds no pairs; the hold follows a calibration, a relock or a rail step
    held = value(tb.dut.accumulator.hold)
    tb._log.info(f"hold: {held} pairs held after a preset start")
    if held != 0:
        problems.append(f"hold: {held} pairs held after a preset start")

    # alternate blocks of equal pairs, each block one reversal, past the settling pairs
    block = 5
    gear = Gear(STEP_SHIFT + NARROW_STEPS, base_shift(DC_DEFAULT, 16), tracking_shift(DC_DEFAULT, 16))
    direction = -1
    for reversal in range(11):
        start = value(tb.dut.accumulator.acc)
        await resume_pairs(tb)
        await send_signs(tb, [direction] * (2 * block))
        await settle_events(tb)
        end = value(tb.dut.accumulator.acc)
        want = sum(gear.pair(direction > 0) for _ in range(block))
        expected_shift = gear.shift
        mode, shift = value(tb.dut.mode), value(tb.dut.gear_shift)
        want_mode = "TRACK" if gear.done else "ACQUIRE"
        tb._log.info(f"block {reversal}: {block} pairs of {direction:+d}, moved {end - start} (want {want}), "
                     f"shift {shift}, mode {MODE_NAMES[mode]}")
        if end - start != want or shift != expected_shift or MODE_NAMES[mode] != want_mode:
            problems.append(f"block {reversal}: moved {end - start} (want {want}), shift {shift} "
                            f"(want {expected_shift}), mode {MODE_NAMES[mode]} (want {want_mode})")
        direction = -direction
    await Timer(1, unit="ps")

    # a rail in acquisition steps the band and recentres the fine code
    await apply_reset(tb, ratio=16, preset=(MID["band"], 1000, 12), divide=16, phase=3, track=False)
    await release(tb)
    await start_pairs(tb)
    tb.bb.value = 1
    for _ in range(400):
        await RisingEdge(tb.clk_div8)
        if value(tb.band) != MID["band"]:
            break
    await settle_events(tb, 2)
    recentre = value(tb.dut.modes.recentre)
    band, code, shift = value(tb.band), value(tb.dut.accumulator.code), value(tb.dut.gear_shift)
    held = value(tb.dut.accumulator.hold)
    tb._log.info(f"upper rail in acquisition: band {band}, fine code {code}, recentre {recentre}, shift {shift}, "
                 f"{held} pairs held")
    near = abs(code - (FINE_MAX - recentre)) <= 8 and 300 <= recentre <= 800
    if band != MID["band"] + 1 or not near or shift != STEP_SHIFT + WIDE_STEPS or not 0 < held <= HOLD_PAIRS:
        problems.append(f"rail: band {band}, fine {code} for recentre {recentre}, shift {shift}, {held} held")

    # the pairs of the hold leave the accumulator where the rail step put it,
    # and the first pair after them steps it
    start = value(tb.dut.accumulator.acc)
    await resume_pairs(tb)
    await send_signs(tb, [1] * (2 * held))
    await settle_events(tb)
    during, left = value(tb.dut.accumulator.acc), value(tb.dut.accumulator.hold)
    await resume_pairs(tb)
    await send_signs(tb, [1, 1])
    await settle_events(tb)
    after = value(tb.dut.accumulator.acc)
    tb._log.info(f"hold after the rail step: moved {during - start} over {held} held pairs, {left} left, "
                 f"then {after - during} for one pair")
    if during != start or left != 0 or after - during != 2 << (STEP_SHIFT + WIDE_STEPS):
        problems.append(f"hold: moved {during - start} over {held} held pairs with {left} left, "
                        f"then {after - during} for one pair (want {2 << (STEP_SHIFT + WIDE_STEPS)})")
    await Timer(1, unit="ps")

    for problem in problems:
        tb._log.error(problem)
    tb._log.info(f"gear_problems = {len(problems)}")
    assert not problems, f"{len(problems)} gear problems, first: {problems[0]}"


async def skew_ratio(tb, old, new, spread_ps):
    # move the ratio bits one at a time across spread_ps, the low bit first
    changed = [bit for bit in range(5) if (old ^ new) >> bit & 1]
    current = old
    for index, bit in enumerate(changed):
        current ^= 1 << bit
        tb.ratio.value = current
        if index < len(changed) - 1:
            await Timer(spread_ps // max(1, len(changed) - 1), unit="ps")


async def level_pairs(tb):
    # run fb with alternating signs, so that every pair is level
    tb.fb_enable.value = 1
    while True:
        await FallingEdge(tb.fb)
        await Timer(30, unit="ps")
        tb.bb.value = 1 - value(tb.bb)


async def launched_code(tb):
    # wait out the launch of a new P, S word on fb's falling edges
    for _ in range(LAUNCH_EDGES):
        await FallingEdge(tb.fb)
    await ReadOnly()
    code = (value(tb.p), value(tb.s))
    await Timer(1, unit="ps")
    return code


async def watch_modes(tb, cycles, allowed_codes, stop_mode=None):
    # record the modes and check p, s and ratio_bad every logic cycle
    seen, problems = [], []
    for cycle in range(cycles):
        await RisingEdge(tb.clk_div8)
        await ReadOnly()
        mode = MODE_NAMES[value(tb.dut.mode)]
        if not seen or seen[-1][0] != mode:
            seen.append((mode, sim_ns()))
        code = (value(tb.p), value(tb.s))
        if code not in allowed_codes:
            problems.append(f"cycle {cycle}: p, s = {code}")
        if mode == "RELOCK" and value(tb.cp_en):
            problems.append(f"cycle {cycle}: pump on in RELOCK")
        if value(tb.bias_fast) != (mode not in CLOSED_MODES):
            problems.append(f"cycle {cycle}: bias_fast {value(tb.bias_fast)} in {mode}")
        if stop_mode and mode == stop_mode and len(seen) > 1:
            break
    await Timer(1, unit="ps")
    return seen, problems


def sim_ns():
    return get_sim_time("ns")


def relock_codes(band, code, up, gain, band_step, ratio, count):
    """The relock arithmetic of the sequencer: band, applied fine, final fine and band step in codes."""
    recentre = min(1023, gain * band_step >> 5)

    def walk(band, fine, step):
        walked = 0
        while True:
            if fine > 512 + step // 2 and band != 31:
                band, fine, walked = band + 1, fine - step, walked + 1
            elif fine < 512 - step // 2 and band != 0:
                band, fine, walked = band - 1, fine + step, walked - 1
            else:
                return band, min(1023, max(0, fine)), walked

    def landing(fine, count):
        error = 16 * ratio - count
        size = min(2047, (abs(error) * gain + 16) >> 5)
        correction = -size if error < 0 else size
        return fine + correction, correction

    # walk, count, and walk once more without a count from a landing near or past a rail
    band, applied, walked = walk(band, code + ((gain + 1) // 2 if up else -((gain + 1) // 2)), recentre)
    landed, correction = landing(applied, count)
    if LANDING_MARGIN <= landed <= 1023 - LANDING_MARGIN:
        return band, applied, landed, recentre
    if walked:
        quotient = min(2047, (2 * abs(correction) + abs(walked)) // (2 * abs(walked)))
        lower = (correction < 0) == (walked < 0)
        recentre = min(1023, max(64, recentre - quotient if lower else recentre + quotient))
    band, applied, _ = walk(band, landed, recentre)
    return band, applied, applied, recentre


@cocotb.test()
async def ratio_changes(tb):
    """Ratio bits skewed across a clock edge, one-step relock, a jump, a bad value and a glitch."""
    problems = []
    codes = {n: divider_code(n) for n in range(10, 17)}
    await apply_reset(tb, ratio=15, preset=(MID["band"], MID["fine"], 12), divide=16, phase=0, ring_ratio=16)
    await release(tb)

    # P and S move only on fb's falling edges, so fb runs throughout with level pairs
    signs = cocotb.start_soon(level_pairs(tb))
    await ReadOnly()
    gain, band_step = value(tb.dut.modes.gain), value(tb.dut.band_step)
    tb._log.info(f"released in {MODE_NAMES[value(tb.dut.mode)]}, gain {gain}, band_step {band_step}")
    await Timer(1, unit="ps")

    # one step up, all five bits crossing a clock edge over 1.2 ns
    for _ in range(40):
        await RisingEdge(tb.clk_div8)
    start_ns = sim_ns()
    await skew_ratio(tb, 15, 16, 1200)
    seen, found = await watch_modes(tb, 400, {codes[15], codes[16]}, stop_mode="ACQUIRE")
    problems += found
    path = [mode for mode, _ in seen]
    times = {mode: time - start_ns for mode, time in seen}
    await ReadOnly()
    band, code, shift = value(tb.band), value(tb.dut.accumulator.code), value(tb.dut.gear_shift)
    walked = value(tb.dut.modes.relock_fine)
    want = relock_codes(MID["band"], MID["fine"], True, gain, band_step, 16, 16 * 16)
    tb._log.info(f"15 -> 16: modes {path}, RELOCK at {times.get('RELOCK', -1):.1f} ns, "
                 f"ACQUIRE at {times.get('ACQUIRE', -1):.1f} ns; band {band}, fine {code}, shift {shift}, "
                 f"p, s {value(tb.p)}, {value(tb.s)}, ratio_bad {value(tb.ratio_bad)}; expected band {want[0]} "
                 f"fine {want[2]}")
    if path != ["TRACK", "RELOCK", "ACQUIRE"]:
        problems.append(f"15 -> 16 went through {path}")
    if (band, code) != (want[0], want[2]) or walked != want[1] or shift != STEP_SHIFT + WIDE_STEPS:
        problems.append(f"15 -> 16 codes band {band} fine {code} (walk {walked}), expected {want}, shift {shift}")
    if (value(tb.p), value(tb.s)) != codes[16] or value(tb.ratio_bad):
        problems.append("15 -> 16 did not take 16")
    await Timer(1, unit="ps")

    # one step down with the ring at 15.5 times the reference
    # The count then reads the landing outside the fine range, so the band
    # step is learnt again and the walk repeated before the gear.
    tb.ref_quarters.value = 62
    for _ in range(40):
        await RisingEdge(tb.clk_div8)
    start_ns = sim_ns()
    before_band, before_code = value(tb.band), value(tb.dut.accumulator.code)
    await skew_ratio(tb, 16, 15, 600)
    seen, found = await watch_modes(tb, 400, {codes[15], codes[16]}, stop_mode="ACQUIRE")
    problems += found
    path = [mode for mode, _ in seen]
    await ReadOnly()
    band, code = value(tb.band), value(tb.dut.accumulator.code)
    recentre = value(tb.dut.modes.recentre)
    want = relock_codes(before_band, before_code, False, gain, band_step, 15, 248)
    tb._log.info(f"16 -> 15: modes {path}, ACQUIRE at {seen[-1][1] - start_ns:.1f} ns; band {band}, fine {code}, "
                 f"band step {recentre} codes; expected band {want[0]} fine {want[2]}, band step {want[3]} codes")
    if path != ["ACQUIRE", "RELOCK", "ACQUIRE"] or (band, code, recentre) != (want[0], want[2], want[3]):
        problems.append(f"16 -> 15 went through {path} to band {band} fine {code} step {recentre}, expected {want}")
    await Timer(1, unit="ps")

    # a glitch shorter than four cycles is ignored
    tb.ratio.value = 14
    for _ in range(2):
        await RisingEdge(tb.clk_div8)
    tb.ratio.value = 15
    seen, found = await watch_modes(tb, 40, {codes[15]})
    problems += found
    if [mode for mode, _ in seen] != ["ACQUIRE"]:
        problems.append(f"a two-cycle glitch changed the mode: {seen}")

    # a bad ratio is flagged and ignored
    tb.ratio.value = 20
    seen, found = await watch_modes(tb, 40, {codes[15]})
    problems += found
    await ReadOnly()
    if not value(tb.ratio_bad) or [mode for mode, _ in seen] != ["ACQUIRE"]:
        problems.append(f"ratio 20: ratio_bad {value(tb.ratio_bad)}, modes {seen}")
    tb._log.info(f"ratio 20: ratio_bad {value(tb.ratio_bad)}, p, s {value(tb.p)}, {value(tb.s)}")
    await Timer(1, unit="ps")
    tb.ratio.value = 15
    seen, found = await watch_modes(tb, 40, {codes[15]})
    problems += found
    await ReadOnly()
    if value(tb.ratio_bad):
        problems.append("ratio_bad stayed high after 15 came back")
    await Timer(1, unit="ps")

    # a jump of three starts a band search with the pump off
    await skew_ratio(tb, 15, 12, 900)
    seen, found = await watch_modes(tb, 60, {codes[15], codes[12]}, stop_mode="SEARCH")
    problems += found
    for _ in range(2):
        await RisingEdge(tb.clk_div8)
    await ReadOnly()
    tb._log.info(f"15 -> 12: modes {[mode for mode, _ in seen]}, band {value(tb.band)}, fine {value(tb.fine)}, "
                 f"cp_en {value(tb.cp_en)}")
    if MODE_NAMES[value(tb.dut.mode)] != "SEARCH" or value(tb.cp_en) or value(tb.fine) != 512 \
            or not value(tb.bias_fast):
        problems.append(f"15 -> 12 ended in {MODE_NAMES[value(tb.dut.mode)]}, cp_en {value(tb.cp_en)}, "
                        f"bias_fast {value(tb.bias_fast)}")
    await Timer(1, unit="ps")
    if await launched_code(tb) != codes[12]:
        problems.append(f"15 -> 12 launched p, s {value(tb.p)}, {value(tb.s)}")

    # a ring that ignores the codes fails calibration and parks the loop
    seen, found = await watch_modes(tb, 2500, {codes[12]}, stop_mode="FAIL")
    problems += found
    for _ in range(3):
        await RisingEdge(tb.clk_div8)
    await ReadOnly()
    state = outputs(tb)
    tb._log.info(f"fixed ring: modes {[mode for mode, _ in seen]}, outputs {state}")
    if MODE_NAMES[value(tb.dut.mode)] != "FAIL" or state["cal_fail"] != 1 or state["cp_en"] != 0 \
            or state["bias_fast"] != 1 or state["fine"] != 512 or state["lock"] != 0:
        problems.append(f"fixed ring ended in {MODE_NAMES[value(tb.dut.mode)]} with {state}")
    await Timer(1, unit="ps")

    signs.cancel()
    for problem in problems[:20]:
        tb._log.error(problem)
    tb._log.info(f"ratio_problems = {len(problems)}")
    assert not problems, f"{len(problems)} ratio problems, first: {problems[0]}"


async def record_codes(tb, signal, changes):
    # time, P, S and fb at every change of signal
    while True:
        await signal.value_change
        await ReadOnly()
        changes.append((get_sim_time("ps"), value(tb.p), value(tb.s), value(tb.fb)))
        await Timer(1, unit="ps")


async def record_falls(tb, falls):
    # fb falling edges
    while True:
        await FallingEdge(tb.fb)
        falls.append(get_sim_time("ps"))


async def record_words(tb, words):
    # clk_div8 edges at which the logic's own code word changed
    last = None
    while True:
        await RisingEdge(tb.clk_div8)
        await ReadOnly()
        word = value(tb.dut.launch.code)
        if word != last:
            words.append((get_sim_time("ps"), word))
        last = word
        await Timer(1, unit="ps")


@cocotb.test()
async def divider_launch(tb):
    """P and S move only on fb's falling edges, as one word, within a clk_div8 and 2.5 fb periods."""
    problems = []
    codes = {divider_code(n) for n in range(10, 17)}
    worst = {}
    for divide in range(10, 17):
        for phase in (0, 11, 22):
            await apply_reset(tb, ratio=divide, preset=(MID["band"], MID["fine"], MID["icp"]), divide=divide,
                              phase=phase)
            changes, falls, words = [], [], []
            watchers = [cocotb.start_soon(record_codes(tb, tb.p, changes)),
                        cocotb.start_soon(record_codes(tb, tb.s, changes)),
                        cocotb.start_soon(record_falls(tb, falls)), cocotb.start_soon(record_words(tb, words))]
            await release(tb)
            signs = cocotb.start_soon(level_pairs(tb))

            # a step up, a step down and a jump, each left to settle
            for ratio in (divide + 1 if divide < 16 else 15, divide, 10 if divide > 12 else 16):
                for _ in range(40):
                    await RisingEdge(tb.clk_div8)
                tb.ratio.value = ratio
            for _ in range(40):
                await RisingEdge(tb.clk_div8)
            signs.cancel()
            for watcher in watchers:
                watcher.cancel()

            # every change on an fb falling edge, to a whole code, soon after the logic's word
            fb_period = 4 * divide * 64
            label = f"N {divide} phase {phase}"
            changes = sorted(set(changes))
            for time, p_code, s_code, fb in changes:
                if time not in falls or fb:
                    problems.append(f"{label}: p, s moved to {p_code}, {s_code} at {time} ps, not on an fb fall")
                if (p_code, s_code) not in codes:
                    problems.append(f"{label}: p, s = {p_code}, {s_code} is no divider code")
            launched = [(time, (p_code << 3) | s_code) for time, p_code, s_code, _ in changes]
            for time, word in words[1:]:
                later = [when for when, code in launched if when > time and code == word]
                if not later:
                    problems.append(f"{label}: word {word:#x} from {time} ps never launched")
                    continue
                delay = later[0] - time
                worst[divide] = max(worst.get(divide, 0), delay / fb_period)
                if delay > 32 * 64 + 5 * fb_period // 2:
                    problems.append(f"{label}: word {word:#x} launched {delay} ps after the logic's edge")
            if len(changes) != len(words) - 1:
                problems.append(f"{label}: {len(words) - 1} new words, {len(changes)} launches")
    tb._log.info("latest launch after the logic's word, in fb periods: "
                 + ", ".join(f"N {divide} {delay:.2f}" for divide, delay in sorted(worst.items())))
    for problem in problems[:20]:
        tb._log.error(problem)
    tb._log.info(f"launch_problems = {len(problems)}")
    assert not problems, f"{len(problems)} launch problems, first: {problems[0]}"


async def signs_until(tb, signs, signal, level):
    # send signs one by one and return how many went before signal reached level
    for index, sign in enumerate(signs):
        tb.bb.value = 1 if sign > 0 else 0
        await FallingEdge(tb.fb)
        await Timer(30, unit="ps")
        if value(signal) == level:
            return index + 1
    return None


@cocotb.test()
async def lock_judgement(tb):
    """Lock on 64 balanced signs with the windows at 16N, loss of lock on each of its three causes."""
    problems = []

    # balanced signs from the start of tracking
    await apply_reset(tb, ratio=16, preset=(MID["band"], MID["fine"], 12), divide=16, phase=7)
    await release(tb)
    await start_pairs(tb)
    taken = await signs_until(tb, [1, -1] * 80, tb.lock, 1)
    tb._log.info(f"balanced signs: lock after {taken} signs")
    if taken is None or not 64 <= taken <= 80:
        problems.append(f"balanced signs: lock after {taken} signs")

    # a run of equal signs passes 224 of the last 256
    taken = await signs_until(tb, [1] * 400, tb.lock, 0)
    tb._log.info(f"equal signs: lock dropped after {taken} signs, lol {value(tb.lol)}")
    if taken is None or not 224 <= taken <= 240 or value(tb.lol) != 1:
        problems.append(f"equal signs: lock dropped after {taken} signs, lol {value(tb.lol)}")
    await Timer(1, unit="ps")

    # the windows read one ring cycle a reference cycle off
    await apply_reset(tb, ratio=16, preset=(MID["band"], MID["fine"], 12), divide=16, phase=7)
    await release(tb)
    await start_pairs(tb)
    taken = await signs_until(tb, [1, -1] * 80, tb.lock, 1)
    tb.ref_quarters.value = 4 * 15
    taken_off = await signs_until(tb, [1, -1] * 80, tb.lock, 0)
    tb._log.info(f"windows at 15N: lock after {taken} signs, dropped {taken_off} signs after the change, "
                 f"lol {value(tb.lol)}")
    if taken is None or taken_off is None or taken_off > 64 or value(tb.lol) != 1:
        problems.append(f"windows at 15N: lock after {taken}, dropped after {taken_off}, lol {value(tb.lol)}")
    await Timer(1, unit="ps")

    # a static skew, every sign equal, never locks
    await apply_reset(tb, ratio=16, preset=(MID["band"], MID["fine"], 12), divide=16, phase=7)
    await release(tb)
    await start_pairs(tb)
    taken = await signs_until(tb, [1] * 300, tb.lock, 1)
    tb._log.info(f"static skew: lock after {taken} signs")
    if taken is not None:
        problems.append(f"static skew locked after {taken} signs")
    await Timer(1, unit="ps")

    # a fine code within 16 codes of a rail never locks
    await apply_reset(tb, ratio=16, preset=(MID["band"], 1010, 12), divide=16, phase=7)
    await release(tb)
    await start_pairs(tb)
    taken = await signs_until(tb, [1, -1] * 100, tb.lock, 1)
    tb._log.info(f"fine 1010: lock after {taken} signs")
    if taken is not None:
        problems.append(f"fine 1010 locked after {taken} signs")
    await Timer(1, unit="ps")

    for problem in problems:
        tb._log.error(problem)
    tb._log.info(f"lock_problems = {len(problems)}")
    assert not problems, f"{len(problems)} lock problems, first: {problems[0]}"
