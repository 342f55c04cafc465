import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import pump as bench  # noqa: E402
import pump_offsets  # noqa: E402
from bench import SimulationFailed  # noqa: E402


def test_nominal_currents_keep_each_point(monkeypatch, capsys):
    points = [(0.25, 43), (0.25, 14), (0.45, 23)]
    made = {(0.25, 43): (16e-6, 15e-6), (0.25, 14): (10e-6, 10.2e-6), (0.45, 23): (12e-6, 11e-6)}

    def quasi_static(setup, stage, cases, states, options=bench.HELD_OPTIONS):
        assert [point for _, _, point in cases] == points
        return {label: made[point] for label, _, point in cases}

    monkeypatch.setattr(bench, "quasi_static", quasi_static)
    found = bench.nominal_currents({"cpu_s": {}}, points, {})
    assert found == made
    printed = capsys.readouterr().out
    assert "nominal_1 at 0.250 V, code 14: up 10.000 uA, down 10.200 uA, -1.98 %" in printed


def fake_corner(monkeypatch):
    setup = {"cpu_s": {"idle_23": 3.0, "nominal_0": 1.5}}
    monkeypatch.setattr(bench, "read_corner", lambda: setup)
    return setup


def test_bench_prints_its_figures_and_cpu(monkeypatch, capsys):
    fake_corner(monkeypatch)
    assert bench.run_bench("pump", lambda setup: {"mismatch_pct": 1.172}) == 0
    assert capsys.readouterr().out.split("\n")[:4] == ["mismatch_pct = 1.172", "held_retries = 0", "op_retries = 0", "cpu_s = 4"]


@pytest.mark.parametrize("error", [SimulationFailed("idle_23: no operating point"), KeyError((0.25, 14))])
def test_bench_that_cannot_measure_fails(monkeypatch, capsys, error):
    fake_corner(monkeypatch)

    def measure(setup):
        raise error

    assert bench.run_bench("pump_offsets", measure) == 1
    out, err = capsys.readouterr()
    assert "mismatch" not in out and err.startswith("pump_offsets: ")


def test_every_sensed_device_has_a_nominal_point():
    points = {(pump_offsets.SENSE_VCTRL, pump_offsets.sense_code(key)) for key in pump_offsets.offset_devices()}
    assert points <= set(bench.POINTS)
    assert {code for _, code in points} == set(bench.TRIMMED_CODES)
