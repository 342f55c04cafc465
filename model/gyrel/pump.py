"""Charge-pump currents, mismatch and settling."""

import numpy as np

from gyrel.waveform import waveform


def mismatch_pct(iup, idn):
    """Signed mismatch 200 (iup - idn) / (iup + idn) in percent."""
    iup, idn = float(iup), float(idn)
    total = iup + idn
    if not total > 0:
        raise ValueError(f"pump currents {iup:g} and {idn:g} A have no positive total")
    return 200 * (iup - idn) / total


def worst_mismatch_pct(pairs):
    """Mismatch of largest magnitude over (iup, idn) pairs, with its sign kept."""
    mismatches = [mismatch_pct(iup, idn) for iup, idn in pairs]
    if not mismatches:
        raise ValueError("no pump current pairs given")
    return max(mismatches, key=abs)


def charge(t, i, start, stop):
    """Charge of a current waveform from start to stop (s), trapezoidal, ends interpolated."""
    t, i = waveform(t, i)
    if not start < stop:
        raise ValueError(f"charge window {start:g} to {stop:g} s is empty")
    if start < t[0] or stop > t[-1]:
        raise ValueError(f"charge window {start:g} to {stop:g} s is outside the record ({t[0]:g} to {t[-1]:g} s)")
    inside = (t > start) & (t < stop)
    times = np.concatenate([[start], t[inside], [stop]])
    currents = np.concatenate([[np.interp(start, t, i)], i[inside], [np.interp(stop, t, i)]])
    return float(np.sum(np.diff(times) * (currents[1:] + currents[:-1]) / 2))


def mean_current(t, i, start):
    """Mean of a current from the first sample at or after start to the last but one (A).

    The sum runs over whole steps, so a current that alternates from step to step averages out,
    and the last step, which ngspice shortens to meet the stop time, is left out.
    """
    t, i = waveform(t, i)
    inside = np.flatnonzero(t >= start)
    if inside.size < 4:
        raise ValueError(f"only {inside.size} samples after {start:g} s, too few for a mean")
    span = slice(inside[0], t.size - 1)
    times, currents = t[span], i[span]
    return float(np.sum(np.diff(times) * (currents[1:] + currents[:-1]) / 2) / (times[-1] - times[0]))


def pulse_currents(before_up, up, before_down, down, width):
    """Up and down currents from charges per reference period (C).

    up is a period whose up pulse was widened by width (s), down one whose down pulse was, and each
    before_ is a lock-like period just ahead of it, so the reset pulse and switching charge cancel.
    """
    if not width > 0:
        raise ValueError(f"pulse widening must be positive, not {width:g} s")
    iup = (up - before_up) / width
    idn = (before_down - down) / width
    if not (iup > 0 and idn > 0):
        raise ValueError(f"pulse charges give up {iup:g} A and down {idn:g} A, which are not both positive")
    return iup, idn


def balance_offset(lock_charge, iup, idn):
    """Phase offset (s) between ref and fb that brings a lock-like period's charge to zero.

    Positive when fb must lead, which adds down charge to cancel a positive lock_charge.
    """
    if not (iup > 0 and idn > 0):
        raise ValueError(f"pump currents {iup:g} and {idn:g} A must both be positive")
    return lock_charge / idn if lock_charge > 0 else lock_charge / iup


def settle_time(t, v, start, tolerance):
    """Time from start until v stays within tolerance of its final value.

    The final value is the last sample, so the record must end settled: its last fifth must stay
    within a fifth of the tolerance, or the run is too short to tell.
    """
    t, v = waveform(t, v)
    if not tolerance > 0:
        raise ValueError(f"tolerance must be positive, not {tolerance:g}")
    if not t[0] <= start < t[-1]:
        raise ValueError(f"start {start:g} s is outside the record ({t[0]:g} to {t[-1]:g} s)")
    final = v[-1]
    tail = t >= t[-1] - (t[-1] - start) / 5
    if np.ptp(v[tail]) > tolerance / 5:
        raise ValueError(f"the record has not settled: its last fifth moves by {np.ptp(v[tail]):g}")
    after = t >= start
    outside = np.flatnonzero(after & (np.abs(v - final) > tolerance))
    if outside.size == 0:
        return 0.0
    return float(t[min(outside[-1] + 1, t.size - 1)] - start)


def worst_signs(sensitivities, resolution=0.0):
    """Signs that push a linear response up, from {name: change for a positive step}.

    Names whose change is no larger than resolution keep +1, since their sign cannot be told.
    """
    if not sensitivities:
        raise ValueError("no sensitivities given")
    if not resolution >= 0:
        raise ValueError(f"resolution must not be negative, not {resolution}")
    signs = {}
    for name, change in sensitivities.items():
        change = float(change)
        if not np.isfinite(change):
            raise ValueError(f"sensitivity of {name} is {change}")
        signs[name] = -1 if change < -resolution else 1
    return signs
