import math
import sys
from pathlib import Path

import numpy as np
import pytest

from gyrel import loop, supply
from gyrel.parameters import CornerParameters

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import load_step  # noqa: E402

CASES = Path(__file__).parent / "cases"
STEP = 50e-12


# rail and profile

def test_rail_rings_at_its_resonance_and_settles_to_its_ir_drop():
    rail = supply.Rail(5e-3, 20e-12, 100e-9)
    assert rail.resonance_hz == pytest.approx(112.54e6, rel=1e-4)
    assert rail.q == pytest.approx(2.828, rel=1e-3)

    time = np.arange(0, 400e-9, 10e-12)
    droop = rail.droop(time, supply.profile([(0, 0.0), (10e-9, 0.0), (10.01e-9, 2.0), (1, 2.0)], time))
    assert droop[-1] == pytest.approx(2.0 * 5e-3, rel=1e-3)

    # zero crossings about the IR drop are half a damped period apart
    ringing = droop[(time > 10e-9) & (time < 60e-9)] - 10e-3
    crossings = np.flatnonzero(np.diff(np.sign(ringing)) != 0)
    damped = rail.resonance_hz * math.sqrt(1 - 1 / (4 * rail.q ** 2))
    assert np.mean(np.diff(crossings)) * 10e-12 == pytest.approx(0.5 / damped, rel=0.02)


def test_garbled_rail_or_profile_raises():
    with pytest.raises(ValueError, match="inductance_h"):
        supply.Rail(5e-3, -20e-12, 100e-9)
    with pytest.raises(ValueError, match="time must increase"):
        supply.profile([(0, 0.0), (10e-9, 1.0), (5e-9, 0.0)], np.arange(3) * 1e-9)
    with pytest.raises(ValueError, match="two or more"):
        supply.profile([(0, 0.0)], np.arange(3) * 1e-9)


def test_load_profile_file():
    rail, points = load_step.read_load(CASES / "load_step.toml")
    assert rail.resonance_hz == pytest.approx(112.5e6, rel=1e-3)
    assert max(amps for _, amps in points) == 2.0


# rejection with its minimum phase

def test_minimum_phase_of_a_zero_and_a_pole():
    # -50 dB at DC rising through a zero at 5 MHz to a pole at 300 MHz
    def response(f):
        return 10 ** (-50 / 20) * (1 + 1j * f / 5e6) / (1 + 1j * f / 300e6)
    measured = np.logspace(4, 11, 400)
    grid = np.fft.rfftfreq(2 ** 16, STEP)
    found = supply.minimum_phase(measured, 20 * np.log10(np.abs(response(measured))), grid)
    band = (grid > 3e6) & (grid < 1e9)
    assert np.max(np.abs(np.abs(found[band]) / np.abs(response(grid[band])) - 1)) < 1e-3
    assert np.max(np.abs(np.angle(found[band] / response(grid[band])))) < math.radians(2)


def test_minimum_phase_refuses_a_bad_grid():
    with pytest.raises(ValueError, match="rfft grid"):
        supply.minimum_phase([1e6, 1e9], [-40.0, -30.0], np.logspace(0, 9, 100))
    with pytest.raises(ValueError, match="time must increase"):
        supply.minimum_phase([1e9, 1e6], [-40.0, -30.0], np.fft.rfftfreq(64, STEP))


# tie from a supply deviation

def test_tone_gives_the_fm_result():
    # 10 mV at 100 MHz, S 3 /V through -40 dB plus 0.04 /V directly: TIE pp = k A / (pi fm)
    time = np.arange(0, 2e-6, STEP)
    deviation = 10e-3 * np.sin(2 * np.pi * 100e6 * time)
    grid = np.fft.rfftfreq(time.size, STEP)
    ones = np.ones(grid.size, dtype=complex)
    fractional = 3.0 * 0.01 + 0.04
    late = supply.tie_from_supply(STEP, deviation, 0.01 * ones, 3.0, 0.04, 0.0, ones)
    assert np.ptp(late) == pytest.approx(fractional * 10e-3 / (math.pi * 100e6), rel=1e-3)

    # a higher frequency after the rising zero crossing makes the later edges early
    assert late[0] == pytest.approx(fractional * 10e-3 / (2 * math.pi * 100e6), rel=1e-3)

    # a delay in phase with vdd adds in quadrature
    delayed = supply.tie_from_supply(STEP, deviation, 0.01 * ones, 3.0, 0.04, -50e-15 / 1e-3, ones)
    assert np.ptp(delayed) == pytest.approx(2 * math.hypot(np.ptp(late) / 2, 50e-15 * 10), rel=1e-3)


def test_loop_error_is_one_over_one_plus_the_open_loop():
    parameters = CornerParameters.load(CASES / "parameters_tt.json")
    grid = np.fft.rfftfreq(40000, STEP)
    error, chosen = supply.loop_error(parameters, 16, grid)
    sampled = loop.open_loop(parameters, chosen["band"], 16, chosen["code"])
    for frequency in (1e6, chosen["fc_hz"], 100e6):
        index = int(round(frequency / grid[1]))
        assert error[index] == pytest.approx(1 / (1 + loop.response(sampled, grid[index])), rel=1e-9)
    # type II: the disturbance is held off as f squared well inside the bandwidth
    low = [abs(error[int(round(frequency / grid[1]))]) for frequency in (0.5e6, 1e6)]
    assert low[1] / low[0] == pytest.approx(4, rel=0.1)
    assert abs(error[int(round(1e9 / grid[1]))]) == pytest.approx(1, abs=0.03)


def test_closed_loop_pulls_a_frequency_step_back():
    parameters = CornerParameters.load(CASES / "parameters_tt.json")
    time = np.arange(0, 2e-6, STEP)
    step = np.where((time > 100e-9) & (time < 1100e-9), -10e-3, 0.0)
    grid = np.fft.rfftfreq(time.size, STEP)
    error, _ = supply.loop_error(parameters, 16, grid)
    late = supply.tie_from_supply(STEP, step, np.zeros(grid.size), 0.0, 0.04, 0.0, error)
    # 4e-4 of frequency lost: the error peaks near that over the loop's natural frequency, then decays
    assert 0.3 < np.max(late) / (4e-4 / (2 * math.pi * 16e6)) < 1.5
    assert abs(late[np.searchsorted(time, 1000e-9)]) < 0.02 * np.max(late)


def test_garbled_tie_inputs_raise():
    grid = np.fft.rfftfreq(64, STEP)
    ones = np.ones(grid.size)
    with pytest.raises(ValueError, match="rejection"):
        supply.tie_from_supply(STEP, np.zeros(64), ones[:-1], 3.0, 0.0, 0.0, ones)
    with pytest.raises(ValueError, match="finite samples"):
        supply.tie_from_supply(STEP, np.full(64, np.nan), ones, 3.0, 0.0, 0.0, ones)
    with pytest.raises(ValueError, match="direct_per_v"):
        supply.tie_from_supply(STEP, np.zeros(64), ones, 3.0, float("inf"), 0.0, ones)


# paths from a held-vctrl ripple run

def ripple_run(direct, delay, buffer, sensitivity=3.0):
    """Edges of a 6.4 GHz ring under 10 mV at 100 MHz on vdd, with vreg carrying a shifted share and a
    settling drift, as the vco bench's ripple runs see it."""
    time = np.arange(0, 33e-9, 0.1e-12)
    vdd = 0.7 + 10e-3 * np.sin(2 * np.pi * 100e6 * time)
    vreg = 0.45 + 0.1e-3 * np.sin(2 * np.pi * 100e6 * time - 1.0) + 0.5e-3 * np.exp(-time / 10e-9)
    frequency = 6.4e9 * (1 + sensitivity * (vreg - 0.45) + direct * (vdd - 0.7))
    cycles = np.concatenate([[0.0], np.cumsum((frequency[1:] + frequency[:-1]) / 2 * np.diff(time))])
    rises = np.interp(np.arange(1, int(cycles[-1])), cycles, time)
    rises = rises + delay * (np.interp(rises, time, vdd) - 0.7)
    clkout = rises + 35e-12 + buffer * (np.interp(rises, time, vdd) - 0.7)
    window = (rises >= 3e-9) & (rises <= 33e-9 - 0.2e-9)
    return time, vdd, vreg, rises[window], clkout


@pytest.mark.parametrize("direct, delay, buffer", [(0.04, -40e-12, -60e-12), (-0.02, 30e-12, 20e-12)])
def test_paths_of_a_known_ring(direct, delay, buffer):
    time, vdd, vreg, clk_buf, clkout = ripple_run(direct, delay, buffer)
    paths = supply.supply_paths(time, vdd, vreg, clk_buf, clkout, 3.0)
    assert paths.direct_per_v == pytest.approx(direct, rel=0.03)
    assert paths.delay_s_per_v == pytest.approx(delay, rel=0.03)
    assert paths.buffer_delay_s_per_v == pytest.approx(buffer, rel=0.03)
    assert paths.residual_s < 0.02e-12


def test_wrong_sensitivity_leaves_a_residual():
    time, vdd, vreg, clk_buf, clkout = ripple_run(0.04, -40e-12, -60e-12)
    assert supply.supply_paths(time, vdd, vreg, clk_buf, clkout, 1.5).residual_s > 0.1e-12


def test_garbled_ripple_run_raises():
    time, vdd, vreg, clk_buf, clkout = ripple_run(0.04, -40e-12, -60e-12)
    with pytest.raises(ValueError, match="20 clk_buf edges"):
        supply.supply_paths(time, vdd, vreg, clk_buf[:10], clkout, 3.0)
    with pytest.raises(ValueError, match="flat"):
        supply.supply_paths(time, np.full(time.size, 0.7), vreg, clk_buf, clkout, 3.0)
    with pytest.raises(ValueError, match="clkout"):
        supply.supply_paths(time, vdd, vreg, clk_buf, clkout[:5], 3.0)
    with pytest.raises(ValueError, match="points"):
        supply.supply_paths(time, vdd, vreg[:-1], clk_buf, clkout, 3.0)


# the vco bench's printed figures

def test_read_figures(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("tie_pp_3g2_ps = 1.965\nband_3g2 = 0\ns_3g2_per_v = 4.939\nvco: a note\n")
    assert load_step.read_figures(log) == {"tie_pp_3g2_ps": 1.965, "band_3g2": 0.0, "s_3g2_per_v": 4.939}
    log.write_text("s_3g2_per_v = four\n")
    with pytest.raises(ValueError, match="s_3g2_per_v is not a number"):
        load_step.read_figures(log)
    log.write_text("vco: the ring stopped\n")
    with pytest.raises(ValueError, match="no figures"):
        load_step.read_figures(log)


def test_load_step_reads_the_vco_run_folders(tmp_path, monkeypatch, capsys):
    for corner in ("tt", "ss", "ff"):
        (tmp_path / "model" / corner).mkdir(parents=True)
        (tmp_path / "model" / corner / "parameters.json").write_text("{}")
        for temperature in (-40, 125):
            (tmp_path / "psj" / f"{corner}_temp_{temperature}").mkdir(parents=True)
            (tmp_path / "psj" / f"{corner}_temp_{temperature}" / "command.log").write_text("s_3g2_per_v = 4.9\n")
    monkeypatch.setattr(sys, "argv", ["load_step.py", "--runs", str(tmp_path)])
    assert load_step.main() == 1
    message = capsys.readouterr().err
    assert str(tmp_path / "vco" / "tt_temp_-40" / "command.log") in message
    assert str(tmp_path / "vco" / "ff_temp_125" / "command.log") in message
    assert "psj" not in message
