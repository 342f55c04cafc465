"""Block runs of the model bench: decks of a few cells each, and what they measure."""

import math

import numpy as np

import model_measure as measure
from bench import (BENCH_INVERTER, STEPS_PER_CYCLE, SimulationFailed, band_top, clock, controls, end_estimate, filter_node,
                   finish, header, pwl, simulate, start, transient)
from gyrel import edges, rules

# The regulator's step check reads vreg's cycle means at the 6.4 GHz lock point, not a frequency.
LOCK_STEP = 1 / (6.4e9 * STEPS_PER_CYCLE)
# A run's step comes from a high estimate of its fastest point. A read that finds fewer steps a cycle
# than this means the estimate was low, and fails rather than pass on a coarse grid.
STEPS_LEAST = 45
PUMP_CODES = (8, 16, 24, 32, 48, 64, 127)
CONTROL_RANGE = (0.25, 0.45)
# The low and middle presets at 0.7 V, which follow vdd. The high preset is the low one plus the PTAT
# cell's span, so it is read on the cells at each temperature (high_preset).
PRESETS = (0.27, 0.3175)
# The span's design law at tt, 0.16 V at 398.15 K. A read more than a quarter off it fails.
SPAN_AT_125C = 0.16
SPAN_TOLERANCE = 0.25

def wires(nets):
    """Nets between blocks carry 1 fF times wire_scale, as in the core."""
    return [f"cw_{net} {net} 0 {{1f*wire_scale}}" for net in nets]


def codes(**changed):
    values = {"band": 0, "icp": 0, "divsel": 4, "presel": 1, "hold": 0, "en": 1, "cp_en": 0}
    values.update(changed)
    return values


def presets(setup):
    """The low, middle and high presets (V) at this setup's supply and temperature."""
    scale = setup["vdd"] / 0.70
    low, middle = (level * scale for level in PRESETS)
    return [low, middle, high_preset(setup)]


def gain_ladder_v(setup):
    """The ladder's level at the code of the third gain count, which the preset prediction uses."""
    return rules.ladder_fraction(rules.GAIN_LADDER_CODE) * setup["vdd"]


def span_law(temperature):
    return SPAN_AT_125C * (temperature + 273.15) / 398.15


def check_span(low, high, temperature):
    """Fail unless the high preset lies the span's law above the low one, within SPAN_TOLERANCE."""
    law = span_law(temperature)
    if not abs(high - low - law) <= SPAN_TOLERANCE * law:
        raise SimulationFailed(f"preset: vctrl ends {(high - low) * 1e3:.1f} mV above the low preset, not near "
                               f"the span's {law * 1e3:.1f} mV at {temperature:g} C")


def preset_step(setup):
    """The preset path's time constant and the high preset (V), from preset_run once a temperature.
    Setups made from this one for another temperature share the record, which is keyed by temperature."""
    record = setup.setdefault("preset_steps", {})
    temperature = float(setup["temp"])
    if temperature not in record:
        record[temperature] = preset_run(setup)
    return record[temperature]


def high_preset(setup):
    return preset_step(setup)[1]


# oscillator: bias, regulator, ring, dividers and buffer

BIAS = ("xbias en hold presel1 presel0 pre5 pre4 pre3 pre2 pre1 pre0 span_on ibias_reg ibias_amp ibleed vctrl vpre vdd 0 gyrel_bias\n"
        "xptat en span_on ibias_cp vpre vdd 0 gyrel_ptat")
REGULATOR = "xreg vctrl vreg ibias_reg ibleed band2 band1 band0 en vdd 0 gyrel_reg"
# The divide-by-2 and the buffer load the ring's outputs. The counter after the divide-by-2 does not
# reach the ring, so 1 fF stands in for its clock input, which saves a quarter of the run.
RING_LOADS = ["xbuf clk_buf clkout vdd 0 gyrel_buf", "cspine clkout 0 40f",
              "xdiv2 clk_div div2_out vdd 0 gyrel_div2", "cload_divn div2_out 0 1f"]
# The pump's bias inputs are diode loads of about this resistance at 5 uA.
PUMP_BIAS_LOADS = ["rload_cp ibias_cp 0 60k", "rload_amp ibias_amp 0 60k"]


def regulator_start(setup, name, vctrl, band, ring_amps):
    """Node voltages of the bias cell and the regulator at a held vctrl, the ring a resistor.

    ngspice finds no operating point with the ring or the dividers in place, so the oscillator's runs
    start from these, which saves the bias cell's power-up of about 10 ns. As in bias_state, the PTAT
    cell needs the shunt (trim_start at tt, -40 C failed without it).
    """
    vdd = setup["vdd"]
    lines = header(setup, name) + [f"vsupply vdd 0 {vdd}", f"vdriver vdrv 0 {vdd}"]
    lines += controls(codes(band=band), vdd)
    lines += [f"vctrl vctrl 0 {vctrl:.6f}", BIAS, REGULATOR, *PUMP_BIAS_LOADS,
              f"rring vreg 0 {1.25 * vctrl / ring_amps:.6g}", ".options rshunt=1e10", ".op", ".end"]
    plot = simulate(setup, name, "\n".join(lines) + "\n")
    return {variable.removeprefix("v(").removesuffix(")"): float(plot.vector(variable)[0].real)
            for variable in plot.variables
            if variable.lower().startswith(("v(xbias.", "v(xreg.", "v(xptat.", "xbias.", "xreg.", "xptat."))}


def oscillator_lines(setup, title, schedule, held, step, tstop, initial, saves):
    """Deck of the oscillator with vctrl and the band stepped; the ring's supply current through vring."""
    vdd = setup["vdd"]
    lines = header(setup, title) + [f"vsupply vdd 0 {vdd}", f"vdriver vdrv 0 {vdd}"]
    lines += controls(codes(band=schedule), vdd)
    lines += [f"vctrl vctrl 0 pwl({held})", BIAS, REGULATOR, *PUMP_BIAS_LOADS, "vring vreg vreg_ring 0",
              "xring vreg_ring band2 band1 band0 clk_div clk_buf vdd 0 gyrel_ring", *RING_LOADS]
    lines += wires(("vctrl", "vreg", "vreg_ring", "ibias_reg", "ibleed", "clk_div", "clk_buf", "clkout",
                    "div2_out", "vpre", "ibias_cp", "ibias_amp"))
    # The restorers behind clk_div and clk_buf are AC-coupled and self-biased through 100 kOhm. From
    # zero they take about 3 ns to start toggling at ff, -40 C, so their inputs start near their threshold.
    restorers = {f"xring.{stage}_{node}": vdd / 2 for stage in ("div", "buf", "dummy") for node in ("coupled", "mid")}
    conditions = {"vdd": vdd, "vdrv": vdd, **restorers, **initial}
    lines.append(".ic " + " ".join(f"v({node})={volts:.6f}" for node, volts in conditions.items()))
    lines += [transient(step, tstop), ".save " + " ".join(saves)]
    return lines


def band_points(setup):
    """Every band at both ends of the control range and the three presets, split in two runs.

    vctrl only rises within a run, because the regulator pulls vreg down only as fast as the ring
    discharges its 80 pF, while band changes at one vctrl settle within a nanosecond.
    """
    levels = sorted([CONTROL_RANGE[0], *presets(setup), CONTROL_RANGE[1]])
    order = []
    for index, vctrl in enumerate(levels):
        bands = range(8) if index % 2 == 0 else range(7, -1, -1)
        order += [(band, vctrl) for band in bands]
    return order[:20], order[20:]


# Band 0 at 0.25 V at -40 C and at 125 C, about 10 % under the vco bench's readings, for sizing the
# read windows only. The ring is slowest cold at the bottom of the range (1.22 GHz at ss, 0.665 V).
BAND0_GHZ = {"tt": (1.3, 1.6), "ss": (1.1, 1.4), "ff": (1.55, 1.8)}
READ_PERIODS = 2.0


def slow_frequency(setup, band, vctrl):
    """A pessimistic (low) estimate of the ring's frequency at this corner and temperature; an unknown
    corner gets the slow one."""
    temperature = float(setup["temp"])
    if not (math.isfinite(temperature) and vctrl > 0 and 0 <= band <= 7):
        raise SimulationFailed(f"no frequency estimate at {temperature} C, band {band}, vctrl {vctrl} V")
    return end_estimate(setup, BAND0_GHZ, BAND0_GHZ["ss"]) * 1.13 ** band * (vctrl / 0.25) ** 1.2


def run_step(setup, points):
    """Step of a run over (band, vctrl) points, 50 steps a cycle of its fastest point's high estimate."""
    return 1 / (STEPS_PER_CYCLE * max(band_top(setup, band, vctrl) for band, vctrl in points))


def count_steps(setup, name, frequencies, step):
    """Record the fewest steps a cycle that a run's reads got, and fail below STEPS_LEAST."""
    fewest = 1 / (max(frequencies) * step)
    setup["steps_per_cycle"] = min(setup.get("steps_per_cycle", math.inf), fewest)
    if fewest < STEPS_LEAST:
        raise SimulationFailed(f"{name}: {max(frequencies) / 1e9:.3f} GHz read at {step * 1e12:.3f} ps, "
                               f"{fewest:.1f} steps a cycle, so its step's estimate is too low")


def read_ns(setup, band, vctrl):
    """Time read after settling: READ_PERIODS at the pessimistic estimate, so the reader always finds two
    rising edges, and never under 0.6 ns, which keeps several periods in the fast bands."""
    return max(0.6, READ_PERIODS / slow_frequency(setup, band, vctrl) * 1e9)


def oscillator_run(setup, name, points, first_ns=3.0, settle_ns=0.6, ramp_ns=1.0, level_ns=8.0):
    """Start one run of the oscillator over (band, vctrl) points; finish it with read_oscillator().

    A new vctrl level is reached by a ramp of ramp_ns and then held level_ns longer than a band change.
    A step makes the regulator overshoot, and vreg then falls only as the ring discharges it. At ss,
    125 C vreg also rises slowly after the 76 mV ramp to the high preset, with a time constant near
    1.4 ns. After a 1 ns wait band 2 was read 39 mV low with vreg still rising 20 mV across the read.
    After 8 ns it is read within a few millivolts of its settled level, as the logic's own count after
    its preset wait would find it.
    """
    band, vctrl = points[0]
    initial = regulator_start(setup, f"{name}_start", vctrl, band, 1e-3)
    initial["vreg"] = initial.get("xreg.vreg", 1.25 * vctrl)
    # An uneven start, as in the vco bench. From three equal phases the ring sat at its balanced point
    # for 4 ns at ff, -40 C, and in band 0 at 0.25 V at ss, 0.665 V, -40 C it had not started by 7.5 ns.
    initial.update({"xring.phase1": 0.0, "xring.phase2": initial["vreg"], "xring.phase3": 0.0})
    lengths, held = [], [f"0 {vctrl:.6g}"]
    for index, point in enumerate(points):
        length = settle_ns + read_ns(setup, *point)
        if index == 0:
            length += first_ns - settle_ns
        elif point[1] != points[index - 1][1]:
            length += ramp_ns + level_ns
        lengths.append(length)
    ends = np.cumsum(lengths) * 1e-9
    starts = [0.0] + list(ends[:-1])
    for index in range(1, len(points)):
        if points[index][1] != points[index - 1][1]:
            held += [f"{starts[index]:.6e} {points[index - 1][1]:.6g}",
                     f"{starts[index] + ramp_ns * 1e-9:.6e} {points[index][1]:.6g}"]
    tstop = float(ends[-1])
    schedule = [(time, point[0]) for time, point in zip(starts, points)]
    saves = ("v(clk_div)", "v(vreg)", "i(vring)")
    step = run_step(setup, points)
    lines = oscillator_lines(setup, name, schedule, " ".join(held), step, tstop, initial, saves)
    lines.append(".end")
    segments = [(end - read_ns(setup, *point) * 1e-9, end) for point, end in zip(points, ends)]
    return start(setup, name, "\n".join(lines) + "\n"), points, segments, tstop, step


def read_oscillator(setup, started, points, segments, tstop, step):
    """Frequency at clk_div, vreg and the ring's current at each point, over each segment's end."""
    plot = finish(setup, started, tstop)
    time = plot.time
    rises = edges.crossings(time, plot.vector("v(clk_div)"), setup["vdd"] / 2, "rise")
    found = []
    for (band, vctrl), (begin, end) in zip(points, segments):
        inside = rises[(rises > begin) & (rises <= end)]
        if len(inside) < 2:
            raise SimulationFailed(f"{started[0]}: clk_div has {len(inside)} rising edges at band {band}, "
                                   f"vctrl {vctrl:.3f} V")
        frequency = (len(inside) - 1) / (inside[-1] - inside[0])
        window = (inside[0], inside[-1])
        found.append(dict(band=band, vctrl=vctrl, frequency=frequency,
                          vreg=measure.window_mean(time, plot.vector("v(vreg)"), *window),
                          ring_amps=measure.window_mean(time, plot.vector("i(vring)"), *window)))
    count_steps(setup, started[0], [point["frequency"] for point in found], step)
    return found


# pump: current into a held vctrl with up-only and down-only pulses

def bias_state(setup):
    """Node voltages inside the bias cell at its operating point, found once a corner.

    The pump's decks search their operating point from these. From every node at 0 V, gmin and source
    stepping both failed in the pump at code 32 at ff, -40 C with the passives at 1.2.
    """
    if "bias_state" not in setup:
        vdd = setup["vdd"]
        lines = header(setup, "bias_start") + [f"vsupply vdd 0 {vdd}", f"vdriver vdrv 0 {vdd}"]
        lines += controls(codes(), vdd)
        # The PTAT core has a state with no current, and from every node at 0 V ngspice found no operating
        # point at tt without a shunt. 10 GOhm from every node to ground settles it.
        lines += [BIAS, *PUMP_BIAS_LOADS, "rload_reg ibias_reg 0 60k", "rload_bleed ibleed 0 60k",
                  ".options rshunt=1e10", ".op", ".end"]
        plot = simulate(setup, "bias_start", "\n".join(lines) + "\n")
        state = {variable.removeprefix("v(").removesuffix(")"): float(plot.vector(variable)[0].real)
                 for variable in plot.variables if variable.lower().startswith(("v(xbias.", "xbias.", "v(xptat.", "xptat."))}
        state = {node: volts for node, volts in state.items() if "#" not in node}
        if not state:
            raise SimulationFailed("bias_start: the operating point holds no node of the bias cell")
        setup["bias_state"] = state
    return setup["bias_state"]


def pump_lines(setup, title, code, vctrl, up_pulse=None, down_pulse=None, analysis=None, cp_en=0, ac=False,
               drivers=True):
    """The bias cell and the pump, vctrl held, up and dn through bench inverters with real edges.

    A pulse is (start, stop) in seconds, or True for a switch held on; the transient starts from the
    operating point with the pump idle, which is where the servo settles. Without drivers, up and dn
    are left for the PFD. The operating point is searched from the bias cell's own (bias_state).
    """
    vdd = setup["vdd"]
    lines = header(setup, title) + [f"vsupply vdd 0 {vdd}", f"vdriver vdrv 0 {vdd}", *BENCH_INVERTER]
    lines += controls(codes(icp=code, cp_en=cp_en), vdd)
    lines += [f"vctrl vctrl_held 0 dc {vctrl:.6f}" + (" ac 1" if ac else ""), "vmeter vctrl_held vctrl 0", BIAS,
              "rload_reg ibias_reg 0 60k", "rload_bleed ibleed 0 60k",
              "xcp up upb dn dnb ibias_cp ibias_amp icp6 icp5 icp4 icp3 icp2 icp1 icp0 vctrl en vdd 0 gyrel_cp"]
    for net, pulse in (("up", up_pulse), ("dn", down_pulse)) if drivers else ():
        if pulse is True:
            sources = (f"{vdd}", "0")
        elif pulse:
            sources = (f"pwl({pwl([(0.0, 0.0), (pulse[0], vdd), (pulse[1], 0.0)], 20e-12)})",
                       f"pwl({pwl([(0.0, vdd), (pulse[0], 0.0), (pulse[1], vdd)], 20e-12)})")
        else:
            sources = ("0", f"{vdd}")
        # two inverters from the source, as the PFD's output stages drive the switches
        for signal, source in ((net, sources[0]), (f"{net}b", sources[1])):
            lines += [f"v{signal} {signal}_src 0 {source}", f"r{signal} {signal}_src {signal}_a 200",
                      f"x{signal}_1 {signal}_a {signal}_b vdrv 0 bench_inverter",
                      f"x{signal}_2 {signal}_b {signal} vdrv 0 bench_inverter"]
    lines += wires(("vctrl", "up", "upb", "dn", "dnb", "ibias_cp", "ibias_amp", "ibias_reg", "ibleed", "vpre"))
    # ngspice finds no operating point of the pump at ff, -40 C at some codes and control voltages
    # without a shunt. 10 GOhm from every node to ground settles it and adds at most 74 pA.
    lines.append(".options rshunt=1e10")
    lines += [f".nodeset v({node})={volts:.9g}" for node, volts in bias_state(setup).items()]
    if analysis:
        lines += analysis
    return lines


def pump_current_runs(setup, vctrl, codes_wanted=PUMP_CODES):
    """Mean of the up and down currents delivered into vctrl at each code, read over each pulse's
    flat middle against the idle current before it."""
    up, down = (0.5e-9, 1.5e-9), (2.0e-9, 3.0e-9)
    tstop = 3.2e-9
    runs = []
    for code in codes_wanted:
        lines = pump_lines(setup, f"pump_{code}", code, vctrl, up, down,
                           [f".tran 5p {tstop} 0 5p", ".save i(vmeter) v(xcp.vgp)", ".end"])
        runs.append((code, "\n".join(lines) + "\n"))
    return runs, up, down, tstop


def read_pump(plot, up, down):
    time, current = plot.time, plot.vector("i(vmeter)")
    idle = measure.window_mean(time, current, 0.2e-9, 0.45e-9)

    def during(pulse):
        length = pulse[1] - pulse[0]
        return measure.window_mean(time, current, pulse[0] + 0.4 * length, pulse[1] - 0.05 * length) - idle
    # i(vmeter) runs from vctrl_held into vctrl: the up current flows out of the pump, against it
    up_amps, down_amps = -during(up), during(down)
    if not (up_amps > 0 and down_amps > 0):
        raise SimulationFailed(f"pump: up {up_amps:.3g} A and down {down_amps:.3g} A must both flow")
    return up_amps, down_amps, float(plot.vector("v(xcp.vgp)")[0])


# preset path: hold asserted, presel stepped

def preset_run(setup):
    """vctrl through the filter from the low preset to the high one: its time constant and the high
    preset's level (V). Use preset_step(), which runs this once a temperature."""
    vdd = setup["vdd"]
    low = PRESETS[0] * vdd / 0.70
    step_at, tstop = 30e-9, 130e-9
    lines = header(setup, "preset") + [f"vsupply vdd 0 {vdd}", f"vdriver vdrv 0 {vdd}"]
    lines += controls(codes(hold=1, presel=[(0.0, 0), (step_at, 2)]), vdd)
    lines += [BIAS, *PUMP_BIAS_LOADS, "rload_reg ibias_reg 0 60k", "rload_bleed ibleed 0 60k",
              "xlf vctrl vpre hold vdd 0 gyrel_lf", *wires(("vctrl", "vpre", "ibias_cp", "ibias_amp", "ibias_reg", "ibleed"))]
    # every capacitor starts at the low preset, the supplies charged
    zero = filter_node(setup["netlist"])
    lines.append(f".ic v(vdd)={vdd} v(vdrv)={vdd} v(vctrl)={low:.6f} v(xlf.{zero})={low:.6f} v(vpre)={low:.6f}")
    lines += [f".tran 20p {tstop} 0 50p uic", ".save v(vctrl) v(vpre)", ".end"]
    plot = simulate(setup, "preset", "\n".join(lines) + "\n", tstop)
    time, vctrl = plot.time, plot.vector("v(vctrl)")
    settled = measure.window_mean(time, vctrl, tstop - 5e-9, tstop)
    check_span(low, settled, float(setup["temp"]))
    return measure.settling_tau(time, vctrl, step_at + 0.2e-9, settled), settled


# acquisition preset: hold asserted, presel 3, the code stepped

LADDER_CODES = (0, 21, 63)
LADDER_STEP = 60e-9


def ladder_errors(time, vctrl, vdd, codes=LADDER_CODES, step=LADDER_STEP):
    """vctrl over 5 ns at the end of each code's step, and its error in codes of 0.34 vdd / 63."""
    code_volts = rules.LADDER_SPAN * vdd / rules.LADDER_MAX
    levels, errors = [], []
    for index, code in enumerate(codes):
        end = (index + 1) * step - 0.5e-9
        level = measure.window_mean(time, vctrl, end - 5e-9, end)
        levels.append(level)
        errors.append((level - rules.ladder_fraction(code) * vdd) / code_volts)
    return levels, errors


def worst_error(errors):
    """The error of largest size, with its sign."""
    return max(errors, key=abs)


def ladder_run(setup):
    """The ladder's levels at a few codes through the filter, from the low preset."""
    vdd = setup["vdd"]
    low = presets(setup)[0]
    tstop = LADDER_STEP * len(LADDER_CODES)
    schedule = [(index * LADDER_STEP, code) for index, code in enumerate(LADDER_CODES)]
    lines = header(setup, "ladder") + [f"vsupply vdd 0 {vdd}", f"vdriver vdrv 0 {vdd}"]
    lines += controls(codes(hold=1, presel=3, pre=schedule), vdd)
    lines += [BIAS, *PUMP_BIAS_LOADS, "rload_reg ibias_reg 0 60k", "rload_bleed ibleed 0 60k",
              "xlf vctrl vpre hold vdd 0 gyrel_lf",
              *wires(("vctrl", "vpre", "ibias_cp", "ibias_amp", "ibias_reg", "ibleed"))]
    zero = filter_node(setup["netlist"])
    lines.append(f".ic v(vdd)={vdd} v(vdrv)={vdd} v(vctrl)={low:.6f} v(xlf.{zero})={low:.6f} v(vpre)={low:.6f}")
    lines += [f".tran 20p {tstop} 0 50p uic", ".save v(vctrl)", ".end"]
    plot = simulate(setup, "ladder", "\n".join(lines) + "\n", tstop)
    return ladder_errors(plot.time, plot.vector("v(vctrl)"), vdd)


# PFD reset width

def pfd_run(setup):
    """The PFD with real edges on ref and fb, loaded by the pump; both-on width with the edges together
    and with fb 50 ps late."""
    vdd = setup["vdd"]
    vctrl = presets(setup)[1]
    # ngspice finds no operating point of the PFD with the pump at ff, -40 C, so the run starts with
    # uic from the bias cell's and the pump's own operating point, and the PFD from zero. The first
    # pair of edges only clears whatever state the flip-flops start in.
    idle = simulate(setup, "pfd_start", "\n".join(pump_lines(setup, "pfd_start", 24, vctrl, analysis=[".op", ".end"])) + "\n")
    initial = {name.removeprefix("v(").removesuffix(")"): float(idle.vector(name)[0].real) for name in idle.variables
               if name.lower().startswith(("v(xbias.", "v(xcp.", "v(xptat.", "xbias.", "xcp.", "xptat.")) and "#" not in name}
    ref_rises = np.array([0.3e-9, 1.3e-9, 2.3e-9])
    fb_rises = ref_rises + np.array([0.0, 0.0, 50e-12])
    tstop = 3.0e-9
    lines = pump_lines(setup, "pfd", 24, vctrl, cp_en=1, drivers=False)
    conditions = {"vdd": vdd, "vdrv": vdd, "vctrl": vctrl, **initial}
    lines.append(".ic " + " ".join(f"v({node})={volts:.6f}" for node, volts in conditions.items()))
    lines += clock("ref", ref_rises, vdd, tstop) + clock("fb", fb_rises, vdd, tstop)
    lines += ["xpfd ref fb cp_en up upb dn dnb vdd 0 gyrel_pfd",
              f".tran 1p {tstop} 0 2p uic", ".save v(up) v(dn)", ".end"]
    plot = simulate(setup, "pfd", "\n".join(lines) + "\n", tstop)
    time = plot.time
    later = time > 1.0e-9
    widths = measure.both_high(time[later], plot.vector("v(up)")[later], plot.vector("v(dn)")[later], vdd / 2)
    if len(widths) != 2:
        raise SimulationFailed(f"pfd: up and dn were on together {len(widths)} times, not twice")
    return float(np.mean(widths)), widths


# regulator

def regulator_ac(setup, operating, loads):
    """vctrl-to-vreg response of the regulator and bias cell in each band, the ring replaced by its
    incremental conductance and average capacitance. One copy of both cells a band, in one deck."""
    vdd = setup["vdd"]
    lines = header(setup, "regulator_ac") + [f"vsupply vdd 0 {vdd}", f"vdriver vdrv 0 {vdd}"]
    lines += controls(codes(), vdd)
    for index, (point, (conductance, capacitance)) in enumerate(zip(operating, loads)):
        band = point["band"]
        tag = f"_{index}"
        bits = [f"b{index}_{bit}" for bit in (2, 1, 0)]
        lines += [f"vband{index}_{bit} b{index}_{bit} 0 {vdd * ((band >> bit) & 1)}" for bit in range(3)]
        lines += [f"vctrl{tag} vctrl{tag} 0 dc {point['vctrl']:.6f} ac 1",
                  f"xbias{tag} en hold presel1 presel0 pre5 pre4 pre3 pre2 pre1 pre0 span_on{tag} ibias_reg{tag} ibias_amp{tag} ibleed{tag} vctrl{tag} vpre{tag} vdd 0 gyrel_bias",
                  f"xptat{tag} en span_on{tag} ibias_cp{tag} vpre{tag} vdd 0 gyrel_ptat",
                  f"xreg{tag} vctrl{tag} vreg{tag} ibias_reg{tag} ibleed{tag} {' '.join(bits)} en vdd 0 gyrel_reg",
                  f"rload_cp{tag} ibias_cp{tag} 0 60k", f"rload_amp{tag} ibias_amp{tag} 0 60k",
                  f"rring{tag} vreg{tag} 0 {1 / conductance:.6g}", f"cring{tag} vreg{tag} 0 {capacitance:.6g}",
                  *[f"cw_{net}{tag} {net}{tag} 0 {{1f*wire_scale}}" for net in ("vctrl", "vreg", "ibias_reg", "ibleed")]]
    # As in bias_start, ngspice finds no operating point with the PTAT cells in place unless every node
    # has a shunt. 10 GOhm settles it at every corner and at -40 and 125 C.
    lines += [".options rshunt=1e10", ".ac dec 20 1e6 2e10", ".end"]
    plot = simulate(setup, "regulator_ac", "\n".join(lines) + "\n")
    responses = [plot.vector(f"v(vreg_{index})") / plot.vector(f"v(vctrl_{index})") for index in range(len(operating))]
    return plot.scale.copy(), responses


def fit_regulator(frequency, response, limit_hz=5e9):
    """Lowest-order rational fit within 1 % of the response up to limit_hz, from one pole upward."""
    inside = frequency <= limit_hz
    best = None
    for zeros, poles in ((0, 1), (1, 2), (2, 3), (3, 4)):
        num, den = measure.fit_rational(frequency[inside], response[inside], zeros, poles)
        if np.any(np.real(np.roots(den)) >= 0):
            continue
        error = measure.fit_error(num, den, frequency[inside], response[inside])
        if best is None or error < best[2]:
            best = (num, den, error)
        if error < 0.01:
            break
    if best is None:
        raise SimulationFailed("regulator: no stable rational fit of its response")
    return best


def step_check(setup, band, vctrl, ring_amps, num, den, step_v=0.008):
    """vctrl step with the ring running, against the step response of the regulator's fit: the largest
    difference of vreg's cycle means from the fitted response, in % of the step."""
    vdd = setup["vdd"]
    # the start is an operating point with the ring as a resistor, and vreg takes about 3 ns to settle from it
    step_at, tstop = 3.5e-9, 6.5e-9
    initial = regulator_start(setup, "step_start", vctrl, band, ring_amps)
    initial["vreg"] = initial.get("xreg.vreg", 1.25 * vctrl)
    held = pwl([(0.0, vctrl), (step_at, vctrl + step_v)], 20e-12)
    lines = oscillator_lines(setup, "step", band, held, LOCK_STEP, tstop, initial, ("v(clk_div)", "v(vreg)"))
    lines.append(".end")
    plot = simulate(setup, "step", "\n".join(lines) + "\n", tstop)
    time = plot.time
    rises = edges.crossings(time, plot.vector("v(clk_div)"), vdd / 2, "rise")
    means, middles = measure.cycle_means(time, plot.vector("v(vreg)"), rises)
    before = means[(middles > step_at - 0.6e-9) & (middles < step_at - 0.1e-9)]
    after = means[middles > tstop - 0.6e-9]
    if len(before) < 2 or len(after) < 2:
        raise SimulationFailed("step: too few ring cycles before the step or at its end")
    rise = np.mean(after) - np.mean(before)
    if not rise > 0:
        raise SimulationFailed(f"step: vreg moved by {rise * 1e3:.3f} mV for a {step_v * 1e3:.0f} mV step")
    # A cycle mean is the response averaged over its cycle, so the fit is averaged the same way.
    fine = np.linspace(0, tstop - step_at, 4000)
    fitted = np.concatenate([np.zeros(1), measure.step_response(num, den, fine)[1:]])
    area = np.concatenate([[0.0], np.cumsum(np.diff(fine) * (fitted[1:] + fitted[:-1]) / 2)])
    use = (rises[:-1] > step_at) & (rises[1:] < tstop)
    starts_after, ends_after = rises[:-1][use] - step_at, rises[1:][use] - step_at
    expected = (np.interp(ends_after, fine, area) - np.interp(starts_after, fine, area)) / (ends_after - starts_after)
    measured = (means[use] - np.mean(before)) / rise
    return float(np.max(np.abs(measured - expected)) * 100), rise / step_v
