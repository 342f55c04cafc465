"""Average supply power."""

import numpy as np

from gyrel.waveform import waveform


def average_power_mw(t, i_supply, vdd, start=None, stop=None):
    """Average power in mW delivered by a supply source between start and stop (s).

    i_supply is the source's branch current as ngspice writes it, which is negative while
    the source drives a load, so a consuming circuit gives a positive figure. vdd is a
    number or a waveform on the same time points.
    """
    t, current = waveform(t, i_supply)
    voltage = np.broadcast_to(np.asarray(vdd, dtype=float), t.shape)
    start = t[0] if start is None else start
    stop = t[-1] if stop is None else stop
    if not t[0] <= start < stop <= t[-1]:
        raise ValueError(f"window {start:g} to {stop:g} s is not inside the record ({t[0]:g} to {t[-1]:g} s)")

    grid = np.concatenate(([start], t[(t > start) & (t < stop)], [stop]))
    power = -np.interp(grid, t, voltage) * np.interp(grid, t, current)
    average = np.sum(np.diff(grid) * (power[1:] + power[:-1]) / 2) / (stop - start)

    # A supply that absorbs power on average means the wrong branch or a flipped sign.
    if not average > 0:
        raise ValueError(f"supply delivers no power ({average * 1e3:g} mW), check the branch current and its sign")
    return average * 1e3
