#!/usr/bin/env python3
"""Model bench: the blocks measured at this corner, then the z-domain model's rows."""

import json
import re
import subprocess
import sys

import numpy as np

import model_blocks as blocks
import model_measure as measure
import model_noise as noise_runs
from bench import FREF, ROOT, SimulationFailed, corner, finish, print_figures, start
from gyrel import loop, noise, rawfile
from gyrel.parameters import CornerParameters
from loop_gain import row_figures, rtl_trim_constant

COLD_START = ROOT / "benches" / "model_coldstart.py"
LOCK_RATIO = 16
KICK_CHARGE = 0.5e-15
SOURCES = {"ring": "rj_ring_ps", "pump": "rj_pump_ps", "regulator": "rj_regulator_ps",
           "filter resistor": "rj_resistor_ps", "reference (assumed)": "rj_reference_ps"}


# blocks

def filter_part(setup):
    scales = {name: setup[name] for name in ("res_scale", "cap_scale", "wire_scale")}
    r, c1, c2 = measure.filter_values(setup["netlist"].read_text(), scales)
    print_figures({"filter_r_kohm": r / 1e3, "filter_c1_pf": c1 * 1e12, "filter_c2_pf": c2 * 1e12})
    return r, c1, c2


def oscillator_part(setup):
    first, second = blocks.band_points(setup)
    # Band 0 at 0.25 V comes first. vreg overshoots by about 5 mV in the first nanosecond and falls back
    # only as the ring discharges it, so this point is read after 6 ns.
    runs = [blocks.oscillator_run(setup, "bands_low", first, first_ns=6.0), blocks.oscillator_run(setup, "bands_high", second)]
    found = [point for run in runs for point in blocks.read_oscillator(setup, *run)]
    by_band = {band: sorted((point for point in found if point["band"] == band), key=lambda point: point["vctrl"])
               for band in range(8)}
    for band, points in by_band.items():
        frequencies = [point["frequency"] for point in points]
        if np.any(np.diff(frequencies) <= 0):
            raise SimulationFailed(f"band {band}: the frequency does not rise with vctrl "
                                   f"({', '.join(f'{f / 1e9:.3f}' for f in frequencies)} GHz)")
        middle = points[2]
        print(f"band{band}_middle_ghz = {middle['frequency'] / 1e9:.4f}")
    return by_band


def pump_part(setup, vctrl):
    runs, up, down, tstop = blocks.pump_current_runs(setup, vctrl)
    currents = []
    for index in range(0, len(runs), 2):
        pair = runs[index:index + 2]
        started = [start(setup, f"pump_{code}", text) for code, text in pair]
        for (code, _), run in zip(pair, started):
            up_amps, down_amps, _ = blocks.read_pump(finish(setup, run, tstop), up, down)
            currents.append((code, (up_amps + down_amps) / 2))
            print(f"pump_code{code}_ua = {(up_amps + down_amps) / 2 * 1e6:.4g}")
    return currents


def operating_points(parameters, by_band):
    """Each band's vctrl: its lock point at the highest ratio whose search covers it, else the middle
    preset; vreg there from the runs with vctrl held."""
    chosen = {}
    for ratio in loop.RATIOS:
        for band in loop.covered_bands(loop.band_counts(parameters, ratio)):
            try:
                chosen[band] = (loop.lock_point(parameters, band, ratio)[0], ratio)
            except ValueError:
                pass
    points = []
    for band in range(8):
        vctrl, ratio = chosen.get(band, (parameters.preset_v[1], None))
        measured = by_band[band]
        volts = [point["vctrl"] for point in measured]
        points.append(dict(band=band, vctrl=vctrl, ratio=ratio, frequency=parameters.frequency(band, vctrl),
                           vreg=float(np.interp(vctrl, volts, [point["vreg"] for point in measured])),
                           ring_amps=float(np.interp(vctrl, volts, [point["ring_amps"] for point in measured]))))
    return points


def regulator_part(setup, operating):
    capacitance = noise_runs.ring_capacitance(setup, operating)
    for point, value in zip(operating, capacitance):
        point["capacitance"] = value
    loads = [(point["conductance"], point["capacitance"]) for point in operating]
    frequency, responses = blocks.regulator_ac(setup, operating, loads)
    fits = {}
    for point, response in zip(operating, responses):
        band = point["band"]
        num, den, error = blocks.fit_regulator(frequency, response)
        fits[band] = (num, den)
        magnitude = np.abs(response / response[0])
        bandwidth = frequency[np.argmax(magnitude < 2 ** -0.5)] if np.any(magnitude < 2 ** -0.5) else frequency[-1]
        print_figures({f"ring_load{band}_ms": point["conductance"] * 1e3,
                       f"ring_load{band}_ratio": point["conductance"] * point["vreg"] / point["ring_amps"],
                       f"ring_load{band}_pf": point["capacitance"] * 1e12,
                       f"regulator{band}_dc_gain": abs(response[0]),
                       f"regulator{band}_bw_mhz": bandwidth / 1e6,
                       f"regulator{band}_order": len(den) - 1,
                       f"regulator{band}_fit_error_pct": error * 100})
    return fits


# noise

def noise_part(setup, parameters, point, code, kicks):
    band, vreg = point["band"], kicks["vreg"]
    density, capacitance = noise_runs.ring_noise(setup, band, vreg, kicks["waveforms"])
    q_max = capacitance * vreg
    gamma = noise.isf_from_kicks(noise_runs.uniform_isf(kicks["phase"], kicks["advance_s"]), kicks["charge_c"],
                                 kicks["period_s"], q_max)
    terms = noise_runs.node_terms(density)
    # The stages are equal, so each node runs 2T/3 behind the node before it, and its ISF is phase1's
    # delayed by that much. Each node keeps its own noise from the held-node runs.
    nodes = [noise.RingNode(gamma=noise_runs.shifted(gamma, 2 * index / 3), white_psd_a2_hz=terms[node][0],
                            flicker_psd_a2=terms[node][1], q_max_c=q_max)
             for index, node in enumerate(noise_runs.NODES)]
    print_figures({"ring_isf_rms": float(np.sqrt(np.mean(gamma ** 2))), "ring_isf_dc": float(np.mean(gamma)),
                   "ring_q_max_fc": q_max * 1e15, "kick_ring_ghz": kicks["frequency_hz"] / 1e9,
                   "kick_even_part_fs": float(np.max(np.abs(kicks["even_s"]))) * 1e15})

    f_pump, pump_psd, _ = noise_runs.pump_noise(setup, code, point["vctrl"])
    f_reg, reg_psd = noise_runs.regulator_noise(setup, band, point["vctrl"], point["conductance"], point["capacitance"])

    transfer = noise.LoopTransfer(parameters, band, LOCK_RATIO, code)
    offsets = noise.offsets()

    def on_grid(f, psd):
        return np.exp(np.interp(np.log(offsets), np.log(f), np.log(psd)))
    contributions = {
        "ring": (offsets, noise.ring_contribution(transfer, offsets, nodes)),
        # up and dn both on: the mean source is half the measured density
        "pump": (offsets, noise.pump_contribution(transfer, offsets, on_grid(f_pump, pump_psd) / 2)),
        "regulator": (offsets, noise.regulator_contribution(transfer, offsets, on_grid(f_reg, reg_psd))),
        "filter resistor": (offsets, noise.resistor_contribution(transfer, offsets, setup["temp"])),
    }
    shares = noise.jitter(contributions)
    record = {"note": "estimate from ISF kicks and .noise of the blocks, not a measured jitter",
              "corner": setup["name"], "offset_hz": list(offsets),
              "s_phi_rad2_hz": {name: list(psd) for name, (_, psd) in contributions.items()},
              "rms_s": shares}
    (setup["folder"] / "phase_noise.json").write_text(json.dumps(record, indent=1) + "\n")
    noise.plot_phase_noise(setup["folder"] / "phase_noise.png", contributions,
                           title=f"Phase noise at 6.4 GHz by source, corner {setup['name']} (estimate)")
    return shares


# cold start

def cold_start(setup, parameters_path):
    """lock_us of the logic's cold start on Icarus, closed around the plant with these parameters."""
    done = subprocess.run([sys.executable, str(COLD_START), str(parameters_path), str(setup["folder"] / "cold_start")],
                          cwd=ROOT, capture_output=True, text=True, timeout=900)
    (setup["folder"] / "cold_start.log").write_text(done.stdout + done.stderr)
    found = dict(re.findall(r"(?m)^(cold_start_band|cold_start_code|lock_us) = (\S+)$", done.stdout))
    if done.returncode != 0 or len(found) != 3:
        raise SimulationFailed(f"cold start: the logic's run gave no lock_us (exit {done.returncode}); "
                               f"see {setup['folder'] / 'cold_start.log'}")
    return {name: float(value) for name, value in found.items()}


def main():
    setup = corner()
    print("Random jitter: rj_rms_ps and its shares are estimates from ISF kicks and .noise, not a measured jitter.")
    try:
        r, c1, c2 = filter_part(setup)
        by_band = oscillator_part(setup)
        currents = pump_part(setup, blocks.presets(setup)[1])
        tau, _ = blocks.preset_step(setup)
        reset, widths = blocks.pfd_run(setup)
        print_figures({"preset_tau_ns": tau * 1e9, "pfd_reset_ps": reset * 1e12})
        ladder_levels, ladder_errors = blocks.ladder_run(setup)
        print_figures({**{f"ladder_code{code}_mv": level * 1e3 for code, level in zip(blocks.LADDER_CODES, ladder_levels)},
                       "ladder_error_codes": blocks.worst_error(ladder_errors)})

        design = dict(corner=setup["name"], vdd=setup["vdd"], fref=FREF, r_ohm=r, c1_f=c1, c2_f=c2,
                      pump_codes=[code for code, _ in currents], pump_currents_a=[amps for _, amps in currents],
                      band_vctrl_v={band: [p["vctrl"] for p in points] for band, points in by_band.items()},
                      band_frequency_hz={band: [p["frequency"] for p in points] for band, points in by_band.items()},
                      band_vreg_v={band: [p["vreg"] for p in points] for band, points in by_band.items()},
                      regulator_num={band: [1.0] for band in range(8)}, regulator_den={band: [1.0] for band in range(8)},
                      preset_v=blocks.presets(setup), preset_tau_s=tau, pfd_reset_s=reset,
                      trim_constant=rtl_trim_constant())
        # the regulator's fits need the operating points, which need the band curves first
        operating = operating_points(CornerParameters(**design), by_band)
        loads = noise_runs.held_ring_run(setup, operating)
        for point, load in zip(operating, loads):
            point["conductance"] = load["conductance"]

        # kicks at 6.4 GHz in the band picked for N = 16, beside the regulator's runs
        lock_band = loop.trimmed(CornerParameters(**design), LOCK_RATIO)["band"]
        held_vreg = noise_runs.held_vreg_for(loads[lock_band], LOCK_RATIO * FREF)
        kick_run = noise_runs.kick_run(setup, lock_band, held_vreg, LOCK_RATIO * FREF, KICK_CHARGE)
        fits = regulator_part(setup, operating)
        design["regulator_num"] = {band: fit[0] for band, fit in fits.items()}
        design["regulator_den"] = {band: fit[1] for band, fit in fits.items()}
        parameters = CornerParameters(**design, note=f"Measured by the model bench at corner {setup['name']} "
                                                     "from transistor runs of the schematic netlists in ngspice.")
        point = operating[lock_band]
        error, gain = blocks.step_check(setup, lock_band, point["vctrl"], point["ring_amps"], *fits[lock_band])
        print_figures({"regulator_step_error_pct": error, "regulator_step_gain": gain,
                       "steps_per_cycle_min": setup["steps_per_cycle"]})
        kicks = noise_runs.read_kicks(setup, kick_run)

        # rows after trim
        design_constant = loop.design_trim_constant(parameters, log=None)
        print_figures({"trim_constant_rtl": parameters.trim_constant, "trim_constant_design": design_constant})
        rows = loop.bandwidth_rows(parameters)
        print_figures(row_figures(rows))
        parameters.save(setup["folder"] / "parameters.json")

        lock = rows["per_ratio"][LOCK_RATIO][0]
        shares = noise_part(setup, parameters, operating[lock["band"]], lock["code"], kicks)
        for source, name in SOURCES.items():
            print(f"{name} = {shares[source] * 1e12:.4g}")
        print(f"rj_rms_ps = {shares['total'] * 1e12:.4g}")
        sys.stdout.flush()
    except (SimulationFailed, rawfile.RawFileError, measure.MeasurementError, ValueError, KeyError) as error:
        print(f"model: {error}", file=sys.stderr)
        print(f"cpu_s = {sum(setup['cpu_s'].values()):.0f}")
        return 1
    print(f"cpu_s = {sum(setup['cpu_s'].values()):.0f}")
    print(json.dumps({name: round(value, 1) for name, value in setup["cpu_s"].items()}), file=sys.stderr)
    sys.stdout.flush()

    try:
        print_figures(cold_start(setup, setup["folder"] / "parameters.json"))
    except (SimulationFailed, subprocess.TimeoutExpired) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
