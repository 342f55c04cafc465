import sys
import tomllib
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import crossings  # noqa: E402
import margins  # noqa: E402
from crossings import Crossing  # noqa: E402
from margins import Outcome, Row  # noqa: E402

HEADER = "row,where,value,unit,netlist\n"
FAST_HOT = Crossing("fast_hot", "ff, 0.665 V, 125 C", "ff", {"vdd": 0.665, "temp": 125}, ("pump",))
PUMP = (HEADER + "pump_mismatch,ff temp=125.0 vdd=0.665,1.108,%,schematic\n"
        "pump_mismatch_offsets,ff temp=125.0 vdd=0.665,7.202,%,schematic\n"
        "pump_mismatch_seeded,ff temp=125.0 vdd=0.665,0.9916,%,schematic\n"
        "pump_servo_settle,ff temp=125.0 vdd=0.665,31.63,ns,schematic\n")


def values_file(tmp_path, text):
    path = tmp_path / "spec" / "values.csv"
    path.parent.mkdir(parents=True)
    path.write_text(text)
    return path


# the crossings' benches

def test_every_crossing_runs_configured_benches_and_reads_the_supply_jitter():
    configured = {bench["name"] for bench in tomllib.loads((margins.ROOT / margins.CONFIG).read_text())["bench"]}
    for crossing in crossings.CROSSINGS:
        assert set(crossing.benches) <= configured, crossing.name
        assert "vco" in crossing.benches, crossing.name
        assert "loop" in crossing.benches, crossing.name
    high = next(crossing for crossing in crossings.CROSSINGS if crossing.name == "ff_passives_high")
    assert high.settings["res_scale"] == high.settings["cap_scale"] == 1.2


def test_records_carry_the_loops_lock_rows():
    rows = margins.read_rows()
    outcomes = {("ff_passives_high", "loop"): Outcome({("lock_corners", "ff"): 2.6, ("static_phase_error", "ff"): 2.6,
                                                       ("ref_spur", "ff"): -88.8})}
    found = {record["row"]: record for record in crossings.records(rows, outcomes)}
    assert found["lock_corners"]["status"] == "met" and found["lock_corners"]["margin"] == "7.4"
    assert found["ref_spur"]["where"] == "ff res_scale=1.2 cap_scale=1.2 temp=-40"
    # a lock row without its figure is a failed record, never a pass
    assert found["model_agreement"]["status"] == "failed"
    # the typical corner's own rows stay out
    assert "lock_typical" not in found and "power" not in found


# where columns

def test_settings_known_answer():
    assert crossings.settings_in("ff temp=125.0 vdd=0.665") == ("ff", [("temp", 125.0), ("vdd", 0.665)])
    assert crossings.settings_in("ss") == ("ss", [])


@pytest.mark.parametrize("where", ["", "temp=125.0 ff", "ff temp=hot", "ff temp", "ff =125"])
def test_garbled_where_fails(where):
    with pytest.raises(ValueError):
        crossings.settings_in(where)


def test_where_of_a_crossing():
    assert crossings.where_of(FAST_HOT) == "ff vdd=0.665 temp=125"


# values made elsewhere

def test_values_at_the_crossing_pass_in_any_order(tmp_path):
    assert crossings.stray(values_file(tmp_path, PUMP), FAST_HOT) is None


@pytest.mark.parametrize("where", [
    "ff temp=-40.0 vdd=0.665",          # another temperature
    "ff temp=125.0",                    # the supply setting dropped
    "ss temp=125.0 vdd=0.665",          # another corner
    "ff temp=125.0 vdd=0.665 temp=-40",  # the row's own list beside the setting
])
def test_values_made_elsewhere_are_caught(tmp_path, where):
    text = PUMP.replace("ff temp=125.0 vdd=0.665", where, 1)
    assert "pump_mismatch was made at" in crossings.stray(values_file(tmp_path, text), FAST_HOT)


def test_settings_replace_the_rows_own_temperature_list():
    row = Row("reg_error", "", "vco", [("max", 5.0)], "mV", at={"temp": [-40, 125]})
    assert margins.places(row, "ss", ("vdd", "temp")) == ["ss"]
    assert margins.places(row, "ss") == ["ss temp=-40", "ss temp=125"]
    assert margins.plain_where("ss temp=-40.0 vdd=0.665", ("vdd", "temp")) == "ss"


def test_a_run_is_read_at_its_corner(tmp_path):
    values_file(tmp_path, PUMP)
    (tmp_path / "run.log").write_text("")
    outcome = margins.collect(tmp_path, tmp_path / "run.log", 0, margins.read_rows(), "pump", "ff", ("vdd", "temp"))
    assert outcome.reason is None and outcome.values[("pump_servo_settle", "ff")] == 31.63
    assert crossings.check(outcome, tmp_path, FAST_HOT).reason is None


def test_a_stray_value_fails_the_run(tmp_path):
    values_file(tmp_path, PUMP.replace("vdd=0.665", "vdd=0.735"))
    outcome = crossings.check(Outcome({}), tmp_path, FAST_HOT)
    assert outcome.reason.startswith("row pump_mismatch was made at ff temp=125.0 vdd=0.735")


def test_garbled_values_file_fails_the_run(tmp_path):
    values_file(tmp_path, HEADER + "pump_mismatch,ff temp=warm,1.1,%,schematic\n")
    assert "no number" in crossings.check(Outcome({}), tmp_path, FAST_HOT).reason


# the table

ROWS = [Row("pump_mismatch", "", "pump", [("max", 2.0)], "%"),
        Row("pump_servo_settle", "", "pump", [("max", 80.0)], "ns"),
        Row("static_phase_error", "", "pump", [("max", 3.0)], "ps", stretch=True),
        Row("power", "", "pump", [("max", 15.0)], "mW", corners=["tt"]),
        Row("band_overlap", "", "vco", [("min", 5.0)], "%", at={"temp": [-40, 125]})]


def test_records_judge_each_row_and_keep_a_failed_run():
    outcomes = {("fast_hot", "pump"): Outcome({("pump_mismatch", "ff"): 2.5, ("pump_servo_settle", "ff"): 31.63,
                                               ("static_phase_error", "ff"): 3.5}),
                ("slow_cold", "vco"): Outcome({}, "vco: the divider miscounts in band 2 at 125 C")}
    found = crossings.records(ROWS, outcomes)
    summary = [(record["crossing"], record["row"], record["figure"], record["margin"], record["status"])
               for record in found]
    assert summary == [("slow_cold", "band_overlap", "", "", "failed"),
                       ("fast_hot", "pump_mismatch", "2.5", "-0.5", "missed"),
                       ("fast_hot", "pump_servo_settle", "31.63", "48.37", "met"),
                       ("fast_hot", "static_phase_error", "3.5", "-0.5", "missed")]
    assert found[0]["note"] == "vco: the divider miscounts in band 2 at 125 C"
    assert found[0]["where"] == "ss vdd=0.665 temp=-40" and found[3]["limit"] == "max stretch"


def test_a_row_without_a_value_is_never_left_out():
    found = crossings.records(ROWS[:1], {("fast_hot", "pump"): Outcome({})})
    assert [(record["status"], record["note"]) for record in found] == [("failed", "no value in spec/values.csv")]


def test_summary_has_binding_rows_with_a_column_a_crossing():
    outcomes = {("fast_hot", "pump"): Outcome({("pump_mismatch", "ff"): 2.5, ("pump_servo_settle", "ff"): 31.63,
                                               ("static_phase_error", "ff"): 3.5}),
                ("slow_cold", "pump"): Outcome({("pump_mismatch", "ss"): 1.2, ("pump_servo_settle", "ss"): 40.0})}
    table = crossings.summary(ROWS, crossings.records(ROWS, outcomes))
    assert table == [["``pump_mismatch``", "at most 2 %", "pump", "1.2", "2.5, missed", "", ""],
                     ["``pump_servo_settle``", "at most 80 ns", "pump", "40", "31.63", "", ""]]
