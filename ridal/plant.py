"""RIDAL time-domain plant."""

import math
from collections import deque

import numpy as np

from ridal.model import BANDS, FINE_TOP, Gains

# Johnson states of div8 in order, k = 0..7 ring cycles after clk_div8 rose
JOHNSON = (0b0001, 0b0011, 0b0111, 0b1111, 0b1110, 0b1100, 0b1000, 0b0000)
CLOCK_RISE = 0
CLOCK_FALL = 4

# A decision time under this is shown this far after the fb edge, so that a
# flip-flop clocked by fb never samples bb in the same time step as it moves.
BB_SETTLE_S = 1e-12

ORDER = {"line": 0, "bb": 1, "ref": 2, "ring": 3, "clk": 4}

# DAC current in fine codes of 0.08 vbp fin: the band DAC's base of 250 fins
# and its unit of 40 fins, all on the one gate line
DAC_BASE_CODES = 3125
DAC_BAND_CODES = 500
# A collapsed DAC current slows the ring along the fine DAC's gain down to
# this share of its frequency at the codes.
RING_FLOOR = 0.05
# the filtered gate line after a fall of bias_fast, in steps of its time constant
DECAY_STEP = 0.02
DECAY_STEPS = 250


class Plant:
    """Ring, div8, counter, PFD, pump, prop node and detector, from event to event.

    Until the first set_codes the plant holds no codes. That call places the
    ring so that, at those codes with the pump idle, the first fb rising edge
    comes start_phase_s after the first reference rising edge, which is at one
    reference period. next_event then returns (time_s, kind, value) in time
    order, starting with the levels at time 0. The detector samples the
    reference at each fb rising edge and shows its sign gains.bbpd_decision_s
    later, as the StrongARM and its latch do. A pin_fine or freeze made
    before that first set_codes holds from the start.

    line, when given, is the DAC gate line's answer to bias_fast as a dict:
    "table" holds (seconds after a rise of bias_fast, relative change of the
    DAC current) in time order, each change holding from its time to the
    next and the last one while bias_fast stays high, and "tau_s" the
    filter's time constant, over which the change left at a fall decays.
    set_bias_fast passes bias_fast on.
    """

    def __init__(self, gains, seed, noise=True, start_phase_s=0.0, tree_s=None, line=None):
        if not isinstance(gains, Gains):
            raise TypeError(f"gains must be a Gains, not {type(gains).__name__}")
        self.gains = gains
        self.period = 1 / gains.f_ref
        if not abs(start_phase_s) < self.period / 2:
            raise ValueError(f"start phase {start_phase_s:.4g} s is not within half a reference period")
        self.start_phase_s = float(start_phase_s)
        self.tree_s = gains.clock_tree_s if tree_s is None else float(tree_s)
        if not self.tree_s >= 0:
            raise ValueError(f"clock tree delay must be zero or more, not {tree_s}")
        self.noise = noise
        self.rng = np.random.default_rng(seed)
        self.tau = gains.prop_tau()

        self.time = 0.0
        self.codes = None
        self.pinned_fine = None
        self.frozen_hz = None
        self.v = 0.0
        self.phase = 0.0
        self.up = self.down = False
        self.johnson = len(JOHNSON) - 1
        self.ratio = None
        self.count_left = 0
        self.fall_left = -1
        self.decisions = deque()
        self.ref_origin = 0.0
        self.ref_half = 2
        self.clock = deque()
        self.ready = deque()
        self.ring_time = None
        self.line = self._line(line)
        self.bias_fast = None
        self.line_change = 0.0
        self.line_events = deque()

    @staticmethod
    def _line(line):
        if line is None:
            return None
        table = [(float(after), float(change)) for after, change in line["table"]]
        tau = float(line["tau_s"])
        times = [after for after, _ in table]
        if not table or times[0] < 0 or any(later <= earlier for earlier, later in zip(times, times[1:])):
            raise ValueError("the gate line's table must be non-empty, from zero on and rising in time")
        if not all(math.isfinite(change) and change > -1 for _, change in table):
            raise ValueError("a change of the DAC current must be finite and above -1")
        if not tau > 0:
            raise ValueError(f"the filter's time constant must be positive, not {tau}")
        return {"table": table, "tau_s": tau}

    # codes

    def set_codes(self, band, fine, icp, cp_en, p, s):
        """Apply the DUT's codes from the current time on."""
        for name, value, top in (("band", band, BANDS - 1), ("fine", fine, FINE_TOP), ("icp", icp, 31),
                                 ("cp_en", cp_en, 1), ("p", p, 15), ("s", s, 7)):
            if isinstance(value, bool) or int(value) != value or not 0 <= value <= top:
                raise ValueError(f"{name} must be a code in 0..{top}, not {value!r}")
        codes = (int(band), int(fine), int(icp), int(cp_en), int(p), int(s))
        if codes == self.codes:
            return
        first = self.codes is None
        self.codes = codes
        self._retune()
        if first:
            self._place()

    def set_bias_fast(self, level):
        """Take bias_fast from the current time on; with a line, a rise or fall starts its answer."""
        level = int(level)
        if level not in (0, 1):
            raise ValueError(f"bias_fast must be 0 or 1, not {level!r}")
        previous, self.bias_fast = self.bias_fast, level
        if self.line is None or previous is None or level == previous:
            return

        # replay the measured change after a rise, or decay what is left after a fall
        self.line_events.clear()
        if level:
            self.line_events.extend((self.time + after, change) for after, change in self.line["table"])
        else:
            tau, start = self.line["tau_s"], self.line_change
            self.line_events.extend((self.time + step * DECAY_STEP * tau, start * math.exp(-step * DECAY_STEP))
                                    for step in range(1, DECAY_STEPS + 1))
            self.line_events.append((self.time + (DECAY_STEPS + 1) * DECAY_STEP * tau, 0.0))

    def pin_fine(self, code):
        """Hold the fine DAC at code whatever the DUT sets, as a dead DAC would; None releases it."""
        if code is not None and not 0 <= code <= FINE_TOP:
            raise ValueError(f"pinned fine code must lie in 0..{FINE_TOP}, not {code}")
        self.pinned_fine = code
        self._retune()

    def freeze(self, hz):
        """Run the ring free at hz, deaf to codes and the prop node; None releases it."""
        if hz is not None and not hz > 0:
            raise ValueError(f"frozen frequency must be positive, not {hz}")
        self.frozen_hz = hz
        self._retune()

    def shift_reference(self, delay_s):
        """Move every later reference edge by delay_s, a phase step (positive is later)."""
        if not self._reference_time() + delay_s > self.time:
            raise ValueError(f"a shift of {delay_s:.4g} s puts the next reference edge in the past")
        self.ref_origin += delay_s

    def _retune(self):
        if self.codes is None:
            return
        band, fine, icp, cp_en = self.codes[:4]
        if self.pinned_fine is not None:
            fine = self.pinned_fine
        self.base_hz = self.gains.frequency(band, fine)
        if self.line_change:
            moved = self.gains.kfine(band) * self.line_change * (DAC_BASE_CODES + DAC_BAND_CODES * band + fine)
            self.base_hz = max(self.base_hz + moved, RING_FLOOR * self.base_hz)
        self.kp = self.gains.loop_kp(self.base_hz)
        self.current_r = icp * self.gains.icp_unit_a * self.gains.r_ohm if cp_en else 0.0
        if self.frozen_hz is not None:
            self.base_hz, self.kp = self.frozen_hz, 0.0
        self.ring_time = None

    def _place(self):
        # place the first fb edge
        edges = self.base_hz * (self.period + self.start_phase_s)
        self.count_left = max(math.ceil(edges), 1)
        self.phase = self.count_left - edges if edges >= 1 else 0.0
        self.ready.extend([(0.0, "ring", JOHNSON[self.johnson]), (0.0, "clk", 0), (0.0, "ref", 0),
                           (0.0, "fb", 0), (0.0, "bb", 0)])

    # state between events

    def _reference_time(self):
        # count half periods so that the edges never drift
        return self.ref_origin + self.ref_half * self.period / 2

    def _target_v(self):
        return (self.up - self.down) * self.current_r

    def frequency(self):
        """Ring frequency at the current time."""
        return self.base_hz + self.kp * self.v

    def _advance(self, time):
        # integrate the phase and the prop node in closed form
        span = time - self.time
        if span < 0:
            raise RuntimeError(f"plant asked to go back from {self.time:.6g} s to {time:.6g} s")
        target = self._target_v()
        decay = math.exp(-span / self.tau)
        self.phase += self.base_hz * span + self.kp * (target * span + (self.v - target) * self.tau * (1 - decay))
        self.v = target + (self.v - target) * decay
        self.time = time

    def _next_ring(self):
        # solve for the next whole cycle
        need = 1.0 - self.phase
        if need <= 0:
            return self.time
        target = self._target_v()
        start = self.frequency()
        if start <= 0:
            raise RuntimeError(f"ring stopped at {self.time:.6g} s ({start:.4g} Hz)")
        span = need / start
        if self.kp and self.v != target:
            for _ in range(30):
                decay = math.exp(-span / self.tau)
                left = (self.base_hz * span + self.kp * (target * span + (self.v - target) * self.tau * (1 - decay))
                        - need)
                slope = self.base_hz + self.kp * (target + (self.v - target) * decay)
                if slope <= 0:
                    raise RuntimeError(f"ring stops before its next edge after {self.time:.6g} s")
                step = left / slope
                span -= step
                if abs(step) < 1e-19:
                    break
            else:
                raise RuntimeError(f"ring edge after {self.time:.6g} s did not converge")
        return self.time + span

    # events

    def next_event(self):
        """Next event as (time_s, kind, value), kind one of 'ring', 'clk', 'ref', 'fb', 'bb'."""
        if self.codes is None:
            raise RuntimeError("set_codes must come before the first event")
        if self.ready:
            return self.ready.popleft()
        while True:
            if self.ring_time is None:
                self.ring_time = self._next_ring()

            # pick the earliest source
            choices = [(self._reference_time(), ORDER["ref"], "ref"), (self.ring_time, ORDER["ring"], "ring")]
            if self.clock:
                choices.append((self.clock[0][0], ORDER["clk"], "clk"))
            if self.decisions:
                choices.append((self.decisions[0][0], ORDER["bb"], "bb"))
            if self.line_events:
                choices.append((self.line_events[0][0], ORDER["line"], "line"))
            time, _, kind = min(choices)
            self._advance(time)
            if kind != "line":
                break

            # the gate line moves the ring between events
            _, self.line_change = self.line_events.popleft()
            self._retune()

        if kind == "bb":
            return self.decisions.popleft()
        if kind == "clk":
            return self.clock.popleft()
        if kind == "ref":
            return self._reference(time)
        return self._ring_edge(time)

    def _decide(self, time):
        # sample the reference at fb, show the sign a decision time later
        seen = time - self.gains.bbpd_offset_s - self.ref_origin
        if self.noise:
            seen += self.rng.normal(0.0, self.gains.sigma_s)
        late = seen >= self.period and (seen % self.period) < self.period / 2
        shown = time + max(self.gains.bbpd_decision_s, BB_SETTLE_S)
        self.decisions.append((shown, "bb", int(late)))

    def _reference(self, time):
        level = 1 - self.ref_half % 2
        self.ref_half += 1

        # step the PFD on the rising edge
        if level:
            if self.down:
                self.down = False
            else:
                self.up = True
            self.ring_time = None
        return time, "ref", level

    def _ring_edge(self, time):
        self.phase = 0.0
        self.ring_time = None
        self.johnson = (self.johnson + 1) % len(JOHNSON)
        if self.johnson == CLOCK_RISE:
            self.clock.append((time + self.tree_s, "clk", 1))
        elif self.johnson == CLOCK_FALL:
            self.clock.append((time + self.tree_s, "clk", 0))

        # count down to fb
        self.count_left -= 1
        self.fall_left -= 1
        if self.count_left == 0:
            p, s = self.codes[4:]
            self.ratio = 2 * p + s
            if self.ratio < 2:
                raise ValueError(f"counter code p = {p}, s = {s} divides by {self.ratio}")
            self.count_left = self.ratio
            self.fall_left = self.ratio // 2
            if self.up:
                self.up = False
            else:
                self.down = True
            self.ready.append((time, "fb", 1))
            self._decide(time)
        elif self.fall_left == 0:
            self.ready.append((time, "fb", 0))
        return time, "ring", JOHNSON[self.johnson]
