import dataclasses
import json
from pathlib import Path

import numpy as np
import pytest

from gyrel.parameters import CornerParameters
from gyrel.typed_in import first_loop_parameters

CASES = Path(__file__).parent / "cases"


def load_raw(corner="tt"):
    return json.loads((CASES / f"parameters_{corner}.json").read_text())


def write(tmp_path, data, name="parameters.json"):
    path = tmp_path / name
    path.write_text(json.dumps(data))
    return path


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_typed_in_sets_match_their_generator(corner):
    stored = CornerParameters.load(CASES / f"parameters_{corner}.json")
    assert stored.to_dict() == first_loop_parameters(corner).to_dict()
    assert "stand-in" in stored.note


@pytest.mark.parametrize("corner, band, low, high", [("tt", 5, 0, 7), ("ss", 7, 0, 7), ("ff", 3, 0, 7)])
def test_typed_in_bands_follow_the_first_loop(corner, band, low, high):
    p = CornerParameters.load(CASES / f"parameters_{corner}.json")
    middle = p.preset_v[1]
    ends = {"tt": (3.26e9, 7.97e9), "ss": (2.46e9, 6.34e9), "ff": (4.28e9, 10.14e9)}[corner]
    assert p.frequency(low, middle) == pytest.approx(ends[0], rel=1e-4)
    assert p.frequency(high, middle) == pytest.approx(ends[1], rel=1e-4)
    gain = {"tt": 27.0e9, "ss": 24.0e9, "ff": 26.1e9}[corner]
    slope = (p.frequency(band, middle + 1e-3) - p.frequency(band, middle - 1e-3)) / 2e-3
    assert slope == pytest.approx(gain, rel=1e-3)


def test_round_trip(tmp_path):
    p = CornerParameters.load(CASES / "parameters_ff.json")
    p.save(tmp_path / "copy.json")
    again = CornerParameters.load(tmp_path / "copy.json")
    assert again.to_dict() == p.to_dict()
    assert again.band_vctrl_v[3] == p.band_vctrl_v[3]
    assert set(json.loads((tmp_path / "copy.json").read_text())["band_vctrl_v"]) == {str(b) for b in range(8)}


def test_curve_is_held_outside_the_points():
    p = CornerParameters.load(CASES / "parameters_tt.json")
    points = p.band_vctrl_v[2]
    assert p.frequency(2, points[0] - 0.1) == pytest.approx(p.band_frequency_hz[2][0])
    assert p.frequency(2, points[-1] + 0.1) == pytest.approx(p.band_frequency_hz[2][-1])


def test_pump_current_is_linear_between_codes():
    p = CornerParameters.load(CASES / "parameters_tt.json")
    assert p.pump_current(23) == pytest.approx(16.1e-6)
    assert p.pump_current(0) == 0


def test_missing_key_fails(tmp_path):
    data = load_raw()
    del data["c2_f"]
    with pytest.raises(ValueError, match="c2_f"):
        CornerParameters.load(write(tmp_path, data))


def test_unknown_key_fails(tmp_path):
    data = load_raw()
    data["c3_f"] = 1e-12
    with pytest.raises(ValueError, match="c3_f"):
        CornerParameters.load(write(tmp_path, data))


def test_unsorted_band_fails(tmp_path):
    data = load_raw()
    points = data["band_vctrl_v"]["4"]
    points[2], points[3] = points[3], points[2]
    with pytest.raises(ValueError, match="band 4"):
        CornerParameters.load(write(tmp_path, data))


def test_missing_band_fails(tmp_path):
    data = load_raw()
    del data["band_frequency_hz"]["7"]
    with pytest.raises(ValueError, match="band_frequency_hz"):
        CornerParameters.load(write(tmp_path, data))


def test_negative_capacitance_fails(tmp_path):
    data = load_raw()
    data["c1_f"] = -15.7e-12
    with pytest.raises(ValueError, match="c1_f"):
        CornerParameters.load(write(tmp_path, data))


def test_unstable_regulator_fails(tmp_path):
    data = load_raw()
    data["regulator_den"]["0"] = [-2.3e-10, 1.0]
    with pytest.raises(ValueError, match="right half plane"):
        CornerParameters.load(write(tmp_path, data))


def test_truncated_file_fails(tmp_path):
    text = (CASES / "parameters_tt.json").read_text()
    path = tmp_path / "truncated.json"
    path.write_text(text[: len(text) // 2])
    with pytest.raises(ValueError):
        CornerParameters.load(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        CornerParameters.load(tmp_path / "absent.json")


def test_chosen_bands_alone_load(tmp_path):
    data = load_raw()
    for name in ("band_vctrl_v", "band_frequency_hz", "regulator_num", "regulator_den"):
        data[name] = {band: data[name][band] for band in ("0", "5")}
    parameters = CornerParameters.load(write(tmp_path, data))
    assert sorted(parameters.band_vctrl_v) == [0, 5]


def test_bands_that_differ_between_fields_fail(tmp_path):
    data = load_raw()
    for name in ("band_vctrl_v", "band_frequency_hz", "regulator_num"):
        data[name] = {band: data[name][band] for band in ("0", "5")}
    with pytest.raises(ValueError, match="regulator_den"):
        CornerParameters.load(write(tmp_path, data))


# ring curve through the measured vreg

def one_band(vctrl, vreg, frequency):
    data = load_raw()
    for name in ("regulator_num", "regulator_den"):
        data[name] = {"0": data[name]["0"]}
    data |= {"band_vctrl_v": {"0": vctrl}, "band_frequency_hz": {"0": frequency}, "band_vreg_v": {"0": vreg}}
    return CornerParameters.from_dict(data)


def test_curve_follows_the_ring_against_vreg():
    # The ring runs at 10 GHz/V times vreg, and vreg gains only 0.25 V/V in the upper segment, so
    # the curve's slope there is 2.5 GHz/V.
    p = one_band([0.25, 0.35, 0.45], [0.3125, 0.4375, 0.4625], [3.125e9, 4.375e9, 4.625e9])
    assert p.frequency(0, 0.30) == pytest.approx(3.75e9, rel=1e-6)
    assert p.frequency(0, 0.40) == pytest.approx(4.5e9, rel=1e-6)
    assert p.curve(0).derivative()(0.40) == pytest.approx(2.5e9, rel=1e-3)
    assert p.frequency(0, [0.25, 0.35, 0.45]) == pytest.approx([3.125e9, 4.375e9, 4.625e9], rel=1e-9)


def test_curve_in_regulation_matches_the_curve_against_vctrl():
    vctrl, frequency = [0.27, 0.35, 0.43], [3.83e9, 6.09e9, 8.21e9]
    through_vreg = one_band(vctrl, [1.25 * v for v in vctrl], frequency)
    plain = CornerParameters.load(CASES / "parameters_tt.json")
    plain = dataclasses.replace(plain, band_vctrl_v={0: vctrl}, band_frequency_hz={0: frequency},
                                regulator_num={0: plain.regulator_num[0]}, regulator_den={0: plain.regulator_den[0]})
    grid = np.linspace(0.27, 0.43, 33)
    assert through_vreg.frequency(0, grid) == pytest.approx(plain.frequency(0, grid), rel=1e-4)


def test_vreg_round_trip_and_check(tmp_path):
    p = one_band([0.25, 0.35, 0.45], [0.3125, 0.4375, 0.4625], [3.125e9, 4.375e9, 4.625e9])
    p.save(tmp_path / "vreg.json")
    assert CornerParameters.load(tmp_path / "vreg.json").band_vreg_v == {0: [0.3125, 0.4375, 0.4625]}
    assert "band_vreg_v" not in CornerParameters.load(CASES / "parameters_tt.json").to_dict()
    with pytest.raises(ValueError, match="vreg"):
        one_band([0.25, 0.35, 0.45], [0.3125, 0.4375], [3.125e9, 4.375e9, 4.625e9])
