import pytest

from gyrel.pump import mismatch_pct, worst_mismatch_pct


def test_mismatch_in_both_orders():
    assert mismatch_pct(10e-6, 11e-6) == pytest.approx(-9.5238, abs=1e-3)
    assert mismatch_pct(11e-6, 10e-6) == pytest.approx(9.5238, abs=1e-3)


@pytest.mark.parametrize("pairs, worst", [
    ([(11e-6, 10e-6), (10e-6, 10.5e-6)], 9.5238),
    ([(10e-6, 11e-6), (10.5e-6, 10e-6)], -9.5238),
])
def test_worst_keeps_sign_in_either_order(pairs, worst):
    assert worst_mismatch_pct(pairs) == pytest.approx(worst, abs=1e-3)
    assert worst_mismatch_pct(pairs[::-1]) == pytest.approx(worst, abs=1e-3)


def test_bad_currents_raise():
    with pytest.raises(ValueError, match="no positive total"):
        mismatch_pct(0, 0)
    with pytest.raises(ValueError, match="no positive total"):
        mismatch_pct(-10e-6, 5e-6)
    with pytest.raises(ValueError, match="no pump current"):
        worst_mismatch_pct([])
