#!/usr/bin/env python3
"""Pump offsets bench: the pump's mismatch with 15 mV offsets in the worst direction and over 16 seeds."""

import re
import sys

import numpy as np

from bench import SimulationFailed
from pump import (CONTROL_RANGE, HELD_RETRY_OPTIONS, POINTS, TRIMMED_CODES, nominal_currents, quasi_static, report,
                  run_bench, settled_states, stage_cpu, worst)
from gyrel import pump

OFFSET = 15e-3
SIGMA = 5e-3
SEEDS = (11, 23, 37, 41, 53, 67, 79, 83, 97, 101, 113, 127, 131, 149, 157, 163)

# Sensitivities are read at the bottom of the control range, where the buffer and the sinks have
# the least headroom, with a code that turns the device on. Seeds are read at every vctrl with
# the least trimmed code.
SENSE_VCTRL = CONTROL_RANGE[0]
SEED_CODE = TRIMMED_CODES[0]

# A device's change of mismatch for the 15 mV step moved by up to 0.016 % between two runs at ss,
# 0.665 V, -40 C, one at trtol 7 (a third repeated at trtol 3) and one at trtol 1, and 12 of the
# smallest changed sign. A change within 0.015 % therefore has no sign we can read, and such a
# device keeps +1, as one with no change at all does. Both runs then give the same sign set.
SIGN_RESOLUTION = 0.015

# devices with offsets

# Every device in both current paths, the servo, the buffer, the PTAT cell's pump reference (its core,
# output and header) and the bias cell's reference for the amplifier's tail. Logic gates carry none.
OFFSET_DEVICES = {
    "cp": ["N1"] + [f"N{n}" for n in range(3, 57)] + ["N109", "N110"],
    "bias": ["N5", "N6", "N8", "N9", "N10", "N11", "N13", "N15"],
    "ptat": ["N9", "N10", "N11", "N12", "N13", "N14"],
}
LOGIC = {"cp": {"N57", "N58"} | {f"N{n}" for n in range(59, 67)}}


def offset_devices():
    return [(cell, device) for cell, names in OFFSET_DEVICES.items() for device in names
            if device not in LOGIC.get(cell, ())]


def sense_code(key):
    """The least trimmed code that turns on a source, sink or code switch of the device's bit."""
    cell, device = key
    number = int(device[1:])
    if cell == "cp" and 3 <= number <= 30:
        bit = (number - 3) // 2 if number <= 16 else (number - 17) // 2
        for code in TRIMMED_CODES:
            if code >> bit & 1:
                return code
    return TRIMMED_CODES[0]


def seeded_offsets(seed):
    generator = np.random.default_rng(seed)
    return {key: float(generator.normal(0.0, SIGMA)) for key in offset_devices()}


def variant_cells(setup, variant, offsets):
    """gyrel_cp, gyrel_bias and gyrel_ptat renamed for one variant, with delvtrand on the given devices.

    delvtrand lowers the threshold's magnitude for both device types in BSIM-CMG, so a positive
    offset makes an nfet or a pfet stronger.
    """
    text = setup["netlist"].read_text()
    found = set()
    bodies = []
    for cell in OFFSET_DEVICES:
        match = re.search(rf"(?ims)^\.subckt\s+gyrel_{cell}\b.*?^\.ends\b", text)
        if not match:
            raise SimulationFailed(f"{setup['netlist']} has no gyrel_{cell}")
        lines = match[0].split("\n")
        lines[0] = re.sub(rf"(?i)gyrel_{cell}\b", f"gyrel_{cell}_{variant}", lines[0], count=1)
        for index, line in enumerate(lines):
            words = line.split()
            key = (cell, words[0]) if words else None
            if key in offsets:
                end = index
                while end + 1 < len(lines) and lines[end + 1].startswith("+"):
                    end += 1
                lines[end] += f" delvtrand={offsets[key]:.6g}"
                found.add(key)
        bodies.append("\n".join(lines))
    missing = set(offsets) - found
    if missing:
        raise SimulationFailed(f"no instance {', '.join(sorted(f'{c}.{d}' for c, d in missing))} in the netlist")
    return "\n".join(bodies) + "\n"


# the bench

def worst_offsets(setup):
    figures = {}

    # The sensitivities are compared with nominal runs of this bench's own, at their own points.
    _, _, states = settled_states(setup, TRIMMED_CODES)
    cases = []
    for number, key in enumerate(offset_devices()):
        variant = f"s{number}"
        setup["variants"][variant] = variant_cells(setup, variant, {key: OFFSET})
        cases.append((variant, variant, (SENSE_VCTRL, sense_code(key))))
    nominal = nominal_currents(setup, sorted({point for _, _, point in cases}), states)

    # sensitivity of every device, one at a time
    repeated = set()
    sensed = quasi_static(setup, "sense", cases, states, repeated=repeated)

    # A device's run is compared with a nominal run made with the same options. A repeated run
    # took the retry options and gets the nominal run of its point repeated with them too.
    again = sorted({point for label, _, point in cases if (label, "up") in repeated or (label, "down") in repeated})
    renominal = nominal_currents(setup, again, states, "renominal", HELD_RETRY_OPTIONS) if again else {}
    signs = {}
    for key, (label, _, point) in zip(offset_devices(), cases):
        base = list(nominal[point])
        for side, direction in enumerate(("up", "down")):
            if (label, direction) in repeated:
                base[side] = renominal[point][side]
        change = pump.mismatch_pct(*sensed[label]) - pump.mismatch_pct(*base)
        signs.update(pump.worst_signs({key: change}, SIGN_RESOLUTION))
        print(f"# sensitivity {key[0]}.{key[1]} at code {point[1]}: {change / (OFFSET * 1e3):+.5f} % per mV, "
              f"sign {signs[key]:+d}")
    print(f"# signs: {''.join('+' if signs[key] > 0 else '-' for key in offset_devices())}")
    print(f"# stage sense: {stage_cpu(setup, 'sense'):.0f} CPU s")

    # worst direction, both ways, each case from its own operating point
    cases = []
    for direction, label in ((1, "up"), (-1, "down")):
        variant = f"worst_{label}"
        setup["variants"][variant] = variant_cells(setup, variant, {key: direction * sign * OFFSET
                                                                     for key, sign in signs.items()})
        cases += [(f"{variant}_{index}", variant, point) for index, point in enumerate(POINTS)]
    offsets = quasi_static(setup, "worst", cases, states)
    for label, _, point in cases:
        report(label, point, *offsets[label])
    figures["mismatch_offsets_pct"] = worst(list(offsets.values()))
    print(f"# stage worst: {stage_cpu(setup, 'worst'):.0f} CPU s")

    # seeds
    cases = []
    for seed in SEEDS:
        variant = f"seed{seed}"
        setup["variants"][variant] = variant_cells(setup, variant, seeded_offsets(seed))
        cases += [(f"{variant}_{vctrl}", variant, (vctrl, SEED_CODE)) for vctrl in CONTROL_RANGE]
    seeded = quasi_static(setup, "seed", cases, states)
    for seed in SEEDS:
        values = [seeded[f"seed{seed}_{vctrl}"] for vctrl in CONTROL_RANGE]
        print(f"# seed {seed}: worst {pump.worst_mismatch_pct(values):+.2f} %")
    figures["mismatch_seeded_pct"] = worst(list(seeded.values()))
    print(f"# stage seed: {stage_cpu(setup, 'seed'):.0f} CPU s")
    return figures


def main():
    return run_bench("pump_offsets", worst_offsets)


if __name__ == "__main__":
    sys.exit(main())
