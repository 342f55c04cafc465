#!/usr/bin/env python3
"""The model's worst settle from the middle preset and from the predicted preset, every corner, ratio, temperature end and passive end."""

import argparse
import csv
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from bench import ROOT, SimulationFailed
import loop as loop_bench
import model_measure as measure
from gyrel import loop, rules
from gyrel.parameters import BANDS, CornerParameters

CSV_PATH = Path("doc/settle_table.csv")
RST_PATH = Path("doc/generated/settle.rst")
GENERATOR = "benches/settle_table.py (make settle-table)"

CORNERS = ("tt", "ss", "ff")
TEMPERATURES = (-40, 125)
PASSIVES = (0.8, 1.2)
COLUMNS = ("corner", "ratio", "temp_c", "passives", "band", "icp_code", "count_low", "count_high", "count_ladder",
           "preset_code",
           "middle_v", "preset_v", "lock_v", "middle_offset_pct", "preset_offset_pct", "middle_settle_ns",
           "preset_settle_ns", "middle_acquire_ns", "preset_acquire_ns", "worst_phase_middle_ps",
           "worst_phase_preset_ps")
SOURCES = ("The band curves and vreg are the vco bench's tuning CSVs at each temperature end, held at their end "
           "values beyond the 0.25 to 0.45 V that they read. The filter's R, C1 and C2 are the loop_gain_ends run's "
           "netlist at the passives' scale. The pump currents, the presets, the regulator's response, the preset's "
           "time constant and the PFD's reset are measured by the loop_gain_ends bench at the same temperature end "
           "with the corner's own passives. The pump follows the line through its measured codes beyond them, and a "
           "band that the bench did not read takes the regulator of the nearest band that it did.")
END_FOLDERS = {-40: "cold", 125: "hot"}


# inputs from the run folders

def tuning_curves(path, temp_c):
    """{band: (vctrl_v, frequency_hz, vreg_v)} of the rows read at temp_c, vctrl rising."""
    points = {}
    with open(path, newline="") as stream:
        for row in csv.DictReader(stream):
            try:
                if float(row["run_temp_c"]) != temp_c or float(row["temp_c"]) != temp_c:
                    continue
                points.setdefault(int(row["band"]), []).append(
                    (float(row["vctrl_v"]), float(row["frequency_ghz"]) * 1e9, float(row["vreg_v"])))
            except (KeyError, TypeError, ValueError) as error:
                raise ValueError(f"{path}: cannot read {row} ({error})") from error
    if sorted(points) != list(BANDS):
        raise ValueError(f"{path}: bands {sorted(points)} at {temp_c} C, not 0 to 7")
    return {band: tuple(map(list, zip(*sorted(found)))) for band, found in points.items()}


def end_set(runs, corner, temp_c):
    """The loop_gain_ends bench's parameter set at one corner and temperature end. The pump reference and
    the high preset follow temperature, so they are taken at the end itself."""
    if temp_c not in END_FOLDERS:
        raise ValueError(f"no loop_gain_ends parameters at {temp_c} C")
    return CornerParameters.load(runs / "loop_gain_ends" / corner / END_FOLDERS[temp_c] / "parameters.json")


def end_parameters(runs, corner, temp_c, passives):
    """The model's parameters at one corner, temperature end and passive scale."""
    base = end_set(runs, corner, temp_c)
    pump = dict(zip(base.pump_codes, base.pump_currents_a))
    regulators = {band: (base.regulator_num[band], base.regulator_den[band]) for band in base.regulator_num}

    # The pump is linear in its code to 0.3 % over the codes read, so the line through them carries the
    # model to the codes that the other temperature end picks, where interpolation would hold the end value.
    slope, offset = np.polyfit(list(pump), list(pump.values()), 1)
    for code in (0, rules.CODE_MAX):
        pump.setdefault(code, max(slope * code + offset, 0.0))
    nearest = {band: regulators[min(regulators, key=lambda read: (abs(read - band), read))] for band in BANDS}

    netlist = (runs / "loop_gain_ends" / corner / "cells.spice").read_text()
    r, c1, c2 = measure.filter_values(netlist, {"res_scale": passives, "cap_scale": passives, "wire_scale": 1.0})
    curves = tuning_curves(runs / "vco" / f"{corner}_temp_{temp_c}" / f"tuning_{corner}_{temp_c}.csv", temp_c)
    vdd = base.vdd
    return CornerParameters(
        corner=corner, vdd=vdd, fref=base.fref, r_ohm=r, c1_f=c1, c2_f=c2,
        pump_codes=sorted(pump), pump_currents_a=[pump[code] for code in sorted(pump)],
        band_vctrl_v={band: curve[0] for band, curve in curves.items()},
        band_frequency_hz={band: curve[1] for band, curve in curves.items()},
        band_vreg_v={band: curve[2] for band, curve in curves.items()},
        regulator_num={band: nearest[band][0] for band in BANDS},
        regulator_den={band: nearest[band][1] for band in BANDS},
        preset_v=base.preset_v,
        preset_tau_s=base.preset_tau_s, pfd_reset_s=base.pfd_reset_s, trim_constant=base.trim_constant,
        note=f"{corner} at {temp_c} C with the passives at {passives:g}. {SOURCES}")


# one row

def settle_row(parameters, ratio):
    """The logic's band, pump code and preset code from the model's curves, and the worst settle and the
    acquisition length from the middle preset and from the predicted preset."""
    p = parameters
    band = rules.search_band(loop.band_counts(p, ratio))
    ladder_v = p.vdd * rules.ladder_fraction(rules.GAIN_LADDER_CODE)
    count_low, count_high, count_ladder = rules.gain_counts(
        p.frequency(band, p.preset_v[0]), p.frequency(band, p.preset_v[2]), p.frequency(band, ladder_v), p.fref)
    code = rules.trim_code(count_high - count_low, ratio, p.trim_constant)
    preset = rules.predicted_preset(count_low, count_ladder, ratio)
    starts = {"middle": p.middle_preset_v, "preset": p.vdd * rules.ladder_fraction(preset)}
    target = ratio * p.fref
    row = {"band": band, "icp_code": code, "count_low": count_low, "count_high": count_high,
           "count_ladder": count_ladder, "preset_code": preset,
           "middle_v": starts["middle"], "preset_v": starts["preset"], "lock_v": loop.lock_point(p, band, ratio)[0]}
    for name, vctrl in starts.items():
        length, settle, phase = loop_bench.acquisition_length(p, ratio, band, code, vctrl)
        row |= {f"{name}_offset_pct": 100 * (p.frequency(band, vctrl) / target - 1),
                f"{name}_settle_ns": settle * 1e9, f"{name}_acquire_ns": length * 1e9,
                f"worst_phase_{name}_ps": phase * 1e12}
    return row


def _case(job):
    runs, corner, ratio, temp_c, passives = job
    row = settle_row(end_parameters(runs, corner, temp_c, passives), ratio)
    return {"corner": corner, "ratio": ratio, "temp_c": temp_c, "passives": passives} | row


def table(runs, jobs=4):
    cases = [(runs, corner, ratio, temp_c, passives) for corner in CORNERS for ratio in loop.RATIOS
             for temp_c in TEMPERATURES for passives in PASSIVES]
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        return list(pool.map(_case, cases))


def worst_rows(rows, start):
    """The row with the longest settle from start ("middle" or "preset") at each corner."""
    key = f"{start}_settle_ns"
    return {corner: max((row for row in rows if row["corner"] == corner), key=lambda row: row[key])
            for corner in CORNERS if any(row["corner"] == corner for row in rows)}


# outputs

def number(value):
    return f"{value:.4g}" if isinstance(value, float) else str(value)


def write_csv(path, rows, note):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as stream:
        stream.write(f"# generated by {GENERATOR} from {note}. The figures are the model's. {SOURCES}\n")
        writer = csv.DictWriter(stream, COLUMNS, lineterminator="\n")
        writer.writeheader()
        writer.writerows({name: number(row[name]) for name in COLUMNS} for row in rows)


def write_rst(path, rows, note):
    header = ["Corner", "N", "Temperature (C)", "Passives", "Band", "Preset code (V)", "Offset from middle (%)",
              "Offset from preset (%)", "Worst settle from middle (ns)", "Worst settle from preset (ns)",
              "Acquisition from middle (ns)", "Acquisition from preset (ns)"]
    text = [f".. generated by {GENERATOR} from {note}", "",
            ".. list-table:: The model's worst settle to 10 ps over 64 start phases of fdiv from the middle and "
            "the predicted preset, and the loop bench's acquisition length for each",
            "   :header-rows: 1", ""]
    lines = [header]
    for row in rows:
        cells = [row["corner"], row["ratio"], row["temp_c"], f"{row['passives']:g}", row["band"],
                 f"{row['preset_code']} ({row['preset_v']:.4f})", f"{row['middle_offset_pct']:+.1f}",
                 f"{row['preset_offset_pct']:+.1f}", f"{row['middle_settle_ns']:.1f}", f"{row['preset_settle_ns']:.1f}",
                 f"{row['middle_acquire_ns']:.1f}", f"{row['preset_acquire_ns']:.1f}"]
        lines.append(cells)
    for cells in lines:
        text += [f"   * - {cells[0]}"] + [f"     - {cell}" for cell in cells[1:]]
    text += ["", f"The figures are the model's. {SOURCES}"]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(text) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", type=Path, required=True,
                        help="a whole run's spec folder, with loop_gain_ends and vco run folders at every corner")
    parser.add_argument("--name", help="the run's name in the tables' first lines, by default its folder")
    parser.add_argument("--jobs", type=int, default=4, help="model processes at once")
    options = parser.parse_args(argv)
    if options.jobs < 1:
        parser.error("--jobs must be at least 1")

    runs = options.runs.resolve()
    folders = [f"loop_gain_ends/{corner}/{end}" for corner in CORNERS for end in END_FOLDERS.values()]
    folders += [f"vco/{corner}_temp_{temp_c}" for corner in CORNERS for temp_c in TEMPERATURES]
    missing = [folder for folder in folders if not (runs / folder).is_dir()]
    if missing:
        print(f"settle_table: no run folder {', '.join(missing)} in {runs}", file=sys.stderr)
        return 1
    note = f"the run folders {', '.join(folders)} of {options.name or runs}"
    try:
        rows = table(runs, options.jobs)
    except (OSError, ValueError, measure.MeasurementError, SimulationFailed) as error:
        print(f"settle_table: {error}", file=sys.stderr)
        return 1

    for row in rows:
        print(f"{row['corner']} N={row['ratio']:2d} {row['temp_c']:4d} C passives {row['passives']:g}: "
              f"band {row['band']}, offset {row['middle_offset_pct']:+.1f} % from middle, "
              f"{row['preset_offset_pct']:+.1f} % from code {row['preset_code']}, worst settle "
              f"{row['middle_settle_ns']:.1f} / {row['preset_settle_ns']:.1f} ns, acquisition "
              f"{row['middle_acquire_ns']:.1f} / {row['preset_acquire_ns']:.1f} ns")
    for start in ("middle", "preset"):
        for corner, row in worst_rows(rows, start).items():
            print(f"worst from {start} at {corner}: N = {row['ratio']}, {row['temp_c']} C, passives {row['passives']:g}, "
                  f"{row[f'{start}_settle_ns']:.1f} ns")
    write_csv(ROOT / CSV_PATH, rows, note)
    write_rst(ROOT / RST_PATH, rows, note)
    return 0


if __name__ == "__main__":
    sys.exit(main())
