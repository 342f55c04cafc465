import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import loop_gain  # noqa: E402
from bench import SimulationFailed  # noqa: E402
from gyrel import loop, rules  # noqa: E402
from gyrel.parameters import CornerParameters  # noqa: E402

CASES = Path(__file__).parent / "cases"


def test_trim_constant_from_the_logic(tmp_path):
    rtl = tmp_path / "gyrel_ctrl.sv"
    rtl.write_text("module m;\n  localparam logic [11:0] TRIM_CONSTANT = 12'd309;\nendmodule\n")
    assert loop_gain.rtl_trim_constant(rtl) == 309
    rtl.write_text("module m;\n  localparam logic [11:0] TRIM_CONST = 12'd309;\nendmodule\n")
    with pytest.raises(SimulationFailed):
        loop_gain.rtl_trim_constant(rtl)
    rtl.write_text("  localparam logic [11:0] TRIM_CONSTANT = 12'd309;\n  localparam logic [11:0] TRIM_CONSTANT = 12'd310;\n")
    with pytest.raises(SimulationFailed):
        loop_gain.rtl_trim_constant(rtl)


def test_halfway_points_rise_between_the_presets():
    points = loop_gain.halfway_points([0.27, 0.35, 0.43], {5: [], 0: []})
    assert [band for band, _ in points] == [0, 5, 0, 5]
    assert [volts for _, volts in points] == pytest.approx([0.31, 0.31, 0.39, 0.39])


def test_slope_gain_of_a_known_quadratic():
    def frequency(v):
        return 5e9 + 20e9 * (v - 0.35) + 30e9 * (v - 0.35) ** 2
    curve = [{"vctrl": v, "frequency": frequency(v)} for v in (0.27, 0.35, 0.43)]
    vctrl, gain = loop_gain.slope_gain(curve, frequency(0.38))
    assert vctrl == pytest.approx(0.38, abs=1e-9)
    assert gain == pytest.approx(20e9 + 60e9 * 0.03, rel=1e-6)
    with pytest.raises(SimulationFailed):
        loop_gain.slope_gain(curve, 1e9)


# bands 3.2 GHz times 1.13 a band at the middle preset, 2.5 times the fraction of a volt off it
MIDDLE = 0.3175


def ring(band, vctrl):
    return 3.2e9 * 1.13 ** band * (1 + 2.5 * (vctrl - MIDDLE))


def fake_ring(monkeypatch, missing=()):
    runs = []

    def oscillator_run(setup, name, points):
        runs.append((name, list(points)))
        return name, points

    def read_oscillator(setup, name, points):
        return [{"band": band, "vctrl": vctrl, "frequency": ring(band, vctrl), "vreg": 1.25 * vctrl, "ring_amps": 1e-3}
                for band, vctrl in points if band not in missing]

    monkeypatch.setattr(loop_gain.blocks, "oscillator_run", oscillator_run)
    monkeypatch.setattr(loop_gain.blocks, "read_oscillator", read_oscillator)
    monkeypatch.setattr(loop_gain, "rtl_trim_constant", lambda: 309)
    return runs


def test_choose_picks_as_the_logic_counts(monkeypatch):
    runs = fake_ring(monkeypatch)
    plan, figures = loop_gain.choose({"vdd": 0.70, "temp": 25.0, "preset_steps": {25.0: (5e-9, 0.43)}}, (16, 8))
    # N = 8: band 0 counts exactly 32; gain counts 141 and 205, code 309 * 8 / 64 = 38.6
    assert plan[8]["band"] == 0 and plan[8]["dcount"] == 64 and plan[8]["code"] == 39
    # N = 16: band 6 counts 33 and band 5 29, so 6; gain counts 293 and 426, code 309 * 16 / 133 = 37.2
    assert plan[16]["band"] == 6 and plan[16]["dcount"] == 133 and plan[16]["code"] == 37
    assert plan[16]["neighbours"] == [] and plan[16]["counts"][5] == 29
    assert [point["vctrl"] for point in plan[16]["curve"]] == pytest.approx([0.27, MIDDLE, 0.43])
    assert figures["n16_icp_code"] == 37 and figures["band6_ghz"] == pytest.approx(ring(6, MIDDLE) / 1e9)
    # every band at the middle preset, then the picked bands alone at the low and high presets and at
    # the ladder's gain code, 0.7 (0.34 + 0.34 51 / 63) = 0.430667 V
    assert [name for name, _ in runs] == ["bands", "trim"]
    assert sorted((band, round(v, 6)) for band, v in runs[1][1]) == [
        (0, 0.27), (0, 0.43), (0, 0.430667), (6, 0.27), (6, 0.43), (6, 0.430667)]


def test_choose_predicts_the_preset_code(monkeypatch):
    fake_ring(monkeypatch)
    plan, figures = loop_gain.choose({"vdd": 0.70, "temp": 25.0, "preset_steps": {25.0: (5e-9, 0.43)}}, (16, 8), neighbours=True)
    # N = 8: 478 + (160 - 141) 2711 / 64 = 1282 sixty-fourths, code 20 at 313.6 mV, one code under the lock
    assert plan[8]["preset"] == 20 and figures["n8_preset_code"] == 20
    # N = 16: 478 + (320 - 293) 2711 / 133 = 1028 sixty-fourths, code 16
    assert plan[16]["preset"] == 16
    low, _, ladder = rules.gain_counts(ring(5, 0.27), ring(5, 0.43),
                                       ring(5, 0.70 * rules.ladder_fraction(rules.GAIN_LADDER_CODE)), 400e6)
    assert plan[16]["neighbours"][0]["preset"] == rules.predicted_preset(low, ladder, 16)


def test_choose_with_neighbours_adds_the_band_across_the_target(monkeypatch):
    runs = fake_ring(monkeypatch)
    plan, _ = loop_gain.choose({"vdd": 0.70, "temp": 25.0, "preset_steps": {25.0: (5e-9, 0.43)}}, (16, 8), neighbours=True)
    # band 5's 29 and band 6's 33 have their midpoint within one count of 32
    assert [entry["band"] for entry in plan[16]["neighbours"]] == [5]
    assert plan[16]["neighbours"][0]["code"] == 42
    assert plan[8]["neighbours"] == []
    assert sorted({band for band, _ in runs[1][1]}) == [0, 5, 6]


def test_choose_fails_without_a_band_read(monkeypatch):
    fake_ring(monkeypatch, missing=(6,))
    with pytest.raises(KeyError):
        loop_gain.choose({"vdd": 0.70, "temp": 25.0, "preset_steps": {25.0: (5e-9, 0.43)}}, (16,))


# the rows from the picked bands alone

def test_rows_from_given_counts_match_each_band(monkeypatch):
    parameters = CornerParameters.load(CASES / "loop_parameters_tt.json")
    counts = {16: {4: 27, 5: 31, 6: 36}, 8: {0: 32, 1: 36}}
    rows = loop.bandwidth_rows(parameters, log=None, counts=counts)
    own = {ratio: loop.loop_in_band(parameters, band, ratio) for ratio, band in ((16, 5), (8, 0))}
    assert sorted(rows["per_ratio"]) == [8, 16]
    assert [row["band"] for row in rows["per_ratio"][16]] == [5]
    fc = [own[ratio]["fc_hz"] / 1e6 for ratio in (8, 16)]
    assert fc[0] != pytest.approx(fc[1], rel=1e-3)
    assert rows["bw_min_mhz"] == pytest.approx(min(fc)) and rows["bw_max_mhz"] == pytest.approx(max(fc))
    assert rows["pm_min_deg"] == pytest.approx(min(own[ratio]["pm_deg"] for ratio in (8, 16)))
    again = loop.bandwidth_rows(parameters, log=None, counts=dict(reversed(counts.items())))
    assert {name: again[name] for name in ("bw_min_mhz", "bw_max_mhz", "pm_min_deg")} == pytest.approx(
        {name: rows[name] for name in ("bw_min_mhz", "bw_max_mhz", "pm_min_deg")})


def test_rows_fail_on_a_picked_band_not_measured():
    parameters = CornerParameters.load(CASES / "loop_parameters_tt.json")
    with pytest.raises(KeyError):
        loop.bandwidth_rows(parameters, log=None, counts={16: {5: 29, 6: 33}})


@pytest.mark.parametrize("order", [(8, 16), (16, 8)])
def test_row_figures_keep_the_picked_band(order):
    made = {8: [dict(band=0, code=20, fc_hz=16.0e6, pm_deg=65.9)],
            16: [dict(band=5, code=23, fc_hz=16.5e6, pm_deg=65.7), dict(band=6, code=20, fc_hz=17.1e6, pm_deg=64.0)]}
    rows = dict(bw_min_mhz=16.0, bw_max_mhz=17.1, pm_min_deg=64.0, per_ratio={ratio: made[ratio] for ratio in order})
    figures = loop_gain.row_figures(rows)
    assert figures["pm_min_deg"] == 64.0 and figures["bw_max_mhz"] == 17.1
    assert (figures["n16_band"], figures["n16_code"], figures["n16_bands_covered"]) == (5, 23, 2)
    assert figures["n16_fc_mhz"] == pytest.approx(16.5) and figures["n8_pm_deg"] == pytest.approx(65.9)


def test_row_figures_refuse_a_ratio_without_a_band():
    with pytest.raises(IndexError):
        loop_gain.row_figures(dict(bw_min_mhz=16.0, bw_max_mhz=16.0, pm_min_deg=65.0, per_ratio={8: []}))



def fake_blocks(monkeypatch):
    """Pump, regulator, preset and PFD runs that return fixed values; the regulator's points are kept."""
    read = []

    def pump_current_runs(setup, vctrl, codes):
        return [(code, f"pump_{code}") for code in codes], (0.5e-9, 1.5e-9), (2.0e-9, 3.0e-9), 3.2e-9

    def read_pump(plot, up, down):
        code = int(plot.removeprefix("pump_"))
        return code * 0.7e-6, code * 0.69e-6, 0.4

    def regulator_ac(setup, operating, loads):
        read.extend(operating)
        return np.logspace(6, 10, 5), [np.ones(5)] * len(operating)

    monkeypatch.setattr(loop_gain.measure, "filter_values", lambda text, scales: (3800.0, 9.4e-12, 0.33e-12))
    monkeypatch.setattr(loop_gain.blocks, "pump_current_runs", pump_current_runs)
    monkeypatch.setattr(loop_gain.blocks, "read_pump", read_pump)
    monkeypatch.setattr(loop_gain, "start", lambda setup, name, text: text)
    monkeypatch.setattr(loop_gain, "finish", lambda setup, run, tstop: run)
    monkeypatch.setattr(loop_gain.noise_runs, "held_ring_run", lambda setup, operating: [{"conductance": 5e-3}] * len(operating))
    monkeypatch.setattr(loop_gain.noise_runs, "ring_capacitance", lambda setup, operating: [0.12e-12] * len(operating))
    monkeypatch.setattr(loop_gain.blocks, "regulator_ac", regulator_ac)
    monkeypatch.setattr(loop_gain.blocks, "fit_regulator", lambda frequency, response: ([1.0], [0.2e-9, 1.0], 0.0))
    monkeypatch.setattr(loop_gain.blocks, "preset_run", lambda setup: (5e-9, 0.43))
    monkeypatch.setattr(loop_gain.blocks, "pfd_run", lambda setup: (36e-12, [36e-12, 86e-12]))
    return read


def test_parameters_hold_the_picked_bands_and_their_neighbours(monkeypatch, tmp_path):
    fake_ring(monkeypatch)
    regulated = fake_blocks(monkeypatch)
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* filter values come from the fake\n")
    setup = {"vdd": 0.70, "temp": 25.0, "preset_steps": {25.0: (5e-9, 0.43)}, "name": "tt", "netlist": netlist, "res_scale": 1.0, "cap_scale": 1.0, "wire_scale": 1.0}
    plan, _ = loop_gain.choose(setup, (16, 8), neighbours=True)
    parameters, pump = loop_gain.model_parameters(setup, plan)

    assert parameters.pump_codes == [37, 39, 42] and pump[42] == pytest.approx((42 * 0.7e-6, 42 * 0.69e-6))
    assert sorted(parameters.band_vctrl_v) == [0, 5, 6]
    assert parameters.band_vctrl_v[6] == pytest.approx([0.27, 0.29375, MIDDLE, 0.37375, 0.43])
    # the picked bands' regulators at their own lock points first, then band 5 at its lock as N = 16's neighbour
    assert [point["band"] for point in regulated] == [6, 0, 5]
    locks = [MIDDLE + (6.4e9 / ring(6, MIDDLE) - 1) / 2.5, MIDDLE, MIDDLE + (6.4e9 / ring(5, MIDDLE) - 1) / 2.5]
    assert [point["vctrl"] for point in regulated] == pytest.approx(locks, abs=1e-6)

    rows = loop.bandwidth_rows(parameters, log=None, counts={ratio: entry["counts"] for ratio, entry in plan.items()})
    assert [row["band"] for row in rows["per_ratio"][16]] == [6, 5]
    assert [row["code"] for row in rows["per_ratio"][16]] == [37, 42] and rows["per_ratio"][8][0]["code"] == 39
