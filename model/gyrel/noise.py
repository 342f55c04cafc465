"""Random-jitter estimate: device noise through the ring's ISF and the loop's transfers.

ngspice has no periodic noise analysis and its devices are silent in transient, so every figure
here is an estimate from simulated sensitivities and .noise spectra, never a measured jitter.
"""

import math
from dataclasses import dataclass

import numpy as np

from . import loop

BOLTZMANN = 1.380649e-23
BAND_HZ = (1e5, 1e8)
CARRIER_HZ = 6.4e9
REFERENCE_BUDGET_S = 1e-12
REGULATOR_GAIN = 1.25


def offsets(points_per_decade=50, band=BAND_HZ):
    decades = math.log10(band[1] / band[0])
    return np.logspace(math.log10(band[0]), math.log10(band[1]), int(round(decades * points_per_decade)) + 1)


# ring


@dataclass
class RingNode:
    """One ring node over one oscillation cycle, sampled at equal steps of phase.

    gamma is the ISF, white_psd_a2_hz the node's device noise current (white part, A^2/Hz single-sided)
    at each point of the cycle, and flicker_psd_a2 the flicker part as K in K/f (A^2). Either noise may be
    a single number when it does not move over the cycle.
    """
    gamma: np.ndarray
    white_psd_a2_hz: np.ndarray | float
    flicker_psd_a2: np.ndarray | float
    q_max_c: float

    def terms(self):
        gamma = np.asarray(self.gamma, float)
        white = np.broadcast_to(np.asarray(self.white_psd_a2_hz, float), gamma.shape)
        flicker = np.broadcast_to(np.asarray(self.flicker_psd_a2, float), gamma.shape)
        if gamma.ndim != 1 or len(gamma) < 4 or np.any(white < 0) or np.any(flicker < 0) or not self.q_max_c > 0:
            raise ValueError("a ring node needs an ISF of at least four points, noise of no negative "
                             "density and a positive q_max")

        # Cyclostationary noise: the effective ISF is gamma times the noise modulation, which is the
        # square root of the density at each point of the cycle.
        white_term = float(np.mean(gamma ** 2 * white))
        flicker_term = float(np.mean(gamma * np.sqrt(flicker))) ** 2
        return white_term / self.q_max_c ** 2, flicker_term / self.q_max_c ** 2


def isf_from_kicks(advance_s, charge_c, period_s, q_max_c):
    """ISF from charge kicks: the edge advance (s) that a small charge gives at each point of the cycle."""
    advance = np.asarray(advance_s, float)
    if not charge_c or not period_s > 0:
        raise ValueError("the kick charge and the period must be non-zero")
    return 2 * math.pi * advance / period_s * q_max_c / charge_c


def ring_phase_noise(frequency_hz, nodes):
    """Free-running phase noise S_phi (rad^2/Hz, single-sided, twice L) of the ring, summed over nodes
    (Hajimiri and Lee, white and flicker terms)."""
    f = np.asarray(frequency_hz, float)
    omega_squared = (2 * math.pi * f) ** 2
    white = sum(node.terms()[0] for node in nodes)
    flicker = sum(node.terms()[1] for node in nodes)
    return (white + flicker / f) / omega_squared


# loop transfers


class LoopTransfer:
    """Transfers from each noise source to the output phase of the locked loop.

    The sources enter in continuous time, and the sampled loop corrects them through 1 / (1 + L(z)).
    Aliasing of noise above half the reference is left out.
    """

    def __init__(self, parameters, band, ratio, code, method="impulse"):
        self.parameters = parameters
        self.ratio = ratio
        self.vctrl, self.kvco = loop.lock_point(parameters, band, ratio)
        self.icp = parameters.pump_current(code)
        self.open_loop = loop.open_loop(parameters, band, ratio, code, method)
        self.regulator_num, self.regulator_den = parameters.regulator(band)

    def correction(self, f):
        return 1 / (1 + loop.response(self.open_loop, f))

    def filter_impedance(self, f):
        p = self.parameters
        s = 2j * math.pi * np.asarray(f, float)
        series_c = p.c1_f * p.c2_f / (p.c1_f + p.c2_f)
        return (1 + s * p.r_ohm * p.c1_f) / (s * (p.c1_f + p.c2_f) * (1 + s * p.r_ohm * series_c))

    def vctrl_to_phase(self, f):
        """Open-loop ring phase (rad) per volt on vctrl."""
        s = 2j * math.pi * np.asarray(f, float)
        regulator = np.polyval(self.regulator_num, s) / np.polyval(self.regulator_den, s)
        return regulator * 2 * math.pi * self.kvco / s

    def vco(self, f):
        return np.abs(self.correction(f)) ** 2

    def pump(self, f):
        """|output phase per pump current|^2 (rad^2/A^2)."""
        return np.abs(self.filter_impedance(f) * self.vctrl_to_phase(f) * self.correction(f)) ** 2

    def resistor(self, f):
        """|output phase per volt in series with R|^2, with the pump an open circuit."""
        p = self.parameters
        s = 2j * math.pi * np.asarray(f, float)
        series_c = p.c1_f * p.c2_f / (p.c1_f + p.c2_f)
        divider = p.c1_f / ((p.c1_f + p.c2_f) * (1 + s * p.r_ohm * series_c))
        return np.abs(divider * self.vctrl_to_phase(f) * self.correction(f)) ** 2


# contributions


def pump_contribution(transfer, f, current_psd_a2_hz):
    """Pump noise while its currents are on (A^2/Hz, mean of the up and down sources), gated by the
    PFD's reset pulse, for which both currents run: duty 2 pfd_reset_s fref at lock."""
    p = transfer.parameters
    duty = 2 * p.pfd_reset_s * p.fref
    return duty * np.asarray(current_psd_a2_hz, float) * transfer.pump(f)


def regulator_contribution(transfer, f, vreg_psd_v2_hz, regulator_gain=REGULATOR_GAIN):
    """Regulator output noise at vreg (V^2/Hz) into the ring, after the filter."""
    kvco_vreg = transfer.kvco / regulator_gain
    return np.asarray(vreg_psd_v2_hz, float) * kvco_vreg ** 2 / np.asarray(f, float) ** 2 * transfer.vco(f)


def resistor_contribution(transfer, f, temperature_c=25.0):
    p = transfer.parameters
    density = 4 * BOLTZMANN * (temperature_c + 273.15) * p.r_ohm
    return density * transfer.resistor(f)


def ring_contribution(transfer, f, nodes):
    return ring_phase_noise(f, nodes) * transfer.vco(f)


def integrate(f, psd):
    """Integral of a density over frequency, exact for a power law between points."""
    f = np.asarray(f, float)
    psd = np.asarray(psd, float)
    if f.ndim != 1 or f.shape != psd.shape or len(f) < 2 or np.any(np.diff(f) <= 0):
        raise ValueError("frequencies must rise and match the densities point for point")
    if np.any(psd < 0) or not np.all(np.isfinite(psd)):
        raise ValueError("a noise density must be finite and not negative")
    f1, f2, s1, s2 = f[:-1], f[1:], psd[:-1], psd[1:]
    total = 0.0
    for a, b, sa, sb in zip(f1, f2, s1, s2):
        if sa == 0 or sb == 0:
            total += 0.5 * (sa + sb) * (b - a)
            continue
        ratio = b / a
        exponent = math.log(sb / sa) / math.log(ratio)
        if abs(exponent + 1) < 1e-9:
            total += sa * a * math.log(ratio)
        else:
            total += sa * a / (exponent + 1) * (ratio ** (exponent + 1) - 1)
    return total


def jitter(contributions, band=BAND_HZ, carrier_hz=CARRIER_HZ, assumed_s=None):
    """RMS jitter (s) of each source and the root sum of squares.

    contributions maps a source to (f, S_phi) with S_phi in rad^2/Hz single-sided at the carrier.
    assumed_s maps a source that has no spectrum to a stated rms budget (s), labelled as assumed.
    """
    if assumed_s is None:
        assumed_s = {"reference (assumed)": REFERENCE_BUDGET_S}
    result = {}
    for name, (f, psd) in contributions.items():
        f = np.asarray(f, float)
        inside = (f >= band[0] * (1 - 1e-9)) & (f <= band[1] * (1 + 1e-9))
        if f[inside][0] > band[0] * (1 + 1e-6) or f[inside][-1] < band[1] * (1 - 1e-6):
            raise ValueError(f"{name}: the spectrum does not span {band[0]:g} to {band[1]:g} Hz")
        result[name] = math.sqrt(integrate(f[inside], np.asarray(psd, float)[inside])) / (2 * math.pi * carrier_hz)
    for name, value in assumed_s.items():
        result[name] = float(value)
    result["total"] = math.sqrt(sum(value ** 2 for value in result.values()))
    return result


def plot_phase_noise(path, contributions, title="Phase noise at 6.4 GHz (estimate)"):
    """Small PNG of L(f) = S_phi / 2 by source and in total."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    grids = [np.asarray(f, float) for f, _ in contributions.values()]
    if not grids or any(grid.shape != grids[0].shape or np.any(grid != grids[0]) for grid in grids):
        raise ValueError("every source must come on the same frequency grid")
    figure, axes = plt.subplots(figsize=(5.5, 3.6), dpi=100)
    total = None
    for name, (f, psd) in contributions.items():
        f, psd = np.asarray(f, float), np.asarray(psd, float)
        axes.semilogx(f, 10 * np.log10(np.maximum(psd / 2, 1e-300)), label=name, linewidth=1)
        total = psd if total is None else total + psd
    axes.semilogx(f, 10 * np.log10(total / 2), label="total", color="black", linewidth=1.6)
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title(title, fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
