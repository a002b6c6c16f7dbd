"""Ring mismatch bench helpers"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import ring_mc  # noqa: E402
from ridal import mismatch, osc, spice  # noqa: E402

F_OUT = 4e9
PERIOD = 1 / F_OUT


def result_of(delays=(0.0,) * 8, cycles=12, step=0.5e-12, edge=20e-12, vdd=0.7):
    # eight trapezoid clocks at F_OUT, phase k at k*T/8 plus delays[k]
    stamps = np.arange(0.0, cycles * PERIOD, step)
    vectors = {"time": stamps}
    for k in range(8):
        position = ((stamps - k * PERIOD / 8 - delays[k]) / PERIOD) % 1.0
        knots = np.array([0.0, edge, PERIOD / 2, PERIOD / 2 + edge, PERIOD]) / PERIOD
        vectors[f"v(ck{k})"] = np.interp(position, knots, [0.0, vdd, vdd, 0.0, 0.0])
    return spice.Result({}, 0, 0.0, Path("none.log"), vectors)


def test_known_quadrature_from_waves():
    print("ring_mc: ck2 2 ps late reads 2 ps of quadrature error and a known eight-phase error")
    delays = np.zeros(8)
    delays[2] = 2e-12
    edges = ring_mc.rising_edges(result_of(delays), (0.5e-9, 2.5e-9), 0.7)
    deviation, largest, spacing = ring_mc.spacing_figures(edges)
    assert deviation == pytest.approx(np.array([2.0, -2.0, 0.0, 0.0]) * 1e-12, abs=1e-15)
    assert largest == pytest.approx(2e-12, abs=1e-15)
    # the grid takes 2/8 ps from every phase
    assert spacing == pytest.approx(1.75e-12, abs=1e-15)


def test_doubled_delay_reads_double():
    print("ring_mc: ck6 4 ps early reads twice ck6 2 ps early")
    delays = np.zeros(8)
    delays[6] = -2e-12
    _, single, _ = ring_mc.spacing_figures(ring_mc.rising_edges(result_of(delays), (0.5e-9, 2.5e-9), 0.7))
    delays[6] = -4e-12
    _, double, _ = ring_mc.spacing_figures(ring_mc.rising_edges(result_of(delays), (0.5e-9, 2.5e-9), 0.7))
    assert single == pytest.approx(2e-12, abs=1e-15)
    assert double == pytest.approx(4e-12, abs=1e-15)


def test_swapped_phase_fails():
    print("ring_mc: ck2 and ck6 swapped fail")
    result = result_of()
    result.vectors["v(ck2)"], result.vectors["v(ck6)"] = result.vectors["v(ck6)"], result.vectors["v(ck2)"]
    with pytest.raises(osc.MeasureError, match="swapped"):
        ring_mc.spacing_figures(ring_mc.rising_edges(result, (0.5e-9, 2.5e-9), 0.7))


def test_too_few_edges_fail():
    print("ring_mc: a window of three ck0 cycles or less fails")
    with pytest.raises(osc.MeasureError, match="fewer than"):
        ring_mc.rising_edges(result_of(), (0.5e-9, 0.5e-9 + 2.9 * PERIOD), 0.7)


def test_stopped_phase_fails():
    print("ring_mc: a phase that never crosses vdd/2 fails")
    result = result_of()
    result.vectors["v(ck5)"] = np.full(result.vectors["time"].size, 0.1)
    with pytest.raises(osc.MeasureError):
        ring_mc.rising_edges(result, (0.5e-9, 2.5e-9), 0.7)


def test_missing_wave_fails():
    print("ring_mc: a run without ck3 fails")
    result = result_of()
    del result.vectors["v(ck3)"]
    with pytest.raises(KeyError):
        ring_mc.rising_edges(result, (0.5e-9, 2.5e-9), 0.7)


def test_worst_in_both_orders():
    print("ring_mc: the worst figure wherever it stands")
    assert ring_mc.worst([1.2, 2.5, 0.3]) == 2.5
    assert ring_mc.worst([2.5, 1.2, 0.3]) == 2.5
    assert ring_mc.worst([[0.3, 1.2], [0.1, 2.5]]) == 2.5


@pytest.mark.parametrize("values", [[], [1.0, np.nan], [1.0, np.inf], [1.0, -2.0]])
def test_worst_refuses_bad_figures(values):
    print(f"ring_mc: the worst of {values} fails")
    with pytest.raises(mismatch.MismatchError):
        ring_mc.worst(values)


def test_moved_needs_one_seed_off_nominal():
    print("ring_mc: seeds equal to nominal fail, one seed 1 ps off passes")
    nominal = np.array([0.1, -0.1, 0.0, 0.0]) * 1e-12
    seeds = np.tile(nominal, (20, 1))
    with pytest.raises(mismatch.MismatchError, match="did not reach"):
        ring_mc.moved(nominal, seeds)
    seeds[7, 2] += 1e-12
    ring_mc.moved(nominal, seeds)
    with pytest.raises(mismatch.MismatchError):
        ring_mc.moved(nominal, seeds[:, :3])


def test_sample_sigma_takes_the_widest_spacing():
    print("ring_mc: sample sigma over seeds, the widest of the spacings")
    deviations = np.array([[1.0, 0.0], [-1.0, 2.0], [0.0, -2.0]])
    assert ring_mc.sample_sigma(deviations) == pytest.approx(2.0)
    assert ring_mc.sample_sigma(deviations[:, ::-1]) == pytest.approx(2.0)
    with pytest.raises(mismatch.MismatchError):
        ring_mc.sample_sigma(deviations[:1])


CELLS = """* cells
.subckt cml2cmos inp inn out vdd vss
Nn1 out inp vss vss nmos_lvt l=20n nfin=3
.ends cml2cmos
.subckt tapbuf in out vdd vss
Nn1 out in vss vss nmos_lvt l=20n nfin=2
.ends tapbuf
.subckt ring vring p0 p1 p2 p3 p4 p5 p6 p7 vss
Nn0 p0 p3 vss vss nmos_rvt l=40n nfin=256
.ends ring
"""


def level():
    lines = [".subckt oscillator"]
    for k in range(8):
        lines.append(f"xbuf{k} r{k} r{(k + 4) % 8} ck{k} vddb vss cml2cmos")
        lines.append(f"xtap{k} ck{k} tap{k} vddb vss tapbuf")
    return "\n".join(lines + [".ends oscillator"]) + "\n"


def test_every_buffer_draws_its_own_offsets():
    print("ring_mc: each phase's buffers placed as copies, each copy with its own offset")
    text, oscillator = ring_mc.separate_buffers(CELLS, level())
    assert "xbuf3 r3 r7 ck3 vddb vss cml2cmos_3" in oscillator.splitlines()
    assert "xtap6 ck6 tap6 vddb vss tapbuf_6" in oscillator.splitlines()
    offsets = mismatch.draw(text, 1, ring_mc.mismatched())
    values = [offsets[f"cml2cmos_{k}"]["Nn1"] for k in range(8)]
    assert len(set(values)) == 8
    placed = mismatch.with_offsets(text, offsets)
    assert placed.count("delvtrand=") == 17


def test_ring_start_is_symmetric_but_for_the_kick():
    print("ring_mc: every ring node at the level, r0 and r4 10 mV either side")
    start = ring_mc.ring_start(0.2)
    assert start == pytest.approx([0.19, 0.2, 0.2, 0.2, 0.21, 0.2, 0.2, 0.2])
