"""Figures of the locked loop under 100 MHz ripple on vdd: TIE at clk_buf and clkout, and the ripple on vctrl and vreg."""

import numpy as np

from bench import FREF
from gyrel import edges, settling, spur

RIPPLE_VOLTS = 0.020
RIPPLE_HZ = 100e6


# figures

def ripple_figures(time, waves, window, vdd):
    """Figures of a ripple run over the window (start, stop), which holds a whole number of ripple periods.

    waves holds ref, fdiv, clk_buf, clkout, vctrl and vreg on the time axis. The TIE is read with a
    decaying step taken out (settling.tie_without_step), so the tail of the ripple's own start does not
    count. clk_buf and clkout are read by cubic crossings, which suit 50 steps a cycle.
    """
    start, stop = window
    cycles = (stop - start) * RIPPLE_HZ
    if stop <= start or abs(cycles - round(cycles)) > 1e-6 * cycles:
        raise ValueError(f"window of {(stop - start) * 1e9:g} ns is not a whole number of ripple periods")
    missing = {"ref", "fdiv", "clk_buf", "clkout", "vctrl", "vreg"} - set(waves)
    if missing:
        raise ValueError(f"no waveform for {', '.join(sorted(missing))}")

    def rises(name, early=0.0, cubic=False):
        found = edges.crossings(time, waves[name], vdd / 2, "rise", cubic=cubic)
        return found[(found >= start - early) & (found < stop - early)]

    def tone(name):
        inside = (time > start) & (time < stop)
        ends = np.interp([start, stop], time, waves[name])
        return spur.fourier_amplitude(np.concatenate(([start], time[inside], [stop])),
                                      np.concatenate(([ends[0]], waves[name][inside], [ends[1]])), RIPPLE_HZ)

    # Reference edges may fall on the window's ends, so they are taken half a period early.
    ref = rises("ref", 0.5 / FREF)
    if len(ref) != round(cycles * FREF / RIPPLE_HZ):
        raise ValueError(f"{len(ref)} reference edges in {round(cycles)} ripple periods")
    errors = edges.phase_errors(ref, edges.crossings(time, waves["fdiv"], vdd / 2, "rise"))
    buffered = settling.tie_without_step(rises("clk_buf", cubic=True), RIPPLE_HZ)
    output = settling.tie_without_step(rises("clkout", cubic=True), RIPPLE_HZ)
    return {
        "ripple_tie_pp_ps": buffered["tie_pp_s"] * 1e12,
        "ripple_tie_clkout_pp_ps": output["tie_pp_s"] * 1e12,
        "ripple_tie_with_step_pp_ps": buffered["raw_pp_s"] * 1e12,
        "ripple_tie_clkout_with_step_pp_ps": output["raw_pp_s"] * 1e12,
        "ripple_step_ps": buffered["step_s"] * 1e12,
        "ripple_step_tau_ns": buffered["tau_s"] * 1e9,
        "ripple_lock_error_ps": np.max(np.abs(errors)) * 1e12,
        "ripple_static_offset_ps": np.mean(errors) * 1e12,
        "ripple_vctrl_mv": tone("vctrl") * 1e3,
        "ripple_vreg_mv": tone("vreg") * 1e3,
    }
