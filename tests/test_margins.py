import sys
import tomllib
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import margins  # noqa: E402
from margins import Outcome, Row  # noqa: E402

HEADER = "row,where,value,unit,netlist\n"


def run_folder(tmp_path, text=None, log=""):
    folder = tmp_path / "pump_tt"
    tmp_path.mkdir(parents=True, exist_ok=True)
    if text is not None:
        (folder / "spec").mkdir(parents=True)
        (folder / "spec" / "values.csv").write_text(text)
    log_path = tmp_path / "pump_tt.log"
    log_path.write_text(log)
    return folder, log_path


# limits

def test_rows_follow_the_include_and_keep_their_settings():
    rows = {row.name: row for row in margins.read_rows()}
    assert rows["pump_mismatch"].limits == [("max", 2.0)] and rows["pump_mismatch"].bench == "pump"
    assert rows["range_high"].limits == [("min", 6.4)]
    assert rows["supply_jitter_stretch"].stretch and not rows["supply_jitter"].stretch
    assert rows["pump_servo_settle"].bench == "pump"


def configured_benches():
    return {bench["name"] for bench in tomllib.loads((margins.ROOT / margins.CONFIG).read_text())["bench"]}


def test_every_bench_run_is_configured_and_runs_the_supply_jitter_rows():
    rows = {row.name: row for row in margins.read_rows()}
    assert set(margins.BENCHES) <= configured_benches()
    assert rows["supply_jitter"].bench == rows["supply_jitter_stretch"].bench == "vco"
    assert "vco" in margins.BENCHES


def test_places_cover_temperature_ends_and_corner_lists():
    vco = Row("reg_error", "", "vco", [("max", 5.0)], "mV", at={"temp": [-40, 125]})
    power = Row("power", "", "loop", [("max", 15.0)], "mW", corners=["tt"])
    assert margins.places(vco, "ss") == ["ss temp=-40", "ss temp=125"]
    assert margins.places(power, "tt") == ["tt"]
    assert margins.places(power, "ss") == []


# margins

def test_max_row_known_answer():
    margin1, margin2, kept, status = margins.judge("max", 2.0, False, 1.389, 1.5)
    assert margin1 == pytest.approx(0.611) and margin2 == pytest.approx(0.5)
    assert kept == pytest.approx(0.5 / 0.611) and status == "met"


def test_min_row_known_answer():
    margin1, margin2, kept, status = margins.judge("min", 6.4, False, 8.777, 7.6)
    assert margin1 == pytest.approx(2.377) and margin2 == pytest.approx(1.2)
    assert kept == pytest.approx(1.2 / 2.377) and status == "met"


def test_missed_row():
    margin1, margin2, kept, status = margins.judge("max", 10.0, False, 9.0, 10.5)
    assert margin2 == pytest.approx(-0.5) and kept == pytest.approx(-0.5)
    assert status == "missed"


def test_row_missed_at_both_scales_has_no_kept_fraction():
    assert margins.judge("min", 0.0, False, -12.6, -13.0)[2:] == (None, "missed")


@pytest.mark.parametrize("figure1, figure2, status", [
    (1.0, 9.5, "keeps under a fifth"),   # margin 9 falls to 0.5
    (9.5, 1.0, "met"),                   # margin 0.5 grows to 9
    (1.0, 8.1, "met"),                   # a little over a fifth is kept
])
def test_fifth_rule_both_ways(figure1, figure2, status):
    assert margins.judge("max", 10.0, False, figure1, figure2)[3] == status


def test_stretch_row_is_not_held_to_the_fifth():
    assert margins.judge("max", 10.0, True, 1.0, 9.5)[3] == "met"


# run results

ROWS = margins.read_rows()
PUMP_TT = (HEADER + "pump_mismatch,tt wire_scale=2.0,1.153,%,schematic\n"
           "pump_mismatch_offsets,tt wire_scale=2.0,7.527,%,schematic\n"
           "pump_mismatch_seeded,tt wire_scale=2.0,0.8113,%,schematic\n")
SETTLE = "pump_servo_settle,tt wire_scale=2.0,53.67,ns,schematic\n"


def collect(tmp_path, text, returncode=0, log=""):
    folder, log_path = run_folder(tmp_path, text, log)
    return margins.collect(folder, log_path, returncode, ROWS, "pump", "tt")


def test_values_are_read_with_the_wire_scale_dropped(tmp_path):
    outcome = collect(tmp_path, PUMP_TT + SETTLE)
    assert outcome.reason is None
    assert outcome.values[("pump_mismatch", "tt")] == 1.153 and outcome.values[("pump_servo_settle", "tt")] == 53.67
    assert margins.plain_where("ss temp=-40 wire_scale=2.0") == "ss temp=-40"


def test_missing_values_file_fails(tmp_path):
    log = "pump tt: the command of bench pump exited with 1: pump: idle_3: ngspice failed\nNot a sign-off.\n"
    assert collect(tmp_path, None, 1, log).reason == log.splitlines()[0]
    assert collect(tmp_path / "quiet", None, 0).reason == "no spec/values.csv"


@pytest.mark.parametrize("text", [
    "",
    "row;where;value\n",
    PUMP_TT + "pump_servo_settle,tt,5.3.67,ns,schematic\n",
    PUMP_TT + "pump_servo_settle,tt,53.67\n",
])
def test_garbled_values_file_fails(tmp_path, text):
    assert "values.csv" in collect(tmp_path, text).reason


def test_missing_row_fails(tmp_path):
    assert "pump_servo_settle at tt" in collect(tmp_path, PUMP_TT).reason
    assert "pump_servo_settle at tt" in collect(tmp_path / "nan", PUMP_TT + SETTLE.replace("53.67", "nan")).reason


def test_nonzero_exit_fails_with_the_last_error_line(tmp_path):
    log = "pump tt: mismatch_pct=1.153\nTraceback (most recent call last):\nKeyError: 'x'\nNot a sign-off.\n"
    assert collect(tmp_path, PUMP_TT + SETTLE, 1, log).reason == "KeyError: 'x'"
    log = "vco ff temp=-40: divider_failures=0\nrow static_phase_error, missed on the schematic: 4.771 ps\n"
    assert collect(tmp_path / "plain", PUMP_TT + SETTLE, 2, log).reason == "signoff sim exited with 2"


def test_nonzero_exit_from_a_missed_binding_row_is_no_failure(tmp_path):
    missed = PUMP_TT.replace("1.153", "2.5") + SETTLE
    assert collect(tmp_path, missed, 1).reason is None
    assert collect(tmp_path / "met", PUMP_TT + SETTLE, 1).reason == "signoff sim exited with 1"


# the table

def test_records_mark_a_failed_run_and_keep_its_reason():
    rows = [Row("pump_mismatch", "", "pump", [("max", 2.0)], "%"), Row("power", "", "loop", [("max", 15.0)], "mW")]
    outcomes = {("pump", "tt", 1): Outcome({("pump_mismatch", "tt"): 1.389}),
                ("pump", "tt", 2): Outcome({}, "no spec/values.csv"),
                ("pump", "ss", 1): Outcome({("pump_mismatch", "ss"): 1.0}),
                ("pump", "ss", 2): Outcome({("pump_mismatch", "ss"): 1.9})}
    found = margins.records(rows, outcomes, ["tt", "ss"])
    assert [(record["where"], record["status"]) for record in found] == [("tt", "failed"), ("ss", "keeps under a fifth")]
    assert found[0]["figure_ws1"] == "1.389" and found[0]["note"] == "wire_scale 2: no spec/values.csv"
    assert found[1]["margin_ws1"] == "1" and found[1]["kept"] == "0.100"
    table = margins.summary(rows, found)
    assert table == [["``pump_mismatch``", "at most 2 %", "1.389 at tt", "1.9 at ss", "0.10", "failed"]]


def record(row, where, figure, run):
    return {column: "" for column in margins.COLUMNS} | {"row": row, "where": where, "figure_ws1": figure, "run": run}


def test_merge_replaces_the_rerun_bench_and_keeps_the_rest():
    rows = [margins.Row("lock", "", "loop", [("max", 10.0)]), margins.Row("overlap", "", "vco", [("min", 5.0)])]
    old = [record("lock", "tt", "3.5", "first"), record("overlap", "tt temp=-40", "70", "first"),
           record("overlap", "ss temp=-40", "80", "first")]
    new = [record("overlap", "tt temp=-40", "72", "second")]
    found = margins.merged(rows, old, new, ["tt"])
    assert [(item["row"], item["where"], item["run"]) for item in found] == [
        ("lock", "tt", "first"), ("overlap", "tt temp=-40", "second"), ("overlap", "ss temp=-40", "first")]


def test_merge_keeps_the_order_whichever_list_comes_first():
    rows = [margins.Row("lock", "", "loop", [("max", 10.0)]), margins.Row("overlap", "", "vco", [("min", 5.0)])]
    old = [record("overlap", "tt temp=-40", "70", "first")]
    new = [record("lock", "ss", "5.0", "second")]
    assert [item["row"] for item in margins.merged(rows, old, new, ["ss"])] == ["lock", "overlap"]


def test_a_table_of_other_columns_fails(tmp_path):
    path = tmp_path / "margins.csv"
    path.write_text("# generated\nrow,where,value\nlock,tt,3\n")
    with pytest.raises(ValueError):
        margins.read_table(path)
