"""The control logic's rules for the band search and the gain trim."""

import math

GAIN_RATIO = 8
CODE_MAX = 127


def ratio_from_divsel(divsel):
    if divsel not in range(5):
        raise ValueError(f"divsel {divsel!r} is outside 0..4")
    return 2 * (divsel + 4)


def band_count(frequency_hz, ratio, fref, cycles=32):
    """Rising fdiv edges counted in a window of reference cycles."""
    if ratio <= 0 or fref <= 0:
        raise ValueError(f"ratio {ratio} and fref {fref} must be positive")
    edges = cycles * frequency_hz / (ratio * fref)

    # A ring sitting exactly on a multiple of the window would lose a count to rounding.
    return max(0, math.floor(edges * (1 + 1e-12)))


def search_band(counts_by_band, target=32):
    """Band whose count is closest to the target, the lower band on a tie."""
    if not counts_by_band:
        raise ValueError("no band counts given")
    return min(sorted(counts_by_band), key=lambda band: abs(counts_by_band[band] - target))


def trim_code(dcount, ratio, trim_constant):
    """Pump code K N / dcount, rounded half up and saturated."""
    if dcount <= 0:
        return CODE_MAX
    code = (2 * trim_constant * ratio + dcount) // (2 * dcount)
    return min(max(code, 0), CODE_MAX)


def gain_counts(f_low_hz, f_high_hz, f_ladder_hz, fref, cycles=160):
    """Counts at the low preset, the high preset and ladder code GAIN_LADDER_CODE, in that order."""
    return tuple(band_count(frequency, GAIN_RATIO, fref, cycles)
                 for frequency in (f_low_hz, f_high_hz, f_ladder_hz))


# The acquisition preset: a ladder of 64 codes from 34 to 68 % of vdd, code k at vdd (34 + 34 k / 63) %.
LADDER_BOTTOM = 0.34
LADDER_SPAN = 0.34
LADDER_MAX = 63
# The low preset of the gain measurement and the middle preset, as fractions of vdd. The high preset
# lies the PTAT cell's span above the low one, so it is no fraction of vdd.
LOW_FRACTION = 0.27 / 0.7
MIDDLE_FRACTION = 0.3175 / 0.7
# The gain measurement's third count is taken on the ladder at this code (61.52 % of vdd).
GAIN_LADDER_CODE = 51
# The prediction in 64ths of a code: the low preset's code (542.1) less one code for the bow of the
# band curves, which lie above the line through the two counts at every corner (design failure notes,
# Acquisition preset), and the span from the low preset to GAIN_LADDER_CODE (3264 - 542.1).
PRESET_SCALE = 64
PRESET_LOW_64THS = 478
PRESET_SPAN_64THS = 2722
# with no gain measured (equal counts, or none), the code nearest the middle preset
PRESET_NO_GAIN = 21


def ladder_fraction(code):
    """Fraction of vdd of the acquisition preset's code."""
    if code not in range(LADDER_MAX + 1):
        raise ValueError(f"preset code {code!r} is outside 0..{LADDER_MAX}")
    return LADDER_BOTTOM + LADDER_SPAN * code / LADDER_MAX


def predicted_preset(count_low, count_ladder, ratio):
    """Ladder code for the control voltage at which fdiv would count 20 N in the gain measurement's
    160 cycles at N = 8, on the line through the counts at the low preset and at GAIN_LADDER_CODE,
    rounded half up and saturated at the ladder's ends."""
    if ratio <= 0 or count_low < 0 or count_ladder < 0:
        raise ValueError(f"counts {count_low}, {count_ladder} and ratio {ratio} must not be negative")
    span = count_ladder - count_low
    if span <= 0:
        return PRESET_NO_GAIN
    target = 20 * ratio
    sixty_fourths = PRESET_LOW_64THS + ((target - count_low) * PRESET_SPAN_64THS) // span
    code = (sixty_fourths + PRESET_SCALE // 2) // PRESET_SCALE
    return min(max(code, 0), LADDER_MAX)
