import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import model_blocks as blocks  # noqa: E402
from model_measure import MeasurementError  # noqa: E402

VDD = 0.7
CODE = 0.34 * VDD / 63


def steps(levels, step=blocks.LADDER_STEP):
    time = np.linspace(0.0, step * len(levels), 3001)
    index = np.minimum((time / step).astype(int), len(levels) - 1)
    return time, np.asarray(levels)[index]


def test_exact_levels_read_no_error():
    levels = [(0.34 + 0.34 * code / 63) * VDD for code in blocks.LADDER_CODES]
    read, errors = blocks.ladder_errors(*steps(levels), VDD)
    assert read == pytest.approx(levels, abs=1e-9)
    assert errors == pytest.approx([0.0, 0.0, 0.0], abs=1e-6)


def test_errors_in_codes_with_their_sign():
    levels = [(0.34 + 0.34 * code / 63) * VDD for code in blocks.LADDER_CODES]
    levels[1] += 2 * CODE
    levels[2] -= 0.5 * CODE
    _, errors = blocks.ladder_errors(*steps(levels), VDD)
    assert errors == pytest.approx([0.0, 2.0, -0.5], abs=1e-6)


def test_worst_error_keeps_the_sign_in_either_order():
    assert blocks.worst_error([0.3, -0.8, 0.5]) == -0.8
    assert blocks.worst_error([-0.5, 0.9, -0.3]) == 0.9


def test_short_record_fails():
    time, vctrl = steps([0.25, 0.3])
    with pytest.raises(MeasurementError):
        blocks.ladder_errors(time, vctrl, VDD)
