"""The vco bench's step estimate: the saturated ring's frequency at the bench's temperature."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import vco  # noqa: E402


def test_cold_end_is_faster_and_the_middle_lies_between():
    cold = vco.fastest_frequency({"name": "ff", "temp": -40.0})
    hot = vco.fastest_frequency({"name": "ff", "temp": 125.0})
    assert cold == pytest.approx(14.8e9)
    assert hot == pytest.approx(11.7e9)
    assert vco.fastest_frequency({"name": "ff", "temp": 42.5}) == pytest.approx((cold + hot) / 2)


def test_temperatures_past_the_ends_hold_the_end_value():
    assert vco.fastest_frequency({"name": "tt", "temp": -55.0}) == pytest.approx(13.9e9)
    assert vco.fastest_frequency({"name": "tt", "temp": 150.0}) == pytest.approx(11.0e9)


def test_unknown_corner_gets_the_high_default():
    assert vco.fastest_frequency({"name": "unnamed", "temp": 25.0}) == pytest.approx(15e9)
