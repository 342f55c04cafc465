"""Ring frequency estimates that size the benches' runs, and the oscillator runs' steps."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import bench  # noqa: E402
import model_blocks as blocks  # noqa: E402
from bench import SimulationFailed  # noqa: E402

TABLE = {"tt": (13.0, 10.0), "ff": (16.0, 12.0)}


def test_end_estimate_known_answers():
    assert bench.end_estimate({"name": "tt", "temp": -40.0}, TABLE, (1.0, 2.0)) == pytest.approx(13e9)
    assert bench.end_estimate({"name": "tt", "temp": 125.0}, TABLE, (1.0, 2.0)) == pytest.approx(10e9)
    assert bench.end_estimate({"name": "ff", "temp": 42.5}, TABLE, (1.0, 2.0)) == pytest.approx(14e9)
    assert bench.end_estimate({"name": "ff", "temp": 25.0}, TABLE, (1.0, 2.0)) == pytest.approx(16e9 - 4e9 * 65 / 165)
    # held at the ends beyond them, and the unknown pair for a corner not in the table
    assert bench.end_estimate({"name": "tt", "temp": -55.0}, TABLE, (1.0, 2.0)) == pytest.approx(13e9)
    assert bench.end_estimate({"name": "tt", "temp": 150.0}, TABLE, (1.0, 2.0)) == pytest.approx(10e9)
    assert bench.end_estimate({"name": "ss", "temp": 125.0}, TABLE, (1.0, 2.0)) == pytest.approx(2e9)
    # the model bench's slow estimate and the vco bench's band top read the same rule
    assert blocks.slow_frequency({"name": "ss", "temp": 42.5}, 0, 0.25) == pytest.approx(1.25e9)
    assert bench.band_top({"name": "ff", "temp": 125.0}, 7) == pytest.approx(10.9e9)
    with pytest.raises(ValueError):
        bench.end_estimate({"name": "tt", "temp": float("nan")}, TABLE, (1.0, 2.0))
    with pytest.raises(KeyError):
        bench.end_estimate({"name": "tt"}, TABLE, (1.0, 2.0))


def test_band_top_below_the_top_of_the_range():
    setup = {"name": "tt", "temp": -40.0}
    assert bench.band_top(setup, 7, 0.45) == pytest.approx(12.9e9)
    assert bench.band_top(setup, 5, 0.35) == pytest.approx(12.9e9 / 1.13**2 * (0.35 / 0.45) ** 1.2)
    # above the loop bench's band reads at tt (band 5 at 0.35 and 0.43 V: 6.09 and 8.09 GHz at 25 C)
    tt = {"name": "tt", "temp": 25.0}
    assert bench.band_top(tt, 5, 0.35) > 6.09e9 * 1.02
    assert bench.band_top(tt, 5, 0.43) > 8.09e9 * 1.02
    for band, vctrl in ((8, 0.35), (-1, 0.35), (3, 0.0)):
        with pytest.raises(ValueError):
            bench.band_top(tt, band, vctrl)


def test_run_step_from_the_fastest_point():
    setup = {"name": "tt", "temp": 25.0}
    points = [(0, 0.45), (7, 0.27), (3, 0.35)]
    fastest = max(bench.band_top(setup, band, vctrl) for band, vctrl in points)
    assert blocks.run_step(setup, points) == pytest.approx(1 / (50 * fastest))
    assert blocks.run_step(setup, points[::-1]) == blocks.run_step(setup, points)
    # the slow bands alone get a longer step than with band 7 at 0.45 V
    assert blocks.run_step(setup, [(0, 0.45)]) > blocks.run_step(setup, [(0, 0.45), (7, 0.45)])


def test_count_steps_records_the_fewest_and_fails_a_coarse_read():
    setup = {}
    blocks.count_steps(setup, "bands", [4e9, 6e9], 1 / (60 * 6e9))
    assert setup["steps_per_cycle"] == pytest.approx(60)
    blocks.count_steps(setup, "trim", [6.5e9, 2e9], 1 / (50 * 6.4e9))
    assert setup["steps_per_cycle"] == pytest.approx(50 * 6.4 / 6.5)
    blocks.count_steps(setup, "halfway", [3e9], 1 / (60 * 3e9))
    assert setup["steps_per_cycle"] == pytest.approx(50 * 6.4 / 6.5)
    with pytest.raises(SimulationFailed):
        blocks.count_steps(setup, "bands", [7e9], 1 / (50 * 6.2e9))
    with pytest.raises(ValueError):
        blocks.count_steps(setup, "bands", [], 1e-12)
