import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
logic = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(logic)

PASSED = '<testcase name="{name}" classname="test_gyrel_ctrl" time="1.0" />'
FAILED = '<testcase name="{name}" classname="test_gyrel_ctrl" time="1.0"><failure message="x" /></testcase>'
ERROR = '<testcase name="{name}" classname="test_gyrel_ctrl" time="1.0"><error message="x" /></testcase>'


def results_file(folder, *cases):
    path = folder / "results.xml"
    body = "".join(template.format(name=name) for template, name in cases)
    path.write_text(f'<testsuites><testsuite name="all">{body}</testsuite></testsuites>')
    return path


def test_every_case_passing_gives_no_failure(tmp_path):
    path = results_file(tmp_path, (PASSED, "cold_start/corner=tt"), (PASSED, "pinned_low"))
    results = logic.outcomes(path)
    assert results == {"cold_start/corner=tt": True, "pinned_low": True}
    assert logic.failed_cases(["cold_start", "pinned_low"], results) == []


def test_failure_and_error_both_count(tmp_path):
    path = results_file(tmp_path, (FAILED, "pinned_low"), (ERROR, "band_gap"), (PASSED, "dead_ring"))
    failed = logic.failed_cases(["pinned_low", "band_gap", "dead_ring"], logic.outcomes(path))
    assert failed == [("pinned_low", "failed"), ("band_gap", "failed")]


def test_one_failing_corner_fails_the_case(tmp_path):
    path = results_file(tmp_path, (PASSED, "cold_start/corner=tt"), (FAILED, "cold_start/corner=ss"))
    assert logic.failed_cases(["cold_start"], logic.outcomes(path)) == [("cold_start", "failed")]
    assert logic.failed_cases(["cold_start/corner=tt"], logic.outcomes(path)) == []


def test_a_case_that_did_not_run_fails(tmp_path):
    path = results_file(tmp_path, (PASSED, "pinned_low"))
    assert logic.failed_cases(["pinned_low", "ratio_change"], logic.outcomes(path)) == [
        ("ratio_change", "did not run")]
    # a name that only shares a prefix is not the case
    path = results_file(tmp_path, (PASSED, "pinned_low_extra"))
    assert logic.failed_cases(["pinned_low"], logic.outcomes(path)) == [("pinned_low", "did not run")]


def test_missing_results_fail_every_case(tmp_path):
    assert logic.outcomes(tmp_path / "results.xml") is None
    assert logic.failed_cases(["a", "b"], None) == [("a", "did not run"), ("b", "did not run")]


def test_garbled_results_raise(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text('<testsuites><testsuite name="all"><testcase name="pinned_low"')
    with pytest.raises(logic.BenchError, match="unreadable"):
        logic.outcomes(path)
    path.write_text('<testsuites><testcase classname="x" /></testsuites>')
    with pytest.raises(logic.BenchError, match="without a name"):
        logic.outcomes(path)


def test_every_listed_case_exists_in_the_bench():
    source = (ROOT / "tb" / "test_gyrel_ctrl.py").read_text()
    for case in logic.CASES:
        assert f"async def {case.split('/')[0]}(" in source
