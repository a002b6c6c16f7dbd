"""Checks of the settling run's fits and decks that need no ngspice."""

import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from ridal import settle, spice  # noqa: E402

VOLTAGE = np.array([0.4317, 0.4332, 0.4299, 0.4348, 0.4282])


def corner(name="tt", vdd=0.7, ratio=16):
    return spice.Corner(name=name, vdd=vdd, temp=25, rscale=1, cscale=1, wire=1, ratio=ratio,
                        header=Path("header.spice"), netlist=Path("cells.spice"), folder=ROOT / "build" / "tests")


def linear_ring(conductance=7.0e-3, gain=34e9):
    current = 548e-6 + conductance * (VOLTAGE - VOLTAGE[0])
    frequency = 4.0e9 + gain * (VOLTAGE - VOLTAGE[0])
    return current, frequency


def ring():
    current, frequency = linear_ring()
    fit = settle.ring_fit(VOLTAGE, current, frequency, settle.KICKS)
    fit["capacitance"] = 187e-15
    return fit


def dividers(ratio=16):
    fits = {"fb": {"period": ratio, "rise": 0.26, "width": 3.0}}
    for index, name in enumerate(settle.OUTPUTS[1:]):
        fits[name] = {"period": 8, "rise": (7.6 + index) % 8, "width": 4.0}
    return fits


def evaluate(line, theta):
    """Value of an edge_line B-source at phases theta, with the phase expression replaced by theta."""
    expression = line.split("V=", 1)[1]
    expression = expression.replace("tanh", "np.tanh").replace("cos", "np.cos").replace("THETA", "theta")
    return eval(expression, {"np": np, "theta": theta})


# ring fit
def test_linear_ring_recovered():
    fit = ring()
    print("ring fit:", fit["conductance"], fit["gain"], fit["kring"])
    assert fit["v0"] == VOLTAGE[0]
    assert fit["i0"] == pytest.approx(548e-6, rel=1e-9)
    assert fit["conductance"] == pytest.approx(7.0e-3, rel=1e-6)
    assert fit["gain"] == pytest.approx(34e9, rel=1e-6)
    assert fit["frequency"][2] == pytest.approx(0, abs=1e3)
    assert fit["kring"] == pytest.approx(34e9 / 7.0e-3, rel=1e-6)
    assert fit["f_rms"] < 1 and fit["i_rms"] < 1e-15


def test_parabola_recovered():
    x = VOLTAGE - VOLTAGE[0]
    terms, rms = settle.fit_poly(x, 4e9 + 34e9 * x + 2e11 * x * x, 2, "parabola")
    print("parabola:", terms)
    assert terms == pytest.approx([4e9, 34e9, 2e11], rel=1e-6)
    assert rms < 1e-3


def test_kick_gain_against_find_code():
    current, frequency = linear_ring()
    kicks = np.array(settle.KICKS)
    frequency = 4.0e9 + 4.6e12 * kicks
    fit = settle.ring_fit(VOLTAGE, current, frequency, kicks, kring_kick=4.6e12, f_chain=4.0e9)
    print("kick gain share:", fit["kring_share"])
    assert fit["kring_kick"] == pytest.approx(4.6e12, rel=1e-9)
    assert abs(fit["kring_share"]) < 1e-9


def test_factor_of_two_caught():
    current, _ = linear_ring()
    kicks = np.array(settle.KICKS)
    frequency = 4.0e9 + 4.6e12 * kicks
    with pytest.raises(settle.FitError, match="Kring"):
        settle.ring_fit(VOLTAGE, current, frequency, kicks, kring_kick=2 * 4.6e12)
    with pytest.raises(settle.FitError, match="frequency at the preset"):
        settle.ring_fit(VOLTAGE, current, frequency, kicks, f_chain=2.0e9)
    with pytest.raises(settle.FitError):
        settle.check_ratio("gain", 2.0, 1.0, 0.25)
    print("a factor of two fails each check")


def test_garbled_points_fail():
    current, frequency = linear_ring()
    with pytest.raises(settle.FitError, match="non-finite"):
        settle.ring_fit(VOLTAGE, np.where(VOLTAGE > 0.433, np.nan, current), frequency, settle.KICKS)
    with pytest.raises(settle.FitError, match="points"):
        settle.ring_fit(VOLTAGE[:3], current[:3], frequency[:3], settle.KICKS[:3])
    with pytest.raises(settle.FitError, match="one length"):
        settle.ring_fit(VOLTAGE, current[:4], frequency, settle.KICKS)
    with pytest.raises(settle.FitError, match="distinct"):
        settle.fit_poly(np.full(5, 0.43), current, 2, "flat")
    with pytest.raises(settle.FitError, match="no points"):
        settle.ring_fit([], [], [], [])
    with pytest.raises(settle.FitError, match="rise with the supply"):
        settle.ring_fit(VOLTAGE, current[::-1] * 0 + 548e-6 - 7e-3 * (VOLTAGE - VOLTAGE[0]), frequency,
                        settle.KICKS)
    print("garbled ring points fail")


def test_ratio_check_refuses_nonsense():
    with pytest.raises(settle.FitError, match="cannot compare"):
        settle.check_ratio("gain", float("nan"), 1.0, 0.1)
    with pytest.raises(settle.FitError, match="cannot compare"):
        settle.check_ratio("gain", 1.0, 0.0, 0.1)
    assert settle.check_ratio("gain", 1.05, 1.0, 0.1) == pytest.approx(0.05)


def kicked_vring(tau, ripple=0.0):
    """vring stepping with a time constant tau after each kick step, with the stages' ripple."""
    time = np.arange(0, 12e-9, 0.5e-12)
    steps = settle.kick_steps()
    levels = VOLTAGE
    vring = np.full(time.size, levels[0])
    for (when, _), before, after in zip(steps, levels[:-1], levels[1:]):
        start = when + 10e-12
        later = time > start
        vring[later] = after + (before - after) * np.exp(-(time[later] - start) / tau)
    vring += ripple * np.sin(2 * np.pi * 8 * 4e9 * time)
    return time, vring, steps


def test_capacitance_from_known_time_constant():
    time, vring, steps = kicked_vring(25e-12, ripple=2e-3)
    capacitance, tau = settle.ring_capacitance(time, vring, steps, VOLTAGE, 8e-3, 250e-12)
    print(f"time constant {tau * 1e12:.1f} ps, {capacitance * 1e15:.0f} fF")
    assert tau == pytest.approx(25e-12, abs=5e-12)
    assert capacitance == pytest.approx(200e-15, rel=0.2)


def test_capacitance_fails_when_vring_never_settles():
    time, vring, steps = kicked_vring(5e-9)
    with pytest.raises(settle.FitError):
        settle.ring_capacitance(time, vring, steps, VOLTAGE, 8e-3, 250e-12)


def test_alpha_from_a_known_phase_step():
    period = 250e-12
    edges = np.arange(0, 12e-9, period) + 3e-12
    pulse = 5e-9
    advance = 18e-12
    later = edges > pulse + 1e-9
    edges[later] -= advance
    alpha = settle.pulse_alpha(edges, 3e-9, pulse, 100e-12, 4e-9)
    print("alpha from the phase step:", alpha)
    assert alpha == pytest.approx(0.18, rel=1e-6)


def test_alpha_needs_edges_either_side():
    edges = np.arange(0, 6e-9, 250e-12)
    with pytest.raises(settle.FitError, match="edges before"):
        settle.pulse_alpha(edges, 3e-9, 5e-9, 100e-12, 4e-9)
    with pytest.raises(ValueError):
        settle.pulse_alpha(edges[::-1], 1e-9, 2e-9, 100e-12, 1e-9)


def test_pulse_lines_enable_the_pump_and_pulse_up():
    body = "Xosc 0 0 icp0 rest\nVcp_en0n cp_en0n 0 pwl(0 0.7)\n.tran 1p 2e-8 0 2e-12"
    text = settle.pulse_lines("\n" + body, corner(), 1.0e-8, 1.2e-8)
    assert "\nXosc up 0 icp0 rest" in text
    assert "Vcp_en0n cp_en0n 0 pwl(0 0.7 1.000000e-08 0.7 1.002000e-08 0)" in text
    assert text.endswith("Vup up 0 pwl(0 0 1.200000e-08 0 1.202000e-08 0.7 1.210000e-08 0.7 1.212000e-08 0)")
    with pytest.raises(settle.FitError, match="cp_en and up"):
        settle.pulse_lines(body.replace("pwl(0 0.7)", "pwl(0 0)"), corner(), 1.0e-8, 1.2e-8)


# divider phases
def test_phase_mean_across_the_wrap():
    phases = np.array([15.995, 16.005 + 16, 0.0 + 32, 15.998 + 48])
    mean = settle.circular_phase(phases, 16, "fb")
    print("phase across the wrap:", mean)
    assert settle.wrapped(mean, 16) == pytest.approx(0.0, abs=1e-3)
    assert settle.circular_phase([3.25, 11.25, 19.25], 8, "state") == pytest.approx(3.25)


def test_phase_spread_and_gaps_fail():
    with pytest.raises(settle.FitError, match="spread"):
        settle.circular_phase([0.1, 2.1, 0.1], 16, "fb")
    with pytest.raises(settle.FitError, match="no edges"):
        settle.circular_phase([], 16, "fb")
    with pytest.raises(settle.FitError, match="non-finite"):
        settle.circular_phase([0.1, np.inf], 16, "fb")


def test_wrapped():
    assert settle.wrapped(15.9, 16) == pytest.approx(-0.1)
    assert settle.wrapped(0.2, 8) == pytest.approx(0.2)


# behavioural edges
def test_pulse_high_between_its_edges():
    line = settle.edge_line("fb", "fb_n", 0.7, 16, 0.26, 3.0, 20e-12, "THETA", 4e9)
    theta = np.linspace(-8, 24, 64001)
    level = evaluate(line, theta)
    inverted = level < 0.35
    print("fb source:", line[:60], "...")
    rises = theta[1:][inverted[1:] & ~inverted[:-1]]
    falls = theta[1:][~inverted[1:] & inverted[:-1]]
    assert rises == pytest.approx([0.26, 16.26], abs=1e-3)
    assert falls == pytest.approx([3.26, 19.26], abs=1e-3)
    assert level.min() == pytest.approx(0, abs=1e-6) and level.max() == pytest.approx(0.7, abs=1e-6)


def test_edge_time_set_by_edge_not_width():
    times = []
    for width in (2.0, 3.0, 8.0):
        line = settle.edge_line("fb", "fb_n", 0.7, 16, 0.0, width, 20e-12, "THETA", 4e9)
        theta = np.linspace(-0.5, 0.5, 200001)
        level = evaluate(line, theta)
        low, high = theta[np.argmax(level < 0.63)], theta[np.argmax(level < 0.07)]
        times.append((high - low) / 4e9)
    print("10 to 90% edges (ps):", [round(value * 1e12, 2) for value in times])
    assert times == pytest.approx([20e-12] * 3, rel=0.02)


def test_clock_not_inverted():
    line = settle.edge_line("ck0", "ck0", 0.7, 1, 0.0, 0.5, 15e-12, "THETA", 4e9, invert=False)
    assert evaluate(line, np.array([0.25]))[0] == pytest.approx(0.7, abs=1e-4)
    assert evaluate(line, np.array([0.75]))[0] == pytest.approx(0.0, abs=1e-4)


def test_width_outside_period_fails():
    with pytest.raises(settle.FitError, match="width"):
        settle.edge_line("fb", "fb_n", 0.7, 16, 0.0, 16.0, 20e-12, "THETA", 4e9)
    with pytest.raises(settle.FitError, match="width"):
        settle.edge_line("fb", "fb_n", 0.7, 16, 0.0, 0.0, 20e-12, "THETA", 4e9)


def test_polynomial_text():
    text = settle.polynomial([1.0, 2.0, 3.0], "x")
    assert "^" not in text and "**" not in text
    assert eval(text, {"x": 0.5}) == pytest.approx(1 + 2 * 0.5 + 3 * 0.25)


# decks
def test_level_holds_transistor_blocks_and_behavioural_ring():
    text = settle.settle_level(corner(), ring(), dividers(), 4e9, 0.1)
    print("level lines:", len(text.splitlines()))
    for name in ("xbias", "xpump", "xprop", "xband", "xfine", "xrefbuf", "xpfd", "xbbpd"):
        assert re.search(rf"^{name} ", text, re.M), name
    assert "\nxpump up dn icp0 icp1 icp2 icp3 icp4 cp_en vp ibias vdd vss pump" in text
    assert re.search(r"^Bring vring vss I=", text, re.M)
    assert re.search(r"^Bdev vss dev I=1e-09\*\(.*-4000000000\)$", text, re.M)
    assert re.search(r"^Cdev dev vss 1e-09$", text, re.M)
    for name in settle.OUTPUTS:
        assert re.search(rf"^B{name} {name}_n vss V=", text, re.M), name
        assert re.search(rf"^x{name} vss vdd {name}_n {name} {settle.DRIVERS[name]}$", text, re.M), name
    assert "(4000000000*time+v(dev)+0.1)" in text
    for absent in ("ring", "prescaler", "counter", "div8", "cml2cmos", "tapbuf", "oscillator"):
        assert not re.search(rf"^x\S* .* {absent}$", text, re.M), absent


def test_fb_held_low_until_released():
    text = settle.settle_level(corner(), ring(), dividers(), 4e9, 0.1, hold=9e-9)
    line = next(line for line in text.splitlines() if line.startswith("Bfb "))
    expression = line.split("V=", 1)[1].replace("(4000000000*time+v(dev)+0.1)", "(4e9*time+0.1)")
    expression = expression.replace("tanh", "np.tanh").replace("cos", "np.cos")
    time = np.array([1e-9, 8.8e-9, 8.9e-9, 9.2e-9, 12.2e-9])
    level = eval(expression, {"np": np, "time": time})
    print("fb source around the hold (V):", np.round(level, 3))
    assert level[:3] == pytest.approx([0.7, 0.7, 0.7], abs=1e-6)
    assert level[3] == pytest.approx(0.7, abs=1e-6)
    phase = (4e9 * time[4] + 0.1 - 0.26) % 16
    assert (level[4] < 0.35) == (phase < 3.0)


def test_deck_is_the_lock_bench_deck_adapted():
    lines = "* logic"
    start = ".ic v(xpll.vp)=0.3\n.ic v(xpll.xosc.vbp)=0.369766\n.ic v(xpll.vring)=0.43"
    text = settle.settle_deck(corner(), lines, start, 2e-7, 10e-12)
    assert "vpin pin 0 0.369766" in text and "spin xpll.xosc.vbp pin pin_control 0 pin_switch" in text
    assert "+ fb bb refb vdd 0 settle_pll\n" in text
    assert "Nnext" not in text
    assert "xpll.xosc.r0" not in text
    assert re.search(r"^\.tran 1p 2\.000000e-07 0 1\.000e-11 uic$", text, re.M)
    assert "vclear refclear 0 0" in text and "vrst rst_n 0" in text
    print("deck lines:", len(text.splitlines()))


def test_deck_refuses_a_changed_lock_deck(monkeypatch):
    start = ".ic v(xpll.xosc.vbp)=0.37"
    text = settle.lock.deck(corner(), "", start, 2e-7).replace(" 0 pll\n", " 0 pll_other\n")
    monkeypatch.setattr(settle.lock, "deck", lambda *args, **keywords: text)
    with pytest.raises(settle.FitError, match="exactly one"):
        settle.settle_deck(corner(), "", start, 2e-7, 10e-12)


def test_deck_pins_the_gate_line_to_its_start():
    print("lock deck: the DAC gate line held at its start value until the pin's release")
    text = settle.lock.deck(corner(), "", ".ic v(xpll.vp)=0.3\n.ic v(xpll.xosc.vbp)=0.3712", 2e-7)
    assert "vpin pin 0 0.371200" in text
    release = settle.lock.PIN_RELEASE
    assert f"pwl(0 1 {release:.3e} 1 {release + settle.lock.PIN_EDGE:.3e} 0)" in text
    assert release < 5e-9


def test_deck_needs_one_gate_line_value():
    with pytest.raises(spice.SimulationError, match="0 values"):
        settle.lock.deck(corner(), "", ".ic v(xpll.vp)=0.3", 2e-7)
    with pytest.raises(spice.SimulationError, match="2 values"):
        settle.lock.deck(corner(), "", ".ic v(xpll.xosc.vbp)=0.3\n.ic v(xpll.xosc.vbp)=0.31", 2e-7)


def test_probe_level_puts_an_ammeter_before_the_ring():
    text = settle.probe_level()
    assert ".subckt oscillator_probe " in text and ".ends oscillator_probe" in text
    assert "\nvprobe vring vring_ring 0\nxring vring_ring r0 " in text
    assert "xring vring r0" not in text


def test_divider_deck_at_each_ratio():
    for ratio, bits in ((16, "1 1 1 0 0 1 0"), (10, "0 0 1 0 0 1 0")):
        text = settle.divider_deck(corner(ratio=ratio), ratio * 2.5e8, 18e-9, 2e-12)
        levels = [line.split()[-1] for line in text.splitlines() if re.match(r"^v[ps]\dn ", line)]
        high = " ".join("1" if float(level) == 0 else "0" for level in levels)
        print(f"N = {ratio}: p0..p3 s0..s2 = {high}")
        assert high == bits
        assert "xpre tap0 mc pre vdd 0 prescaler" in text
        assert "xcount pre p0 p1 p2 p3 s0 s1 s2 mc fb vdd 0 counter" in text
        assert "xdiv8 tap4 clk_div8 state0 state1 state2 state3 vdd 0 div8" in text
        assert text.count("tapbuf") == 2 and text.count("INVx4_ASAP7_75t_R") == 7
        assert " pfd" not in text and " bbpd" not in text and " uic" not in text
        assert re.search(r"^\.tran 1p 1\.800000e-08 0 2\.000e-12$", text, re.M)


def test_source_lines_must_all_be_found(tmp_path):
    level = tmp_path / "level.sp"
    level.write_text("xbias a b c bias\nxpump d e pump\n")
    assert settle.source_lines(level, ["xpump", "xbias"]) == ["xbias a b c bias", "xpump d e pump"]
    with pytest.raises(settle.FitError, match="one line each"):
        settle.source_lines(level, ["xbias", "xprop"])


def test_settle_start_keeps_the_transistor_blocks_and_codes():
    print("settling start: the chain's nets cut to the settling deck, vring at the fit's level")
    start = "\n".join([".ic v(xpll.xosc.vbp)=0.369766", ".ic v(xpll.xosc.xbias.diode)=0.37", ".ic v(xpll.vp)=0.36",
                       ".ic v(xpll.vring)=0.41", ".ic v(xpll.xosc.r3)=0.2", ".ic v(xpll.xosc.xbuf2.in)=0.3",
                       ".ic v(ck5)=0.7", ".ic v(fine9)=0.7", ".ic v(cp_en)=0", ".ic v(xpll.tap0)=0.1"])
    lines = settle.settle_start(start, 0.4321).splitlines()
    assert ".ic v(xpll.vring)=0.432100" in lines
    assert ".ic v(xpll.xosc.vbp)=0.369766" in lines and ".ic v(xpll.xosc.xbias.diode)=0.37" in lines
    assert ".ic v(fine9)=0.7" in lines and ".ic v(cp_en)=0" in lines and ".ic v(xpll.vp)=0.36" in lines
    assert not any(net in text for text in lines for net in ("r3", "xbuf2", "ck5", "tap0"))


def test_settle_start_refuses_a_garbled_start():
    with pytest.raises(settle.FitError, match="single .ic"):
        settle.settle_start(".ic v(xpll.xosc.vbp)=0.37 v(xpll.vring)=0.4", 0.43)
    with pytest.raises(settle.FitError, match="vring"):
        settle.settle_start(".ic v(xpll.xosc.vbp)=0.37", 0.43)
    with pytest.raises(settle.FitError, match="vbp"):
        settle.settle_start(".ic v(xpll.vring)=0.43", 0.43)


# run length and logs
def test_run_length_from_alpha():
    share = settle.DECAY_SHARE
    assert settle.settling_cycles(0.18 / share) == 17 + 32
    assert settle.settling_cycles(0.5 / share) == settle.LEAST_SETTLING + 32
    assert settle.settling_cycles(0.1 / share) == math.ceil(math.log(0.035) / math.log(0.9)) + 32
    print("cycles at alpha 0.203 and 0.13:", settle.settling_cycles(0.203), settle.settling_cycles(0.13))
    for alpha in (0.0, 1.0 / share, -0.1):
        with pytest.raises(settle.FitError):
            settle.settling_cycles(alpha)


def test_log_figures(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Accepted timepoints = 1234\nTotal analysis time (seconds) = 56.7\n")
    assert settle.log_figures(log) == (56.7, 1234)
    log.write_text("nothing\n")
    cpu, steps = settle.log_figures(log)
    assert math.isnan(cpu) and steps == 0
