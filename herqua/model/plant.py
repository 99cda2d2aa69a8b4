import math

import numpy as np
from scipy.optimize import brentq

from .gain import ICP_CODE_BY_BAND

ONE_SIDED_LIMIT = 300e-12


class Plant:
    """Event-driven loop around the logic: reference and divider edges, a tristate detector with its reset delay,
    the pump, and the filter solved exactly between events. Time is absolute (s).

    The logic's outputs are attributes set between calls to advance(). While hold is high, vctrl is held at vmid,
    C1 settles towards it through R1 and the detector's outputs stay low. pd stops the oscillator and the pump.
    When osc_en rises with pd low, the oscillator gives edges again start_s later, in the sign of the next entry of
    start_signs: +1 is the wanted sign, -1 the wrong one, and 0 the wanted sign only if boost is high when the
    start completes. With the list empty every start is wanted.

    Between events the oscillator's frequency is f(vctrl) taken linear about the interval's start, with vctrl's
    exact trajectory, and a divider edge leaves delay_s after every N oscillator cycles.
    """

    def __init__(self, parameters, f_ref_hz, phase_s=0.0, running=False):
        self.parameters = parameters
        self.f_ref_hz = float(f_ref_hz)
        self.phase_s = float(phase_s)

        # Logic outputs
        self.band = 8
        self.hold = False
        self.icp_scale = 0
        self.osc_en = bool(running)
        self.boost = False
        self.pd = False

        # Fault hooks
        self.start_signs = []
        self.frequency_offset_hz = 0.0
        self.dead = False

        # State
        self._t = 0.0
        self._v = parameters.vmid_v
        self._v1 = parameters.vmid_v
        self._cycles = 0.0
        self._next_count = parameters.n
        self._enabled = bool(running)
        self._start_at = None
        self._running = bool(running)
        self._sign = 1
        self._ref_index = 0
        self._pending = []
        self._up = self._dn = False
        self._reset_at = None
        self._one_sided_since = None
        self._longest_one_sided = 0.0
        self._last_ref = None
        self._last_div = None
        self._phase_ok = True

    # READ-ONLY STATE

    @property
    def t(self):
        return self._t

    @property
    def vctrl(self):
        return self._v

    @property
    def frequency_hz(self):
        return self._frequency(self._v) if self._running and not self.dead else 0.0

    @property
    def phase_error_s(self):
        if self._last_ref is None or self._last_div is None:
            return 0.0
        return self._last_ref - self._last_div

    @property
    def phase_ok(self):
        return self._phase_ok

    @property
    def qsign(self):
        return self._running and self._sign < 0

    # OSCILLATOR AND FILTER

    def _frequency(self, v):
        f = self.parameters.tuning.f(self.band, v)
        if self._sign < 0:
            f *= 1 + self.parameters.wrong_mode_offset
        return f + self.frequency_offset_hz

    def _slope(self, v):
        kvco = self.parameters.tuning.kvco(self.band, v)
        return kvco * (1 + self.parameters.wrong_mode_offset) if self._sign < 0 else kvco

    def _current(self):
        if self.hold or self.pd:
            return 0.0
        icp = self.parameters.icp(self.icp_scale)
        half = self.parameters.icp_mismatch / 2
        return icp * ((1 + half) * self._up - (1 - half) * self._dn)

    def _filter(self, dt):
        """(vctrl, v(C1), integral of vctrl) after dt at the present pump current."""
        p = self.parameters
        if self.hold:
            settle = math.exp(-dt / (p.r1_ohm * p.c1_f))
            return p.vmid_v, p.vmid_v + (self._v1 - p.vmid_v) * settle, p.vmid_v * dt
        c1, c2, r1 = p.c1_f, p.c2(), p.r1_ohm
        total = c1 + c2
        tau = r1 * c1 * c2 / total
        current = self._current()
        charge = c2 * self._v + c1 * self._v1
        final = current * tau / c2
        start = self._v - self._v1
        decay = math.exp(-dt / tau)
        difference = final + (start - final) * decay
        charge_end = charge + current * dt
        v = (charge_end + c1 * difference) / total
        v1 = (charge_end - c2 * difference) / total
        area = (charge * dt + current * dt * dt / 2 + c1 * (final * dt + (start - final) * tau * (1 - decay))) / total
        return v, v1, area

    def _cycles_after(self, dt):
        if not self._running or self.dead:
            return self._cycles
        v, _, area = self._filter(dt)
        f0, slope = self._frequency(self._v), self._slope(self._v)
        return self._cycles + f0 * dt + slope * (area - self._v * dt)

    def _evolve(self, t_next):
        dt = t_next - self._t
        if dt > 0:
            self._cycles = self._cycles_after(dt)
            self._v, self._v1, _ = self._filter(dt)
        self._t = t_next

    def _crossing(self, t_next):
        """Time of the next count of N cycles before t_next, or None."""
        dt = t_next - self._t
        if dt <= 0 or not self._running or self.dead:
            return None
        if self._cycles_after(dt) < self._next_count:
            return None
        return self._t + brentq(lambda x: self._cycles_after(x) - self._next_count, 0.0, dt, xtol=1e-16, rtol=1e-14)

    # DETECTOR

    def _set_detector(self, up, dn):
        one_sided = up != dn
        if one_sided and self._one_sided_since is None:
            self._one_sided_since = self._t
        elif not one_sided and self._one_sided_since is not None:
            self._longest_one_sided = max(self._longest_one_sided, self._t - self._one_sided_since)
            self._one_sided_since = None
        self._up, self._dn = up, dn
        if up and dn and self._reset_at is None:
            self._reset_at = self._t + self.parameters.reset_s

    def _reference_edge(self):
        ongoing = self._t - self._one_sided_since if self._one_sided_since is not None else 0.0
        self._phase_ok = max(self._longest_one_sided, ongoing) <= ONE_SIDED_LIMIT
        self._longest_one_sided = 0.0
        self._last_ref = self._t
        if not (self.hold or self.pd):
            self._set_detector(True, self._dn)

    def _divider_edge(self):
        self._last_div = self._t
        if not (self.hold or self.pd):
            self._set_detector(self._up, True)

    # INPUTS

    def _apply_inputs(self):
        enabled = bool(self.osc_en) and not self.pd
        if enabled and not self._enabled:
            self._start_at = self._t + self.parameters.start_s
        elif not enabled and self._enabled:
            self._start_at = None
            self._running = False
        self._enabled = enabled
        if self.hold or self.pd:
            self._reset_at = None
            self._set_detector(False, False)
            if self.hold:
                self._v = self.parameters.vmid_v

    def _start(self):
        entry = self.start_signs.pop(0) if self.start_signs else 1
        if entry == 0:
            entry = 1 if self.boost else -1
        self._sign = 1 if entry > 0 else -1
        if self._sign < 0 and self.parameters.wrong_mode_offset is None:
            raise ValueError("the parameters hold no wrong-mode offset, so a start in the wrong sign can't be run")
        self._running = True
        self._start_at = None
        self._next_count = (math.floor(self._cycles / self.parameters.n) + 1) * self.parameters.n

    def _next_reference(self):
        return self.phase_s + self._ref_index / self.f_ref_hz

    # RUN

    def advance(self, t_end):
        """Run to t_end and return the divider output rising edges in (t, t_end]."""
        if t_end < self._t:
            raise ValueError(f"advance to {t_end} s is before the plant's time {self._t} s")
        self._apply_inputs()
        while self._next_reference() < self._t:
            self._ref_index += 1
        edges = []
        while True:
            events = [t_end, self._next_reference()]
            if self._pending:
                events.append(self._pending[0])
            if self._reset_at is not None:
                events.append(self._reset_at)
            if self._start_at is not None:
                events.append(self._start_at)
            t_next = min(events)
            crossing = self._crossing(t_next)
            if crossing is not None:
                self._evolve(crossing)
                self._pending.append(crossing + self.parameters.delay_s)
                self._next_count += self.parameters.n
                continue
            self._evolve(t_next)
            if self._start_at is not None and self._t >= self._start_at:
                self._start()
            if self._reset_at is not None and self._t >= self._reset_at:
                self._reset_at = None
                self._set_detector(False, False)
            if self._t >= self._next_reference():
                self._ref_index += 1
                self._reference_edge()
            if self._pending and self._t >= self._pending[0]:
                self._pending.pop(0)
                edges.append(self._t)
                self._divider_edge()
            if self._t >= t_end:
                return edges


def step_response(parameters, band, vctrl, phase_error_s, start_error_hz, cycles, icp_code=None):
    """Divider edge minus nearest reference edge (s) for each reference cycle after hold is released, from a start
    at vctrl with the first divider edge phase_error_s after its reference edge and the oscillator start_error_hz
    above N times the reference, as in the loop bench's transistor run."""
    if cycles < 1:
        raise ValueError("at least one cycle is needed")
    n = parameters.n
    f_osc = parameters.tuning.f(band, vctrl)
    f_ref = (f_osc - start_error_hz) / n
    period = 1 / f_ref
    plant = Plant(parameters, f_ref, phase_s=period, running=True)
    plant.band = band
    plant.icp_scale = ICP_CODE_BY_BAND[band] if icp_code is None else icp_code
    plant._v = plant._v1 = float(vctrl)
    first = period + phase_error_s - parameters.delay_s
    if first <= 0:
        raise ValueError("the phase error and delay place the first count before the start")
    plant._cycles = n - f_osc * first
    edges = np.array(plant.advance(period * (cycles + 0.5)))
    if edges.size < cycles:
        raise ValueError(f"{edges.size} divider edges in {cycles} reference cycles")
    references = period * np.arange(1, cycles + 3)
    nearest = references[np.argmin(np.abs(edges[:cycles, None] - references[None, :]), axis=1)]
    return edges[:cycles] - nearest
