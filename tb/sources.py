"""fdiv sources for the logic's cases: a table of fixed frequencies, and wrappers around the plant."""

import math
from dataclasses import replace
from fractions import Fraction

from gyrel import rules


class BandTable:
    """A ring with one fixed frequency for each band and preset, and no loop.

    Each band has four frequencies: at the low, middle and high presets and at the ladder's gain
    code. Frequencies are whole hertz and edges come from exact fractions, so a window holding a
    whole number of fdiv periods always counts that number. A frequency of 0 gives no edges.
    """

    def __init__(self, frequencies, fref=400_000_000, phase=Fraction(1, 3)):
        self.frequencies = frequencies
        self.fref = Fraction(fref)
        self.phase = Fraction(phase)

    def step(self, controls):
        if not controls.en:
            return []
        # With no loop to pull it, the ring runs at its middle-preset frequency on the other ladder codes
        column = controls.presel
        if controls.presel == 3:
            column = 3 if controls.pre == rules.GAIN_LADDER_CODE else 1
        frequency = Fraction(self.frequencies[controls.band][column])
        if frequency <= 0:
            return []
        per_period = frequency / rules.ratio_from_divsel(controls.divsel) / self.fref
        end = self.phase + per_period
        times = [float((k - self.phase) / (per_period * self.fref))
                 for k in range(math.ceil(self.phase), math.ceil(end))]
        self.phase = end - math.floor(end)
        return times


class PumpDisabled:
    """The plant with its pump never enabled, so the loop can never pull in."""

    def __init__(self, plant):
        self.plant = plant

    def step(self, controls):
        return self.plant.step(replace(controls, cp_en=False))

    @property
    def frequency_hz(self):
        return self.plant.frequency_hz


class DeadRing:
    """The plant with its ring dead in every band: the model runs on, but fdiv never toggles."""

    def __init__(self, plant):
        self.plant = plant

    def step(self, controls):
        self.plant.step(controls)
        return []

    @property
    def frequency_hz(self):
        return self.plant.frequency_hz


def clamped(parameters, ceiling_hz):
    """Parameters whose ring cannot run above ceiling_hz in any band."""
    frequencies = {band: [min(f, ceiling_hz) for f in points]
                   for band, points in parameters.band_frequency_hz.items()}
    return replace(parameters, band_frequency_hz=frequencies)


def scaled(parameters, factor):
    """Parameters with every band's frequency multiplied by factor, as a process shift would."""
    frequencies = {band: [f * factor for f in points]
                   for band, points in parameters.band_frequency_hz.items()}
    return replace(parameters, band_frequency_hz=frequencies)


class Watch:
    """The plant with its band, fdiv edges, vctrl and frequency kept each period once keep() is called."""

    def __init__(self, plant):
        self.plant = plant
        self.readings = None

    def keep(self):
        self.readings = []

    def step(self, controls):
        edges = self.plant.step(controls)
        if self.readings is not None:
            self.readings.append((controls.band, edges, self.plant.vctrl, self.plant.frequency_hz))
        return edges

    @property
    def frequency_hz(self):
        return self.plant.frequency_hz

    @property
    def vctrl(self):
        return self.plant.vctrl
