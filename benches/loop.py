#!/usr/bin/env python3
"""Loop bench: the ring counted as the logic counts it, then the whole core on transistors from the predicted preset."""

import argparse
import os
import sys

import numpy as np

import model_blocks as blocks
import model_measure as measure
import ripple as ripple_reading
from bench import (BLOCKS, FREF, SimulationFailed, core_deck, core_text, corner, finish,
                   operating_start, print_figures, stage, start)
from gyrel import compare, edges, power, rawfile, rules, settling, spur
from loop_gain import choose, model_parameters, slope_gain
from vco import check_temperature

TARGETS = {16: 6.4e9, 8: 3.2e9}
STEPS_PER_CYCLE = 50
LAST_CYCLES = 20
LOCK_LIMIT = 10e-12

# The run starts at the end of the sequencer's preset wait: bias, regulator and the pump's servo at
# their operating point with hold asserted at the ladder code that the logic predicts (the pump bench
# holds the servo to settling within that 32-cycle wait). A few cycles of hold let the ring start, then acquisition.
# The ring toggles from 0.3 to 0.7 ns and fdiv at its steady period from 3 to 4.6 ns at every
# corner, but a release at 4.75 ns was not kept, because it moves the phase at release and with it
# the model's agreement (design failure notes, Loop bench). The bench checks that clkout runs at the
# band's frequency at the preset, read on the ring with vctrl held there, over the last periods before
# release. The core runs up to 1.6 % slower there than
# the band's own read (ss, N = 8), so the check allows 5 %.
HOLD_NS = 10.0
STARTED_PERIODS = 8
STARTED_TOLERANCE = 0.05
# Each acquisition is as long as the model says its own corner, band, code and preset need. The model
# runs from the preset at 64 start phases of fdiv over one reference period, since the phase at
# release is whatever the power-up leaves, and the slowest settle to 10 ps is stretched by 25 % and
# followed by the 24 cycles that the static error reads. The 25 % covers a transistor loop 20 % slower
# than the model, four times the worst bandwidth disagreement measured (5.5 % at ss), and the N = 8
# step response that misses the model by 21 % rms at tt. There the model's settle from each run's own
# start was 113.8 ns against 106.3 ns at N = 16 and 61.3 ns against 66.3 ns at N = 8 (loop bench,
# signoff sim, tt, schematic, dc75c0c), and the worst phase gives 126.3 and 116.3 ns. No ceiling holds
# the length down. At ss the worst phase needs 186.3 and 166.2 ns, so the runs take 295 and 270 ns,
# and they settled to 10 ps in 146.3 and 133.8 ns with the tail's time constant at 41 ns (loop bench,
# signoff sim, ss, schematic, 74bffea). Those runs started from the middle preset. A worst phase that
# has not settled within the modelled span gets a span twice as long, up to MODEL_CYCLES_MOST.
#
# Every acquisition takes at least 230 ns, because the transistors' static error keeps a slow tail
# with a time constant near R C1 that the model does not have. At ff, N = 8 (+32 %, vctrl from 367.5 to
# 317.1 mV) it dipped to 2.0 ps 20 ns after the 10 ps settle and rose to 3.47 ps. The rule gave 212.5 ns
# there, where the last 24 cycles still rose and the fit read 5.71 ps with its time constant at the
# bound. The same deck run to 230 ns read 3.67 ps with a time constant of 26.6 ns (loop bench, signoff
# sim, ff, schematic, 403d877). The tail is there with a small pull-in too. From the lower middle preset
# ff, N = 16 starts 3.2 % under its target, the rule gave 160 ns, and the error dipped to 1.72 ps and
# was still rising by 0.01 ps a cycle at the end (clean-clone CI of a7f2204).
#
# The floor is not always enough. From the ladder's preset at tt, N = 16 the tail after the fast settle
# holds a slow swing of about 0.1 ps, and the fit read its time constant at the bound when the run
# ended 221 to 234 or 276 to 284 ns after release, and 2.00 to 2.18 ps at every other length from 154
# to 329 ns (the bench's deck from signoff sim at tt at 40776b0, schematic, run again by hand to 330 ns
# without the ripple and its tail fitted at each reference edge). A run whose settle
# or tail check fails is therefore run again, as a new deck, one tail (24 cycles) longer, at most
# EXTENSIONS times, and the bench prints how long the kept run was and how many times it was extended.
SETTLE_MARGIN = 0.25
START_PHASES = 64
ACQUIRE_FLOOR_NS = 230.0
EXTENSIONS = 2
MODEL_CYCLES = 92
MODEL_CYCLES_MOST = 736
# At N = 8, 50 steps of a 3.2 GHz cycle (6.25 ps) put five to seven time points on a lock pulse of
# 28 to 34 ps. At ff the grid then fell on the pulse at two placements that took turns from cycle to
# cycle, a limit cycle of the simulation at half the reference (-44.2 dBc at 200 MHz on clkout). The
# same deck at 5 ps reads -102.4 dBc and at 3.125 ps -107.9 dBc.
PULSE_STEP = 5e-12
# the reference's first rising edge; the divider's phase at release is whatever the power-up leaves
REFERENCE_OFFSET_NS = 1.0
# A run from the model's worst phase puts fdiv's edge at least this long after release when the worst
# is half a period early. Release is cp_en rising, and an fdiv edge that comes with it goes unseen by
# the PFD. At ss, N = 16 fdiv came 12 ps before release, so the loop started from fdiv 1.2 ns late
# instead (loop bench, signoff sim, ss, schematic, 74bffea). The model settles alike from -1250 to
# -1150 ps there.
START_GUARD_PS = 100.0

# The static error is where an exponential through the last 24 cycles is heading, because at ss the
# last 20 cycles still drift. Over 40 cycles the N = 16 tail at ss still holds a faster part from its
# swing through zero, and one exponential leaves 0.35 ps rms where over 24 it leaves 0.013 ps.
TAIL_CYCLES = 24
HALF_REFERENCE = FREF / 2

# presel = 3 hands the preset to the bias cell's ladder, whose code is on pre
LADDER_PRESEL = 3

# The N = 16 run goes on in lock after its acquisition with 20 mV peak to peak at 100 MHz on vdd,
# from the acquisition's end. The jitter here is deterministic, so the run keeps 50 steps a cycle and
# reads clk_buf and clkout by cubic crossings.
RIPPLE_RATIO = 16
# The tone's start steps clk_buf's phase by about -4 ps at ss, decaying in about 4 ns, and the reading
# fits that step out. At ss clk_buf reads 4.625 ps after 10 ns, and 4.603 ps after 110 ns on the same
# deck run 110 ns longer, but 4.967 ps after 5 ns (loop bench, signoff sim, ss, transistors, 6f82a64).
RIPPLE_SETTLE_NS = 10.0
RIPPLE_PERIODS = 3


# the whole core from the predicted preset

def preset_volts(vdd, code):
    return vdd * rules.ladder_fraction(code)


def deck_codes(ratio, band, code, preset, hold, cp_en):
    """The logic's outputs for a run held at, or released from, the ladder's preset code."""
    return {"band": band, "icp": code, "divsel": ratio // 2 - 4, "presel": LADDER_PRESEL, "pre": preset,
            "hold": hold, "en": 1, "cp_en": cp_en}


class TailNotSettled(SimulationFailed):
    """The acquisition ended before its tail settled, so a longer run can judge it."""


def extended_length(length, period, extensions):
    """Acquisition (s) after the given number of extensions of one tail each, or None past EXTENSIONS."""
    if extensions < 0 or length <= 0 or period <= 0:
        raise ValueError("the length and period must be positive and the extensions at least 0")
    if extensions > EXTENSIONS:
        return None
    return length + extensions * TAIL_CYCLES * period


def acquisition_length(parameters, ratio, band, code, vctrl0):
    """Acquisition after release (s) by the length rule above from vctrl0 (V), the model's worst settle
    time (s) and the start phase of fdiv that gives it (s)."""
    period = 1 / parameters.fref
    cycles = MODEL_CYCLES
    while True:
        settle, phase = compare.worst_settle(parameters, band, ratio, code, vctrl0, LOCK_LIMIT, cycles, START_PHASES)
        if settle is not None:
            break
        if cycles >= MODEL_CYCLES_MOST:
            raise SimulationFailed(f"lock_n{ratio}: the model from phase {phase * 1e12:.0f} ps has not settled "
                                   f"to {LOCK_LIMIT * 1e12:g} ps within {cycles} cycles")
        cycles *= 2

    length = compare.acquisition_length(settle, SETTLE_MARGIN, TAIL_CYCLES * period, period, ACQUIRE_FLOOR_NS * 1e-9)
    return length, settle, phase


def calibration_setup(setup, temperature):
    """This corner's setup with every deck at the calibration's temperature. A deck's last .temp is the
    one ngspice keeps, so the header is included and then overridden."""
    header = setup["folder"] / "header_calibration.spice"
    header.write_text(f'.include "{setup["header"]}"\n.temp {temperature:g}\n')
    return setup | {"header": header, "temp": temperature}


def preset_reads(setup, plan, curves=False):
    """The plan with each ratio's band read on the ring with vctrl held at its preset code
    (preset_frequency, Hz) at this setup's temperature. With curves, the band's reads at the low,
    middle and high presets are taken again here too, in place of the calibration's."""
    presets = blocks.presets(setup)
    wanted = {(entry["band"], preset_volts(setup["vdd"], entry["preset"])) for entry in plan.values()}
    if curves:
        wanted |= {(entry["band"], volts) for entry in plan.values() for volts in presets}
    points = sorted(wanted, key=lambda point: (point[1], point[0]))
    found = {(point["band"], point["vctrl"]): point
             for point in blocks.read_oscillator(setup, *blocks.oscillator_run(setup, "ladder", points))}
    updated = {}
    for ratio, entry in plan.items():
        band = entry["band"]
        read = found[(band, preset_volts(setup["vdd"], entry["preset"]))]
        updated[ratio] = entry | {"preset_frequency": read["frequency"]}
        if curves:
            updated[ratio] |= {"curve": [found[(band, volts)] for volts in presets], "neighbours": []}
    return updated


def acquisition_deck(setup, ratio, band, code, preset, frequency, acquire, first_edge=None):
    """Hold asserted at the preset's ladder code with the pump idle, then hold released and cp_en
    asserted on a reference edge. frequency is the band's at the preset, acquire the acquisition's
    length after release (s) and first_edge the reference edge after release (s), by default the first
    at or after HOLD_NS with the reference at its own phase.

    At N = 16 the run goes on after the acquisition's end with the ripple on vdd, through a settle
    and the ripple's reading window. Returns the deck, the release, the acquisition's end, the stop
    time and the reading window (None at N = 8).
    """
    period = 1 / FREF
    if first_edge is None:
        first_edge = reference_grid(REFERENCE_OFFSET_NS * 1e-9, HOLD_NS * 1e-9 + period)
        first_edge = first_edge[np.searchsorted(first_edge, HOLD_NS * 1e-9)]

    # cp_en rises half a period before a reference edge, as the logic's flop would set it
    release = first_edge - 0.5 * period
    acquired = release + acquire
    tstop = acquired
    ripple = window = None
    saves = ("v(ref)", "v(fdiv)", "v(cp_en)", "v(xcore.vctrl)", "v(xcore.vreg)", "i(vsupply)", "v(clkout)")
    if ratio == RIPPLE_RATIO:
        begin = acquired + RIPPLE_SETTLE_NS * 1e-9
        window = (begin, begin + RIPPLE_PERIODS / ripple_reading.RIPPLE_HZ)
        tstop = window[1] + 0.5e-9
        ripple = (ripple_reading.RIPPLE_VOLTS, ripple_reading.RIPPLE_HZ, acquired)
        saves += ("v(xcore.clk_buf)",)
    earliest = first_edge % period
    reference = reference_grid(earliest if earliest >= 0.5e-9 else earliest + period, tstop)

    codes = deck_codes(ratio, band, code, preset, [(0.0, 1), (release, 0)], [(0.0, 0), (release, 1)])
    core = core_text(setup["behavioural"])
    start = operating_start(setup, f"lock_n{ratio}_op", core, codes, frequency)
    text = core_deck(setup, f"lock_n{ratio}", codes, start, tstop, acquisition_step(ratio), core, reference, saves,
                     ripple=ripple)
    return text, release, acquired, tstop, window


def reference_grid(first, stop):
    """Reference rising edges from first (s), one a period, before stop (s)."""
    edges = first + np.arange(int((stop - first) * FREF) + 2) / FREF
    return edges[edges < stop]


def acquisition_step(ratio):
    return min(1 / (TARGETS[ratio] * STEPS_PER_CYCLE), PULSE_STEP)


def held_fdiv(setup, ratio, band, code, preset, frequency):
    """Rising edges of fdiv (s) with hold asserted throughout, which match the acquisition deck's up to
    its release, over the first HOLD_NS and three reference periods."""
    period = 1 / FREF
    tstop = HOLD_NS * 1e-9 + 3 * period
    codes = deck_codes(ratio, band, code, preset, 1, 0)
    core = core_text(setup["behavioural"])
    initial = operating_start(setup, f"held_n{ratio}_op", core, codes, frequency)
    text = core_deck(setup, f"held_n{ratio}", codes, initial, tstop, acquisition_step(ratio), core,
                     reference_grid(REFERENCE_OFFSET_NS * 1e-9, tstop), ("v(fdiv)",))
    plot = finish(setup, start(setup, f"held_n{ratio}", text), tstop)
    return edges.crossings(plot.time, plot.vector("v(fdiv)"), setup["vdd"] / 2, "rise")


def edge_for_phase(fdiv, phase):
    """The reference edge after release that puts fdiv phase (s) after it, fdiv late positive: the
    first at or after HOLD_NS that an fdiv edge of the held run gives."""
    candidates = np.asarray(fdiv, float) - phase
    candidates = candidates[candidates >= HOLD_NS * 1e-9]
    if not len(candidates):
        raise SimulationFailed(f"no fdiv edge of the held run falls {phase * 1e12:.0f} ps after a reference edge "
                               f"past {HOLD_NS:g} ns")
    return float(candidates[0])


def ring_started(rising, release, frequency):
    """Whether clkout's last periods before release (rising edges given) are each within 5 % of the
    band's period at the preset."""
    rising = np.asarray(rising, dtype=float)
    if not frequency > 0:
        raise ValueError(f"band frequency {frequency!r} must be positive")
    before = rising[rising < release][-(STARTED_PERIODS + 1):]
    if len(before) < STARTED_PERIODS + 1:
        return False
    return bool(np.all(np.abs(np.diff(before) * frequency - 1) < STARTED_TOLERANCE))


def judge_lock(setup, plot, release, ratio, gain, parameters, pump, band_frequency):
    """Phase error at each reference edge after release, and the figures of the last 20 cycles.
    pump holds the up and down currents at the run's code and band_frequency is the band's at the
    preset. The run must end with every cycle that the static error reads settled and its tail
    no longer drifting."""
    vdd, time = setup["vdd"], plot.time
    ref = edges.crossings(time, plot.vector("v(ref)"), vdd / 2, "rise")
    fdiv = edges.crossings(time, plot.vector("v(fdiv)"), vdd / 2, "rise")
    ref = ref[ref > release]
    errors = edges.phase_errors(ref, fdiv)
    if len(errors) < LAST_CYCLES + 10:
        raise SimulationFailed(f"lock_n{ratio}: only {len(errors)} reference cycles after release")
    last = errors[-LAST_CYCLES:]
    window = (ref[-LAST_CYCLES - 1], ref[-1])

    # A divider that counts wrong can still line fdiv up with ref, so the count and clkout are checked too.
    counted = np.count_nonzero((fdiv > window[0] - 0.5 / FREF) & (fdiv <= window[1] - 0.5 / FREF))
    if counted != LAST_CYCLES:
        raise SimulationFailed(f"lock_n{ratio}: {counted} divider edges against {LAST_CYCLES} reference edges in the last window")
    rising = edges.crossings(time, plot.vector("v(clkout)"), vdd / 2, "rise", cubic=True)
    if not ring_started(rising, release, band_frequency):
        raise SimulationFailed(f"lock_n{ratio}: clkout does not run at the band's {band_frequency / 1e9:.4g} GHz "
                               f"before release, so the ring had not started")
    output = rising[(rising > window[0]) & (rising <= window[1])]
    target = ratio * FREF
    if len(output) < 2 or abs((len(output) - 1) / (output[-1] - output[0]) / target - 1) > 1e-3:
        raise SimulationFailed(f"lock_n{ratio}: clkout does not run at {target / 1e9:g} GHz in the last window")

    # clkout's edges over exactly the last 20 reference periods, one more edge closing the last
    first = np.flatnonzero(rising > window[0])[0]
    spanned = rising[first:first + LAST_CYCLES * ratio + 1]
    if len(spanned) != LAST_CYCLES * ratio + 1:
        raise SimulationFailed(f"lock_n{ratio}: clkout stops before the end of the last window")
    tail = settling.settled_error(ref, errors, TAIL_CYCLES, 1 / FREF)

    # settled from the reference edge after the last one outside 10 ps
    settle, settled_edges = compare.settle_time(errors, LOCK_LIMIT, ref, release)
    if settled_edges < TAIL_CYCLES:
        raise TailNotSettled(f"lock_n{ratio}: only {settled_edges} reference edges after settling, fewer than the "
                               f"{TAIL_CYCLES} read, so the length rule cut the acquisition too short")
    # a time constant at the fit's upper bound is a tail still on its way
    if tail["tau_s"] >= 0.99 * settling.longest_tau(TAIL_CYCLES, 1 / FREF):
        raise TailNotSettled(f"lock_n{ratio}: the static error's last {TAIL_CYCLES} cycles still drift, so the "
                               f"length rule cut the acquisition too short")

    inside = (time >= window[0]) & (time <= window[1])
    offset = np.mean(last)
    p = parameters
    figures = {
        "fout_ghz": (len(output) - 1) / (output[-1] - output[0]) / 1e9,
        "first_error_ps": errors[0] * 1e12,
        "lock_error_ps": np.max(np.abs(last)) * 1e12,
        "static_error_ps": abs(tail["final_s"]) * 1e12,
        "static_error_last20_ps": abs(offset) * 1e12,
        "static_offset_ps": offset * 1e12,
        "static_offset_settled_ps": tail["final_s"] * 1e12,
        "static_error_tau_ns": tail["tau_s"] * 1e9,
        "static_error_fit_rms_ps": tail["rms_s"] * 1e12,
        "lock_drift_ps_per_cycle": settling.drift_per_cycle(errors, LAST_CYCLES) * 1e12,
        "settle_ns": settle * 1e9,
        "spur_dbc": spur.spur_from_ripple(time[inside], plot.vector("v(xcore.vctrl)")[inside], FREF, gain),
        "half_ref_spur_dbc": spur.spur_from_edges(spanned, HALF_REFERENCE),
        "spur_predicted_dbc": spur.predicted_spur_dbc(spur.pump_pulses(*pump, p.pfd_reset_s, offset),
                                                      FREF, p.r_ohm, p.c1_f, p.c2_f, gain),
        "spur_predicted_on_time_dbc": spur.predicted_spur_dbc(spur.pump_pulses(*pump, p.pfd_reset_s, offset, True),
                                                              FREF, p.r_ohm, p.c1_f, p.c2_f, gain),
        "power_mw": power.average_power_mw(time[inside], plot.vector("i(vsupply)")[inside], vdd),
        "vctrl_locked_mv": np.mean(plot.vector("v(xcore.vctrl)")[inside]) * 1e3,
    }
    return figures, errors


# the locked loop with supply ripple

def ripple_figures(setup, plot, window):
    names = ("ref", "fdiv", "xcore.clk_buf", "clkout", "xcore.vctrl", "xcore.vreg")
    waves = {name.removeprefix("xcore."): plot.vector(f"v({name})") for name in names}
    return ripple_reading.ripple_figures(plot.time, waves, window, setup["vdd"])


def model_comparison(parameters, band, ratio, code, errors, vctrl0):
    """The model from the transistors' start (vctrl at release, the phase error at the first compared
    edge) through the same acquisition, and the bandwidth fitted to the transistors' response."""
    fitted_fc, model_fc, scale = compare.fit_bandwidth(errors, parameters, band, ratio, code, vctrl0, vctrl0, errors[0])
    modelled = compare.acquisition(parameters, band, ratio, code, vctrl0, vctrl0, errors[0], len(errors))
    settle, _ = compare.settle_time(modelled, LOCK_LIMIT, compare.reference_edges(len(errors), 1 / FREF), 0.0)
    return {"model_fc_mhz": model_fc / 1e6, "fitted_fc_mhz": fitted_fc / 1e6, "fit_scale": scale,
            "model_settle_ns": settle * 1e9 if settle is not None else len(errors) / FREF * 1e9,
            "model_bw_error_pct": compare.model_bw_error_pct(fitted_fc, model_fc),
            "step_error_pct": compare.step_error_pct(modelled, errors)}


def temperature(text):
    """A calibration temperature (C) within the specification's -40 to 125 C."""
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise argparse.ArgumentTypeError(f"{text!r} is not a temperature") from None
    if not -40 <= value <= 125:
        raise argparse.ArgumentTypeError(f"{text} C is outside -40 to 125 C")
    return value


def options(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--behavioural", default="",
                        help="comma-separated blocks to replace by behavioural models, for bring-up by hand only")
    parser.add_argument("--start-phase", choices=("power-up", "worst"),
                        default=os.environ.get("GYREL_LOOP_START_PHASE", "power-up"),
                        help="fdiv's phase at release: what the power-up leaves, or the model's worst phase, "
                             "for a run by hand only (signoff sim passes it as GYREL_LOOP_START_PHASE)")
    parser.add_argument("--calibration-temp", type=temperature, default=os.environ.get("GYREL_LOOP_CALIBRATION_TEMP"),
                        help="temperature (C) of the ring for the logic's band, pump code and preset, with the "
                             "locked run at the corner's own (signoff sim passes it as GYREL_LOOP_CALIBRATION_TEMP)")
    return parser.parse_args(argv)


def main():
    arguments = options()

    setup = corner()
    behavioural = [block for block in arguments.behavioural.split(",") if block]
    unknown = set(behavioural) - set(BLOCKS)
    if unknown:
        raise SystemExit(f"loop: no block named {', '.join(sorted(unknown))}")
    setup["behavioural"] = behavioural
    print(f"behavioural_blocks = {len(behavioural)}")
    print(f"worst_start_phase = {int(arguments.start_phase == 'worst')}")
    calibrated = arguments.calibration_temp is not None
    if calibrated:
        print(f"calibration_temp_c = {arguments.calibration_temp:g}")

    try:
        stage(setup, "characterisation: bands at the middle preset, gain counts and the preset in the chosen bands")
        if calibrated:
            calibration = calibration_setup(setup, arguments.calibration_temp)
            plan, figures = choose(calibration, TARGETS)
            for name in ("bands", "trim"):
                check_temperature(calibration, name, arguments.calibration_temp)
        else:
            plan, figures = choose(setup, TARGETS)
        print_figures(figures)

        # the chosen bands at their presets, and at the three presets again after a calibration elsewhere
        plan = preset_reads(setup, plan, curves=calibrated)
        check_temperature(setup, "ladder", None)
        print_figures({f"n{ratio}_{name}": value for ratio, entry in plan.items() for name, value in
                       (("preset_mv", preset_volts(setup["vdd"], entry["preset"]) * 1e3),
                        ("preset_band_ghz", entry["preset_frequency"] / 1e9))})

        # The model sets each acquisition's length, so its block runs come first.
        stage(setup, "block runs for the model, acquisition lengths from the model")
        parameters, pump = model_parameters(setup, plan)
        parameters.save(setup["folder"] / "parameters.json")
        print_figures({"steps_per_cycle_min": setup["steps_per_cycle"]})
        lengths, first_edges = {}, {}
        for ratio in TARGETS:
            entry = plan[ratio]
            band, code, preset, frequency = entry["band"], entry["code"], entry["preset"], entry["preset_frequency"]
            lengths[ratio], settle, phase = acquisition_length(parameters, ratio, band, code,
                                                               preset_volts(parameters.vdd, preset))
            prefix = "" if ratio == 16 else f"n{ratio}_"
            print_figures({f"{prefix}acquire_ns": lengths[ratio] * 1e9, f"{prefix}settle_predicted_ns": settle * 1e9,
                           f"{prefix}worst_phase_ps": phase * 1e12})
            first_edges[ratio] = None
            if arguments.start_phase == "worst":
                phase = max(phase, START_GUARD_PS * 1e-12 - 0.5 / FREF)
                first_edges[ratio] = edge_for_phase(held_fdiv(setup, ratio, band, code, preset, frequency), phase)
                print_figures({f"{prefix}start_phase_ps": phase * 1e12})

        # N = 16 and N = 8 side by side; N = 16 goes on with ripple on vdd
        stage(setup, "acquisition at N = 16 and N = 8 on transistors, then ripple at N = 16")
        def start_acquisition(ratio, extensions):
            length = extended_length(lengths[ratio], 1 / FREF, extensions)
            name = f"lock_n{ratio}" + (f"_longer{extensions}" if extensions else "")
            text, release, acquired, tstop, window = acquisition_deck(
                setup, ratio, plan[ratio]["band"], plan[ratio]["code"], plan[ratio]["preset"],
                plan[ratio]["preset_frequency"], length, first_edges[ratio])
            return start(setup, name, text), release, acquired, tstop, window, length

        runs = {ratio: start_acquisition(ratio, 0) for ratio in TARGETS}

        agreement, rippled = {}, {}
        for ratio in TARGETS:
            vctrl, gain = slope_gain(plan[ratio]["curve"], TARGETS[ratio])
            extensions = 0
            while True:
                started, release, acquired, tstop, window, length = runs[ratio]
                whole = finish(setup, started, tstop)
                # lock figures only from the acquisition, before the ripple starts
                plot = whole.until(acquired)
                try:
                    lock, errors = judge_lock(setup, plot, release, ratio, gain, parameters,
                                              pump[plan[ratio]["code"]], plan[ratio]["preset_frequency"])
                    break
                except TailNotSettled as error:
                    if extended_length(lengths[ratio], 1 / FREF, extensions + 1) is None:
                        raise
                    extensions += 1
                    print(f"loop: {error}; run again {TAIL_CYCLES} cycles longer", file=sys.stderr)
                    runs[ratio] = start_acquisition(ratio, extensions)
            if window:
                rippled = ripple_figures(setup, whole, window)
            prefix = "" if ratio == 16 else f"n{ratio}_"
            print_figures({f"{prefix}acquire_kept_ns": length * 1e9, f"{prefix}acquire_extensions": extensions})
            lock |= {"vctrl_lock_mv": vctrl * 1e3, "kvco_ghz_per_v": gain / 1e9,
                     "start_frequency_error_pct": (plan[ratio]["preset_frequency"] / TARGETS[ratio] - 1) * 100}
            start_vctrl = float(np.interp(release, plot.time, plot.vector("v(xcore.vctrl)")))
            agreement[ratio] = model_comparison(parameters, plan[ratio]["band"], ratio, plan[ratio]["code"],
                                                errors, start_vctrl)
            print_figures({prefix + name: value for name, value in lock.items()})
            print_figures({f"n{ratio}_{name}": value for name, value in agreement[ratio].items()})

        # the rows hold the worse of the two ratios
        print_figures({name: max(found[name] for found in agreement.values())
                       for name in ("model_bw_error_pct", "step_error_pct")})

        print_figures(rippled)
    except (SimulationFailed, rawfile.RawFileError, measure.MeasurementError, ValueError) as error:
        print(f"loop: {error}", file=sys.stderr)
        return 1

    print(f"op_retries = {setup.get('op_retries', 0)}")
    for name, seconds in setup["cpu_s"].items():
        print(f"{name}_cpu_s = {seconds:.0f}")
    print(f"cpu_s = {sum(setup['cpu_s'].values()):.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
