import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import pump as bench  # noqa: E402


def power_up_decks(monkeypatch, vdd):
    decks = {}

    def run_decks(setup, given, retries=None):
        decks.update({name: text for name, text, _ in given})
        return {name: name for name in decks}

    monkeypatch.setattr(bench, "run_decks", run_decks)
    monkeypatch.setattr(bench, "copy_state", lambda plot, tag, index=-1: {})
    setup = {"vdd": vdd, "header": Path("header.spice"), "netlist": Path("cells.spice")}
    bench.power_up(setup, (14, 23))
    return decks


def start_of(text):
    return {node: float(volts) for node, volts in re.findall(r"(?m)^\.ic v\(([^)]+)\)=(\S+)$", text)}


def test_servo_starts_from_en_low_and_the_buffer_input_from_vctrl(monkeypatch):
    decks = power_up_decks(monkeypatch, 0.665)
    assert set(decks) == {"idle_14", "idle_23"}
    start = start_of(decks["idle_23"])
    for node in ("xcp__i23.vgp", "xcp__i23.servomirror", "vdd"):
        assert start[node] == 0.665
    assert start["vctrl__i23"] == 0.35
    assert start["xcp__i23.vctrlf"] == 0.35
    assert " uic" in decks["idle_23"]


def test_every_code_starts_its_own_buffer_input(monkeypatch):
    decks = power_up_decks(monkeypatch, 0.735)
    assert start_of(decks["idle_14"])["xcp__i14.vctrlf"] == 0.35
    assert "xcp__i23" not in decks["idle_14"]
