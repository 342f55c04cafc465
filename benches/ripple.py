#!/usr/bin/env python3
"""Locked loop with 100 MHz ripple on vdd: TIE at clk_buf and clkout, and the ripple on vctrl and vreg."""

import argparse
import re
import sys

import numpy as np

from bench import (BLOCKS, FREF, POWER_UP_NS, SimulationFailed, core_deck, core_text, corner, filter_node, preset,
                   print_figures, simulate)
from gyrel import edges, rawfile, spur

RIPPLE_VOLTS = 0.020
RIPPLE_HZ = 100e6
RIPPLE_PERIODS = 5
SETTLE_NS = 10.0
# The jitter here is deterministic, so the run keeps 50 steps a cycle, the rule for frequency, rather
# than the 200 of the random-jitter runs. At tt, clk_buf crossings found by a cubic through four samples
# differ from the linear ones by at most 0.04 ps.
STEPS_PER_CYCLE = 50


# deck

def split_supply(core, rippled, vdd):
    """A copy of the core in which only the named blocks take vdd; the others run from a clean rail."""
    unknown = set(rippled) - set(BLOCKS)
    if unknown:
        raise ValueError(f"no block named {', '.join(sorted(unknown))}")
    lines = []
    for line in core.splitlines():
        words = line.split()
        block = re.fullmatch(r"gyrel_(\w+?)(_behavioural)?", words[-1]) if words and line[0] in "xX" else None
        if block and block[1] not in rippled:
            line = re.sub(r"(?<=\s)vdd(?=\s)", "vdd_clean", line)
        lines.append(line)
    text = "\n".join(lines) + "\n"
    return text.replace(".ends gyrel_core", f"vbench_clean vdd_clean vss {vdd}\n.ends gyrel_core")


def open_loop_edges(setup, codes, start, step, core):
    """Rising fdiv edges in the second half of the power-up, with the pump off."""
    tstop = POWER_UP_NS * 1e-9
    text = core_deck(setup, "ripple_edges", codes, start, tstop, step, core, saves=("v(fdiv)",))
    plot = simulate(setup, "ripple_edges", text, tstop)
    found = edges.crossings(plot.time, plot.vector("v(fdiv)"), setup["vdd"] / 2, "rise")
    found = found[found > tstop / 2]
    if len(found) < 4:
        raise SimulationFailed(f"ripple_edges: fdiv has {len(found)} rising edges in the second half of the power-up")
    return found


# figures

def ripple_figures(time, waves, window, vdd):
    """Figures of a ripple run over the window (start, stop), which holds a whole number of ripple periods.

    waves holds ref, fdiv, clk_buf, clkout, vctrl and vreg on the time axis.
    """
    start, stop = window
    cycles = (stop - start) * RIPPLE_HZ
    if stop <= start or abs(cycles - round(cycles)) > 1e-6 * cycles:
        raise ValueError(f"window of {(stop - start) * 1e9:g} ns is not a whole number of ripple periods")
    missing = {"ref", "fdiv", "clk_buf", "clkout", "vctrl", "vreg"} - set(waves)
    if missing:
        raise ValueError(f"no waveform for {', '.join(sorted(missing))}")

    def rises(name, early=0.0):
        found = edges.crossings(time, waves[name], vdd / 2, "rise")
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
    return {
        "ripple_tie_pp_ps": edges.tie_pp(rises("clk_buf")) * 1e12,
        "ripple_tie_clkout_pp_ps": edges.tie_pp(rises("clkout")) * 1e12,
        "ripple_lock_error_ps": np.max(np.abs(errors)) * 1e12,
        "ripple_static_offset_ps": np.mean(errors) * 1e12,
        "ripple_vctrl_mv": tone("vctrl") * 1e3,
        "ripple_vreg_mv": tone("vreg") * 1e3,
    }


# run

def ripple_run(setup, band, vctrl, code, ratio=16, fdiv=None, rippled=None, switching=True, saves=()):
    """The core started in lock, then RIPPLE_PERIODS periods of supply ripple with a clean reference.

    fdiv may hold the divider's edges from an open-loop power-up with the same codes and start, which
    saves running it again. rippled names the blocks whose supply carries the ripple (all when None),
    and switching set low keeps cp_en low throughout, so the pump runs but never switches. Both serve
    the path experiments.
    """
    from loop import pump_servo

    codes = {"band": band, "icp": code, "divsel": ratio // 2 - 4, "presel": 1, "hold": 0, "en": 1, "cp_en": 0}
    core = core_text(setup["behavioural"])
    if rippled is not None:
        core = split_supply(core, rippled, setup["vdd"])
    step = 1 / (ratio * FREF * STEPS_PER_CYCLE)
    setup.setdefault("zero_node", filter_node(setup["netlist"]))
    start = preset(setup, vctrl) | pump_servo(setup, vctrl, code)
    if rippled is not None:
        start["xcore.vdd_clean"] = setup["vdd"]

    # pump on 1 ns before a divider edge, with the reference on that edge
    if fdiv is None or rippled is not None:
        fdiv = open_loop_edges(setup, codes, start, step, core)
    first = fdiv[-1]
    enable = first - 1.0e-9
    ripple_start = first + SETTLE_NS * 1e-9
    window = (ripple_start, ripple_start + RIPPLE_PERIODS / RIPPLE_HZ)
    tstop = window[1] + 0.5e-9
    ref_edges = first + np.arange(-5, int((tstop - first) * FREF) + 2) / FREF
    ref_edges = ref_edges[ref_edges > 0.1e-9]
    if switching:
        codes["cp_en"] = [(0.0, 0), (enable, 1)]

    probes = ("v(ref)", "v(fdiv)", "v(xcore.clk_buf)", "v(clkout)", "v(xcore.vctrl)", "v(xcore.vreg)")
    text = core_deck(setup, "ripple", codes, start, tstop, step, core, ref_edges, probes + tuple(saves),
                     ripple=(RIPPLE_VOLTS, RIPPLE_HZ, ripple_start))
    plot = simulate(setup, "ripple", text, tstop)
    waves = {name.removeprefix("v(xcore.").removeprefix("v(").rstrip(")"): plot.vector(name) for name in probes}
    figures = ripple_figures(plot.time, waves, window, setup["vdd"])
    figures["ripple_cpu_s"] = setup["cpu_s"].get("ripple_edges", 0.0) + setup["cpu_s"]["ripple"]
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--band", type=int, help="ring band; with --vctrl and --code, skips the characterisation")
    parser.add_argument("--vctrl", type=float, help="lock vctrl (V)")
    parser.add_argument("--code", type=int, help="pump code")
    parser.add_argument("--rippled", help="comma-separated blocks whose supply carries the ripple (default: all)")
    parser.add_argument("--no-switching", action="store_true", help="keep cp_en low, so the pump never switches")
    parser.add_argument("--save", default="", help="comma-separated extra vectors to keep in the raw file")
    arguments = parser.parse_args()
    given = [arguments.band, arguments.vctrl, arguments.code]
    if any(value is None for value in given) and any(value is not None for value in given):
        raise SystemExit("ripple: give --band, --vctrl and --code together, or none of them")

    setup = corner()
    rippled = [block for block in arguments.rippled.split(",") if block] if arguments.rippled else None
    saves = [name for name in arguments.save.split(",") if name]
    try:
        if arguments.band is None:
            from loop import find_operating_point, pump_code

            band, vctrl, gain, _ = find_operating_point(setup)
            code, _ = pump_code(gain, setup)
        else:
            band, vctrl, code = given
        print_figures({"band": band, "vctrl_mv": vctrl * 1e3, "icp_code": code}, 6)
        figures = ripple_run(setup, band, vctrl, code, rippled=rippled, switching=not arguments.no_switching,
                             saves=saves)
    except (SimulationFailed, rawfile.RawFileError, ValueError) as error:
        print(f"ripple: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    print(f"cpu_s = {sum(setup['cpu_s'].values()):.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
