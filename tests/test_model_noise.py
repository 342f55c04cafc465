import math
from pathlib import Path

import numpy as np
import pytest

from gyrel import noise
from gyrel.parameters import CornerParameters

CASES = Path(__file__).parent / "cases"
PHASE = np.linspace(0, 2 * math.pi, 256, endpoint=False)


@pytest.fixture(scope="module")
def transfer():
    return noise.LoopTransfer(CornerParameters.load(CASES / "parameters_tt.json"), 5, 16, 23)


def test_flat_density_integrates_to_its_area():
    f = noise.offsets()
    jitter = noise.jitter({"flat": (f, np.full_like(f, 1e-12))}, assumed_s={})
    expected = math.sqrt(1e-12 * (1e8 - 1e5)) / (2 * math.pi * 6.4e9)
    assert jitter["flat"] == pytest.approx(expected, rel=1e-9)
    assert jitter["total"] == pytest.approx(expected, rel=1e-9)


def test_power_law_integral_is_exact():
    f = noise.offsets(points_per_decade=5)
    assert noise.integrate(f, 1e-3 / f ** 2) == pytest.approx(1e-3 * (1 / 1e5 - 1 / 1e8), rel=1e-9)
    assert noise.integrate(f, 1e-3 / f) == pytest.approx(1e-3 * math.log(1e3), rel=1e-9)


def test_reference_budget_adds_in_quadrature():
    f = noise.offsets()
    flat = (2e-12 * 2 * math.pi * 6.4e9) ** 2 / (1e8 - 1e5)
    jitter = noise.jitter({"flat": (f, np.full_like(f, flat))})
    assert jitter["flat"] == pytest.approx(2e-12, rel=1e-6)
    assert jitter["reference (assumed)"] == 1e-12
    assert jitter["total"] == pytest.approx(math.sqrt(5) * 1e-12, rel=1e-6)


def test_white_ring_noise_follows_the_isf_rms():
    node = noise.RingNode(gamma=np.sin(PHASE), white_psd_a2_hz=1e-22, flicker_psd_a2=0.0, q_max_c=1e-15)
    f = np.array([1e6, 1e7])
    expected = 0.5 * 1e-22 / 1e-30 / (2 * math.pi * f) ** 2
    assert noise.ring_phase_noise(f, [node]) == pytest.approx(expected, rel=1e-6)
    assert noise.ring_phase_noise(f, [node, node]) == pytest.approx(2 * expected, rel=1e-6)


def test_flicker_follows_the_isf_dc_value():
    node = noise.RingNode(gamma=0.3 + np.sin(PHASE), white_psd_a2_hz=0.0, flicker_psd_a2=1e-16, q_max_c=1e-15)
    f = np.array([1e5, 1e6])
    expected = 0.09 * 1e-16 / 1e-30 / f / (2 * math.pi * f) ** 2
    assert noise.ring_phase_noise(f, [node]) == pytest.approx(expected, rel=1e-6)


def test_noise_only_where_the_isf_is_positive_counts_half():
    density = np.where(PHASE < math.pi, 1e-22, 0.0)
    node = noise.RingNode(gamma=np.sin(PHASE), white_psd_a2_hz=density, flicker_psd_a2=0.0, q_max_c=1e-15)
    flat = noise.RingNode(gamma=np.sin(PHASE), white_psd_a2_hz=1e-22, flicker_psd_a2=0.0, q_max_c=1e-15)
    assert noise.ring_phase_noise(1e6, [node]) == pytest.approx(0.5 * noise.ring_phase_noise(1e6, [flat]), rel=1e-6)


def test_isf_from_kicks():
    gamma = noise.isf_from_kicks([1e-12, -0.5e-12], 1e-15, 156.25e-12, 2e-15)
    assert gamma == pytest.approx([2 * 2 * math.pi / 156.25, -2 * math.pi / 156.25])


def test_pump_transfer_reaches_2_pi_n_over_icp_inside_the_loop(transfer):
    assert math.sqrt(transfer.pump(1e3)) == pytest.approx(2 * math.pi * 16 / transfer.icp, rel=0.01)


def test_vco_noise_is_suppressed_inside_the_loop_and_passes_outside(transfer):
    low, high = transfer.vco(np.array([1e5, 1e8]))
    assert low < 1e-6
    assert 0.5 < high < 2


def test_resistor_noise_scales_with_temperature(transfer):
    f = noise.offsets()
    cold = noise.resistor_contribution(transfer, f, temperature_c=-40)
    hot = noise.resistor_contribution(transfer, f, temperature_c=125)
    assert hot / cold == pytest.approx(398.15 / 233.15)


def test_spectrum_short_of_the_band_fails():
    f = np.logspace(6, 8, 50)
    with pytest.raises(ValueError, match="span"):
        noise.jitter({"short": (f, np.ones_like(f))})


def test_negative_density_fails():
    f = noise.offsets()
    psd = np.full_like(f, 1e-12)
    psd[10] = -1e-12
    with pytest.raises(ValueError):
        noise.jitter({"bad": (f, psd)})


def test_plot_is_written(tmp_path, transfer):
    f = noise.offsets()
    path = tmp_path / "noise.png"
    noise.plot_phase_noise(path, {"resistor": (f, noise.resistor_contribution(transfer, f)),
                                  "pump": (f, noise.pump_contribution(transfer, f, 1e-22))})
    assert path.read_bytes()[:4] == b"\x89PNG"
    with pytest.raises(ValueError):
        noise.plot_phase_noise(path, {"a": (f, f), "b": (f[:-1], f[:-1])})
