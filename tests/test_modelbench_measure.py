import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import model_measure as measure  # noqa: E402
from model_measure import MeasurementError  # noqa: E402

FILTER = """* filter
.subckt gyrel_lf vctrl vpre hold vdd vss
N7 vpre holdd vctrl vss nmos_rvt l=20n nfin=8 asej='8 *1.458e-15 ' adej='8 *1.458e-15 '
R1 vctrl vzero {3.8k*res_scale}
C1 vzero vss {15.7p*cap_scale}
C2 vctrl vss {0.33p*cap_scale}
C3 vzero vss {0.15f*wire_scale}
.ends
"""
SCALES = {"res_scale": 1.2, "cap_scale": 0.8, "wire_scale": 2.0}


# netlist values

def test_spice_numbers():
    assert measure.spice_number("3.8k") == pytest.approx(3800)
    assert measure.spice_number("15.7p") == pytest.approx(15.7e-12)
    assert measure.spice_number("2meg") == pytest.approx(2e6)
    assert measure.spice_number("1.5e-3") == pytest.approx(1.5e-3)
    with pytest.raises(MeasurementError):
        measure.spice_number("k3")


def test_expressions():
    assert measure.evaluate("{3.8k*res_scale}", {"res_scale": 1.2}) == pytest.approx(4560)
    assert measure.evaluate("'6 *54e-9+108e-9 '", {}) == pytest.approx(432e-9)
    assert measure.evaluate("{(1k+2k)/3*cap_scale}", {"cap_scale": 2}) == pytest.approx(2000)
    with pytest.raises(MeasurementError):
        measure.evaluate("{3.8k*nokit_scale}", {"res_scale": 1})
    with pytest.raises(MeasurementError):
        measure.evaluate("{3.8k**}", {})


def test_filter_values_at_scales():
    r, c1, c2 = measure.filter_values(FILTER, SCALES)
    assert r == pytest.approx(3.8e3 * 1.2)
    assert c1 == pytest.approx(15.7e-12 * 0.8 + 0.15e-15 * 2.0)
    assert c2 == pytest.approx(0.33e-12 * 0.8)


def test_filter_capacitors_swapped_show():
    swapped = FILTER.replace("C1 vzero vss", "C1 vctrl vss").replace("C2 vctrl vss", "C2 vzero vss")
    _, c1, c2 = measure.filter_values(swapped, SCALES)
    assert c1 == pytest.approx(0.33e-12 * 0.8 + 0.15e-15 * 2.0)
    assert c2 == pytest.approx(15.7e-12 * 0.8)


@pytest.mark.parametrize("garbled", [
    FILTER.replace("gyrel_lf", "gyrel_other"),
    FILTER.replace("{3.8k*res_scale}", "{3.8k*res_scale"),
    FILTER.replace("{3.8k*res_scale}", "{3.8k*width}"),
    FILTER.replace("C2 vctrl vss", "C2 vctrl vdd"),
    FILTER + "".join(FILTER.splitlines(True)[:3]).replace("* filter\n", ""),
    FILTER.replace("R1 vctrl vzero {3.8k*res_scale}\n", "R1 vctrl vzero {3.8k*res_scale}\nR2 vctrl vpre 1k\n"),
    FILTER.replace("R1 vctrl vzero {3.8k*res_scale}", "R1 vctrl"),
])
def test_filter_garbled_fails(garbled):
    with pytest.raises(MeasurementError):
        measure.filter_values(garbled, SCALES)


# waveforms

def test_cycle_means_of_a_sine_with_offset():
    time = np.linspace(0, 10e-9, 20001)
    values = 0.4 + 0.05 * np.sin(2 * math.pi * 1e9 * time) + 1e6 * time * 0.01
    rises = np.arange(1, 9) * 1e-9
    means, middles = measure.cycle_means(time, values, rises)
    assert np.allclose(means, 0.4 + 1e4 * middles, atol=1e-6)
    with pytest.raises(MeasurementError):
        measure.cycle_means(time, values, rises[:1])


def test_window_mean_outside_fails():
    time = np.linspace(0, 1, 11)
    assert measure.window_mean(time, time, 0.2, 0.6) == pytest.approx(0.4)
    with pytest.raises(MeasurementError):
        measure.window_mean(time, time, 0.5, 1.5)


@pytest.mark.parametrize("initial, final", [(0.27, 0.43), (0.43, 0.35)])
def test_settling_tau_both_directions(initial, final):
    time = np.linspace(0, 100e-9, 5001)
    # a fast pole first, then the slow one that we want
    values = final + (initial - final) * (0.8 * np.exp(-time / 8e-9) + 0.2 * np.exp(-time / 0.3e-9))
    assert measure.settling_tau(time, values, 0.0) == pytest.approx(8e-9, rel=0.02)


def test_settling_tau_needs_a_step_and_a_long_run():
    time = np.linspace(0, 100e-9, 501)
    with pytest.raises(MeasurementError):
        measure.settling_tau(time, np.full_like(time, 0.35), 0.0)
    short = np.linspace(0, 2e-9, 501)
    with pytest.raises(MeasurementError):
        measure.settling_tau(short, 0.43 - 0.16 * np.exp(-short / 8e-9), 0.0, final=0.43)


def test_both_high_widths():
    time = np.linspace(0, 3e-9, 30001)
    up = np.where(((time > 0.5e-9) & (time < 0.6e-9)) | ((time > 1.5e-9) & (time < 1.64e-9)), 0.7, 0.0)
    down = np.where(((time > 0.56e-9) & (time < 0.6e-9)) | ((time > 1.6e-9) & (time < 1.64e-9)), 0.7, 0.0)
    widths = measure.both_high(time, up, down, 0.35)
    assert widths == pytest.approx([40e-12, 40e-12], abs=0.3e-12)
    assert measure.both_high(time, down, up, 0.35) == pytest.approx(widths, abs=1e-15)


# regulator response

def test_rational_fit_recovers_poles_and_zero():
    frequency = np.logspace(6, 10, 81)
    s = 2j * math.pi * frequency
    pole1, pole2, zero = 2 * math.pi * 700e6, 2 * math.pi * 3e9, 2 * math.pi * 5e9
    response = 1.27 * (1 + s / zero) / ((1 + s / pole1) * (1 + s / pole2))
    num, den = measure.fit_rational(frequency, response, 1, 2)
    assert np.sort(-np.roots(den).real) == pytest.approx([pole1, pole2], rel=1e-4)
    assert -np.roots(num).real == pytest.approx([zero], rel=1e-4)
    assert num[-1] == 1.0 and den[-1] == 1.0
    assert measure.fit_error(num, den, frequency, response) < 1e-4


def test_rational_fit_too_few_points_or_nan_fails():
    frequency = np.logspace(6, 10, 81)
    response = 1 / (1 + 2j * math.pi * frequency / 1e9)
    with pytest.raises(MeasurementError):
        measure.fit_rational(frequency[:3], response[:3], 1, 2)
    broken = response.copy()
    broken[10] = np.nan
    with pytest.raises(MeasurementError):
        measure.fit_rational(frequency, broken, 0, 1)


def test_step_response_of_one_pole():
    time = np.linspace(0, 2e-9, 201)
    pole = 2 * math.pi * 1e9
    values = measure.step_response([1.0], [1 / pole, 1.0], time)
    assert values == pytest.approx(1 - np.exp(-pole * time), abs=1e-6)


# ring kicks

def kicked_edges(advances, kick_times, period=156.25e-12, count=200, start=0.3e-9):
    edges = start + np.arange(count) * period
    for kick, advance in zip(kick_times, advances):
        edges[edges > kick] -= advance
    return edges


def test_isf_advances_known_both_signs():
    period = 156.25e-12
    kicks = 0.3e-9 + np.array([10.3, 13.6, 16.9, 40.2]) * period
    advances = np.array([0.3e-12, -0.2e-12, 0.05e-12, -0.4e-12])
    found, fitted_period = measure.isf_advances(kicked_edges(advances, kicks), kicks)
    assert found == pytest.approx(advances, abs=1e-17)
    assert fitted_period == pytest.approx(period, rel=1e-9)


def test_isf_advances_disturbed_edges_are_left_out():
    period = 156.25e-12
    kicks = 0.3e-9 + np.array([10.3, 20.6]) * period
    edges = kicked_edges([0.2e-12, 0.1e-12], kicks)
    # the edge right after each kick is late by the ring's recovery, which must not count
    for kick in kicks:
        edges[np.searchsorted(edges, kick)] += 1e-12
    found, _ = measure.isf_advances(edges, kicks)
    assert found == pytest.approx([0.2e-12, 0.1e-12], abs=1e-17)


def test_isf_kicks_too_close_fail():
    period = 156.25e-12
    kicks = 0.3e-9 + np.array([10.3, 11.3]) * period
    with pytest.raises(MeasurementError):
        measure.isf_advances(kicked_edges([0.1e-12, 0.1e-12], kicks), kicks)
    with pytest.raises(MeasurementError):
        measure.isf_advances(kicked_edges([0.1e-12], kicks[:1]), kicks[::-1])


def test_white_and_flicker_split():
    frequency = np.logspace(3, 9, 61)
    white, flicker = measure.white_and_flicker(frequency, 2e-24 + 3e-18 / frequency)
    assert white == pytest.approx(2e-24, rel=1e-6)
    assert flicker == pytest.approx(3e-18, rel=1e-6)
    with pytest.raises(MeasurementError):
        measure.white_and_flicker(frequency, -np.ones_like(frequency))
