"""Linear sampled loop: lock point, open loop, crossover and the bandwidth rows."""

import math
import sys

import control
import numpy as np
from scipy.optimize import brentq
from scipy.signal import cont2discrete, ss2tf, tf2ss

from . import rules

RATIOS = (8, 10, 12, 14, 16)
TARGET_FC_HZ = 16e6
NANOSECOND = 1e-9


def lock_point(parameters, band, ratio):
    """vctrl at which the band reaches N fref, and the slope of the band there (Hz/V)."""
    p = parameters
    target = ratio * p.fref
    points = p.band_vctrl_v[band]
    low, high = p.frequency(band, points[0]), p.frequency(band, points[-1])
    if not low < target < high:
        raise ValueError(f"band {band} spans {low / 1e9:.3f} to {high / 1e9:.3f} GHz and never reaches "
                         f"{target / 1e9:.3f} GHz at corner {p.corner}")
    vctrl = brentq(lambda v: p.frequency(band, v) - target, points[0], points[-1], xtol=1e-9)
    kvco = float(p.curve(band).derivative()(vctrl))
    return vctrl, kvco


def _scaled(polynomial):
    """Polynomial in s (rad/s) rewritten in s' (rad/ns)."""
    polynomial = np.asarray(polynomial, float)
    return polynomial * (1 / NANOSECOND) ** np.arange(len(polynomial) - 1, -1, -1)


def continuous_chain(parameters, band, kvco, ratio, icp_a):
    """Continuous loop gain in radians of fdiv per radian of phase error, time in nanoseconds.

    Returns (num, den) of Icp/(2 pi) Z(s) Hreg(s) 2 pi Kvco / (s N) with s in rad/ns.
    """
    p = parameters
    series_c = p.c1_f * p.c2_f / (p.c1_f + p.c2_f)
    zero_ns = p.r_ohm * p.c1_f / NANOSECOND
    pole_ns = p.r_ohm * series_c / NANOSECOND
    regulator_num, regulator_den = p.regulator(band)

    gain = icp_a * kvco / ratio / (p.c1_f + p.c2_f) * NANOSECOND ** 2
    num = np.polymul([gain * zero_ns, gain], _scaled(regulator_num))
    den = np.polymul([pole_ns, 1.0, 0.0, 0.0], _scaled(regulator_den))
    return num, den


def _open_loop(parameters, band, ratio, icp_a, kvco, method):
    num, den = continuous_chain(parameters, band, kvco, ratio, icp_a)
    period_ns = 1 / parameters.fref / NANOSECOND
    a, b, c, d = tf2ss(num, den)
    ad, bd, cd, dd, _ = cont2discrete((a, b, c, d), period_ns, method=method)
    num_z, den_z = ss2tf(ad, bd, cd, dd)
    num_z = np.trim_zeros(np.where(np.abs(num_z[0]) < 1e-14 * np.max(np.abs(num_z[0])), 0.0, num_z[0]), "f")
    return control.TransferFunction(num_z, den_z, 1 / parameters.fref)


def open_loop(parameters, band, ratio, code, method="impulse"):
    """Open loop from phase error to fdiv phase, sampled at the reference (dt = 1/fref).

    The PFD and pump deliver Icp/2pi of charge per period and radian as a pulse of a few tens of ps
    at the reference edge, so the default discretisation is impulse-invariant: the pump's charge
    lands at the sample instant and the filter, regulator and ring respond to it exactly. method="zoh"
    instead holds the average current over the period, which adds about half a period of delay.
    """
    _, kvco = lock_point(parameters, band, ratio)
    return _open_loop(parameters, band, ratio, parameters.pump_current(code), kvco, method)


def response(loop, frequency_hz):
    """Sampled open loop at frequencies (Hz) below half the reference."""
    num, den = loop.num[0][0], loop.den[0][0]
    z = np.exp(2j * np.pi * np.asarray(frequency_hz) * loop.dt)
    return np.polyval(num, z) / np.polyval(den, z)


def crossover(loop):
    """Unity-gain crossover (Hz) of a sampled open loop and the phase margin (deg) read there."""
    nyquist = 0.5 / loop.dt
    grid = np.logspace(3, math.log10(nyquist * 0.999), 4000)
    values = response(loop, grid)
    magnitude = np.abs(values)
    falling = np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]
    if magnitude[0] < 1 or not len(falling):
        raise ValueError("the open loop has no unity-gain crossover below half the reference")
    index = falling[0]
    fc = brentq(lambda f: math.log(abs(response(loop, f))), grid[index], grid[index + 1], xtol=1.0)

    # Unwrap from the low end, where a type-II loop sits at -180 degrees.
    phase = np.unwrap(np.angle(values[: index + 2]))
    phase -= 2 * np.pi * np.round((phase[0] + np.pi) / (2 * np.pi))
    at_fc = np.angle(response(loop, fc))
    at_fc += 2 * np.pi * np.round((phase[index] - at_fc) / (2 * np.pi))
    return float(fc), float(180 + math.degrees(at_fc))


def band_counts(parameters, ratio, presel=1, cycles=32):
    p = parameters
    return {band: rules.band_count(p.frequency(band, p.preset_v[presel]), ratio, p.fref, cycles)
            for band in range(8)}


def trim_in_band(parameters, band, ratio):
    """dcount between the low and high presets at N = 8, and the trim code it gives."""
    p = parameters
    ladder_v = p.vdd * rules.ladder_fraction(rules.GAIN_LADDER_CODE)
    low, high, _ = rules.gain_counts(p.frequency(band, p.preset_v[0]), p.frequency(band, p.preset_v[2]),
                                     p.frequency(band, ladder_v), p.fref)
    return high - low, rules.trim_code(high - low, ratio, p.trim_constant)


def loop_at_code(parameters, band, ratio, code, method="impulse"):
    """The loop in a band with a given pump code: lock point, gain there, crossover and margin."""
    vctrl, kvco = lock_point(parameters, band, ratio)
    fc, pm = crossover(_open_loop(parameters, band, ratio, parameters.pump_current(code), kvco, method))
    return dict(band=band, code=code, vctrl=vctrl, kvco=kvco, fc_hz=fc, pm_deg=pm)


def loop_in_band(parameters, band, ratio, method="impulse"):
    dcount, code = trim_in_band(parameters, band, ratio)
    return loop_at_code(parameters, band, ratio, code, method) | {"dcount": dcount}


def trimmed(parameters, ratio, method="impulse"):
    """The band the search picks at this ratio, its trim code and the loop there."""
    band = rules.search_band(band_counts(parameters, ratio))
    result = loop_in_band(parameters, band, ratio, method)
    del result["dcount"]
    return result


def covered_bands(counts, target=32):
    """The band the search picks, and its neighbour across the target when the target lies within one
    count of the midpoint between the two counts, since a small drift would hand the search to it."""
    band = rules.search_band(counts, target)
    bands = [band]
    count = counts[band]
    if count != target:
        neighbour = band + 1 if count < target else band - 1
        if neighbour in counts and abs(target - (count + counts[neighbour]) / 2) <= 1:
            bands.append(neighbour)
    return bands


def bandwidth_rows(parameters, method="impulse", log=print, counts=None):
    """Crossover and margin after trim at every ratio, over every band the search can pick.

    counts {ratio: {band: count}} gives the search's counts where the parameters hold only the bands
    it picks. Without it they come from every band's curve."""
    if counts is None:
        counts = {ratio: band_counts(parameters, ratio) for ratio in RATIOS}
    candidates = {ratio: [(band, by_band[band]) for band in covered_bands(by_band)]
                  for ratio, by_band in counts.items()}

    def evaluate(band, ratio, count):
        return loop_in_band(parameters, band, ratio, method) | {"count": count}

    def describe(row):
        return f"count {row['count']}, dcount {row['dcount']}, code {row['code']}"

    return _rows(parameters, candidates, evaluate, describe, log, "")


def held_rows(parameters, picks, method="impulse", log=print, label=""):
    """Crossover and margin at every ratio with the band and pump code held where another calibration
    put them, such as one made at the other temperature end.

    picks {ratio: [(band, code), ...]} lists the band that calibration picked first, then the bands
    that a small drift would have handed its search, each with its own code."""
    def evaluate(band, ratio, code):
        return loop_at_code(parameters, band, ratio, code, method)

    def describe(row):
        return f"code {row['code']} held"

    return _rows(parameters, picks, evaluate, describe, log, label)


def _rows(parameters, candidates, evaluate, describe, log, label):
    """Each ratio's candidates evaluated, the least and most crossover and the least margin.

    A candidate after the first that cannot reach N fref is no candidate and is left out. The first
    must reach it."""
    where = f"corner {parameters.corner}" + (f", {label}" if label else "")
    per_ratio = {}
    for ratio, found in sorted(candidates.items()):
        rows = []
        for band, value in found:
            try:
                row = evaluate(band, ratio, value)
            except ValueError as error:
                if rows:
                    if log:
                        log(f"bandwidth, {where}, N {ratio}: band {band} left out ({error})")
                    continue
                raise
            rows.append(row)
        per_ratio[ratio] = rows
        if log:
            for row in rows:
                log(f"bandwidth, {where}, N {ratio}: band {row['band']} ({describe(row)}, "
                    f"vctrl {row['vctrl'] * 1e3:.1f} mV, Kvco {row['kvco'] / 1e9:.1f} GHz/V) "
                    f"fc {row['fc_hz'] / 1e6:.2f} MHz, margin {row['pm_deg']:.1f} deg")
    every = [row for rows in per_ratio.values() for row in rows]
    if not every:
        raise ValueError(f"bandwidth, {where}: no ratio to judge")
    return dict(bw_min_mhz=min(row["fc_hz"] for row in every) / 1e6,
                bw_max_mhz=max(row["fc_hz"] for row in every) / 1e6,
                pm_min_deg=min(row["pm_deg"] for row in every),
                per_ratio=per_ratio)


def design_trim_constant(parameters, ratio=16, target_hz=TARGET_FC_HZ, method="impulse", log=print):
    """Trim constant K that puts the crossover at target_hz for the nominal filter.

    The trim sets code = K N / dcount with dcount = 20 dV Kvco / fref, so Icp Kvco / N does not
    depend on the band or the ratio. We solve the sampled loop for the pump current that crosses
    at target_hz, which counts the C2 pole and the regulator, and turn it back into K.
    """
    p = parameters
    band = rules.search_band(band_counts(p, ratio))
    vctrl, kvco = lock_point(p, band, ratio)
    step_a = (p.pump_current(127) - p.pump_current(0)) / 127
    span_v = p.preset_v[2] - p.preset_v[0]
    dcount = 20 * span_v * kvco / p.fref

    def error(icp_a):
        fc, _ = crossover(_open_loop(p, band, ratio, icp_a, kvco, method))
        return math.log(fc / target_hz)

    share = p.c1_f / (p.c1_f + p.c2_f)
    estimate = 2 * math.pi * target_hz * 20 * span_v / (p.fref * step_a * p.r_ohm * share)
    guess_a = estimate * step_a * ratio / dcount
    icp_a = brentq(error, guess_a / 3, guess_a * 3, xtol=1e-12)
    exact = icp_a / step_a * dcount / ratio
    fc, pm = crossover(_open_loop(p, band, ratio, icp_a, kvco, method))
    if log:
        log(f"trim constant, corner {p.corner}: band {band} at N {ratio}, Kvco {kvco / 1e9:.2f} GHz/V, "
            f"dcount {dcount:.1f}, Icp {icp_a * 1e6:.2f} uA for fc {fc / 1e6:.2f} MHz (margin {pm:.1f} deg); "
            f"K {exact:.1f} from the sampled loop, {estimate:.1f} from R C1/(C1 + C2) alone")
    return int(math.floor(exact + 0.5))


if __name__ == "__main__":
    from .parameters import CornerParameters

    for path in sys.argv[1:]:
        corner = CornerParameters.load(path)
        print(design_trim_constant(corner))
        print({k: v for k, v in bandwidth_rows(corner).items() if k != "per_ratio"})
