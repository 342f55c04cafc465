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


def gain_counts(f_low_hz, f_high_hz, fref, cycles=160):
    return (band_count(f_low_hz, GAIN_RATIO, fref, cycles),
            band_count(f_high_hz, GAIN_RATIO, fref, cycles))
