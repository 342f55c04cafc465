import dataclasses
import importlib.util
from pathlib import Path

import pytest

from gyrel.drift import COLD_C, HOT_C, BandDrift, DriftPlant, LinearRamp
from gyrel.parameters import CornerParameters
from gyrel.plant import Controls, Plant

CASES = Path(__file__).parent / "cases"
SPEC = importlib.util.spec_from_file_location("parameters_ff_ends", CASES / "parameters_ff_ends.py")
ends = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(ends)

HALFWAY_C = (COLD_C + HOT_C) / 2
QUARTER_C = COLD_C + (HOT_C - COLD_C) / 4
CONTROLS = Controls(band=5, icp=18, divsel=4, hold=False, presel=1, en=True, cp_en=True)


@pytest.fixture(scope="module")
def cold():
    return CornerParameters.load(CASES / "parameters_ff_cold.json")


@pytest.fixture(scope="module")
def hot():
    return CornerParameters.load(CASES / "parameters_ff_hot.json")


@pytest.fixture(scope="module")
def drift(cold, hot):
    return BandDrift(cold, hot)


def test_each_end_is_its_own_curve(drift, cold, hot):
    for band in range(8):
        for vctrl in (0.25, 0.2875, 0.33, 0.45):
            assert drift.frequency(band, vctrl, COLD_C) == cold.frequency(band, vctrl)
            assert drift.frequency(band, vctrl, HOT_C) == hot.frequency(band, vctrl)


def test_halfway_and_a_quarter_of_the_way(drift, cold, hot):
    for band in range(8):
        for vctrl in cold.band_vctrl_v[band] + [0.3175, 0.41]:
            f_cold, f_hot = cold.frequency(band, vctrl), hot.frequency(band, vctrl)
            assert drift.frequency(band, vctrl, HALFWAY_C) == pytest.approx((f_cold + f_hot) / 2, rel=1e-12)
            assert drift.frequency(band, vctrl, QUARTER_C) == pytest.approx(0.75 * f_cold + 0.25 * f_hot, rel=1e-12)

    # the ends differ enough that a swapped weight shows
    assert abs(hot.frequency(5, 0.45) / cold.frequency(5, 0.45) - 1) > 0.1


def test_unknown_band_and_temperature_fail(drift):
    with pytest.raises(ValueError, match="band 8"):
        drift.frequency(8, 0.35, 25.0)
    with pytest.raises(ValueError, match="outside"):
        drift.frequency(3, 0.35, 126.0)
    with pytest.raises(ValueError, match="outside"):
        drift.weight(-41.0)


def test_mismatched_ends_fail(cold, hot):
    with pytest.raises(ValueError, match="corners ff and tt"):
        BandDrift(cold, dataclasses.replace(hot, corner="tt"))
    with pytest.raises(ValueError, match="vdd"):
        BandDrift(cold, dataclasses.replace(hot, vdd=0.7))

    points = {band: list(values) for band, values in hot.band_vctrl_v.items()}
    points[2] = [0.25, 0.3, 0.35, 0.4, 0.46]
    with pytest.raises(ValueError, match="band 2 is read"):
        BandDrift(cold, dataclasses.replace(hot, band_vctrl_v=points))

    few = {name: {band: getattr(hot, name)[band] for band in range(7)}
           for name in ("band_vctrl_v", "band_frequency_hz", "band_vreg_v", "regulator_num", "regulator_den")}
    with pytest.raises(ValueError, match="bands"):
        BandDrift(cold, dataclasses.replace(hot, **few))
    with pytest.raises(ValueError, match="cold end"):
        BandDrift(cold, hot, cold_c=125.0, hot_c=-40.0)


def test_linear_ramp():
    ramp = LinearRamp(125.0, -40.0, 100, 4000)
    assert ramp(0) == ramp(100) == 125.0
    assert ramp(2100) == pytest.approx(42.5)
    assert ramp(1100) == pytest.approx(83.75)
    assert ramp(4100) == ramp(9000) == -40.0
    with pytest.raises(ValueError, match="positive"):
        LinearRamp(-40.0, 125.0, 0, 0)


@pytest.mark.parametrize("end", ["cold", "hot"])
def test_plant_at_an_end_runs_as_that_end(drift, cold, hot, end):
    parameters, temp_c = (cold, COLD_C) if end == "cold" else (hot, HOT_C)
    plain = Plant(parameters, vctrl=0.34)
    drifting = DriftPlant(drift, temp_c, vctrl=0.34)
    for _ in range(60):
        assert drifting.step(CONTROLS) == pytest.approx(plain.step(CONTROLS), abs=1e-16)
    assert drifting.vctrl == pytest.approx(plain.vctrl, abs=1e-12)
    assert drifting.frequency_hz == pytest.approx(plain.frequency_hz, rel=1e-12)


def test_pump_and_presets_move_with_temperature(cold, hot):
    # a hot end with a pump 1.7 times as strong and a high preset 50 mV higher, as a PTAT reference gives
    hotter = dataclasses.replace(hot, pump_codes=cold.pump_codes,
                                 pump_currents_a=[1.7 * amps for amps in cold.pump_currents_a],
                                 preset_v=[*cold.preset_v[:2], cold.preset_v[2] + 0.05])
    drift = BandDrift(cold, hotter)
    for temp_c, weight in ((COLD_C, 0.0), (QUARTER_C, 0.25), (HOT_C, 1.0)):
        plant = DriftPlant(drift, temp_c)
        assert plant.pump_current(18) == pytest.approx((1 + 0.7 * weight) * cold.pump_current(18), rel=1e-12)
        assert plant.preset_v(2) == pytest.approx(cold.preset_v[2] + 0.05 * weight, abs=1e-12)
        assert plant.preset_v(0) == pytest.approx(cold.preset_v[0], abs=1e-12)

    # at the hot end it pumps and presets as the hot set alone
    plain = Plant(hotter, vctrl=0.34)
    drifting = DriftPlant(drift, HOT_C, vctrl=0.34)
    held = dataclasses.replace(CONTROLS, hold=True, cp_en=False, presel=2)
    for controls in [CONTROLS] * 30 + [held] * 30:
        assert drifting.step(controls) == pytest.approx(plain.step(controls), abs=1e-16)
    assert drifting.vctrl == pytest.approx(plain.vctrl, abs=1e-12)


def test_plant_follows_its_ramp(drift, cold, hot):
    plant = DriftPlant(drift, LinearRamp(COLD_C, HOT_C, 0, 10), vctrl=0.35)
    hold = dataclasses.replace(CONTROLS, hold=True, cp_en=False)
    for _ in range(5):
        plant.step(hold)
    assert plant.temp_c == HALFWAY_C
    plant.step(hold)
    vreg = plant.vreg
    expected = 0.5 * cold.frequency(5, vreg) + 0.5 * hot.frequency(5, vreg)
    assert plant.frequency_hz == pytest.approx(expected, rel=1e-9)


# the generated ends

def test_generated_ends_take_the_measured_pump_and_presets(cold, hot):
    base = CornerParameters.load(CASES / "parameters_ff.json")
    for end, temp_c in ((cold, -40), (hot, 125)):
        assert end.preset_v[:2] == pytest.approx([base.preset_v[0], 0.333375], abs=1e-9)
        assert end.note.startswith("Generated by tests/cases/parameters_ff_ends.py")
        assert f"at {temp_c} C" in end.note and "0958b79" in end.note
        for name in ("corner", "vdd", "r_ohm", "c1_f", "c2_f", "regulator_den"):
            assert getattr(end, name) == getattr(base, name)
        assert end.trim_constant == 280 and end.band_vreg_v is not None
    # the PTAT reference and span: the pump 0.58 times as strong and the span 0.58 times as wide cold
    assert cold.pump_current(25) / hot.pump_current(25) == pytest.approx(0.58, abs=0.01)
    spans = [end.preset_v[2] - end.preset_v[0] for end in (cold, hot)]
    assert spans[0] / spans[1] == pytest.approx(0.58, abs=0.01)


def test_pump_line_carries_the_measured_codes_to_both_ends(cold):
    # 0.5 uA a code measured at codes 20 and 40 with 1 uA of offset: 1 uA at 0 and 64.5 uA at 127
    measured = dataclasses.replace(cold, pump_codes=[20, 40], pump_currents_a=[11e-6, 21e-6])
    codes, amps = ends.pump_line(measured)
    assert codes == [0, 20, 40, 127]
    assert amps == pytest.approx([1e-6, 11e-6, 21e-6, 64.5e-6])
    # falling the other way, the line stops at zero
    falling = dataclasses.replace(cold, pump_codes=[20, 40], pump_currents_a=[21e-6, 11e-6])
    assert ends.pump_line(falling)[1][-1] == 0.0
    with pytest.raises(ValueError, match="at least two"):
        ends.pump_line(dataclasses.replace(cold, pump_codes=[20], pump_currents_a=[11e-6]))


def test_end_parameters_take_pump_presets_and_constant_from_the_measured_set(cold):
    base = CornerParameters.load(CASES / "parameters_ff.json")
    curves = {band: [(0.25, 2e9 + band * 1e8, 0.31), (0.45, 4e9 + band * 1e8, 0.56)] for band in range(8)}
    measured = dataclasses.replace(cold, pump_codes=[20, 40], pump_currents_a=[11e-6, 21e-6],
                                   preset_v=[0.2835, 0.333375, 0.3775], trim_constant=280)
    end = ends.end_parameters(base, curves, measured, -40, "a test")
    assert end.preset_v == [0.2835, 0.333375, 0.3775] and end.trim_constant == 280
    assert end.pump_current(30) == pytest.approx(16e-6)
    assert (end.r_ohm, end.regulator_den) == (base.r_ohm, base.regulator_den)
    assert end.frequency(3, 0.45) == pytest.approx(4.3e9)
    with pytest.raises(ValueError, match="not ff"):
        ends.end_parameters(base, curves, dataclasses.replace(measured, corner="tt"), -40, "a test")


ROWS = """corner,temp_c,run_temp_c,band,vctrl_v,frequency_ghz,vreg_v,ring_ma,divider_ok
{rows}"""


def tuning_file(tmp_path, rows):
    path = tmp_path / "tuning.csv"
    path.write_text(ROWS.format(rows="\n".join(rows)) + "\n")
    return path


def run_rows(temp_c=125, run_temp_c=125):
    return [f"ff,{temp_c},{run_temp_c},{band},{vctrl:.4f},{2 + band + 10 * vctrl:.5f},{1.25 * vctrl:.5f},1,1"
            for band in range(8) for vctrl in (0.35, 0.25)]


def test_tuning_rows_of_the_run_temperature(tmp_path):
    path = tuning_file(tmp_path, run_rows() + ["ff,-40,125,5,0.2500,9.99999,0.31,1,1"])
    curves = ends.band_curves(path)
    assert curves[5] == [(0.25, 9.5e9, 0.3125), (0.35, 10.5e9, 0.4375)]
    assert sorted(curves) == list(range(8))


def test_garbled_or_short_tuning_file_fails(tmp_path):
    with pytest.raises(ValueError, match="no rows"):
        ends.band_curves(tuning_file(tmp_path, []))
    with pytest.raises(ValueError, match="not 0 to 7"):
        ends.band_curves(tuning_file(tmp_path, run_rows()[:-2]))
    with pytest.raises(ValueError, match="not 0 to 7"):
        ends.band_curves(tuning_file(tmp_path, run_rows(temp_c=-40)))
    with pytest.raises(ValueError, match="garbled"):
        ends.band_curves(tuning_file(tmp_path, run_rows() + ["ff,125,125,3,0.3000,fast,0.37,1,1"]))
    with pytest.raises(FileNotFoundError):
        ends.band_curves(tmp_path / "missing.csv")
