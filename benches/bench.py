"""Decks and ngspice runs shared by Gyrel's benches."""

import fcntl
import math
import os
import re
import resource
import subprocess
import sys
import tempfile
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

from gyrel import edges, rawfile  # noqa: E402
import model_measure  # noqa: E402

FREF = 400e6

PROGRESS_FILE = "progress.txt"
PROGRESS_SECONDS = 5.0


# logic outputs and their widths, most significant bit first on the core
# pre is the ladder code, read only with presel 3, and 0 when a deck leaves it out
CONTROLS = {"band": 3, "icp": 7, "divsel": 3, "presel": 2, "pre": 6, "hold": 1, "en": 1, "cp_en": 1}

BLOCKS = ["pfd", "cp", "lf", "reg", "ring", "div2", "divn", "bias", "buf"]


class SimulationFailed(RuntimeError):
    pass


# corner

def corner():
    """This corner's settings from signoff's environment, with a CPU record per run."""
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SystemExit(f"{Path(sys.argv[0]).name}: {', '.join(missing)} not set; run it through signoff sim or signoff run")
    return {
        "header": Path(os.environ["SIGNOFF_HEADER"]),
        "netlist": Path(os.environ["SIGNOFF_NETLIST"]),
        "folder": Path(os.environ["SIGNOFF_DIR"]),
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "temp": float(os.environ.get("SIGNOFF_TEMP", 25)),
        "res_scale": float(os.environ.get("SIGNOFF_RES_SCALE", 1)),
        "cap_scale": float(os.environ.get("SIGNOFF_CAP_SCALE", 1)),
        "wire_scale": float(os.environ.get("SIGNOFF_WIRE_SCALE", 1)),
        "name": os.environ.get("SIGNOFF_CORNER", "tt"),
        "behavioural": [],
        "cpu_s": {},
    }


def preset_scale(setup):
    """The presets and the pump reference are fractions of vdd."""
    return setup["vdd"] / 0.70


# ring frequency estimates, for run lengths and steps

TEMPERATURE_ENDS = (-40.0, 125.0)
STEPS_PER_CYCLE = 50
# Band 7 at 0.45 V at -40 and 125 C. The vco bench read 12.36 and 9.78 GHz at tt and 13.20 and
# 10.45 GHz at ff (signoff sim, schematic, dc75c0c). At ss the figures are older readings (11.2 and
# 8.8 GHz). Each band runs about 13 % under the one above, and below 0.45 V the ring slows at least as
# fast as vctrl to the power 1.2 (1.38 to 1.8 in the loop bench's band reads at tt and ff, dc75c0c and
# 403d877).
BAND7_GHZ = {"tt": (12.9, 10.2), "ss": (11.7, 9.2), "ff": (13.75, 10.9)}
BAND_RATIO = 1.13
TOP_VCTRL = 0.45
VCTRL_POWER = 1.2


def end_estimate(setup, table, unknown):
    """A table's frequency (Hz) at this corner and temperature from its (cold, hot) GHz, linear in
    temperature between the two ends and held at them beyond. A corner not in the table gets unknown."""
    temperature = float(setup["temp"])
    if not math.isfinite(temperature):
        raise ValueError(f"no frequency estimate at {temperature} C")
    cold, hot = table.get(setup["name"], unknown)
    low, high = TEMPERATURE_ENDS
    share = (min(max(temperature, low), high) - low) / (high - low)
    return (cold + share * (hot - cold)) * 1e9


def band_top(setup, band, vctrl=TOP_VCTRL):
    """A high estimate of a band's frequency (Hz), at 0.45 V or at vctrl, for the step of a run whose
    fastest point is there; an unknown corner runs at 15 GHz in band 7."""
    if not (0 <= band <= 7 and vctrl > 0):
        raise ValueError(f"no frequency estimate in band {band} at {vctrl} V")
    return end_estimate(setup, BAND7_GHZ, (15.0, 15.0)) * BAND_RATIO ** (band - 7) * (vctrl / TOP_VCTRL) ** VCTRL_POWER


# netlist

def filter_node(netlist):
    """The node between the filter's resistor and C1, which the presets drive and runs start from."""
    try:
        return model_measure.filter_zero_node(Path(netlist).read_text())
    except model_measure.MeasurementError as error:
        raise SimulationFailed(str(error)) from error


def core_text(behavioural=(), held=None):
    """The core, with the named blocks replaced by their behavioural models.

    held is a PWL text for vctrl. Benches that hold vctrl do it with a source inside a copy of the
    core, because the filter's node is not a port.
    """
    text = (ROOT / "spice" / "gyrel_core.spice").read_text()
    for block in behavioural:
        text = re.sub(rf"(?m)^(x{block} .*) gyrel_{block}$", rf"\1 gyrel_{block}_behavioural", text)
    if held:
        text = text.replace(".ends gyrel_core", f"vbench_hold vctrl vss pwl({held})\n.ends gyrel_core")
    return text


# sources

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


def header(setup, title):
    lines = [f"Gyrel {title}", f'.include "{setup["header"]}"', f'.include "{setup["netlist"]}"']
    if setup["behavioural"]:
        lines.append(f'.include "{ROOT / "spice" / "behavioural.spice"}"')
    return lines


def supplies(vdd, ripple=None):
    """vdd for the core and the bench's drivers. ripple = (peak-to-peak volts, frequency, start time)."""
    if ripple:
        amplitude, frequency, start = ripple
        source = f"dc {vdd} sin({vdd} {amplitude / 2:.6g} {frequency:.6g} {start:.6g})"
    else:
        source = f"{vdd}"
    return [f"vsupply vdd 0 {source}", f"vdriver vdrv 0 {vdd}"]


def controls(codes, vdd, resistance="1k"):
    """The logic's outputs through its output resistance.

    A code is a number, or a list of (time, value) for one that changes during the run.
    """
    return [line for bus in CONTROLS for line in control(bus, codes.get(bus, 0) if bus == "pre" else codes[bus], vdd, resistance)]


def control(bus, schedule, vdd, resistance="1k"):
    """One of the logic's outputs, a value or [(time, value), ...], through its output resistance."""
    schedule = schedule if isinstance(schedule, list) else [(0.0, schedule)]
    width = CONTROLS[bus]
    lines = []
    for bit in range(width):
        net = bus if width == 1 else f"{bus}{bit}"
        levels = [(time, vdd * ((int(value) >> bit) & 1)) for time, value in schedule]
        source = f"pwl({pwl(levels, 20e-12)})" if len(levels) > 1 else f"{levels[0][1]:.6g}"
        lines += [f"v{net} {net}_src 0 {source}", f"r{net} {net}_src {net} {resistance}"]
    return lines


BENCH_INVERTER = [
    ".subckt bench_inverter in out vdd vss",
    "Np out in vdd vdd pmos_lvt l=20n nfin=4",
    "Nn out in vss vss nmos_lvt l=20n nfin=3",
    ".ends bench_inverter",
]


def clock(net, rises, vdd, tstop, supply="vdrv"):
    """A clock with 20 ps edges through 200 Ohm and two bench inverters; no rises holds it low."""
    source = f"pwl({pwl_clock(rises, vdd, tstop)})" if rises is not None and len(rises) else "0"
    return [f"v{net} {net}_src 0 {source}", f"r{net} {net}_src {net}_a 200",
            f"x{net}_drv1 {net}_a {net}_b {supply} 0 bench_inverter", f"x{net}_drv2 {net}_b {net} {supply} 0 bench_inverter"]


CORE_PORTS = ("ref clkout fdiv band2 band1 band0 icp6 icp5 icp4 icp3 icp2 icp1 icp0 "
              "divsel2 divsel1 divsel0 hold presel1 presel0 pre5 pre4 pre3 pre2 pre1 pre0 en cp_en vdd 0")


def core_deck(setup, name, codes, start, tstop, step, core, ref_edges=None, saves=(), ripple=None):
    """A transient deck of the whole core with its controls set by codes, from start (node: volts),
    clkout loaded by the 40 fF spine."""
    vdd = setup["vdd"]
    lines = header(setup, name) + [core, ""]
    lines += supplies(vdd, ripple)
    lines += controls(codes, vdd)
    lines += BENCH_INVERTER + clock("ref", ref_edges, vdd, tstop)
    lines += [f"xcore {CORE_PORTS} gyrel_core", "cspine clkout 0 40f"]
    lines += [f".ic v({node})={volts:.6f}" for node, volts in start.items()]
    lines.append(transient(step, tstop))
    lines.append(".save " + " ".join(saves))
    lines.append(".end")
    return "\n".join(lines) + "\n"


# A ring at 6.4 GHz draws about 1.3 mA from 0.45 V, roughly in proportion to its frequency.
RING_OHMS_AT_6G4 = 350.0

# Blocks with no DC operating point give way to their idle loads in the core's operating point.
IDLE_STANDINS = {
    "xpfd": ["rbench_up up vss 1k", "rbench_upb upb vdd 1k", "rbench_dn dn vss 1k", "rbench_dnb dnb vdd 1k"],
    "xring": ["rbench_ring vreg vss {ring_ohms:.6g}", "rbench_clk_div clk_div vss 1meg", "rbench_clk_buf clk_buf vss 1meg"],
    "xbuf": ["rbench_clkout clkout vss 1meg"],
    "xdiv2": ["rbench_div2 div2_out vss 1meg"],
    "xdivn": ["rbench_fdiv fdiv vss 1meg"],
}


def operating_start(setup, name, core, codes, frequency=6.4e9):
    """Node voltages of the core's bias cell, pump, filter and regulator at t = 0 of a run, from an
    operating point with the ring, dividers and PFD replaced by their idle loads.

    The bias cell takes 20 to 45 ns to start from zero and the pump's servo up to 80 ns more, so a
    run that starts from this state skips that power-up. The pump's servo is then settled at the
    held vctrl, as it is at the end of the sequencer's preset wait.
    """
    text = core
    for instance, lines in IDLE_STANDINS.items():
        standin = "\n".join(lines).format(ring_ohms=RING_OHMS_AT_6G4 * 6.4e9 / frequency)
        text, count = re.subn(rf"(?m)^{instance} .*$", standin, text)
        if count != 1:
            raise SimulationFailed(f"{name}: the core has no single instance {instance}")
    vdd = setup["vdd"]
    lines = header(setup, name) + [text, ""] + supplies(vdd) + controls(codes_at_start(codes), vdd)
    lines += BENCH_INVERTER + clock("ref", None, vdd, 1e-9)
    # At ff, -40 C the pump's operating point converges only with a shunt on every node, at most
    # 74 pA here; the transient that starts from it runs without. Whether gmin stepping gets through
    # can hang on the last digit of a held vctrl (tt, 360.927 mV), so a failed point is tried once
    # more with a ten times stronger shunt, at most 0.74 nA.
    lines += [f"xcore {CORE_PORTS} gyrel_core", "cspine clkout 0 40f"]
    try:
        plot = simulate(setup, name, "\n".join(lines + [".options rshunt=1e10", ".op", ".end"]) + "\n")
    except SimulationFailed:
        setup["op_retries"] = setup.get("op_retries", 0) + 1
        plot = simulate(setup, f"{name}_retry", "\n".join(lines + [".options rshunt=1e9", ".op", ".end"]) + "\n")
    removed = ("xcore.xpfd.", "xcore.xring.", "xcore.xbuf.", "xcore.xdiv2.", "xcore.xdivn.")
    start = {}
    for variable in plot.variables:
        node = variable.removeprefix("v(").removesuffix(")")
        if node.startswith("xcore.") and not node.startswith(removed) and "#" not in node:
            start[node] = float(plot.vector(variable)[0].real)
    if not start:
        raise SimulationFailed(f"{name}: the operating point holds no node of the core")
    return start | {"vdd": vdd, "vdrv": vdd}


def codes_at_start(codes):
    """Each control at its value at t = 0."""
    return {bus: (value[0][1] if isinstance(value, list) else value) for bus, value in codes.items()}


def transient(step, tstop):
    # The stop time is kept off the grid of digital events, where ngspice can end on a "timestep too small".
    return f".tran {step:.4g} {tstop + 0.37 * step:.9g} 0 {step:.4g} uic"


# runs

def simulate(setup, name, text, tstop=None):
    """Run ngspice on one deck and return the last plot. tstop is None for an analysis with no time axis."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    started = start(setup, name, text)
    status, _ = wait(setup, started[1])
    setup["cpu_s"][name] = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    return _checked(setup, started, status, tstop)


def check_run(name, returncode, log_path, raw_path, tstop=None):
    """The last plot of a finished run. ngspice can abort with exit code 0, so the log and the last
    time point are checked too."""
    log = Path(log_path).read_text(errors="replace") if Path(log_path).exists() else ""
    trouble = re.search(r"(?im)^.*(simulation\(s\) aborted|timestep too small|no convergence|interrupted due to error|"
                        r"^error\b.*|ic on non-existent node).*$", log)
    if returncode != 0 or trouble:
        reason = trouble[0].strip() if trouble else f"exit code {returncode}"
        raise SimulationFailed(f"{name}: ngspice failed ({reason}); see {log_path}")
    plot = rawfile.read_last(raw_path)
    if tstop is not None and plot.time[-1] < tstop * (1 - 1e-6):
        raise SimulationFailed(f"{name}: the run stopped at {plot.time[-1]:.4g} s of {tstop:.4g} s; see {log_path}")
    return plot


# Every bench of every corner shares one pool of ngspice slots, one per core that this process may
# run on. signoff runs several benches at once and each starts its runs side by side, so without the
# pool more runs than cores share the machine, and each then costs more CPU time for the same work.
# The count comes from the affinity mask, not the machine's core count, so a run confined by taskset
# starts as many runs at once as a machine of that size would.
SLOTS = Path(tempfile.gettempdir()) / f"gyrel-ngspice-slots-{os.getuid()}"
SLOT_POLL_SECONDS = 0.2


def usable_cores():
    """Cores in this process's affinity mask."""
    return max(len(os.sched_getaffinity(0)), 1)


def take_slot(slots=SLOTS, count=None):
    """An open file of the pool with an exclusive lock on it, waiting until one is free.

    The run that inherits the file holds the lock until it ends, so a slot comes back when its run
    ends, whether or not its bench has reaped it yet.
    """
    count = count or usable_cores()
    slots.mkdir(parents=True, exist_ok=True)
    while True:
        for index in range(count):
            handle = open(slots / f"slot{index}", "a")
            try:
                fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
            except BlockingIOError:
                handle.close()
                continue
            return handle
        time.sleep(SLOT_POLL_SECONDS)


def start(setup, name, text):
    """Start ngspice on one deck without waiting, for runs side by side. Finish it with finish()."""
    folder = setup["folder"]
    deck_path = folder / f"{name}.sp"
    deck_path.write_text(text)
    slot = take_slot()
    try:
        process = subprocess.Popen(["ngspice", "-b", "-r", str(folder / f"{name}.raw"), "-o", str(folder / f"{name}.log"),
                                    str(deck_path)], cwd=folder, stdin=subprocess.DEVNULL, stdout=subprocess.DEVNULL,
                                   stderr=subprocess.STDOUT, pass_fds=(slot.fileno(),))
    finally:
        slot.close()
    setup.setdefault("running", {})[name] = stop_time(text)
    write_progress(setup, force=True)
    return name, process


def finish(setup, started, tstop=None):
    """Wait for a run from start() and check it like simulate()."""
    status, usage = wait(setup, started[1])
    setup["cpu_s"][started[0]] = usage.ru_utime
    return _checked(setup, started, status, tstop)


def wait(setup, process):
    """Reap one ngspice run, refreshing the progress file every few seconds meanwhile."""
    delay = 0.02
    while True:
        pid, status, usage = os.wait4(process.pid, os.WNOHANG)
        if pid:
            return status, usage
        time.sleep(delay)
        delay = min(2 * delay, PROGRESS_SECONDS)
        write_progress(setup)


def _checked(setup, started, status, tstop):
    name, process = started
    process.returncode = os.waitstatus_to_exitcode(status)
    setup.get("running", {}).pop(name, None)
    write_progress(setup, force=True)
    folder = setup["folder"]
    return check_run(name, process.returncode, folder / f"{name}.log", folder / f"{name}.raw", tstop)


# progress for make lock and the like, never on stdout where signoff reads figures

def stage(setup, name):
    setup["stage"] = name
    write_progress(setup, force=True)


SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def stop_time(text):
    """A deck's .tran stop time in seconds, or None."""
    found = re.search(r"(?im)^\.tran\s+\S+\s+([0-9.eE+-]+)([fpnum]?)", text)
    try:
        return float(found[1]) * SCALES.get(found[2].lower(), 1.0) if found else None
    except ValueError:
        return None


def write_progress(setup, force=False):
    """progress.txt in the run folder: the stage, then each running deck with its simulated time."""
    now = time.monotonic()
    if not force and now - setup.get("progress_at", 0.0) < PROGRESS_SECONDS:
        return
    setup["progress_at"] = now
    lines = [setup.get("stage", "")]
    for name, stop in setup.get("running", {}).items():
        try:
            reached = rawfile.time_so_far(setup["folder"] / f"{name}.raw")
        except rawfile.RawFileError:
            reached = None
        if stop and reached is not None:
            lines.append(f"{name} {reached * 1e9:.1f} of {stop * 1e9:.1f} ns")
        else:
            lines.append(name)
    path = setup["folder"] / PROGRESS_FILE
    partial = path.with_suffix(".tmp")
    partial.write_text("\n".join(lines) + "\n")
    partial.replace(path)


def print_figures(figures, digits=4):
    for name, value in figures.items():
        print(f"{name} = {value:.{digits}g}")
    sys.stdout.flush()
