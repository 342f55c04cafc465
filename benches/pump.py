#!/usr/bin/env python3
"""Pump bench: currents into a held vctrl under real PFD pulses, with and without offsets."""

import re
import sys

import numpy as np

from bench import (BENCH_INVERTER, FREF, SimulationFailed, clock, corner, finish, print_figures, pwl, start)
from gyrel import pump, rawfile

PERIOD = 1 / FREF

# A widening of 1 ns is long against the 30 to 55 ps reset and the switching edges, so the
# charge that does not cancel between a widened and a lock-like period stays well under 1 % of
# I times the widening, and it ends before mid-period, which leaves the servo an idle gap.
WIDTH = 1e-9

# Charge is counted from 1.1 ns before each reference edge, so that a widened pulse, which starts
# 1 ns early, falls inside its own period.
WINDOW = (-1.1e-9, PERIOD - 1.1e-9)

TRAIN = 6
SETTLE_NS = 240.0
EN_AT_NS = 1.0
PULSED_STEP = 10e-12
IDLE_STEP = 100e-12
SERVO_TOLERANCE = 1e-3
OFFSET = 15e-3
SIGMA = 5e-3
SEEDS = (11, 23, 37, 41, 53, 67, 79, 83, 97, 101, 113, 127, 131, 149, 157, 163)

CONTROL_RANGE = (0.25, 0.35, 0.45)
TRIMMED_CODES = (14, 43)
END_CODES = (1, 127)

# lock codes and vctrl of the settling runs at each corner
LOCK_POINTS = {"tt": (0.3575, 23), "ss": (0.3338, 22), "ff": (0.3771, 29)}

WIRES = ("ref", "fb", "up", "upb", "dn", "dnb", "vout", "ibias_cp", "ibias_amp", "vpre", "en", "cp_en")


# offsets

# Devices that carry threshold offsets, by cell, with the sign pattern inside each group: the
# members of a group act the same way on the mismatch when their offsets follow the pattern
# (a pair or a mirror pulls against itself, parallel fingers pull together). Logic gates carry none.
GROUPS = {
    "cp": {
        "servo_pair": {"N38": 1, "N39": -1},
        "servo_load": {"N40": 1, "N41": -1},
        "tails": {"N2": 1, "N37": -1, "N46": -1},
        "buffer_pair": {"N47": 1, "N48": -1},
        "buffer_pullup": {"N49": -1, "N51": 1},
        "buffer_pulldown": {"N50": -1, "N52": 1, "N53": -1, "N54": 1},
        "hold_switch": {"N42": 1, "N45": 1, "N43": -1, "N44": -1},
        "buffer_switch": {"N55": 1, "N56": -1},
        "up_switch": {"N31": 1, "N32": -1},
        "up_dummy": {"N33": 1},
        "down_switch": {"N34": 1, "N35": -1},
        "down_dummy": {"N36": 1},
        "up_sources": {f"N{n}": 1 for n in range(17, 30, 2)},
        "up_code": {f"N{n}": 1 for n in range(18, 31, 2)},
        "down_sinks": {"N1": -1} | {f"N{n}": 1 for n in range(3, 16, 2)},
        "down_code": {f"N{n}": 1 for n in range(4, 17, 2)},
        "preset": {"N109": 1, "N110": -1},
    },
    "bias": {
        "reference_pair": {"N8": 1, "N9": -1, "N10": 1, "N11": -1},
        "reference_mirror": {"N13": 1, "N14": -1, "N15": -1},
        "reference_tail": {"N5": 1, "N6": -1},
    },
}


def devices():
    return [(cell, device) for cell, groups in GROUPS.items() for group in groups.values() for device in group]


def offset_netlist(setup, name, offsets):
    """A copy of the cells with delvtrand on the given (cell, device) instances, in the run folder.

    delvtrand lowers the threshold's magnitude for both device types in BSIM-CMG, so a positive
    offset makes an nfet or a pfet stronger.
    """
    text = setup["netlist"].read_text()
    found = set()

    def mark(cell):
        def edit(match):
            body = match[0].split("\n")
            for index, line in enumerate(body):
                words = line.split()
                key = (cell, words[0]) if words else None
                if key in offsets:
                    end = index
                    while end + 1 < len(body) and body[end + 1].startswith("+"):
                        end += 1
                    body[end] += f" delvtrand={offsets[key]:.6g}"
                    found.add(key)
            return "\n".join(body)
        return edit

    for cell in GROUPS:
        text, count = re.subn(rf"(?ims)^\.subckt\s+gyrel_{cell}\b.*?^\.ends\b", mark(cell), text)
        if count != 1:
            raise SimulationFailed(f"{setup['netlist']} holds {count} definitions of gyrel_{cell}")
    missing = set(offsets) - found
    if missing:
        raise SimulationFailed(f"no instance {', '.join(sorted(f'{c}.{d}' for c, d in missing))} in the netlist")
    path = setup["folder"] / f"{name}.cells.spice"
    path.write_text(text)
    return path


def group_offsets(signs, size=OFFSET):
    """Offsets for every device from a sign for each group, following the group's pattern."""
    return {(cell, device): size * signs[(cell, group)] * pattern
            for cell, groups in GROUPS.items() for group, members in groups.items()
            for device, pattern in members.items()}


def seeded_offsets(seed):
    generator = np.random.default_rng(seed)
    return {key: float(generator.normal(0.0, SIGMA)) for key in devices()}


# decks

def pump_deck(setup, name, netlist, point, tstop, step, ic=None, ref=None, fb=None, saves=()):
    """The PFD, pump, filter and bias cell with vctrl held at point = (vctrl, code).

    Without ic the run powers up: en rises at EN_AT_NS and cp_en stays low. With ic the run starts
    from that settled state with en high, and cp_en rises before the first clock edge.
    """
    vdd = setup["vdd"]
    vctrl, code = point
    lines = [f"Gyrel pump {name}", f'.include "{setup["header"]}"', f'.include "{netlist}"',
             f"vsupply vdd 0 {vdd}", f"vdriver vdrv 0 {vdd}"]
    if ic is None:
        en = f"pwl({pwl([(0.0, 0.0), (EN_AT_NS * 1e-9, vdd)], 20e-12)})"
        cp_en = "0"
    else:
        en = f"{vdd}"
        cp_en = f"pwl({pwl([(0.0, 0.0), (0.3e-9, vdd)], 20e-12)})"
    lines += [f"ven en_src 0 {en}", "ren en_src en 1k", f"vcp_en cp_en_src 0 {cp_en}", "rcp_en cp_en_src cp_en 1k"]
    for bit in range(7):
        lines += [f"vicp{bit} icp{bit}_src 0 {vdd * ((code >> bit) & 1):.6g}", f"ricp{bit} icp{bit}_src icp{bit} 1k"]
    lines += ["vhold hold 0 0", "vpresel1 presel1 0 0", f"vpresel0 presel0 0 {vdd}"]
    lines += BENCH_INVERTER + clock("ref", ref, vdd, tstop) + clock("fb", fb, vdd, tstop)

    # The pump drives vctrl through a 0 V source, so the filter's charging and its switches'
    # leakage stay out of the pump's measured current.
    lines += ["xpfd ref fb cp_en up upb dn dnb vdd 0 gyrel_pfd",
              "xcp up upb dn dnb ibias_cp ibias_amp icp6 icp5 icp4 icp3 icp2 icp1 icp0 vout en vdd 0 gyrel_cp",
              "vsense vout vctrl 0",
              "xlf vctrl vpre hold vdd 0 gyrel_lf",
              "xbias en hold presel1 presel0 ibias_cp ibias_reg ibias_amp ibleed vpre vdd 0 gyrel_bias",
              "rreg ibias_reg 0 80k", "rbleed ibleed 0 80k",
              f"vheld vctrl 0 {vctrl:.6g}"]
    lines += [f"cw_{net} {net} 0 {{1f*wire_scale}}" for net in WIRES]

    # With en low the servo carries no current, so its load diode and the up gate tied to it float
    # up to vdd. The power-up starts them there, the farthest they can be from balance.
    if ic is None:
        lines.append(f".ic v(vdd)={vdd} v(vdrv)={vdd} v(vctrl)={vctrl:.6g} v(vout)={vctrl:.6g} v(xlf.vzero)={vctrl:.6g} "
                     f"v(xcp.vgp)={vdd} v(xcp.servomirror)={vdd}")
    else:
        lines += [f".ic v({node})={volts:.9g}" for node, volts in ic.items()]
    # The default reltol loses Newton convergence on the en edge at the idle run's long steps.
    lines.append(".options reltol=1e-4")
    # A first step as long as the idle run's largest one fails on the en edge, so it starts at 20 ps.
    lines.append(f".tran {min(step, 20e-12):.4g} {tstop + 0.37 * step:.9g} 0 {step:.4g} uic")
    if saves:
        lines.append(".save " + " ".join(saves))
    lines.append(".end")
    return "\n".join(lines) + "\n"


def state(plot):
    """Every node voltage at the end of a run, for the next run's .ic."""
    nodes = {}
    for variable in plot.variables[1:]:
        name = variable.strip().lower()
        name = name[2:-1] if name.startswith("v(") else name
        if name.startswith("i(") or name.endswith("#branch") or "#" in name:
            continue
        nodes[name] = float(plot.vector(variable)[-1])
    if "xcp.vgp" not in nodes:
        raise SimulationFailed("the idle run saved no pump nodes")
    return nodes


def edges_for(width_up, width_down, count):
    """Reference and feedback rises: a lock-like train, one widened up and one widened down pulse."""
    rises = 1e-9 + np.arange(count) * PERIOD
    ref, fb = rises.copy(), rises.copy()
    ref[TRAIN] -= width_up
    fb[TRAIN + 3] -= width_down
    return rises, ref, fb


# runs

class Case:
    """One point of one netlist. The idle run powers up and settles the servo; the pulsed run starts
    from the settled state of its own idle run or of another case at the same point."""

    def __init__(self, label, netlist, point, settled=None):
        self.label, self.netlist, self.point = label, netlist, point
        self.ic = settled.ic if settled is not None else None


def run_cases(setup, cases, stage):
    """Runs every case's stage ("idle" or "pulsed"), two ngspice processes at a time."""
    queue = list(cases)
    running = []
    while queue or running:
        while queue and len(running) < 2:
            case = queue.pop(0)
            running.append((case, start(setup, f"{case.label}_{stage}", deck_for(setup, case, stage))))
        case, started = running.pop(0)
        plot = finish(setup, started, case.tstop)
        if stage == "idle":
            case.idle = plot
            case.ic = state(plot)
        else:
            case.pulsed = plot
            case.iup, case.idn, case.lock = currents(case)
            case.mismatch = pump.mismatch_pct(case.iup, case.idn)
            print(f"# {case.label} at {case.point[0]:.4f} V, code {case.point[1]}: up {case.iup * 1e6:.3f} uA, "
                  f"down {case.idn * 1e6:.3f} uA, {case.mismatch:+.2f} %, lock-like charge {case.lock * 1e15:+.3f} fC")
            sys.stdout.flush()


def deck_for(setup, case, stage):
    if stage == "idle":
        case.tstop = SETTLE_NS * 1e-9
        return pump_deck(setup, f"{case.label}_idle", case.netlist, case.point, case.tstop, IDLE_STEP,
                         saves=())
    case.rises, ref, fb = edges_for(WIDTH, WIDTH, TRAIN + 4)
    case.tstop = case.rises[-1] + WINDOW[1] + 0.05e-9
    return pump_deck(setup, f"{case.label}_pulsed", case.netlist, case.point, case.tstop, PULSED_STEP, case.ic,
                     ref, fb, saves=("i(vsense)", "v(xcp.vgp)", "v(xcp.voff)"))


def currents(case):
    """Up and down currents and the lock-like period's charge of a pulsed run."""
    plot = case.pulsed
    time, current = plot.time, plot.vector("i(vsense)")
    charges = [pump.charge(time, current, rise + WINDOW[0], rise + WINDOW[1]) for rise in case.rises[1:]]
    charges = [np.nan] + charges
    lock = float(np.mean(charges[TRAIN - 2:TRAIN]))
    iup, idn = pump.pulse_currents(lock, charges[TRAIN], charges[TRAIN + 2], charges[TRAIN + 3], WIDTH)
    return iup, idn, lock


def servo_settle_ns(case):
    """Settling of the up gate from power-up; a gate still moving at the end reads the whole run."""
    plot = case.idle
    try:
        settle = pump.settle_time(plot.time, plot.vector("xcp.vgp"), EN_AT_NS * 1e-9, SERVO_TOLERANCE)
    except ValueError as error:
        print(f"# servo not settled in {SETTLE_NS:g} ns: {error}")
        return SETTLE_NS - EN_AT_NS
    return settle * 1e9


def worst_direction(setup, reference):
    """Group signs that push the mismatch up at the reference case's point.

    Each group gets its pattern of +15 mV offsets in one pulsed run from the reference's settled
    state, and the sign of the change in mismatch against the reference fixes the group's sign.
    The signs pushing the mismatch down are the opposite ones.
    """
    cases = []
    for cell, groups in GROUPS.items():
        for group in groups:
            offsets = {(cell, device): OFFSET * pattern for device, pattern in groups[group].items()}
            label = f"sense_{cell}_{group}"
            cases.append(Case(label, offset_netlist(setup, label, offsets), reference.point, reference))
            cases[-1].group = (cell, group)
    run_cases(setup, cases, "pulsed")
    changes = {case.group: case.mismatch - reference.mismatch for case in cases}
    for (cell, group), change in changes.items():
        print(f"# sensitivity {cell}.{group}: {change / (OFFSET * 1e3):+.4f} % per mV")
    return pump.worst_signs(changes)


# the bench

def main():
    setup = corner()
    if setup["name"] not in LOCK_POINTS:
        raise SystemExit(f"pump: no lock point for corner {setup['name']}")
    lock_point = LOCK_POINTS[setup["name"]]
    middle = (0.35 * setup["vdd"] / 0.70, lock_point[1])
    sweep = [(vctrl, code) for vctrl in CONTROL_RANGE for code in TRIMMED_CODES]
    nominal = setup["netlist"]
    figures = {}

    try:
        # no offsets
        cases = [Case("middle", nominal, middle), Case("lock", nominal, lock_point)]
        cases += [Case(f"sweep_{vctrl * 1e3:.0f}mv_{code}", nominal, (vctrl, code)) for vctrl, code in sweep]
        ends = [Case(f"end_{code}", nominal, (0.35, code)) for code in END_CODES]
        run_cases(setup, cases + ends, "idle")
        run_cases(setup, cases + ends, "pulsed")
        trimmed = [(case.iup, case.idn) for case in cases]
        figures["mismatch_pct"] = abs(pump.worst_mismatch_pct(trimmed))
        figures["mismatch_ends_pct"] = abs(pump.worst_mismatch_pct([(case.iup, case.idn) for case in ends]))
        figures["servo_settle_ns"] = servo_settle_ns(cases[0])
        figures["lock_offset_ps"] = pump.balance_offset(cases[1].lock, cases[1].iup, cases[1].idn) * 1e12
        figures["iup_ua"], figures["idn_ua"] = cases[0].iup * 1e6, cases[0].idn * 1e6
        print_figures(figures)

        # worst-direction offsets, found at the least current and the lowest vctrl
        by_point = {case.point: case for case in cases}
        reference = by_point[(CONTROL_RANGE[0], TRIMMED_CODES[0])]
        signs = worst_direction(setup, reference)
        worst = []
        for direction, label in ((1, "up"), (-1, "down")):
            netlist = offset_netlist(setup, f"worst_{label}",
                                     group_offsets({key: direction * sign for key, sign in signs.items()}))
            for vctrl in (CONTROL_RANGE[0], CONTROL_RANGE[-1]):
                for code in TRIMMED_CODES:
                    worst.append(Case(f"worst_{label}_{vctrl * 1e3:.0f}mv_{code}", netlist, (vctrl, code)))
        run_cases(setup, worst, "idle")
        run_cases(setup, worst, "pulsed")
        figures["mismatch_offsets_pct"] = abs(pump.worst_mismatch_pct([(case.iup, case.idn) for case in worst]))

        # seeded offsets at the reference point, each from the nominal settled state
        seeded = [Case(f"seed_{seed}", offset_netlist(setup, f"seed_{seed}", seeded_offsets(seed)), reference.point,
                       reference) for seed in SEEDS]
        run_cases(setup, seeded, "pulsed")
        figures["mismatch_seeded_pct"] = abs(pump.worst_mismatch_pct([(case.iup, case.idn) for case in seeded]))
    except (SimulationFailed, rawfile.RawFileError, ValueError, KeyError) as error:
        print(f"pump: {error}", file=sys.stderr)
        return 1
    print_figures({name: figures[name] for name in ("mismatch_offsets_pct", "mismatch_seeded_pct")})
    print(f"cpu_s = {sum(setup['cpu_s'].values()):.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
