import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import settle_table  # noqa: E402
from gyrel import rules  # noqa: E402
from gyrel.parameters import CornerParameters  # noqa: E402

CASES = Path(__file__).parent / "cases"
HEADER = "corner,temp_c,run_temp_c,band,vctrl_v,frequency_ghz,vreg_v,ring_ma,divider_ok\n"


def tuning_csv(path, temp_c=-40, bands=range(8), extra=""):
    lines = [HEADER]
    for band in bands:
        # the other end's rows and the points out of order must not change the curve
        lines.append(f"ff,125,{temp_c},{band},0.3000,9.0,0.40,0.2,1\n")
        lines.append(f"ff,{temp_c},{temp_c},{band},0.4500,{2 + band:.1f},0.56,0.3,1\n")
        lines.append(f"ff,{temp_c},{temp_c},{band},0.2500,{1 + band:.1f},0.31,0.2,1\n")
    path.write_text("".join(lines) + extra)
    return path


# band curves

def test_tuning_curves_known_answer(tmp_path):
    curves = settle_table.tuning_curves(tuning_csv(tmp_path / "tuning.csv"), -40)
    assert sorted(curves) == list(range(8))
    vctrl, frequency, vreg = curves[3]
    assert vctrl == [0.25, 0.45]
    assert frequency == pytest.approx([4e9, 5e9])
    assert vreg == [0.31, 0.56]


def test_tuning_curves_missing_band_or_garbled_row_fails(tmp_path):
    with pytest.raises(ValueError, match="not 0 to 7"):
        settle_table.tuning_curves(tuning_csv(tmp_path / "short.csv", bands=range(7)), -40)
    with pytest.raises(ValueError, match="cannot read"):
        settle_table.tuning_curves(tuning_csv(tmp_path / "garbled.csv", extra="ff,-40,-40,2,0.35,fast,0.4,0.2,1\n"), -40)
    # read at the wrong end, there are no rows
    with pytest.raises(ValueError, match="not 0 to 7"):
        settle_table.tuning_curves(tuning_csv(tmp_path / "cold.csv"), 125)
    with pytest.raises(FileNotFoundError):
        settle_table.tuning_curves(tmp_path / "absent.csv", -40)


# parameters from run folders

NETLIST = """* gyrel_lf
.subckt gyrel_lf vctrl vpre hold vdd vss
R1 vctrl vzero {3.8k*res_scale}
C1 vzero vss {9.4p*cap_scale}
C2 vctrl vss {0.33p*cap_scale}
.ends gyrel_lf
"""


def run_folders(tmp_path):
    """A loop_gain_ends run at tt with its hot end only, its high preset moved off the old fraction."""
    base = CornerParameters.load(CASES / "loop_parameters_tt.json")
    base.preset_v = [0.27, 0.3175, 0.425]
    folder = tmp_path / "loop_gain_ends" / "tt" / "hot"
    folder.mkdir(parents=True)
    base.save(folder / "parameters.json")
    (tmp_path / "loop_gain_ends" / "tt" / "cells.spice").write_text(NETLIST)
    vco = tmp_path / "vco" / "tt_temp_125"
    vco.mkdir(parents=True)
    tuning_csv(vco / "tuning_tt_125.csv", 125)
    return base


def test_end_parameters_scale_the_filter_and_extend_the_pump(tmp_path):
    base = run_folders(tmp_path)
    parameters = settle_table.end_parameters(tmp_path, "tt", 125, 1.2)
    assert (parameters.r_ohm, parameters.c1_f, parameters.c2_f) == pytest.approx((4560.0, 11.28e-12, 0.396e-12))
    assert parameters.frequency(4, 0.25) == pytest.approx(5e9)
    assert parameters.preset_v == pytest.approx([0.27, 0.3175, 0.425])

    # measured codes kept, and code 46 on the line through them, twice code 23's current
    assert parameters.pump_current(base.pump_codes[0]) == pytest.approx(base.pump_currents_a[0])
    per_code = base.pump_currents_a[1] / base.pump_codes[1]
    assert parameters.pump_current(2 * base.pump_codes[1]) == pytest.approx(2 * per_code * base.pump_codes[1], rel=2e-3)

    # bands 1 to 4 take band 0's or band 5's regulator, whichever is nearer, the lower on a tie
    assert parameters.regulator_den[2] == base.regulator_den[0]
    assert parameters.regulator_den[3] == base.regulator_den[5]
    assert parameters.regulator_den[7] == base.regulator_den[5]


def test_end_parameters_without_a_run_folder_fail(tmp_path):
    run_folders(tmp_path)
    with pytest.raises(FileNotFoundError):
        settle_table.end_parameters(tmp_path, "tt", -40, 0.8)
    assert settle_table.main(["--runs", str(tmp_path)]) == 1


# one row

@pytest.mark.parametrize("ratio, band, counts, code, preset, offsets, settles", [
    # ff at -40 C: band 0 starts 11.2 % fast from the middle preset, 0.25 % from code 17; the ladder's gain
    # code lies above the set's curves, which hold their end values there
    (8, 0, (123, 223, 285), 22, 17, (11.197, 0.252), (148.75, 128.75)),
    (16, 5, (236, 411, 518), 26, 20, (3.710, 1.312), (136.25, 131.25)),
])
def test_settle_row_known_answer(ratio, band, counts, code, preset, offsets, settles):
    parameters = CornerParameters.load(CASES / "parameters_ff_cold.json")
    row = settle_table.settle_row(parameters, ratio)
    assert (row["band"], (row["count_low"], row["count_high"], row["count_ladder"]), row["icp_code"]) == (band, counts, code)
    assert row["preset_code"] == preset == rules.predicted_preset(counts[0], counts[2], ratio)
    assert row["middle_v"] == pytest.approx(0.3175 / 0.7 * 0.735)
    assert row["preset_v"] == pytest.approx(0.735 * (0.34 + 0.34 * preset / 63))
    assert (row["middle_offset_pct"], row["preset_offset_pct"]) == pytest.approx(offsets, abs=2e-3)
    assert (row["middle_settle_ns"], row["preset_settle_ns"]) == pytest.approx(settles, abs=0.1)
    assert row["middle_acquire_ns"] >= 230 and row["preset_acquire_ns"] >= 230


def test_worst_rows_in_both_orders():
    rows = [{"corner": "ss", "ratio": 8, "middle_settle_ns": 190.0, "preset_settle_ns": 150.0},
            {"corner": "ss", "ratio": 16, "middle_settle_ns": 230.0, "preset_settle_ns": 120.0},
            {"corner": "tt", "ratio": 8, "middle_settle_ns": 100.0, "preset_settle_ns": 90.0}]
    for order in (rows, rows[::-1]):
        assert settle_table.worst_rows(order, "middle")["ss"]["ratio"] == 16
        assert settle_table.worst_rows(order, "preset")["ss"]["ratio"] == 8
        assert settle_table.worst_rows(order, "middle")["tt"]["ratio"] == 8
        assert "ff" not in settle_table.worst_rows(order, "middle")


def test_outputs_name_generator_and_runs(tmp_path):
    row = {name: 1.0 for name in settle_table.COLUMNS} | {"corner": "tt", "ratio": 16, "temp_c": -40, "band": 5,
                                                          "preset_code": 21}
    settle_table.write_csv(tmp_path / "table.csv", [row], "the run folders of a run")
    settle_table.write_rst(tmp_path / "table.rst", [row], "the run folders of a run")
    for path in (tmp_path / "table.csv", tmp_path / "table.rst"):
        first = path.read_text().splitlines()[0]
        assert "benches/settle_table.py" in first and "the run folders of a run" in first
    assert (tmp_path / "table.csv").read_text().splitlines()[2].startswith("tt,16,-40,1,5,")
