#!/usr/bin/env python3
"""Pump bench: currents into a held vctrl with the servo settled and no offsets, and the servo's settling."""

import re
import sys

import numpy as np

from bench import BENCH_INVERTER, FREF, SimulationFailed, finish, print_figures, pwl, pwl_clock, simulate, start
from bench import corner as read_corner
from gyrel import pump, rawfile

PERIOD = 1 / FREF

CONTROL_RANGE = (0.25, 0.35, 0.45)
TRIMMED_CODES = (14, 23, 43)
END_CODES = (1, 127)
PULSED_CODE = 23
POINTS = [(vctrl, code) for vctrl in CONTROL_RANGE for code in TRIMMED_CODES]
MIDDLE = (0.35, PULSED_CODE)

# idle power-up
EN_AT = 1e-9
IDLE_STOP = 110e-9
IDLE_STOP_OTHERS = 50e-9
IDLE_STEP = 200e-12
SERVO_TOLERANCE = 1e-3

# Quasi-static reading. Each case starts from its own operating point in idle, which is the state
# the servo settles to (the hold capacitor is open in DC), so no case needs an idle transient of
# its own. The PFD then holds up or dn on, and the current is read once the switching nodes have
# settled, long before the hold capacitor droops (about 10 uV a ns). These runs use gear: trap
# rings from step to step in the held node's current, the other copies of a deck set the steps,
# and the same case then read up to 0.25 % apart, against 0.03 % with gear.
#
# After the edge the held current rings with a period of about 0.3 ns and a time constant of about
# 0.4 ns. At ss, 0.665 V, -40 C it is still 1.5 % off its later value at 0.8 ns and
# 0.2 % off at 1.4 ns, at tt 0.12 % off at 1.4 ns, and after that only the hold capacitor's droop of
# about 0.04 % a ns is left (10 ps steps to 4 ns). So we read from 1.4 to 2.0 ns, two periods of
# the ringing, with steps of at most 0.1 ns, which gives at least six samples. Two runs of the
# crossing, one at trtol 7 and one at trtol 1, then read every nominal case within 0.026 %, where
# the old window of 0.8 to 1.4 ns at 0.2 ns steps read up to 0.37 % from the second.
CP_EN_AT = 0.05e-9
EDGE_AT = 0.3e-9
HELD_STOP = 2.0e-9
READ_FROM = 1.4e-9
HELD_STEP = 0.1e-9

# At ss, 0.665 V, -40 C the nodes that only leakage holds (the PFD's stacks in reset) are weak, and
# both held decks of one seed found no operating point from the nominal idle state while a fifth
# of the others needed gmin stepping. With a 1 GOhm shunt (at most 0.67 nA a node) every held
# operating point there converged, all but 6 of 240 without gmin stepping.
HELD_SHUNT = 1e9

# A held run can still stop on "timestep too small" at the PFD's up edge, where ngspice accepts a
# step of about 11 ps and every later Newton step returns NaN. Such a run is repeated once with
# trtol = 3, which keeps the steps across the edge short, and the bench prints how many were
# (held_retries). trtol = 3 on every run would cost a fifth more iterations at every corner. A
# run without an operating point, any other failure, or a second stop ends the bench.
HELD_OPTIONS = "method=gear"
HELD_RETRY_OPTIONS = "method=gear trtol=3"

# Pulsed check. The servo only sees the off branch between pulses, and every pulse drives the
# off branch from the buffer instead, so lock-like periods can move the servo to a balance of
# their own. The train must bring the up gate to within PULSED_TOLERANCE a period of that
# balance over its last LAST_PERIODS, or the run fails. From the idle operating point the gate
# moves 0.2 mV in three periods and then stays within 10 uV (tt, 0.25 V), so eight are enough.
TRAIN = 8
LAST_PERIODS = 3
PULSED_TOLERANCE = 0.1e-3

# A widening of 1 ns is long against the 30 to 55 ps reset and the switching edges, and it ends
# before mid-period, which leaves the servo an idle gap. Charge is counted from 1.1 ns before
# each reference edge, so that a widened pulse falls inside its own period.
WIDTH = 1e-9
WINDOW = (-1.1e-9, PERIOD - 1.1e-9)

# Steps of 25 ps stop on "timestep too small" a few edges into the train at tt, and 10 ps does the
# same at ff, -40 C. 5 ps runs through at every corner.
PULSED_STEP = 5e-12

# One copy a deck. At ff, -40 C the operating point of two or more copies side by side does not
# converge although each copy alone does, and a single copy is cheaper at tt too (0.6 s against
# 3.8 s for four).
COPIES_PER_DECK = 1

WIRES = ("ref", "fb", "up", "upb", "dn", "dnb", "vout", "span_on", "ibias_cp", "ibias_amp", "vpre")


# decks

def step_source(name, rise, vdd, edge=20e-12):
    return f"v{name} {name}_src 0 pwl(0 0 {rise - edge / 2:.6e} 0 {rise + edge / 2:.6e} {vdd:.6g})"


def copy_lines(setup, tag, point, ref=None, fb=None, variant=None):
    """The PFD, pump and bias cell of one copy, the pump driving a held vctrl through a 0 V source.

    ref and fb are None (held low), a time for one rise that stays high, or a list of clock rises.
    """
    vdd = setup["vdd"]
    vctrl, code = point
    cp, bias, ptat = (("gyrel_cp", "gyrel_bias", "gyrel_ptat") if variant is None
                      else (f"gyrel_cp_{variant}", f"gyrel_bias_{variant}", f"gyrel_ptat_{variant}"))
    lines = []
    for bit in range(7):
        lines += [f"vicp{bit}__{tag} icp{bit}__{tag}_src 0 {vdd * ((code >> bit) & 1):.6g}",
                  f"ricp{bit}__{tag} icp{bit}__{tag}_src icp{bit}__{tag} 1k"]
    for net, rises in (("ref", ref), ("fb", fb)):
        name = f"{net}__{tag}"
        if rises is None:
            lines.append(f"v{name} {name}_src 0 0")
        elif np.isscalar(rises):
            lines.append(step_source(name, rises, vdd))
        else:
            lines.append(f"v{name} {name}_src 0 pwl({pwl_clock(rises, vdd, setup['tstop'])})")
        lines += [f"r{name} {name}_src {name}_a 200", f"x{name}_drv1 {name}_a {name}_b vdrv 0 bench_inverter",
                  f"x{name}_drv2 {name}_b {name} vdrv 0 bench_inverter"]
    codes = " ".join(f"icp{bit}__{tag}" for bit in range(6, -1, -1))
    lines += [f"xpfd__{tag} ref__{tag} fb__{tag} cp_en up__{tag} upb__{tag} dn__{tag} dnb__{tag} vdd 0 gyrel_pfd",
              f"xcp__{tag} up__{tag} upb__{tag} dn__{tag} dnb__{tag} ibias_cp__{tag} ibias_amp__{tag} {codes} vout__{tag} en vdd 0 {cp}",
              f"vsense__{tag} vout__{tag} vctrl__{tag} 0",
              f"vheld__{tag} vctrl__{tag} 0 {vctrl:.6g}",
              f"xbias__{tag} en hold presel1 presel0 pre5 pre4 pre3 pre2 pre1 pre0 span_on__{tag} ibias_reg__{tag} ibias_amp__{tag} ibleed__{tag} vctrl__{tag} vpre__{tag} vdd 0 {bias}",
              f"xptat__{tag} en span_on__{tag} ibias_cp__{tag} vpre__{tag} vdd 0 {ptat}",
              f"rreg__{tag} ibias_reg__{tag} 0 80k", f"rbleed__{tag} ibleed__{tag} 0 80k"]
    lines += [f"cw_{net}__{tag} {net}__{tag} 0 {{1f*wire_scale}}" for net in WIRES]
    return lines


def deck(setup, name, copies, variants, tstop, step, en_at=None, cp_en_at=None, initial=(), uic=False, saves=(),
         analysis=(), options="", shunt=1e10):
    """One deck of copies [(tag, point, ref, fb, variant)], with the variants' cells {name: text}.
    Without tstop it runs the analysis lines given instead of a transient."""
    vdd = setup["vdd"]
    setup["tstop"] = tstop
    lines = [f"Gyrel pump {name}", f'.include "{setup["header"]}"', f'.include "{setup["netlist"]}"']
    for variant in sorted({copy[4] for copy in copies if copy[4] is not None}):
        path = setup["folder"] / f"cells_{variant}.spice"
        path.write_text(variants[variant])
        lines.append(f'.include "{path}"')
    lines += [f"vsupply vdd 0 {vdd}", f"vdriver vdrv 0 {vdd}"]
    for net, at in (("en", en_at), ("cp_en", cp_en_at)):
        source = f"{vdd}" if at is None else f"pwl({pwl([(0.0, 0.0), (at, vdd)], 20e-12)})"
        if net == "cp_en" and at is None:
            source = "0"
        lines += [f"v{net} {net}_src 0 {source}", f"r{net} {net}_src {net} 1k"]
    lines += ["vhold hold 0 0", "vpresel1 presel1 0 0", f"vpresel0 presel0 0 {vdd}", "cw_en en 0 {1f*wire_scale}"]
    lines += [f"vpre{bit} pre{bit} 0 0" for bit in range(6)]
    lines += BENCH_INVERTER
    for tag, point, ref, fb, variant in copies:
        lines += copy_lines(setup, tag, point, ref, fb, variant)
    keyword = ".ic" if uic else ".nodeset"
    lines += [f"{keyword} v({node})={volts:.9g}" for node, volts in initial]
    # The default reltol loses Newton convergence on the en edge at long steps. At ff, -40 C the
    # idle operating point does not converge without rshunt (the half-size dummies' internal nodes
    # go singular), and 1e10 adds at most 74 pA at any node, so every corner gets it.
    lines.append(f".options reltol=1e-4 rshunt={shunt:g} {options}".strip())
    if tstop is not None:
        # A first step of 20 ps stopped some held runs at ff, -40 C on "timestep too small" at the
        # ref edge, and 1 ps runs them through at no extra cost.
        first = min(step, 1e-12)
        lines.append(f".tran {first:.4g} {tstop + 0.37 * step:.9g} 0 {step:.4g}" + (" uic" if uic else ""))
    lines += list(analysis)
    if saves:
        lines.append(".save " + " ".join(saves))
    lines.append(".end")
    return "\n".join(lines) + "\n"


# settled states

def copy_state(plot, tag, index=-1):
    """Node voltages of one copy at one sample, with the copy's tag replaced by {tag}."""
    state = {}
    marker = f"__{tag}"
    for variable in plot.variables[1:]:
        name = variable.strip().lower()
        name = name[2:-1] if name.startswith("v(") else name
        if name.startswith("i(") or "#" in name or marker not in name:
            continue
        state[name.replace(marker, "__{tag}")] = float(plot.vector(variable)[index])
    if "xcp__{tag}.vgp" not in state:
        raise SimulationFailed(f"the idle run saved no pump nodes of copy {tag}")
    return state


def for_copy(state, tag, skip=("vctrl__", "vout__", "icp")):
    return [(node.replace("{tag}", tag), volts) for node, volts in state.items() if not node.startswith(skip)]


# runs

def run_decks(setup, decks, retries=None):
    """Runs [(name, text, tstop)], two ngspice processes at a time, and returns the plots by name.
    A run named in retries {name: text} that stops on a too small timestep after its first time
    point is run again from that text, and counted in setup["held_retries"]. A run that finds no
    operating point with the 10 GOhm shunt is run again once with 1 GOhm, and counted in
    setup["op_retries"]."""
    queue, running, plots = list(decks), [], {}
    texts = {name: text for name, text, _ in decks}
    retries = retries or {}
    while queue or running:
        while queue and len(running) < 2:
            name, text, tstop = queue.pop(0)
            running.append((start(setup, name, text), tstop))
        started, tstop = running.pop(0)
        name = started[0]
        try:
            plots[name] = finish(setup, started, tstop)
        except SimulationFailed as error:
            if found_no_operating_point(str(error)) and SHUNT_FIRST in texts[name]:
                # With the PTAT cell beside the bias cell, the pulsed decks at ss, 0.665 V, -40 C and the
                # servo fault's at ff found no operating point with 10 GOhm and found it with 1 GOhm.
                print(f"# {name} found no operating point, run again with {SHUNT_RETRY}")
                setup["cpu_s"][f"{name}_no_op"] = setup["cpu_s"].pop(name)
                setup["op_retries"] = setup.get("op_retries", 0) + 1
                plots[name] = simulate(setup, name, texts[name].replace(SHUNT_FIRST, SHUNT_RETRY), tstop)
                continue
            if name not in retries or not stopped_on_timestep(str(error)):
                raise
            # The stopped run's message is not printed, because signoff voids a run that prints one.
            print(f"# {name} stopped on its timestep, run again with {HELD_RETRY_OPTIONS}")
            setup["cpu_s"][f"{name}_stopped"] = setup["cpu_s"].pop(name)
            setup["held_retries"] = setup.get("held_retries", 0) + 1
            plots[name] = simulate(setup, name, retries.pop(name), tstop)
    return plots


SHUNT_FIRST = "rshunt=1e+10"
SHUNT_RETRY = "rshunt=1e+09"


def found_no_operating_point(message):
    return "transient op failed" in message.lower()


def stopped_on_timestep(message):
    """A run stopped on its timestep partway, not one without an operating point or first time point."""
    message = message.lower()
    return "timestep too small" in message and not any(
        words in message for words in ("transient op failed", "initial timepoint", "operating point"))


def stage_cpu(setup, prefix):
    return sum(seconds for name, seconds in setup["cpu_s"].items() if name.startswith(prefix))


def power_up(setup, codes):
    """Idle power-up at the middle of the control range, one run a code: en rises, cp_en stays low,
    nothing switches. Returns the middle code's run and every code's end state.

    With en low the servo carries no current, so its load diode and the up gate float up to vdd.
    The runs start them there, the farthest they can be from balance. Only the middle code's run
    must show the settling. The others are shorter, and at ss, 0.665 V, -40 C code 1 ended 18 mV
    below balance with the off branch 130 mV low, from where its DC sweep found no operating point.
    The servo's balance does not depend on the code, so each end state takes every node but its
    own code bits' from the middle code's settled run.
    """
    vdd = setup["vdd"]
    decks = []
    for code in codes:
        tag, point = f"i{code}", (CONTROL_RANGE[1], code)
        initial = [("vdd", vdd), ("vdrv", vdd), (f"vctrl__{tag}", point[0]), (f"vout__{tag}", point[0]),
                   (f"xcp__{tag}.vgp", vdd), (f"xcp__{tag}.servomirror", vdd)]
        tstop = IDLE_STOP if point == MIDDLE else IDLE_STOP_OTHERS
        text = deck(setup, f"idle_{code}", [(tag, point, None, None, None)], {}, tstop, IDLE_STEP, en_at=EN_AT,
                    initial=initial, uic=True)
        decks.append((f"idle_{code}", text, tstop))
    plots = run_decks(setup, decks)
    settled = copy_state(plots[f"idle_{MIDDLE[1]}"], f"i{MIDDLE[1]}")
    states = {code: settled_start(copy_state(plots[f"idle_{code}"], f"i{code}"), settled) for code in codes}
    return plots[f"idle_{MIDDLE[1]}"], f"i{MIDDLE[1]}", states


# nets of one code bit in gyrel_cp
BIT_NODES = re.compile(r"\.(source|sink|foot|codeoff|codeon|nand)\d$")


def settled_start(own, settled):
    """A code's start for its DC sweep: its own code bits' nodes, every other node from the settled run."""
    missing = sorted(set(own) - set(settled))
    if missing:
        raise SimulationFailed(f"the settled idle run has no {', '.join(missing)}")
    return {node: own[node] if BIT_NODES.search(node) else settled[node] for node in own}


def idle_states(setup, starts):
    """Idle operating points at every vctrl of the control range for each code, each a DC sweep of
    vctrl out from the middle, so every solution starts from its neighbour's."""
    states = {}
    low, middle, high = CONTROL_RANGE
    for code, start_state in starts.items():
        tag, name = f"c{code}", f"sweep_{code}"
        sweeps = [f".dc vheld__{tag} {middle} {high + 1e-6} {(high - middle) / 2}",
                  f".dc vheld__{tag} {middle} {low - 1e-6} {(low - middle) / 2}"]
        # The sweeps carry the held decks' shunt. With the off switches' gate resistors, the sweeps
        # of codes 14 and 43 at ss, 0.665 V, -40 C lost their operating point on the way down to
        # 0.25 V with 10 GOhm, and converged directly with 1 GOhm.
        text = deck(setup, name, [(tag, (middle, code), None, None, None)], {}, None, None,
                    initial=for_copy(start_state, tag), analysis=sweeps, shunt=HELD_SHUNT)
        simulate(setup, name, text)
        for plot in rawfile.read(setup["folder"] / f"{name}.raw"):
            for vctrl in CONTROL_RANGE:
                near = np.flatnonzero(np.abs(plot.scale - vctrl) < 1e-5)
                if near.size:
                    states[(vctrl, code)] = copy_state(plot, tag, near[0])
    missing = [(vctrl, code) for vctrl in CONTROL_RANGE for code in starts if (vctrl, code) not in states]
    if missing:
        raise SimulationFailed(f"the idle sweeps gave no operating point at {missing}")
    return states


def servo_settle_ns(plot, tag):
    """Settling of the up gate from power-up; a gate still moving at the end reads the whole run."""
    try:
        settle = pump.settle_time(plot.time, plot.vector(f"xcp__{tag}.vgp"), EN_AT, SERVO_TOLERANCE)
    except ValueError as error:
        print(f"# servo not settled in {IDLE_STOP * 1e9:g} ns: {error}")
        return (IDLE_STOP - EN_AT) * 1e9
    return settle * 1e9


def quasi_static(setup, stage, cases, states, options=HELD_OPTIONS, repeated=None):
    """Up and down currents of every case [(label, variant, point)], each from its own idle operating
    point, in decks of COPIES_PER_DECK copies. Returns {label: (iup, idn)}. Runs made with options
    other than HELD_RETRY_OPTIONS are repeated with those once if they stop, and each repeated one
    adds (label, "up" or "down") to repeated."""
    copies = []
    for index, (label, variant, point) in enumerate(cases):
        copies.append((f"{stage[0]}{index}u", point, EDGE_AT, None, variant, label))
        copies.append((f"{stage[0]}{index}d", point, None, EDGE_AT, variant, label))
    decks, retries = [], {}
    for number, first in enumerate(range(0, len(copies), COPIES_PER_DECK)):
        chunk = copies[first:first + COPIES_PER_DECK]
        initial = [item for tag, point, *_ in chunk for item in for_copy(states[point], tag)]
        variants = {copy[4]: setup["variants"][copy[4]] for copy in chunk if copy[4] is not None}
        texts = [deck(setup, f"{stage}_{number}", [copy[:5] for copy in chunk], variants, HELD_STOP, HELD_STEP,
                      cp_en_at=CP_EN_AT, initial=initial, options=chosen, shunt=HELD_SHUNT,
                      saves=[f"i(vsense__{copy[0]})" for copy in chunk])
                 for chosen in (options, HELD_RETRY_OPTIONS)]
        decks.append((f"{stage}_{number}", texts[0], HELD_STOP))
        if options != HELD_RETRY_OPTIONS:
            retries[f"{stage}_{number}"] = texts[1]
    left = dict(retries)
    plots = run_decks(setup, decks, left)
    found = {}
    for number, first in enumerate(range(0, len(copies), COPIES_PER_DECK)):
        name = f"{stage}_{number}"
        plot = plots[name]
        for tag, _, _, _, _, label in copies[first:first + COPIES_PER_DECK]:
            if repeated is not None and name in retries and name not in left:
                repeated.add((label, "up" if tag.endswith("u") else "down"))
            current = pump.mean_current(plot.time, plot.vector(f"i(vsense__{tag})"), READ_FROM)
            iup, idn = found.get(label, (None, None))
            found[label] = (current, idn) if tag.endswith("u") else (iup, -current)
    return found


def report(label, point, iup, idn):
    print(f"# {label} at {point[0]:.3f} V, code {point[1]}: up {iup * 1e6:.3f} uA, down {idn * 1e6:.3f} uA, "
          f"{pump.mismatch_pct(iup, idn):+.2f} %")


def pulsed(setup, points, states, variant=None, label="pulsed"):
    """A lock-like train of TRAIN periods from each point's idle state, then a widened up and a
    widened down pulse. Returns {point: (iup, idn, lock charge, up gate drift a period)}."""
    rises = EDGE_AT + 0.7e-9 + np.arange(TRAIN + 4) * PERIOD
    ref, fb = rises.copy(), rises.copy()
    ref[TRAIN] -= WIDTH
    fb[TRAIN + 3] -= WIDTH
    tstop = rises[-1] + WINDOW[1] + 0.05e-9
    decks = []
    for index, point in enumerate(points):
        tag = f"p{index}"
        initial = for_copy(states[point], tag)
        variants = {variant: setup["variants"][variant]} if variant else {}
        text = deck(setup, f"{label}_{index}", [(tag, point, list(ref), list(fb), variant)], variants, tstop,
                    PULSED_STEP, cp_en_at=CP_EN_AT, initial=initial,
                    saves=[f"i(vsense__{tag})", f"v(xcp__{tag}.vgp)"])
        decks.append((f"{label}_{index}", text, tstop))
    plots = run_decks(setup, decks)
    found = {}
    for index, point in enumerate(points):
        plot, tag = plots[f"{label}_{index}"], f"p{index}"
        time, current = plot.time, plot.vector(f"i(vsense__{tag})")
        charges = [np.nan] + [pump.charge(time, current, rise + WINDOW[0], rise + WINDOW[1]) for rise in rises[1:]]
        lock = float(np.mean(charges[TRAIN - 2:TRAIN]))
        iup, idn = pump.pulse_currents(lock, charges[TRAIN], charges[TRAIN + 2], charges[TRAIN + 3], WIDTH)
        gate = np.interp(rises[:TRAIN] + WINDOW[0], time, plot.vector(f"xcp__{tag}.vgp"))
        drift = float(np.max(np.abs(np.diff(gate[-LAST_PERIODS - 1:]))))
        found[point] = (iup, idn, lock, drift)
        print(f"# {label} at {point[0]:.3f} V, code {point[1]}: up {iup * 1e6:.3f} uA, down {idn * 1e6:.3f} uA, "
              f"{pump.mismatch_pct(iup, idn):+.2f} %, lock-like charge {lock * 1e15:+.3f} fC, up gate "
              f"{gate[0] * 1e3:.1f} mV before the train and {gate[-1] * 1e3:.1f} mV after {TRAIN} periods, "
              f"moving {drift * 1e6:.0f} uV a period at the end")
    return found


def worst(values):
    return abs(pump.worst_mismatch_pct(values))


# shared by the pump benches

def settled_states(setup, codes):
    """Power-up at each code and the idle state of every point of the control range. Returns the
    middle code's power-up run, its tag and the states by point."""
    idle, tag, starts = power_up(setup, codes)
    states = idle_states(setup, starts)
    print(f"# stage idle: {stage_cpu(setup, 'idle') + stage_cpu(setup, 'sweep'):.0f} CPU s")
    return idle, tag, states


def nominal_currents(setup, points, states, stage="nominal", options=HELD_OPTIONS):
    """Quasi-static currents with no offsets at each point, printed. Returns {point: (iup, idn)}."""
    cases = [(f"{stage}_{index}", None, point) for index, point in enumerate(points)]
    found = quasi_static(setup, stage, cases, states, options=options)
    for label, _, point in cases:
        report(label, point, *found[label])
    print(f"# stage {stage}: {stage_cpu(setup, stage):.0f} CPU s")
    return {point: found[label] for label, _, point in cases}


def run_bench(name, measure):
    """Runs measure(setup), which returns the figures, at this corner and prints them; 1 on a failure."""
    setup = read_corner()
    setup["variants"] = {}
    try:
        figures = measure(setup)
    except (SimulationFailed, rawfile.RawFileError, ValueError, KeyError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    print(f"held_retries = {setup.get('held_retries', 0)}")
    print(f"op_retries = {setup.get('op_retries', 0)}")
    print(f"cpu_s = {sum(setup['cpu_s'].values()):.0f}")
    return 0


# the bench

def no_offsets(setup):
    figures = {}

    # idle power-up and the servo's settling, then the settled state of every point
    idle, tag, states = settled_states(setup, TRIMMED_CODES + END_CODES)
    figures["servo_settle_ns"] = servo_settle_ns(idle, tag)

    ends = [(CONTROL_RANGE[1], code) for code in END_CODES]
    nominal = nominal_currents(setup, POINTS + ends, states)
    trimmed = [nominal[point] for point in POINTS]

    lock_like = pulsed(setup, [(vctrl, PULSED_CODE) for vctrl in CONTROL_RANGE], states)
    print(f"# stage pulsed: {stage_cpu(setup, 'pulsed'):.0f} CPU s")
    unsettled = [point for point, values in lock_like.items() if values[3] > PULSED_TOLERANCE]
    if unsettled:
        raise SimulationFailed(f"pulsed balance not reached in {TRAIN} periods at "
                               f"{', '.join(f'{vctrl:.2f} V' for vctrl, _ in unsettled)}")
    figures["mismatch_pct"] = max(worst(trimmed), worst([values[:2] for values in lock_like.values()]))
    figures["mismatch_quasi_static_pct"] = worst(trimmed)
    figures["mismatch_pulsed_pct"] = worst([values[:2] for values in lock_like.values()])
    figures["mismatch_ends_pct"] = worst([nominal[point] for point in ends])
    middle = lock_like[MIDDLE]
    figures["lock_offset_ps"] = pump.balance_offset(middle[2], middle[0], middle[1]) * 1e12
    figures["iup_ua"], figures["idn_ua"] = middle[0] * 1e6, middle[1] * 1e6
    return figures


def main():
    return run_bench("pump", no_offsets)


if __name__ == "__main__":
    sys.exit(main())
