"""Charge-pump current mismatch."""


def mismatch_pct(iup, idn):
    """Signed mismatch 200 (iup - idn) / (iup + idn) in percent."""
    iup, idn = float(iup), float(idn)
    total = iup + idn
    if not total > 0:
        raise ValueError(f"pump currents {iup:g} and {idn:g} A have no positive total")
    return 200 * (iup - idn) / total


def worst_mismatch_pct(pairs):
    """Mismatch of largest magnitude over (iup, idn) pairs, with its sign kept."""
    mismatches = [mismatch_pct(iup, idn) for iup, idn in pairs]
    if not mismatches:
        raise ValueError("no pump current pairs given")
    return max(mismatches, key=abs)
