#!/usr/bin/env python3
"""Loop gain bench: the loop's bandwidth and phase margin after trim at every ratio, from short block runs."""

import re
import sys

import numpy as np

import model_blocks as blocks
import model_measure as measure
import model_noise as noise_runs
from bench import FREF, ROOT, SimulationFailed, corner, finish, print_figures, start
from gyrel import loop, rawfile, rules
from gyrel.parameters import CornerParameters

RTL = ROOT / "rtl" / "gyrel_ctrl.sv"


def rtl_trim_constant(path=RTL):
    """The trim constant's reset value in the logic."""
    text = path.read_text()
    found = re.findall(r"(?m)^\s*localparam\s+logic\s*\[\d+:0\]\s*TRIM_CONSTANT\s*=\s*\d*'d(\d+)\s*;", text)
    if len(found) != 1:
        raise SimulationFailed(f"{path.name}: found {len(found)} TRIM_CONSTANT reset values, not one")
    return int(found[0])


# the logic's choices from counts

def choose(setup, ratios, neighbours=False):
    """Band by the closest count at the middle preset, the pump code from the gain counts at the low and
    high presets in that band, and the acquisition preset's ladder code from the counts at the low preset
    and the ladder's gain code, for each ratio, as the logic's rules give them.

    With neighbours, each ratio's entry also lists the bands next to it that a small drift would hand
    the search to (gyrel.loop.covered_bands), each with its own code. Each ratio's entry keeps the
    counts of every band and the reads at the middle preset that gave them. The ring is read on the
    model bench's oscillator deck (bias, regulator, ring and its loads), with vctrl held and rising
    only, as the logic measures it.
    """
    low, middle, high = blocks.presets(setup)
    ladder = blocks.gain_ladder_v(setup)
    found = blocks.read_oscillator(setup, *blocks.oscillator_run(setup, "bands", [(band, middle) for band in range(8)]))
    per_band = {point["band"]: point for point in found}
    figures = {f"band{band}_ghz": per_band[band]["frequency"] / 1e9 for band in range(8)}

    counts, bands = {}, {}
    for ratio in ratios:
        counts[ratio] = {band: rules.band_count(point["frequency"], ratio, FREF) for band, point in per_band.items()}
        bands[ratio] = loop.covered_bands(counts[ratio]) if neighbours else [rules.search_band(counts[ratio])]

    chosen = sorted({band for found in bands.values() for band in found})
    points = [(band, volts) for volts in sorted({low, high, ladder}) for band in chosen]
    trims = {(point["band"], point["vctrl"]): point
             for point in blocks.read_oscillator(setup, *blocks.oscillator_run(setup, "trim", points))}

    constant = rtl_trim_constant()
    plan = {}
    for ratio in ratios:
        entries = []
        for band in bands[ratio]:
            curve = [trims[(band, low)], per_band[band], trims[(band, high)]]
            count_low, count_high, count_ladder = rules.gain_counts(
                curve[0]["frequency"], curve[2]["frequency"], trims[(band, ladder)]["frequency"], FREF)
            entries.append({"band": band, "code": rules.trim_code(count_high - count_low, ratio, constant),
                            "dcount": count_high - count_low, "curve": curve, "ladder_read": trims[(band, ladder)],
                            "preset": rules.predicted_preset(count_low, count_ladder, ratio)})
        picked = entries[0]
        plan[ratio] = picked | {"neighbours": entries[1:], "counts": counts[ratio], "middle_reads": found}
        tag = f"n{ratio}_"
        figures |= {f"{tag}band": picked["band"], f"{tag}dcount": picked["dcount"], f"{tag}icp_code": picked["code"],
                    f"{tag}preset_code": picked["preset"],
                    f"{tag}kvco_secant_ghz_per_v": (picked["curve"][2]["frequency"] - picked["curve"][0]["frequency"])
                    / (high - low) / 1e9}
    return plan, figures


def halfway_points(presets, bands):
    """(band, vctrl) halfway between adjacent presets in each band, vctrl rising.

    The ring's gain bends between presets (47.5 mV apart, and 46 to 113 mV up to the high preset at tt
    from -40 to 125 C), so the model's curves get
    these points too. At tt, N = 16 the presets of 0.27, 0.35 and 0.43 V alone put Kvco at the lock 5 % low.
    """
    levels = [(low + high) / 2 for low, high in zip(presets, presets[1:])]
    return [(band, volts) for volts in levels for band in sorted(bands)]


def slope_gain(curve, frequency):
    """The vctrl for the frequency and the ring's gain there, from the quadratic through the three
    preset points."""
    volts = np.array([point["vctrl"] for point in curve])
    frequencies = np.array([point["frequency"] for point in curve])
    fit = np.polyfit(volts, frequencies, 2)
    roots = [root.real for root in np.roots(fit - np.array([0, 0, frequency])) if abs(root.imag) < 1e-12]
    if not roots:
        raise SimulationFailed(f"no vctrl reaches {frequency / 1e9:g} GHz in the chosen band")
    vctrl = min(roots, key=lambda root: abs(root - volts[1]))
    return vctrl, float(np.polyval(np.polyder(fit), vctrl))


def model_parameters(setup, plan):
    """The model's parameters from short block runs: the filter from the netlist, the pump at the
    chosen codes, the chosen bands' curves and the regulator's response in them. Also returns the up
    and down currents at each chosen code."""
    scales = {name: setup[name] for name in ("res_scale", "cap_scale", "wire_scale")}
    r, c1, c2 = measure.filter_values(setup["netlist"].read_text(), scales)

    # picked bands ahead of their neighbours, so a band's regulator is read where it is picked
    entries = [(ratio, entry) for ratio, entry in plan.items()]
    entries += [(ratio, neighbour) for ratio, entry in plan.items() for neighbour in entry.get("neighbours", ())]

    codes = sorted({entry["code"] for _, entry in entries})
    runs, up, down, tstop = blocks.pump_current_runs(setup, blocks.presets(setup)[1], codes)
    started = [start(setup, f"pump_{code}", text) for code, text in runs]
    currents, pump = [], {}
    for (code, _), run in zip(runs, started):
        up_amps, down_amps, _ = blocks.read_pump(finish(setup, run, tstop), up, down)
        currents.append((code, (up_amps + down_amps) / 2))
        pump[code] = (up_amps, down_amps)
    # the model interpolates the pump between codes, so a single code gets a line through zero
    if len(currents) == 1:
        currents.insert(0, (0, 0.0))

    curves = {entry["band"]: list(entry["curve"]) for _, entry in entries}
    points = halfway_points(blocks.presets(setup), curves)
    for point in blocks.read_oscillator(setup, *blocks.oscillator_run(setup, "halfway", points)):
        curves[point["band"]].append(point)
    curves = {band: sorted(curve, key=lambda point: point["vctrl"]) for band, curve in curves.items()}

    # the regulator in each chosen band at the vctrl where it locks
    operating = []
    for ratio, entry in entries:
        if any(point["band"] == entry["band"] for point in operating):
            continue
        curve = entry["curve"]
        try:
            vctrl, _ = slope_gain(curve, ratio * FREF)
        except SimulationFailed:
            # A neighbour that never reaches the target is no candidate for the rows, and its
            # regulator is read at the middle preset. A picked band fails in the rows instead.
            vctrl = curve[1]["vctrl"]
        volts = [point["vctrl"] for point in curve]
        operating.append(dict(band=entry["band"], vctrl=vctrl, frequency=ratio * FREF,
                              vreg=float(np.interp(vctrl, volts, [point["vreg"] for point in curve])),
                              ring_amps=float(np.interp(vctrl, volts, [point["ring_amps"] for point in curve]))))
    loads = noise_runs.held_ring_run(setup, operating)
    capacitance = noise_runs.ring_capacitance(setup, operating)
    frequency, responses = blocks.regulator_ac(setup, operating, [(load["conductance"], value)
                                                                  for load, value in zip(loads, capacitance)])
    fits = {point["band"]: blocks.fit_regulator(frequency, response)[:2] for point, response in zip(operating, responses)}
    tau, _ = blocks.preset_step(setup)
    reset, _ = blocks.pfd_run(setup)

    parameters = CornerParameters(
        corner=setup["name"], vdd=setup["vdd"], fref=FREF, r_ohm=r, c1_f=c1, c2_f=c2,
        pump_codes=[code for code, _ in currents], pump_currents_a=[amps for _, amps in currents],
        band_vctrl_v={band: [point["vctrl"] for point in curve] for band, curve in curves.items()},
        band_frequency_hz={band: [point["frequency"] for point in curve] for band, curve in curves.items()},
        band_vreg_v={band: [point["vreg"] for point in curve] for band, curve in curves.items()},
        regulator_num={band: fit[0] for band, fit in fits.items()},
        regulator_den={band: fit[1] for band, fit in fits.items()},
        preset_v=blocks.presets(setup), preset_tau_s=tau, pfd_reset_s=reset, trim_constant=rtl_trim_constant(),
        note=f"Measured at corner {setup['name']} in the bands that the logic's search picks only.")
    return parameters, pump


# the rows

def row_figures(rows):
    """The three rows of gyrel.loop.bandwidth_rows and the picked band's loop at each ratio."""
    figures = {name: rows[name] for name in ("bw_min_mhz", "bw_max_mhz", "pm_min_deg")}
    for ratio, found in rows["per_ratio"].items():
        picked = found[0]
        figures |= {f"n{ratio}_band": picked["band"], f"n{ratio}_code": picked["code"],
                    f"n{ratio}_fc_mhz": picked["fc_hz"] / 1e6, f"n{ratio}_pm_deg": picked["pm_deg"],
                    f"n{ratio}_bands_covered": len(found)}
    return figures


def main():
    setup = corner()
    try:
        plan, figures = choose(setup, loop.RATIOS, neighbours=True)
        parameters, _ = model_parameters(setup, plan)
        parameters.save(setup["folder"] / "parameters.json")
        rows = loop.bandwidth_rows(parameters, counts={ratio: entry["counts"] for ratio, entry in plan.items()})
        figures |= row_figures(rows)
    except (SimulationFailed, rawfile.RawFileError, measure.MeasurementError, ValueError, KeyError) as error:
        print(f"loop_gain: {error}", file=sys.stderr)
        return 1
    cpu = {f"{name}_cpu_s": round(seconds) for name, seconds in setup["cpu_s"].items()}
    print_figures(figures | cpu | {"cpu_s": round(sum(setup["cpu_s"].values()))})
    return 0


if __name__ == "__main__":
    sys.exit(main())
