#!/usr/bin/env python3
"""rejection bench: vdd to vreg from 1 MHz to 1 GHz at the 3.2 and 6.4 GHz lock points, checked by transients."""

import argparse
import csv
import datetime
import json
import subprocess
import sys
from pathlib import Path

import matplotlib
import numpy as np

from bench import ROOT, SimulationFailed, corner, finish, preset_scale, print_figures, start, transient
from gyrel import rawfile, tuning
import vco

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

BUDGET_DB = -30.0
SWEEP_START = 1e6
SWEEP_STOP = 1e9
POINTS_PER_DECADE = 20
CORNERS = ("tt", "ss", "ff")

# The lock is solved from three levels 100 mV apart in the picked band, each read once vreg has settled
# from the step. Read 1.2 ns after the step, the 6.4 GHz lock at ss, 125 C put the ring at 6.84 GHz.
SEARCH_LEVELS = (0.25, 0.35, 0.45)
SEARCH_SETTLE_NS = 8.0

# ring load read this far either side of the lock vctrl, each level after the first given time to settle
LOAD_STEP = 0.02
LOAD_SETTLE_NS = 3.0
LOAD_PERIODS = 6
LOCK_TOLERANCE = 0.003

# Both tones ride on vdd at once and are read over one period of the lower, which is ten of the higher.
# Every corner and temperature end gets a transient at both lock points, twelve runs in all. At ss,
# 125 C the regulator still settles from its start 10 ns in, which read 2.7 dB low at both tones, so
# the window starts at 30 ns.
TONES = (10e6, 100e6)
TONE_VOLTS_PP = 10e-3
TONE_START_NS = 0.5
RIPPLE_SETTLE_NS = 30.0
STEPS_PER_CYCLE = 50

RECORD_NAME = "rejection.json"


# measurement

def sweep_points(frequencies, response, first=SWEEP_START, last=SWEEP_STOP, per_decade=POINTS_PER_DECADE):
    """The response in dB at per_decade points a decade from first to last, interpolated in log
    frequency from an analysis at least as fine.

    ngspice's decade steps drift from the exact grid (10.011 MHz for 10 MHz at 40 a decade), so the
    grid is not taken from the analysis' own points.
    """
    frequencies = np.asarray(frequencies, dtype=float)
    response = np.asarray(response, dtype=complex)
    if frequencies.ndim != 1 or frequencies.size < 2 or frequencies.shape != response.shape:
        raise ValueError("need one response at each of two or more frequencies")
    if not (np.isfinite(frequencies).all() and np.isfinite(response).all()) or np.any(np.diff(frequencies) <= 0):
        raise ValueError("the analysis has a missing point or a frequency that does not rise")
    if first < frequencies[0] * (1 - 1e-9) or last > frequencies[-1]:
        raise ValueError(f"the analysis covers {frequencies[0]:g} to {frequencies[-1]:g} Hz, not {first:g} to {last:g} Hz")
    if np.max(np.diff(np.log10(frequencies))) > 1.01 / per_decade:
        raise ValueError(f"the analysis has fewer than {per_decade} points a decade")
    count = round(np.log10(last / first) * per_decade)
    grid = first * 10 ** (np.arange(count + 1) / per_decade)
    decibels = 20 * np.log10(np.abs(response))
    return grid, np.interp(np.log(grid), np.log(frequencies), decibels)


def worst_point(frequencies, decibels):
    """(frequency, dB) where the rejection is weakest, the highest dB."""
    frequencies = np.asarray(frequencies, dtype=float)
    decibels = np.asarray(decibels, dtype=float)
    if frequencies.ndim != 1 or frequencies.size == 0 or frequencies.shape != decibels.shape:
        raise ValueError("need one dB value at each frequency")
    if not (np.isfinite(frequencies).all() and np.isfinite(decibels).all()):
        raise ValueError("the sweep has a missing point")
    index = int(np.argmax(decibels))
    return float(frequencies[index]), float(decibels[index])


def tone_amplitudes(time, values, frequencies, begin, end):
    """Amplitude of each frequency over begin to end, which must span whole periods of each.

    The tones are fitted together with a level and a straight drift, weighted by the time each
    sample stands for. Over whole periods this is the Fourier amplitude, but a regulator still
    settling by a few tens of microvolts would otherwise show up in the lowest tone.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or time.size < 8:
        raise ValueError("need a record of eight or more points")
    if not (np.isfinite(time).all() and np.isfinite(values).all()) or np.any(np.diff(time) <= 0):
        raise ValueError("the record has a missing point or a time that does not rise")
    if not time[0] <= begin < end <= time[-1]:
        raise ValueError(f"window {begin:g} to {end:g} s lies outside the record")
    span = end - begin
    for frequency in frequencies:
        periods = span * frequency
        if round(periods) < 1 or abs(periods - round(periods)) > 0.01:
            raise ValueError(f"the window spans {periods:.3f} periods of {frequency:g} Hz, not a whole number")

    inside = (time > begin) & (time < end)
    grid = np.concatenate([[begin], time[inside], [end]])
    samples = np.interp(grid, time, values)
    if grid.size < 4 * len(frequencies) + 2:
        raise ValueError("too few points in the window for the tones")
    steps = np.diff(grid)
    weights = np.sqrt(np.concatenate([[steps[0]], steps[:-1] + steps[1:], [steps[-1]]]) / 2)
    columns = [np.ones_like(grid), (grid - begin) / span - 0.5]
    for frequency in frequencies:
        phase = 2 * np.pi * frequency * (grid - begin)
        columns += [np.cos(phase), np.sin(phase)]
    matrix = np.column_stack(columns) * weights[:, None]
    fit, *_ = np.linalg.lstsq(matrix, samples * weights, rcond=None)
    return [float(np.hypot(fit[2 + 2 * index], fit[3 + 2 * index])) for index in range(len(frequencies))]


# runs

def label(target):
    return vco.label(target)


def search(setup):
    """The band the search picks for each target, at the middle preset, then the lock vctrl there from
    three levels of that band."""
    middle = vco.PRESETS[1] * preset_scale(setup)
    schedule = [(band, middle, vco.segment(setup, band, middle, False)) for band in range(8)]
    points = vco.sweep_runs(setup, [("search", schedule, vco.step_for(0.75 * vco.fastest_frequency(setup)))])
    middles = [point.frequency for point in points]
    if not all(np.isfinite(middles)):
        raise SimulationFailed("the ring stopped in a band at the middle preset")
    picked = {target: tuning.pick_band(middles, target) for target in vco.TARGETS}

    bands = sorted(set(picked.values()))
    schedule = []
    for index, level in enumerate(SEARCH_LEVELS):
        for position, band in enumerate(bands if index % 2 == 0 else bands[::-1]):
            schedule.append((band, level, vco.segment(setup, band, level, position == 0 and index > 0,
                                                      level_settle_ns=SEARCH_SETTLE_NS)))
    # The faster band's top at 0.45 V: the vco bench's estimate, or 1.8 times its middle frequency
    # where that is lower. The top runs 1.28 to 1.50 times as fast as the middle at tt and ff.
    top = min(max(middles[band] for band in bands) * 1.8, vco.band_top(setup, max(bands)))
    points = vco.sweep_runs(setup, [("levels", schedule, vco.step_for(top))])
    found = {}
    for target, band in picked.items():
        curve = sorted((point for point in points if point.band == band), key=lambda point: point.vctrl)
        lock = tuning.vctrl_for([point.vctrl for point in curve], [point.frequency for point in curve], target)
        found[target] = (band, lock)
    return found


def lock_load(setup, target, band, lock):
    """The ring's incremental load where band reaches target, from its current at the lock vctrl and
    20 mV either side.

    A search that read its levels 1.2 ns after each 100 mV step, before vreg had settled at 125 C, put
    its lock vctrl several percent off (6.84 GHz for 6.4 GHz at ss, 125 C). The three levels are
    therefore centred again, once, on the lock that they give when it lies over 3 mV away.
    """
    for attempt in range(2):
        schedule = []
        for index, level in enumerate((lock - LOAD_STEP, lock, lock + LOAD_STEP)):
            settle = 0.2e-9 + 1 / target + (LOAD_SETTLE_NS * 1e-9 if index else 0.0)
            schedule.append((band, level, (settle + LOAD_PERIODS / target, settle)))
        name = f"load_{label(target)}" + ("_again" if attempt else "")
        points = vco.sweep_runs(setup, [(name, schedule, vco.step_for(1.4 * target))])
        if any(np.isnan(point.frequency) for point in points):
            raise SimulationFailed(f"the ring stopped in band {band} near {lock:.3f} V")
        settled = tuning.vctrl_for([point.vctrl for point in points], [point.frequency for point in points], target)
        if abs(settled - lock) <= LOCK_TOLERANCE:
            break
        lock = settled
    else:
        raise SimulationFailed(f"band {band} reaches {target / 1e9:g} GHz at {settled:.4f} V, not near {lock:.4f} V")
    load = vco.incremental_loads(points)[1]
    conductance = load[4]
    if not np.isfinite(conductance) or conductance <= 0:
        raise SimulationFailed(f"band {band} at {lock:.3f} V gives a ring conductance of {conductance:g} S")
    return load, points[1].frequency


def ripple_check(setup, name, band, vctrl, target):
    """vreg over vdd at each tone, from a transient with the ring running at vctrl."""
    vdd = setup["vdd"]
    amplitude = TONE_VOLTS_PP / 2
    onset = TONE_START_NS * 1e-9
    begin = RIPPLE_SETTLE_NS * 1e-9
    end = begin + 1 / min(TONES)
    tstop = end + 0.2e-9

    # vco.circuit feeds vdd from one source, which is split here into two in series, one a tone
    lines = [line for line in vco.circuit(setup, name, band, f"{vctrl:.6g}") if not line.startswith("vsupply ")]
    lines += [f"vsupply vdd vdd_tone dc {vdd} sin({vdd} {amplitude:.6g} {TONES[0]:.6g} {onset:.6g})",
              f"vtone vdd_tone 0 sin(0 {amplitude:.6g} {TONES[1]:.6g} {onset:.6g})"]
    lines += [f".ic v({node})={volts:.6g}" for node, volts in vco.start_point(setup, f"{name}_op", band, vctrl).items()]
    lines += [transient(1 / (STEPS_PER_CYCLE * target), tstop), ".save v(vdd) v(vreg)", ".end"]
    plot = finish(setup, start(setup, name, "\n".join(lines) + "\n"), tstop)
    vco.check_temperature(setup, name, None)

    supply = tone_amplitudes(plot.time, plot.vector("v(vdd)"), TONES, begin, end)
    regulated = tone_amplitudes(plot.time, plot.vector("v(vreg)"), TONES, begin, end)
    return {tone: 20 * np.log10(out / into) for tone, into, out in zip(TONES, supply, regulated)}


def run_corner():
    setup = corner()
    figures, cases = {}, []
    try:
        found = search(setup)
        for target, (band, lock) in sorted(found.items()):
            load, frequency = lock_load(setup, target, band, lock)
            cases.append({"target_hz": target, "search_vctrl": lock, "ring_hz": frequency, "load": load})

        results = vco.regulator_figures(setup, "regulator", [case["load"] for case in cases])
        for index, (case, (_, margin, crossover, _)) in enumerate(zip(cases, results)):
            frequencies, supply = vco.read_ac(setup["folder"] / f"regulator_{index}_s.txt")
            grid, decibels = sweep_points(frequencies, supply[:, 3])
            case.update(margin_deg=margin, crossover_hz=crossover, frequency_hz=grid.tolist(), ac_db=decibels.tolist())

        for case in cases:
            band, vctrl = case["load"][:2]
            name = label(case["target_hz"])
            case["transient_db"] = ripple_check(setup, f"ripple_{name}", band, vctrl, case["target_hz"])
    except (SimulationFailed, rawfile.RawFileError, ValueError) as error:
        print_figures(figures)
        print(f"rejection: {error}", file=sys.stderr)
        return 1

    differences = []
    for case in cases:
        name = label(case["target_hz"])
        band, vctrl, vreg, current, conductance, capacitance = case["load"]
        frequencies, decibels = np.array(case["frequency_hz"]), np.array(case["ac_db"])
        worst = worst_point(frequencies, decibels)
        figures[f"band_{name}"] = band
        figures[f"vctrl_{name}_mv"] = vctrl * 1e3
        figures[f"vctrl_search_{name}_mv"] = case["search_vctrl"] * 1e3
        figures[f"ring_{name}_ghz"] = case["ring_hz"] / 1e9
        figures[f"ring_ma_{name}"] = current * 1e3
        figures[f"ring_conductance_ratio_{name}"] = conductance * vreg / current
        figures[f"ring_cap_{name}_pf"] = capacitance * 1e12
        figures[f"reg_pm_{name}_deg"] = case["margin_deg"]
        figures[f"ac_100mhz_{name}_db"] = np.interp(np.log(100e6), np.log(frequencies), decibels)
        figures[f"ac_worst_{name}_db"] = worst[1]
        figures[f"ac_worst_{name}_mhz"] = worst[0] / 1e6
        for tone, value in case["transient_db"].items():
            at = np.interp(np.log(tone), np.log(frequencies), decibels)
            figures[f"tran_{tone / 1e6:.0f}mhz_{name}_db"] = value
            differences.append(value - at)
    figures["tran_minus_ac_max_db"] = max(differences, key=abs)
    print_figures(figures)

    cpu = sum(setup["cpu_s"].values())
    record = {"corner": setup["name"], "temp_c": setup["temp"], "vdd": setup["vdd"], "cpu_s": cpu,
              "cases": [{**case, "transient_db": {f"{tone:g}": value for tone, value in case["transient_db"].items()}}
                        for case in cases]}
    (setup["folder"] / RECORD_NAME).write_text(json.dumps(record, indent=1))
    print(f"cpu_s = {cpu:.0f}")
    return 0


# gathering

def read_runs(folder):
    """Every run's record under folder, one a corner and temperature end."""
    runs = {}
    for path in sorted(Path(folder).rglob(RECORD_NAME)):
        record = json.loads(path.read_text())
        key = (record["corner"], float(record["temp_c"]))
        if key in runs:
            raise SystemExit(f"{folder}: two runs at {key[0]}, {key[1]:g} C")
        runs[key] = record
    wanted = [(name, temperature) for name in CORNERS for temperature in vco.TEMPERATURE_ENDS]
    missing = [f"{name} {temperature:g} C" for name, temperature in wanted if (name, temperature) not in runs]
    if missing:
        raise SystemExit(f"{folder}: no run at {', '.join(missing)}")
    return [runs[key] for key in wanted]


def provenance():
    def git(*words):
        return subprocess.run(["git", *words], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    commit = git("rev-parse", "--short", "HEAD") or "unknown"
    outputs = {"doc/rejection.csv", "doc/plots/rejection.png"}
    changed = [line[3:] for line in git("status", "--porcelain", "--untracked-files=no").splitlines()]
    if any(path not in outputs for path in changed):
        commit += " with local changes"
    return commit, datetime.date.today().isoformat()


def write_csv(path, runs):
    commit, date = provenance()
    with open(path, "w", newline="") as handle:
        handle.write(f"# Generated by benches/rejection.py (make rejection) from commit {commit} on {date}. "
                     ".ac of vdd to vreg with the ring as its measured load; transient_db is the check with the ring running.\n")
        writer = csv.writer(handle)
        writer.writerow(["corner", "temp_c", "lock_ghz", "band", "vctrl_mv", "frequency_mhz", "ac_db", "transient_db"])
        for run in runs:
            for case in run["cases"]:
                checks = {float(tone): value for tone, value in case["transient_db"].items()}
                for frequency, decibels in zip(case["frequency_hz"], case["ac_db"]):
                    check = next((value for tone, value in checks.items() if abs(tone / frequency - 1) < 1e-6), None)
                    writer.writerow([run["corner"], f"{run['temp_c']:g}", f"{case['target_hz'] / 1e9:.1f}", case["load"][0],
                                     f"{case['load'][1] * 1e3:.1f}", f"{frequency / 1e6:.4g}", f"{decibels:.2f}",
                                     "" if check is None else f"{check:.2f}"])


COLOURS = {"tt": "tab:green", "ss": "tab:blue", "ff": "tab:red"}
STYLES = {-40.0: "-", 125.0: "--"}


def plot(path, runs):
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.4), dpi=80, sharey=True)
    for side, target in zip(axes, vco.TARGETS):
        for run in runs:
            for case in run["cases"]:
                if case["target_hz"] != target:
                    continue
                colour = COLOURS[run["corner"]]
                side.semilogx(case["frequency_hz"], case["ac_db"], STYLES[run["temp_c"]], color=colour, linewidth=1,
                              label=f"{run['corner']}, {run['temp_c']:g} C")
                tones = [float(tone) for tone in case["transient_db"]]
                side.plot(tones, list(case["transient_db"].values()), "o", color=colour, markersize=4,
                          markerfacecolor="none")
        side.axhline(BUDGET_DB, color="0.4", linewidth=0.8)
        side.set_title(f"Lock at {target / 1e9:.1f} GHz", fontsize=9)
        side.set_xlabel("Frequency on vdd (Hz)")
        side.grid(alpha=0.3, which="both")
    axes[0].set_ylabel("vreg / vdd (dB)")
    axes[0].legend(fontsize=7, loc="upper left")
    figure.suptitle(".ac with the ring's measured load (lines), transients with the ring running (circles)", fontsize=9)
    figure.tight_layout()
    figure.savefig(path)


def gather(folder, csv_path, png_path):
    runs = read_runs(folder)
    write_csv(csv_path, runs)
    Path(png_path).parent.mkdir(parents=True, exist_ok=True)
    plot(png_path, runs)

    print(f"Rejection at 100 MHz against {BUDGET_DB:g} dB (.ac, transient in brackets):")
    worst = None
    for run in runs:
        for case in run["cases"]:
            frequencies, decibels = np.array(case["frequency_hz"]), np.array(case["ac_db"])
            at = np.interp(np.log(100e6), np.log(frequencies), decibels)
            verdict = "met" if at <= BUDGET_DB else "MISSED"
            print(f"  {run['corner']} {run['temp_c']:>5g} C, {case['target_hz'] / 1e9:.1f} GHz (band {case['load'][0]}): "
                  f"{at:6.1f} dB ({case['transient_db'][f'{100e6:g}']:.1f} dB) {verdict}")
            frequency, value = worst_point(frequencies, decibels)
            if worst is None or value > worst[1]:
                worst = (frequency, value, run["corner"], run["temp_c"], case["target_hz"])
    frequency, value, name, temperature, target = worst
    print(f"Worst over {SWEEP_START / 1e6:g} MHz to {SWEEP_STOP / 1e9:g} GHz: {value:.1f} dB at {frequency / 1e6:.0f} MHz "
          f"({name}, {temperature:g} C, {target / 1e9:.1f} GHz)")
    print(f"cpu_s = {sum(run['cpu_s'] for run in runs):.0f}")
    return 0


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gather", nargs=3, metavar=("RUNS", "CSV", "PNG"),
                        help="collect the runs under RUNS into the CSV and the plot")
    arguments = parser.parse_args()
    if arguments.gather:
        return gather(*arguments.gather)
    return run_corner()


if __name__ == "__main__":
    sys.exit(main())
