import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import datasheet  # noqa: E402
from margins import Row  # noqa: E402

LOOP_LOG = """cd /tmp && python3 benches/loop.py
behavioural_blocks = 0
# stage idle: 5 CPU s
spur_dbc = -94.92
spur_predicted_dbc = -55.2
power_mw = 1.411
bandwidth, corner tt, N 8: band 0 (count 32) fc 15.97 MHz, margin 65.9 deg
n16_band = 5
"""


def whole_run(tmp_path, bench="loop", place="tt", log=LOOP_LOG):
    folder = tmp_path / "gyrel"
    run_folder = folder / "spec" / bench / place
    run_folder.mkdir(parents=True)
    (run_folder / "command.log").write_text(log)
    return datasheet.Run(folder)


# command.log

def test_figures_of_a_command_log(tmp_path):
    run = whole_run(tmp_path)
    assert run.figure("loop", "spur_dbc", "tt") == -94.92
    assert run.figure("loop", "power_mw", "tt") == 1.411
    assert run.figure("loop", "n16_band", "tt") == 5
    assert "bandwidth" not in run.figures("loop", "tt")


def test_missing_figure_fails(tmp_path):
    run = whole_run(tmp_path)
    with pytest.raises(datasheet.Missing, match="no spur_predicted_on_time_dbc"):
        run.figure("loop", "spur_predicted_on_time_dbc", "tt")
    with pytest.raises(datasheet.Missing):
        run.figure("loop", "spur_dbc", "ss")


def test_missing_figure_is_kept_for_the_table(tmp_path):
    run = whole_run(tmp_path)
    assert run.attempt(run.figure, "loop", "n8_spur_dbc", "tt") is None
    assert run.missing == ["loop tt printed no n8_spur_dbc"]


def test_garbled_figure_line_fails(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("spur_dbc = -94.92\npower_mw = 1.4.1\n")
    with pytest.raises(datasheet.Garbled, match="line 2"):
        datasheet.read_figures(log)


# values.csv

def test_values_give_the_worse_end_and_the_least_margin():
    rows = [Row("reg_error", "", "vco", [("max", 5.0)], "mV", at={"temp": [-40, 125]}),
            Row("power", "", "loop", [("max", 15.0)], "mW", corners=["tt"]),
            Row("band_drift", "", "vco", [("min", 0.0)], "mV", at={"temp": [-40, 125]})]
    values = {("reg_error", f"{corner} temp={temp}"): value
              for (corner, temp), value in zip([(c, t) for c in ("tt", "ss", "ff") for t in (-40, 125)],
                                               [4.772, 5.726, 1.325, 6.502, 6.548, 6.249])}
    values |= {("power", "tt"): 1.411, ("band_drift", "ff temp=-40"): -12.58, ("band_drift", "ff temp=125"): 66.83}
    unmeasured = []
    records = {record["row"]: record for record in
               datasheet.corner_records(rows, values, {"band_drift"}, unmeasured)}
    assert records["reg_error"]["tt"] == "5.726 (125 C)" and records["reg_error"]["ff"] == "6.548 (-40 C)"
    assert records["reg_error"]["margin"] == "-1.55 mV" and records["reg_error"]["status"] == "missed"
    assert records["power"]["ss"] == "" and records["power"]["margin"] == "13.6 mW"
    assert records["power"]["status"] == "met" and records["power"]["source"] == "transistors"
    assert records["band_drift"]["tt"] == "not measured"
    assert records["band_drift"]["status"] == "pending, missed"
    assert unmeasured == ["values.csv has no band_drift at tt temp=-40", "values.csv has no band_drift at tt temp=125",
                          "values.csv has no band_drift at ss temp=-40", "values.csv has no band_drift at ss temp=125"]


def test_values_csv_with_a_garbled_line_fails(tmp_path):
    folder = tmp_path / "gyrel" / "spec"
    folder.mkdir(parents=True)
    (folder / "values.csv").write_text("row,where,value,unit,netlist\npower,tt,1.411,mW,schematic\npower,tt\n")
    with pytest.raises(ValueError, match="line 3"):
        datasheet.Run(tmp_path / "gyrel").values()


def test_sources_of_rows():
    assert datasheet.source_of(Row("phase_margin", "", "loop_gain", [("min", 55.0)])) == "model"
    assert datasheet.source_of(Row("cold_start", "", "model", [("max", 3.0)])) == "model"
    assert datasheet.source_of(Row("pump_mismatch_offsets", "", "pump_offsets", [("max", 10.0)])) == "transistors"
    assert datasheet.source_of(Row("model_agreement", "", "loop", [("max", 25.0)])) == "model and transistors"
    assert datasheet.source_of(Row("flow_setup", "", "flow", [("min", 0.0)])) == "layout"
    assert datasheet.source_of(Row("logic_bench", "", "logic", [("max", 0.0)])) == "RTL"


def test_pending_rows(tmp_path):
    path = tmp_path / "pending"
    path.write_text("# rows\ngyrel:spec:band_drift   vco bench: -12.6 mV\n\ndatasheet   not built\n")
    assert datasheet.pending_rows(path) == {"band_drift"}


# power and jitter inputs

def test_ring_current_at_6g4_from_the_tuning_csv(tmp_path):
    (tmp_path / "tuning_tt_125.csv").write_text(
        "corner,temp_c,run_temp_c,band,vctrl_v,frequency_ghz,vreg_v,ring_ma,divider_ok\n"
        "tt,125,125,6,0.3000,5.6,0.38,1.0,1\n"
        "tt,125,125,6,0.3500,7.2,0.44,2.0,1\n"
        "tt,125,125,5,0.3500,6.4,0.44,9.0,1\n"
        "tt,-40,125,6,0.3500,6.4,0.44,9.0,1\n")
    assert datasheet.ring_milliamps(tmp_path, "tt", 125, 6) == pytest.approx(1.5)
    with pytest.raises(datasheet.Missing, match="does not span"):
        datasheet.ring_milliamps(tmp_path, "tt", 125, 5)


def test_noise_shares_in_ps(tmp_path):
    run = datasheet.Run(tmp_path)
    folder = run.place("model", "tt")
    folder.mkdir(parents=True)
    (folder / "phase_noise.json").write_text(json.dumps({"rms_s": {"ring": 3e-13, "total": 5e-13}}))
    assert datasheet.noise_shares(run, "tt") == pytest.approx({"ring": 0.3, "total": 0.5})


# area

NETLIST = """** sch_path: test.sch
.subckt test a b vdd vss
N1 a b vss vss nmos_lvt l=20n nfin=2 asej='2 *1.458e-15 '
+ pdej='2 *54e-9+108e-9 '
N2 a b vdd vdd pmos_lvt l=80n nfin=4
C1 a vss {0.15f*wire_scale}
C2 a vss {10p*cap_scale}
C3 a b {1p*cap_scale}
R1 a b {50k*res_scale}
.ends
"""


def test_area_of_a_small_netlist():
    area = datasheet.cell_area(NETLIST)
    # (2 + 2) x 27 nm by (1 + 2) x 54 nm, and (4 + 2) x 27 nm by (4 + 2) x 54 nm, doubled for layout
    devices = (4 * 27 * 3 * 54 + 6 * 27 * 6 * 54) * 1e-6 * 2
    assert area["transistors"] == 2 and area["fins"] == 6
    assert area["devices_um2"] == pytest.approx(devices)
    assert area["mos_pf"] == pytest.approx(10) and area["mom_pf"] == pytest.approx(1)
    assert area["capacitors_um2"] == pytest.approx(10000 / 10 + 1000 / 2)
    assert area["resistors_um2"] == pytest.approx(50e3 / 500 * 0.1 * 0.2)
    assert area["total_um2"] == pytest.approx(devices + 1500 + 2)


def test_wire_loads_are_no_devices():
    parsed = datasheet.parse_netlist(NETLIST)
    assert parsed["wires"] == 1 and [capacitor["name"] for capacitor in parsed["capacitors"]] == ["C2", "C3"]


def test_netlist_value_that_is_no_number_fails():
    with pytest.raises(ValueError):
        datasheet.parse_netlist("R1 a b {fifty*res_scale}\n")


def test_logic_area_from_the_flow(tmp_path):
    (tmp_path / "command.log").write_text("setup_slack_ns = 0.08\narea_um2 = 963.1\ncell_area_um2 = 248.0\n")
    assert datasheet.logic_area(tmp_path) == (963.1, 248.0)
    report = tmp_path / "flow" / datasheet.FLOW_REPORT
    report.parent.mkdir(parents=True)
    report.write_text(json.dumps({"finish__design__die__area": 963.109, "finish__design__instance__area": 247.962}))
    assert datasheet.logic_area(tmp_path / "flow") == (963.109, 247.962)
    with pytest.raises(datasheet.Missing):
        datasheet.logic_area(tmp_path / "no_flow")


# jitter

JITTER_ROWS = [Row("supply_jitter", "", "vco", [("max", 8.0)], "ps", at={"temp": [-40, 125]}),
               Row("loop_ripple", "", "loop", [("max", 8.0)], "ps")]


def test_supply_jitter_comes_from_the_vco_runs(tmp_path):
    run = whole_run(tmp_path)
    figures = {-40: (0.62, 1.56, 1.99, 2.28), 125: (2.94, 3.04, 1.43, 2.20)}
    for temp, values in figures.items():
        folder = run.place("vco", "tt", temp)
        folder.mkdir(parents=True)
        names = ("tie_pp_3g2_ps", "tie_pp_clkout_3g2_ps", "tie_pp_6g4_ps", "tie_pp_clkout_6g4_ps")
        (folder / "command.log").write_text("".join(f"{name} = {value}\n" for name, value in zip(names, values)))
    # a psj folder left from an older run is never read
    stale = run.place("psj", "ss", -40)
    stale.mkdir(parents=True)
    (stale / "command.log").write_text("tie_pp_3g2_ps = 1.0\ntie_pp_clkout_3g2_ps = 1.0\n"
                                       "tie_pp_6g4_ps = 1.0\ntie_pp_clkout_6g4_ps = 1.0\n")
    supply, _ = datasheet.jitter_tables(run, JITTER_ROWS)
    text = "\n".join(supply)
    assert "(vco bench, transistors)" in text
    cells = [line.split("- ", 1)[1] for line in supply if line.startswith(("   * - ", "     - "))]
    rows = [cells[index:index + 7] for index in range(0, len(cells), 7)]
    # the worse lock point at clk_buf sets the margin: 6.4 GHz at -40 C, 3.2 GHz at 125 C
    assert rows[1] == ["tt", "-40 C", "0.62", "1.56", "1.99", "2.28", "6.01 ps"]
    assert rows[2] == ["tt", "125 C", "2.94", "3.04", "1.43", "2.20", "5.06 ps"]
    assert rows[3] == ["ss", "-40 C", "missing", "missing", "missing", "missing", "missing"]
    assert any("spec/vco/ss_temp_-40/command.log" in note for note in run.missing)


# whole command

def test_run_without_benches_writes_every_table_and_fails(tmp_path, capsys):
    spec = tmp_path / "gyrel" / "spec"
    spec.mkdir(parents=True)
    (spec / "values.csv").write_text("row,where,value,unit,netlist\npower,tt,1.411,mW,schematic\n")
    out = tmp_path / "generated"
    assert datasheet.main(["--runs", str(tmp_path / "gyrel"), "--commit", "abc1234", "--out", str(out)]) == 1
    for name in ("corners.rst", "jitter.rst", "spur.rst", "power_area.rst"):
        first = (out / name).read_text().splitlines()[0]
        assert first.startswith(".. generated by benches/datasheet.py") and "commit abc1234, date not given" in first
    assert "missing: no flow result" in capsys.readouterr().err
    assert "not measured" in (out / "corners.rst").read_text()


VCO_LOG = """band_3g2 = 2
vctrl_3g2_mv = 301.9
vctrl_3g2_other_temp_mv = 298.7
band_6g4 = 7
vctrl_6g4_mv = 309.7
vctrl_6g4_other_temp_mv = 302.3
band_drift_margin_mv = 48.56
reg_error_mv = 1.94
reg_overshoot_mv = 2.65
"""


def test_temperature_table_takes_each_end_and_keeps_what_is_missing(tmp_path):
    run = whole_run(tmp_path, "vco", "tt_temp_125", VCO_LOG)
    table = datasheet.temperature_table(run)
    cells = [line.strip().removeprefix("* - ").removeprefix("- ") for line in table[3:] if line]
    hot_row = cells[cells.index("125 C") - 1:][:11]
    assert hot_row == ["tt", "125 C", "2", "301.9", "298.7", "7", "309.7", "302.3", "48.6", "1.94", "2.65"]
    # the other end and the other corners ran no bench here
    cold_row = cells[cells.index("-40 C") - 1:][:11]
    assert cold_row[2:] == ["missing"] * 9
    assert any("tt_temp_-40" in reason for reason in run.missing)
