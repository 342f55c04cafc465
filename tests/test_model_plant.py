import dataclasses
import math
from pathlib import Path

import pytest
from scipy.optimize import brentq

from gyrel import rules
from gyrel.parameters import CornerParameters
from gyrel.plant import Controls, Plant

CASES = Path(__file__).parent / "cases"
PERIOD = 2.5e-9


@pytest.fixture(scope="module")
def tt():
    return CornerParameters.load(CASES / "parameters_tt.json")


def vctrl_for(p, band, frequency):
    return brentq(lambda v: p.frequency(band, v) - frequency, p.band_vctrl_v[band][0], p.band_vctrl_v[band][-1])


def run_controls(**changes):
    settings = dict(band=5, icp=23, divsel=4, hold=False, presel=1, en=True, cp_en=True)
    settings.update(changes)
    return Controls(**settings)


def phase_errors(plant, controls, periods):
    errors = []
    for _ in range(periods):
        edges = plant.step(controls)
        if edges:
            late = edges[0] if edges[0] < PERIOD / 2 else edges[0] - PERIOD
            errors.append(late)
    return errors


def test_locks_a_one_percent_frequency_step(tt):
    start = vctrl_for(tt, 5, 6.4e9 / 1.01)
    plant = Plant(tt, vctrl=start)
    errors = phase_errors(plant, run_controls(), 400)

    # the ring starts slow, so fdiv falls behind and the pump pushes vctrl up
    assert errors[5] > 20e-12
    assert max(abs(e) for e in errors[-20:]) < 10e-12
    assert plant.vctrl > start
    assert plant.frequency_hz == pytest.approx(6.4e9, rel=1e-4)


def test_late_fdiv_raises_vctrl_and_early_fdiv_lowers_it(tt):
    lock = vctrl_for(tt, 5, 6.4e9)

    late = Plant(tt, vctrl=lock, phase_s=50e-12)
    edges = late.step(run_controls())
    assert edges == [pytest.approx(50e-12, abs=0.05e-12)]
    assert late.vctrl > lock

    # The dn pulse slows the ring inside the same period. Its proportional step is
    # Kvco Q R C1 / (C1 + C2) / N periods of fdiv, about 12.6 ps.
    early = Plant(tt, vctrl=lock, phase_s=-50e-12)
    edges = early.step(run_controls())
    assert len(edges) == 1
    assert 5e-12 < edges[0] - (PERIOD - 50e-12) < 13e-12
    assert early.vctrl < lock

    # charge of one 50 ps pulse on C1 + C2 after redistribution
    charge = tt.pump_current(23) * 50e-12
    for _ in range(60):
        late.step(run_controls(cp_en=False))
    assert late.vctrl - lock == pytest.approx(charge / (tt.c1_f + tt.c2_f), rel=0.02)


def test_in_phase_lock_is_quiet(tt):
    lock = vctrl_for(tt, 5, 6.4e9)
    plant = Plant(tt, vctrl=lock)
    for _ in range(50):
        edges = plant.step(run_controls())
        assert len(edges) == 1
        assert edges[0] == pytest.approx(0, abs=0.01e-12)
    assert plant.vctrl == pytest.approx(lock, abs=1e-9)


def test_hold_settles_to_the_preset(tt):
    plant = Plant(tt, vctrl=0.40)
    controls = run_controls(hold=True, presel=0, cp_en=False)
    for _ in range(8):
        plant.step(controls)
    expected = tt.preset_v[0] + (0.40 - tt.preset_v[0]) * math.exp(-8 * PERIOD / tt.preset_tau_s)
    assert plant.vctrl == pytest.approx(expected, abs=1e-6)
    assert plant.vc1 == pytest.approx(expected, abs=1e-6)


def test_hold_settles_to_the_ladder_code(tt):
    # codes 0, 30 and 63 sit at 34, 50.2 and 68 % of vdd
    for code, fraction in ((0, 0.34), (30, 0.34 + 0.34 * 30 / 63), (63, 0.68)):
        plant = Plant(tt, vctrl=0.30)
        controls = run_controls(hold=True, presel=3, pre=code, cp_en=False)
        for _ in range(8):
            plant.step(controls)
        target = fraction * tt.vdd
        expected = target + (0.30 - target) * math.exp(-8 * PERIOD / tt.preset_tau_s)
        assert plant.vctrl == pytest.approx(expected, abs=1e-6)
        assert plant.vc1 == pytest.approx(expected, abs=1e-6)


def test_ladder_code_moves_vpre_only_on_presel_3(tt):
    settled = 1 - math.exp(-8 * PERIOD / tt.preset_tau_s)
    low, high = Plant(tt, vctrl=0.30), Plant(tt, vctrl=0.30)
    for _ in range(8):
        low.step(run_controls(hold=True, presel=3, pre=10, cp_en=False))
        high.step(run_controls(hold=True, presel=3, pre=50, cp_en=False))
    assert high.vctrl - low.vctrl == pytest.approx(tt.vdd * 0.34 * 40 / 63 * settled, abs=1e-6)

    middle = Plant(tt, vctrl=0.30)
    for _ in range(8):
        middle.step(run_controls(hold=True, presel=1, pre=50, cp_en=False))
    assert middle.vctrl == pytest.approx(0.30 + (tt.preset_v[1] - 0.30) * settled, abs=1e-6)


def test_edge_count_matches_the_band_count_rule(tt):
    for band in (0, 5, 7):
        plant = Plant(tt)
        controls = run_controls(band=band, hold=True, cp_en=False, divsel=0)
        for _ in range(4):
            plant.step(controls)
        counted = sum(len(plant.step(controls)) for _ in range(32))
        expected = 32 * tt.frequency(band, tt.preset_v[1]) / (8 * tt.fref)
        assert abs(counted - expected) <= 1
        assert abs(counted - rules.band_count(tt.frequency(band, tt.preset_v[1]), 8, tt.fref)) <= 1


def test_edges_are_ascending_inside_the_period(tt):
    plant = Plant(tt)
    controls = run_controls(band=7, divsel=0, hold=True, cp_en=False)
    for _ in range(20):
        edges = plant.step(controls)
        assert edges == sorted(edges)
        assert all(0 <= e < PERIOD for e in edges)
        assert len(edges) in (2, 3)


def test_ring_off_while_disabled(tt):
    plant = Plant(tt, vctrl=0.40)
    for _ in range(10):
        assert plant.step(run_controls(en=False)) == []
    assert plant.frequency_hz == 0
    assert plant.vctrl < 0.40


def test_pfd_released_after_the_reference_edge_sees_fdiv_first(tt):
    # fdiv 20 ps ahead of the reference when cp_en rises: a 20 ps dn pulse, not a period of up
    lock = vctrl_for(tt, 5, 6.4e9)
    held_at_lock = dataclasses.replace(tt, preset_v=[tt.preset_v[0], lock, tt.preset_v[2]])
    plant = Plant(held_at_lock, vctrl=lock, phase_s=-20e-12)
    for _ in range(4):
        plant.step(run_controls(hold=True, presel=1, cp_en=False))
    held = plant.vctrl
    plant.step(run_controls())
    assert -5e-3 < plant.vctrl - held < 0


def test_pump_stays_off_during_hold(tt):
    lock = vctrl_for(tt, 5, 6.4e9)
    plant = Plant(tt, vctrl=lock, phase_s=200e-12)
    plant.step(run_controls(hold=True, presel=1, cp_en=True))
    drift = tt.preset_v[1] + (lock - tt.preset_v[1]) * math.exp(-PERIOD / tt.preset_tau_s)
    assert plant.vctrl == pytest.approx(drift, abs=1e-6)


def test_controls_out_of_range_fail(tt):
    plant = Plant(tt)
    with pytest.raises(ValueError):
        plant.step(run_controls(band=8))
    with pytest.raises(ValueError):
        plant.step(run_controls(divsel=5))
    with pytest.raises(ValueError):
        plant.step(run_controls(presel=4))
    with pytest.raises(ValueError):
        plant.step(run_controls(presel=3, pre=64))
    with pytest.raises(ValueError):
        plant.step(run_controls(presel=3, pre=-1))


def test_plant_runs_on_the_measured_bands_alone():
    parameters = CornerParameters.load(CASES / "parameters_tt.json")
    chosen = {name: {5: getattr(parameters, name)[5]} for name in
              ("band_vctrl_v", "band_frequency_hz", "regulator_num", "regulator_den")}
    subset = dataclasses.replace(parameters, **chosen)
    plant = Plant(subset, vctrl=0.36)
    controls = Controls(band=5, icp=23, divsel=4, hold=False, presel=1, en=True, cp_en=True)
    assert len(plant.step(controls)) >= 1
    with pytest.raises(ValueError):
        plant.step(dataclasses.replace(controls, band=4))
