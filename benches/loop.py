#!/usr/bin/env python3
"""Loop bench: oscillator gain at this corner, then the closed loop on transistors."""

import argparse
import math
import sys

import numpy as np

from bench import (BLOCKS, FREF, POWER_UP_NS, SimulationFailed, core_deck, core_text, corner, filter_node, pwl,
                   preset, ring_frequencies, simulate)
from gyrel import edges, power, rawfile, spur

TARGET = 6.4e9
RATIO = 16
BANDWIDTH = 16e6
PUMP_STEP = 0.7e-6
FILTER_R = 3.8e3
FILTER_C1 = 15.7e-12
FILTER_C2 = 0.33e-12
PHASE_STEP = 100e-12
STEPS_PER_CYCLE = 50
SWEEP_VOLTS = (0.29, 0.31, 0.33, 0.35, 0.37, 0.39, 0.41, 0.43)
CLOSED_NS = 250.0
LAST_CYCLES = 20


def find_operating_point(setup):
    """The band closest to 6.4 GHz at the middle preset, then the vctrl for 6.4 GHz and the gain there."""
    scale = setup["vdd"] / 0.70
    middle = 0.35 * scale
    per_band = ring_frequencies(setup, "bands", [(band, middle) for band in range(8)], RATIO)
    for band, frequency in enumerate(per_band):
        print(f"band{band}_ghz = {frequency / 1e9:.4f}")
    band = min(range(8), key=lambda trial: abs(per_band[trial] - TARGET))

    volts = np.array(SWEEP_VOLTS) * scale
    sweep = np.array(ring_frequencies(setup, "sweep", [(band, vctrl) for vctrl in volts], RATIO))
    for vctrl, frequency in zip(volts, sweep):
        print(f"sweep_{vctrl * 1e3:.0f}mv_ghz = {frequency / 1e9:.4f}")
    if not np.all(np.diff(sweep) > 0):
        raise SimulationFailed(f"the ring's frequency does not rise with vctrl in band {band}")
    if not sweep[0] <= TARGET <= sweep[-1]:
        raise SimulationFailed(f"band {band} spans {sweep[0] / 1e9:.3f} to {sweep[-1] / 1e9:.3f} GHz, "
                               f"which misses {TARGET / 1e9:g} GHz")

    # quadratic through the three points nearest the crossing
    centre = min(max(int(np.searchsorted(sweep, TARGET)), 1), len(volts) - 2)
    nearest = slice(centre - 1, centre + 2)
    fit = np.polyfit(volts[nearest], sweep[nearest], 2)
    roots = [root.real for root in np.roots(fit - np.array([0, 0, TARGET]))
             if abs(root.imag) < 1e-12 and volts[0] <= root.real <= volts[-1]]
    if not roots:
        raise SimulationFailed(f"no vctrl in band {band} gives {TARGET / 1e9:g} GHz")
    vctrl = min(roots, key=lambda root: abs(root - volts[nearest].mean()))
    gain = float(np.polyval(np.polyder(fit), vctrl))
    low, high = np.interp([0.27 * scale, 0.43 * scale], volts, sweep)
    secant = (high - low) / (0.16 * scale)
    return band, vctrl, gain, secant


def pump_code(gain, setup):
    """Pump code that puts the loop's crossover at 16 MHz for this ring gain (linear model, C2 pole included)."""
    c1, c2, r = FILTER_C1 * setup["cap_scale"], FILTER_C2 * setup["cap_scale"], FILTER_R * setup["res_scale"]
    s = 2j * math.pi * BANDWIDTH
    series = r + 1 / (s * c1)
    impedance = series / (1 + s * c2 * series)
    loop_per_amp = abs(impedance / (2 * math.pi) * (2 * math.pi * gain / s) / RATIO)
    current = 1 / loop_per_amp
    return max(1, min(127, round(current / PUMP_STEP))), current


# closed loop

def pump_servo(setup, vctrl, code):
    """The pump's up gate and servo load diode, settled with the pump idle at this vctrl and code.

    The servo moves the up gate at about 1 mV/ns, far slower than the settling run can wait, while a
    cold start holds the pump idle for microseconds first. So the settling run starts from the
    servo's operating point, found here by an operating point of the bias cell and the pump alone.
    """
    vdd = setup["vdd"]
    lines = ["Gyrel pump servo", f'.include "{setup["header"]}"', f'.include "{setup["netlist"]}"',
             f"vsupply vdd 0 {vdd}", f"vctrl vctrl 0 {vctrl:.6f}",
             "xbias vdd 0 0 vdd ibias_cp ibias_reg ibias_amp ibleed vpre vdd 0 gyrel_bias",
             "rreg ibias_reg 0 80k", "rbleed ibleed 0 80k",
             "vup up 0 0", f"vupb upb 0 {vdd}", "vdn dn 0 0", f"vdnb dnb 0 {vdd}"]
    lines += [f"vicp{bit} icp{bit} 0 {vdd * ((code >> bit) & 1)}" for bit in range(7)]
    lines += ["xcp up upb dn dnb ibias_cp ibias_amp icp6 icp5 icp4 icp3 icp2 icp1 icp0 vctrl vdd vdd 0 gyrel_cp",
              ".op", ".end"]
    plot = simulate(setup, "pump_servo", "\n".join(lines) + "\n")
    return {node: float(plot.vector(f"v({node.removeprefix('xcore.')})")[0]) for node in ("xcore.xcp.vgp", "xcore.xcp.servomirror")}


def settling_run(setup, band, vctrl, code):
    """Open loop until the pump is enabled, then a reference that lags the divider by the phase step."""
    codes = {"band": band, "icp": code, "divsel": RATIO // 2 - 4, "presel": 1, "hold": 0, "en": 1, "cp_en": 0}
    core = core_text(setup["behavioural"])
    step = 1 / (TARGET * STEPS_PER_CYCLE)
    tstop = POWER_UP_NS * 1e-9
    start = preset(setup, vctrl) | pump_servo(setup, vctrl, code)
    text = core_deck(setup, "edges", codes, start, tstop, step, core, saves=("v(fdiv)",))
    probe = simulate(setup, "edges", text, tstop)
    fdiv = edges.crossings(probe.time, probe.vector("v(fdiv)"), setup["vdd"] / 2, "rise")
    fdiv = fdiv[fdiv > tstop / 2]
    if len(fdiv) < 4:
        raise SimulationFailed(f"edges: fdiv has {len(fdiv)} rising edges in the second half of the open-loop run")
    setup["open_loop_ppm"] = (1 / np.mean(np.diff(fdiv)) / FREF - 1) * 1e6

    # pump enabled 1 ns before the first compared divider edge, reference 100 ps behind it
    first = fdiv[-1]
    enable = first - 1.0e-9
    tstop = first + CLOSED_NS * 1e-9
    ref_edges = first + PHASE_STEP + np.arange(-5, int((tstop - first) * FREF) + 2) / FREF
    ref_edges = ref_edges[ref_edges > 0.1e-9]

    saves = ("v(ref)", "v(fdiv)", "v(xcore.vctrl)", "i(vsupply)", "v(clkout)")
    codes["cp_en"] = [(0.0, 0), (enable, 1)]
    text = core_deck(setup, "lock", codes, start, tstop, step, core, ref_edges, saves)
    return simulate(setup, "lock", text, tstop), enable


def judge_lock(setup, plot, enable, gain):
    vdd, time = setup["vdd"], plot.time
    ref = edges.crossings(time, plot.vector("v(ref)"), vdd / 2, "rise")
    fdiv = edges.crossings(time, plot.vector("v(fdiv)"), vdd / 2, "rise")
    ref = ref[ref > enable]
    errors = edges.phase_errors(ref, fdiv)
    if len(errors) < LAST_CYCLES + 10:
        raise SimulationFailed(f"lock: only {len(errors)} reference cycles after the pump was enabled")
    last = errors[-LAST_CYCLES:]
    window = (ref[-LAST_CYCLES - 1], ref[-1])

    # A divider that counts wrong can still line fdiv up with ref, so the count and clkout are checked too.
    counted = np.count_nonzero((fdiv > window[0] - 0.5 / FREF) & (fdiv <= window[1] - 0.5 / FREF))
    if counted != LAST_CYCLES:
        raise SimulationFailed(f"lock: {counted} divider edges against {LAST_CYCLES} reference edges in the last window")
    output = edges.crossings(time, plot.vector("v(clkout)"), vdd / 2, "rise")
    output = output[(output > window[0]) & (output <= window[1])]
    if len(output) < 2 or abs((len(output) - 1) / (output[-1] - output[0]) / (RATIO * FREF) - 1) > 1e-3:
        raise SimulationFailed(f"lock: clkout does not run at {RATIO * FREF / 1e9:g} GHz in the last window")

    # settled from the reference edge after the last one outside 10 ps
    outside = np.flatnonzero(np.abs(errors) > 10e-12)
    settled = not len(outside) or outside[-1] + 1 < len(ref)
    settle = ref[outside[-1] + 1] - enable if len(outside) and settled else (0.0 if settled else ref[-1] - enable)

    inside = (time >= window[0]) & (time <= window[1])
    return {
        "settled": float(settled),
        "fout_ghz": (len(output) - 1) / (output[-1] - output[0]) / 1e9,
        "first_error_ps": errors[0] * 1e12,
        "lock_error_ps": np.max(np.abs(last)) * 1e12,
        "static_error_ps": abs(np.mean(last)) * 1e12,
        "static_offset_ps": np.mean(last) * 1e12,
        "settle_ns": settle * 1e9,
        "spur_dbc": spur.spur_from_ripple(time[inside], plot.vector("v(xcore.vctrl)")[inside], FREF, gain),
        "power_mw": power.average_power_mw(time[inside], plot.vector("i(vsupply)")[inside], vdd),
        "vctrl_locked_mv": np.mean(plot.vector("v(xcore.vctrl)")[inside]) * 1e3,
    }


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--behavioural", default="",
                        help="comma-separated blocks to replace by behavioural models, for bring-up by hand only")
    arguments = parser.parse_args()

    setup = corner()
    behavioural = [block for block in arguments.behavioural.split(",") if block]
    unknown = set(behavioural) - set(BLOCKS)
    if unknown:
        raise SystemExit(f"loop: no block named {', '.join(sorted(unknown))}")
    setup["behavioural"] = behavioural
    setup["zero_node"] = "zero" if "lf" in behavioural else filter_node(setup["netlist"])
    print(f"behavioural_blocks = {len(behavioural)}")

    try:
        band, vctrl, gain, secant = find_operating_point(setup)
        code, current = pump_code(gain, setup)
        print(f"band = {band}")
        print(f"vctrl_mv = {vctrl * 1e3:.2f}")
        print(f"kvco_ghz_per_v = {gain / 1e9:.3f}")
        print(f"kvco_secant_ghz_per_v = {secant / 1e9:.3f}")
        print(f"icp_code = {code}")
        print(f"icp_ua = {current * 1e6:.2f}")
        sys.stdout.flush()

        plot, enable = settling_run(setup, band, vctrl, code)
        print(f"open_loop_error_ppm = {setup['open_loop_ppm']:.0f}")
        figures = judge_lock(setup, plot, enable, gain)
    except (SimulationFailed, rawfile.RawFileError, ValueError) as error:
        print(f"loop: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    print(f"lock_cpu_s = {setup['cpu_s']['lock']:.0f}")
    print(f"cpu_s = {sum(setup['cpu_s'].values()):.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
