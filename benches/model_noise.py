"""Noise runs of the model bench: ring kicks, and .noise of the ring, pump and regulator."""

import math
import resource
import subprocess

import numpy as np

import model_blocks as blocks
import model_measure as measure
from bench import SimulationFailed, check_run, controls, finish, header, pwl, simulate, start, take_slot, transient
from gyrel import edges, rawfile

JITTER_STEPS = 200
KICK_PHASES = 10
KICK_SPACING = 4
KICK_WIDTH = 10e-12
PHASE_POINTS = 12
NOISE_SWEEP = "dec 10 1e3 1e10"
NODES = ("phase1", "phase2", "phase3")


def ring_lines(setup, title, band, vreg):
    """The ring alone on a held vreg. The restoring stages isolate the ring from the divider and the
    buffer, so their inputs are stood in for by a gate's worth of capacitance."""
    vdd = setup["vdd"]
    lines = header(setup, title) + [f"vsupply vdd 0 {vdd}", f"vreg vreg 0 {vreg:.6f}"]
    lines += [f"vband{bit} band{bit} 0 {vdd * ((band >> bit) & 1)}" for bit in range(3)]
    lines += ["xring vreg band2 band1 band0 clk_div clk_buf vdd 0 gyrel_ring",
              "cload_div clk_div 0 {2f*wire_scale}", "cload_buf clk_buf 0 {2f*wire_scale}"]
    return lines


# impulse sensitivity from charge kicks

def kick_run(setup, band, vreg, frequency, charge):
    """Start the kicked ring: KICK_PHASES phases across one cycle, each kicked with +charge and then
    -charge, KICK_SPACING cycles apart, into phase1."""
    period = 1 / frequency
    first = 1.5e-9
    times = []
    for index in range(KICK_PHASES):
        for sign in (1, -1):
            count = len(times)
            times.append((first + count * KICK_SPACING * period + index / KICK_PHASES * period, sign))
    tstop = times[-1][0] + (KICK_SPACING + 1) * period
    amplitude = charge / KICK_WIDTH
    points = ["0 0"]
    for time, sign in times:
        edge = 2e-12
        points += [f"{time - edge:.6e} 0", f"{time:.6e} {sign * amplitude:.6g}",
                   f"{time + KICK_WIDTH:.6e} {sign * amplitude:.6g}", f"{time + KICK_WIDTH + edge:.6e} 0"]
    lines = ring_lines(setup, "kicks", band, vreg)
    lines += [f"ikick 0 xring.phase1 pwl({' '.join(points)})"]
    # Each node starts apart from the others, so the ring leaves its symmetric state at once.
    lines += [f".ic v(vdd)={setup['vdd']} v(vreg)={vreg:.6f} v(xring.phase1)={vreg:.6f} v(xring.phase2)=0 "
              f"v(xring.phase3)={vreg / 2:.6f}"]
    step = period / JITTER_STEPS
    lines += [transient(step, tstop), ".save v(clk_div) " + " ".join(f"v(xring.{node})" for node in NODES), ".end"]
    # the kick's middle is where its charge sits
    kicks = [(time + KICK_WIDTH / 2, sign) for time, sign in times]
    return dict(started=start(setup, "kicks", "\n".join(lines) + "\n"), kicks=kicks, tstop=tstop, charge=charge,
                vreg=vreg)


def read_kicks(setup, run):
    """ISF of phase1 at KICK_PHASES points from the kicks, and the node waveforms over one clean cycle."""
    kicks, charge, vreg = run["kicks"], run["charge"], run["vreg"]
    plot = finish(setup, run["started"], run["tstop"])
    time = plot.time
    kick_times = np.array([time for time, _ in kicks])

    # The phase is read at phase1 itself: clk_div comes through an AC-coupled restorer whose bias
    # settles with a time constant of about 1 ns, which shifts its edges for the whole run.
    phase1 = plot.vector("v(xring.phase1)")
    node_rises = edges.crossings(time, phase1, vreg / 2, "rise")
    advances, period = measure.isf_advances(node_rises[node_rises > 0.8e-9], kick_times)

    # phase of each kick against phase1's rising crossing of vreg/2 before it
    phases = []
    for kick in kick_times:
        before = node_rises[node_rises <= kick]
        if not len(before):
            raise SimulationFailed("kicks: a kick comes before the ring's first cycle")
        phases.append(((kick - before[-1]) / period) % 1.0)
    phases = np.array(phases)
    signs = np.array([sign for _, sign in kicks])
    # +charge and -charge at one phase: the odd part is the linear response
    paired = (advances[signs > 0] - advances[signs < 0]) / 2
    pair_phases = (phases[signs > 0] + phases[signs < 0]) / 2

    # waveforms of the three nodes over the last clean cycle before the first kick
    begin = node_rises[(node_rises > 0.4e-9) & (node_rises < kick_times[0] - period)]
    if not len(begin):
        raise SimulationFailed("kicks: no clean cycle before the first kick")
    grid = begin[-1] + np.arange(PHASE_POINTS) / PHASE_POINTS * period
    waveforms = {node: np.interp(grid, time, plot.vector(f"v(xring.{node})")) for node in NODES}
    return dict(advance_s=paired, phase=pair_phases, period_s=period, waveforms=waveforms, charge_c=charge,
                vreg=vreg, frequency_hz=1 / period, even_s=(advances[signs > 0] + advances[signs < 0]) / 2)


def uniform_isf(phases, values, points=PHASE_POINTS):
    """A periodic function sampled at scattered phases, interpolated onto equal steps of phase."""
    order = np.argsort(phases)
    phases, values = np.asarray(phases)[order], np.asarray(values)[order]
    wrapped = np.concatenate([phases - 1, phases, phases + 1])
    repeated = np.concatenate([values, values, values])
    return np.interp(np.arange(points) / points, wrapped, repeated)


# ring as the regulator's load

# One state of the three nodes. The ring's capacitance at vreg is 0.11 to 0.14 pF beside the regulator's
# 80 pF, and a held operating point costs up to 5 CPU-s at ff, -40 C.
STATES = ((1, 0, 0),)


def ring_capacitance(setup, operating):
    """Average capacitance of the ring at vreg in each band, from .ac with its three nodes held."""
    vdd = setup["vdd"]
    # At ss, 0.665 V, -40 C no operating point was found without a shunt on every node, probably
    # because the legs' inner nodes sit between two off devices. 10 GOhm adds 0.1 nS a node, and
    # only to the real part, against about 75 uS of the ring's capacitance at 100 MHz.
    first = operating[0]
    lines = ring_lines(setup, "ring_capacitance", first["band"], first["vreg"])
    lines = [line.replace(f"vreg vreg 0 {first['vreg']:.6f}", f"vreg vreg 0 dc {first['vreg']:.6f} ac 1") for line in lines]
    lines += [f"vphase{index} xring.phase{index} 0 0" for index in (1, 2, 3)]
    lines += [".options sparse rshunt=1e10", ".control", "set appendwrite"]
    for point in operating:
        lines += [f"alter @vband{bit}[dc] = {vdd * ((point['band'] >> bit) & 1)}" for bit in range(3)]
        lines.append(f"alter @vreg[dc] = {point['vreg']:.6f}")
        for state in STATES:
            lines += [f"alter @vphase{index + 1}[dc] = {point['vreg'] * high:.6f}" for index, high in enumerate(state)]
            lines += ["ac lin 1 1e8 1e8", "write ring_capacitance.raw i(vreg)"]
    lines += ["quit", ".endc", ".end"]
    plots = run_control(setup, "ring_capacitance", lines, len(operating) * len(STATES))
    values = [abs(plot.vector("i(vreg)")[0].imag) / (2 * math.pi * 1e8) for plot in plots]
    return [float(np.mean(values[index * len(STATES):(index + 1) * len(STATES)])) for index in range(len(operating))]


# ring node noise at the cycle's bias points

def ring_noise(setup, band, vreg, waveforms):
    """Device noise current of each ring node at PHASE_POINTS points of the cycle, every node held at
    the voltage it has there, and phase1's whole capacitance from .ac of the same held ring."""
    lines = ring_lines(setup, "ring_noise", band, vreg)
    lines += [f"v{node} xring.{node} 0 dc {waveforms[node][0]:.6f}" + (" ac 1" if node == "phase1" else "")
              for node in NODES]
    lines += [f"hsense_{node} sense_{node} 0 v{node} 1" for node in NODES]
    # KLU gives wrong .noise results, so this deck uses Sparse. The shunt is there for the same
    # reason as in ring_capacitance.
    lines += [".options sparse rshunt=1e10", ".control", "set appendwrite"]
    plot_number = 0
    for index in range(PHASE_POINTS):
        lines += [f"alter @v{node}[dc] = {waveforms[node][index]:.6f}" for node in NODES]
        for node in NODES:
            plot_number += 1
            lines += [f"noise v(sense_{node}) vphase1 {NOISE_SWEEP}",
                      f"write ring_noise.raw noise{2 * plot_number - 1}.onoise_spectrum"]
        lines += ["ac lin 1 1e8 1e8", "write ring_noise.raw i(vphase1)"]
    lines += ["quit", ".endc", ".end"]
    plots = run_control(setup, "ring_noise", lines, 4 * PHASE_POINTS)
    density, capacitance = {node: [] for node in NODES}, []
    for index in range(PHASE_POINTS):
        group = plots[4 * index:4 * index + 4]
        for node, plot in zip(NODES, group[:3]):
            density[node].append((plot.scale.copy(), np.abs(plot.vector(plot.variables[1])) ** 2))
        capacitance.append(abs(group[3].vector("i(vphase1)")[0].imag) / (2 * math.pi * 1e8))
    return density, float(np.mean(capacitance))


def run_control(setup, name, lines, expected):
    """A deck whose .control block writes its own raw file, checked like every other run."""
    folder = setup["folder"]
    raw = folder / f"{name}.raw"
    if raw.exists():
        raw.unlink()
    deck, log = folder / f"{name}.sp", folder / f"{name}.log"
    deck.write_text("\n".join(lines) + "\n")
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    with take_slot():
        done = subprocess.run(["ngspice", "-b", "-o", str(log), str(deck)], cwd=folder, stdin=subprocess.DEVNULL,
                              stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT)
    setup["cpu_s"][name] = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    check_run(name, done.returncode, log, raw)
    plots = rawfile.read(raw)
    if len(plots) != expected:
        raise SimulationFailed(f"{name}: {len(plots)} analyses written, not {expected}; see {log}")
    return plots


def node_terms(density, band_hz=(1e3, 1e9)):
    """White and flicker parts of each node's noise at each point of the cycle."""
    terms = {}
    for node, spectra in density.items():
        white, flicker = [], []
        for frequency, psd in spectra:
            inside = (frequency >= band_hz[0]) & (frequency <= band_hz[1])
            w, k = measure.white_and_flicker(frequency[inside], psd[inside])
            white.append(w)
            flicker.append(k)
        terms[node] = (np.array(white), np.array(flicker))
    return terms


def shifted(values, fraction):
    """A quantity over the cycle, delayed by a fraction of the period (equal steps of phase)."""
    shift = fraction * len(values)
    grid = np.arange(len(values))
    return np.interp((grid - shift) % len(values), np.concatenate([grid, [len(values)]]),
                     np.concatenate([values, values[:1]]))


# pump and regulator

def pump_noise(setup, code, vctrl):
    """Output current noise of the pump with up and dn both on. The servo's held gate floats while the
    switches are on, so a noiseless resistor keeps it at the value that an idle operating point gives."""
    lines = blocks.pump_lines(setup, "pump_idle", code, vctrl, analysis=[".op", ".end"])
    idle = run_plain(setup, "pump_idle", lines)[-1]
    gate = float(idle.vector("v(xcp.vgp)")[0].real)
    lines = blocks.pump_lines(setup, "pump_noise", code, vctrl, up_pulse=True, down_pulse=True, ac=True)
    lines += [f"vgp_set vgp_set 0 {gate:.6f}", "rgp_hold xcp.vgp vgp_set 1g noisy=0", "hsense sense 0 vmeter 1",
              ".options sparse", f".noise v(sense) vctrl {NOISE_SWEEP}", ".end"]
    plots = run_plain(setup, "pump_noise", lines)
    spectrum = next(plot for plot in plots if "onoise_spectrum" in " ".join(plot.variables).lower())
    return spectrum.scale.copy(), np.abs(spectrum.vector("onoise_spectrum")) ** 2, gate


def regulator_noise(setup, band, vctrl, conductance, capacitance):
    vdd = setup["vdd"]
    lines = header(setup, "regulator_noise") + [f"vsupply vdd 0 {vdd}", f"vdriver vdrv 0 {vdd}"]
    lines += controls(blocks.codes(band=band), vdd)
    lines += [f"vctrl vctrl 0 dc {vctrl:.6f} ac 1", blocks.BIAS, blocks.REGULATOR, *blocks.PUMP_BIAS_LOADS,
              f"rring vreg 0 {1 / conductance:.6g} noisy=0", f"cring vreg 0 {capacitance:.6g}",
              *blocks.wires(("vctrl", "vreg", "ibias_reg", "ibleed", "vpre", "ibias_cp", "ibias_amp")),
              # the PTAT cell's operating point needs the shunt (ff and ss, 0.665 V, -40 C stopped without it)
              ".options sparse rshunt=1e10", f".noise v(vreg) vctrl {NOISE_SWEEP}", ".end"]
    plots = run_plain(setup, "regulator_noise", lines)
    spectrum = next(plot for plot in plots if "onoise_spectrum" in " ".join(plot.variables))
    return spectrum.scale, np.abs(spectrum.vector("onoise_spectrum")) ** 2


def run_plain(setup, name, lines):
    simulate(setup, name, "\n".join(lines) + "\n")
    return rawfile.read(setup["folder"] / f"{name}.raw")


# ring current and frequency on a held vreg

HELD_STEP_V = 0.015
# 15 mV more on vreg runs the ring a few % over its operating point, so the step allows 10 %.
HELD_HEADROOM = 1.1


def held_ring_run(setup, operating, first_ns=1.0, settle_ns=0.4, periods=2.5):
    """The ring alone in each band on vreg held HELD_STEP_V below and above its operating point: the
    slope of its current against vreg, and its frequency on a held vreg. Each point is read over
    whole periods, about `periods` of them at the frequency that the band runs at there."""
    vdd = setup["vdd"]
    points = [(point["band"], point["vreg"] + sign * HELD_STEP_V) for point in operating for sign in (-1, 1)]
    reads = [max(0.5e-9, periods / point["frequency"]) for point in operating for _ in (-1, 1)]
    lengths = [settle_ns * 1e-9 + read for read in reads]
    lengths[0] += first_ns * 1e-9
    ends = np.cumsum(lengths)
    starts = [0.0] + list(ends[:-1])
    tstop = float(ends[-1])
    step = 1 / (blocks.STEPS_PER_CYCLE * HELD_HEADROOM * max(point["frequency"] for point in operating))
    lines = ring_lines(setup, "held_ring", points[0][0], points[0][1])
    held = [f"0 {points[0][1]:.6f}"]
    for time, (_, vreg) in zip(starts[1:], points[1:]):
        held += [f"{time:.6e} {held[-1].split()[1]}", f"{time + 20e-12:.6e} {vreg:.6f}"]
    lines = [line.replace(f"vreg vreg 0 {points[0][1]:.6f}", f"vreg vreg 0 pwl({' '.join(held)})") for line in lines]
    lines = [line for line in lines if not line.startswith("vband")]
    for bit in range(3):
        levels = [(time, vdd * ((band >> bit) & 1)) for time, (band, _) in zip(starts, points)]
        lines.append(f"vband{bit} band{bit}_src 0 pwl({pwl(levels, 20e-12)})")
        lines.append(f"rband{bit} band{bit}_src band{bit} 1k")
    lines += [f".ic v(vdd)={vdd} v(xring.phase1)={points[0][1]:.6f} v(xring.phase2)=0",
              transient(step, tstop), ".save v(xring.phase1) i(vreg)", ".end"]
    plot = simulate(setup, "held_ring", "\n".join(lines) + "\n", tstop)
    time = plot.time
    phase1 = plot.vector("v(xring.phase1)")
    found = []
    for (band, vreg), end, read in zip(points, ends, reads):
        # read at the ring node, since the restorer behind clk_div is still settling its bias
        window = (time > end - read) & (time <= end)
        rises = edges.crossings(time[window], phase1[window], vreg / 2, "rise", required=False)
        if len(rises) < 2:
            raise SimulationFailed(f"held_ring: phase1 has {len(rises)} rising edges in band {band} at {vreg:.3f} V")
        # i(vreg) runs into the source's positive node, so the ring's current is its negative
        amps = -measure.window_mean(time, plot.vector("i(vreg)"), rises[0], rises[-1])
        found.append(dict(band=band, vreg=vreg, frequency=(len(rises) - 1) / (rises[-1] - rises[0]), ring_amps=amps))
    blocks.count_steps(setup, "held_ring", [point["frequency"] for point in found], step)
    loads = []
    for low, high in zip(found[0::2], found[1::2]):
        conductance = (high["ring_amps"] - low["ring_amps"]) / (high["vreg"] - low["vreg"])
        loads.append(dict(band=low["band"], conductance=conductance, points=(low, high)))
    return loads


def held_vreg_for(load, frequency):
    """vreg that gives the frequency on a held vreg, between the two held points of a band."""
    low, high = load["points"]
    slope = (high["frequency"] - low["frequency"]) / (high["vreg"] - low["vreg"])
    return low["vreg"] + (frequency - low["frequency"]) / slope
