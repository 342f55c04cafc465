import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import bench  # noqa: E402


def sources(lines):
    return {line.split()[0]: line.split()[3] for line in lines if line.startswith("v")}


def test_ladder_code_defaults_to_zero():
    codes = {"band": 5, "icp": 23, "divsel": 4, "presel": 1, "hold": 1, "en": 1, "cp_en": 0}
    levels = sources(bench.controls(codes, 0.7))
    assert [float(levels[f"vpre{bit}"]) for bit in range(6)] == [0.0] * 6
    assert float(levels["vpresel0"]) == 0.7


def test_ladder_code_bits_most_significant_on_pre5():
    codes = {"band": 0, "icp": 0, "divsel": 4, "presel": 3, "pre": 37, "hold": 1, "en": 1, "cp_en": 0}
    levels = sources(bench.controls(codes, 0.7))
    assert [float(levels[f"vpre{bit}"]) for bit in (5, 4, 3, 2, 1, 0)] == [0.7, 0.0, 0.0, 0.7, 0.0, 0.7]


def test_controls_without_a_needed_code_fail():
    codes = {"band": 0, "icp": 0, "divsel": 4, "hold": 1, "en": 1, "cp_en": 0}
    try:
        bench.controls(codes, 0.7)
    except KeyError:
        return
    raise AssertionError("controls ran without presel")
