"""The model against the transistors on the loop's acquisition."""

import dataclasses
import math

import numpy as np
from scipy.optimize import minimize_scalar

from . import loop
from .plant import Controls, Plant

SCALE_BOUNDS = (0.3, 3.0)


def scaled_pump(parameters, scale):
    return dataclasses.replace(parameters, pump_currents_a=[i * scale for i in parameters.pump_currents_a])


def acquisition(parameters, band, ratio, code, vctrl0, vc1_0, phase0_s, cycles):
    """Phase error (s) at each reference edge, fdiv minus reference for the nearest pair, positive
    when fdiv is late, with the pump enabled from the first reference edge."""
    if ratio not in loop.RATIOS:
        raise ValueError(f"ratio {ratio} is not one of {loop.RATIOS}")
    plant = Plant(parameters, vctrl=vctrl0, phase_s=phase0_s, vc1=vc1_0)
    controls = Controls(band=band, icp=code, divsel=ratio // 2 - 4, hold=False, presel=1, en=True, cp_en=True)
    period = 1 / parameters.fref

    # The edge at a negative phase falls before the first period, so the plant never returns it.
    edges = [phase0_s] if phase0_s < 0 else []
    for k in range(cycles):
        edges.extend(k * period + t for t in plant.step(controls))
    if not edges:
        raise ValueError("the ring gave no fdiv edge during the acquisition")
    edges = np.asarray(edges)

    references = np.arange(cycles) * period
    index = np.searchsorted(edges, references)
    before = edges[np.maximum(index - 1, 0)]
    after = edges[np.minimum(index, len(edges) - 1)]
    nearest = np.where(np.abs(before - references) <= np.abs(after - references), before, after)
    return nearest - references


def _checked(errors, name):
    errors = np.asarray(errors, float)
    if errors.ndim != 1 or not len(errors) or not np.all(np.isfinite(errors)):
        raise ValueError(f"{name} must be a non-empty row of finite phase errors")
    return errors


def rms(values):
    return float(np.sqrt(np.mean(np.square(values))))


def fit_bandwidth(measured_errors, parameters, band, ratio, code, vctrl0, vc1_0, phase0_s):
    """Pump scale that brings the model's acquisition closest to the measured one (rms), and the
    crossover of the loop so scaled against the unscaled one: (fitted_fc_hz, model_fc_hz, scale)."""
    measured = _checked(measured_errors, "measured_errors")

    def distance(scale):
        model = acquisition(scaled_pump(parameters, scale), band, ratio, code, vctrl0, vc1_0, phase0_s,
                            len(measured))
        return rms(model - measured)

    best = minimize_scalar(distance, bounds=SCALE_BOUNDS, method="bounded", options={"xatol": 1e-3})
    scale = float(best.x)
    model_fc, _ = loop.crossover(loop.open_loop(parameters, band, ratio, code))
    fitted_fc, _ = loop.crossover(loop.open_loop(scaled_pump(parameters, scale), band, ratio, code))
    return fitted_fc, model_fc, scale


def model_bw_error_pct(fitted_fc_hz, model_fc_hz):
    return 100 * abs(fitted_fc_hz / model_fc_hz - 1)


def step_error_pct(model_errors, measured_errors):
    model = _checked(model_errors, "model_errors")
    measured = _checked(measured_errors, "measured_errors")
    if len(model) != len(measured):
        raise ValueError(f"{len(model)} model cycles against {len(measured)} measured cycles")
    spread = rms(measured)
    if spread == 0:
        raise ValueError("the measured phase error is zero throughout, so there is no step to compare")
    return 100 * rms(model - measured) / spread


# settling and the acquisition length from the model

def reference_edges(count, period_s):
    """The model's reference edges from release, which falls half a period before the first."""
    return (np.arange(count) + 0.5) * period_s


def settle_time(errors, limit_s, edges_s, release_s):
    """Time from release_s to the reference edge after the last phase error outside +-limit_s, and how
    many edges follow from that one on, that one included. errors[i] is read at edges_s[i]. Returns
    (None, 0) when the last error is outside."""
    errors = _checked(errors, "errors")
    edges = np.asarray(edges_s, float)
    if edges.shape != errors.shape or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise ValueError("edges must be finite, rising and one for each phase error")
    if not (limit_s > 0 and math.isfinite(release_s) and edges[0] >= release_s):
        raise ValueError(f"limit {limit_s!r} must be positive and release {release_s!r} at or before the first edge")
    outside = np.flatnonzero(np.abs(errors) > limit_s)
    first = outside[-1] + 1 if len(outside) else 0
    if first == len(errors):
        return None, 0
    return float(edges[first] - release_s), len(errors) - int(first)


def worst_settle(parameters, band, ratio, code, vctrl0, limit_s, cycles, phases=64):
    """The model's longest settle time over start phases of fdiv spread evenly over one reference
    period (-T/2 up to T/2), from vctrl0 on both filter nodes. Returns (settle_s, phase_s), with
    settle_s None when some start phase has not settled within the cycles."""
    if phases < 8:
        raise ValueError(f"{phases} start phases are too few to find the worst")
    period = 1 / parameters.fref
    edges = reference_edges(cycles, period)
    worst, worst_phase = 0.0, None
    for phase in (np.arange(phases) / phases - 0.5) * period:
        settle, _ = settle_time(acquisition(parameters, band, ratio, code, vctrl0, vctrl0, phase, cycles),
                                limit_s, edges, 0.0)
        if settle is None:
            return None, float(phase)
        if settle > worst:
            worst, worst_phase = settle, float(phase)
    return worst, worst_phase


def acquisition_length(settle_s, margin, tail_s, period_s, floor_s):
    """settle_s stretched by the margin, then the tail that is read, in whole reference periods and
    at least floor_s."""
    if not (0 <= margin < 1 and tail_s > 0 and period_s > 0 and floor_s > 0):
        raise ValueError(f"margin {margin!r}, tail {tail_s!r}, period {period_s!r} and floor {floor_s!r} "
                         f"do not make a length rule")
    if settle_s is None or not (math.isfinite(settle_s) and settle_s >= 0):
        raise ValueError(f"settle time {settle_s!r} must be finite and not negative")
    periods = math.ceil((settle_s * (1 + margin) + tail_s) / period_s - 1e-9)
    return max(periods * period_s, floor_s)
