import numpy as np
import pytest

from gyrel.spur import fourier_amplitude, spur_from_edges, spur_from_ripple

F0 = 3.2e9
FREF = 400e6
KVCO = 40e9


def fm_edges(beta, fm, count=3200):
    # Solve 2 pi F0 t + beta sin(2 pi fm t) = 2 pi k for each edge by fixed-point iteration.
    ideal = np.arange(count) / F0
    t = ideal
    for _ in range(20):
        t = ideal - beta * np.sin(2 * np.pi * fm * t) / (2 * np.pi * F0)
    return t


def ripple(amplitude):
    # Uneven steps, a drift larger than the ripple and a third harmonic
    t = np.concatenate(([0], np.sort(np.random.default_rng(7).uniform(0, 100e-9, 40000)), [100e-9]))
    v = 0.35 + 1e4 * t + amplitude * np.sin(2 * np.pi * FREF * t + 0.3) + amplitude * np.cos(6 * np.pi * FREF * t)
    return t, v


@pytest.mark.parametrize("fm", [100e6, 400e6])
def test_spur_of_known_fm(fm):
    assert spur_from_edges(fm_edges(0.01, fm), fm) == pytest.approx(20 * np.log10(0.005), abs=0.05)
    assert spur_from_edges(fm_edges(0.01, fm), 1.5 * fm) < -70


def test_spur_of_known_ripple():
    # 0.2 mV at 40 GHz/V gives beta = 0.02, so -40 dBc.
    assert spur_from_ripple(*ripple(0.2e-3), FREF, KVCO) == pytest.approx(-40.0, abs=0.05)
    step = spur_from_ripple(*ripple(0.4e-3), FREF, KVCO) - spur_from_ripple(*ripple(0.2e-3), FREF, KVCO)
    assert step == pytest.approx(6.02, abs=0.05)


def test_unmeasurable_input_raises():
    t, v = ripple(0.2e-3)
    with pytest.raises(ValueError, match="shorter than one period"):
        fourier_amplitude(t[:100], v[:100], FREF)
    with pytest.raises(ValueError, match="flat"):
        fourier_amplitude(t, np.full(t.size, 0.35), FREF)
    with pytest.raises(ValueError, match="sparse"):
        spur_from_edges(fm_edges(0.01, 100e6), 2e9)
    with pytest.raises(ValueError, match="gain"):
        spur_from_ripple(t, v, FREF, -KVCO)
