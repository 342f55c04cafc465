"""Input checks shared by the waveform measurements."""

import numpy as np


def waveform(t, v):
    """Return t and v as float arrays, raising unless they form one real record in time order."""
    t, v = np.asarray(t), np.asarray(v)
    if np.iscomplexobj(t) or np.iscomplexobj(v):
        raise TypeError("waveform has complex values (an AC vector?)")
    t, v = t.astype(float), v.astype(float)
    if t.ndim != 1 or v.ndim != 1:
        raise ValueError("time and values must be one-dimensional")
    if t.size != v.size:
        raise ValueError(f"time has {t.size} points but values have {v.size}")
    if t.size < 2:
        raise ValueError(f"waveform needs at least two points, got {t.size}")
    if not (np.isfinite(t).all() and np.isfinite(v).all()):
        raise ValueError("waveform contains NaN or infinity")
    if np.any(np.diff(t) < 0) or t[-1] <= t[0]:
        raise ValueError("time must increase")
    return t, v
