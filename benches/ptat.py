#!/usr/bin/env python3
"""PTAT bench: gyrel_ptat's pump reference and gain-count span on transistors, one corner and temperature a run."""

import argparse
import csv
import datetime
import json
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

import model_measure as measure
from model_measure import MeasurementError
from bench import (ROOT, SLOTS, SimulationFailed, control, controls, corner, filter_node, finish, header, print_figures, pwl,
                   stop_time, take_slot, usable_cores, write_progress)
from gyrel import rawfile
from model_blocks import BIAS, PUMP_BIAS_LOADS, codes, presets, wires

RECORD_NAME = "ptat.json"
SEEDS_NAME = "ptat_seeds.csv"
CORNERS = ("tt", "ss", "ff")
ENDS = (-40.0, 125.0)
MOST_RUNS = 3

# timeline of the step deck
EN_AT = 5e-9
SPAN_AT = 105e-9
STOP = 305e-9
READ = 20e-9
EDGE = 20e-12
STEP = 50e-12

START_BAND = 0.02
SUPPLY_SPREAD = 0.05
# A level is settled when its mean over the last read window lies within 0.5 % of the window before
# (of the level for ibias, of the step for vpre).
SETTLED_SHARE = 0.005
# A seed whose settled current stays under half the nominal cell's has not started. Offsets of a few
# sigma move the current by tens of percent, while a core stuck near zero current sits far below this.
STARTED_SHARE = 0.5

# Threshold mismatch, an assumption because the ASAP7 kit carries no mismatch models: a sigma of
# 18 mV / sqrt(nfin) at l >= 60 nm and 24 mV / sqrt(nfin) below, on every device of the cell.
SIGMA_LONG = 18e-3
SIGMA_SHORT = 24e-3
LONG_FROM = 60e-9
SEEDS = tuple(range(1, 21))

SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


# measurements

def rising_edge(time, values, level):
    """First time values rise through level, by interpolation."""
    time, values = np.asarray(time, float), np.asarray(values, float)
    above = values >= level
    found = np.flatnonzero(~above[:-1] & above[1:])
    if not found.size:
        raise MeasurementError(f"no rising edge through {level:g}")
    index = found[0]
    share = (level - values[index]) / (values[index + 1] - values[index])
    return float(time[index] + share * (time[index + 1] - time[index]))


def settle_time(time, values, begin, end, level, band=START_BAND):
    """Time after begin at which values enter, for the last time before end, the band of +-band * level
    about level."""
    time, values = np.asarray(time, float), np.asarray(values, float)
    if not (np.isfinite(level) and level != 0):
        raise MeasurementError(f"no settled level to settle to ({level:g})")
    if not time[0] <= begin < end <= time[-1]:
        raise MeasurementError(f"window {begin:g} to {end:g} s lies outside the run")
    inside = (time >= begin) & (time <= end)
    t, v = time[inside], values[inside]
    outside = np.abs(v - level) > band * abs(level)
    if outside[-1]:
        raise MeasurementError("the window ends outside the band")
    if not outside.any():
        return 0.0
    index = np.flatnonzero(outside)[-1]
    edge = level + math.copysign(band * abs(level), v[index] - level)
    share = (edge - v[index]) / (v[index + 1] - v[index])
    return float(t[index] + share * (t[index + 1] - t[index]) - begin)


def settled_level(time, values, end, read=READ):
    """Means over the read window that ends at end and over the window before it."""
    return (measure.window_mean(time, values, end - read, end),
            measure.window_mean(time, values, end - 2 * read, end - read))


def drift_share(last, before, reference):
    """How far the last window moved from the one before, as a share of reference."""
    if not abs(reference) > 0:
        raise MeasurementError("nothing to judge the drift against")
    return abs(last - before) / abs(reference)


def supply_pct_per_v(low, nominal, high, vdd_low, vdd_high):
    """Change of a level across the supply, in percent of its nominal value per volt."""
    if not (nominal > 0 and vdd_high > vdd_low):
        raise MeasurementError(f"no supply term from {nominal:g} between {vdd_low:g} and {vdd_high:g} V")
    return (high - low) / (vdd_high - vdd_low) / nominal * 100


def offset_sigma(length, fins):
    if not (length > 0 and fins >= 1):
        raise MeasurementError(f"no sigma for l = {length:g}, nfin = {fins:g}")
    return (SIGMA_LONG if length >= LONG_FROM * (1 - 1e-6) else SIGMA_SHORT) / math.sqrt(fins)


# netlist

def subcircuit(text, name):
    """Lines of one subcircuit, from its .subckt line to its .ends, continuation lines joined."""
    match = re.search(rf"(?ims)^\.subckt\s+{name}\s.*?^\.ends\b.*?$", text)
    if not match:
        raise SimulationFailed(f"the netlist has no subcircuit {name}")
    lines = []
    for line in match[0].split("\n"):
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def number(text):
    found = re.fullmatch(r"([0-9.]+(?:e[+-]?[0-9]+)?)([fpnum]?)", text.strip().lower())
    if not found:
        raise MeasurementError(f"cannot read {text!r} as a number")
    return float(found[1]) * SCALES[found[2]]


def device_setting(line, key):
    found = re.search(rf"(?i)\s{key}\s*=\s*(\S+)", line)
    if not found:
        raise MeasurementError(f"no {key} in {line.split()[0]}")
    return number(found[1].strip("'{}"))


def seeded_cell(text, variant, seed):
    """gyrel_ptat renamed gyrel_ptat_{variant}, with a seeded delvtrand on every device, and the offsets
    by device."""
    lines = subcircuit(text, "gyrel_ptat")
    lines[0] = re.sub(r"(?i)\bgyrel_ptat\b", f"gyrel_ptat_{variant}", lines[0], count=1)
    generator = np.random.default_rng(seed)
    offsets = {}
    for index, line in enumerate(lines):
        words = line.split()
        if not words:
            continue
        if words[0][0] in "xX":
            raise SimulationFailed(f"gyrel_ptat holds the instance {words[0]}, whose devices would get no offset")
        if words[0][0] not in "nN":
            continue
        if "delvtrand" in line.lower():
            raise SimulationFailed(f"{words[0]} already carries a delvtrand")
        sigma = offset_sigma(device_setting(line, "l"), device_setting(line, "nfin"))
        offsets[words[0]] = float(generator.normal(0.0, sigma))
        lines[index] = f"{line} delvtrand={offsets[words[0]]:.6g}"
    if not offsets:
        raise SimulationFailed("gyrel_ptat has no device to offset")
    return "\n".join(lines) + "\n", offsets


def pump_input(text):
    """Lines of a copy of the pump's reference input, the diode on ibias and any resistor from its
    source to vss, on the bench's nodes ibias_in and load_foot."""
    lines = subcircuit(text, "gyrel_cp")
    ports = lines[0].split()[2:]
    if "ibias" not in ports or "vss" not in ports:
        raise SimulationFailed("gyrel_cp has no port ibias or vss")
    diodes = [line.split() for line in lines[1:] if len(line.split()) > 5 and line[0] in "nN"
              and line.split()[1] == "ibias" and line.split()[2] == "ibias"]
    if len(diodes) != 1:
        raise SimulationFailed(f"gyrel_cp has {len(diodes)} diode devices on ibias, not one")
    device = diodes[0]
    foot = device[3]
    names = {"ibias": "ibias_in", foot: "load_foot", "vss": "0"}
    copied = [" ".join(["Nload", *[names.get(node, node) for node in device[1:5]], *device[5:]])]
    if foot != "vss":
        for line in lines[1:]:
            words = line.split()
            if words and words[0][0] in "rR" and {words[1], words[2]} == {foot, "vss"}:
                copied.append(" ".join([f"Rload_{words[0]}", "load_foot", "0", *words[3:]]))
        if len(copied) == 1:
            raise SimulationFailed(f"gyrel_cp's input device has its source on {foot} with no resistor to vss")
    return copied


# decks

def source(net, schedule, vdd):
    """A control through the logic's 1 kOhm output resistance: [(time, 0 or 1), ...]."""
    levels = [(time, vdd * value) for time, value in schedule]
    wave = f"pwl({pwl(levels, EDGE)})" if len(levels) > 1 else f"{levels[0][1]:.6g}"
    return [f"v{net} {net}_src 0 {wave}", f"r{net} {net}_src {net} 1k"]


def step_deck(setup, name, cell, low, vdd=None, span=True, extra=""):
    """en rises at EN_AT from an operating point with en low, then span_on at SPAN_AT; ibias into a copy
    of the pump's input, vpre into the filter held at the low preset."""
    vdd = setup["vdd"] if vdd is None else vdd
    netlist = setup["netlist"].read_text()
    zero = filter_node(setup["netlist"])
    stop = STOP if span else SPAN_AT
    lines = header(setup, f"ptat {name}") + ([extra] if extra else [])
    lines += [f"vsupply vdd 0 {vdd:.6g}"]
    lines += source("en", [(0.0, 0), (EN_AT, 1)], vdd)
    lines += source("span_on", [(0.0, 0), (SPAN_AT, 1)] if span else [(0.0, 0)], vdd)
    lines += control("hold", 1, vdd)
    lines += [f"xptat en span_on ibias vpre vdd 0 {cell}", "vmeter ibias ibias_in 0", *pump_input(netlist),
              "xlf vctrl vpre hold vdd 0 gyrel_lf", *wires(("ibias", "vpre", "vctrl"))]
    lines.append(f".ic v(vpre)={low:.6f} v(xlf.{zero})={low:.6f} v(vctrl)={low:.6f}")
    # With en low at -40 C the cell's nodes hang on leakage alone, and gmin and source stepping both
    # failed to find the operating point. 10 GOhm on every node settles it. It adds under 40 pA to
    # ibias and about 0.3 mV to vpre's idle drift over 100 ns.
    lines.append(".options rshunt=1e10")
    lines += [f".tran {STEP / 2:.4g} {stop:.6g} 0 {STEP:.4g}", ".save v(en) v(span_on) v(vpre) i(vmeter)", ".end"]
    return "\n".join(lines) + "\n", stop


# The bias cell starts from zero inside in 20 to 45 ns, so its preset is read well after that.
PRESET_STOP = 100e-9


def preset_deck(setup):
    """The bias cell's low preset: presel 0 during hold into the filter, as the model bench's preset run."""
    vdd = setup["vdd"]
    low = presets(setup)[0]
    zero = filter_node(setup["netlist"])
    lines = header(setup, "ptat bias preset") + [f"vsupply vdd 0 {vdd}", f"vdriver vdrv 0 {vdd}"]
    lines += controls(codes(hold=1, presel=0), vdd)
    lines += [BIAS, *PUMP_BIAS_LOADS, "rload_reg ibias_reg 0 60k", "rload_bleed ibleed 0 60k",
              "xlf vctrl vpre hold vdd 0 gyrel_lf", *wires(("vctrl", "vpre", "ibias_cp", "ibias_amp", "ibias_reg", "ibleed"))]
    lines.append(f".ic v(vdd)={vdd} v(vdrv)={vdd} v(vctrl)={low:.6f} v(xlf.{zero})={low:.6f} v(vpre)={low:.6f}")
    lines += [f".tran 20p {PRESET_STOP:.6g} 0 50p uic", ".save v(vpre)", ".end"]
    return "\n".join(lines) + "\n", PRESET_STOP


# runs

def start(setup, name, text, slots):
    """Start ngspice on one deck holding one of the first `slots` places of the benches' shared pool.

    make ptat runs three corners at once, so the places are shared by all of them and never more
    than `slots` ngspice runs of this bench go at a time.
    """
    folder = setup["folder"]
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    slot = take_slot(SLOTS, slots)
    try:
        process = subprocess.Popen(["ngspice", "-b", "-r", str(folder / f"{name}.raw"), "-o", str(folder / f"{name}.log"),
                                    str(deck)], cwd=folder, stdin=subprocess.DEVNULL, stdout=subprocess.DEVNULL,
                                   stderr=subprocess.STDOUT, pass_fds=(slot.fileno(),))
    finally:
        slot.close()
    setup.setdefault("running", {})[name] = stop_time(text)
    write_progress(setup, force=True)
    return name, process


# With the start-up latch that the cell had first, a third of the step decks at -40 C stopped on
# "timestep too small" 1 to 2 ns after en rose. With a largest step of 10 ps every one ran through, at
# about five times the CPU, and decks that ran both ways agreed within 0.05 ns and 4 digits. The present
# start-up needs no rerun at any corner or temperature, but a deck that stops still runs once more at
# that step, and the bench prints how many did.
RETRY_STEP = 10e-12


def finer(text):
    text, count = re.subn(r"(?m)^\.tran\s+\S+\s+(\S+)\s+0\s+\S+", rf".tran {RETRY_STEP / 2:.4g} \1 0 {RETRY_STEP:.4g}",
                          text, count=1)
    if not count:
        raise SimulationFailed("the deck has no .tran line of the form .tran STEP STOP 0 LARGEST")
    return text


def run_decks(setup, decks, most=None):
    """Run (name, text, stop) decks, at most `most` at once; each name maps to its plot or its failure."""
    most = most or min(MOST_RUNS, usable_cores())
    waiting, running, results = list(decks), [], {}
    while waiting or running:
        while waiting and len(running) < most:
            name, text, stop = waiting.pop(0)
            running.append((start(setup, name, text, most), text, stop))
        started, text, stop = running.pop(0)
        name = started[0]
        try:
            results[name.removesuffix("_retry")] = finish(setup, started, stop)
        except (SimulationFailed, rawfile.RawFileError) as error:
            if "timestep too small" in str(error).lower() and not name.endswith("_retry"):
                print(f"# {name} stopped on its timestep, run again at {RETRY_STEP * 1e12:g} ps", file=sys.stderr)
                setup["retries"] = setup.get("retries", 0) + 1
                waiting.insert(0, (f"{name}_retry", finer(text), stop))
            else:
                results[name.removesuffix("_retry")] = error
    return results


def read_step(plot, vdd, span=True):
    """Figures of one step deck, and the reasons it failed to start or settle."""
    time, current = plot.time, plot.vector("i(vmeter)")
    found = {"off_na": measure.window_mean(time, current, 1e-9, EN_AT - 0.5e-9) * 1e9}
    level, before = settled_level(time, current, SPAN_AT - 1e-9)
    drift = drift_share(level, before, level)
    found["ibias_ua"] = level * 1e6
    problems = []
    if drift > SETTLED_SHARE:
        problems.append(f"ibias drifts {drift * 100:.2f} % over its last {READ * 1e9:g} ns")
    en_rise = rising_edge(time, plot.vector("v(en)"), vdd / 2)
    try:
        found["start_ns"] = settle_time(time, current, en_rise, SPAN_AT, level) * 1e9
    except MeasurementError as error:
        problems.append(f"ibias does not settle ({error})")
    if not span:
        return found, problems
    vpre = plot.vector("v(vpre)")
    span_rise = rising_edge(time, plot.vector("v(span_on)"), vdd / 2)
    initial = measure.window_mean(time, vpre, span_rise - 3e-9, span_rise - 0.1e-9)
    final, before = settled_level(time, vpre, time[-1])
    step_drift = drift_share(final, before, final - initial)
    found["vpre_mv"] = final * 1e3
    found["vpre_before_mv"] = initial * 1e3
    if step_drift > SETTLED_SHARE:
        problems.append(f"vpre drifts {step_drift * 100:.2f} % of its step over its last {READ * 1e9:g} ns")
    try:
        found["span_tau_ns"] = measure.settling_tau(time, vpre, span_rise, final) * 1e9
    except MeasurementError as error:
        problems.append(f"vpre's step: {error}")
    return found, problems


def read_preset(plot):
    level, before = settled_level(plot.time, plot.vector("v(vpre)"), PRESET_STOP - 1e-9, read=10e-9)
    drift = drift_share(level, before, level)
    if drift > SETTLED_SHARE:
        raise SimulationFailed(f"bias_preset: vpre drifts {drift * 100:.2f} % over its last 10 ns")
    return level


def checked(results, name):
    outcome = results[name]
    if isinstance(outcome, Exception):
        raise SimulationFailed(str(outcome))
    return outcome


def seed_row(variant, outcome, vdd, nominal_ua, low_mv):
    """One seed's figures for the seeds table; status is "ok" or why the seed failed."""
    row = {"seed": variant, "ibias_ua": "", "span_mv": "", "start_ns": "", "span_tau_ns": "", "status": "ok"}
    if isinstance(outcome, Exception):
        found, problems = {}, [f"simulation failed: {outcome}"]
    else:
        try:
            found, problems = read_step(outcome, vdd)
        except (MeasurementError, KeyError) as error:
            found, problems = {}, [str(error)]
    if "ibias_ua" in found:
        row["ibias_ua"] = f"{found['ibias_ua']:.6g}"
        if found["ibias_ua"] < STARTED_SHARE * nominal_ua:
            problems.append(f"ibias {found['ibias_ua']:.3g} uA, under half the nominal cell's")
    if "vpre_mv" in found:
        row["span_mv"] = f"{found['vpre_mv'] - low_mv:.6g}"
    for key in ("start_ns", "span_tau_ns"):
        if key in found:
            row[key] = f"{found[key]:.6g}"
    if problems:
        row["status"] = "; ".join(problems)
        print(f"# {variant} failed: {row['status']}", file=sys.stderr)
    return row


def run_corner():
    setup = corner()
    vdd = setup["vdd"]
    figures = {}
    text = setup["netlist"].read_text()
    try:
        low = read_preset(checked(run_decks(setup, [("bias_preset", *preset_deck(setup))]), "bias_preset"))
        figures["low_preset_mv"] = low * 1e3

        decks = [("nominal", *step_deck(setup, "nominal", "gyrel_ptat", low))]
        supply = {"supply_low": vdd * (1 - SUPPLY_SPREAD), "supply_high": vdd * (1 + SUPPLY_SPREAD)}
        decks += [(name, *step_deck(setup, name, "gyrel_ptat", low, level, span=False)) for name, level in supply.items()]
        offsets = {}
        for seed in SEEDS:
            variant = f"seed{seed}"
            cell, offsets[variant] = seeded_cell(text, variant, seed)
            decks.append((variant, *step_deck(setup, variant, f"gyrel_ptat_{variant}", low, extra=cell)))
        results = run_decks(setup, decks)

        nominal, problems = read_step(checked(results, "nominal"), vdd)
        if problems:
            raise SimulationFailed(f"nominal: {'; '.join(problems)}")
        figures["ibias_ua"] = nominal["ibias_ua"]
        figures["start_ns"] = nominal["start_ns"]
        figures["off_na"] = nominal["off_na"]
        figures["span_mv"] = nominal["vpre_mv"] - figures["low_preset_mv"]
        figures["span_tau_ns"] = nominal["span_tau_ns"]
        figures["vpre_idle_drift_mv"] = nominal["vpre_before_mv"] - figures["low_preset_mv"]
        ends = {}
        for name in supply:
            ends[name], problems = read_step(checked(results, name), supply[name], span=False)
            if problems:
                raise SimulationFailed(f"{name}: {'; '.join(problems)}")
        figures["supply_pct_per_v"] = supply_pct_per_v(ends["supply_low"]["ibias_ua"], nominal["ibias_ua"],
                                                       ends["supply_high"]["ibias_ua"], *supply.values())

        rows = [seed_row(f"seed{seed}", results[f"seed{seed}"], vdd, nominal["ibias_ua"], figures["low_preset_mv"])
                for seed in SEEDS]
        write_seeds(setup["folder"] / SEEDS_NAME, rows)
        (setup["folder"] / "ptat_offsets.json").write_text(json.dumps(offsets, indent=1))
    except (SimulationFailed, MeasurementError, rawfile.RawFileError, KeyError) as error:
        print_figures(figures)
        print(f"ptat: {error}", file=sys.stderr)
        return 1

    good = [row for row in rows if row["status"] == "ok"]
    figures["seeds_failed"] = len(rows) - len(good)
    if len(good) > 1:
        figures["seed_ibias_sigma_pct"] = np.std([float(row["ibias_ua"]) for row in good], ddof=1) / nominal["ibias_ua"] * 100
        figures["seed_span_sigma_pct"] = np.std([float(row["span_mv"]) for row in good], ddof=1) / figures["span_mv"] * 100
    figures["retries"] = setup.get("retries", 0)
    print_figures(figures)
    cpu = sum(setup["cpu_s"].values())
    print(f"cpu_s = {cpu:.0f}")
    record = {"corner": setup["name"], "temp_c": setup["temp"], "vdd": vdd, "res_scale": setup["res_scale"],
              "cap_scale": setup["cap_scale"], "cpu_s": cpu, "figures": figures}
    (setup["folder"] / RECORD_NAME).write_text(json.dumps(record, indent=1))
    return 1 if figures["seeds_failed"] else 0


SEED_COLUMNS = ["seed", "ibias_ua", "span_mv", "start_ns", "span_tau_ns", "status"]


def write_seeds(path, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, SEED_COLUMNS)
        writer.writeheader()
        writer.writerows(rows)


def read_seeds(path):
    """Each seed's settled current (uA) and span (mV); a missing, failed or unreadable seed fails."""
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows or list(rows[0]) != SEED_COLUMNS:
        raise SystemExit(f"{path}: not a seeds table")
    seeds = {}
    for row in rows:
        if row["status"] != "ok":
            raise SystemExit(f"{path}: {row['seed']} failed ({row['status']})")
        try:
            seeds[row["seed"]] = (float(row["ibias_ua"]), float(row["span_mv"]))
        except (TypeError, ValueError):
            raise SystemExit(f"{path}: {row['seed']} has no figures") from None
    return seeds


# gathering

def end_figures(cold, hot):
    """Ratios of the cold end's current and span to the hot end's, and how far the current's share of
    the span moves between the ends, in percent. cold and hot are (ibias, span)."""
    if not all(np.isfinite(value) and value > 0 for value in (*cold, *hot)):
        raise ValueError(f"ends {cold} and {hot} must be positive")
    ibias_ratio, span_ratio = cold[0] / hot[0], cold[1] / hot[1]
    return {"ibias_ratio": ibias_ratio, "span_ratio": span_ratio,
            "reference_to_span_change_pct": (ibias_ratio / span_ratio - 1) * 100}


def seed_sigmas(cold, hot):
    """Sigma over the seeds of their current and span ratios between the ends; both ends need every seed."""
    if set(cold) != set(hot) or len(cold) < 2:
        raise ValueError(f"the ends hold seeds {sorted(cold)} and {sorted(hot)}, not the same two or more")
    ratios = np.array([[cold[seed][0] / hot[seed][0], cold[seed][1] / hot[seed][1]] for seed in sorted(cold)])
    if not (np.isfinite(ratios).all() and (ratios > 0).all()):
        raise ValueError("a seed's ratio is not a positive number")
    sigma = ratios.std(axis=0, ddof=1)
    return {"ibias_ratio_sigma": float(sigma[0]), "span_ratio_sigma": float(sigma[1])}


def read_runs(folder):
    """The record and seeds of each corner's run at both temperature ends under folder."""
    runs = {}
    for path in sorted(Path(folder).rglob(RECORD_NAME)):
        try:
            record = json.loads(path.read_text())
            key = (record["corner"], float(record["temp_c"]))
            figures = {name: float(record["figures"][name]) for name in ("ibias_ua", "span_mv")}
        except (ValueError, KeyError, TypeError) as error:
            raise SystemExit(f"{path}: unreadable record ({error})") from None
        if key in runs:
            raise SystemExit(f"{folder}: two runs at {key[0]}, {key[1]:g} C")
        runs[key] = {"figures": figures, "seeds": read_seeds(path.parent / SEEDS_NAME), "cpu_s": record.get("cpu_s", 0)}
    missing = [f"{name} {end:g} C" for name in CORNERS for end in ENDS if (name, end) not in runs]
    if missing:
        raise SystemExit(f"{folder}: no run at {', '.join(missing)}")
    return runs


GATHER_COLUMNS = ["corner", "ibias_cold_ua", "ibias_hot_ua", "span_cold_mv", "span_hot_mv", "ibias_ratio", "span_ratio",
                  "reference_to_span_change_pct", "ibias_ratio_sigma", "span_ratio_sigma", "seeds"]


def corner_rows(runs):
    rows = []
    for name in CORNERS:
        cold, hot = runs[(name, ENDS[0])], runs[(name, ENDS[1])]
        ends = [(run["figures"]["ibias_ua"], run["figures"]["span_mv"]) for run in (cold, hot)]
        row = {"corner": name, "ibias_cold_ua": ends[0][0], "ibias_hot_ua": ends[1][0],
               "span_cold_mv": ends[0][1], "span_hot_mv": ends[1][1], **end_figures(*ends)}
        row.update(seed_sigmas(cold["seeds"], hot["seeds"]))
        row["seeds"] = len(cold["seeds"])
        rows.append(row)
    return rows


def provenance():
    def git(*words):
        return subprocess.run(["git", *words], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    commit = git("rev-parse", "--short", "HEAD") or "unknown"
    if any(line[3:] != "doc/ptat.csv" for line in git("status", "--porcelain").splitlines()):
        commit += " with local changes"
    return commit, datetime.date.today().isoformat()


def gather(folder, csv_path):
    runs = read_runs(folder)
    try:
        rows = corner_rows(runs)
    except ValueError as error:
        raise SystemExit(f"{folder}: {error}") from None
    commit, date = provenance()
    with open(csv_path, "w", newline="") as handle:
        handle.write(f"# Generated by benches/ptat.py (make ptat) from commit {commit} on {date}. gyrel_ptat on "
                     f"transistors, cold -40 C and hot 125 C; sigmas over {rows[0]['seeds']} seeds of assumed "
                     "threshold mismatch.\n")
        writer = csv.DictWriter(handle, GATHER_COLUMNS)
        writer.writeheader()
        for row in rows:
            writer.writerow({key: value if isinstance(value, (int, str)) else f"{value:.5g}" for key, value in row.items()})
    for row in rows:
        for key in GATHER_COLUMNS[5:10]:
            print(f"{key}_{row['corner']} = {row[key]:.4g}")
    print(f"cpu_s = {sum(run['cpu_s'] for run in runs.values()):.0f}")
    return 0


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gather", nargs=2, metavar=("RUNS", "CSV"), help="collect the runs under RUNS into the CSV")
    arguments = parser.parse_args()
    if arguments.gather:
        return gather(*arguments.gather)
    return run_corner()


if __name__ == "__main__":
    sys.exit(main())
