#!/usr/bin/env python3
"""vco bench: every band's tuning curve at clk_div, the gains, the divider's margin, the band drift, the settled regulation error and the supply-induced TIE."""

import csv
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from bench import (BENCH_INVERTER, TEMPERATURE_ENDS, SimulationFailed, band_top, check_run, control, corner, end_estimate,
                   finish, header, preset_scale, print_figures, pwl, start, transient)
from gyrel import edges, rawfile, tuning
import model_measure as measure

LEVELS = (0.25, 0.30, 0.35, 0.40, 0.45)
PRESETS = (0.27, 0.3175, 0.43)
TARGETS = (3.2e9, 6.4e9)
RATIO = 8
STEPS_PER_CYCLE = 50
BAND_GROUPS = ((0, 1, 2, 3), (4, 5, 6, 7))

# The bias and regulator start from their operating point, so the ring settles in about 2 ns
# instead of the 20 to 45 ns that the bias cell takes from zero.
START_NS = 2.5
SETTLE_NS = 0.2
LEVEL_SETTLE_NS = 1.2

# how far the other temperature end can move a point's frequency, either way
DRIFT_FACTOR = 1.5

DIVIDER_STEP = 1.1
DIVIDER_STEPS = 8
DIVIDER_CYCLES = 16

# supply ripple at the lock points, vctrl held
RIPPLE_VOLTS = 20e-3
RIPPLE_HZ = 100e6
# Two periods of the ripple after the start has settled: the steady state repeats each period, and the
# second shows that it does.
RIPPLE_PERIODS = 2
# The TIE here is deterministic, so the ripple runs read crossings from a cubic through four samples
# instead of taking the 200 steps a cycle of random jitter. The 3.2 GHz runs take 100 steps a cycle:
# at tt, at both lock points and both temperature ends, that reads within 0.01 ps of 200 steps at
# clk_buf and 0.05 ps at clkout, while at 50 steps clk_buf at 3.2 GHz, -40 C read 0.15 ps high and
# clkout 0.79 ps high. There the 13 to 24 ps edges span two to four steps of 6.25 ps, and the
# integration error moves each edge by an amount that depends on where it falls between steps. The
# 6.4 GHz runs take 50 steps a cycle: against 200 at tt, clk_buf read 1.962 against 1.988 ps at -40 C
# and 2.927 against 2.937 ps at 125 C, clkout 2.201 against 2.285 ps and 3.057 against 3.041 ps (the
# bench's decks of the CI run of c3634c0 at both steps, transistors), all within 0.1 ps.
RIPPLE_STEPS_PER_CYCLE = {3.2e9: 100, 6.4e9: 50}
# The run starts from an operating point with the ring stopped, and vreg settles for several ns after
# the ring starts. Read from 3 ns over three periods, the TIE at tt, 125 C, 6.4 GHz was 6.31 ps, of
# which the 100 MHz part was 2.9 ps: from 8 ns it reads 2.93 ps over two periods and 2.89 ps from 13 ns.
RIPPLE_SETTLE_NS = 8.0

# Settled regulator reads, each from the last two windows of whole ring periods of a hold, which
# must agree within 0.1 mV. The holds come from the bench's own runs with longer holds at every corner
# and from 50 mV steps held 20 ns at 125 C. In windows of 0.5 to 1 ns, vreg agreed within 0.1 mV from 5.2
# ns (tt), 6.9 ns (ss) and 5.3 ns (ff) after a start from the operating point, and from 9.6, 14.7 and
# 5.8 ns after a step, at 125 C. At -40 C the regulator is faster (4.8, 5.5 and 3.5 ns from the
# start, 6.5, 9.5 and 4.4 ns after a step). Each hold adds a nanosecond of margin and the two windows.
# The levels inside a span are not held, because in every span read with them, at all three corners,
# the static error there lay between the errors at the span's ends.
SETTLED_WINDOW_NS = 0.5
SETTLED_AGREE = 0.1e-3
ROW_ERROR = 5e-3
# (-40 C, 125 C), the first after START_NS
FIRST_HOLD_NS = {"tt": (4.5, 5.0), "ss": (5.5, 7.0), "ff": (3.5, 5.5)}
STEP_HOLD_NS = {"tt": (9.0, 12.0), "ss": (12.0, 17.0), "ff": (7.0, 8.5)}

AC_POINTS = 40
AC_START = 1e6
AC_STOP = 30e9

# Plain trap rang at tt, -40 C and stopped runs on "timestep too small". A tenth of backward Euler in
# the mix moves the ring's period by 0.1 %.
TRAP_DAMPING = ".option xmu=0.45"

# vctrl steps take 0.5 ns, about as fast as the filter lets vctrl move in lock
VCTRL_EDGE = 0.5e-9

# nets between blocks, each with its 1 fF wire
NETS = ("vctrl", "vpre", "span_on", "ibias_cp", "ibias_amp", "ibias_reg", "ibleed", "vreg", "ring_supply", "clk_div", "clk_buf",
        "clkout", "div2_out", "fdiv", "band2", "band1", "band0", "divsel2", "divsel1", "divsel0", "hold", "presel1",
        "presel0", "en")

# vring measures the ring's current. The pump and the PFD are not in this bench: resistors draw the
# bias cell's 5 uA pump outputs at about the pump's diode voltage, and fdiv drives an inverter. That
# inverter's output needs its wire, or it rings under trap and stops the run.
CIRCUIT = [
    "xbias en hold presel1 presel0 pre5 pre4 pre3 pre2 pre1 pre0 span_on ibias_reg ibias_amp ibleed vctrl vpre vdd 0 gyrel_bias",
    "xptat en span_on ibias_cp vpre vdd 0 gyrel_ptat",
    "xreg vctrl vreg ibias_reg ibleed band2 band1 band0 en vdd 0 gyrel_reg",
    "vring vreg ring_supply 0",
    "xring ring_supply band2 band1 band0 clk_div clk_buf vdd 0 gyrel_ring",
    "xbuf clk_buf clkout vdd 0 gyrel_buf",
    "cspine clkout 0 40f",
    "xdiv2 clk_div div2_out vdd 0 gyrel_div2",
    "xdivn div2_out divsel2 divsel1 divsel0 fdiv vdd 0 gyrel_divn",
    "rload_cp ibias_cp 0 80k",
    "rload_amp ibias_amp 0 80k",
    "xload_fdiv fdiv fdiv_load vdd 0 bench_inverter",
    "cload_fdiv fdiv_load 0 1f",
]

# Ring frequencies for sizing the runs only: band 0 at 0.25 V at the slower temperature end, and the
# saturated ring in band 7 at -40 and at 125 C (band 7 at 0.45 V is in the shared estimates). The
# bench read the saturated ring at 13.59 and 10.24 GHz at tt and 15.13 and 11.39 GHz at ff (signoff
# sim, schematic, dc75c0c). At ss the figures come from older readings of band 7 (11.2 and 8.8 GHz).
# The saturated ring runs 5 to 15 % over band 7, most at ff, -40 C, where vdd is 0.735 V. A point that
# the slow estimate leaves too short is run again, and the bench prints the fewest steps a cycle that
# any point got.
SLOWEST_GHZ = {"tt": 1.3, "ss": 0.9, "ff": 1.6}
FASTEST_GHZ = {"tt": (13.9, 10.7), "ss": (12.6, 9.8), "ff": (15.6, 11.7)}

# The picked bands at the other temperature end, against their top at this end: band 3 and up run
# at most 1.30 times as fast at -40 C as at 125 C, and at least 0.79 times as fast at 125 C as at
# -40 C, at tt and ff (dc75c0c). The faster picked band sets the step.
DRIFT_COLDER = 1.35
DRIFT_HOTTER = 0.85


class Point:
    def __init__(self, band, vctrl, begin, end, settle):
        self.band, self.vctrl, self.begin, self.end, self.settle = band, vctrl, begin, end, settle
        self.other = False
        self.frequency = self.vreg = self.current = float("nan")
        self.divider_ok = False


# deck

def logic(name, schedule, vdd):
    """A logic output through the logic's 1 kOhm output."""
    return control(name, schedule, vdd)


def circuit(setup, title, band, vctrl, temperature=None, supply=None):
    """The oscillator path with vctrl held by a source. band and vctrl are a value or a schedule."""
    vdd = setup["vdd"]
    lines = header(setup, title) + [TRAP_DAMPING]
    if temperature is not None:
        lines.append(f".temp {temperature:g}")
    lines += BENCH_INVERTER + CIRCUIT
    lines += [f"cw_{net} {net} 0 {{1f*wire_scale}}" for net in NETS]
    lines.append(f"vsupply vdd 0 {supply or vdd}")
    if isinstance(vctrl, list):
        vctrl = f"pwl({pwl(vctrl, VCTRL_EDGE)})"
    lines.append(f"vbench_ctrl vctrl 0 {vctrl}")
    lines += logic("band", band, vdd) + logic("divsel", RATIO // 2 - 4, vdd)
    lines += logic("presel", 1, vdd) + logic("pre", 0, vdd) + logic("hold", 0, vdd) + logic("en", 1, vdd)
    return lines


# Nodes driven by a bench source are left out of the start, because an .ic there made ngspice stop
# on "timestep too small" a nanosecond in.
DRIVEN = {"vdd", "vctrl", "en", "hold", "presel0", "presel1", "band0", "band1", "band2", "divsel0", "divsel1", "divsel2",
          "pre0", "pre1", "pre2", "pre3", "pre4", "pre5"}


def start_point(setup, name, band, vctrl, temperature=None, resistance=None):
    """Node voltages of the bias cell and regulator at their operating point, with the ring as a
    resistor, by default one that draws the current that the ring is guessed to draw."""
    vreg = 1.25 * vctrl
    resistance = resistance or vreg / ring_current_guess(band, vreg)
    lines = circuit(setup, name, band, vctrl, temperature)
    ring_side = {"ring_supply", "clk_div", "clk_buf", "clkout", "div2_out", "fdiv", "fdiv_load"}
    lines = [line for line in lines if not ring_side & set(line.split())]
    # 10 GOhm from every node to ground, as in the model bench's operating points, where the PTAT cell
    # beside the bias cell needed it
    lines += [f"rring vreg 0 {resistance:.4g}", ".options rshunt=1e10", ".op", ".end"]
    plot = simulate_now(setup, name, "\n".join(lines) + "\n")
    voltages = {}
    for variable in plot.variables:
        if not variable.lower().startswith("v("):
            continue
        node = variable[2:-1]
        if node.lower() in DRIVEN or "#" in node or node.endswith("_src"):
            continue
        voltages[node] = float(plot.vector(variable)[0].real)
    # an uneven start, or the ring sits at its balanced point
    voltages.update({"xring.phase1": 0.0, "xring.phase2": voltages["vreg"], "xring.phase3": 0.0,
                     "ring_supply": voltages["vreg"], "vdd": setup["vdd"]})
    return voltages


def ring_current_guess(band, vreg):
    return 2.5e-3 * 1.13 ** (band - 7) * (vreg / 0.5625) ** 2.5


def simulate_now(setup, name, text):
    return finish(setup, start(setup, name, text))


def transient_deck(setup, title, schedule, step, start_voltages, temperature=None, saves=()):
    """schedule is [(band, vctrl, (length, settle)), ...]; returns the deck and the points with their times."""
    points, times, time = [], [], 0.0
    for index, (band, vctrl, (length, settle)) in enumerate(schedule):
        begin = time + (START_NS * 1e-9 if index == 0 else 0.0)
        points.append(Point(band, vctrl, begin, begin + length, settle))
        times.append(time)
        time = begin + length
    band_schedule = [(when, point.band) for when, point in zip(times, points)]
    vctrl_schedule = [(when, point.vctrl) for when, point in zip(times, points)]
    lines = circuit(setup, title, band_schedule, vctrl_schedule, temperature)
    lines += [f".ic v({node})={volts:.6g}" for node, volts in start_voltages.items()]
    lines.append(transient(step, time))
    lines.append(".save " + " ".join(("v(clk_div)", "v(div2_out)", "v(fdiv)", "v(vreg)", "i(vring)") + tuple(saves)))
    lines.append(".end")
    return "\n".join(lines) + "\n", points, time


def read_points(setup, plot, points):
    time = plot.time
    level = setup["vdd"] / 2
    clock = edges.crossings(time, plot.vector("v(clk_div)"), level, "rise", required=False)
    divided = edges.crossings(time, plot.vector("v(fdiv)"), level, "rise", required=False)
    # The dividers start from an arbitrary state while the ring starts, and at ff, -40 C in band 0
    # they put out a stray edge a nanosecond in, so only edges after the ring's start are counted.
    # The divider's first two intervals after that are its start and go unjudged, so the first point
    # of a run, the slowest of its group, is barely checked. Its band is judged again at the next
    # level, 50 mV higher.
    halved = edges.crossings(time, plot.vector("v(div2_out)"), level, "rise", required=False)
    divided = divided[divided > points[0].begin]
    halved = halved[halved > points[0].begin]
    slips = tuning.chain_slips(clock, halved, divided, RATIO) if divided.size >= 4 else np.array([0.0])
    vreg, current = plot.vector("v(vreg)"), plot.vector("i(vring)")
    for point in points:
        point.frequency, (first, last) = tuning.mean_frequency(clock, point.begin + point.settle, point.end)
        if math.isnan(point.frequency):
            continue
        # Both ends are interpolated. The samples inside alone miss up to a step at each end and read
        # vreg low by as much as 1.5 % in a two-period window.
        point.vreg = measure.window_mean(time, vreg, first, last)
        point.current = measure.window_mean(time, current, first, last)
        # a slip up to two divided periods after the point still belongs to it
        late = point.end + 2 * RATIO / point.frequency
        point.divider_ok = divided.size >= 4 and not np.any((slips >= point.begin) & (slips <= late))
    return points


def step_for(frequency):
    return 1 / (STEPS_PER_CYCLE * frequency)


def label(target):
    return f"{target / 1e9:.1f}".replace(".", "g")


# runs

def band_schedule(setup, bands, levels, estimate=None):
    """Levels in rising order, so vreg never has to fall, and the bands snake up and down so a level
    changes in the band that just ran."""
    schedule = []
    for index, level in enumerate(levels):
        order = bands if index % 2 == 0 else bands[::-1]
        for position, band in enumerate(order):
            frequency = estimate(band, level) if estimate else None
            schedule.append((band, level, segment(setup, band, level, position == 0 and index > 0, frequency)))
    return schedule


def fastest_frequency(setup):
    """The saturated ring's frequency estimate, for the step of a run that holds it."""
    return end_estimate(setup, FASTEST_GHZ, (15.0, 15.0))


def drift_frequency(setup, other, tops):
    """The step's frequency for the picked bands at the other temperature end, from each band's
    frequency at 0.45 V here."""
    return max(tops) * (DRIFT_COLDER if other < setup["temp"] else DRIFT_HOTTER)


def known_faster(points, point):
    """The lowest frequency read at a point that runs faster than point, in the same or a higher band
    at the same or a higher vctrl. None when no such point was read."""
    faster = [other.frequency for other in points if not math.isnan(other.frequency)
              and other.band >= point.band and other.vctrl >= point.vctrl
              and (other.band, other.vctrl) != (point.band, point.vctrl)]
    return min(faster, default=None)


def segment_frequency(setup, band, vctrl):
    """A pessimistic (low) estimate of the ring's frequency, for run lengths."""
    return SLOWEST_GHZ.get(setup["name"], 0.8) * 1e9 * 1.13 ** band * (vctrl / 0.25) ** 1.2


def segment(setup, band, vctrl, after_level_change, frequency=None, level_settle_ns=LEVEL_SETTLE_NS):
    """(length, settle): a settle of a period or so, then at least two periods and a half at a
    pessimistic frequency estimate."""
    frequency = frequency or segment_frequency(setup, band, vctrl)
    settle = SETTLE_NS * 1e-9 + 0.8 / frequency + (level_settle_ns * 1e-9 if after_level_change else 0.0)
    return settle + 2.5 / frequency, settle


def sweep_runs(setup, runs, temperature=None):
    """Start each (name, schedule, step, first band, first vctrl) side by side, then read every point."""
    started = []
    for name, schedule, step in runs:
        voltages = start_point(setup, f"{name}_op", schedule[0][0], schedule[0][1], temperature)
        text, points, tstop = transient_deck(setup, name, schedule, step, voltages, temperature)
        started.append((start(setup, name, text), points, tstop, step))
    found = []
    for run, points, tstop, step in started:
        plot = finish(setup, run, tstop)
        check_temperature(setup, run[0], temperature)
        read_points(setup, plot, points)
        fastest = max((point.frequency for point in points if not math.isnan(point.frequency)), default=0.0)
        if fastest:
            setup["steps_per_cycle"] = min(setup.get("steps_per_cycle", math.inf), 1 / (fastest * step))
        found += points

    # Points whose segment was too short for the ring, again with twice the time. The step is sized
    # for the slowest point read that must run faster than them, not for the runs they came from.
    short = [(point, step) for _, points, _, step in started for point in points if math.isnan(point.frequency)]
    if short:
        setup["patched"] = setup.get("patched", 0) + len(short)
        bounds = [known_faster(found, point) for point, _ in short]
        step = min(step_for(bound) if bound else step for (_, step), bound in zip(short, bounds))
        short = sorted((point for point, _ in short), key=lambda point: (point.vctrl, point.band))
        schedule = []
        for point in short:
            length, settle = segment(setup, point.band, point.vctrl, True)
            schedule.append((point.band, point.vctrl, (2 * length, settle + length / 2)))
        # The dividers start again with this run, and their start goes unjudged, so the first point
        # runs long enough for that start and two judged divided periods. Without this lead-in the
        # patched points of the slowest bands saw three divided edges and read as miscounts.
        band, vctrl, (length, settle) = schedule[0]
        lead_in = (tuning.START_INTERVALS + 2) * RATIO / segment_frequency(setup, band, vctrl)
        schedule[0] = (band, vctrl, (length + lead_in, settle + lead_in))
        name = f"{started[0][0][0]}_patch"
        voltages = start_point(setup, f"{name}_op", schedule[0][0], schedule[0][1], temperature)
        text, points, tstop = transient_deck(setup, name, schedule, step, voltages, temperature)
        plot = finish(setup, start(setup, name, text), tstop)
        check_temperature(setup, name, temperature)
        read_points(setup, plot, points)
        for old, new in zip(short, points):
            old.frequency, old.vreg, old.current, old.divider_ok = new.frequency, new.vreg, new.current, new.divider_ok
        fastest = max((point.frequency for point in points if not math.isnan(point.frequency)), default=0.0)
        if fastest:
            setup["steps_per_cycle"] = min(setup.get("steps_per_cycle", math.inf), 1 / (fastest * step))
    return found


def check_temperature(setup, name, temperature):
    """ngspice states the temperature it ran at, which shows whether a deck's own .temp took effect."""
    wanted = setup["temp"] if temperature is None else temperature
    log = (setup["folder"] / f"{name}.log").read_text(errors="replace")
    stated = [float(value) for value in re.findall(r"Doing analysis at TEMP = ([-\d.eE+]+)", log)]
    if not stated or any(abs(value - wanted) > 1e-6 for value in stated):
        raise SimulationFailed(f"{name}: ran at {stated} C, not {wanted:g} C")


def divider_run(setup, saturated):
    """gyrel_div2 and gyrel_divn from a clock with real edges, stepped up from the saturated ring's
    frequency, each step 16 clock cycles. Returns (frequency, divides) for every step."""
    vdd = setup["vdd"]
    # the first two steps, below the ring's frequency, cover the dividers' start and are not judged
    frequencies = saturated * DIVIDER_STEP ** np.arange(-2, DIVIDER_STEPS)
    times, rises, time = [], [], 0.2e-9
    for frequency in frequencies:
        times.append(time)
        rises += list(time + np.arange(DIVIDER_CYCLES) / frequency)
        time += DIVIDER_CYCLES / frequency
    tstop = time + 0.1e-9
    points, edge = ["0", "0"], 0.2 / frequencies[-1]
    for index, rise in enumerate(rises):
        half = (rises[index + 1] - rise if index + 1 < len(rises) else 1 / frequencies[-1]) / 2
        for when, volts in ((rise, 0), (rise + edge, vdd), (rise + half, vdd), (rise + half + edge, 0)):
            points += [f"{when:.6e}", f"{volts:.4g}"]
    lines = header(setup, "divider") + [TRAP_DAMPING] + BENCH_INVERTER
    lines += [f"vsupply vdd 0 {vdd}", f"vclock clock_src 0 pwl({' '.join(points)})", "rclock clock_src clock_a 200",
              "xdrive1 clock_a clock_b vdd 0 bench_inverter", "xdrive2 clock_b clk_div vdd 0 bench_inverter",
              "xdiv2 clk_div div2_out vdd 0 gyrel_div2", "xdivn div2_out divsel2 divsel1 divsel0 fdiv vdd 0 gyrel_divn",
              "xload_fdiv fdiv fdiv_load vdd 0 bench_inverter"]
    lines += [f"cw_{net} {net} 0 {{1f*wire_scale}}" for net in ("clk_div", "div2_out", "fdiv", "divsel2", "divsel1", "divsel0")]
    lines += logic("divsel", RATIO // 2 - 4, vdd)
    lines += [f".ic v(vdd)={vdd:.6g}", transient(step_for(frequencies[-1]), tstop),
              ".save v(clk_div) v(div2_out) v(fdiv)", ".end"]
    return start(setup, "divider", "\n".join(lines) + "\n"), frequencies, times, tstop


def read_divider(setup, plot, frequencies, times):
    level = setup["vdd"] / 2
    clock = edges.crossings(plot.time, plot.vector("v(clk_div)"), level, "rise")
    halved = edges.crossings(plot.time, plot.vector("v(div2_out)"), level, "rise", required=False)
    divided = edges.crossings(plot.time, plot.vector("v(fdiv)"), level, "rise", required=False)
    slips = tuning.chain_slips(clock, halved, divided, RATIO) if divided.size >= 4 else np.array([0.0])
    ends = list(times[1:]) + [plot.time[-1]]
    found = []
    for frequency, begin, end in list(zip(frequencies, times, ends))[2:]:
        # a slip shows at the divided edges up to one divided period later
        late = end + RATIO / frequency
        found.append((frequency, not np.any((slips >= begin) & (slips <= late))))
    return found


# supply ripple

def ripple_run(setup, name, band, vctrl, target):
    """Start a run with vctrl held and the ripple on vdd, at this corner's own temperature."""
    vdd = setup["vdd"]
    start_time = 0.5e-9
    supply = f"dc {vdd} sin({vdd} {RIPPLE_VOLTS / 2:.6g} {RIPPLE_HZ:.6g} {start_time:.6g})"
    tstop = RIPPLE_SETTLE_NS * 1e-9 + RIPPLE_PERIODS / RIPPLE_HZ + 0.2e-9
    lines = circuit(setup, name, band, f"{vctrl:.6g}", supply=supply)
    lines += [f".ic v({node})={volts:.6g}" for node, volts in start_point(setup, f"{name}_op", band, vctrl).items()]
    lines += [transient(1 / (RIPPLE_STEPS_PER_CYCLE[target] * target), tstop), ".save v(clk_buf) v(clkout) v(vreg) v(vdd)",
              ".end"]
    return start(setup, name, "\n".join(lines) + "\n"), tstop


def read_ripple(setup, plot):
    time = plot.time
    begin = RIPPLE_SETTLE_NS * 1e-9
    end = begin + RIPPLE_PERIODS / RIPPLE_HZ
    level = setup["vdd"] / 2
    figures = {}
    for net in ("clk_buf", "clkout"):
        rises = edges.crossings(time, plot.vector(f"v({net})"), level, "rise", cubic=True)
        rises = rises[(rises >= begin) & (rises <= end)]
        if rises.size < 50:
            raise SimulationFailed(f"{net} has {rises.size} edges over the ripple periods")
        figures[net] = edges.tie_pp(rises)
        if net == "clk_buf":
            figures["frequency"] = (rises.size - 1) / (rises[-1] - rises[0])
            # each period on its own, to show whether the start has settled: a run still settling
            # reads differently in its two periods, and its figure over both holds the drift too
            bounds = begin + np.arange(RIPPLE_PERIODS + 1) / RIPPLE_HZ
            figures["periods"] = [edges.tie_pp(rises[(rises >= low) & (rises <= high)])
                                  for low, high in zip(bounds, bounds[1:])]
    inside = (time >= begin) & (time <= end)
    supply = tuning.tone_amplitude(time[inside], plot.vector("v(vdd)")[inside], RIPPLE_HZ)
    regulated = tuning.tone_amplitude(time[inside], plot.vector("v(vreg)")[inside], RIPPLE_HZ)
    figures["rejection_db"] = 20 * math.log10(regulated / supply)
    return figures


def ripple_lock(curve, target):
    """(vctrl, S) for a ripple run in one band: the vreg at which the band's measured points reach
    target, over the regulator's gain of 1.25, and there the ring's frequency change per volt of vreg
    as a share of target.

    The band runs read each point 0.2 to 1.2 ns after a step, with vreg still 2 to 6 mV over its
    settled value near the lock points at tt. A lock solved on vctrl put the ring 1.0 to 1.5 % under
    target. The frequency against the vreg read with it does not depend on that settling, and settled
    vreg sits within about 1 mV of 1.25 vctrl there.
    """
    vregs = [point.vreg for point in curve]
    frequencies = [point.frequency for point in curve]
    vreg = tuning.vctrl_for(vregs, frequencies, target)
    return vreg / 1.25, tuning.slope_at(vregs, frequencies, vreg) / target


def ripple_figures(results, locks):
    """The printed figures of the ripple runs, each target's own and the worst of both."""
    figures = {}
    for target, result in results.items():
        name = label(target)
        figures[f"tie_pp_{name}_ps"] = result["clk_buf"] * 1e12
        figures[f"tie_pp_clkout_{name}_ps"] = result["clkout"] * 1e12
        figures[f"ring_{name}_ghz"] = result["frequency"] / 1e9
        figures[f"ring_error_{name}_pct"] = 100 * (result["frequency"] / target - 1)
        first, *_, last = result["periods"]
        figures[f"tie_first_period_{name}_ps"] = first * 1e12
        figures[f"tie_last_period_{name}_ps"] = last * 1e12
        figures[f"ripple_vctrl_{name}_mv"] = locks[target][0] * 1e3
        figures[f"s_{name}_per_v"] = locks[target][1]
        figures[f"vreg_ripple_{name}_db"] = result["rejection_db"]
    figures["tie_pp_ps"] = max(result["clk_buf"] for result in results.values()) * 1e12
    figures["tie_pp_clkout_ps"] = max(result["clkout"] for result in results.values()) * 1e12
    figures["ripple_steps_per_cycle_min"] = min(RIPPLE_STEPS_PER_CYCLE[target] * target / result["frequency"]
                                                for target, result in results.items())
    return figures


# regulation error, read settled

class Hold:
    def __init__(self, band, vctrl, begin, end, direction, temperature):
        self.band, self.vctrl, self.begin, self.end = band, vctrl, begin, end
        self.direction, self.temperature = direction, temperature
        self.vreg = self.overshoot = self.frequency = self.step = float("nan")

    @property
    def error(self):
        return self.vreg - 1.25 * self.vctrl


def clamped(vctrl):
    return min(max(vctrl, LEVELS[0]), LEVELS[-1])


def settled_levels(spans, band):
    """The levels of one band's settled runs here and at the other end. spans holds (band, lock here,
    lock at the other end) for each target. Here the run holds both ends of each span in the band,
    there the other end's locks."""
    here, there = set(), set()
    for picked_band, lock, other_lock in spans:
        if picked_band == band:
            here |= {round(clamped(lock), 4), round(clamped(other_lock), 4)}
            there.add(round(clamped(other_lock), 4))
    return sorted(here), sorted(there)


def hold_length(setup, table, temperature):
    """A hold from a (-40 C, 125 C) table at the run's temperature end; an unknown corner takes the
    longest."""
    cold, hot = table.get(setup["name"], tuple(max(holds) for holds in zip(*table.values())))
    return (cold if temperature < np.mean(TEMPERATURE_ENDS) else hot) * 1e-9


def settled_run(setup, name, band, levels, curve, temperature=None):
    """Start a run that holds vctrl at each level in rising order with the band's ring running. It
    starts from the operating point with the ring as a resistor that draws what the sweep measured at
    the first level, so that level settles quickly."""
    volts = [point.vctrl for point in curve]
    vreg = np.interp(levels[0], volts, [point.vreg for point in curve])
    current = np.interp(levels[0], volts, [point.current for point in curve])
    voltages = start_point(setup, f"{name}_op", band, levels[0], temperature, vreg / current)

    holds, time, previous = [], START_NS * 1e-9, None
    temperature_here = setup["temp"] if temperature is None else temperature
    for level in levels:
        length = hold_length(setup, FIRST_HOLD_NS if previous is None else STEP_HOLD_NS, temperature_here)
        direction = 0 if previous is None else int(np.sign(level - previous))
        holds.append(Hold(band, level, time, time + length, direction, temperature_here))
        time, previous = time + length, level
    schedule = [(0.0, levels[0])] + [(before.end, hold.vctrl) for before, hold in zip(holds, holds[1:])]

    # The sweep read each point with vreg still moving, so its frequency at a level can be under the
    # settled ring's. Against the vreg read with it, it does not depend on that, and there it is read
    # at the most that the row allows over 1.25 vctrl.
    vregs, frequencies = [point.vreg for point in curve], [point.frequency for point in curve]
    step = step_for(max(tuning.frequency_at(vregs, frequencies, 1.25 * level + ROW_ERROR) for level in levels))
    for hold in holds:
        hold.step = step
    lines = circuit(setup, name, band, schedule, temperature)
    lines += [f".ic v({node})={volts:.6g}" for node, volts in voltages.items()]
    lines += [transient(step, time), ".save v(clk_div) v(vreg)", ".end"]
    return (start(setup, name, "\n".join(lines) + "\n"), temperature, time), holds


def read_hold(time, vreg, clock, hold, window=SETTLED_WINDOW_NS * 1e-9):
    """Fill in one hold from its run: vreg over the last whole ring periods (an even count, at least
    window long) before its end, which must agree with the same count of periods before them, and
    the largest excursion of vreg past that value, in the step's direction, in two-period means
    after the step."""
    inside = clock[(clock >= hold.begin) & (clock <= hold.end)]
    if inside.size < 5:
        raise SimulationFailed(f"band {hold.band} at {hold.vctrl:.4f} V: {inside.size} ring edges in the hold")
    count = math.ceil(window * (inside.size - 1) / (inside[-1] - inside[0]))
    count += count % 2
    if inside.size < 2 * count + 1:
        raise SimulationFailed(f"band {hold.band} at {hold.vctrl:.4f} V: {inside.size - 1} ring periods in the hold")
    first, middle, last = inside[-1 - 2 * count], inside[-1 - count], inside[-1]
    hold.vreg = measure.window_mean(time, vreg, middle, last)
    before = measure.window_mean(time, vreg, first, middle)
    if abs(hold.vreg - before) > SETTLED_AGREE:
        raise SimulationFailed(f"band {hold.band} at {hold.vctrl:.4f} V, {hold.temperature:g} C: vreg moved "
                               f"{(hold.vreg - before) * 1e3:.2f} mV between the last two windows of its hold")
    hold.frequency = count / (last - middle)
    hold.overshoot = 0.0
    if hold.direction:
        means = [measure.window_mean(time, vreg, low, high) for low, high in zip(inside, inside[2:]) if high <= middle]
        hold.overshoot = max([0.0] + [hold.direction * (mean - hold.vreg) for mean in means])
    return hold


def read_settled(setup, plot, holds):
    clock = edges.crossings(plot.time, plot.vector("v(clk_div)"), setup["vdd"] / 2, "rise", required=False)
    vreg = plot.vector("v(vreg)")
    return [read_hold(plot.time, vreg, clock, hold) for hold in holds]


def settled_figures(holds):
    """The worst static error of the holds with its point, the largest overshoot, and the fewest steps
    a cycle of any hold."""
    worst = max(holds, key=lambda hold: abs(hold.error))
    return {"reg_error_mv": abs(worst.error) * 1e3, "reg_error_signed_mv": worst.error * 1e3,
            "reg_error_band": worst.band, "reg_error_vctrl_mv": worst.vctrl * 1e3,
            "reg_error_temp_c": worst.temperature,
            "reg_overshoot_mv": max(hold.overshoot for hold in holds) * 1e3,
            "settled_steps_per_cycle_min": min(1 / (hold.frequency * hold.step) for hold in holds)}


# regulator loop

REGULATOR_PROBE = "gyrel_reg_probe"


def probe_regulator(netlist):
    """A copy of gyrel_reg whose feedback device takes its gate from feedback_gate, a port for the
    loop-gain injection."""
    text = Path(netlist).read_text()
    body = re.search(r"(?ims)^\.subckt\s+gyrel_reg\b(.*?)^\.ends", text)
    if not body:
        raise SimulationFailed(f"{netlist} has no gyrel_reg")
    lines = body[0].splitlines()
    found = 0
    for index, line in enumerate(lines):
        words = line.split()
        if index == 0:
            lines[0] = line.replace("gyrel_reg", REGULATOR_PROBE, 1) + " feedback_gate"
        elif words and words[0].upper() == "NNFB":
            if words[2] != "feedback":
                raise SimulationFailed("gyrel_reg: NNFB's gate is not on feedback")
            words[2] = "feedback_gate"
            lines[index] = " ".join(words)
            found += 1
    if found != 1:
        raise SimulationFailed("gyrel_reg has no single feedback device NNFB")
    return "\n".join(lines)


def regulator_deck(setup, name, cases):
    """.ac of the regulator with the ring as its measured incremental load, for each case
    (band, vctrl, vreg, current, conductance, capacitance): voltage and current injection at the
    feedback device's gate, then vdd to vreg with the loop closed."""
    vdd = setup["vdd"]
    lines = header(setup, name) + [probe_regulator(setup["netlist"])]
    lines += ["xbias en hold presel1 presel0 pre5 pre4 pre3 pre2 pre1 pre0 span_on ibias_reg ibias_amp ibleed vctrl vpre vdd 0 gyrel_bias",
              "xptat en span_on ibias_cp vpre vdd 0 gyrel_ptat",
              f"xreg vctrl vreg ibias_reg ibleed band2 band1 band0 en vdd 0 feedback_gate {REGULATOR_PROBE}",
              "vinject xreg.feedback feedback_gate dc 0 ac {vac}", "iinject 0 feedback_gate dc 0 ac {iac}",
              "rload_cp ibias_cp 0 80k", "rload_amp ibias_amp 0 80k",
              "rring vreg ring_thevenin {1/gring}", "vring ring_thevenin 0 {vthevenin}", "cring vreg 0 {cring}",
              "vsupply vdd 0 dc {vdd} ac {sac}", "vbench_ctrl vctrl 0 {vc}", ".options rshunt=1e10"]
    lines += [f"cw_{net} {net} 0 {{1f*wire_scale}}" for net in ("vctrl", "vpre", "span_on", "ibias_cp", "ibias_amp", "ibias_reg",
                                                                 "ibleed", "vreg", "band2", "band1", "band0", "hold",
                                                                 "presel1", "presel0", "en")]
    for bit in range(3):
        lines += [f"vband{bit} band{bit}_src 0 {{vdd*bit{bit}}}", f"rband{bit} band{bit}_src band{bit} 1k"]
    lines += logic("presel", 1, vdd) + logic("pre", 0, vdd) + logic("hold", 0, vdd) + logic("en", 1, vdd)
    band, vctrl, vreg, current, conductance, capacitance = cases[0]
    lines += [f".param vdd={vdd:.6g} vac=0 iac=0 sac=0 vc={vctrl:.6g} gring={conductance:.6g} "
              f"vthevenin={vreg - current / conductance:.6g} cring={capacitance:.6g} "
              + " ".join(f"bit{bit}={(band >> bit) & 1}" for bit in range(3))]
    control = [".control", "set wr_singlescale", "set wr_vecnames"]
    for index, (band, vctrl, vreg, current, conductance, capacitance) in enumerate(cases):
        control += [f"alterparam vc={vctrl:.6g}", f"alterparam gring={conductance:.6g}",
                    f"alterparam vthevenin={vreg - current / conductance:.6g}", f"alterparam cring={capacitance:.6g}"]
        control += [f"alterparam bit{bit}={(band >> bit) & 1}" for bit in range(3)]
        for kind, settings in (("v", (1, 0, 0)), ("i", (0, 1, 0)), ("s", (0, 0, 1))):
            control += [f"alterparam vac={settings[0]}", f"alterparam iac={settings[1]}", f"alterparam sac={settings[2]}",
                        "reset", f"ac dec {AC_POINTS} {AC_START:g} {AC_STOP:g}",
                        f"wrdata {name}_{index}_{kind}.txt v(xreg.feedback) v(feedback_gate) i(vinject) v(vreg)"]
        control += ["op", f"wrdata {name}_{index}_op.txt v(vreg) v(xreg.pass_gate) v(xreg.mirror)"]
    # ngspice -r leaves no raw file behind a control block, so the block writes its own for the run check
    control += [f"write {name}_ac.raw v(vreg)", ".endc"]
    return "\n".join(lines + control + [".end"]) + "\n"


def read_ac(path):
    if not path.exists():
        raise SimulationFailed(f"{path.name}: the .ac wrote nothing")
    table = np.loadtxt(path, skiprows=1)
    if table.ndim != 2 or table.shape[1] != 9 or table.shape[0] < 10:
        raise SimulationFailed(f"{path.name}: unexpected .ac table of shape {table.shape}")
    values = table[:, 1::2] + 1j * table[:, 2::2]
    return table[:, 0], values


def regulator_figures(setup, name, cases):
    _, process = start(setup, name, regulator_deck(setup, name, cases))
    _, status, usage = os.wait4(process.pid, 0)
    setup["cpu_s"][name] = usage.ru_utime
    folder = setup["folder"]
    check_run(name, os.waitstatus_to_exitcode(status), folder / f"{name}.log", folder / f"{name}_ac.raw")
    results = []
    for index, case in enumerate(cases):
        frequencies, voltage = read_ac(setup["folder"] / f"{name}_{index}_v.txt")
        _, current = read_ac(setup["folder"] / f"{name}_{index}_i.txt")
        _, supply = read_ac(setup["folder"] / f"{name}_{index}_s.txt")
        tv = -voltage[:, 0] / voltage[:, 1]
        ti = -current[:, 2] / (1 + current[:, 2])
        margin, crossover = tuning.phase_margin(frequencies, tuning.loop_gain(tv, ti))
        rejection = tuning.response_at(frequencies, supply[:, 3], 100e6)
        results.append((case, margin, crossover, rejection))
    return results


def incremental_loads(curve):
    """(band, vctrl, vreg, current, conductance, capacitance) at each point of one band's curve.

    The conductance is the slope of the ring's mean current against mean vreg. The capacitance is
    the ring's switched capacitance I / (f vreg), which is under 1 % of the regulator's own.
    """
    vreg = np.array([point.vreg for point in curve])
    current = np.array([point.current for point in curve])
    cases = []
    for point in curve:
        fit, _ = tuning._local_fit(vreg, current, point.vreg)
        conductance = float(np.polyval(np.polyder(fit), point.vreg))
        cases.append((point.band, point.vctrl, point.vreg, point.current, conductance,
                      point.current / (point.frequency * point.vreg)))
    return cases


def main():
    setup = corner()
    scale = preset_scale(setup)
    low, middle, high = (preset * scale for preset in PRESETS)
    other = TEMPERATURE_ENDS[1] if setup["temp"] < np.mean(TEMPERATURE_ENDS) else TEMPERATURE_ENDS[0]
    volts = np.array(LEVELS)
    figures = {}
    try:
        # every band at this temperature, and the ring with vreg saturated at the end of the top group
        runs = []
        for number, bands in enumerate(BAND_GROUPS):
            schedule = band_schedule(setup, bands, LEVELS)
            top = band_top(setup, max(bands))
            if number == len(BAND_GROUPS) - 1:
                schedule.append((7, setup["vdd"], segment(setup, 7, 0.45, True)))
                top = fastest_frequency(setup)
            runs.append((f"bands{number}", schedule, step_for(top)))
        points = sweep_runs(setup, runs)
        saturated = points.pop()
        curves = {band: sorted((point for point in points if point.band == band), key=lambda point: point.vctrl)
                  for band in range(8)}

        usable = [point for point in points if point.divider_ok and not math.isnan(point.frequency)]
        if not usable:
            raise SimulationFailed("no point ran with the divider counting right")
        figures["fmin_ghz"] = min(point.frequency for point in usable) / 1e9
        figures["fmax_ghz"] = max(point.frequency for point in usable) / 1e9
        ends = [[curves[band][end].frequency if curves[band][end].divider_ok else float("nan") for band in range(8)]
                for end in (0, -1)]
        figures["overlap_pct"] = tuning.overlap_pct(*ends)
        figures["divider_failures"] = sum(1 for point in points if not point.divider_ok)
        for band in range(8):
            for point in curves[band]:
                figures[f"band{band}_{point.vctrl * 1e3:.0f}mv_ghz"] = point.frequency / 1e9

        # lock points of the bands that the search picks
        middles = [tuning.frequency_at(volts, [point.frequency for point in curves[band]], middle) for band in range(8)]
        picked, ripple_locks = {}, {}
        for target in TARGETS:
            name = label(target)
            band = tuning.pick_band(middles, target)
            frequencies = [point.frequency for point in curves[band]]
            lock = tuning.vctrl_for(volts, frequencies, target)
            slope = tuning.slope_at(volts, frequencies, lock)
            secant = tuning.secant(volts, frequencies, low, high)
            picked[target] = (band, lock)
            ripple_locks[target] = ripple_lock(curves[band], target)
            figures[f"band_{name}"] = band
            figures[f"vctrl_{name}_mv"] = lock * 1e3
            figures[f"kvco_secant_{name}_ghz_per_v"] = secant / 1e9
            figures[f"kvco_slope_{name}_ghz_per_v"] = slope / 1e9
            figures[f"kvco_ratio_{name}"] = secant / slope
        print_figures(figures)
        figures = {}

        # ripple runs at the lock points, beside the drift, divider and regulator runs
        ripples = {target: ripple_run(setup, f"ripple_{label(target)}", band, ripple_locks[target][0], target)
                   for target, (band, _) in picked.items()}

        # the picked bands at the other temperature end, beside the divider from a source
        bands = sorted({band for band, _ in picked.values()})
        measured = {band: [point.frequency for point in curves[band]] for band in bands}
        drift = band_schedule(setup, bands, LEVELS,
                              lambda band, level: tuning.frequency_at(volts, measured[band], level) / DRIFT_FACTOR)
        fastest = drift_frequency(setup, other, [measured[band][-1] for band in bands])
        divider, frequencies, times, tstop = divider_run(setup, saturated.frequency)
        drifted = sweep_runs(setup, [("drift", drift, step_for(fastest))], other)
        for point in drifted:
            point.other = True
        steps = read_divider(setup, finish(setup, divider, tstop), frequencies, times)

        needed, spans, unsettled = [], [], []
        drift_curves = {band: sorted((point for point in drifted if point.band == band), key=lambda point: point.vctrl)
                        for band in bands}
        for target, (band, lock) in picked.items():
            curve = drift_curves[band]
            if not all(point.divider_ok for point in curve):
                raise SimulationFailed(f"the divider miscounts in band {band} at {other:g} C, or the ring stopped")
            other_lock = tuning.vctrl_for(volts, [point.frequency for point in curve], target)
            needed.append(other_lock)
            spans.append((band, lock, other_lock))
            figures[f"vctrl_{label(target)}_other_temp_mv"] = other_lock * 1e3

            # the sweep's own reading of the span, a period or so after each step
            span = sorted((clamped(lock), clamped(other_lock)))
            inside = [vctrl for vctrl in volts if span[0] <= vctrl <= span[1]]
            for source, at, temperature in ((curves[band], span + inside, setup["temp"]), (curve, [other_lock], other)):
                error = np.array([point.vreg - 1.25 * point.vctrl for point in source])
                unsettled += [(float(np.interp(vctrl, volts, error)), band, vctrl, temperature) for vctrl in at]
        figures["band_drift_margin_mv"] = tuning.window_margin_mv(needed)
        worst = max(unsettled, key=lambda read: abs(read[0]))
        figures["reg_error_unsettled_mv"] = abs(worst[0]) * 1e3
        figures["reg_error_unsettled_band"] = worst[1]
        figures["reg_error_unsettled_vctrl_mv"] = worst[2] * 1e3
        figures["reg_error_unsettled_temp_c"] = worst[3]

        # regulation settled over the same spans, read after the ripple runs
        settled = []
        for band in bands:
            here, there = settled_levels(spans, band)
            settled.append(settled_run(setup, f"settled{band}", band, here, curves[band]))
            settled.append(settled_run(setup, f"settled{band}_other", band, there, drift_curves[band], other))

        # divider margin over the ring with the regulator saturated
        if not saturated.divider_ok:
            raise SimulationFailed(f"the divider miscounts the saturated ring at {saturated.frequency / 1e9:.2f} GHz")
        good = [frequency for frequency, divides in steps if divides]
        if not steps[0][1]:
            figures["divider_margin_pct"] = -100.0
        else:
            first_bad = next((index for index, (_, divides) in enumerate(steps) if not divides), len(steps))
            figures["divider_margin_pct"] = 100 * (steps[first_bad - 1][0] / saturated.frequency - 1)
        figures["ring_saturated_ghz"] = saturated.frequency / 1e9
        figures["vreg_saturated_v"] = saturated.vreg
        figures["divider_tested_ghz"] = max(good, default=0.0) / 1e9

        # regulator loop and rejection with the ring as its incremental load
        cases = [case for band in range(8) for case in incremental_loads(curves[band])]
        results = regulator_figures(setup, "regulator", cases)
        worst = min(results, key=lambda result: result[1])
        figures["reg_pm_min_deg"] = worst[1]
        figures["reg_pm_min_band"] = worst[0][0]
        figures["reg_pm_min_vctrl_mv"] = worst[0][1] * 1e3
        figures["reg_crossover_min_ghz"] = min(result[2] for result in results) / 1e9
        figures["reg_crossover_max_ghz"] = max(result[2] for result in results) / 1e9
        at_lock = []
        for band, lock in picked.values():
            rows = [result for result in results if result[0][0] == band]
            at_lock.append(float(np.interp(lock, [row[0][1] for row in rows], [row[3] for row in rows])))
        figures["reg_rejection_100mhz_db"] = max(at_lock)
        figures["reg_rejection_worst_db"] = max(result[3] for result in results)
        figures["ring_conductance_ratio_min"] = min(case[4] * case[2] / case[3] for case in cases)
        figures["ring_conductance_ratio_max"] = max(case[4] * case[2] / case[3] for case in cases)
        figures["steps_per_cycle_min"] = setup["steps_per_cycle"]
        figures["patched_points"] = setup.get("patched", 0)

        # supply-induced TIE
        results = {}
        for target, (started, tstop) in ripples.items():
            results[target] = read_ripple(setup, finish(setup, started, tstop))
            check_temperature(setup, started[0], None)
        figures.update(ripple_figures(results, ripple_locks))

        holds = []
        for (started, temperature, tstop), run_holds in settled:
            plot = finish(setup, started, tstop)
            check_temperature(setup, started[0], temperature)
            holds += read_settled(setup, plot, run_holds)
        figures.update(settled_figures(holds))
    except (SimulationFailed, rawfile.RawFileError, ValueError) as error:
        print_figures(figures)
        print(f"vco: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    write_csv(setup, points + drifted, other)
    for name, seconds in setup["cpu_s"].items():
        print(f"{name}_cpu_s = {seconds:.0f}")
    print(f"cpu_s = {sum(setup['cpu_s'].values()):.0f}")
    return 0


def write_csv(setup, points, other):
    path = setup["folder"] / f"tuning_{setup['name']}_{setup['temp']:g}.csv"
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "temp_c", "run_temp_c", "band", "vctrl_v", "frequency_ghz", "vreg_v", "ring_ma",
                         "divider_ok"])
        for point in points:
            temperature = other if point.other else setup["temp"]
            writer.writerow([setup["name"], f"{temperature:g}", f"{setup['temp']:g}", point.band, f"{point.vctrl:.4f}",
                             f"{point.frequency / 1e9:.5f}", f"{point.vreg:.5f}", f"{point.current * 1e3:.4f}",
                             int(point.divider_ok)])


if __name__ == "__main__":
    sys.exit(main())
