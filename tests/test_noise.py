"""Known-answer tests of the random jitter estimate."""

import math
from pathlib import Path

import numpy as np
import pytest

from ridal import model, noise

F_REF = 250e6
F_OUT = 4e9


# phase noise integral

def test_flat_phase_noise_gives_its_closed_form():
    print("flat L of -110 dBc/Hz, 100 kHz to 125 MHz at 4 GHz")
    offsets = np.geomspace(100e3, 125e6, 50)
    level = 10 ** (-110 / 10)
    found = noise.phase_jitter(offsets, np.full(offsets.size, level), F_OUT)
    known = math.sqrt(2 * level * (125e6 - 100e3)) / (2 * math.pi * F_OUT)
    assert found == pytest.approx(known, rel=1e-9)
    assert found * 1e12 == pytest.approx(1.989, abs=1e-3)


def test_falling_phase_noise_integrates_exactly_between_points():
    print("L = c / f^2 on a coarse grid against c (1/f1 - 1/f2)")
    offsets = np.geomspace(1e6, 100e6, 5)
    c = 1e3
    found = noise.integrate_log(offsets, c / offsets ** 2, 1e6, 100e6)
    assert found == pytest.approx(c * (1 / 1e6 - 1 / 100e6), rel=1e-9)

    # a 1/f segment takes the logarithm
    found = noise.integrate_log(offsets, c / offsets, 2e6, 50e6)
    assert found == pytest.approx(c * math.log(25), rel=1e-9)


def test_a_doubled_spectrum_reads_sqrt_two_more_jitter():
    print("a factor of 2 in L moves the jitter by sqrt(2)")
    offsets = np.geomspace(100e3, 125e6, 40)
    spectrum = 1e-3 / offsets ** 2
    one = noise.phase_jitter(offsets, spectrum, F_OUT)
    two = noise.phase_jitter(offsets, 2 * spectrum, F_OUT)
    assert two / one == pytest.approx(math.sqrt(2), rel=1e-9)
    assert noise.phase_jitter(offsets, spectrum, 2 * F_OUT) == pytest.approx(one / 2, rel=1e-9)


def test_a_spectrum_short_of_the_band_fails():
    print("a spectrum that stops at 100 MHz cannot be integrated to 125 MHz")
    offsets = np.geomspace(100e3, 100e6, 20)
    with pytest.raises(noise.NoiseError, match="covers"):
        noise.phase_jitter(offsets, np.ones(20) * 1e-12, F_OUT)


@pytest.mark.parametrize("offsets, values, match", [
    ([1e5], [1e-12], "two or more"),
    ([1e5, 1e6, 1e7], [1e-12, 1e-12], "two or more"),
    ([1e5, 1e7, 1e6], [1e-12] * 3, "rising"),
    ([1e5, 1e6, 1e8], [1e-12, float("nan"), 1e-12], "finite"),
    ([1e5, 1e6, 1e8], [1e-12, -1e-12, 1e-12], "negative"),
])
def test_garbled_spectra_fail(offsets, values, match):
    print(f"garbled spectrum: {match}")
    with pytest.raises(noise.NoiseError, match=match):
        noise.integrate_log(offsets, values, 1e5, 1e6)


# shaping by the loop

def test_edge_jitter_through_h_and_the_detector():
    print("white edge jitter of 1 ps: H passes it to the output, 1 - H to the detector")
    offsets = np.geomspace(1e3, 125e6, 600)
    sigma = 1e-12
    reference = {"refbuf": noise.reference_phase_noise(offsets, sigma, F_REF, F_OUT)}

    # H = 1 passes the whole edge jitter over 0 to F_REF / 2, and the detector sees nothing
    _, jitter, total, detector = noise.estimate(offsets, {}, reference, np.zeros(offsets.size),
                                                np.ones(offsets.size), F_OUT)
    band = (offsets[-1] - offsets[0]) / (F_REF / 2)
    assert jitter["refbuf"] == pytest.approx(sigma * math.sqrt(band), rel=1e-6)
    assert total == pytest.approx(jitter["refbuf"], rel=1e-9)
    assert detector == pytest.approx(0, abs=1e-18)

    # H = 0 blocks it at the output and leaves it whole at the detector
    _, jitter, _, detector = noise.estimate(offsets, {}, reference, np.zeros(offsets.size),
                                            np.zeros(offsets.size), F_OUT)
    assert jitter["refbuf"] == pytest.approx(0, abs=1e-18)
    assert detector == pytest.approx(sigma * math.sqrt(band), rel=1e-6)


def test_current_noise_into_the_ring():
    print("1 pA/sqrt(Hz) into vring at 4 MHz/uA against its closed form")
    offsets = np.geomspace(1e5, 125e6, 100)
    frequency = np.geomspace(1e4, 1e9, 20)
    kring = 4e12
    s_phi = noise.current_phase_noise(offsets, frequency, np.full(frequency.size, 1e-24), kring)
    assert s_phi == pytest.approx(kring ** 2 * 1e-24 / offsets ** 2, rel=1e-9)

    # the ring's own noise is high-passed by 1 - H, here a first-order loop at 1 MHz
    response = 1 / (1 + 1j * offsets / 1e6)
    sources, jitter, _, _ = noise.estimate(offsets, {"dac": s_phi}, {}, np.zeros(offsets.size), response, F_OUT)
    known = kring ** 2 * 1e-24 / 2 * np.abs(1 - response) ** 2 / offsets ** 2
    assert sources["dac"] == pytest.approx(known, rel=1e-9)
    assert jitter["dac"] > 0


def test_quantization_against_the_model():
    print("fine DAC quantization through the estimate equals ridal.model's own integral")
    ring = []
    for band in range(32):
        low = 2.25e9 + 68e6 * band
        ring += [(band, 0, low), (band, 1023, low + 143e3 * 1023)]
    gains = model.Gains(corner="tt", ring=tuple(ring), kp=((4e9, 4.67e9),), icp_unit_a=2.66e-6, r_ohm=5e3,
                        cp_f=1 / (2 * math.pi * 5e3 * 150e6))
    ratio, icp = 16, 16
    offsets = np.geomspace(100e3, 125e6, 2000)
    _, _, alpha, beta = model.jitter_transfer(gains, ratio, icp)
    f_out = ratio * F_REF
    response = noise.loop_response(offsets, alpha, beta, model.carry_of(gains, f_out), model.delay_at(gains, ratio),
                                   F_REF)
    quantization = model.quantization_noise(gains.kfine(model.band_for(gains, f_out)), offsets, F_REF)
    _, jitter, _, _ = noise.estimate(offsets, {}, {}, quantization, response, f_out)
    assert jitter["quantization"] == pytest.approx(model.quantization_jitter(gains, ratio, icp), rel=1e-3)


# impulse sensitivity

def synthetic_edges(kicks, shifts, period, stop):
    # free edges every eighth of a period, the kicked ones earlier by every shift before them
    free = np.arange(0.05 * period, stop, period / 16)
    lead = np.zeros(free.size)
    for (when, _), shift in zip(kicks, shifts):
        lead[free > when + period / 8] += shift / (2 * np.pi) * period
    return free, free - lead


def test_isf_of_a_known_shape_is_recovered():
    print("Gamma(x) = 0.2 + 0.6 cos(x - 1) from 24 kicks, and its rms and dc")
    period = 250e-12
    charge = 0.5e-15
    q_max = 20e-15
    stop = noise.kick_stop(1 / period, 24, 0, 1.25, 1e-9)
    rises = np.arange(0.0, stop, period)
    kicks = noise.kick_schedule(rises, 24, 0, 1.25, 1e-9)
    phases = np.array([2 * np.pi * ((when - 0.0) / period % 1.0) for when, _ in kicks])
    gamma = 0.2 + 0.6 * np.cos(phases - 1.0)
    shifts = gamma * charge / q_max
    free, kicked = synthetic_edges(kicks, shifts, period, stop)
    found = noise.kick_shifts(free, kicked, kicks, period, 0.5)
    assert found == pytest.approx(shifts, rel=1e-6, abs=1e-9)

    # the table on a grid, and its figures
    assert noise.kick_phases(rises, kicks, period) == pytest.approx(phases % (2 * np.pi), abs=1e-9)
    grid, sensitivity = noise.isf_table(phases, found, charge)
    rms, dc = noise.isf_figures(sensitivity, q_max)
    assert dc == pytest.approx(0.2, abs=0.01)
    assert rms == pytest.approx(math.sqrt(0.2 ** 2 + 0.6 ** 2 / 2), abs=0.01)
    assert np.interp(1.0, grid, sensitivity * q_max) == pytest.approx(0.8, abs=0.02)


def test_kicks_spread_over_the_cycle_and_double_in_place():
    print("phases 0.382 of a cycle apart, doubled kicks whole cycles after their twins at their phase of the "
          "ring's own cycles, 0.8% slower than expected and drifting, gaps of 1.25 cycles")
    expected = 250e-12
    stop = noise.kick_stop(1 / expected, 20, 4, 1.25, 1e-9)
    rises = [0.3e-9]
    while rises[-1] < stop:
        rises.append(rises[-1] + expected * (1.008 + 0.002 * rises[-1] / stop))
    rises = np.array(rises[:-1])
    kicks = noise.kick_schedule(rises, 20, 4, 1.25, 1e-9)
    assert len(kicks) == 24
    sizes = [size for _, size in kicks]
    assert sizes[:8] == [1.0, 2.0] * 4 and set(sizes[8:]) == {1.0}
    offsets = []
    for when, _ in kicks:
        cycle = np.searchsorted(rises, when) - 1
        offsets.append((when - rises[cycle]) / (rises[cycle + 1] - rises[cycle]))
    for index in range(1, 8, 2):
        assert offsets[index] == pytest.approx(offsets[index - 1], abs=1e-9)
    phases = sorted(offset for offset, size in zip(offsets, sizes) if size == 1.0)
    assert max(np.diff(phases + [phases[0] + 1])) < 0.1
    gaps = np.diff([when for when, _ in kicks]) / (expected * 1.01)
    assert gaps.min() >= 1.25 - 0.01 and gaps.max() <= 2.25 + 0.01
    assert kicks[0][0] > 1e-9 and rises[-1] - kicks[-1][0] > 2 * 1.25 * expected

    # a ring that ends too soon for the plan fails
    with pytest.raises(noise.NoiseError, match="rising crossings"):
        noise.kick_schedule(rises[:40], 20, 4, 1.25, 1e-9)


def test_a_kick_that_is_not_small_fails():
    print("doubled kicks that move the phase 1.5 times as far fail; about 2 times passes, one twin off or not")
    phases = np.linspace(0, 6, 8)
    sizes = np.array([1.0, 2.0, 1.0, 2.0, 1.0, 2.0, 1.0, 1.0])
    good = np.array([1.0, 2.1, 0.8, 1.55, 0.5, 1.4, 0.2, 0.1])
    fitted, ratios = noise.isf_check(phases, good, sizes)
    assert fitted == pytest.approx((2.1 + 0.8 * 1.55 + 0.5 * 1.4) / (1 + 0.64 + 0.25))
    assert ratios == pytest.approx([2.1, 1.9375, 2.8])
    bad = np.array([1.0, 1.5, 0.8, 1.2, 0.5, 0.75, 0.2, 0.1])
    with pytest.raises(noise.NoiseError, match="not small"):
        noise.isf_check(phases, bad, sizes)

    # twins below the floor are left out, and none left fails
    with pytest.raises(noise.NoiseError, match="large enough"):
        noise.isf_check(phases, np.array([0.1, 0.2, 0.1, 0.2, 0.1, 0.2, 1.0, 0.1]), sizes)


def test_a_kick_shift_of_twice_the_size_is_caught():
    print("a shift read twice too large moves Gamma rms by 2")
    phases = np.linspace(0, 2 * np.pi, 12, endpoint=False)
    shifts = 0.01 * np.sin(phases)
    _, one = noise.isf_table(phases, shifts, 1e-15)
    _, two = noise.isf_table(phases, 2 * shifts, 1e-15)
    assert noise.isf_figures(two, 1e-14)[0] == pytest.approx(2 * noise.isf_figures(one, 1e-14)[0], rel=1e-9)


def test_unpaired_runs_fail():
    print("kicked and free runs with different edge counts before the first kick fail")
    period = 250e-12
    stop = noise.kick_stop(1 / period, 10, 0, 1.25, 1e-9)
    kicks = noise.kick_schedule(np.arange(0.0, stop, period), 10, 0, 1.25, 1e-9)
    free, kicked = synthetic_edges(kicks, np.zeros(10), period, stop)
    with pytest.raises(noise.NoiseError, match="different edge counts"):
        noise.kick_shifts(free, kicked[1:], kicks, period)
    with pytest.raises(noise.NoiseError, match="eight or more"):
        noise.isf_table(np.arange(4), np.zeros(4), 1e-15)


# ring noise along the cycle

def test_white_ring_noise_against_hajimiri():
    print("white noise alike over the cycle gives L = N Gamma_rms^2 S / (2 q_max^2 w^2)")
    q_max = 20e-15
    grid = np.linspace(0, 2 * np.pi, 64, endpoint=False)
    sensitivity = (0.3 + 0.5 * np.sin(grid)) / q_max
    phases = np.linspace(0, 2 * np.pi, 16, endpoint=False)
    frequency = np.geomspace(1e5, 2e10, 30)
    white = 1e-22
    spectra = np.full((16, frequency.size), white)
    offsets = np.geomspace(1e5, 1e8, 10)
    s_phi = noise.ring_phase_noise(offsets, frequency, spectra, phases, grid, sensitivity)
    rms = math.sqrt(0.3 ** 2 + 0.5 ** 2 / 2)
    known = 8 * rms ** 2 * white / (q_max ** 2 * (2 * np.pi * offsets) ** 2)
    assert s_phi == pytest.approx(known, rel=1e-6)


def test_ring_flicker_takes_the_mean_sensitivity():
    print("flicker alike over the cycle is weighted by Gamma_dc, so a zero-mean ISF hides it")
    grid = np.linspace(0, 2 * np.pi, 64, endpoint=False)
    frequency = np.geomspace(1e5, 2e10, 30)
    spectra = np.tile(1e-22 + 1e-14 / frequency, (16, 1))
    phases = np.linspace(0, 2 * np.pi, 16, endpoint=False)
    offsets = np.array([1e5, 1e6])
    odd = noise.ring_phase_noise(offsets, frequency, spectra, phases, grid, np.sin(grid) * 1e14)
    offset = noise.ring_phase_noise(offsets, frequency, spectra, phases, grid, (0.5 + np.sin(grid)) * 1e14)
    assert offset[0] / odd[0] > 100


# ngspice output

def test_raw_files_are_read_and_garbled_ones_fail(tmp_path):
    print("an ASCII raw file with two vectors, then a cut one")
    text = ("Title: t\nDate: d\nPlotname: Noise Spectral Density Curves\nFlags: real\nNo. Variables: 2\n"
            "No. Points: 2\nVariables:\n\t0\tfrequency\tfrequency grid=3\n\t1\tonoise_spectrum\tvoltage\n"
            "Values:\n 0\t1.0e+05\n\t2.0e-12\n 1\t1.0e+06\n\t3.0e-12\n")
    path = tmp_path / "good.raw"
    path.write_text(text)
    vectors = noise.read_raw(path)
    assert vectors["frequency"] == pytest.approx([1e5, 1e6])
    assert vectors["onoise_spectrum"] == pytest.approx([2e-12, 3e-12])
    cut = tmp_path / "cut.raw"
    cut.write_text(text[:-12])
    with pytest.raises(noise.NoiseError, match="numbers"):
        noise.read_raw(cut)
    with pytest.raises(noise.NoiseError, match="not written"):
        noise.read_raw(tmp_path / "missing.raw")
    with pytest.raises(noise.NoiseError, match="not written"):
        noise.read_columns(Path(tmp_path / "missing.dat"))


def test_device_vectors_fall_in_their_groups():
    print("per-device noise vectors by block, generators and totals left out")
    assert noise.group_of("onoise_n.xband.nsrc0") == "dac"
    assert noise.group_of("onoise_n.xfine.nsw3") == "dac"
    assert noise.group_of("onoise_n.xbias.nn1") == "bias"
    assert noise.group_of("onoise_n.xpump.nup") == "pump"
    assert noise.group_of("onoise_r.xprop.rp") == "prop_r"
    assert noise.group_of("onoise_n.xprop.ngm") == "prop_gm"
    assert noise.group_of("onoise_n.xprop.ngm_1overf") is None
    assert noise.group_of("onoise_r.xprop.rp_thermal") is None
    assert noise.group_of("onoise_spectrum") is None
    assert noise.group_of("frequency") is None


def test_edge_jitter_and_on_fraction():
    print("1 mV rms over 50 mV/ps is 20 fs; a 40 ps pulse is 1% of 4 ns")
    offsets = np.geomspace(1e5, 1e10, 40)
    density = np.full(40, 1e-6 ** 2 / (1e10 - 1e5))
    assert noise.edge_jitter(offsets, density, 50e-3 / 1e-12) == pytest.approx(20e-15, rel=1e-6)
    assert noise.on_fraction(40e-12, F_REF) == pytest.approx(0.01)
    with pytest.raises(noise.NoiseError):
        noise.on_fraction(5e-9, F_REF)
    with pytest.raises(noise.NoiseError):
        noise.edge_jitter(offsets, density, 0.0)
