#!/usr/bin/env python3
"""Gyrel's characterisation script: oscillator gain at this corner, then the closed loop on transistors."""

import argparse
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

from gyrel import edges, power, rawfile, spur  # noqa: E402

FREF = 400e6
TARGET = 6.4e9
RATIO = 16
BANDWIDTH = 16e6
PUMP_STEP = 0.7e-6
FILTER_R = 3.8e3
FILTER_C1 = 15.7e-12
FILTER_C2 = 0.33e-12
PHASE_STEP = 100e-12
STEPS_PER_CYCLE = 50

# Every run starts from zero, and the bias cell takes 20 to 45 ns to start, so each run first powers up.
POWER_UP_NS = 30.0
SEGMENT_NS = 5.0
SWEEP_VOLTS = (0.29, 0.31, 0.33, 0.35, 0.37, 0.39, 0.41, 0.43)
CLOSED_NS = 250.0
LAST_CYCLES = 20

BLOCKS = ["pfd", "cp", "lf", "reg", "ring", "div2", "divn", "bias", "buf"]


class SimulationFailed(RuntimeError):
    pass


# corner

def corner():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SystemExit(f"characterise: {', '.join(missing)} not set; run it through signoff sim or signoff run")
    return {
        "header": Path(os.environ["SIGNOFF_HEADER"]),
        "netlist": Path(os.environ["SIGNOFF_NETLIST"]),
        "folder": Path(os.environ["SIGNOFF_DIR"]),
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "res_scale": float(os.environ.get("SIGNOFF_RES_SCALE", 1)),
        "cap_scale": float(os.environ.get("SIGNOFF_CAP_SCALE", 1)),
        "name": os.environ.get("SIGNOFF_CORNER", "tt"),
    }


# deck

def filter_node(netlist):
    """The node between the filter's resistor and C1, which the presets drive and the settling run starts from."""
    text = netlist.read_text()
    body = re.search(r"(?ims)^\.subckt\s+gyrel_lf\b(.*?)^\.ends", text)
    if not body:
        raise SimulationFailed(f"{netlist} has no gyrel_lf")
    for line in body[1].splitlines():
        words = line.split()
        if words and words[0][0] in "cC" and "15.7p" in line:
            node = [word for word in words[1:3] if word.lower() not in ("vss", "0")]
            if len(node) == 1:
                return node[0]
    raise SimulationFailed("gyrel_lf has no capacitor of 15.7 pF to vss")


def core_text(behavioural, held=None):
    """The core, with the named blocks replaced by their behavioural models.

    held is a PWL text for vctrl. The oscillator benches hold vctrl with a source inside a copy of
    the core, because the filter's node is not a port.
    """
    text = (ROOT / "spice" / "gyrel_core.spice").read_text()
    for block in behavioural:
        text = re.sub(rf"(?m)^(x{block} .*) gyrel_{block}$", rf"\1 gyrel_{block}_behavioural", text)
    if held:
        text = text.replace(".ends gyrel_core", f"vbench_hold vctrl vss pwl({held})\n.ends gyrel_core")
    return text


def pwl(points, edge=100e-12):
    """PWL text for levels that change at the given times: [(time, level), ...], the first at 0."""
    words = [f"0 {points[0][1]:.6g}"]
    for (_, before), (time, after) in zip(points, points[1:]):
        words += [f"{time:.6e} {before:.6g}", f"{time + edge:.6e} {after:.6g}"]
    return " ".join(words)


def pwl_clock(rises, vdd, tstop, edge=20e-12):
    """PWL points of a 50 % clock rising at the given times, low before the first."""
    period = np.median(np.diff(rises))
    points = ["0", "0"]
    for rise in rises:
        fall = rise + period / 2
        for time, volts in ((rise - edge / 2, 0), (rise + edge / 2, vdd), (fall - edge / 2, vdd), (fall + edge / 2, 0)):
            if 0 < time < tstop:
                points += [f"{time:.6e}", f"{volts:.4g}"]
    return " ".join(points)


def deck(setup, name, codes, start, tstop, core, ref_edges=None, enable_at=None, saves=()):
    """A transient deck of the whole core with its controls set by codes, from start (node: volts).

    A code is a number, or a list of (time, value) for one that changes during the run.
    """
    vdd = setup["vdd"]
    lines = [f"Gyrel {name}", f'.include "{setup["header"]}"', f'.include "{setup["netlist"]}"']
    if setup["behavioural"]:
        lines.append(f'.include "{ROOT / "spice" / "behavioural.spice"}"')
    lines += [core, ""]

    # supplies
    lines += [f"vsupply vdd 0 {vdd}", f"vdriver vdrv 0 {vdd}"]

    # controls from the logic, through its output resistance
    widths = {"band": 3, "icp": 7, "divsel": 3, "presel": 2, "hold": 1, "en": 1}
    for bus, width in widths.items():
        schedule = codes[bus] if isinstance(codes[bus], list) else [(0.0, codes[bus])]
        for bit in range(width):
            net = bus if width == 1 else f"{bus}{bit}"
            levels = [(time, vdd * ((value >> bit) & 1)) for time, value in schedule]
            source = f"pwl({pwl(levels, 20e-12)})" if len(levels) > 1 else f"{levels[0][1]:.6g}"
            lines += [f"v{net} {net}_src 0 {source}", f"r{net} {net}_src {net} 1k"]
    if enable_at is None:
        lines.append("vcp_en cp_en_src 0 0")
    else:
        lines.append(f"vcp_en cp_en_src 0 pwl({pwl([(0.0, 0.0), (enable_at, vdd)], 20e-12)})")
    lines.append("rcp_en cp_en_src cp_en 1k")

    # reference: 20 ps edges through two bench inverters
    lines += [
        ".subckt bench_inverter in out vdd vss",
        "Np out in vdd vdd pmos_lvt l=20n nfin=4",
        "Nn out in vss vss nmos_lvt l=20n nfin=3",
        ".ends bench_inverter",
    ]
    if ref_edges is None:
        lines.append("vref ref_src 0 0")
    else:
        lines.append(f"vref ref_src 0 pwl({pwl_clock(ref_edges, vdd, tstop)})")
    lines += ["rref ref_src ref_a 200", "xdrv1 ref_a ref_b vdrv 0 bench_inverter", "xdrv2 ref_b ref vdrv 0 bench_inverter"]

    # core and its loads
    lines.append("xcore ref clkout fdiv band2 band1 band0 icp6 icp5 icp4 icp3 icp2 icp1 icp0 "
                 "divsel2 divsel1 divsel0 hold presel1 presel0 en cp_en vdd 0 gyrel_core")
    lines.append("cspine clkout 0 40f")

    # start
    lines += [f".ic v({node})={volts:.6f}" for node, volts in start.items()]
    step = 1 / (TARGET * STEPS_PER_CYCLE)
    # The stop time is kept off the grid of digital events, where ngspice can end on a "timestep too small".
    lines.append(f".tran {step:.4g} {tstop + 0.37 * step:.9g} 0 {step:.4g} uic")
    lines.append(".save " + " ".join(saves))
    lines.append(".end")
    return "\n".join(lines) + "\n"


def simulate(setup, name, text, tstop=None):
    """Run ngspice on one deck and return the last plot. tstop is None for an operating point."""
    folder = setup["folder"]
    deck_path, raw_path, log_path = folder / f"{name}.sp", folder / f"{name}.raw", folder / f"{name}.log"
    deck_path.write_text(text)
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    done = subprocess.run(["ngspice", "-b", "-r", str(raw_path), "-o", str(log_path), str(deck_path)],
                          cwd=folder, stdin=subprocess.DEVNULL, stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT)
    setup["cpu_s"][name] = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    log = log_path.read_text(errors="replace") if log_path.exists() else ""

    # ngspice can abort with exit code 0, so the log and the last time point are checked too
    trouble = re.search(r"(?im)^.*(simulation\(s\) aborted|timestep too small|no convergence|interrupted due to error|"
                        r"^error\b.*|ic on non-existent node).*$", log)
    if done.returncode != 0 or trouble:
        reason = trouble[0].strip() if trouble else f"exit code {done.returncode}"
        raise SimulationFailed(f"{name}: ngspice failed ({reason}); see {log_path}")
    plot = rawfile.read_last(raw_path)
    if tstop is not None and plot.time[-1] < tstop * (1 - 1e-6):
        raise SimulationFailed(f"{name}: the run stopped at {plot.time[-1]:.4g} s of {tstop:.4g} s; see {log_path}")
    return plot


# oscillator at this corner

def preset(setup, vctrl):
    """Supplies, filter and vreg at t = 0. Without the supplies here, every capacitor to vdd starts
    uncharged and throws its far node above vdd."""
    vdd = setup["vdd"]
    return {"vdd": vdd, "vdrv": vdd, "xcore.vctrl": vctrl, f"xcore.xlf.{setup['zero_node']}": vctrl, "xcore.vreg": 1.25 * vctrl}


def held_sweep(setup, name, points):
    """Ring frequency at clk_div for each (band, vctrl), with vctrl held, in one run after power-up.

    Each point holds for one segment and is read over the segment's second half.
    """
    starts = [POWER_UP_NS * 1e-9 + index * SEGMENT_NS * 1e-9 for index in range(len(points))]
    tstop = starts[-1] + SEGMENT_NS * 1e-9
    held = pwl([(0.0, points[0][1])] + [(start, vctrl) for start, (_, vctrl) in zip(starts[1:], points[1:])])
    bands = [(0.0, points[0][0])] + [(start, band) for start, (band, _) in zip(starts[1:], points[1:])]
    codes = {"band": bands, "icp": 0, "divsel": RATIO // 2 - 4, "presel": 1, "hold": 0, "en": 1}
    core = core_text(setup["behavioural"], held)
    text = deck(setup, name, codes, preset(setup, points[0][1]), tstop, core, saves=("v(xcore.clk_div)",))
    plot = simulate(setup, name, text, tstop)

    rises = edges.crossings(plot.time, plot.vector("v(xcore.clk_div)"), setup["vdd"] / 2, "rise")
    found = []
    for start, point in zip(starts, points):
        inside = rises[(rises > start + SEGMENT_NS * 0.5e-9) & (rises <= start + SEGMENT_NS * 1e-9)]
        if len(inside) < 5:
            raise SimulationFailed(f"{name}: clk_div has {len(inside)} rising edges at band {point[0]}, vctrl {point[1]:.3f} V")
        found.append((len(inside) - 1) / (inside[-1] - inside[0]))
    return found


def find_operating_point(setup):
    """The band closest to 6.4 GHz at the middle preset, then the vctrl for 6.4 GHz and the gain there."""
    scale = setup["vdd"] / 0.70
    middle = 0.35 * scale
    per_band = held_sweep(setup, "bands", [(band, middle) for band in range(8)])
    for band, frequency in enumerate(per_band):
        print(f"band{band}_ghz = {frequency / 1e9:.4f}")
    band = min(range(8), key=lambda trial: abs(per_band[trial] - TARGET))

    volts = np.array(SWEEP_VOLTS) * scale
    sweep = np.array(held_sweep(setup, "sweep", [(band, vctrl) for vctrl in volts]))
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
    codes = {"band": band, "icp": code, "divsel": RATIO // 2 - 4, "presel": 1, "hold": 0, "en": 1}
    core = core_text(setup["behavioural"])
    tstop = POWER_UP_NS * 1e-9
    start = preset(setup, vctrl) | pump_servo(setup, vctrl, code)
    text = deck(setup, "edges", codes, start, tstop, core, saves=("v(fdiv)",))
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
    text = deck(setup, "lock", codes, start, tstop, core, ref_edges, enable, saves)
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
    parser.add_argument("mode", choices=["loop"])
    parser.add_argument("--behavioural", default="",
                        help="comma-separated blocks to replace by behavioural models, for bring-up by hand only")
    arguments = parser.parse_args()

    setup = corner()
    behavioural = [block for block in arguments.behavioural.split(",") if block]
    unknown = set(behavioural) - set(BLOCKS)
    if unknown:
        raise SystemExit(f"characterise: no block named {', '.join(sorted(unknown))}")
    setup |= {"behavioural": behavioural, "cpu_s": {}}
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
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    print(f"lock_cpu_s = {setup['cpu_s']['lock']:.0f}")
    print(f"cpu_s = {sum(setup['cpu_s'].values()):.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
