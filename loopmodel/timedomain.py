"""Event-driven loop: tri-state PFD, charge pump, passive filter, ring and divider with phase jumps."""

import math

import numpy as np

# three-point gauss-legendre on [0, 1]
GAUSS_NODES = (0.5 - math.sqrt(0.15), 0.5, 0.5 + math.sqrt(0.15))
GAUSS_WEIGHTS = (5 / 18, 8 / 18, 5 / 18)

# longest sub-step of the phase integral (s)
SUBSTEP = 1e-9

FORCES = (None, "lo", "mid", "hi")

# force left out of a call keeps its state, so a jump or a band alone never releases a forced level
KEEP = "keep"


class Loop:
    """Time-domain loop at one corner, stepped from one rising edge of ref or fb to the next.

    Between events the pump current is constant, so the filter is solved exactly: the charge on C1 and C2 grows
    with the current, and the drop across R1 relaxes with tau = R1 C1 C2 / (C1 + C2). The ring phase is the
    integral of tuning.frequency(band, vctrl) over that exact vctrl, by Gauss-Legendre on sub-steps of 1 ns.
    The up and down currents are icp (1 + mismatch / 2) and icp (1 - mismatch / 2), so their mean is the
    code's current and their difference acts while both are on during the reset pulse.

    Reference edges come every 1 / f_ref from t0. The filter starts at rest at vctrl, and the first fb edge
    comes phase_error after the first ref edge (positive for a late fb) with the controls given here.
    """

    def __init__(self, corner, n, band, icp_code, vctrl, t0=0.0, phase_error=0.0):
        if corner.t_reset is None:
            raise ValueError("no reset pulse was measured at this corner")
        self.corner = corner
        self._check_n(n)
        self._check_band(band)
        self._check_icp(icp_code)
        for name, value in (("vctrl", vctrl), ("t0", t0), ("phase_error", phase_error)):
            if not math.isfinite(value):
                raise ValueError(f"{name} is not finite")
        self.n = int(n)
        self.band = int(band)
        self.icp_code = int(icp_code)
        self._curve = corner.tuning.curve(self.band)
        self.pump_en = True
        self.force = None
        self.div_rst = False

        # filter
        self._ctotal = corner.c1 + corner.c2
        self._tau = corner.r1 * corner.c1 * corner.c2 / self._ctotal
        self._v = float(vctrl)
        self._z = float(vctrl)

        # pfd
        self._up = False
        self._dn = False
        self._reset_end = math.inf

        # edges
        period = 1.0 / corner.f_ref
        self._ref_period = period
        self._ref_count = 0
        self._t0 = float(t0)
        self._next_ref = float(t0)
        start = float(t0) + min(0.0, float(phase_error))
        self._time = start
        self._phase = 0.0
        # a late fb runs under the up current from the first ref edge on, so its phase is integrated with it
        late = max(0.0, float(phase_error))
        current = self.icp_code * corner.i_unit * (1 + 0.5 * corner.mismatch)
        self._fb_target = self._integral(self._v, self._z, current, 0.0, late) if late > 0 else 0.0
        self._period_start = None
        self._pending_n = self.n

        # record per reference cycle: ref edge, fb edge, vctrl at ref
        self._ref_edges = []
        self._fb_edges = []
        self._vctrl_at_ref = []
        self._fb_index = 0

    # checks
    @staticmethod
    def _check_n(n):
        if int(n) != n or not 10 <= n <= 20:
            raise ValueError(f"divide ratio {n} is outside 10 to 20")

    @staticmethod
    def _check_band(band):
        if int(band) != band or not 0 <= band <= 15:
            raise ValueError(f"band {band} is outside 0 to 15")

    @staticmethod
    def _check_icp(code):
        if int(code) != code or not 0 <= code <= 63:
            raise ValueError(f"pump code {code} is outside 0 to 63")

    # properties
    @property
    def time(self):
        return self._time

    @property
    def vctrl(self):
        return self._v

    @property
    def vzero(self):
        return self._z

    @property
    def phase(self):
        """Ring phase in cycles since the start."""
        return self._phase

    @property
    def frequency(self):
        return max(self._curve.value(self._v), 0.0)

    @property
    def record(self):
        """(ref edge, fb edge, vctrl at the ref edge) per reference cycle; None where an edge is missing."""
        rows = []
        for index, ref in enumerate(self._ref_edges):
            fb = self._fb_edges[index] if index < len(self._fb_edges) else None
            rows.append((ref, fb, self._vctrl_at_ref[index]))
        return rows

    # controls
    def set_controls(self, band=None, icp_code=None, pump_en=None, force=KEEP, n=None, jump=None, div_rst=None):
        """Controls from the logic, in effect from the current time; a control left out keeps its state.

        force is None (released), "lo", "mid" or "hi". While forced, vctrl and the zero node settle to the tap
        with tau_force and the pump's current is not applied. A new n is loaded when the divider next restarts
        its count. jump is the step y of the divider period that began at the last fb edge, which then ends
        (n - y / 20) ring cycles after that edge; before the first fb edge there is no such period and a jump
        is not applied. div_rst holds fb low, and on release the count restarts from zero.
        """
        if force != KEEP:
            if force not in FORCES:
                raise ValueError(f"force must be one of {FORCES}")
            if force is not None and self.corner.tau_force is None:
                raise ValueError("no forced settling was measured at this corner, so no level can be forced")
            self.force = force
        if band is not None:
            self._check_band(band)
            self.band = int(band)
            self._curve = self.corner.tuning.curve(self.band)
        if icp_code is not None:
            self._check_icp(icp_code)
            self.icp_code = int(icp_code)
        if pump_en is not None:
            self.pump_en = bool(pump_en)
        if n is not None:
            self._check_n(n)
            self._pending_n = int(n)
        if jump is not None:
            if int(jump) != jump or not -1 <= jump <= 3:
                raise ValueError(f"jump {jump} is outside -1 to 3")
            if self._period_start is not None and not self.div_rst:
                self._fb_target = self._period_start + self.n - jump / 20.0
        if div_rst is not None:
            if div_rst and not self.div_rst:
                self.div_rst = True
            elif not div_rst and self.div_rst:
                self.div_rst = False
                self.n = self._pending_n
                self._period_start = None
                self._fb_target = self._phase + self.n
                self._fb_index = max(self._fb_index, len(self._ref_edges))

    # filter
    def _current(self):
        if not self.pump_en or self.force is not None:
            return 0.0
        icp = self.icp_code * self.corner.i_unit
        up = icp * (1 + 0.5 * self.corner.mismatch) if self._up else 0.0
        dn = icp * (1 - 0.5 * self.corner.mismatch) if self._dn else 0.0
        return up - dn

    def _state(self, v0, z0, current, dt):
        """vctrl and zero node dt after (v0, z0) with a constant pump current."""
        if self.force is not None:
            target = self.corner.tap(self.force)
            decay = math.exp(-dt / self.corner.tau_force)
            return target + (v0 - target) * decay, target + (z0 - target) * decay
        c1, c2 = self.corner.c1, self.corner.c2
        charge = c2 * v0 + c1 * z0 + current * dt
        final = current * self._tau / c2
        drop = final + (v0 - z0 - final) * math.exp(-dt / self._tau)
        return (charge + c1 * drop) / self._ctotal, (charge - c2 * drop) / self._ctotal

    def _integral(self, v0, z0, current, start, width):
        """Ring cycles from start to start + width after the interval's origin."""
        total = 0.0
        for node, weight in zip(GAUSS_NODES, GAUSS_WEIGHTS):
            v, _ = self._state(v0, z0, current, start + node * width)
            total += weight * max(self._curve.value(v), 0.0)
        return total * width

    def _advance(self, stop):
        """Integrate to stop, or to an fb edge on the way; True when an fb edge ends the step."""
        watching = not self.div_rst
        if watching and self._phase >= self._fb_target:
            return True
        v0, z0, current = self._v, self._z, self._current()
        span = stop - self._time
        if span <= 0:
            return False
        steps = max(1, math.ceil(span / SUBSTEP))
        width = span / steps
        phase = self._phase
        for step in range(steps):
            start = step * width
            increment = self._integral(v0, z0, current, start, width)
            if watching and phase + increment >= self._fb_target:
                # newton on the crossing inside this sub-step
                need = self._fb_target - phase
                part = width * need / increment if increment > 0 else width
                for _ in range(4):
                    error = self._integral(v0, z0, current, start, part) - need
                    v, _ = self._state(v0, z0, current, start + part)
                    rate = max(self._curve.value(v), 1.0)
                    part = min(max(part - error / rate, 0.0), width)
                self._time += start + part
                self._v, self._z = self._state(v0, z0, current, start + part)
                self._phase = self._fb_target
                return True
            phase += increment
        self._time = stop
        self._v, self._z = self._state(v0, z0, current, span)
        self._phase = phase
        return False

    # events
    def next_event(self):
        """Advance to the next rising edge of ref or fb and return (kind, time)."""
        while True:
            stop = min(self._next_ref, self._reset_end)
            if stop > self._time and self._advance(stop):
                return self._fb_edge()
            if self._reset_end <= self._next_ref:
                self._time = max(self._time, self._reset_end)
                self._up = self._dn = False
                self._reset_end = math.inf
                continue
            self._time = max(self._time, self._next_ref)
            return self._ref_edge()

    def _ref_edge(self):
        time = self._time
        self._ref_count += 1
        self._next_ref = self._t0 + self._ref_count * self._ref_period
        self._ref_edges.append(time)
        self._vctrl_at_ref.append(self._v)
        if self._reset_end == math.inf:
            self._up = True
            self._check_reset()
        return "ref", time

    def _fb_edge(self):
        time = self._time
        self._period_start = self._phase
        self.n = self._pending_n
        self._fb_target = self._phase + self.n
        while len(self._fb_edges) < self._fb_index:
            self._fb_edges.append(None)
        self._fb_edges.append(time)
        self._fb_index = len(self._fb_edges)
        if self._reset_end == math.inf:
            self._dn = True
            self._check_reset()
        return "fb", time

    def _check_reset(self):
        if self._up and self._dn:
            self._reset_end = self._time + self.corner.t_reset


def phase_step_response(corner, n, band, icp_code, vctrl, phase_error, jumps, cycles):
    """fb edge less ref edge (s) at each of `cycles` reference edges, from a start with that phase error.

    jumps[k] is the step y of the divider period that begins at the k-th fb edge, so at least cycles - 1
    of them are needed.
    """
    cycles = int(cycles)
    if cycles < 1:
        raise ValueError("cycles must be at least 1")
    jumps = [int(y) for y in jumps]
    if len(jumps) < cycles - 1:
        raise ValueError(f"{len(jumps)} jumps given for {cycles} cycles; at least {cycles - 1} are needed")
    loop = Loop(corner, n, band, icp_code, vctrl, phase_error=phase_error)
    refs, fbs = [], []
    limit = 4 * cycles + 8
    for _ in range(limit):
        kind, time = loop.next_event()
        if kind == "fb":
            if len(fbs) < len(jumps):
                loop.set_controls(jump=jumps[len(fbs)])
            fbs.append(time)
        else:
            refs.append(time)
        if len(refs) >= cycles and len(fbs) >= cycles:
            return np.array(fbs[:cycles]) - np.array(refs[:cycles])
    raise RuntimeError(f"no {cycles} paired ref and fb edges within {limit} events")
