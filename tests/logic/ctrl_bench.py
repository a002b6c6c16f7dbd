"""cocotb bench of ctrl with ring-derived clocks."""

import random

import cocotb
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer

STEP_SHIFT = 4
FINE_MAX = 1023
PAIRS = 40
SEED = 20261220
MID = {"band": 16, "fine": 512, "icp": 16}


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
    names = ("band", "fine", "icp", "cp_en", "p", "s", "fine_rail_hi", "fine_rail_lo")
    return {name: value(getattr(tb, name)) for name in names}


async def apply_reset(tb, ratio=16, preset=None, divide=10, phase=0):
    # hold the clocks in restart, set the inputs and pull rst_n low
    tb.restart.value = 1
    tb.fb_enable.value = 0
    tb.count_clear.value = 1
    tb.divide.value = divide
    tb.phase.value = phase
    tb.bb.value = 0
    tb.ratio.value = ratio
    tb.preset_en.value = 1 if preset else 0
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
        await RisingEdge(tb.fb)
        await Timer(30, unit="ps")
        if value(front.armed) == 1 and value(front.second) == 0:
            return


async def send_signs(tb, signs):
    # present one sign before each fb rising edge, as the detector holds it
    for sign in signs:
        tb.bb.value = 1 if sign > 0 else 0
        await RisingEdge(tb.fb)
        await Timer(30, unit="ps")


@cocotb.test()
async def sign_transfer(tb):
    """Every +2 and -2 pair reaches the accumulator at N = 10..16 and 32 clock phases."""
    rng = random.Random(SEED)
    failures = []
    segments = 0
    for divide in range(10, 17):
        for phase in range(32):
            await apply_reset(tb, ratio=divide, preset=(MID["band"], MID["fine"], MID["icp"]),
                              divide=divide, phase=phase)
            await release(tb)
            await start_pairs(tb)
            start = value(tb.dut.accumulator.acc)
            signs = [rng.choice((-1, 1)) for _ in range(2 * PAIRS)]
            await send_signs(tb, signs)
            tb.fb_enable.value = 0
            await FallingEdge(tb.fb)
            for _ in range(8):
                await RisingEdge(tb.clk_div8)
            await ReadOnly()
            end = value(tb.dut.accumulator.acc)

            pairs = list(zip(signs[0::2], signs[1::2]))
            ups = sum(1 for first, second in pairs if first + second == 2)
            downs = sum(1 for first, second in pairs if first + second == -2)
            got_ups, got_downs = value(tb.up_count), value(tb.down_count)
            moved = (end - start) >> STEP_SHIFT if end >= start else -((start - end) >> STEP_SHIFT)
            exact = (end - start) % (1 << STEP_SHIFT) == 0
            segments += 1
            if (got_ups, got_downs) != (ups, downs) or moved != sum(signs) or not exact:
                failures.append((divide, phase, sum(signs), moved, ups, got_ups, downs, got_downs))
                tb._log.error(f"N {divide} phase {phase}: signs {sum(signs)}, accumulated {(end - start) / (1 << STEP_SHIFT)}, "
                              f"+2 pairs {ups} got {got_ups}, -2 pairs {downs} got {got_downs}")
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
            if fine != (FINE_MAX if level else 0):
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
    await apply_reset(tb, ratio=10, preset=(MID["band"], 1000, MID["icp"]), divide=10, phase=5)
    await release(tb)
    tb.fb_enable.value = 1

    tb._log.info("driving up from fine 1000")
    problems, cycles = await drive_to_rail(tb, 1, 4000, 256)
    tb._log.info(f"upper rail after {cycles} cycles, {len(problems)} problems")
    assert value(tb.fine) == FINE_MAX and value(tb.fine_rail_hi) == 1

    tb._log.info("driving down from the upper rail to the lower rail")
    down_problems, cycles = await drive_to_rail(tb, 0, 40000, 256)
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
    mid = {"band": 16, "fine": 512, "icp": 16, "cp_en": 0, "p": p_code, "s": s_code,
           "fine_rail_hi": 0, "fine_rail_lo": 0}

    # mid codes, before and after release, with signs arriving
    await apply_reset(tb, ratio=12)
    await check_codes(tb, mid, "mid codes in reset without a clock")
    await release(tb)
    await start_pairs(tb)
    await send_signs(tb, [1] * 40)
    await check_codes(tb, mid, "mid codes after release, bb high")

    # presets, and tracking from the start
    preset = (3, 1000, 21)
    want = {"band": 3, "fine": 1000, "icp": 21, "cp_en": 1, "p": p_code, "s": s_code,
            "fine_rail_hi": 0, "fine_rail_lo": 0}
    await apply_reset(tb, ratio=12, preset=preset)
    await check_codes(tb, {**want, "cp_en": 0}, "presets in reset without a clock")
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
    await apply_reset(tb, ratio=20)
    await check_codes(tb, dict(zip(("p", "s"), divider_code(16))), "ratio 20 in reset")
    await release(tb)
    for ratio, kept in ((11, 11), (9, 11), (31, 11), (16, 16), (0, 16), (10, 10)):
        tb.ratio.value = ratio
        for _ in range(4):
            await RisingEdge(tb.clk_div8)
        await check_codes(tb, dict(zip(("p", "s"), divider_code(kept))), f"ratio {ratio}")
