import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import loop  # noqa: E402
from bench import SimulationFailed  # noqa: E402
from gyrel import compare  # noqa: E402
from gyrel.parameters import CornerParameters  # noqa: E402

BAND_HZ = 6.09e9
RELEASE = 4.75e-9


def clock(start, frequency=BAND_HZ, stop=6e-9):
    return np.arange(start, stop, 1 / frequency)


def test_ring_running_before_release():
    assert loop.ring_started(clock(0.4e-9), RELEASE, BAND_HZ)


def test_ring_too_late_or_too_slow():
    # started too late for eight periods before release
    assert not loop.ring_started(clock(RELEASE - 5 / BAND_HZ), RELEASE, BAND_HZ)
    # running 3 % slow passes, 7 % slow or at half the band's frequency does not
    assert loop.ring_started(clock(0.4e-9, 0.97 * BAND_HZ), RELEASE, BAND_HZ)
    assert not loop.ring_started(clock(0.4e-9, 0.93 * BAND_HZ), RELEASE, BAND_HZ)
    assert not loop.ring_started(clock(0.4e-9, 0.5 * BAND_HZ), RELEASE, BAND_HZ)


def test_ring_with_a_late_glitch():
    rising = clock(0.4e-9)
    rising = np.sort(np.append(rising, RELEASE - 0.3e-9 + 10e-12))
    assert not loop.ring_started(rising, RELEASE, BAND_HZ)


def test_ring_bad_input():
    assert not loop.ring_started([], RELEASE, BAND_HZ)
    assert not loop.ring_started(np.full(20, np.nan), RELEASE, BAND_HZ)
    with pytest.raises(ValueError):
        loop.ring_started(clock(0.4e-9), RELEASE, 0.0)


# acquisition length

CASES = Path(__file__).parent / "cases"


@pytest.mark.parametrize("corner, ratio, band, code, length_ns, settle_ns", [
    # the rule asks for 220, 207.5 and 200 ns, under the floor of 230 ns
    ("tt", 16, 5, 23, 230.0, 126.25),
    ("tt", 8, 0, 21, 230.0, 116.25),
    ("ff", 16, 3, 22, 230.0, 111.25),
    ("ff", 8, 0, 15, 230.0, 121.25),
    # past the 230 ns that once held every run
    ("ss", 16, 7, 28, 295.0, 186.25),
    ("ss", 8, 2, 25, 270.0, 166.25),
])
def test_acquisition_length_from_the_model(corner, ratio, band, code, length_ns, settle_ns):
    parameters = CornerParameters.load(CASES / f"loop_parameters_{corner}.json")
    length, settle, phase = loop.acquisition_length(parameters, ratio, band, code, parameters.middle_preset_v)
    assert length == pytest.approx(length_ns * 1e-9, abs=1e-12)
    assert settle == pytest.approx(settle_ns * 1e-9, abs=3e-9)
    assert abs(phase) <= 0.5 / loop.FREF


def test_acquisition_length_past_the_modelled_span():
    # a pump at 0.3 of its current settles past the first 92 cycles, so the span doubles, and no
    # ceiling cuts the length
    parameters = compare.scaled_pump(CornerParameters.load(CASES / "loop_parameters_tt.json"), 0.3)
    length, settle, _ = loop.acquisition_length(parameters, 16, 5, 23, parameters.middle_preset_v)
    assert settle == pytest.approx(363.75e-9, abs=3e-9)
    assert length == pytest.approx(np.ceil((1.25 * settle + 24 / loop.FREF) * loop.FREF - 1e-9) / loop.FREF)
    assert length > 400e-9


def test_acquisition_length_that_never_settles_fails(monkeypatch):
    parameters = compare.scaled_pump(CornerParameters.load(CASES / "loop_parameters_tt.json"), 0.3)
    monkeypatch.setattr(loop, "MODEL_CYCLES_MOST", 92)
    with pytest.raises(SimulationFailed):
        loop.acquisition_length(parameters, 16, 5, 23, parameters.middle_preset_v)


def test_acquisition_length_beyond_the_band_fails():
    parameters = CornerParameters.load(CASES / "loop_parameters_tt.json")
    with pytest.raises(ValueError, match="out of range"):
        loop.acquisition_length(parameters, 16, 3, 23, parameters.middle_preset_v)


# reference edge for a start phase

def test_edge_for_phase_known_answer():
    fdiv = np.array([8.3, 10.8, 13.3, 15.8]) * 1e-9
    # fdiv 1 ns late: the reference edge 1 ns before the first fdiv edge past 10 ns plus 1 ns
    assert loop.edge_for_phase(fdiv, 1e-9) == pytest.approx(12.3e-9)
    # fdiv 1 ns early
    assert loop.edge_for_phase(fdiv, -1e-9) == pytest.approx(11.8e-9)
    assert loop.edge_for_phase(fdiv, -1.25e-9) == pytest.approx(12.05e-9)


def test_edge_for_phase_without_an_edge_fails():
    with pytest.raises(SimulationFailed):
        loop.edge_for_phase(np.array([5.0, 7.5, 10.0]) * 1e-9, 1e-9)


def test_reference_grid():
    grid = loop.reference_grid(1e-9, 11.1e-9)
    assert grid == pytest.approx(np.array([1.0, 3.5, 6.0, 8.5, 11.0]) * 1e-9)
