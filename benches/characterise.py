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

# Settling run: open loop until the bias and regulator have settled, then the pump is enabled.
OPEN_NS = 20.0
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


def core_text(behavioural):
    """The core, with the named blocks replaced by their behavioural models."""
    text = (ROOT / "spice" / "gyrel_core.spice").read_text()
    for block in behavioural:
        text = re.sub(rf"(?m)^(x{block} .*) gyrel_{block}$", rf"\1 gyrel_{block}_behavioural", text)
    return text


def bits(value, width, prefix):
    return {f"{prefix}{index}": (value >> index) & 1 for index in range(width)}


def deck(setup, name, codes, start, tstop, ref_edges=None, enable_ns=None, saves=()):
    """A transient deck of the whole core with its controls held by codes, from start (node: volts)."""
    vdd = setup["vdd"]
    lines = [f"Gyrel {name}", f'.include "{setup["header"]}"', f'.include "{setup["netlist"]}"']
    if setup["behavioural"]:
        lines.append(f'.include "{ROOT / "spice" / "behavioural.spice"}"')
    lines += [setup["core"], ""]

    # supplies
    lines += [f"vsupply vdd 0 {vdd}", f"vdriver vdrv 0 {vdd}"]

    # controls from the logic, through its output resistance
    levels = bits(codes["band"], 3, "band") | bits(codes["icp"], 7, "icp") | bits(codes["divsel"], 3, "divsel")
    levels |= bits(codes["presel"], 2, "presel") | {"hold": codes["hold"], "en": 1}
    for net, level in levels.items():
        lines.append(f"v{net} {net}_src 0 {vdd * level}")
        lines.append(f"r{net} {net}_src {net} 1k")
    if enable_ns is None:
        lines += ["vcp_en cp_en_src 0 0"]
    else:
        lines += [f"vcp_en cp_en_src 0 pwl(0 0 {enable_ns}n 0 {enable_ns + 0.02}n {vdd})"]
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
        lines.append("vref ref_src 0 pwl(" + " ".join(pwl_clock(ref_edges, vdd, tstop)) + ")")
    lines += ["rref ref_src ref_a 200", "xdrv1 ref_a ref_b vdrv 0 bench_inverter", "xdrv2 ref_b ref vdrv 0 bench_inverter"]

    # core and its loads
    lines.append("xcore ref clkout fdiv band2 band1 band0 icp6 icp5 icp4 icp3 icp2 icp1 icp0 "
                 "divsel2 divsel1 divsel0 hold presel1 presel0 en cp_en vdd 0 gyrel_core")
    lines.append("cspine clkout 0 40f")

    # start
    lines.append(".ic " + " ".join(f"v({node})={volts:.6f}" for node, volts in start.items()))
    step = 1 / (TARGET * STEPS_PER_CYCLE)
    # The stop time is kept off the grid of digital events, where ngspice can end on a "timestep too small".
    lines.append(f".tran {step:.4g} {tstop + 0.37 * step:.9g} 0 {step:.4g} uic")
    lines.append(".save " + " ".join(saves))
    lines.append(".end")
    return "\n".join(lines) + "\n"


def pwl_clock(rises, vdd, tstop, edge=20e-12):
    """PWL points of a 50 % clock rising at the given times, low before the first."""
    period = np.median(np.diff(rises))
    points = ["0", "0"]
    for rise in rises:
        fall = rise + period / 2
        for time, volts in ((rise - edge / 2, 0), (rise + edge / 2, vdd), (fall - edge / 2, vdd), (fall + edge / 2, 0)):
            if 0 < time < tstop:
                points += [f"{time:.6e}", f"{volts:.4g}"]
    return points


def simulate(setup, name, text, tstop):
    """Run ngspice on one deck; return the last plot and the CPU seconds it took."""
    folder = setup["folder"]
    deck_path, raw_path, log_path = folder / f"{name}.sp", folder / f"{name}.raw", folder / f"{name}.log"
    deck_path.write_text(text)
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    done = subprocess.run(["ngspice", "-b", "-r", str(raw_path), "-o", str(log_path), str(deck_path)],
                          cwd=folder, stdin=subprocess.DEVNULL, stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT)
    seconds = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    log = log_path.read_text(errors="replace") if log_path.exists() else ""

    # ngspice can abort with exit code 0, so the log and the last time point are checked too
    trouble = re.search(r"(?im)^.*(simulation\(s\) aborted|timestep too small|interrupted due to error|^error\b.*).*$", log)
    if done.returncode != 0 or trouble:
        reason = trouble[0].strip() if trouble else f"exit code {done.returncode}"
        raise SimulationFailed(f"{name}: ngspice failed ({reason}); see {log_path}")
    plot = rawfile.read_last(raw_path)
    if plot.time[-1] < tstop * (1 - 1e-6):
        raise SimulationFailed(f"{name}: the run stopped at {plot.time[-1]:.4g} s of {tstop:.4g} s; see {log_path}")
    return plot, seconds


# oscillator at this corner

def start_at(setup, vctrl):
    return {"xcore.vctrl": vctrl, f"xcore.xlf.{setup['zero_node']}": vctrl, "xcore.vreg": 1.25 * vctrl}


def open_loop(setup, name, band, vctrl, tstop=OPEN_NS * 1e-9, saves=("v(xcore.clk_div)", "v(fdiv)")):
    codes = {"band": band, "icp": 0, "divsel": RATIO // 2 - 4, "presel": 1, "hold": 0}
    text = deck(setup, name, codes, start_at(setup, vctrl), tstop, saves=saves)
    plot, seconds = simulate(setup, name, text, tstop)
    setup["cpu_s"] += seconds
    return plot


def ring_frequency(setup, name, band, vctrl):
    """Ring frequency at clk_div over the second half of a short open-loop run."""
    tstop = 10e-9
    plot = open_loop(setup, name, band, vctrl, tstop, saves=("v(xcore.clk_div)",))
    rises = edges.crossings(plot.time, plot.vector("v(xcore.clk_div)"), setup["vdd"] / 2, "rise")
    rises = rises[rises > tstop / 2]
    if len(rises) < 10:
        raise SimulationFailed(f"{name}: clk_div has {len(rises)} rising edges in the last {tstop / 2 * 1e9:g} ns")
    return (len(rises) - 1) / (rises[-1] - rises[0])


def find_operating_point(setup):
    """Band search from the top bit down at the middle preset, then a secant search of vctrl for 6.4 GHz."""
    band, middle = 0, 0.35 * setup["vdd"] / 0.70
    found = {}
    for bit in (2, 1, 0):
        trial = band | (1 << bit)
        found[trial] = ring_frequency(setup, f"band{trial}", trial, middle)
        if found[trial] <= TARGET:
            band = trial
    for neighbour in (band, band + 1):
        if neighbour <= 7 and neighbour not in found:
            found[neighbour] = ring_frequency(setup, f"band{neighbour}", neighbour, middle)
    band = min((band, band + 1), key=lambda trial: abs(found[trial] - TARGET) if trial in found else math.inf)

    low, high = middle - 0.03, middle + 0.03
    f_low = ring_frequency(setup, "secant0", band, low)
    f_high = ring_frequency(setup, "secant1", band, high)
    for iteration in range(4):
        if f_high == f_low:
            raise SimulationFailed("the ring does not move with vctrl")
        guess = high + (TARGET - f_high) * (high - low) / (f_high - f_low)
        guess = min(max(guess, 0.22), 0.48)
        low, f_low = high, f_high
        high, f_high = guess, ring_frequency(setup, f"secant{iteration + 2}", band, guess)
        if abs(f_high / TARGET - 1) < 5e-4:
            break
    else:
        raise SimulationFailed(f"no vctrl in band {band} gives {TARGET / 1e9:g} GHz (reached {f_high / 1e9:.4f} GHz)")

    # gain as the secant over 10 mV about the lock point
    f_minus = ring_frequency(setup, "gain_minus", band, high - 0.005)
    f_plus = ring_frequency(setup, "gain_plus", band, high + 0.005)
    return band, high, f_high, (f_plus - f_minus) / 0.010


def pump_code(gain, setup):
    """Pump code that puts the loop's crossover at 16 MHz for this ring gain (linear model, C2 pole included)."""
    c1, c2, r = FILTER_C1 * setup["cap_scale"], FILTER_C2 * setup["cap_scale"], FILTER_R * setup["res_scale"]
    omega = 2 * math.pi * BANDWIDTH
    s = 1j * omega
    impedance = (r + 1 / (s * c1)) / (1 + s * c2 * (r + 1 / (s * c1)))
    loop_per_amp = abs(impedance / (2 * math.pi) * 2 * math.pi * gain / s / RATIO)
    current = 1 / loop_per_amp
    return max(1, min(127, round(current / PUMP_STEP))), current


# closed loop

def settling_run(setup, band, vctrl, code):
    """Open loop until the pump is enabled, then a reference that lags the divider by the phase step."""
    probe = open_loop(setup, "edges", band, vctrl, tstop=OPEN_NS * 1e-9, saves=("v(fdiv)",))
    fdiv = edges.crossings(probe.time, probe.vector("v(fdiv)"), setup["vdd"] / 2, "rise")
    fdiv = fdiv[fdiv > OPEN_NS * 1e-9 / 2]
    if len(fdiv) < 3:
        raise SimulationFailed(f"edges: fdiv has {len(fdiv)} rising edges in the open-loop run")

    # pump enabled 1 ns before the first compared divider edge, reference 100 ps behind it
    first = fdiv[-1]
    enable = first - 1.0e-9
    tstop = OPEN_NS * 1e-9 + CLOSED_NS * 1e-9
    count = int((tstop - first) * FREF) + 2
    ref_edges = first + PHASE_STEP + np.arange(count) / FREF
    ref_edges = np.concatenate([first + PHASE_STEP - np.arange(1, 6)[::-1] / FREF, ref_edges])
    ref_edges = ref_edges[ref_edges > 0.1e-9]

    codes = {"band": band, "icp": code, "divsel": RATIO // 2 - 4, "presel": 1, "hold": 0}
    saves = ("v(ref)", "v(fdiv)", "v(xcore.vctrl)", "i(vsupply)", "v(clkout)")
    text = deck(setup, "lock", codes, start_at(setup, vctrl), tstop, ref_edges, enable * 1e9, saves)
    plot, seconds = simulate(setup, "lock", text, tstop)
    setup["cpu_s"] += seconds
    return plot, enable, seconds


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

    outside = np.nonzero(np.abs(errors) > 10e-12)[0]
    settle = (ref[outside[-1] + 1] - enable) if len(outside) else 0.0
    if len(outside) and outside[-1] + 1 >= len(ref):
        settle = float("nan")

    inside = (time >= window[0]) & (time <= window[1])
    ripple_spur = spur.spur_from_ripple(time[inside], plot.vector("v(xcore.vctrl)")[inside], FREF, gain)
    supply = power.average_power_mw(time[inside], plot.vector("i(vsupply)")[inside], vdd)
    return {
        "lock_error_ps": float(np.max(np.abs(last))) * 1e12,
        "static_error_ps": float(np.mean(last)) * 1e12,
        "settle_ns": settle * 1e9,
        "spur_dbc": ripple_spur,
        "power_mw": supply,
        "first_error_ps": float(errors[0]) * 1e12,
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
    setup |= {"behavioural": behavioural, "core": core_text(behavioural), "cpu_s": 0.0}
    setup["zero_node"] = "zero" if "lf" in behavioural else filter_node(setup["netlist"])

    try:
        band, vctrl, frequency, gain = find_operating_point(setup)
        code, current = pump_code(gain, setup)
        print(f"behavioural_blocks = {len(behavioural)}")
        print(f"band = {band}")
        print(f"vctrl_mv = {vctrl * 1e3:.2f}")
        print(f"fvco_ghz = {frequency / 1e9:.4f}")
        print(f"kvco_ghz_per_v = {gain / 1e9:.3f}")
        print(f"icp_code = {code}")
        print(f"icp_ua = {current * 1e6:.2f}")
        sys.stdout.flush()

        plot, enable, seconds = settling_run(setup, band, vctrl, code)
        figures = judge_lock(setup, plot, enable, gain)
    except (SimulationFailed, rawfile.RawFileError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    print(f"lock_cpu_s = {seconds:.1f}")
    print(f"cpu_s = {setup['cpu_s']:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
