"""Band curves of one corner drifting between its two temperature ends."""

from dataclasses import dataclass

from .parameters import CornerParameters
from .plant import Plant, _Curve

COLD_C = -40.0
HOT_C = 125.0


class BandDrift:
    """The ring's frequency at a temperature between the two ends.

    At every vctrl point of a band the frequency is the linear interpolation in temperature between
    the two ends, f(v, T) = (1 - w) f_cold(v) + w f_hot(v) with w = (T - T_cold) / (T_hot - T_cold).
    Between the points each end keeps its own curve, vreg included, so halfway is the mean of the two.
    """

    def __init__(self, cold: CornerParameters, hot: CornerParameters, cold_c=COLD_C, hot_c=HOT_C):
        problems = []
        if cold.corner != hot.corner:
            problems.append(f"corners {cold.corner} and {hot.corner} differ")
        for name in ("vdd", "fref"):
            if getattr(cold, name) != getattr(hot, name):
                problems.append(f"{name} {getattr(cold, name)} and {getattr(hot, name)} differ")
        if sorted(cold.band_vctrl_v) != sorted(hot.band_vctrl_v):
            problems.append(f"bands {sorted(cold.band_vctrl_v)} and {sorted(hot.band_vctrl_v)} differ")
        else:
            for band in cold.band_vctrl_v:
                if cold.band_vctrl_v[band] != hot.band_vctrl_v[band]:
                    problems.append(f"band {band} is read at vctrl {cold.band_vctrl_v[band]} cold "
                                    f"and {hot.band_vctrl_v[band]} hot")
        if not cold_c < hot_c:
            problems.append(f"the cold end {cold_c} C must lie below the hot end {hot_c} C")
        if problems:
            raise ValueError("temperature ends do not pair: " + "; ".join(problems))
        self.cold, self.hot = cold, hot
        self.cold_c, self.hot_c = float(cold_c), float(hot_c)
        self.bands = sorted(cold.band_vctrl_v)

    def weight(self, temp_c):
        """Share of the hot end at a temperature, 0 cold and 1 hot."""
        if not self.cold_c <= temp_c <= self.hot_c:
            raise ValueError(f"{temp_c} C lies outside the ends {self.cold_c} to {self.hot_c} C")
        return (temp_c - self.cold_c) / (self.hot_c - self.cold_c)

    def frequency(self, band, vctrl, temp_c):
        if band not in self.bands:
            raise ValueError(f"band {band!r} is not one of {self.bands}")
        w = self.weight(temp_c)
        return (1 - w) * self.cold.frequency(band, vctrl) + w * self.hot.frequency(band, vctrl)


@dataclass(frozen=True)
class LinearRamp:
    """Temperature moving linearly from start_c to end_c over cycles reference periods after first_cycle."""

    start_c: float
    end_c: float
    first_cycle: int
    cycles: int

    def __post_init__(self):
        if self.cycles <= 0:
            raise ValueError(f"a ramp needs a positive number of cycles, not {self.cycles}")

    def __call__(self, cycle):
        done = min(max((cycle - self.first_cycle) / self.cycles, 0.0), 1.0)
        return self.start_c + done * (self.end_c - self.start_c)


class _DriftCurve:
    def __init__(self, cold, hot):
        self.cold, self.hot = cold, hot
        self.weight = 0.0

    def __call__(self, v):
        return (1 - self.weight) * self.cold(v) + self.weight * self.hot(v)


class DriftPlant(Plant):
    """The plant with its band curves, pump currents and presets at a temperature set once a reference
    period, each interpolated linearly between the ends as the band curves are.

    temperature is a constant in C or a function of the period count, such as a LinearRamp, and can be
    replaced while the plant runs. Filter and regulator are those of the cold end.
    """

    def __init__(self, drift: BandDrift, temperature, **start):
        super().__init__(drift.cold, **start)
        self.drift = drift
        self.temperature = temperature
        self._curves = {band: _DriftCurve(_Curve(drift.cold, band), _Curve(drift.hot, band))
                        for band in drift.bands}
        self._set_weight()

    @property
    def temp_c(self):
        temperature = self.temperature
        return float(temperature(self.periods) if callable(temperature) else temperature)

    def _set_weight(self):
        weight = self.drift.weight(self.temp_c)
        self._weight = weight
        for curve in self._curves.values():
            curve.weight = weight

    def preset_v(self, presel):
        w = self._weight
        return (1 - w) * self.drift.cold.preset_v[presel] + w * self.drift.hot.preset_v[presel]

    def pump_current(self, code):
        w = self._weight
        return (1 - w) * self.drift.cold.pump_current(code) + w * self.drift.hot.pump_current(code)

    @property
    def frequency_hz(self):
        if self._ring_on and self._band is None:
            return self.drift.frequency(0, self.vctrl, self.temp_c)
        return super().frequency_hz

    def step(self, controls):
        self._set_weight()
        return super().step(controls)
