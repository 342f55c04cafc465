"""Sampled loop around the control logic: PFD, pump, filter, regulator, ring and divider."""

import bisect
from dataclasses import dataclass

import numpy as np
import scipy.linalg
from scipy.signal import tf2ss

from .parameters import CornerParameters
from .rules import LADDER_MAX, ladder_fraction, ratio_from_divsel

SUBSTEPS = 16
NEWTON_STEPS = 5
EDGE_TOLERANCE_S = 1e-15


@dataclass
class Controls:
    band: int
    icp: int
    divsel: int
    hold: bool
    presel: int
    en: bool
    cp_en: bool
    pre: int = 0


# presel code of the acquisition preset's ladder, which pre selects
PRESET_LADDER = 3


class _Propagator:
    """Exact solution of x' = A x + B u with u held, at a row of times from a start state."""

    def __init__(self, a, b):
        self.a, self.b = a, b
        self.eigenvalues, self.vectors = np.linalg.eig(a)
        self.diagonal = np.linalg.cond(self.vectors) < 1e8
        if self.diagonal:
            self.inverse = np.linalg.inv(self.vectors)
            self.inverse_b = self.inverse @ b

    def trajectory(self, state, inputs, times):
        """States (one column a time) at the given times after the start, which must be evenly spaced from 0
        when more than one is given."""
        times = np.asarray(times, float)
        if self.diagonal:
            scaled = np.multiply.outer(self.eigenvalues, times)
            zero = scaled == 0
            rate = np.where(zero, 1.0, self.eigenvalues[:, None])
            integral = np.where(zero, times[None, :], np.expm1(scaled) / rate)
            modes = np.exp(scaled) * (self.inverse @ state)[:, None] + integral * (self.inverse_b @ inputs)[:, None]
            return np.real(self.vectors @ modes)

        # Defective A: step the augmented matrix exponential along the times instead.
        size, count = self.b.shape
        augmented = np.zeros((size + count, size + count))
        augmented[:size, :size] = self.a
        augmented[:size, size:] = self.b
        result = np.empty((size, len(times)))
        if len(times) == 1:
            exponential = scipy.linalg.expm(augmented * times[0])
            result[:, 0] = exponential[:size, :size] @ state + exponential[:size, size:] @ inputs
            return result
        exponential = scipy.linalg.expm(augmented * (times[1] - times[0]))
        e, f = exponential[:size, :size], exponential[:size, size:] @ inputs
        result[:, 0] = state
        for index in range(1, len(times)):
            result[:, index] = e @ result[:, index - 1] + f
        return result


class _Curve:
    """Band curve as plain floats, for fast scalar lookups."""

    def __init__(self, parameters, band):
        pchip = parameters.curve(band)
        self.breaks = [float(x) for x in pchip.x]
        self.coefficients = [[float(c) for c in column] for column in pchip.c.T]
        self.low, self.high = self.breaks[0], self.breaks[-1]

    def __call__(self, v):
        v = min(max(v, self.low), self.high)
        index = min(max(bisect.bisect_right(self.breaks, v) - 1, 0), len(self.coefficients) - 1)
        c3, c2, c1, c0 = self.coefficients[index]
        dx = v - self.breaks[index]
        return ((c3 * dx + c2) * dx + c1) * dx + c0


class _BandSystem:
    """State [vc1, vctrl, regulator states] with inputs [pump current, vpre]."""

    def __init__(self, parameters, band):
        p = parameters
        num, den = p.regulator(band)

        # Realise the regulator in nanoseconds so its states stay on the scale of volts.
        order = len(den) - 1
        scale = 1e9 ** np.arange(order, -1, -1)
        a_reg, b_reg, c_reg, d_reg = tf2ss(num * scale[len(den) - len(num):], den * scale)
        a_reg, b_reg = a_reg * 1e9, b_reg * 1e9
        self.key = (tuple(num), tuple(den))
        self.order = order

        size = 2 + order
        run = np.zeros((size, size))
        hold = np.zeros((size, size))
        run_in = np.zeros((size, 2))
        hold_in = np.zeros((size, 2))

        # filter: R and C1 in series, C2 across
        run[0, 0], run[0, 1] = -1 / (p.r_ohm * p.c1_f), 1 / (p.r_ohm * p.c1_f)
        run[1, 0], run[1, 1] = 1 / (p.r_ohm * p.c2_f), -1 / (p.r_ohm * p.c2_f)
        run_in[1, 0] = 1 / p.c2_f

        # preset switches
        hold[0, 0] = hold[1, 1] = -1 / p.preset_tau_s
        hold_in[0, 1] = hold_in[1, 1] = 1 / p.preset_tau_s

        # regulator from vctrl
        for matrix in (run, hold):
            if order:
                matrix[2:, 2:] = a_reg
                matrix[2:, 1] = b_reg[:, 0]
        self.output = np.zeros(size)
        self.output[1] = d_reg[0, 0]
        if order:
            self.output[2:] = c_reg[0]
        self.a_reg, self.b_reg = a_reg, b_reg

        self.run = _Propagator(run, run_in)
        self.hold = _Propagator(hold, hold_in)

    def settled(self, vctrl):
        if not self.order:
            return np.zeros(0)
        return -np.linalg.solve(self.a_reg, self.b_reg[:, 0]) * vctrl


class Plant:
    """Sampled PLL that the logic closes its loops around, one reference period a step."""

    def __init__(self, parameters: CornerParameters, vctrl: float | None = None, phase_s: float = 0.0,
                 vc1: float | None = None):
        self.parameters = parameters
        self.period = 1 / parameters.fref
        self.substep = self.period / SUBSTEPS
        self._systems = {}
        self._curves = {band: _Curve(parameters, band) for band in parameters.band_vctrl_v}

        vctrl = parameters.middle_preset_v if vctrl is None else float(vctrl)
        vc1 = vctrl if vc1 is None else float(vc1)
        self._band = None
        self._state = np.array([vc1, vctrl])
        self._phase_s = float(phase_s)
        self._started = False
        self._cycles = 0.0
        self._up = self._dn = False
        self._reset_end = None
        self._ring_on = False
        self._pumping = False
        self.periods = 0

    # readable state

    @property
    def vctrl(self):
        return float(self._state[1])

    @property
    def vc1(self):
        return float(self._state[0])

    @property
    def vreg(self):
        """Regulator output in vctrl volts (the response is scaled to 1 at DC)."""
        if self._band is None:
            return self.vctrl
        return float(self._system.output @ self._state)

    def preset_v(self, presel):
        return self.parameters.preset_v[presel]

    def pump_current(self, code):
        return self.parameters.pump_current(code)

    @property
    def frequency_hz(self):
        if not self._ring_on:
            return 0.0
        if self._band is None:
            return self.parameters.frequency(0, self.vctrl)
        return self._curves[self._band](self.vreg)

    # one reference period

    def _select_band(self, band):
        if band == self._band:
            return
        system = self._systems.get(band)
        if system is None:
            system = self._systems[band] = _BandSystem(self.parameters, band)

        # A band with another regulator response starts that response settled at vctrl.
        if self._band is None or system.key != self._system.key:
            self._state = np.concatenate([self._state[:2], system.settled(self._state[1])])
        self._band, self._system = band, system

    @staticmethod
    def _crossing(target, advance, dt, f_start, f_mid, f_end):
        """Time into a substep at which the ring has run target cycles, frequency quadratic in time."""
        if target <= 0:
            return 0.0
        slope = (-3 * f_start + 4 * f_mid - f_end) / dt
        bend = (2 * f_start - 4 * f_mid + 2 * f_end) / dt ** 2
        s = min(target / advance * dt, dt)
        for _ in range(NEWTON_STEPS):
            phase = s * (f_start + s * (slope / 2 + s * bend / 3))
            rate = f_start + s * (slope + s * bend)
            s = min(max(s - (phase - target) / rate, 0.0), dt)
        return s

    def step(self, controls: Controls) -> list[float]:
        """Advance one reference period. Returns the times (s) of fdiv's rising edges inside it,
        measured from the reference's rising edge that starts the period, ascending, each in [0, 1/fref)."""
        p = self.parameters
        if (controls.band not in self._curves or controls.icp not in range(128)
                or controls.presel not in range(PRESET_LADDER + 1) or controls.pre not in range(LADDER_MAX + 1)):
            raise ValueError(f"controls out of range: {controls}")
        ratio = ratio_from_divsel(controls.divsel)
        self._select_band(controls.band)
        curve = self._curves[controls.band]
        output = self._system.output

        # With en low the ring stops and vpre's keeper pulls the filter as hold does. We give it the
        # preset time constant, and the regulator keeps following vctrl since its power-up is not modelled.
        ring_on = bool(controls.en)
        holding = bool(controls.hold) or not controls.en
        pumping = bool(controls.en and controls.cp_en and not controls.hold)
        propagator = self._system.hold if holding else self._system.run
        if controls.presel == PRESET_LADDER:
            vpre = p.vdd * ladder_fraction(controls.pre)
        else:
            vpre = self.preset_v(controls.presel)
        icp = self.pump_current(controls.icp)
        if not pumping:
            self._up = self._dn = False
            self._reset_end = None

        # The first period places fdiv's edge phase_s after the reference edge. A negative phase
        # starts the period early at that edge, so the pump's dn charge ahead of the reference counts.
        # cp_en is launched by the reference edge that starts this period, so a PFD that leaves reset
        # here misses that edge and sees fdiv's edge first.
        t = 0.0
        enabled_late = pumping and self._started and not self._pumping
        self._pumping = pumping
        if not self._started:
            self._started = True
            frequency = curve(float(output @ self._state))
            if self._phase_s >= 0:
                self._cycles = ratio - self._phase_s * frequency
            else:
                t = self._phase_s
                self._cycles = 0.0
                if pumping:
                    self._dn = True
        self._ring_on = ring_on

        edges = []
        state = self._state
        cycles = self._cycles
        reference_done = enabled_late
        while True:
            if self._reset_end is not None and self._reset_end <= t:
                self._up = self._dn = False
                self._reset_end = None

            # reference edge
            if not reference_done and t >= 0:
                reference_done = True
                if pumping and self._reset_end is None:
                    self._up = True
                    if self._dn:
                        self._reset_end = t + p.pfd_reset_s
            if t >= self.period * (1 - 1e-12):
                break

            # segment with the pump current held
            stop = self.period if t >= 0 else 0.0
            if self._reset_end is not None and t < self._reset_end < stop:
                stop = self._reset_end
            current = icp * (int(self._up) - int(self._dn)) if pumping else 0.0
            inputs = np.array([current, vpre])
            if not ring_on:
                state = propagator.trajectory(state, inputs, [stop - t])[:, 0]
                t = stop
                continue

            count = max(1, int(np.ceil((stop - t) / self.substep * (1 - 1e-9))))
            dt = (stop - t) / count
            path = propagator.trajectory(state, inputs, np.arange(2 * count + 1) * (dt / 2))
            frequency = [curve(v) for v in (output @ path).tolist()]
            edge_change = None
            for index in range(count):
                f_start, f_mid, f_end = frequency[2 * index: 2 * index + 3]
                advance = dt * (f_start + 4 * f_mid + f_end) / 6
                while cycles + advance >= ratio:
                    s = self._crossing(ratio - cycles, advance, dt, f_start, f_mid, f_end)
                    edge = t + index * dt + s

                    # An edge within a femtosecond of the next reference edge is left to that period.
                    if edge >= self.period - EDGE_TOLERANCE_S:
                        break
                    if edge >= 0:
                        edges.append(edge)
                    if pumping and not self._dn and self._reset_end is None:
                        edge_change = (index, s, edge)
                        break
                    cycles -= ratio
                if edge_change:
                    break
                cycles += advance

            if edge_change is None:
                state, t = path[:, -1], stop
                continue

            # the edge turns dn on, so the segment ends there
            index, s, edge = edge_change
            state = propagator.trajectory(state, inputs, [index * dt + s])[:, 0]
            t, cycles = edge, 0.0
            self._dn = True
            if self._up:
                self._reset_end = edge + p.pfd_reset_s

        self._state = state
        self._cycles = cycles
        if self._reset_end is not None:
            self._reset_end -= self.period
        self.periods += 1
        return edges
