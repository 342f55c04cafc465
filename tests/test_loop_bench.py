import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import loop  # noqa: E402
from bench import SimulationFailed  # noqa: E402
from gyrel import compare  # noqa: E402
from gyrel.parameters import CornerParameters  # noqa: E402
from test_loop_gain import fake_ring, ring  # noqa: E402

BAND_HZ = 6.09e9
RELEASE = 4.75e-9


def clock(start, frequency=BAND_HZ, stop=6e-9):
    return np.arange(start, stop, 1 / frequency)


def test_ring_running_before_release():
    assert loop.ring_started(clock(0.4e-9), RELEASE, BAND_HZ)


def test_ring_too_late_or_too_slow():
    # started too late for eight periods before release
    assert not loop.ring_started(clock(RELEASE - 5 / BAND_HZ), RELEASE, BAND_HZ)
    # running 3 % slow passes, 7 % slow or at half the band's frequency does not
    assert loop.ring_started(clock(0.4e-9, 0.97 * BAND_HZ), RELEASE, BAND_HZ)
    assert not loop.ring_started(clock(0.4e-9, 0.93 * BAND_HZ), RELEASE, BAND_HZ)
    assert not loop.ring_started(clock(0.4e-9, 0.5 * BAND_HZ), RELEASE, BAND_HZ)


def test_ring_with_a_late_glitch():
    rising = clock(0.4e-9)
    rising = np.sort(np.append(rising, RELEASE - 0.3e-9 + 10e-12))
    assert not loop.ring_started(rising, RELEASE, BAND_HZ)


def test_ring_bad_input():
    assert not loop.ring_started([], RELEASE, BAND_HZ)
    assert not loop.ring_started(np.full(20, np.nan), RELEASE, BAND_HZ)
    with pytest.raises(ValueError):
        loop.ring_started(clock(0.4e-9), RELEASE, 0.0)


# acquisition length

CASES = Path(__file__).parent / "cases"


@pytest.mark.parametrize("corner, ratio, band, code, length_ns, settle_ns", [
    # the rule asks for 220, 207.5 and 200 ns, under the floor of 230 ns
    ("tt", 16, 5, 23, 230.0, 126.25),
    ("tt", 8, 0, 21, 230.0, 116.25),
    ("ff", 16, 3, 22, 230.0, 111.25),
    ("ff", 8, 0, 15, 230.0, 121.25),
    # past the 230 ns that once held every run
    ("ss", 16, 7, 28, 295.0, 186.25),
    ("ss", 8, 2, 25, 270.0, 166.25),
])
def test_acquisition_length_from_the_model(corner, ratio, band, code, length_ns, settle_ns):
    parameters = CornerParameters.load(CASES / f"loop_parameters_{corner}.json")
    length, settle, phase = loop.acquisition_length(parameters, ratio, band, code, parameters.middle_preset_v)
    assert length == pytest.approx(length_ns * 1e-9, abs=1e-12)
    assert settle == pytest.approx(settle_ns * 1e-9, abs=3e-9)
    assert abs(phase) <= 0.5 / loop.FREF


def test_acquisition_length_past_the_modelled_span():
    # a pump at 0.3 of its current settles past the first 92 cycles, so the span doubles, and no
    # ceiling cuts the length
    parameters = compare.scaled_pump(CornerParameters.load(CASES / "loop_parameters_tt.json"), 0.3)
    length, settle, _ = loop.acquisition_length(parameters, 16, 5, 23, parameters.middle_preset_v)
    assert settle == pytest.approx(363.75e-9, abs=3e-9)
    assert length == pytest.approx(np.ceil((1.25 * settle + 24 / loop.FREF) * loop.FREF - 1e-9) / loop.FREF)
    assert length > 400e-9


def test_acquisition_length_that_never_settles_fails(monkeypatch):
    parameters = compare.scaled_pump(CornerParameters.load(CASES / "loop_parameters_tt.json"), 0.3)
    monkeypatch.setattr(loop, "MODEL_CYCLES_MOST", 92)
    with pytest.raises(SimulationFailed):
        loop.acquisition_length(parameters, 16, 5, 23, parameters.middle_preset_v)


def test_acquisition_length_beyond_the_band_fails():
    parameters = CornerParameters.load(CASES / "loop_parameters_tt.json")
    with pytest.raises(ValueError, match="out of range"):
        loop.acquisition_length(parameters, 16, 3, 23, parameters.middle_preset_v)


# reference edge for a start phase

def test_edge_for_phase_known_answer():
    fdiv = np.array([8.3, 10.8, 13.3, 15.8]) * 1e-9
    # fdiv 1 ns late: the reference edge 1 ns before the first fdiv edge past 10 ns plus 1 ns
    assert loop.edge_for_phase(fdiv, 1e-9) == pytest.approx(12.3e-9)
    # fdiv 1 ns early
    assert loop.edge_for_phase(fdiv, -1e-9) == pytest.approx(11.8e-9)
    assert loop.edge_for_phase(fdiv, -1.25e-9) == pytest.approx(12.05e-9)


def test_edge_for_phase_without_an_edge_fails():
    with pytest.raises(SimulationFailed):
        loop.edge_for_phase(np.array([5.0, 7.5, 10.0]) * 1e-9, 1e-9)


def test_reference_grid():
    grid = loop.reference_grid(1e-9, 11.1e-9)
    assert grid == pytest.approx(np.array([1.0, 3.5, 6.0, 8.5, 11.0]) * 1e-9)


# the predicted preset

def test_preset_volts_known_answer():
    # code 17 at 0.735 V: (0.34 + 0.34 * 17 / 63) vdd
    assert loop.preset_volts(0.735, 17) == pytest.approx(0.317333, abs=1e-6)
    assert loop.preset_volts(0.70, 0) == pytest.approx(0.238)
    assert loop.preset_volts(0.70, 63) == pytest.approx(0.476)
    with pytest.raises(ValueError):
        loop.preset_volts(0.70, 64)


def test_deck_codes_select_the_ladder():
    codes = loop.deck_codes(16, 5, 18, 20, [(0.0, 1), (5e-9, 0)], [(0.0, 0), (5e-9, 1)])
    assert codes["presel"] == 3 and codes["pre"] == 20
    assert (codes["band"], codes["icp"], codes["divsel"], codes["en"]) == (5, 18, 4, 1)
    assert codes["hold"] == [(0.0, 1), (5e-9, 0)] and codes["cp_en"] == [(0.0, 0), (5e-9, 1)]
    assert loop.deck_codes(8, 0, 15, 17, 1, 0)["divsel"] == 0


def test_model_starts_from_the_preset():
    # ff at -40 C, N = 8 in band 0 at the trim's code 22: code 17 leaves 0.25 % to pull in against 11.2 %
    # from the middle preset
    parameters = CornerParameters.load(CASES / "parameters_ff_cold.json")
    from_preset = loop.acquisition_length(parameters, 8, 0, 22, loop.preset_volts(parameters.vdd, 17))
    from_middle = loop.acquisition_length(parameters, 8, 0, 22, parameters.middle_preset_v)
    assert from_preset[1] == pytest.approx(128.75e-9, abs=1e-10)
    assert from_middle[1] == pytest.approx(148.75e-9, abs=1e-10)
    assert from_preset[0] == pytest.approx(230e-9) and from_middle[0] == pytest.approx(247.5e-9)


PLAN = {16: {"band": 6, "code": 37, "preset": 16, "curve": [], "neighbours": []},
        8: {"band": 0, "code": 39, "preset": 20, "curve": [], "neighbours": []}}


def test_preset_reads_at_each_code(monkeypatch):
    runs = fake_ring(monkeypatch)
    plan = loop.preset_reads({"vdd": 0.70, "temp": 25.0, "preset_steps": {25.0: (5e-9, 0.43)}}, PLAN)
    assert plan[16]["preset_frequency"] == pytest.approx(ring(6, 0.7 * (0.34 + 0.34 * 16 / 63)))
    assert plan[8]["preset_frequency"] == pytest.approx(ring(0, 0.7 * (0.34 + 0.34 * 20 / 63)))
    assert plan[16]["curve"] == [] and plan[16]["code"] == 37
    # one run, vctrl rising
    assert [name for name, _ in runs] == ["ladder"]
    volts = [v for _, v in runs[0][1]]
    assert volts == sorted(volts) and len(volts) == 2


def test_preset_reads_take_the_curves_again(monkeypatch):
    runs = fake_ring(monkeypatch)
    plan = loop.preset_reads({"vdd": 0.70, "temp": 25.0, "preset_steps": {25.0: (5e-9, 0.43)}}, PLAN, curves=True)
    assert [point["vctrl"] for point in plan[8]["curve"]] == pytest.approx([0.27, 0.3175, 0.43])
    assert [point["band"] for point in plan[16]["curve"]] == [6, 6, 6]
    assert plan[16]["curve"][1]["frequency"] == pytest.approx(ring(6, 0.3175))
    volts = [v for _, v in runs[0][1]]
    assert volts == sorted(volts) and len(volts) == 8


# the calibration's temperature

def test_calibration_temperature_parsing(monkeypatch):
    monkeypatch.delenv("GYREL_LOOP_CALIBRATION_TEMP", raising=False)
    assert loop.options([]).calibration_temp is None
    assert loop.options(["--calibration-temp", "-40"]).calibration_temp == -40.0
    monkeypatch.setenv("GYREL_LOOP_CALIBRATION_TEMP", "-40")
    assert loop.options([]).calibration_temp == -40.0
    assert loop.options(["--calibration-temp", "125"]).calibration_temp == 125.0


@pytest.mark.parametrize("text", ["cold", "-40C", "", "nan", "-41", "126", "inf"])
def test_garbled_calibration_temperature_fails(monkeypatch, text):
    monkeypatch.delenv("GYREL_LOOP_CALIBRATION_TEMP", raising=False)
    with pytest.raises(SystemExit):
        loop.options(["--calibration-temp", text])
    monkeypatch.setenv("GYREL_LOOP_CALIBRATION_TEMP", text)
    with pytest.raises(SystemExit):
        loop.options([])


def test_calibration_setup_overrides_the_temperature(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".temp 125\n")
    setup = {"folder": tmp_path, "header": header, "temp": 125.0, "cpu_s": {}}
    calibration = loop.calibration_setup(setup, -40.0)
    assert calibration["temp"] == -40.0 and setup["temp"] == 125.0 and setup["header"] == header
    assert calibration["cpu_s"] is setup["cpu_s"]
    lines = calibration["header"].read_text().splitlines()
    assert lines == [f'.include "{header}"', ".temp -40"]


# a run whose tail has not settled is run again one tail longer

def test_extended_length_known_answer():
    period = 2.5e-9
    assert loop.extended_length(230e-9, period, 0) == pytest.approx(230e-9)
    assert loop.extended_length(230e-9, period, 1) == pytest.approx(290e-9)
    assert loop.extended_length(230e-9, period, 2) == pytest.approx(350e-9)


def test_extended_length_stops_after_the_last_extension():
    assert loop.extended_length(230e-9, 2.5e-9, loop.EXTENSIONS + 1) is None


@pytest.mark.parametrize("length, period, extensions", [(0.0, 2.5e-9, 1), (230e-9, 0.0, 1), (230e-9, 2.5e-9, -1)])
def test_extended_length_bad_input_fails(length, period, extensions):
    with pytest.raises(ValueError):
        loop.extended_length(length, period, extensions)


def test_tail_not_settled_is_a_simulation_failure():
    # the benches that call the loop bench catch SimulationFailed, so a tail that never settles still fails them
    assert issubclass(loop.TailNotSettled, SimulationFailed)
