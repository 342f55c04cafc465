#!/usr/bin/env python3
"""Tuning curves of every band from the vco bench's CSV files, one line style a temperature."""

import csv
import sys
from collections import defaultdict

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

STYLES = {-40.0: "-", 125.0: "--"}


def read(paths):
    """Points measured at each run's own temperature: {(temperature, band): [(vctrl, GHz), ...]}."""
    curves = defaultdict(list)
    corners = set()
    for path in paths:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
        if not rows:
            raise SystemExit(f"{path}: no points")
        for row in rows:
            if row["temp_c"] != row["run_temp_c"]:
                continue
            corners.add(row["corner"])
            curves[(float(row["temp_c"]), int(row["band"]))].append((float(row["vctrl_v"]), float(row["frequency_ghz"])))
    return curves, corners


def main(png_path, *csv_paths):
    if not csv_paths:
        raise SystemExit("usage: plot_tuning.py OUT.png TUNING.csv ...")
    curves, corners = read(csv_paths)
    figure, axes = plt.subplots(figsize=(5.6, 4.2), dpi=80)
    colours = plt.get_cmap("viridis")
    for (temperature, band), points in sorted(curves.items()):
        points.sort()
        axes.plot([vctrl for vctrl, _ in points], [ghz for _, ghz in points], STYLES.get(temperature, ":"),
                  color=colours(band / 7), marker=".", markersize=4,
                  label=f"{temperature:g} C" if band == 0 else None)
    for target in (3.2, 6.4):
        axes.axhline(target, color="0.6", linewidth=0.8)
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("clk_div (GHz)")
    axes.set_title(f"Bands 0 to 7, vco bench on transistors, {', '.join(sorted(corners))}")
    axes.legend(loc="upper left", fontsize=8)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(png_path)


if __name__ == "__main__":
    main(*sys.argv[1:])
