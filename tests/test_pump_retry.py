import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import pump as bench  # noqa: E402
from bench import SimulationFailed  # noqa: E402

STOPPED = "ngspice failed (doAnalyses: TRAN:  Timestep too small; time = 3.03e-10)"


def fake_runs(monkeypatch, outcomes, second=None):
    """Outcomes by deck name: a plot, or the message of a failed run. second is what a rerun gives."""
    reruns = []

    def start(setup, name, text):
        return name, text

    def finish(setup, started, tstop=None):
        name, _ = started
        setup["cpu_s"][name] = 1.0
        if outcomes[name].startswith("ngspice"):
            raise SimulationFailed(f"{name}: {outcomes[name]}")
        return outcomes[name]

    def simulate(setup, name, text, tstop=None):
        reruns.append((name, text))
        setup["cpu_s"][name] = 2.0
        if second is not None:
            raise SimulationFailed(f"{name}: {second}")
        return f"rerun of {name}"

    monkeypatch.setattr(bench, "start", start)
    monkeypatch.setattr(bench, "finish", finish)
    monkeypatch.setattr(bench, "simulate", simulate)
    return reruns


def test_stopped_run_is_repeated_from_its_retry(monkeypatch):
    reruns = fake_runs(monkeypatch, {"a": "plot a", "b": STOPPED})
    setup = {"cpu_s": {}}
    plots = bench.run_decks(setup, [("a", "deck a", 1.0), ("b", "deck b", 1.0)], {"a": "fine a", "b": "fine b"})
    assert plots == {"a": "plot a", "b": "rerun of b"}
    assert reruns == [("b", "fine b")]
    assert setup["cpu_s"] == {"a": 1.0, "b_stopped": 1.0, "b": 2.0}
    assert setup["held_retries"] == 1


def test_retries_are_counted(monkeypatch):
    fake_runs(monkeypatch, {"a": STOPPED, "b": "plot b", "c": STOPPED})
    setup = {"cpu_s": {}}
    bench.run_decks(setup, [(name, f"deck {name}", 1.0) for name in "abc"], {name: f"fine {name}" for name in "abc"})
    assert setup["held_retries"] == 2


def test_no_retry_leaves_no_count(monkeypatch):
    fake_runs(monkeypatch, {"a": "plot a"})
    setup = {"cpu_s": {}}
    bench.run_decks(setup, [("a", "deck a", 1.0)], {"a": "fine a"})
    assert "held_retries" not in setup


@pytest.mark.parametrize("message", [
    "ngspice failed (Error: Transient op failed, timestep too small)",
    'ngspice failed (doAnalyses: TRAN:  Timestep too small; initial timepoint: trouble with node "en")',
])
def test_run_without_a_start_is_not_repeated(monkeypatch, message):
    reruns = fake_runs(monkeypatch, {"a": message})
    setup = {"cpu_s": {}}
    with pytest.raises(SimulationFailed, match="(?i)too small"):
        bench.run_decks(setup, [("a", "deck a", 1.0)], {"a": "fine a"})
    assert reruns == []
    assert "held_retries" not in setup


def test_other_failure_is_not_repeated(monkeypatch):
    reruns = fake_runs(monkeypatch, {"a": "ngspice failed (singular matrix)"})
    with pytest.raises(SimulationFailed, match="singular"):
        bench.run_decks({"cpu_s": {}}, [("a", "deck a", 1.0)], {"a": "fine a"})
    assert reruns == []


def test_stop_without_retry_fails(monkeypatch):
    fake_runs(monkeypatch, {"a": STOPPED})
    with pytest.raises(SimulationFailed, match="too small"):
        bench.run_decks({"cpu_s": {}}, [("a", "deck a", 1.0)])


def test_second_stop_fails(monkeypatch):
    reruns = fake_runs(monkeypatch, {"a": STOPPED}, second=STOPPED)
    with pytest.raises(SimulationFailed, match="too small"):
        bench.run_decks({"cpu_s": {}}, [("a", "deck a", 1.0)], {"a": "fine a"})
    assert len(reruns) == 1


NO_OP = "ngspice failed (Error: Transient op failed, timestep too small)"


def test_run_without_an_operating_point_is_repeated_with_a_lower_shunt(monkeypatch):
    reruns = fake_runs(monkeypatch, {"a": "plot a", "b": NO_OP})
    setup = {"cpu_s": {}}
    decks = [("a", ".options rshunt=1e+10\ndeck a", 1.0), ("b", ".options reltol=1e-4 rshunt=1e+10\ndeck b", 1.0)]
    plots = bench.run_decks(setup, decks)
    assert plots == {"a": "plot a", "b": "rerun of b"}
    assert reruns == [("b", ".options reltol=1e-4 rshunt=1e+09\ndeck b")]
    assert setup["cpu_s"] == {"a": 1.0, "b_no_op": 1.0, "b": 2.0}
    assert setup["op_retries"] == 1 and "held_retries" not in setup


def test_second_run_without_an_operating_point_fails(monkeypatch):
    reruns = fake_runs(monkeypatch, {"a": NO_OP}, second=NO_OP)
    with pytest.raises(SimulationFailed, match="op failed"):
        bench.run_decks({"cpu_s": {}}, [("a", ".options rshunt=1e+10\ndeck a", 1.0)])
    assert len(reruns) == 1


class FlatPlot:
    def __init__(self, current):
        self.time = bench.np.linspace(0, bench.HELD_STOP, 41)
        self.current = current

    def vector(self, name):
        return bench.np.full(self.time.size, self.current)


def fake_quasi_static(monkeypatch, stopped):
    """Held runs that read 10 uA, the ones named in stopped repeated by run_decks."""
    passed = {}

    def run_decks(setup, decks, retries=None):
        passed.update(retries or {})
        for name in stopped:
            retries.pop(name)
        return {name: FlatPlot(10e-6) for name, _, _ in decks}

    monkeypatch.setattr(bench, "deck", lambda setup, name, *args, options="", **kwargs: f"{name} {options}")
    monkeypatch.setattr(bench, "for_copy", lambda state, tag: [])
    monkeypatch.setattr(bench, "run_decks", run_decks)
    return passed


def test_repeated_runs_are_named_by_case_and_side(monkeypatch):
    fake_quasi_static(monkeypatch, ["sense_1", "sense_2"])
    cases = [("s0", None, (0.25, 14)), ("s1", None, (0.25, 23))]
    repeated = set()
    found = bench.quasi_static({}, "sense", cases, {(0.25, 14): {}, (0.25, 23): {}}, repeated=repeated)
    assert repeated == {("s0", "down"), ("s1", "up")}
    assert found["s1"] == pytest.approx((10e-6, -10e-6))


def test_runs_with_the_retry_options_are_not_repeated(monkeypatch):
    passed = fake_quasi_static(monkeypatch, [])
    cases = [("renominal_0", None, (0.25, 14))]
    bench.quasi_static({}, "renominal", cases, {(0.25, 14): {}}, options=bench.HELD_RETRY_OPTIONS)
    assert passed == {}
