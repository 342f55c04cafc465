import math
from pathlib import Path

import pytest

from gyrel import loop
from gyrel.parameters import CornerParameters

CASES = Path(__file__).parent / "cases"


def textbook(r_ohm=2757.0, c1_f=100e-12, kvco=10e9, step_a=0.1e-6):
    """A type-II loop with a negligible C2 and regulator, crossing near 1 MHz."""
    points = [0.1, 0.2, 0.3, 0.4, 0.5, 0.6]
    return CornerParameters(
        corner="textbook", vdd=0.7, fref=400e6, r_ohm=r_ohm, c1_f=c1_f, c2_f=c1_f * 1e-5,
        pump_codes=[0, 127], pump_currents_a=[0.0, 127 * step_a],
        band_vctrl_v={band: points for band in range(8)},
        band_frequency_hz={band: [kvco * (v - 0.1) + 1e9 * (band + 1) for v in points] for band in range(8)},
        regulator_num={band: [1.0] for band in range(8)},
        regulator_den={band: [1 / (2 * math.pi * 1e12), 1.0] for band in range(8)},
        preset_v=[0.27, 0.35, 0.43], preset_tau_s=15e-9, pfd_reset_s=40e-12, trim_constant=309)


def hand_crossover(p, icp, kvco, ratio):
    # L(s) = Icp Kvco (1 + s R C1) / (N C1 s^2)
    k = icp * kvco / (ratio * p.c1_f)
    tau = p.r_ohm * p.c1_f
    omega = math.sqrt((k ** 2 * tau ** 2 + math.sqrt(k ** 4 * tau ** 4 + 4 * k ** 2)) / 2)
    return omega / (2 * math.pi), math.degrees(math.atan(omega * tau))


@pytest.mark.parametrize("band, code, ratio", [(5, 32, 16), (5, 64, 16), (1, 32, 8)])
def test_type_two_loop_against_hand_figures(band, code, ratio):
    p = textbook()
    vctrl, kvco = loop.lock_point(p, band, ratio)
    assert kvco == pytest.approx(10e9, rel=1e-6)
    fc, pm = loop.crossover(loop.open_loop(p, band, ratio, code))
    fc_hand, pm_hand = hand_crossover(p, p.pump_current(code), kvco, ratio)

    # Sampling at 400 MHz costs about pi fc / fref of margin (half a degree here).
    assert fc == pytest.approx(fc_hand, rel=0.01)
    assert pm == pytest.approx(pm_hand - math.degrees(math.pi * fc / p.fref), abs=0.5)


def test_hand_figures_of_the_textbook_loop():
    p = textbook()
    fc, pm = hand_crossover(p, p.pump_current(32), 10e9, 16)
    assert fc == pytest.approx(1.0e6, rel=0.02)
    assert pm == pytest.approx(60, abs=1)


def test_lock_point_of_a_linear_band():
    p = textbook()
    vctrl, kvco = loop.lock_point(p, 2, 16)
    assert vctrl == pytest.approx(0.1 + (6.4e9 - 3e9) / 10e9)
    with pytest.raises(ValueError, match="never reaches"):
        loop.lock_point(p, 7, 8)


def test_zoh_reads_less_margin_than_the_charge_pulse():
    p = CornerParameters.load(CASES / "parameters_tt.json")
    _, pm_impulse = loop.crossover(loop.open_loop(p, 5, 16, 23))
    _, pm_zoh = loop.crossover(loop.open_loop(p, 5, 16, 23, method="zoh"))
    assert 3 < pm_impulse - pm_zoh < 9


def test_trimmed_at_tt():
    p = CornerParameters.load(CASES / "parameters_tt.json")
    result = loop.trimmed(p, 16)
    assert (result["band"], result["code"]) == (5, 23)
    assert result["kvco"] == pytest.approx(27e9, rel=1e-3)
    assert result["fc_hz"] == pytest.approx(16e6, rel=0.05)
    assert result["pm_deg"] > 60


def test_design_trim_constant_near_the_hand_figure():
    p = CornerParameters.load(CASES / "parameters_tt.json")
    assert 300 <= loop.design_trim_constant(p, log=None) <= 312


def test_covered_bands_take_the_neighbour_near_a_tie():
    assert loop.covered_bands({4: 28, 5: 31, 6: 35}) == [5, 6]
    assert loop.covered_bands({4: 28, 5: 30, 6: 37}) == [5]
    assert loop.covered_bands({2: 29, 3: 33, 4: 38}) == [3, 2]
    assert loop.covered_bands({2: 27, 3: 33, 4: 38}) == [3]
    assert loop.covered_bands({3: 28, 4: 32, 5: 36}) == [4]
    assert loop.covered_bands({7: 30}) == [7]


def test_bandwidth_rows_cover_every_ratio():
    p = CornerParameters.load(CASES / "parameters_tt.json")
    lines = []
    rows = loop.bandwidth_rows(p, log=lines.append)
    assert sorted(rows["per_ratio"]) == [8, 10, 12, 14, 16]
    assert 12 < rows["bw_min_mhz"] <= rows["bw_max_mhz"] < 20
    assert rows["pm_min_deg"] > 55
    assert len(lines) == sum(len(r) for r in rows["per_ratio"].values())
    assert all(" = " not in line for line in lines)
