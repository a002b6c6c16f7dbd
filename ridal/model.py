"""RIDAL loop model."""

import bisect
import json
import math
import re
import warnings
from collections import deque
from dataclasses import dataclass, fields
from pathlib import Path

import control
import numpy as np
from scipy import optimize

STEP_SHIFT = 4
FINE_BITS = 10
FRACTION_BITS = 8
FINE_TOP = (1 << FINE_BITS) - 1
ACCUMULATOR_TOP = FINE_TOP << FRACTION_BITS
BANDS = 32
RAIL_MARGIN = 16

LOCK_SIGNS = 64
LOCK_SUM = 32
WINDOW_CYCLES = 16
LOCK_WINDOWS = 4
LOCK_COUNT_ERROR = 8
LOSS_SIGNS = 256
LOSS_SUM = 224
LOSS_COUNT_ERROR = 16

HALF_POWER = 1 / math.sqrt(2)


# gains

def _number(name, value, low=None, above=None):
    # take a finite number, never a bool or text
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ValueError(f"{name} must be a number, not {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise ValueError(f"{name} must be finite, not {value}")
    if low is not None and value < low:
        raise ValueError(f"{name} must be at least {low:g}, not {value:g}")
    if above is not None and value <= above:
        raise ValueError(f"{name} must be above {above:g}, not {value:g}")
    return value


def _code(name, value, top):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or value != int(value):
        raise ValueError(f"{name} must be a whole code, not {value!r}")
    if not 0 <= value <= top:
        raise ValueError(f"{name} must lie in 0..{top}, not {value}")
    return int(value)


def _rows(name, rows, width):
    if isinstance(rows, (str, bytes)) or not hasattr(rows, "__iter__"):
        raise ValueError(f"{name} must be a list of {width}-tuples, not {rows!r}")
    rows = [tuple(row) if isinstance(row, (list, tuple)) else row for row in rows]
    for row in rows:
        if not isinstance(row, tuple) or len(row) != width:
            raise ValueError(f"{name} rows must have {width} entries, not {row!r}")
    if not rows:
        raise ValueError(f"{name} is empty")
    return rows


@dataclass(frozen=True, kw_only=True)
class Gains:
    """Block gains of one corner, as the model and the plant use them."""

    corner: str
    f_ref: float = 250e6
    ring: tuple
    kp: tuple
    icp_unit_a: float
    r_ohm: float
    cp_f: float
    bbpd_offset_s: float = 0.0
    bbpd_decision_s: float = 0.0
    sigma_s: float = 3.8e-12
    clock_tree_s: float = 150e-12
    delay_cycles: float | None = None
    pulse: tuple = ()

    def __post_init__(self):
        if not isinstance(self.corner, str) or not self.corner.strip():
            raise ValueError(f"corner must be a name, not {self.corner!r}")
        scalars = {
            "f_ref": _number("f_ref", self.f_ref, above=0),
            "icp_unit_a": _number("icp_unit_a", self.icp_unit_a, above=0),
            "r_ohm": _number("r_ohm", self.r_ohm, above=0),
            "cp_f": _number("cp_f", self.cp_f, above=0),
            "bbpd_offset_s": _number("bbpd_offset_s", self.bbpd_offset_s),
            "bbpd_decision_s": _number("bbpd_decision_s", self.bbpd_decision_s, low=0),
            "sigma_s": _number("sigma_s", self.sigma_s, above=0),
            "clock_tree_s": _number("clock_tree_s", self.clock_tree_s, low=0),
            "delay_cycles": None if self.delay_cycles is None else _number("delay_cycles", self.delay_cycles, low=0),
        }

        # check the ring points, band by band
        ring = []
        for band, fine, hz in _rows("ring", self.ring, 3):
            ring.append((_code("ring band", band, BANDS - 1), _code("ring fine", fine, FINE_TOP),
                         _number("ring frequency", hz, above=0)))
        ring.sort()
        table = {}
        for band, fine, hz in ring:
            fines, values = table.setdefault(band, ([], []))
            if fines and fines[-1] == fine:
                raise ValueError(f"ring lists band {band} fine {fine} twice")
            fines.append(fine)
            values.append(hz)
        for band, (fines, _) in table.items():
            if fines[0] != 0 or fines[-1] != FINE_TOP:
                raise ValueError(f"ring band {band} needs points at fine 0 and {FINE_TOP}, has {fines}")

        # check the proportional gain points
        kp = sorted((_number("kp frequency", hz, above=0), _number("kp gain", gain, above=0))
                    for hz, gain in _rows("kp", self.kp, 2))
        if any(a[0] == b[0] for a, b in zip(kp, kp[1:])):
            raise ValueError("kp lists one frequency twice")

        # check the pulse rows, which may be absent
        pulse = []
        if self.pulse:
            for hz, alpha, carry in _rows("pulse", self.pulse, 3):
                carry = _number("pulse carry", carry, above=0)
                if carry >= 1:
                    raise ValueError(f"pulse carry must be below 1, not {carry:g}")
                pulse.append((_number("pulse frequency", hz, above=0), _number("pulse alpha", alpha, above=0),
                              carry))
            pulse.sort()
            if any(a[0] == b[0] for a, b in zip(pulse, pulse[1:])):
                raise ValueError("pulse lists one frequency twice")

        for name, value in scalars.items():
            object.__setattr__(self, name, value)
        object.__setattr__(self, "ring", tuple(ring))
        object.__setattr__(self, "kp", tuple(kp))
        object.__setattr__(self, "pulse", tuple(pulse))
        object.__setattr__(self, "_table", table)
        object.__setattr__(self, "_bands", sorted(table))

    def _band_frequency(self, band, fine):
        fines, values = self._table[band]
        if len(fines) == 2:
            return values[0] + (values[1] - values[0]) * fine / FINE_TOP
        index = min(max(bisect.bisect_right(fines, fine), 1), len(fines) - 1)
        share = (fine - fines[index - 1]) / (fines[index] - fines[index - 1])
        return values[index - 1] + share * (values[index] - values[index - 1])

    def frequency(self, band, fine):
        """Ring frequency in Hz at a band code and a fine code (a fraction is allowed)."""
        if not 0 <= fine <= FINE_TOP:
            raise ValueError(f"fine code {fine} outside 0..{FINE_TOP}")
        if band in self._table:
            return self._band_frequency(band, fine)
        bands = self._bands
        if not bands[0] < band < bands[-1]:
            raise ValueError(f"band {band} outside the measured bands {bands[0]}..{bands[-1]}")

        # interpolate between the measured neighbours
        index = bisect.bisect_right(bands, band)
        low, high = bands[index - 1], bands[index]
        share = (band - low) / (high - low)
        return (1 - share) * self._band_frequency(low, fine) + share * self._band_frequency(high, fine)

    def kfine(self, band):
        """Fine DAC gain in Hz per code, end to end over the band."""
        return (self.frequency(band, FINE_TOP) - self.frequency(band, 0)) / FINE_TOP

    def kp_at(self, hz):
        """Proportional gain in Hz per volt, held at the end values outside the measured span."""
        points = self.kp
        if hz <= points[0][0]:
            return points[0][1]
        if hz >= points[-1][0]:
            return points[-1][1]
        index = bisect.bisect_right([point[0] for point in points], hz)
        (f0, k0), (f1, k1) = points[index - 1], points[index]
        return k0 + (k1 - k0) * (hz - f0) / (f1 - f0)

    def pulse_at(self, hz):
        """alpha per pump code and carry from the pulse rows at hz, held at the end rows; None without rows."""
        if not self.pulse:
            return None
        frequencies = [row[0] for row in self.pulse]
        alpha = float(np.interp(hz, frequencies, [row[1] for row in self.pulse]))
        carry = float(np.interp(hz, frequencies, [row[2] for row in self.pulse]))
        return alpha, carry

    def loop_kp(self, hz):
        """Kp as the loop applies it: from the pulse rows where present, else from the static vp steps."""
        found = self.pulse_at(hz)
        if found is None:
            return self.kp_at(hz)
        return found[0] * hz / (self.icp_unit_a * self.r_ohm)

    def prop_tau(self):
        """Time constant of the prop node, from the mean pulse carry where present, else R Cp."""
        if not self.pulse:
            return self.r_ohm * self.cp_f
        carry = float(np.mean([row[2] for row in self.pulse]))
        return -1 / (self.f_ref * math.log(carry))

    def to_json(self):
        data = {field.name: getattr(self, field.name) for field in fields(self)}
        data["ring"] = [list(row) for row in self.ring]
        data["kp"] = [list(row) for row in self.kp]
        data["pulse"] = [list(row) for row in self.pulse]
        return json.dumps(data, indent=1)

    @classmethod
    def from_json(cls, text):
        try:
            data = json.loads(text)
        except (TypeError, json.JSONDecodeError) as error:
            raise ValueError(f"gains are not JSON: {error}") from None
        if not isinstance(data, dict):
            raise ValueError(f"gains must be a JSON object, not {type(data).__name__}")
        names = {field.name for field in fields(cls)}
        missing = sorted(names - data.keys())
        if missing:
            raise ValueError(f"gains miss the field(s) {', '.join(missing)}")
        unknown = sorted(data.keys() - names)
        if unknown:
            raise ValueError(f"gains hold unknown field(s) {', '.join(unknown)}")
        return cls(**data)


def band_for(gains, hz):
    """Measured-range band whose mid-fine frequency lies nearest hz."""
    bands = range(gains._bands[0], gains._bands[-1] + 1)
    return min(bands, key=lambda band: abs(gains.frequency(band, FINE_TOP / 2) - hz))


def fine_for(gains, band, hz):
    """Fine code nearest hz in a band, held to 0..1023."""
    low = gains.frequency(band, 0)
    return int(min(max(round((hz - low) / gains.kfine(band)), 0), FINE_TOP))


# loop gains

def detector_gain(sigma_s, skew_s=0.0):
    """Mean sign per second of time error, at a static skew from the detector's zero."""
    return math.sqrt(2 / math.pi) / sigma_s * math.exp(-0.5 * (skew_s / sigma_s) ** 2)


def alpha_of(gains, f_out, icp):
    """Proportional correction per reference cycle, from the pump pulses where measured."""
    found = gains.pulse_at(f_out)
    if found is None:
        return static_alpha(gains, f_out, icp)
    return found[0] * icp


def static_alpha(gains, f_out, icp):
    """Kp * Icp * R / f_out with Kp from static vp steps and R from the netlist."""
    return gains.kp_at(f_out) * icp * gains.icp_unit_a * gains.r_ohm / f_out


def beta_of(gains, f_out, kfine, step_shift=STEP_SHIFT):
    """Integral correction per reference cycle per second of time error."""
    step_hz = kfine * 2.0 ** (step_shift - FRACTION_BITS)
    return detector_gain(gains.sigma_s) * step_hz / (f_out * gains.f_ref)


def pole_hz(gains):
    return 1 / (2 * math.pi * gains.r_ohm * gains.cp_f)


def carry_of(gains, f_out=None):
    """Share of a pump pulse's phase move that comes after the next reference edge.

    The pulse rows give it at f_out (their mean without one); without rows it
    is the share that R and Cp alone carry.
    """
    if gains.pulse:
        if f_out is None:
            return float(np.mean([row[2] for row in gains.pulse]))
        return gains.pulse_at(f_out)[1]
    return math.exp(-1 / (gains.f_ref * gains.r_ohm * gains.cp_f))


def pump_code(ratio, span, numerator):
    """Pump code of gain calibration, icp = numerator N / span rounded half up and held to 1..31."""
    if span < 1:
        raise ValueError(f"fine span must be a positive count, not {span}")
    code = (2 * numerator * ratio + span) // (2 * span)
    return min(max(code, 1), 31)


def fine_span(gains, band):
    """Ring cycles per 128 reference cycles between fine 0 and 1023, as gain calibration counts them."""
    return round(gains.kfine(band) * FINE_TOP * 128 / gains.f_ref)


# z-domain loop

def delayed(z, delay):
    """z^-delay, a fractional delay split between its two neighbouring cycles."""
    whole = math.floor(delay)
    share = delay - whole
    return (1 - share) * z ** -whole + share * z ** -(whole + 1)


def loop_gain(z, alpha, beta, carry, delay):
    """Open-loop gain L(z) of the loop, one sample a reference cycle.

    The fb time x follows the time error e = x - r through
        x[k + 1] = x[k] - alpha * p[k] - i[k]
        p[k] = (1 - carry) * e[k] + carry * p[k - 1]
        i[k] = i[k - 1] + beta * e[k - delay]
    A pump pulse moves fb by alpha times the error, (1 - carry) of it within the
    cycle and the rest later through the R-Cp pole. A sign's frequency step acts
    delay cycles after the pulse, and a fractional delay splits the step's first
    cycle between its neighbours.
    """
    proportional = alpha * (1 - carry) * z / (z - carry)
    integral = beta * z * delayed(z, delay) / (z - 1)
    return (proportional + integral) / (z - 1)


def closed_loop(z, alpha, beta, carry, delay):
    """Jitter transfer H(z) from reference phase to output phase."""
    open_loop = loop_gain(z, alpha, beta, carry, delay)
    return open_loop / (1 + open_loop)


def loop_poles(alpha, beta, carry, delay):
    """Closed-loop poles, the roots of 1 + L(z) = 0."""
    # write 1 + L in q = 1/z, so every delay is a power of q
    q = np.polynomial.Polynomial([0, 1])
    whole = math.floor(delay)
    share = delay - whole
    delay_term = (1 - share) * q ** whole + share * q ** (whole + 1)

    # cancel the integrator's pole at z = 1 when there is no integral path
    if beta == 0:
        characteristic = (1 - q) * (1 - carry * q) + q * alpha * (1 - carry)
    else:
        characteristic = ((1 - q) ** 2 * (1 - carry * q)
                          + q * (alpha * (1 - carry) * (1 - q) + beta * delay_term * (1 - carry * q)))
    return 1 / characteristic.roots()


def response_figures(magnitude, f_low, f_high, points=4000):
    """-3 dB bandwidth and peaking in dB of a low-pass magnitude response.

    The bandwidth is where the response falls through 1/sqrt(2) above its peak.
    The peaking is the largest gain in dB, zero for a response that never rises.
    """
    grid = np.geomspace(f_low, f_high, points)
    gain = np.array([magnitude(f) for f in grid])
    top = int(np.argmax(gain))

    # refine the peak
    peak = gain[top]
    if 0 < top < points - 1:
        found = optimize.minimize_scalar(lambda f: -magnitude(f), bounds=(grid[top - 1], grid[top + 1]),
                                         method="bounded", options={"xatol": grid[top] * 1e-9})
        peak = max(peak, -found.fun)
    peaking = max(0.0, 20 * math.log10(peak))

    # find the fall through half power
    below = np.flatnonzero(gain[top:] < HALF_POWER)
    if below.size == 0:
        raise ValueError(f"response stays above -3 dB up to {f_high:.4g} Hz")
    index = top + int(below[0])
    if index == 0:
        raise ValueError(f"response is already below -3 dB at {f_low:.4g} Hz")
    bandwidth = optimize.brentq(lambda f: magnitude(f) - HALF_POWER, grid[index - 1], grid[index],
                                xtol=1e-6, rtol=1e-12)
    return bandwidth, peaking


def transfer_figures(alpha, beta, carry, delay, f_ref):
    """-3 dB bandwidth in Hz and peaking in dB of H(z), checked to be stable, from the closed form."""
    poles = loop_poles(alpha, beta, carry, delay)
    if np.any(np.abs(poles) >= 1):
        raise ValueError(f"loop is unstable at alpha {alpha:.4g}, beta {beta:.4g}, delay {delay:g} "
                         f"(largest pole {np.abs(poles).max():.4f})")

    def magnitude(f):
        z = np.exp(2j * np.pi * f / f_ref)
        return abs(closed_loop(z, alpha, beta, carry, delay))

    return response_figures(magnitude, f_ref * 1e-6, f_ref / 2)


# python-control loop

def loop_transfer(alpha, beta, carry, delay, f_ref):
    """L(z) of loop_gain as a discrete transfer function with dt = 1/f_ref.

    With the delay W + s split as in delayed(), the z^(W + 1) of the delay and
    one z of the integrator cancel, which leaves
        L = (alpha (1 - c) (z - 1) z^(W + 1) + beta ((1 - s) z + s) (z - c)) / ((z - c) (z - 1)^2 z^W).
    Without an integral path the pole at z = 1 cancels as well.
    """
    whole = math.floor(delay)
    share = delay - whole
    z = np.polynomial.Polynomial([0, 1])
    if beta == 0:
        numerator = alpha * (1 - carry) * z
        denominator = (z - carry) * (z - 1)
    else:
        numerator = alpha * (1 - carry) * (z - 1) * z ** (whole + 1) + beta * ((1 - share) * z + share) * (z - carry)
        denominator = (z - carry) * (z - 1) ** 2 * z ** whole

    # python-control takes coefficients highest power first
    return control.tf(numerator.coef[::-1], denominator.coef[::-1], 1 / f_ref)


def closed_transfer(alpha, beta, carry, delay, f_ref):
    """H(z) = L / (1 + L), checked to be stable."""
    closed = control.feedback(loop_transfer(alpha, beta, carry, delay, f_ref), 1)
    poles = control.poles(closed)
    if np.any(np.abs(poles) >= 1):
        raise ValueError(f"loop is unstable at alpha {alpha:.4g}, beta {beta:.4g}, delay {delay:g} "
                         f"(largest pole {np.abs(poles).max():.4f})")
    return closed


def loop_figures(alpha, beta, carry, delay, f_ref, step_cycles=200):
    """Bandwidth, peaking, phase margin and the phase-step response of the loop, from python-control.

    The step response is the fb time per unit step of the reference phase,
    one sample a reference cycle.
    """
    open_loop = loop_transfer(alpha, beta, carry, delay, f_ref)
    closed = closed_transfer(alpha, beta, carry, delay, f_ref)

    # read the magnitude on the unit circle
    def magnitude(f):
        return float(np.abs(closed(np.exp(2j * np.pi * f / f_ref))))

    bandwidth, peaking = response_figures(magnitude, f_ref * 1e-6, f_ref / 2)

    # silence margin's division at z = 1, where L has its integrator's pole on the unit circle
    with warnings.catch_warnings():
        warnings.simplefilter("ignore", RuntimeWarning)
        _, phase_margin, _, crossover = control.margin(open_loop)
    times = np.arange(step_cycles) / f_ref
    response = control.step_response(closed, times)
    return {"bandwidth_hz": bandwidth, "peaking_db": peaking, "phase_margin_deg": float(phase_margin),
            "crossover_hz": float(crossover) / (2 * math.pi), "step_s": times,
            "step": np.asarray(response.outputs, dtype=float).ravel()}


# loop delay

def capture_edge(text=None):
    """fb edge on which the front end takes the detector's sign, 'rise' or 'fall', read from front_fb."""
    if text is None:
        text = (Path(__file__).resolve().parents[1] / "rtl" / "front_fb.sv").read_text()
    for head, body in re.findall(r"always_ff\s*@\s*\(([^)]*)\)(.*?)(?=always_ff|endmodule)", text, re.S):
        if re.search(r"\bfirst_sign\s*<=\s*bb\b", body):
            edge = re.search(r"\b(posedge|negedge)\s+fb\b", head)
            if edge:
                return "rise" if edge.group(1) == "posedge" else "fall"
    raise ValueError("no fb edge found that takes bb into first_sign")


def loop_delay(ratio, decision_s, f_ref, tree_s, capture="rise"):
    """Integral path delay in reference cycles from a pair's mean sign time to the fine code's change.

    The detector decides decision_s after fb, and the front end takes that
    sign on the first fb edge of its kind after it (fb falls N // 2 ring
    cycles after it rises), so a pair is complete one capture after its
    second sign. The toggle then waits for the next clk_div8 edge, 3.5 ring
    cycles on average over the phases of div8 against fb, plus the clock
    tree, and passes the two flops of toggle_sync, the accumulator and the
    fine register, three clk_div8 periods more.
    """
    if int(ratio) != ratio or not 2 <= ratio <= 31:
        raise ValueError(f"ratio must be a whole number in 2..31, not {ratio}")
    if not decision_s >= 0 or decision_s >= 1 / f_ref:
        raise ValueError(f"decision time {decision_s:.4g} s must lie in one reference period")
    period = 1 / f_ref
    ring = period / ratio
    if capture == "rise":
        first = 0.0
    elif capture == "fall":
        first = (ratio // 2) * ring
    else:
        raise ValueError(f"capture must be 'rise' or 'fall', not {capture!r}")

    # take the first capture edge after the decision
    taken = first if first > decision_s else first + period

    front = taken + period / 2
    clocked = tree_s + (3.5 + 3 * 8) * ring
    return (front + clocked) / period


def delay_at(gains, ratio, capture=None):
    """The model's delay at a ratio: the gains' own where given, else derived from the front end."""
    if gains.delay_cycles is not None:
        return gains.delay_cycles
    return loop_delay(ratio, gains.bbpd_decision_s, gains.f_ref, gains.clock_tree_s,
                      capture_edge() if capture is None else capture)


def jitter_transfer(gains, ratio, icp, step_shift=STEP_SHIFT):
    """Bandwidth in Hz, peaking in dB, alpha and beta at a ratio, pump code and tracking step shift."""
    f_out = ratio * gains.f_ref
    alpha = alpha_of(gains, f_out, icp)
    beta = beta_of(gains, f_out, gains.kfine(band_for(gains, f_out)), step_shift=step_shift)
    figures = loop_figures(alpha, beta, carry_of(gains, f_out), delay_at(gains, ratio), gains.f_ref)
    return figures["bandwidth_hz"], figures["peaking_db"], alpha, beta


def damping(gains, ratio, icp, step_shift=STEP_SHIFT):
    """zeta of the continuous loop with the same alpha and beta."""
    f_out = ratio * gains.f_ref
    alpha = alpha_of(gains, f_out, icp)
    beta = beta_of(gains, f_out, gains.kfine(band_for(gains, f_out)), step_shift=step_shift)
    return type2_equivalent(alpha, beta, gains.f_ref)[0]


# noise

def quantization_noise(f_res, offset_hz, f_ref):
    """Fine DAC quantization L(df) = (f_res/df)^2 / (12 F_ref), per Hz."""
    return (f_res / offset_hz) ** 2 / (12 * f_ref)


def quantization_jitter(gains, ratio, icp, f_low=100e3, f_high=125e6, points=2000):
    """Rms time jitter in s from fine DAC quantization, shaped by 1 - H(z).

    L(df) is taken as single-sideband phase noise in rad^2/Hz, so the jitter is
    sqrt(2 * integral of L |1 - H|^2) / (2 pi f_out).
    """
    f_out = ratio * gains.f_ref
    band = band_for(gains, f_out)
    _, _, alpha, beta = jitter_transfer(gains, ratio, icp)
    offsets = np.geomspace(f_low, f_high, points)
    z = np.exp(2j * np.pi * offsets / gains.f_ref)
    shaped = quantization_noise(gains.kfine(band), offsets, gains.f_ref)
    loop = closed_loop(z, alpha, beta, carry_of(gains, f_out), delay_at(gains, ratio))
    shaped = shaped * np.abs(1 - loop) ** 2
    power = np.sum((shaped[1:] + shaped[:-1]) / 2 * np.diff(offsets))
    return math.sqrt(2 * power) / (2 * math.pi * f_out)


# continuous type-II loop

def type2_transfer(f, zeta, fn):
    """H(s) = (2 zeta wn s + wn^2) / (s^2 + 2 zeta wn s + wn^2) at s = j 2 pi f."""
    s = 2j * np.pi * np.asarray(f)
    wn = 2 * np.pi * fn
    return (2 * zeta * wn * s + wn ** 2) / (s ** 2 + 2 * zeta * wn * s + wn ** 2)


def type2_peaking_db(zeta):
    """Closed-form peaking of the type-II loop."""
    # the peak lies at (w/wn)^2 = (sqrt(1 + 8 zeta^2) - 1) / (4 zeta^2)
    root = math.sqrt(1 + 8 * zeta ** 2)
    x = (root - 1) / (4 * zeta ** 2)
    return 10 * math.log10(root / ((1 - x) ** 2 + root - 1))


def type2_bandwidth(zeta, fn):
    """Closed-form -3 dB bandwidth of the type-II loop."""
    spread = 1 + 2 * zeta ** 2
    return fn * math.sqrt(spread + math.sqrt(spread ** 2 + 1))


def type2_equivalent(alpha, beta, f_ref):
    """Damping and natural frequency in Hz of the continuous loop with the same alpha and beta."""
    return alpha / (2 * math.sqrt(beta)), math.sqrt(beta) * f_ref / (2 * math.pi)


# sign-level simulation

def _pulse_area(v_start, current_r, width, period, tau):
    # integrate one cycle of the prop node
    hold = math.exp(-width / tau)
    v_pulse = current_r + (v_start - current_r) * hold
    area = current_r * width + (v_start - current_r) * tau * (1 - hold)
    decay = math.exp(-(period - width) / tau)
    area += v_pulse * tau * (1 - decay)
    return area, v_pulse * decay


def tracking_shift(span, ratio):
    """Tracking step shift of the logic: one lower when the fine span dc exceeds 5 N, two above 10 N."""
    return STEP_SHIFT - (span > 5 * ratio) - (span > 10 * ratio)


def run_lock(gains, ratio, icp, fine, cycles, seed, noise=True, *, band=None, start_error_s=0.0,
             pin_fine=None, step_shift=STEP_SHIFT):
    """Sign-level run of the locked loop with the logic's lock and loss-of-lock rules.

    Each reference cycle the time error drives a pump pulse at the cycle's start
    and a detector sign. Signs are paired as the fb front end pairs them, and a
    pair of equal signs steps the 18-bit accumulator by two tracking steps,
    the loop delay after the pair's mean sign time. The fine DAC follows the
    accumulator's value, the mean of its dithered code. The run starts in
    tracking with the sign sum cleared, and the loss-of-lock rules apply from
    the start. pin_fine holds the DAC at a code while the accumulator runs on.
    step_shift is the tracking step the logic chose at calibration.
    """
    f_ref = gains.f_ref
    period = 1 / f_ref
    f_out = ratio * f_ref
    if band is None:
        band = band_for(gains, f_out)
    if int(cycles) != cycles or cycles < LOCK_SIGNS:
        raise ValueError(f"cycles must be a whole number of at least {LOCK_SIGNS}, not {cycles}")
    delay = delay_at(gains, ratio)
    if delay < 0.5:
        raise ValueError(f"paired signs need a delay of at least half a cycle, not {delay}")
    cycles = int(cycles)
    fine = _code("fine", fine, FINE_TOP)

    tau = gains.prop_tau()
    current_r = icp * gains.icp_unit_a * gains.r_ohm
    kp = gains.loop_kp(f_out)
    step = 1 << (step_shift + 1)
    pair_delay = delay - 0.5
    offset = gains.bbpd_offset_s
    rng = np.random.default_rng(seed)
    jitter = rng.normal(0.0, gains.sigma_s, cycles) if noise else np.zeros(cycles)

    def ring(accumulator):
        code = pin_fine if pin_fine is not None else accumulator / (1 << FRACTION_BITS)
        return gains.frequency(band, code)

    accumulator = fine << FRACTION_BITS
    frequency = ring(accumulator)
    error = start_error_s
    v = 0.0
    pending = deque()
    first_sign = 0

    errors = np.empty(cycles)
    signs = np.empty(cycles, dtype=np.int8)
    judge_sum = 0
    judged = 0
    recent = deque()
    recent_sum = 0
    loss_sum_run = 0
    count_run = 0
    windows = deque(maxlen=LOCK_WINDOWS)
    window_start = math.floor(-error * frequency)
    lock = lol = False
    lock_cycle = lol_cycle = None
    lol_reason = None

    for k in range(cycles):
        errors[k] = error

        # read the detector sign
        seen = (error - offset + jitter[k] + period / 2) % period - period / 2
        sign = 1 if seen > 0 else -1
        signs[k] = sign

        # pair the signs and queue a step of two
        if k % 2 == 0:
            first_sign = sign
        elif sign == first_sign:
            pending.append((k + pair_delay, sign * step))

        # keep the lock sums
        judge_sum += sign
        judged += 1
        recent.append(sign)
        recent_sum += sign
        if len(recent) > LOSS_SIGNS:
            recent_sum -= recent.popleft()
        loss_sum_run = loss_sum_run + 1 if abs(recent_sum) > LOSS_SUM else 0

        # advance one reference cycle
        width = min(abs(error), period)
        area, v = _pulse_area(v, math.copysign(current_r, error) if error else 0.0, width, period, tau)
        phase = 0.0
        at = 0.0
        while pending and pending[0][0] < k + 1:
            when, change = pending.popleft()
            share = max(when - k, 0.0)
            phase += frequency * (share - at) * period
            at = share
            accumulator = min(max(accumulator + change, 0), ACCUMULATOR_TOP)
            frequency = ring(accumulator)
        phase += frequency * (1 - at) * period + kp * area
        error += (ratio - phase) / frequency

        # count ring cycles in 16-cycle windows
        if (k + 1) % WINDOW_CYCLES == 0:
            window_end = math.floor(ratio * (k + 1) - error * frequency)
            deviation = window_end - window_start - WINDOW_CYCLES * ratio
            window_start = window_end
            windows.append(deviation)
            count_run = count_run + 1 if abs(deviation) >= LOSS_COUNT_ERROR else 0

        # judge lock on each group of 64 signs after clearing
        if judged == LOCK_SIGNS:
            windows_good = len(windows) == LOCK_WINDOWS and all(abs(d) <= LOCK_COUNT_ERROR for d in windows)
            if not lock and not lol and abs(judge_sum) <= LOCK_SUM and windows_good:
                lock, lock_cycle = True, k
            judge_sum = judged = 0

        # apply the loss-of-lock rules
        code = accumulator >> FRACTION_BITS
        reason = None
        if count_run >= 2:
            reason = "count"
        elif loss_sum_run >= 2:
            reason = "signs"
        elif code < RAIL_MARGIN or code > FINE_TOP - RAIL_MARGIN:
            reason = "rail"
        if reason and not lol:
            lol, lol_cycle, lol_reason, lock = True, k, reason, False

    half = errors[cycles // 2:]
    return {
        "lock": lock,
        "lol": lol,
        "lock_cycle": lock_cycle,
        "lol_cycle": lol_cycle,
        "lol_reason": lol_reason,
        "mean_error_s": float(half.mean()),
        "rms_error_s": float(np.sqrt(np.mean(half ** 2))),
        "peak_to_peak_s": float(np.ptp(half)),
        "sign_mean": float(signs[cycles // 2:].mean()),
        "fine": accumulator / (1 << FRACTION_BITS),
        "frequency_hz": frequency,
        "band": band,
        "error_s": errors,
        "signs": signs,
    }
