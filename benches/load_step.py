#!/usr/bin/env python3
"""make load-step: TIE at clk_buf and clkout while a neighbouring tensor array steps its load, from the model."""

import argparse
import csv
import re
import subprocess
import sys
import tomllib
from datetime import date
from pathlib import Path

import matplotlib
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

from gyrel import edges, rawfile, supply  # noqa: E402
from gyrel.parameters import CornerParameters  # noqa: E402
import vco  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ("tt", "ss", "ff")
TEMPERATURES = (-40, 125)
TARGETS = (3.2e9, 6.4e9)
FREF = 400e6
STEP_S = 50e-12

# the vco bench's ripple run: 20 mV peak to peak at 100 MHz, read over the bench's own window
RIPPLE_HZ = vco.RIPPLE_HZ
RIPPLE_WINDOW_S = (vco.RIPPLE_SETTLE_NS * 1e-9, vco.RIPPLE_SETTLE_NS * 1e-9 + vco.RIPPLE_PERIODS / vco.RIPPLE_HZ)
TONE_VOLTS_PP = 20e-3


def label(target):
    return f"{target / 1e9:.1f}".replace(".", "g")


# inputs

def read_figures(path):
    """name = number lines, as a bench prints its figures."""
    figures = {}
    for line in Path(path).read_text().splitlines():
        found = re.fullmatch(r"\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*", line)
        if found:
            try:
                figures[found[1]] = float(found[2])
            except ValueError:
                raise ValueError(f"{path}: {found[1]} is not a number ({found[2]!r})") from None
    if not figures:
        raise ValueError(f"{path}: no figures")
    return figures


def read_rejection(path):
    """{(corner, temp_c, lock_ghz): (frequencies_hz, dB)} from make rejection's CSV."""
    sweeps = {}
    with open(path, newline="") as handle:
        rows = csv.DictReader(line for line in handle if not line.startswith("#"))
        for row in rows:
            key = (row["corner"], int(float(row["temp_c"])), float(row["lock_ghz"]))
            sweeps.setdefault(key, []).append((float(row["frequency_mhz"]) * 1e6, float(row["ac_db"])))
    if not sweeps:
        raise ValueError(f"{path}: no sweep rows")
    return {key: tuple(np.array(column) for column in zip(*sorted(points))) for key, points in sweeps.items()}


def read_load(path):
    with open(path, "rb") as handle:
        data = tomllib.load(handle)
    try:
        rail = supply.Rail(data["rail"]["resistance_mohm"] * 1e-3, data["rail"]["inductance_ph"] * 1e-12,
                           data["rail"]["capacitance_nf"] * 1e-9)
        points = [(time_ns * 1e-9, amps) for time_ns, amps in data["load"]["points"]]
    except (KeyError, TypeError, ValueError) as error:
        raise ValueError(f"{path}: needs [rail] inductance_ph, capacitance_nf, resistance_mohm and [load] points "
                         f"of (time_ns, current_a) ({error})") from None
    return rail, points


def ripple_paths(folder, target):
    """The ring's sensitivity to vreg as the vco bench printed it, and its other paths from vdd fitted to
    the same bench's ripple run, from its clk_buf and clkout edges."""
    figures = read_figures(folder / "command.log")
    name = label(target)
    sensitivity = figures[f"s_{name}_per_v"]
    plot = rawfile.read_last(folder / f"ripple_{name}.raw")
    time, vdd = plot.time, plot.vector("v(vdd)")
    level = np.mean(vdd) / 2
    rises = {net: edges.crossings(time, plot.vector(f"v({net})"), level, "rise") for net in ("clk_buf", "clkout")}
    clk_buf = rises["clk_buf"][(rises["clk_buf"] >= RIPPLE_WINDOW_S[0]) & (rises["clk_buf"] <= RIPPLE_WINDOW_S[1])]
    paths = supply.supply_paths(time, vdd, plot.vector("v(vreg)"), clk_buf, rises["clkout"], sensitivity)
    return int(figures[f"band_{name}"]), sensitivity, paths


# the chain

def case_ties(deviation, rejection, sensitivity, paths, error):
    """Peak-to-peak TIE (s) through vreg alone, at clk_buf and at clkout, and the clkout waveform."""
    vreg_only = supply.tie_from_supply(STEP_S, deviation, rejection, sensitivity, 0.0, 0.0, error)
    clk_buf = supply.tie_from_supply(STEP_S, deviation, rejection, sensitivity, paths.direct_per_v,
                                     paths.delay_s_per_v, error)
    clkout = clk_buf + paths.buffer_delay_s_per_v * deviation
    return np.ptp(vreg_only), np.ptp(clk_buf), np.ptp(clkout), clk_buf, clkout


def provenance(outputs):
    def git(*words):
        return subprocess.run(["git", *words], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    commit = git("rev-parse", "--short", "HEAD") or "unknown"
    changed = [line[3:] for line in git("status", "--porcelain", "--untracked-files=no").splitlines()]
    if any(path not in outputs for path in changed):
        commit += " with local changes"
    return commit


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", type=Path, default=ROOT / "build/signoff/gyrel/spec",
                        help="a signoff spec folder holding model/CORNER/parameters.json and vco/CORNER_temp_T/")
    parser.add_argument("--model", type=Path, help="folder of the model bench's CORNER folders, if not under --runs")
    parser.add_argument("--vco", type=Path, help="folder of the vco bench's CORNER_temp_T folders, if not under --runs")
    parser.add_argument("--source", default="", help="where the run folders come from, for the CSV's first line")
    parser.add_argument("--profile", type=Path, default=ROOT / "tests/cases/load_step.toml")
    parser.add_argument("--rejection", type=Path, default=ROOT / "doc/rejection.csv")
    parser.add_argument("--csv", type=Path, default=ROOT / "doc/load_step.csv")
    parser.add_argument("--plot", type=Path, default=ROOT / "doc/plots/load_step.png")
    arguments = parser.parse_args()
    model_folder = arguments.model or arguments.runs / "model"
    vco_folder = arguments.vco or arguments.runs / "vco"

    missing = [str(path) for path in
               [model_folder / corner / "parameters.json" for corner in CORNERS]
               + [vco_folder / f"{corner}_temp_{temperature}" / "command.log"
                  for corner in CORNERS for temperature in TEMPERATURES] if not path.exists()]
    if missing:
        print("load-step: missing " + ", ".join(missing) + "; run make test, or signoff sim signoff/gyrel.toml "
              "model and vco at tt, ss and ff, and give their folders", file=sys.stderr)
        return 1

    # vdd under the load step
    rail, points = read_load(arguments.profile)
    time = np.arange(0.0, points[-1][0], STEP_S)
    current = supply.profile(points, time)
    deviation = -rail.droop(time, current)
    grid = np.fft.rfftfreq(time.size, STEP_S)
    print(f"load step: {np.ptp(current):.2f} A into {rail.inductance_h * 1e12:g} pH, {rail.capacitance_f * 1e9:g} nF "
          f"and {rail.resistance_ohm * 1e3:g} mOhm: resonance {rail.resonance_hz / 1e6:.1f} MHz, Q {rail.q:.1f}, "
          f"first droop {-deviation.min() * 1e3:.1f} mV, overshoot {deviation.max() * 1e3:.1f} mV")

    # the check: the specification's tone over 200 whole periods
    tone = TONE_VOLTS_PP / 2 * np.sin(2 * np.pi * RIPPLE_HZ * time)

    sweeps = read_rejection(arguments.rejection)
    rows, worst = [], {}
    for corner in CORNERS:
        parameters = CornerParameters.load(model_folder / corner / "parameters.json")
        for target in TARGETS:
            error, chosen = supply.loop_error(parameters, round(target / FREF), grid)
            for temperature in TEMPERATURES:
                band, sensitivity, paths = ripple_paths(vco_folder / f"{corner}_temp_{temperature}", target)
                frequencies, decibels = sweeps[(corner, temperature, round(target / 1e9, 1))]
                rejection = supply.minimum_phase(frequencies, decibels, grid)
                vreg_only, clk_buf, clkout, buf_wave, out_wave = case_ties(deviation, rejection, sensitivity, paths, error)
                tone_clk_buf = case_ties(tone, rejection, sensitivity, paths, error)[1]
                row = dict(corner=corner, temp_c=temperature, lock_ghz=target / 1e9, band=band, s_per_v=sensitivity,
                           direct_per_v=paths.direct_per_v, delay_ps_per_mv=paths.delay_s_per_v * 1e9,
                           buffer_delay_ps_per_mv=paths.buffer_delay_s_per_v * 1e9, fit_residual_ps=paths.residual_s * 1e12,
                           model_fc_mhz=chosen["fc_hz"] / 1e6, tie_vreg_path_ps=vreg_only * 1e12,
                           tie_clk_buf_ps=clk_buf * 1e12, tie_clkout_ps=clkout * 1e12,
                           tone_tie_clk_buf_ps=tone_clk_buf * 1e12)
                rows.append(row)
                key = (corner, target)
                if key not in worst or clk_buf > worst[key][0]["tie_clk_buf_ps"] * 1e-12:
                    worst[key] = (row, buf_wave, out_wave)

    print("Peak-to-peak TIE under the load step (model, worse temperature end):")
    for (corner, target), (row, _, _) in worst.items():
        print(f"  {corner} {target / 1e9:.1f} GHz: clk_buf {row['tie_clk_buf_ps']:.2f} ps, clkout {row['tie_clkout_ps']:.2f} ps "
              f"at {row['temp_c']} C (through vreg alone {row['tie_vreg_path_ps']:.2f} ps; "
              f"20 mV at 100 MHz gives {row['tone_tie_clk_buf_ps']:.2f} ps at clk_buf)")
        row["worse_end"] = 1
    for name, column in (("load_step_tie_pp_ps", "tie_clk_buf_ps"), ("load_step_tie_clkout_pp_ps", "tie_clkout_ps")):
        print(f"{name} = {max(row[column] for row in rows):.3g}")

    # outputs
    commit = provenance({str(path.resolve().relative_to(ROOT)) for path in (arguments.csv, arguments.plot)
                         if path.resolve().is_relative_to(ROOT)})
    source = arguments.source or f"the model and vco benches' run folders in {arguments.runs}"
    columns = ["corner", "temp_c", "lock_ghz", "band", "s_per_v", "direct_per_v", "delay_ps_per_mv",
               "buffer_delay_ps_per_mv", "fit_residual_ps", "model_fc_mhz", "tie_vreg_path_ps", "tie_clk_buf_ps",
               "tie_clkout_ps", "tone_tie_clk_buf_ps", "worse_end"]
    with open(arguments.csv, "w", newline="") as handle:
        handle.write(f"# Generated by benches/load_step.py (make load-step) from commit {commit} on {date.today()}, "
                     f"with {arguments.profile.name}, doc/rejection.csv and {source}. The figures are the model's, "
                     "from inputs measured on transistors.\n")
        writer = csv.writer(handle)
        writer.writerow(columns)
        for row in rows:
            row.setdefault("worse_end", 0)
            writer.writerow([f"{row[column]:.4g}" if isinstance(row[column], float) else row[column] for column in columns])

    row, buf_wave, out_wave = max(worst.values(), key=lambda found: found[0]["tie_clkout_ps"])
    figure, axes = plt.subplots(2, 1, figsize=(6, 4), dpi=80, sharex=True)
    axes[0].plot(time * 1e9, deviation * 1e3, color="0.3", linewidth=0.8)
    axes[0].set_ylabel("vdd change (mV)")
    axes[1].plot(time * 1e9, buf_wave * 1e12, linewidth=0.8, label="clk_buf")
    axes[1].plot(time * 1e9, out_wave * 1e12, linewidth=0.8, label="clkout")
    axes[1].set_ylabel("TIE (ps)")
    axes[1].set_xlabel("Time (ns)")
    axes[1].legend(fontsize=7)
    for axis in axes:
        axis.grid(alpha=0.3)
    figure.suptitle(f"Load step, model: {row['corner']}, {row['temp_c']} C, {row['lock_ghz']:.1f} GHz", fontsize=9)
    figure.tight_layout()
    arguments.plot.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(arguments.plot)
    return 0


if __name__ == "__main__":
    sys.exit(main())
