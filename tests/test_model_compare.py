from pathlib import Path

import numpy as np
import pytest

from gyrel import compare, loop
from gyrel.parameters import CornerParameters

CASES = Path(__file__).parent / "cases"
START = dict(band=5, ratio=16, code=23, vctrl0=0.35, vc1_0=0.35, phase0_s=-100e-12)


@pytest.fixture(scope="module")
def tt():
    return CornerParameters.load(CASES / "parameters_tt.json")


def test_acquisition_signs(tt):
    lock, _ = loop.lock_point(tt, 5, 16)
    late = compare.acquisition(tt, 5, 16, 23, lock, lock, 50e-12, 60)
    assert late[0] == pytest.approx(50e-12, abs=0.1e-12)
    assert 0 < late[1] < late[0]
    assert abs(late[-1]) < 5e-12

    early = compare.acquisition(tt, 5, 16, 23, lock, lock, -50e-12, 60)
    assert early[0] == pytest.approx(-50e-12, abs=0.1e-12)
    assert early[0] < early[1] < 0


def test_acquisition_from_the_middle_preset_falls_behind_first(tt):
    errors = compare.acquisition(tt, **START, cycles=100)
    assert errors[0] == pytest.approx(-100e-12, abs=0.1e-12)
    assert errors[5] > 100e-12
    assert abs(errors[-1]) < 10e-12


@pytest.mark.parametrize("scale", [1.5, 0.7])
def test_fit_recovers_a_known_pump_scale(tt, scale):
    measured = compare.acquisition(compare.scaled_pump(tt, scale), **START, cycles=120)
    fitted_fc, model_fc, fitted_scale = compare.fit_bandwidth(measured, tt, **START)
    assert fitted_scale == pytest.approx(scale, rel=0.01)
    assert model_fc == pytest.approx(loop.trimmed(tt, 16)["fc_hz"], rel=1e-6)
    expected_fc, _ = loop.crossover(loop.open_loop(compare.scaled_pump(tt, scale), 5, 16, 23))
    assert fitted_fc == pytest.approx(expected_fc, rel=0.01)
    assert (fitted_fc > model_fc) == (scale > 1)
    assert compare.model_bw_error_pct(fitted_fc, model_fc) > 20


def test_fit_of_the_model_itself_is_exact(tt):
    measured = compare.acquisition(tt, **START, cycles=120)
    fitted_fc, model_fc, scale = compare.fit_bandwidth(measured, tt, **START)
    assert scale == pytest.approx(1, abs=0.005)
    assert compare.model_bw_error_pct(fitted_fc, model_fc) < 0.5


def test_step_error_known_answer():
    measured = np.array([1.0, -1.0, 1.0, -1.0]) * 1e-12
    model = measured + 0.5e-12
    assert compare.step_error_pct(model, measured) == pytest.approx(50)
    assert compare.step_error_pct(measured, model) == pytest.approx(100 * 0.5 / np.sqrt((1.5 ** 2 + 0.5 ** 2) / 2))


def test_bad_inputs_fail(tt):
    with pytest.raises(ValueError):
        compare.step_error_pct([1e-12, 2e-12], [1e-12])
    with pytest.raises(ValueError):
        compare.step_error_pct([1e-12, np.nan], [1e-12, 2e-12])
    with pytest.raises(ValueError):
        compare.step_error_pct([1e-12], [0.0])
    with pytest.raises(ValueError):
        compare.fit_bandwidth([], tt, **START)


# acquisition length

PERIOD = 2.5e-9


def test_settle_time_known_answer():
    errors = np.array([120, -60, 30, 11, -4, 2, 1, 0.5]) * 1e-12
    grid = compare.reference_edges(len(errors), PERIOD)
    assert compare.settle_time(errors, 10e-12, grid, 0.0) == (pytest.approx(4.5 * PERIOD), 4)
    assert compare.settle_time(errors, 50e-12, grid, 0.0) == (pytest.approx(2.5 * PERIOD), 6)
    assert compare.settle_time(-errors, 10e-12, grid, 0.0) == (pytest.approx(4.5 * PERIOD), 4)
    assert compare.settle_time(errors[4:], 10e-12, grid[4:], 4 * PERIOD) == (pytest.approx(0.5 * PERIOD), 4)


def test_settle_time_on_uneven_edges():
    # transistor reference edges after a release 1.25 ns before the first
    edges = 11e-9 + np.array([0, 2.5, 5.0, 7.5, 10.0, 12.5]) * 1e-9
    errors = np.array([300, 40, 12, -9, 3, 1]) * 1e-12
    assert compare.settle_time(errors, 10e-12, edges, 9.75e-9) == (pytest.approx(8.75e-9), 3)
    assert compare.settle_time(errors, 10e-12, edges, 8.75e-9) == (pytest.approx(9.75e-9), 3)


def test_settle_time_of_a_record_that_never_settles():
    errors = np.array([120, -60, 30, 11, -4, 12]) * 1e-12
    assert compare.settle_time(errors, 10e-12, compare.reference_edges(6, PERIOD), 0.0) == (None, 0)


@pytest.mark.parametrize("errors, edges, limit, release", [
    ([], [], 10e-12, 0.0),
    ([1e-12, np.nan], [1e-9, 2e-9], 10e-12, 0.0),
    ([1e-12, 2e-12], [1e-9], 10e-12, 0.0),
    ([1e-12, 2e-12], [2e-9, 1e-9], 10e-12, 0.0),
    ([1e-12, 2e-12], [1e-9, np.inf], 10e-12, 0.0),
    ([1e-12], [1e-9], -10e-12, 0.0),
    ([1e-12], [1e-9], 10e-12, 2e-9),
])
def test_settle_time_garbled_input_fails(errors, edges, limit, release):
    with pytest.raises(ValueError):
        compare.settle_time(errors, limit, edges, release)


@pytest.fixture(scope="module")
def loop_tt():
    return CornerParameters.load(CASES / "loop_parameters_tt.json")


def test_worst_settle_at_tt(loop_tt):
    # The loop bench's own tt parameters: the worst start phase is fdiv half a period early, and the
    # transistors settled in 106.3 ns (N = 16) and 66.3 ns (N = 8) from the phases their run had.
    settle, phase = compare.worst_settle(loop_tt, 5, 16, 23, 0.35, 10e-12, 92)
    assert settle == pytest.approx(126.25e-9, abs=3e-9)
    assert phase == pytest.approx(-0.5 * PERIOD)
    settle, _ = compare.worst_settle(loop_tt, 0, 8, 21, 0.35, 10e-12, 92)
    assert settle == pytest.approx(116.25e-9, abs=3e-9)

    # no start phase settles later than the worst
    for phase in (-700e-12, 0.0, 600e-12):
        single, _ = compare.settle_time(compare.acquisition(loop_tt, 0, 8, 21, 0.35, 0.35, phase, 92), 10e-12,
                                        compare.reference_edges(92, PERIOD), 0.0)
        assert single <= settle


def test_worst_settle_beyond_the_cycles_is_none(loop_tt):
    settle, _ = compare.worst_settle(loop_tt, 5, 16, 23, 0.35, 10e-12, 30)
    assert settle is None
    with pytest.raises(ValueError):
        compare.worst_settle(loop_tt, 5, 16, 23, 0.35, 10e-12, 92, phases=2)


def test_acquisition_length_known_answers():
    rule = dict(margin=0.25, tail_s=24 * PERIOD, period_s=PERIOD, floor_s=100e-9)
    assert compare.acquisition_length(100e-9, **rule) == pytest.approx(185e-9)
    # rounded up to whole reference periods
    assert compare.acquisition_length(101e-9, **rule) == pytest.approx(187.5e-9)
    assert compare.acquisition_length(10e-9, **rule) == pytest.approx(100e-9)
    # no ceiling: the review's ss case, the model's worst phase at 186 ns
    assert compare.acquisition_length(186e-9, **rule) == pytest.approx(292.5e-9)
    assert compare.acquisition_length(150e-9, **rule | dict(floor_s=230e-9)) == pytest.approx(247.5e-9)
    assert compare.acquisition_length(100e-9, **rule | dict(floor_s=230e-9)) == pytest.approx(230e-9)


@pytest.mark.parametrize("change", [dict(margin=-0.1), dict(margin=1.5), dict(tail_s=0), dict(period_s=0),
                                    dict(floor_s=0)])
def test_acquisition_length_bad_rule_fails(change):
    rule = dict(margin=0.25, tail_s=24 * PERIOD, period_s=PERIOD, floor_s=100e-9) | change
    with pytest.raises(ValueError):
        compare.acquisition_length(100e-9, **rule)


@pytest.mark.parametrize("settle", [None, -1e-9, float("nan"), float("inf")])
def test_acquisition_length_bad_settle_fails(settle):
    with pytest.raises(ValueError):
        compare.acquisition_length(settle, 0.25, 24 * PERIOD, PERIOD, 100e-9)
