import numpy as np
import pytest

from gyrel.pump import balance_offset, charge, mean_current, pulse_currents, settle_time, worst_signs

PERIOD = 2.5e-9


def pulse_train(iup, idn, widths_up, widths_down, reset=40e-12, points=4001):
    """Pump output current over periods of up and down pulses that start together at mid-period."""
    periods = len(widths_up)
    t = np.linspace(0, periods * PERIOD, periods * points)
    i = np.zeros_like(t)
    for index, (up, down) in enumerate(zip(widths_up, widths_down)):
        edge = (index + 0.5) * PERIOD
        i += np.where((t >= edge - up) & (t < edge + reset), iup, 0.0)
        i -= np.where((t >= edge - down) & (t < edge + reset), idn, 0.0)
    return t, i


def test_charge_of_a_known_pulse():
    t, i = pulse_train(10e-6, 10e-6, [1e-9], [0.0])
    assert charge(t, i, 0, PERIOD) == pytest.approx(10e-6 * 1e-9, rel=2e-3)


def test_charge_interpolates_the_window_ends():
    t = np.linspace(0, 1e-9, 11)
    i = np.full_like(t, 2e-6)
    assert charge(t, i, 0.05e-9, 0.55e-9) == pytest.approx(1e-15, rel=1e-12)


@pytest.mark.parametrize("iup, idn", [(11e-6, 10e-6), (10e-6, 11e-6)])
def test_pulse_currents_in_both_orders(iup, idn):
    width = 1e-9
    t, i = pulse_train(iup, idn, [0, 0, width, 0, 0], [0, 0, 0, 0, width])
    charges = [charge(t, i, k * PERIOD, (k + 1) * PERIOD) for k in range(5)]
    found_up, found_down = pulse_currents(charges[1], charges[2], charges[3], charges[4], width)
    assert found_up == pytest.approx(iup, rel=3e-3)
    assert found_down == pytest.approx(idn, rel=3e-3)


def test_pulse_currents_refuse_bad_input():
    with pytest.raises(ValueError, match="positive"):
        pulse_currents(0, 1e-14, 0, -1e-14, 0)
    with pytest.raises(ValueError, match="not both positive"):
        pulse_currents(0, -1e-14, 0, -1e-14, 1e-9)


def test_balance_offset_sign():
    # more up charge at zero phase needs fb to lead, and the down current sets the size
    assert balance_offset(2e-16, 10e-6, 20e-6) == pytest.approx(10e-12)
    assert balance_offset(-2e-16, 10e-6, 20e-6) == pytest.approx(-20e-12)
    with pytest.raises(ValueError):
        balance_offset(1e-16, 0, 1e-6)


def test_settle_time_of_an_exponential():
    t = np.linspace(0, 200e-9, 20001)
    v = 0.49 + 0.2 * np.exp(-np.clip(t - 10e-9, 0, None) / 10e-9)
    expected = 10e-9 * np.log(0.2 / 1e-3)
    assert settle_time(t, v, 10e-9, 1e-3) == pytest.approx(expected, rel=1e-3)


def test_settle_time_refuses_an_unsettled_record():
    t = np.linspace(0, 100e-9, 1001)
    with pytest.raises(ValueError, match="not settled"):
        settle_time(t, 0.5 - 1e6 * t, 0, 1e-3)
    with pytest.raises(ValueError):
        settle_time(t, np.full_like(t, np.nan), 0, 1e-3)


def test_charge_refuses_garbled_input():
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(ValueError, match="outside"):
        charge(t, np.ones_like(t), 0, 2e-9)
    with pytest.raises(ValueError):
        charge(t[::-1], np.ones_like(t), 0, 1e-9)
    with pytest.raises(ValueError):
        charge(t, np.ones(5), 0, 1e-9)


def test_worst_signs_follow_the_change():
    signs = worst_signs({"servo_pair": 0.3, "hold_switch": -0.1, "preset": 0.0})
    assert signs == {"servo_pair": 1, "hold_switch": -1, "preset": 1}
    with pytest.raises(ValueError):
        worst_signs({})
    with pytest.raises(ValueError):
        worst_signs({"servo_pair": float("nan")})


def test_worst_signs_ignore_changes_under_the_resolution():
    changes = {"servo_pair": 0.03, "hold_switch": -0.03, "bias_diode": -0.004, "preset": 0.004}
    assert worst_signs(changes, 0.005) == {"servo_pair": 1, "hold_switch": -1, "bias_diode": 1, "preset": 1}
    assert worst_signs(changes, 0.0)["bias_diode"] == -1
    with pytest.raises(ValueError):
        worst_signs(changes, -0.005)
    with pytest.raises(ValueError):
        worst_signs(changes, float("nan"))


def test_mean_current_cancels_step_to_step_ringing():
    t = np.concatenate([np.linspace(0, 0.5e-9, 6), 0.5e-9 + np.cumsum([0.1e-9] * 10)])
    i = 16e-6 + 2.3e-6 * (-1.0) ** np.arange(t.size)
    i[:6] = 0.0
    assert mean_current(t, i, 0.6e-9) == pytest.approx(16e-6, rel=1e-9)
    assert mean_current(t, -i, 0.6e-9) == pytest.approx(-16e-6, rel=1e-9)


def test_mean_current_refuses_a_short_or_garbled_record():
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(ValueError, match="too few"):
        mean_current(t, np.ones_like(t), 0.8e-9)
    with pytest.raises(ValueError):
        mean_current(t, np.ones(4), 0)
