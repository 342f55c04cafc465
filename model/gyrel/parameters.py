"""Block parameters of one corner, as the model reads them."""

import json
import math
from dataclasses import dataclass, field, fields

import numpy as np
from scipy.interpolate import PchipInterpolator

BANDS = range(8)
CURVE_POINTS = 401


@dataclass
class CornerParameters:
    corner: str
    vdd: float
    fref: float
    r_ohm: float
    c1_f: float
    c2_f: float
    pump_codes: list[int]
    pump_currents_a: list[float]
    band_vctrl_v: dict[int, list[float]]
    band_frequency_hz: dict[int, list[float]]
    regulator_num: dict[int, list[float]]
    regulator_den: dict[int, list[float]]
    preset_v: list[float]
    preset_tau_s: float
    pfd_reset_s: float
    trim_constant: int
    note: str = ""
    band_vreg_v: dict[int, list[float]] | None = None
    _curves: dict = field(default_factory=dict, init=False, repr=False, compare=False)

    def __post_init__(self):
        self.band_vctrl_v = {int(band): [float(v) for v in points] for band, points in self.band_vctrl_v.items()}
        self.band_frequency_hz = {int(band): [float(f) for f in points] for band, points in self.band_frequency_hz.items()}
        self.regulator_num = {int(band): [float(c) for c in poly] for band, poly in self.regulator_num.items()}
        self.regulator_den = {int(band): [float(c) for c in poly] for band, poly in self.regulator_den.items()}
        self.pump_codes = [int(code) for code in self.pump_codes]
        self.pump_currents_a = [float(i) for i in self.pump_currents_a]
        self.preset_v = [float(v) for v in self.preset_v]
        if self.band_vreg_v is not None:
            self.band_vreg_v = {int(band): [float(v) for v in points] for band, points in self.band_vreg_v.items()}
        self.validate()

    def validate(self):
        problems = []

        def positive(name, value):
            if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
                problems.append(f"{name} = {value!r} must be a positive number")

        for name in ("vdd", "fref", "r_ohm", "c1_f", "c2_f", "preset_tau_s", "pfd_reset_s"):
            positive(name, getattr(self, name))
        if not problems and self.pfd_reset_s >= 0.5 / self.fref:
            problems.append(f"pfd_reset_s = {self.pfd_reset_s:g} s is not short against the reference period")
        if not isinstance(self.trim_constant, int) or isinstance(self.trim_constant, bool) or self.trim_constant <= 0:
            problems.append(f"trim_constant = {self.trim_constant!r} must be a positive integer")

        # pump
        codes, currents = self.pump_codes, self.pump_currents_a
        if len(codes) < 2 or len(codes) != len(currents):
            problems.append("pump_codes and pump_currents_a need at least two points of equal count")
        elif any(b <= a for a, b in zip(codes, codes[1:])) or codes[0] < 0 or codes[-1] > 127:
            problems.append(f"pump_codes {codes} must be strictly ascending within 0..127")
        elif any(not math.isfinite(i) or i < 0 for i in currents):
            problems.append(f"pump_currents_a {currents} must be finite and not negative")

        # presets
        if len(self.preset_v) != 3 or any(not math.isfinite(v) or v <= 0 for v in self.preset_v):
            problems.append(f"preset_v {self.preset_v} must hold three positive voltages")
        elif not self.preset_v[0] < self.preset_v[1] < self.preset_v[2]:
            problems.append(f"preset_v {self.preset_v} must rise from low to high")

        # bands
        # A set may hold only the bands that were measured, such as the loop bench's chosen ones.
        measured = sorted(self.band_vctrl_v)
        if not measured or any(band not in BANDS for band in measured):
            problems.append(f"band_vctrl_v must hold some of bands 0 to 7, not {measured}")
        for name in ("band_frequency_hz", "regulator_num", "regulator_den", "band_vreg_v"):
            if name == "band_vreg_v" and self.band_vreg_v is None:
                continue
            if sorted(getattr(self, name)) != measured:
                problems.append(f"{name} must hold the bands of band_vctrl_v {measured}, not {sorted(getattr(self, name))}")
        if problems:
            raise ValueError(f"corner {self.corner}: " + "; ".join(problems))
        for band in measured:
            vctrl, frequency = self.band_vctrl_v[band], self.band_frequency_hz[band]
            if len(vctrl) < 2 or len(vctrl) != len(frequency):
                problems.append(f"band {band} needs at least two vctrl points with a frequency each")
            elif any(not math.isfinite(v) for v in vctrl) or any(b <= a for a, b in zip(vctrl, vctrl[1:])):
                problems.append(f"band {band} vctrl points {vctrl} must be strictly ascending")
            elif any(not math.isfinite(f) or f <= 0 for f in frequency):
                problems.append(f"band {band} frequencies {frequency} must be positive")
            elif self.band_vreg_v is not None:
                vreg = self.band_vreg_v[band]
                if len(vreg) != len(vctrl) or any(not math.isfinite(v) or v <= 0 for v in vreg):
                    problems.append(f"band {band} needs a positive vreg at each of its {len(vctrl)} vctrl points")
            num, den = self.regulator_num[band], self.regulator_den[band]
            if not num or not den or len(num) > len(den) or not all(map(math.isfinite, num + den)):
                problems.append(f"band {band} regulator must be a proper transfer function")
            elif den[-1] == 0 or num[-1] / den[-1] <= 0:
                problems.append(f"band {band} regulator has no positive DC gain")
            elif np.any(np.real(np.roots(den)) >= 0):
                problems.append(f"band {band} regulator has a pole in the right half plane")
        if problems:
            raise ValueError(f"corner {self.corner}: " + "; ".join(problems))

    # derived quantities

    def curve(self, band):
        """Ring frequency against vctrl in one band, held at the end values outside the measured points."""
        if band not in self._curves:
            if self.band_vreg_v is None:
                curve = PchipInterpolator(self.band_vctrl_v[band], self.band_frequency_hz[band], extrapolate=False)
            else:
                curve = self._curve_through_vreg(band)
            self._curves[band] = curve
        return self._curves[band]

    def _curve_through_vreg(self, band):
        """The ring's frequency against its own supply, with vreg interpolated linearly between the
        measured points and the result resampled finely against vctrl.

        The ring follows vreg smoothly, while vreg's offset from 1.25 vctrl bends from point to point.
        A smooth curve straight through the vctrl points mixes the two and puts the wrong slope at the
        middle preset, where most bands lock. The result passes through every measured point.
        """
        vctrl = np.asarray(self.band_vctrl_v[band])
        frequency = np.asarray(self.band_frequency_hz[band])
        vreg = np.maximum.accumulate(self.band_vreg_v[band])

        # a level that did not rise above the one before adds nothing to the ring's curve
        rising = np.concatenate([[True], np.diff(vreg) > 0])
        ring = PchipInterpolator(vreg[rising], frequency[rising])

        grid = np.unique(np.concatenate([np.linspace(vctrl[0], vctrl[-1], CURVE_POINTS), vctrl]))
        return PchipInterpolator(grid, ring(np.interp(grid, vctrl, vreg)), extrapolate=False)

    def frequency(self, band, vctrl):
        points = self.band_vctrl_v[band]
        clipped = np.clip(vctrl, points[0], points[-1])
        value = self.curve(band)(clipped)
        return float(value) if np.ndim(value) == 0 else value

    def pump_current(self, code):
        return float(np.interp(code, self.pump_codes, self.pump_currents_a))

    def regulator(self, band):
        """Regulator response of a band, scaled to exactly 1 at DC."""
        num = np.asarray(self.regulator_num[band], float)
        den = np.asarray(self.regulator_den[band], float)
        return num * (den[-1] / num[-1]), den

    @property
    def middle_preset_v(self):
        return self.preset_v[1]

    # files

    def to_dict(self):
        data = {f.name: getattr(self, f.name) for f in fields(self) if not f.name.startswith("_")}
        if data["band_vreg_v"] is None:
            del data["band_vreg_v"]
        for name in ("band_vctrl_v", "band_frequency_hz", "regulator_num", "regulator_den", "band_vreg_v"):
            if name in data:
                data[name] = {str(band): list(values) for band, values in sorted(data[name].items())}
        return data

    def save(self, path):
        lines = [f" {json.dumps(name)}: {json.dumps(value)}" for name, value in self.to_dict().items()]
        with open(path, "w") as stream:
            stream.write("{\n" + ",\n".join(lines) + "\n}\n")

    @classmethod
    def from_dict(cls, data):
        names = {f.name for f in fields(cls) if f.init}
        required = {f.name for f in fields(cls) if f.init and f.name not in ("note", "band_vreg_v")}
        missing = sorted(required - set(data))
        unknown = sorted(set(data) - names)
        if missing or unknown:
            raise ValueError(f"parameter set: missing keys {missing}, unknown keys {unknown}")
        return cls(**{name: data[name] for name in names if name in data})

    @classmethod
    def load(cls, path):
        with open(path) as stream:
            data = json.load(stream)
        if not isinstance(data, dict):
            raise ValueError(f"{path}: a parameter set must be a JSON object")
        try:
            return cls.from_dict(data)
        except (TypeError, AttributeError) as error:
            raise ValueError(f"{path}: garbled parameter set ({error})") from error
