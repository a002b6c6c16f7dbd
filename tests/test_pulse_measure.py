"""Pulse and detector measurements"""

import math

import numpy as np
import pytest

from ridal import blocks

PERIOD = 4e-9
F_RING = 4e9
VP_STEP = 5e-12
VP_PER_SPEED = 0.04


def triangle(edges, stop, step=2e-12, vdd=0.7):
    # a ring output rising through vdd/2 at the given times, linear in its phase
    time = np.arange(0.0, stop, step)
    phase = np.interp(time, edges, np.arange(len(edges)), left=-0.5, right=len(edges) - 0.5)
    return time, vdd * (1 - np.abs(2 * np.mod(phase + 0.25, 1.0) - 1))


def response(t, alpha, carry, tau, fast=0.5e-9, slope=False):
    # advance per unit width, as the oscillator level shows it: a fast settling
    # and a slow tail of tau, weighted so that carry of it is left after a
    # period; with slope, its rate of change, which the vp split follows
    t = np.asarray(t, dtype=float)
    after = t > 0
    t = np.maximum(t, 0.0)
    fast_left, tail_left = math.exp(-PERIOD / fast), math.exp(-PERIOD / tau)
    share = (carry - fast_left) / (tail_left - fast_left)
    assert 0 <= share <= 1, f"carry {carry} is out of reach with a tail of {tau}"
    if slope:
        return after * alpha * ((1 - share) / fast * np.exp(-t / fast) + share / tau * np.exp(-t / tau))
    return alpha * ((1 - share) * (1 - np.exp(-t / fast)) + share * (1 - np.exp(-t / tau)))


def slot_advances(edges, slots, alpha, carry, tau, offset=3e-12, slope=False):
    # up and dn moves of each slot add, each width short of offset
    advances = np.zeros_like(edges)
    for when, width in slots:
        advances += 2 * (width - offset) * response(edges - when, alpha, carry, tau, slope=slope)
    return advances


def planted(alpha, carry, tau, widths=blocks.PULSE_WIDTHS, scale=1.0, noise=0.0, seed=1):
    # edges, advances and the vp split of a planted response, the advance with
    # gaussian edge noise of noise rms; vp falls as the ring speeds up
    slots, stop = blocks.pulse_schedule(widths=widths)
    edges = np.arange(0.0, stop, 1 / F_RING)
    advances = scale * slot_advances(edges, slots, alpha, carry, tau)
    advances += np.random.default_rng(seed).normal(0.0, noise, edges.size)
    vp_time = np.arange(0.0, stop, VP_STEP)
    vp_split = -VP_PER_SPEED * scale * slot_advances(vp_time, slots, alpha, carry, tau, slope=True)
    return slots, edges, advances, vp_time, vp_split


@pytest.mark.parametrize("alpha, carry, tau", [(0.37, 0.15, 2.5e-9), (0.18, 0.023, 1.2e-9), (0.09, 0.09, 1.7e-9)])
def test_pulse_gain_returns_the_planted_alpha_and_carry(alpha, carry, tau):
    print(f"planted alpha {alpha}, carry {carry}, tail {tau * 1e9:g} ns")
    slots, edges, advances, vp_time, vp_split = planted(alpha, carry, tau)
    moves = blocks.pulse_moves(edges, advances, slots, PERIOD, vp_time, vp_split)
    assert [move["tau"] for move in moves] == pytest.approx([tau, tau], rel=0.03)
    found_alpha, found_carry = blocks.pulse_gain(moves)
    assert found_alpha == pytest.approx(alpha, rel=0.01)
    assert found_carry == pytest.approx(carry, abs=0.01)


@pytest.mark.parametrize("seed", [1, 2, 3])
def test_a_1_ps_tail_under_edge_noise(seed):
    print(f"a 1 ps tail of 1.8 ns under 0.3 ps of edge noise, seed {seed}")
    slots, edges, advances, vp_time, vp_split = planted(0.28, 0.04, 1.8e-9, noise=0.3e-12, seed=seed)
    moves = blocks.pulse_moves(edges, advances, slots, PERIOD, vp_time, vp_split)
    assert [move["tau"] for move in moves] == pytest.approx([1.8e-9, 1.8e-9], rel=0.03)
    alpha, carry = blocks.pulse_gain(moves)
    print(f"found alpha {alpha:.4f}, carry {carry:.4f}")
    assert alpha == pytest.approx(0.28, rel=0.02)
    assert carry == pytest.approx(0.04, abs=0.02)


def test_a_tail_too_long_for_the_spacing_fails():
    print("a 6 ns tail against pulses 8 ns apart")
    slots, edges, advances, vp_time, vp_split = planted(0.09, 0.3, 6e-9)
    with pytest.raises(blocks.BlockError, match="tail of"):
        blocks.pulse_moves(edges, advances, slots, PERIOD, vp_time, vp_split)


def test_a_flat_vp_split_fails():
    slots, edges, advances, vp_time, _ = planted(0.3, 0.1, 2e-9)
    with pytest.raises(blocks.BlockError, match="not zero"):
        blocks.pulse_moves(edges, advances, slots, PERIOD, vp_time, np.zeros_like(vp_time))


def test_pulse_gain_catches_a_factor_of_two():
    slots, edges, advances, vp_time, vp_split = planted(0.36, 0.1, 2e-9)
    moves = blocks.pulse_moves(edges, advances, slots, PERIOD, vp_time, vp_split)
    doubled = blocks.pulse_moves(edges, 2 * advances, slots, PERIOD, vp_time, 2 * vp_split)
    assert blocks.pulse_gain(doubled)[0] == pytest.approx(2 * blocks.pulse_gain(moves)[0], rel=1e-6)


def test_pulse_widths_in_either_order():
    slots, edges, advances, vp_time, vp_split = planted(0.3, 0.1, 2e-9, widths=(150e-12, 50e-12))
    moves = blocks.pulse_moves(edges, advances, slots, PERIOD, vp_time, vp_split)
    assert blocks.pulse_gain(moves)[0] == pytest.approx(0.3, rel=0.01)


def test_swapped_pulses_fail():
    print("dn ahead of up reads as a wrong sign")
    slots, edges, advances, vp_time, vp_split = planted(0.3, 0.1, 2e-9, scale=-1.0)
    moves = blocks.pulse_moves(edges, advances, slots, PERIOD, vp_time, vp_split)
    with pytest.raises(blocks.BlockError, match="do not run ahead"):
        blocks.pulse_gain(moves)


def test_one_width_fails():
    moves = [{"width": 50e-12, "final": 20e-12, "early": 15e-12}] * 2
    with pytest.raises(blocks.BlockError, match="two or more widths"):
        blocks.pulse_gain(moves)


def test_too_few_edges_fail():
    slots, stop = blocks.pulse_schedule()
    edges = np.arange(0.0, stop, 2e-9)
    vp_time = np.arange(0.0, stop, VP_STEP)
    with pytest.raises(blocks.BlockError, match="edges"):
        blocks.pulse_moves(edges, np.zeros_like(edges), slots, PERIOD, vp_time, np.ones_like(vp_time))


def test_decay_and_tail_fit_by_hand():
    times = np.linspace(3e-9, 8e-9, 40)
    assert blocks.decay_time(times, -2e-3 * np.exp(-times / 3.5e-9)) == pytest.approx(3.5e-9, rel=0.01)
    final, amplitude = blocks.tail_fit(times, 20e-12 - 6e-12 * np.exp(-times / 3.5e-9), 3.5e-9)
    assert final == pytest.approx(20e-12, rel=1e-6)
    assert amplitude == pytest.approx(-6e-12, rel=1e-6)
    with pytest.raises(blocks.BlockError, match="four"):
        blocks.tail_fit(times[:3], times[:3], 3.5e-9)
    with pytest.raises(blocks.BlockError, match="four"):
        blocks.decay_time(times[:3], times[:3])


def test_edge_advance_of_two_square_waves():
    print("a run 7 ps ahead after 3 ns against one without")
    edges = np.arange(-0.9e-9, 10e-9, 1 / F_RING)
    moved = edges - np.where(edges > 3e-9, 7e-12, 0.0)
    found, advance = blocks.edge_advance(triangle(edges, 10e-9), triangle(moved, 10e-9), 0.35, 2e-9)
    assert found[:10] == pytest.approx(edges[edges > 0][:10], abs=1e-13)
    assert advance[found < 3e-9] == pytest.approx(0.0, abs=1e-13)
    assert advance[(found > 3.5e-9) & (found < 9e-9)] == pytest.approx(7e-12, abs=1e-13)

    # swapped, the advance turns negative
    _, back = blocks.edge_advance(triangle(moved, 10e-9), triangle(edges, 10e-9), 0.35, 2e-9)
    assert back[-5] == pytest.approx(-7e-12, abs=1e-13)


def test_edge_advance_refuses_runs_that_differ_before_the_pulse():
    edges = np.arange(-0.9e-9, 10e-9, 1 / F_RING)
    with pytest.raises(blocks.BlockError, match="before the first pulse"):
        blocks.edge_advance(triangle(edges, 10e-9), triangle(np.delete(edges, 8), 10e-9), 0.35, 2e-9)


def test_decision_times_of_a_toggling_detector():
    print("bb changes 30 ps after each fb rise, then holds for two cycles")
    fb_edges = 1e-9 + PERIOD * np.arange(6)
    time = np.arange(0.0, 25e-9, 1e-12)
    fb = np.where(np.mod(time - 1e-9, PERIOD) < PERIOD / 2, 0.7, 0.0) * (time >= 1e-9)
    levels = [1, 0, 1, 0, 0, 0]
    bb = np.zeros_like(time)
    for edge, level in zip(fb_edges, levels):
        bb[time >= edge + 30e-12] = 0.7 * level
    rises, delays = blocks.decision_times(time, fb, bb, 0.35, PERIOD / 2)
    assert rises == pytest.approx(fb_edges, abs=1e-12)
    assert delays[:4] == pytest.approx(30e-12, abs=1.5e-12)
    assert all(math.isnan(delay) for delay in delays[4:])
