"""Clock edges, periods, phase error and time-interval error."""

import numpy as np

from gyrel.waveform import waveform


def _edge_times(edges, minimum):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < minimum:
        raise ValueError(f"need at least {minimum} edge times, got {edges.size}")
    if not np.isfinite(edges).all() or np.any(np.diff(edges) <= 0):
        raise ValueError("edge times must be finite and strictly increasing")
    return edges


def crossings(t, v, level, edge="rise", required=True, cubic=False):
    """Times at which v crosses level, interpolated linearly between samples.

    edge is "rise", "fall" or "both". A sample exactly at the level counts as above it.
    With required set, a signal that never crosses raises instead of giving no edges.
    With cubic set, each crossing comes from the cubic through the two samples either side of it
    (linear at the record's first and last interval), which reads a clock sampled at 50 steps a
    cycle about as well as linear crossings at 200.
    """
    t, v = waveform(t, v)
    if edge not in ("rise", "fall", "both"):
        raise ValueError(f"edge must be 'rise', 'fall' or 'both', not {edge!r}")

    above = v >= level
    before = np.flatnonzero(above[1:] != above[:-1])
    if edge == "rise":
        before = before[above[before + 1]]
    elif edge == "fall":
        before = before[~above[before + 1]]
    if required and before.size == 0:
        raise ValueError(f"signal never crosses {level:g} ({edge} edges), it spans {v.min():g} to {v.max():g}")

    t0, t1, v0, v1 = t[before], t[before + 1], v[before], v[before + 1]
    linear = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
    if not cubic:
        return linear
    inner = (before >= 1) & (before + 2 < t.size)
    linear[inner] = _cubic_crossings(t, v - level, before[inner])
    return linear


def _cubic_crossings(t, v, before):
    """Zero of the Lagrange cubic through samples before - 1 to before + 2, between before and
    before + 1, by bisection. The cubic passes through both samples of the interval, whose signs
    differ, so the bracket always holds a zero."""
    nodes = np.stack([t[before + offset] for offset in (-1, 0, 1, 2)])
    values = np.stack([v[before + offset] for offset in (-1, 0, 1, 2)])

    def cubic(x):
        total = np.zeros_like(x)
        for j in range(4):
            term = values[j].copy()
            for m in range(4):
                if m != j:
                    term *= (x - nodes[m]) / (nodes[j] - nodes[m])
            total += term
        return total

    low, high = nodes[1].copy(), nodes[2].copy()
    low_sign = np.sign(values[1])
    for _ in range(48):
        middle = (low + high) / 2
        same = np.sign(cubic(middle)) == low_sign
        low = np.where(same, middle, low)
        high = np.where(same, high, middle)
    return (low + high) / 2


def periods(edges):
    """Intervals between successive edges."""
    return np.diff(_edge_times(edges, 2))


def frequency(t, v, level, skip=0.0):
    """Mean frequency from the rising crossings of level at or after time skip (s)."""
    edges = crossings(t, v, level, "rise")
    edges = edges[edges >= skip]
    if edges.size < 2:
        raise ValueError(f"fewer than two rising edges after {skip:g} s")
    return (edges.size - 1) / (edges[-1] - edges[0])


def phase_errors(ref_edges, fb_edges):
    """t_fb - t_ref for each reference edge and its nearest feedback edge (positive when fb lags)."""
    ref = _edge_times(ref_edges, 1)
    fb = _edge_times(fb_edges, 1)
    later = np.minimum(np.searchsorted(fb, ref), fb.size - 1)
    earlier = np.maximum(later - 1, 0)
    nearest = np.where(np.abs(fb[later] - ref) < np.abs(fb[earlier] - ref), fb[later], fb[earlier])
    return nearest - ref


def ideal_clock(edges):
    """Least-squares ideal clock for the edges (edge time against index), as (times, period)."""
    edges = _edge_times(edges, 3)
    index = np.arange(edges.size) - (edges.size - 1) / 2
    centre = edges.mean()
    period = np.dot(index, edges - centre) / np.dot(index, index)
    return centre + period * index, period


def tie(edges):
    """Time-interval error of each edge against the ideal clock (positive when late)."""
    ideal, _ = ideal_clock(edges)
    return np.asarray(edges, dtype=float) - ideal


def tie_pp(edges):
    """Peak-to-peak time-interval error."""
    return float(np.ptp(tie(edges)))
