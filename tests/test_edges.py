import numpy as np
import pytest

from gyrel.edges import crossings, frequency, periods, phase_errors, tie, tie_pp

F = 3.2e9
PERIOD = 1 / F


def sine(cycles=20, points=400):
    t = np.linspace(0, cycles * PERIOD, cycles * points + 1)
    return t, np.sin(2 * np.pi * F * t)


def test_rise_and_fall_are_distinct():
    t, v = sine()
    rise = crossings(t, v, 0.5, "rise")
    fall = crossings(t, v, 0.5, "fall")
    assert np.allclose(rise, (np.arange(20) + 1 / 12) * PERIOD, rtol=0, atol=1e-4 * PERIOD)
    assert np.allclose(fall, (np.arange(20) + 5 / 12) * PERIOD, rtol=0, atol=1e-4 * PERIOD)
    assert np.array_equal(crossings(t, v, 0.5, "both"), np.sort(np.concatenate([rise, fall])))


def test_frequency_after_skip():
    t = np.linspace(0, 40 * PERIOD, 16001)
    phase = 2 * np.pi * F * np.where(t < 20 * PERIOD, t / 2, t - 10 * PERIOD)
    v = np.sin(phase)
    assert frequency(t, v, 0.3, skip=21 * PERIOD) == pytest.approx(F, rel=1e-5)
    assert frequency(t, v, 0.3, skip=0) < 0.9 * F
    assert np.allclose(periods(crossings(t, v, 0.3))[-5:], PERIOD, rtol=1e-5, atol=0)


def test_bad_waveforms_raise():
    t, v = sine()
    with pytest.raises(ValueError, match="never crosses"):
        crossings(t, v, 1.5)
    assert crossings(t, v, 1.5, required=False).size == 0
    with pytest.raises(ValueError, match="points"):
        crossings(t, v[:-1], 0.5)
    with pytest.raises(ValueError):
        crossings([], [], 0.5)
    with pytest.raises(ValueError, match="edge"):
        crossings(t, v, 0.5, "up")
    with pytest.raises(ValueError, match="after"):
        frequency(t, v, 0.5, skip=t[-1])


def test_phase_error_sign():
    ref = np.arange(10) * 2.5e-9
    assert np.allclose(phase_errors(ref, ref + 3e-12), 3e-12, rtol=1e-6, atol=0)
    assert np.allclose(phase_errors(ref, ref - 3e-12), -3e-12, rtol=1e-6, atol=0)


def test_tie_of_sinusoidal_modulation():
    # The fitted clock absorbs a little of the modulation, about 1 % over 100 cycles, so we take 500.
    index = np.arange(16000)
    edges = index * PERIOD + 5e-12 * np.sin(2 * np.pi * 100e6 * index * PERIOD)
    assert tie_pp(edges) == pytest.approx(10e-12, abs=0.05e-12)
    assert np.max(np.abs(tie(index * PERIOD + 1e-9))) < 1e-18


def test_bad_edges_raise():
    with pytest.raises(ValueError, match="at least 3"):
        tie_pp([0, 1e-9])
    with pytest.raises(ValueError, match="increasing"):
        tie_pp([0, 2e-9, 1e-9, 3e-9])


def test_cubic_crossings_of_a_coarse_sine():
    # 50 samples a cycle: linear crossings of a sine at 0.3 sit about 0.1 ps off, the cubic's far less
    t, v = sine(points=50)
    exact = (np.arange(20) + np.arcsin(0.3) / (2 * np.pi)) * PERIOD
    linear = crossings(t, v, 0.3, "rise")
    cubic = crossings(t, v, 0.3, "rise", cubic=True)
    assert np.max(np.abs(linear - exact)) > 20 * np.max(np.abs(cubic - exact))
    assert np.max(np.abs(cubic - exact)) < 2e-15
    fall = crossings(t, v, 0.3, "fall", cubic=True)
    assert np.allclose(fall, (np.arange(20) + 0.5 - np.arcsin(0.3) / (2 * np.pi)) * PERIOD, rtol=0, atol=2e-15)


def test_cubic_crossings_at_the_record_ends_fall_back_to_linear():
    t = np.array([0.0, 1.0, 2.0])
    v = np.array([-1.0, 1.0, 3.0])
    assert crossings(t, v, 0.0, cubic=True) == pytest.approx([0.5])
