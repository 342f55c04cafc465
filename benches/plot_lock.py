#!/usr/bin/env python3
"""Lock transient of an acquisition run: phase error at the PFD and the control voltage."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
from gyrel import edges, rawfile  # noqa: E402


def main(raw_path, png_path, title):
    plot = rawfile.read_last(raw_path)
    time = plot.time
    vdd = float(np.max(plot.vector("v(ref)")))
    ref = edges.crossings(time, plot.vector("v(ref)"), vdd / 2, "rise")
    fdiv = edges.crossings(time, plot.vector("v(fdiv)"), vdd / 2, "rise")
    # phase error only once the PFD runs
    release = edges.crossings(time, plot.vector("v(cp_en)"), vdd / 2, "rise")[0]
    ref = ref[ref > release]
    errors = edges.phase_errors(ref, fdiv)

    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.8), dpi=80)
    upper.plot(ref * 1e9, errors * 1e12, ".-", markersize=3)
    upper.axhspan(-10, 10, color="0.9")
    upper.set_ylabel("phase error (ps)")
    upper.set_title(title)
    lower.plot(time * 1e9, plot.vector("v(xcore.vctrl)") * 1e3)
    lower.set_ylabel("vctrl (mV)")
    lower.set_xlabel("time (ns)")
    for axis in (upper, lower):
        axis.grid(True, alpha=0.4)
    figure.tight_layout()
    figure.savefig(png_path)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        raise SystemExit("usage: plot_lock.py RAW PNG TITLE")
    main(*sys.argv[1:])
