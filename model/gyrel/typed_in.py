"""Stand-in parameter sets typed in from the first closed loop's figures.

Run as `python3 -m gyrel.typed_in DIRECTORY` (with model/ on the path) to write parameters_{tt,ss,ff}.json.
"""

import math
import sys
from pathlib import Path

from .parameters import CornerParameters

# Figures of the first closed loop (loop bench, transistors, tt, ss and ff)
FIRST_LOOP = {
    "tt": dict(vdd=0.70, band_low_hz=3.26e9, band_high_hz=7.97e9, lock_band=5, kvco=27.0e9,
               res_scale=1.0, cap_scale=1.0, pfd_reset_s=39e-12),
    "ss": dict(vdd=0.665, band_low_hz=2.46e9, band_high_hz=6.34e9, lock_band=7, kvco=24.0e9,
               res_scale=1.2, cap_scale=1.2, pfd_reset_s=54e-12),
    "ff": dict(vdd=0.735, band_low_hz=4.28e9, band_high_hz=10.14e9, lock_band=3, kvco=26.1e9,
               res_scale=0.8, cap_scale=0.8, pfd_reset_s=29e-12),
}

VCTRL_POINTS = [0.20, 0.25, 0.30, 0.35, 0.40, 0.45, 0.50]
REGULATOR_POLE_HZ = 700e6
PRESET_TAU_TT_S = 15e-9
PUMP_STEP_A = 0.7e-6
TRIM_CONSTANT = 309

NOTE = ("Typed in from the first closed loop's figures (loop bench, transistors): band frequencies at the "
        "middle preset, spaced evenly in ratio between band 0 and band 7, each band linear in vctrl - vt with "
        "vt fitted so that the lock band has the measured gain, a single regulator pole at 700 MHz, "
        "0.7 uA a pump code and a preset time constant of 15 ns at tt scaled by cap_scale. A stand-in until "
        "the model bench writes measured sets.")


def first_loop_parameters(corner):
    figures = FIRST_LOOP[corner]
    vdd = figures["vdd"]
    middle = 0.35 * vdd / 0.70
    step = (figures["band_high_hz"] / figures["band_low_hz"]) ** (1 / 7)
    middle_hz = [figures["band_low_hz"] * step ** band for band in range(8)]
    threshold = middle - middle_hz[figures["lock_band"]] / figures["kvco"]

    bands = range(8)
    return CornerParameters(
        corner=corner,
        vdd=vdd,
        fref=400e6,
        r_ohm=3.8e3 * figures["res_scale"],
        c1_f=15.7e-12 * figures["cap_scale"],
        c2_f=0.33e-12 * figures["cap_scale"],
        pump_codes=[0, 127],
        pump_currents_a=[0.0, round(127 * PUMP_STEP_A, 12)],
        band_vctrl_v={band: list(VCTRL_POINTS) for band in bands},
        band_frequency_hz={band: [round(middle_hz[band] * (v - threshold) / (middle - threshold), -3)
                                  for v in VCTRL_POINTS] for band in bands},
        regulator_num={band: [1.0] for band in bands},
        regulator_den={band: [1 / (2 * math.pi * REGULATOR_POLE_HZ), 1.0] for band in bands},
        preset_v=[round(fraction * vdd / 0.70, 6) for fraction in (0.27, 0.35, 0.43)],
        preset_tau_s=PRESET_TAU_TT_S * figures["cap_scale"],
        pfd_reset_s=figures["pfd_reset_s"],
        trim_constant=TRIM_CONSTANT,
        note=NOTE,
    )


def main(directory):
    for corner in FIRST_LOOP:
        first_loop_parameters(corner).save(Path(directory) / f"parameters_{corner}.json")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else ".")
