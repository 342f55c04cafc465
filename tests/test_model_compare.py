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
