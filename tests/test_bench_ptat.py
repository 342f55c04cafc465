import csv
import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import ptat  # noqa: E402
from bench import SimulationFailed  # noqa: E402

NS = 1e-9


class Plot:
    def __init__(self, time, **vectors):
        self.time = time
        self.vectors = vectors

    def vector(self, name):
        return self.vectors[name]


def step_plot(level=3.7e-6, start_tau=4 * NS, span=0.12, span_tau=7 * NS, low=0.27, vdd=0.7, off=2e-9):
    time = np.arange(0, ptat.STOP + 1e-15, 25e-12)
    en = np.where(time >= ptat.EN_AT, vdd, 0.0)
    span_on = np.where(time >= ptat.SPAN_AT, vdd, 0.0)
    after = np.clip(time - ptat.EN_AT, 0, None)
    current = np.where(time < ptat.EN_AT, off, level * (1 - np.exp(-after / start_tau)))
    later = np.clip(time - ptat.SPAN_AT, 0, None)
    vpre = low + span * (1 - np.exp(-later / span_tau))
    return Plot(time, **{"i(vmeter)": current, "v(en)": en, "v(span_on)": span_on, "v(vpre)": vpre})


# edges and settling

def test_rising_edge_skips_a_fall():
    time = np.linspace(0, 10, 101)
    values = np.where(time < 2, 1.0, np.where(time < 6, 0.0, 1.0))
    assert ptat.rising_edge(time, values, 0.5) == pytest.approx(5.95, abs=0.06)


def test_falling_only_signal_has_no_rising_edge():
    time = np.linspace(0, 10, 101)
    with pytest.raises(ptat.MeasurementError):
        ptat.rising_edge(time, np.where(time < 5, 1.0, 0.0), 0.5)


def test_settle_time_of_an_exponential():
    time = np.linspace(0, 100 * NS, 20001)
    values = 2.0 * (1 - np.exp(-np.clip(time - 10 * NS, 0, None) / (4 * NS)))
    expected = 4 * NS * math.log(50)
    assert ptat.settle_time(time, values, 10 * NS, 90 * NS, 2.0) == pytest.approx(expected, rel=0.01)


def test_settle_time_from_above_and_takes_the_last_excursion_either_order():
    time = np.linspace(0, 100 * NS, 10001)
    level = 1.0
    early_big = np.where((time > 20 * NS) & (time < 22 * NS), 1.5, level)
    early_big = np.where((time > 40 * NS) & (time < 41 * NS), 1.03, early_big)
    late_big = np.where((time > 20 * NS) & (time < 22 * NS), 1.03, level)
    late_big = np.where((time > 40 * NS) & (time < 41 * NS), 1.5, late_big)
    for values in (early_big, late_big):
        assert ptat.settle_time(time, values, 0.0, 90 * NS, level) == pytest.approx(41 * NS, abs=0.02 * NS)
    low = np.where((time > 30 * NS) & (time < 35 * NS), 0.9, level)
    assert ptat.settle_time(time, low, 0.0, 90 * NS, level) == pytest.approx(35 * NS, abs=0.02 * NS)


def test_settle_time_ignores_what_follows_the_window():
    time = np.linspace(0, 100 * NS, 10001)
    values = np.where((time > 95 * NS) & (time < 96 * NS), 3.0, 1.0)
    assert ptat.settle_time(time, values, 0.0, 90 * NS, 1.0) == 0.0


def test_settle_time_fails_outside_the_band_or_with_no_level():
    time = np.linspace(0, 100 * NS, 1001)
    rising = time / time[-1]
    with pytest.raises(ptat.MeasurementError):
        ptat.settle_time(time, rising, 0.0, 50 * NS, 1.0)
    with pytest.raises(ptat.MeasurementError):
        ptat.settle_time(time, rising, 0.0, 50 * NS, 0.0)
    with pytest.raises(ptat.MeasurementError):
        ptat.settle_time(time, rising, 0.0, 200 * NS, 1.0)


def test_step_time_constant_either_direction():
    time = np.linspace(0, 200 * NS, 8001)
    rise = 0.27 + 0.12 * (1 - np.exp(-np.clip(time - 50 * NS, 0, None) / (7 * NS)))
    assert ptat.measure.settling_tau(time, rise, 50 * NS, 0.39) == pytest.approx(7 * NS, rel=0.01)
    fall = 0.39 - 0.12 * (1 - np.exp(-np.clip(time - 50 * NS, 0, None) / (14 * NS)))
    assert ptat.measure.settling_tau(time, fall, 50 * NS, 0.27) == pytest.approx(14 * NS, rel=0.01)
    with pytest.raises(ptat.MeasurementError):
        ptat.measure.settling_tau(time, np.full_like(time, 0.3), 50 * NS, 0.3)


# supply term

def test_supply_term_sign_and_size():
    def current(vdd):
        return 3.7 * (1 + 0.19 * (vdd - 0.7))
    low, high = 0.665, 0.735
    assert ptat.supply_pct_per_v(current(low), current(0.7), current(high), low, high) == pytest.approx(19.0)
    assert ptat.supply_pct_per_v(current(high), current(0.7), current(low), low, high) == pytest.approx(-19.0)


def test_supply_term_needs_a_level_and_a_span():
    with pytest.raises(ptat.MeasurementError):
        ptat.supply_pct_per_v(1.0, 0.0, 1.1, 0.665, 0.735)
    with pytest.raises(ptat.MeasurementError):
        ptat.supply_pct_per_v(1.0, 1.0, 1.1, 0.735, 0.665)


# one step deck's reads

def test_step_reads_known_figures():
    found, problems = ptat.read_step(step_plot(), 0.7)
    assert problems == []
    assert found["ibias_ua"] == pytest.approx(3.7, rel=1e-3)
    assert found["off_na"] == pytest.approx(2.0, rel=1e-3)
    assert found["start_ns"] == pytest.approx(4 * math.log(50), rel=0.01)
    assert found["vpre_mv"] - found["vpre_before_mv"] == pytest.approx(120, rel=1e-3)
    assert found["span_tau_ns"] == pytest.approx(7, rel=0.02)


def test_step_read_flags_a_current_still_moving():
    found, problems = ptat.read_step(step_plot(start_tau=60 * NS), 0.7)
    assert any("drifts" in problem for problem in problems)


def test_step_read_flags_a_span_still_moving():
    _, problems = ptat.read_step(step_plot(span_tau=120 * NS), 0.7)
    assert any("vpre drifts" in problem for problem in problems)


def test_finer_step_keeps_the_stop_and_fails_without_a_tran():
    assert ptat.finer("t\n.tran 2.5e-11 3.05e-07 0 5e-11\n.end\n") == "t\n.tran 5e-12 3.05e-07 0 1e-11\n.end\n"
    assert ptat.finer(".tran 20p 1e-07 0 50p uic") == ".tran 5e-12 1e-07 0 1e-11 uic"
    with pytest.raises(SimulationFailed):
        ptat.finer(".op\n.end\n")


def test_seed_rows_pass_a_good_seed_and_fail_the_rest():
    good = ptat.seed_row("seed1", step_plot(), 0.7, 3.7, 270.0)
    assert good["status"] == "ok"
    assert float(good["span_mv"]) == pytest.approx(120, rel=1e-3)
    stuck = ptat.seed_row("seed2", step_plot(level=1.0e-6), 0.7, 3.7, 270.0)
    assert "under half" in stuck["status"]
    crashed = ptat.seed_row("seed3", SimulationFailed("seed3: ngspice failed"), 0.7, 3.7, 270.0)
    assert crashed["status"].startswith("simulation failed") and crashed["ibias_ua"] == ""
    moving = ptat.seed_row("seed4", step_plot(span_tau=120 * NS), 0.7, 3.7, 270.0)
    assert "vpre drifts" in moving["status"]


# mismatch

def test_offset_sigma_by_length_and_fins():
    assert ptat.offset_sigma(60e-9, 4) == pytest.approx(9e-3)
    assert ptat.offset_sigma(240e-9, 48) == pytest.approx(18e-3 / math.sqrt(48))
    assert ptat.offset_sigma(40e-9, 4) == pytest.approx(12e-3)
    assert ptat.offset_sigma(20e-9, 1) == pytest.approx(24e-3)
    with pytest.raises(ptat.MeasurementError):
        ptat.offset_sigma(20e-9, 0)


CELL = """* cell
.subckt gyrel_ptat en span_on ibias vpre vdd vss
N1 a en vss vss nmos_lvt l=20n nfin=2 asej='2 *1.458e-15 '
N2 b b c vdd pmos_lvt l=120n
+ nfin=64
R1 c vdd {20k*res_scale}
.ends gyrel_ptat
"""


def test_seeded_cell_offsets_every_device_by_seed():
    text, offsets = ptat.seeded_cell(CELL, "seed3", 3)
    assert ".subckt gyrel_ptat_seed3 en span_on" in text
    assert set(offsets) == {"N1", "N2"}
    assert text.count("delvtrand=") == 2
    again, same = ptat.seeded_cell(CELL, "seed3", 3)
    assert same == offsets and again == text
    _, other = ptat.seeded_cell(CELL, "seed4", 4)
    assert other != offsets


def test_seeded_cell_offsets_have_the_stated_sigma():
    draws = np.array([list(ptat.seeded_cell(CELL, "s", seed)[1].values()) for seed in range(400)])
    assert np.std(draws[:, 0]) == pytest.approx(24e-3 / math.sqrt(2), rel=0.15)
    assert np.std(draws[:, 1]) == pytest.approx(18e-3 / math.sqrt(64), rel=0.15)


def test_seeded_cell_refuses_what_it_cannot_offset():
    with pytest.raises(SimulationFailed):
        ptat.seeded_cell(CELL.replace("R1 c", "xinner a b c inner\nR1 c"), "s", 1)
    with pytest.raises(ptat.MeasurementError):
        ptat.seeded_cell(CELL.replace(" nfin=2", ""), "s", 1)
    with pytest.raises(SimulationFailed):
        ptat.seeded_cell(CELL.replace("gyrel_ptat", "gyrel_other"), "s", 1)


PUMP = """.subckt gyrel_cp up ibias iamp vctrl en vdd vss
N3 sink0 ibias foot0 vss nmos_rvt l=40n nfin=6
N1 ibias ibias biasfoot vss nmos_rvt l=40n nfin=43
R1 biasfoot vss {13.95k*res_scale}
C2 biasfoot vss {0.15f*wire_scale}
.ends
"""


def test_pump_input_copies_the_diode_and_its_resistor():
    lines = ptat.pump_input(PUMP)
    assert lines[0].startswith("Nload ibias_in ibias_in load_foot 0 nmos_rvt l=40n nfin=43")
    assert lines[1:] == ["Rload_R1 load_foot 0 {13.95k*res_scale}"]


def test_pump_input_without_its_diode_fails():
    with pytest.raises(SimulationFailed):
        ptat.pump_input(PUMP.replace("N1 ibias ibias", "N1 other ibias"))
    with pytest.raises(SimulationFailed):
        ptat.pump_input(PUMP.replace("R1 biasfoot vss", "R1 biasfoot elsewhere"))


# gathering

def test_end_figures_ratios_and_their_order():
    found = ptat.end_figures((2.0, 90.0), (4.0, 150.0))
    assert found["ibias_ratio"] == pytest.approx(0.5)
    assert found["span_ratio"] == pytest.approx(0.6)
    assert found["reference_to_span_change_pct"] == pytest.approx(-100 / 6)
    swapped = ptat.end_figures((4.0, 150.0), (2.0, 90.0))
    assert swapped["ibias_ratio"] == pytest.approx(2.0)
    assert swapped["reference_to_span_change_pct"] == pytest.approx(20.0)
    with pytest.raises(ValueError):
        ptat.end_figures((2.0, 0.0), (4.0, 150.0))
    with pytest.raises(ValueError):
        ptat.end_figures((2.0, float("nan")), (4.0, 150.0))


def test_seed_sigmas_of_the_ratios():
    cold = {"seed1": (1.0, 10.0), "seed2": (2.0, 10.0), "seed3": (3.0, 10.0)}
    hot = {"seed1": (2.0, 20.0), "seed2": (2.0, 40.0), "seed3": (2.0, 10.0)}
    found = ptat.seed_sigmas(cold, hot)
    assert found["ibias_ratio_sigma"] == pytest.approx(0.5)
    assert found["span_ratio_sigma"] == pytest.approx(np.std([0.5, 0.25, 1.0], ddof=1))


def test_seed_sigmas_need_the_same_seeds_at_both_ends():
    cold = {"seed1": (1.0, 10.0), "seed2": (2.0, 10.0)}
    with pytest.raises(ValueError):
        ptat.seed_sigmas(cold, {"seed1": (1.0, 10.0), "seed3": (2.0, 10.0)})
    with pytest.raises(ValueError):
        ptat.seed_sigmas({"seed1": (1.0, 10.0)}, {"seed1": (1.0, 10.0)})


def write_run(folder, name, temperature, ibias, span, seeds):
    run = folder / "spec" / "ptat" / f"{name}_temp_{temperature:.1f}"
    run.mkdir(parents=True)
    record = {"corner": name, "temp_c": temperature, "cpu_s": 10, "figures": {"ibias_ua": ibias, "span_mv": span}}
    (run / ptat.RECORD_NAME).write_text(json.dumps(record))
    rows = [{"seed": seed, "ibias_ua": value[0], "span_mv": value[1], "start_ns": 20, "span_tau_ns": 7, "status": "ok"}
            for seed, value in seeds.items()]
    ptat.write_seeds(run / ptat.SEEDS_NAME, rows)
    return run


def whole_sweep(folder):
    runs = {}
    for name in ptat.CORNERS:
        for temperature, scale in ((-40.0, 0.5), (125.0, 1.0)):
            seeds = {f"seed{seed}": (4.0 * scale * (1 + 0.01 * seed), 160 * scale) for seed in (1, 2, 3)}
            runs[(name, temperature)] = write_run(folder, name, temperature, 4.0 * scale, 160 * scale, seeds)
    return runs


def test_gather_writes_each_corner(tmp_path):
    whole_sweep(tmp_path / "runs")
    out = tmp_path / "ptat.csv"
    assert ptat.gather(tmp_path / "runs", out) == 0
    lines = out.read_text().splitlines()
    assert lines[0].startswith("# Generated by benches/ptat.py")
    rows = list(csv.DictReader(lines[1:]))
    assert [row["corner"] for row in rows] == list(ptat.CORNERS)
    assert float(rows[0]["ibias_ratio"]) == pytest.approx(0.5)
    assert float(rows[0]["reference_to_span_change_pct"]) == pytest.approx(0.0, abs=1e-9)
    assert float(rows[0]["ibias_ratio_sigma"]) == pytest.approx(0.0, abs=1e-9)


def test_gather_fails_on_a_missing_run(tmp_path):
    runs = whole_sweep(tmp_path / "runs")
    (runs[("ss", 125.0)] / ptat.RECORD_NAME).unlink()
    with pytest.raises(SystemExit):
        ptat.gather(tmp_path / "runs", tmp_path / "ptat.csv")


def test_gather_fails_on_a_missing_or_failed_seeds_table(tmp_path):
    runs = whole_sweep(tmp_path / "runs")
    (runs[("tt", -40.0)] / ptat.SEEDS_NAME).unlink()
    with pytest.raises(FileNotFoundError):
        ptat.gather(tmp_path / "runs", tmp_path / "ptat.csv")
    path = runs[("ff", 125.0)] / ptat.SEEDS_NAME
    path.write_text(path.read_text().replace(",ok", ",ibias drifts", 1))
    with pytest.raises(SystemExit):
        ptat.read_seeds(path)


def test_garbled_record_or_seeds_fail(tmp_path):
    runs = whole_sweep(tmp_path / "runs")
    seeds = runs[("tt", 125.0)] / ptat.SEEDS_NAME
    seeds.write_text(seeds.read_text().replace("seed2,4.08", "seed2,abc", 1))
    assert "seed2,abc" in seeds.read_text()
    with pytest.raises(SystemExit):
        ptat.read_seeds(seeds)
    seeds.write_text("seed;ibias\n")
    with pytest.raises(SystemExit):
        ptat.read_seeds(seeds)
    (runs[("ff", -40.0)] / ptat.RECORD_NAME).write_text('{"corner": "ff", "temp_c": -40, "figures": {}}')
    with pytest.raises(SystemExit):
        ptat.read_runs(tmp_path / "runs")
