import numpy as np
import pytest

from gyrel.power import average_power_mw


def test_constant_load():
    t = np.linspace(0, 10e-9, 101)
    assert average_power_mw(t, np.full(t.size, -2e-3), 0.7) == pytest.approx(1.4, rel=1e-9)


def test_window_and_supply_waveform():
    t = np.linspace(0, 10e-9, 1001)
    current = np.where(t < 5e-9, -1e-3, -3e-3)
    assert average_power_mw(t, current, np.full(t.size, 0.7), start=6e-9, stop=9e-9) == pytest.approx(2.1, rel=1e-9)


def test_wrong_sign_or_input_raises():
    t = np.linspace(0, 10e-9, 101)
    with pytest.raises(ValueError, match="sign"):
        average_power_mw(t, np.full(t.size, 2e-3), 0.7)
    with pytest.raises(ValueError, match="points"):
        average_power_mw(t, np.full(t.size - 1, -2e-3), 0.7)
    with pytest.raises(ValueError, match="window"):
        average_power_mw(t, np.full(t.size, -2e-3), 0.7, start=5e-9, stop=20e-9)
