"""Reference spur from control ripple or from clock edges."""

import numpy as np

from gyrel.edges import ideal_clock
from gyrel.waveform import waveform


def fourier_amplitude(t, v, f):
    """Peak amplitude of the component of v at f (Hz) over the last whole number of periods.

    We fit an offset, a slope, a cosine and a sine by least squares, each sample weighted
    by its share of time, so the uneven steps of a transient count correctly and a slow
    drift of the signal does not leak into the sine term.
    """
    t, v = waveform(t, v)
    if not f > 0:
        raise ValueError(f"frequency must be positive, got {f!r}")

    # Last whole number of periods, with a little slack so that a record of exactly N periods keeps all N.
    cycles = np.floor((t[-1] - t[0]) * f + 1e-9)
    if cycles < 1:
        raise ValueError(f"record of {t[-1] - t[0]:g} s is shorter than one period at {f:g} Hz")
    keep = t >= t[-1] - (cycles + 1e-9) / f
    t, v = t[keep], v[keep]
    if np.max(np.diff(t)) >= 0.5 / f:
        raise ValueError(f"samples are too sparse for {f:g} Hz (longest step {np.max(np.diff(t)):g} s)")
    if np.ptp(v) == 0:
        raise ValueError("signal is flat over the window, so there is nothing to measure")

    # Trapezoid weights
    share = np.zeros_like(t)
    share[:-1] += np.diff(t) / 2
    share[1:] += np.diff(t) / 2
    weights = np.sqrt(share)

    phase = 2 * np.pi * f * t
    basis = np.column_stack([np.ones_like(t), (t - t.mean()) * f, np.cos(phase), np.sin(phase)])
    solution, *_ = np.linalg.lstsq(basis * weights[:, None], v * weights, rcond=None)
    return float(np.hypot(solution[2], solution[3]))


def _sideband_dbc(beta):
    return float(20 * np.log10(beta / 2))


def spur_from_ripple(t, v, fref, kvco_hz_per_v):
    """Reference spur in dBc from the control ripple at fref and the oscillator gain."""
    if not kvco_hz_per_v > 0:
        raise ValueError(f"oscillator gain must be positive, got {kvco_hz_per_v!r}")
    return _sideband_dbc(kvco_hz_per_v * fourier_amplitude(t, v, fref) / fref)


def spur_from_edges(edges, fm):
    """Sideband in dBc at fm from the phase modulation of a clock's edge times."""
    ideal, period = ideal_clock(edges)
    phase = 2 * np.pi * (np.asarray(edges, dtype=float) - ideal) / period
    return _sideband_dbc(fourier_amplitude(ideal, phase, fm))
