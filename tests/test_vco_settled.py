"""The vco bench's settled reading of vreg: the held value, the overshoot, the worst error and the levels."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import vco  # noqa: E402
from bench import SimulationFailed  # noqa: E402

STEP = 2e-12
PERIOD = 250e-12
TSTOP = 20e-9
VCTRL = 0.36
SETTLED = 1.25 * VCTRL + 2e-3


class Plot:
    def __init__(self, time, vectors):
        self.time = time
        self.vectors = vectors

    def vector(self, name):
        if name not in self.vectors:
            raise KeyError(f"no vector {name!r}")
        return self.vectors[name]


def waveform(bump=0.0, drift=0.0):
    """vreg at SETTLED with a flat bump from 3 to 6 ns after a step at 2 ns, plus a drift in V/s
    from 2 ns on, and a ring of PERIOD from the start."""
    time = np.arange(0.0, TSTOP + STEP / 2, STEP)
    vreg = np.full_like(time, SETTLED)
    vreg[(time >= 3e-9) & (time <= 6e-9)] += bump
    vreg += drift * np.clip(time - 2e-9, 0.0, None)
    clock = np.arange(0.13e-9, TSTOP, PERIOD)
    return time, vreg, clock


def hold(direction=1, band=1, vctrl=VCTRL):
    return vco.Hold(band, vctrl, 2e-9, TSTOP, direction, 125.0)


def test_settled_value_and_overshoot():
    time, vreg, clock = waveform(bump=3e-3)
    read = vco.read_hold(time, vreg, clock, hold())
    assert read.vreg == pytest.approx(SETTLED, abs=1e-6)
    assert read.error == pytest.approx(2e-3, abs=1e-6)
    assert read.overshoot == pytest.approx(3e-3, abs=0.05e-3)
    assert read.frequency == pytest.approx(1 / PERIOD, rel=1e-6)


def test_overshoot_follows_the_step():
    time, vreg, clock = waveform(bump=-3e-3)
    assert vco.read_hold(time, vreg, clock, hold(direction=-1)).overshoot == pytest.approx(3e-3, abs=0.05e-3)
    assert vco.read_hold(time, vreg, clock, hold(direction=1)).overshoot == pytest.approx(0.0, abs=1e-9)
    assert vco.read_hold(time, vreg, clock, hold(direction=0)).overshoot == 0.0


def test_unsettled_hold_fails():
    time, vreg, clock = waveform(drift=0.2e-3 / 1e-9)
    with pytest.raises(SimulationFailed, match="moved"):
        vco.read_hold(time, vreg, clock, hold())


def test_short_hold_fails():
    time, vreg, clock = waveform()
    with pytest.raises(SimulationFailed, match="ring"):
        vco.read_hold(time, vreg, clock[clock < 3e-9], hold())


def test_missing_vector_fails():
    time, vreg, clock = waveform()
    clk_div = np.where(np.sin(2 * np.pi * time / PERIOD) > 0, 0.7, 0.0)
    setup = {"vdd": 0.7}
    with pytest.raises(KeyError):
        vco.read_settled(setup, Plot(time, {"v(clk_div)": clk_div}), [hold()])
    read = vco.read_settled(setup, Plot(time, {"v(clk_div)": clk_div, "v(vreg)": vreg}), [hold()])
    assert read[0].vreg == pytest.approx(SETTLED, abs=1e-6)


def figures(errors):
    holds = []
    for band, (error, overshoot) in enumerate(errors):
        read = vco.Hold(band, 0.30 + 0.01 * band, 0.0, 1.0, 1, -40.0)
        read.vreg, read.overshoot, read.frequency, read.step = 1.25 * read.vctrl + error, overshoot, 5e9, 4e-12
        holds.append(read)
    return vco.settled_figures(holds)


@pytest.mark.parametrize("errors", [[(1e-3, 2e-3), (-3e-3, 1e-3)], [(-3e-3, 1e-3), (1e-3, 2e-3)]])
def test_worst_error_in_either_order(errors):
    found = figures(errors)
    worst = [band for band, (error, _) in enumerate(errors) if error < 0][0]
    assert found["reg_error_mv"] == pytest.approx(3.0)
    assert found["reg_error_signed_mv"] == pytest.approx(-3.0)
    assert found["reg_error_band"] == worst
    assert found["reg_error_vctrl_mv"] == pytest.approx(300 + 10 * worst)
    assert found["reg_overshoot_mv"] == pytest.approx(2.0)
    assert found["settled_steps_per_cycle_min"] == pytest.approx(50.0)


def test_levels_from_the_spans():
    spans = [(1, 0.3324, 0.372), (5, 0.378, 0.462), (1, 0.3180, 0.305)]
    here, there = vco.settled_levels(spans, 1)
    assert here == [0.305, 0.318, 0.3324, 0.372]
    assert there == [0.305, 0.372]
    here, there = vco.settled_levels(spans, 5)
    assert here == [0.378, 0.45] and there == [0.45]
    assert vco.settled_levels(spans, 3) == ([], [])
