import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import model_blocks as blocks  # noqa: E402
import model_noise as noise_runs  # noqa: E402
from bench import SimulationFailed  # noqa: E402


def test_band_points_cover_every_band_and_only_rise():
    # the high preset is the one read at this temperature, not a fraction of vdd
    setup = {"vdd": 0.665, "temp": 25.0, "preset_steps": {25.0: (5e-9, 0.40)}}
    first, second = blocks.band_points(setup)
    every = first + second
    assert len(every) == 40 and len(set(every)) == 40
    for band in range(8):
        levels = sorted(vctrl for b, vctrl in every if b == band)
        assert levels == pytest.approx([0.25, 0.27 * 0.95, 0.3175 * 0.95, 0.40, 0.45])
    for run in (first, second):
        volts = [vctrl for _, vctrl in run]
        assert volts == sorted(volts)


def test_read_window_holds_two_periods_of_the_slow_cold_ring():
    # the vco bench reads band 0 at 0.25 V at 1.22 GHz at ss, 0.665 V, -40 C
    cold = {"name": "ss", "temp": -40.0}
    assert blocks.read_ns(cold, 0, 0.25) == pytest.approx(2 / 1.1)
    assert blocks.read_ns(cold, 0, 0.25) * 1.22 >= 2.2
    assert blocks.read_ns({"name": "ss", "temp": 125.0}, 0, 0.25) == pytest.approx(2 / 1.4)
    assert blocks.read_ns({"name": "ss", "temp": 42.5}, 0, 0.25) == pytest.approx(2 / 1.25)


def test_read_window_not_lengthened_for_a_fast_ring():
    # 1.5 ns in band 0 at 0.25 V was the window at every corner before it followed the temperature
    for corner in ({"name": "tt", "temp": 25.0}, {"name": "ss", "temp": 125.0}, {"name": "ff", "temp": -40.0}):
        assert blocks.read_ns(corner, 0, 0.25) < 1.5
        assert blocks.read_ns(corner, 7, 0.45) == pytest.approx(0.6)
    assert blocks.read_ns({"name": "ff", "temp": 125.0}, 0, 0.25) == pytest.approx(2 / 1.8)
    assert blocks.read_ns({"name": "ff", "temp": 25.0}, 3, 0.35) < blocks.read_ns({"name": "ff", "temp": 25.0}, 0, 0.35)


def test_read_window_of_an_unknown_or_garbled_corner():
    assert blocks.read_ns({"name": "ss_passives_low", "temp": -40.0}, 0, 0.25) == pytest.approx(2 / 1.1)
    for setup, band, vctrl in (({"name": "tt", "temp": float("nan")}, 0, 0.25), ({"name": "tt", "temp": 25.0}, 0, 0.0),
                               ({"name": "tt", "temp": 25.0}, 8, 0.25)):
        with pytest.raises(SimulationFailed):
            blocks.read_ns(setup, band, vctrl)
    with pytest.raises(KeyError):
        blocks.read_ns({"name": "tt"}, 0, 0.25)


class OperatingPoint:
    def __init__(self, values):
        self.variables = list(values)
        self.values = values

    def vector(self, name):
        return np.array([self.values[name]])


def test_pump_decks_start_from_the_bias_cells_point(monkeypatch, tmp_path):
    runs = []

    def simulate(setup, name, text, tstop=None):
        runs.append(name)
        return OperatingPoint({"v(vdd)": 0.7, "v(xbias.vref)": 0.35, "xbias.tail": 0.12, "v(xbias.n3#dint)": 0.2,
                               "i(vsupply)": -1e-5, "v(ibias_cp)": 0.27})
    monkeypatch.setattr(blocks, "simulate", simulate)
    setup = {"vdd": 0.7, "temp": 25.0, "preset_steps": {25.0: (5e-9, 0.43)}, "header": tmp_path / "h.spice", "netlist": tmp_path / "n.spice", "behavioural": []}
    texts = ["\n".join(blocks.pump_lines(setup, f"pump_{code}", code, 0.35)) for code in (24, 32)]
    assert runs == ["bias_start"]
    for text in texts:
        nodeset = sorted(line for line in text.splitlines() if line.startswith(".nodeset"))
        assert nodeset == [".nodeset v(xbias.tail)=0.12", ".nodeset v(xbias.vref)=0.35"]


def test_bias_cell_point_without_its_nodes_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(blocks, "simulate", lambda *arguments: OperatingPoint({"v(vdd)": 0.7, "v(xbias.n1#t)": 0.0}))
    setup = {"vdd": 0.7, "temp": 25.0, "preset_steps": {25.0: (5e-9, 0.43)}, "header": tmp_path / "h.spice", "netlist": tmp_path / "n.spice", "behavioural": []}
    with pytest.raises(SimulationFailed):
        blocks.pump_lines(setup, "pump_8", 8, 0.35)


def test_uniform_isf_from_scattered_phases():
    phases = np.array([0.93, 0.05, 0.31, 0.52, 0.77, 0.18, 0.64, 0.42])
    values = np.sin(2 * np.pi * phases)
    grid = noise_runs.uniform_isf(phases, values, points=12)
    assert grid == pytest.approx(np.sin(2 * np.pi * np.arange(12) / 12), abs=0.12)


def test_shifted_delays_by_a_fraction_of_the_cycle():
    values = np.zeros(12)
    values[1] = 1.0
    later = noise_runs.shifted(values, 2 / 3)
    assert np.argmax(later) == 9
    assert noise_runs.shifted(later, 1 / 3)[1] == pytest.approx(1.0)


def test_held_vreg_between_two_points():
    load = {"points": ({"vreg": 0.44, "frequency": 6.2e9}, {"vreg": 0.47, "frequency": 6.8e9})}
    assert noise_runs.held_vreg_for(load, 6.4e9) == pytest.approx(0.45)


def test_pump_reading_signs():
    class Plot:
        time = np.linspace(0, 3.2e-9, 3201)

        def vector(self, name):
            if name == "v(xcp.vgp)":
                return np.full_like(self.time, 0.49)
            current = np.full_like(self.time, 1e-9)
            # the up current leaves the pump into vctrl, so it runs against the meter's direction
            current[(self.time > 0.55e-9) & (self.time < 1.5e-9)] -= 11e-6
            current[(self.time > 2.05e-9) & (self.time < 3.0e-9)] += 12e-6
            return current

    up, down, gate = blocks.read_pump(Plot(), (0.5e-9, 1.5e-9), (2.0e-9, 3.0e-9))
    assert (up, down, gate) == pytest.approx((11e-6, 12e-6, 0.49))

    class Backwards(Plot):
        def vector(self, name):
            return -super().vector(name)
    with pytest.raises(SimulationFailed):
        blocks.read_pump(Backwards(), (0.5e-9, 1.5e-9), (2.0e-9, 3.0e-9))


def test_span_check_against_its_law():
    # 0.16 V T / 398.15 K: 93.7 mV at -40 C and 160 mV at 125 C above the low preset
    blocks.check_span(0.27, 0.27 + 0.0937, -40.0)
    blocks.check_span(0.27, 0.43, 125.0)
    blocks.check_span(0.27, 0.27 + 0.165, 125.0)
    for high, temperature in ((0.27 + 0.32, 125.0), (0.27 + 0.08, 125.0), (0.27 - 0.16, 125.0),
                              (0.27 + 0.16, -40.0), (0.27, 25.0)):
        with pytest.raises(SimulationFailed, match="span"):
            blocks.check_span(0.27, high, temperature)


def test_preset_step_runs_once_a_temperature(monkeypatch):
    calls = []

    def preset_run(setup):
        calls.append(setup["temp"])
        return 5e-9, 0.27 + blocks.span_law(setup["temp"])

    monkeypatch.setattr(blocks, "preset_run", preset_run)
    cold = {"vdd": 0.70, "temp": -40.0}
    hot = cold | {"temp": 125.0}
    assert blocks.presets(cold)[2] == pytest.approx(0.3637, abs=1e-4)
    assert blocks.presets(hot)[2] == pytest.approx(0.43)
    assert blocks.presets(cold | {"vdd": 0.70})[2] == pytest.approx(0.3637, abs=1e-4)
    assert blocks.preset_step(hot) == (5e-9, pytest.approx(0.43))
    assert calls == [-40.0, 125.0]
    with pytest.raises(KeyError):
        blocks.presets({"vdd": 0.70})
