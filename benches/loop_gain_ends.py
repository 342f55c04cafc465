#!/usr/bin/env python3
"""Loop gain at the temperature ends: the bandwidth and phase margin at each end with the band and pump code
that the logic picks at the other end, from short block runs at both ends."""

import json
import sys

import loop_gain
import model_blocks as blocks
import model_measure as measure
from bench import TEMPERATURE_ENDS, SimulationFailed, corner, print_figures
from gyrel import loop, rawfile
from loop import calibration_setup
from vco import check_temperature

END_NAMES = {TEMPERATURE_ENDS[0]: "cold", TEMPERATURE_ENDS[1]: "hot"}


def end_setup(setup, temperature):
    """This corner's setup with every deck at one temperature end, in a folder and CPU record of its own."""
    folder = setup["folder"] / END_NAMES[temperature]
    folder.mkdir(parents=True, exist_ok=True)
    return calibration_setup(setup | {"folder": folder, "cpu_s": {}}, temperature)


def entries(plan):
    """Every (ratio, entry) of a plan, picked bands ahead of their neighbours."""
    found = [(ratio, entry) for ratio, entry in plan.items()]
    return found + [(ratio, neighbour) for ratio, entry in plan.items() for neighbour in entry["neighbours"]]


def known_points(plan):
    """(band, vctrl) -> read, from every read that a plan's own calibration made."""
    found = {(point["band"], point["vctrl"]): point for entry in plan.values() for point in entry["middle_reads"]}
    return found | {(point["band"], point["vctrl"]): point for _, entry in entries(plan) for point in entry["curve"]}


def held_plan(setup, calibration, own):
    """The calibration end's picks with their curves read at this end, each ratio's own picks added as
    neighbours so that the model's parameters hold both. Reads at the presets that this end's own
    calibration has not already made are taken in one run."""
    presets = blocks.presets(setup)
    known = known_points(own)
    wanted = sorted({(entry["band"], volts) for _, entry in entries(calibration) for volts in presets} - set(known),
                    key=lambda point: (point[1], point[0]))
    if wanted:
        for point in blocks.read_oscillator(setup, *blocks.oscillator_run(setup, "other_bands", wanted)):
            known[(point["band"], point["vctrl"])] = point
        check_temperature(setup, "other_bands", None)

    def here(entry):
        return entry | {"curve": [known[(entry["band"], volts)] for volts in presets]}

    plan = {}
    for ratio, entry in calibration.items():
        picked = [here(neighbour) for neighbour in entry["neighbours"]]
        picked += [here(mine) for mine in [own[ratio], *own[ratio]["neighbours"]]]
        plan[ratio] = here(entry) | {"neighbours": picked}
    return plan


def picks(plan):
    """{ratio: [(band, code), ...]} of a plan, the picked band first."""
    return {ratio: [(entry["band"], entry["code"])] + [(n["band"], n["code"]) for n in entry["neighbours"]]
            for ratio, entry in plan.items()}


def main():
    setup = corner()
    ends = {temperature: end_setup(setup, temperature) for temperature in TEMPERATURE_ENDS}
    figures = {}
    try:
        # the logic's picks at each end
        plans = {}
        for temperature, end in ends.items():
            plans[temperature], _ = loop_gain.choose(end, loop.RATIOS, neighbours=True)
            for name in ("bands", "trim"):
                check_temperature(end, name, None)

        # each end's picks beside its parameter set
        (setup["folder"] / "picks.json").write_text(json.dumps(
            {END_NAMES[temperature]: {ratio: found for ratio, found in picks(plan).items()}
             for temperature, plan in plans.items()}, indent=1) + "\n")

        rows = {}
        for temperature, end in ends.items():
            other = TEMPERATURE_ENDS[1] if temperature == TEMPERATURE_ENDS[0] else TEMPERATURE_ENDS[0]
            plan = held_plan(end, plans[other], plans[temperature])
            parameters, _ = loop_gain.model_parameters(end, plan)
            parameters.save(end["folder"] / "parameters.json")
            name, other_name = END_NAMES[temperature], END_NAMES[other]
            rows[temperature] = loop.held_rows(parameters, picks(plans[other]),
                                               label=f"{name}, calibrated {other_name}")
            own = loop.held_rows(parameters, picks(plans[temperature]), label=f"{name}, calibrated {name}")

            for ratio, found in rows[temperature]["per_ratio"].items():
                figures |= {f"{name}_after_{other_name}_n{ratio}_fc_mhz": found[0]["fc_hz"] / 1e6,
                            f"{name}_after_{other_name}_n{ratio}_pm_deg": found[0]["pm_deg"],
                            f"{name}_after_{other_name}_n{ratio}_code": found[0]["code"]}
            figures |= {f"{name}_after_{other_name}_bw_min_mhz": rows[temperature]["bw_min_mhz"],
                        f"{name}_after_{other_name}_bw_max_mhz": rows[temperature]["bw_max_mhz"],
                        f"{name}_after_{other_name}_pm_min_deg": rows[temperature]["pm_min_deg"],
                        f"{name}_bw_min_mhz": own["bw_min_mhz"], f"{name}_bw_max_mhz": own["bw_max_mhz"],
                        f"{name}_pm_min_deg": own["pm_min_deg"]}

        every = rows.values()
        figures |= {"bw_min_mhz": min(found["bw_min_mhz"] for found in every),
                    "bw_max_mhz": max(found["bw_max_mhz"] for found in every),
                    "pm_min_deg": min(found["pm_min_deg"] for found in every)}
    except (SimulationFailed, rawfile.RawFileError, measure.MeasurementError, ValueError, KeyError) as error:
        print(f"loop_gain_ends: {error}", file=sys.stderr)
        return 1
    cpu = {f"{END_NAMES[temperature]}_{name}_cpu_s": round(seconds)
           for temperature, end in ends.items() for name, seconds in end["cpu_s"].items()}
    total = sum(sum(end["cpu_s"].values()) for end in ends.values())
    print_figures(figures | cpu | {"cpu_s": round(total)})
    return 0


if __name__ == "__main__":
    sys.exit(main())
