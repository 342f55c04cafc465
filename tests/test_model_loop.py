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


def test_held_rows_at_the_trimmed_code_match_the_trim():
    p = CornerParameters.load(CASES / "parameters_tt.json")
    trimmed = loop.bandwidth_rows(p, log=None)
    picks = {ratio: [(row["band"], row["code"]) for row in rows] for ratio, rows in trimmed["per_ratio"].items()}
    held = loop.held_rows(p, picks, log=None)
    assert held["bw_min_mhz"] == pytest.approx(trimmed["bw_min_mhz"], rel=1e-9)
    assert held["bw_max_mhz"] == pytest.approx(trimmed["bw_max_mhz"], rel=1e-9)
    assert held["pm_min_deg"] == pytest.approx(trimmed["pm_min_deg"], rel=1e-9)


def test_held_rows_follow_the_held_code_of_a_textbook_loop():
    p = textbook()
    lines = []
    held = loop.held_rows(p, {16: [(5, 32)], 8: [(1, 64)]}, log=lines.append, label="hot, calibrated cold")
    for ratio, band, code in ((16, 5, 32), (8, 1, 64)):
        fc_hand, pm_hand = hand_crossover(p, p.pump_current(code), 10e9, ratio)
        row = held["per_ratio"][ratio][0]
        assert row["fc_hz"] == pytest.approx(fc_hand, rel=0.05) and row["code"] == code
    # N = 8 with code 64 has four times the gain of N = 16 with code 32
    high = held["per_ratio"][8][0]["fc_hz"]
    low = held["per_ratio"][16][0]["fc_hz"]
    assert high / low == pytest.approx(hand_crossover(p, p.pump_current(64), 10e9, 8)[0]
                                       / hand_crossover(p, p.pump_current(32), 10e9, 16)[0], rel=0.05)
    assert high / low > 2.5
    assert held["bw_max_mhz"] == pytest.approx(high / 1e6) and held["bw_min_mhz"] == pytest.approx(low / 1e6)
    assert all("hot, calibrated cold" in line and "code" in line for line in lines)

    # with the codes the other way round the most comes from N = 16
    swapped = loop.held_rows(p, {16: [(5, 127)], 8: [(1, 16)]}, log=None)
    assert swapped["bw_max_mhz"] == pytest.approx(swapped["per_ratio"][16][0]["fc_hz"] / 1e6)
    assert swapped["bw_min_mhz"] == pytest.approx(swapped["per_ratio"][8][0]["fc_hz"] / 1e6)
    assert swapped["bw_max_mhz"] > 2 * swapped["bw_min_mhz"]


def test_held_rows_leave_out_a_neighbour_that_cannot_lock_but_not_the_pick():
    p = textbook()
    # band 0 spans 1 to 6 GHz, so it never reaches 6.4 GHz at N = 16
    held = loop.held_rows(p, {16: [(5, 64), (0, 64)]}, log=None)
    assert [row["band"] for row in held["per_ratio"][16]] == [5]
    with pytest.raises(ValueError):
        loop.held_rows(p, {16: [(0, 64), (5, 64)]}, log=None)
    with pytest.raises(ValueError):
        loop.held_rows(p, {}, log=None)
