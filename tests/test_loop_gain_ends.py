import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import loop_gain  # noqa: E402
import loop_gain_ends as ends  # noqa: E402

MIDDLE = 0.3175


def ring(band, vctrl, temp):
    """Bands 13 % apart; cold the ring runs 8 % faster at the middle preset and twice as steep."""
    slope = 5.0 if temp < 0 else 2.5
    speed = 1.08 if temp < 0 else 1.0
    return 3.2e9 * 1.13 ** band * speed * (1 + slope * (vctrl - MIDDLE))


def fake_ring(monkeypatch):
    runs = []

    def oscillator_run(setup, name, points):
        runs.append((setup["temp"], name, list(points)))
        return setup["temp"], points

    def read_oscillator(setup, temp, points):
        assert temp == setup["temp"]
        return [{"band": band, "vctrl": vctrl, "frequency": ring(band, vctrl, temp), "vreg": 1.25 * vctrl,
                 "ring_amps": 1e-3} for band, vctrl in points]

    monkeypatch.setattr(loop_gain.blocks, "oscillator_run", oscillator_run)
    monkeypatch.setattr(loop_gain.blocks, "read_oscillator", read_oscillator)
    monkeypatch.setattr(loop_gain, "rtl_trim_constant", lambda: 309)
    monkeypatch.setattr(ends, "check_temperature", lambda setup, name, temperature: None)
    return runs


def test_end_setup_runs_every_deck_at_its_end(tmp_path):
    header = tmp_path / "header.spice"
    setup = {"folder": tmp_path, "header": header, "temp": 25.0, "cpu_s": {"bands": 3.0}, "vdd": 0.7}
    cold = ends.end_setup(setup, -40.0)
    assert cold["folder"] == tmp_path / "cold" and cold["folder"].is_dir()
    assert cold["header"].read_text().splitlines() == [f'.include "{header}"', ".temp -40"]
    assert cold["temp"] == -40.0 and cold["cpu_s"] == {}
    assert setup["temp"] == 25.0 and setup["cpu_s"] == {"bands": 3.0}
    assert ends.end_setup(setup, 125.0)["folder"] == tmp_path / "hot"
    with pytest.raises(KeyError):
        ends.end_setup(setup, 25.0)


def test_held_plan_reads_the_other_ends_picks_at_this_end(monkeypatch, tmp_path):
    runs = fake_ring(monkeypatch)
    cold = {"vdd": 0.70, "temp": -40.0, "preset_steps": {-40.0: (5e-9, 0.43)}}
    hot = {"vdd": 0.70, "temp": 125.0, "preset_steps": {125.0: (5e-9, 0.43)}}
    plans = {-40.0: loop_gain.choose(cold, (16,))[0], 125.0: loop_gain.choose(hot, (16,))[0]}
    # cold runs 8 % fast, so its search takes band 5 (31 counts) where hot takes band 6 (33)
    assert plans[-40.0][16]["band"] == 5 and plans[125.0][16]["band"] == 6
    assert plans[-40.0][16]["code"] != plans[125.0][16]["code"]

    del runs[:]
    plan = ends.held_plan(hot, plans[-40.0], plans[125.0])
    # the cold pick and its code, with its curve read hot; the hot pick rides along as a neighbour
    assert plan[16]["band"] == 5 and plan[16]["code"] == plans[-40.0][16]["code"]
    assert [point["frequency"] for point in plan[16]["curve"]] == pytest.approx(
        [ring(5, v, 125.0) for v in (0.27, MIDDLE, 0.43)])
    assert [entry["band"] for entry in plan[16]["neighbours"]] == [6]
    assert plan[16]["neighbours"][0]["code"] == plans[125.0][16]["code"]
    # band 5 at the middle preset was read by the hot search already, so only the low and high presets are new
    assert runs == [(125.0, "other_bands", [(5, pytest.approx(0.27)), (5, pytest.approx(0.43))])]

    assert ends.picks(plans[-40.0]) == {16: [(5, plans[-40.0][16]["code"])]}


def test_held_plan_reads_nothing_when_both_ends_pick_alike(monkeypatch):
    runs = fake_ring(monkeypatch)
    hot = {"vdd": 0.70, "temp": 125.0, "preset_steps": {125.0: (5e-9, 0.43)}}
    plan = loop_gain.choose(hot, (16, 8))[0]
    del runs[:]
    held = ends.held_plan(hot, plan, plan)
    assert runs == []
    assert held[8]["band"] == plan[8]["band"] and held[8]["curve"] == plan[8]["curve"]
