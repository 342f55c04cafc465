import pytest

from gyrel import rules


def test_ratio_from_divsel():
    assert [rules.ratio_from_divsel(d) for d in range(5)] == [8, 10, 12, 14, 16]
    with pytest.raises(ValueError):
        rules.ratio_from_divsel(5)


def test_band_count_floors():
    assert rules.band_count(6.4e9, 16, 400e6) == 32
    assert rules.band_count(6.4e9 * 0.999, 16, 400e6) == 31
    assert rules.band_count(3.2e9, 16, 400e6) == 16
    assert rules.band_count(6.4e9, 8, 400e6, cycles=160) == 320


def test_search_band_closest_whatever_the_count():
    assert rules.search_band({0: 10, 1: 20, 2: 31, 3: 40, 4: 50}) == 2
    # end bands
    assert rules.search_band({b: 40 + b for b in range(8)}) == 0
    assert rules.search_band({b: 10 + b for b in range(8)}) == 7


def test_search_band_unequal_counts_both_orders():
    assert rules.search_band({3: 30, 4: 35}) == 3
    assert rules.search_band({3: 29, 4: 34}) == 4
    assert rules.search_band({3: 35, 4: 30}) == 4
    assert rules.search_band({3: 34, 4: 29}) == 3


def test_search_band_tie_takes_the_lower_band():
    assert rules.search_band({5: 34, 6: 30}) == 5
    assert rules.search_band({6: 34, 5: 30}) == 5
    with pytest.raises(ValueError):
        rules.search_band({})


def test_trim_code_rounds_half_up():
    assert rules.trim_code(216, 16, 309) == 23          # 22.89
    assert rules.trim_code(2 * 309, 1, 309) == 1         # 0.5 exactly
    assert rules.trim_code(4 * 309, 2, 309) == 1         # 0.5 exactly
    assert rules.trim_code(4 * 309 + 1, 2, 309) == 0     # just under 0.5
    assert rules.trim_code(8, 5, 3) == 2                 # 1.875
    assert rules.trim_code(10, 5, 5) == 3                # 2.5 exactly


def test_trim_code_saturates_and_never_wraps():
    assert rules.trim_code(1, 16, 309) == 127
    assert rules.trim_code(38, 16, 309) == 127           # 130.1
    assert rules.trim_code(39, 16, 309) == 127           # 126.8 rounds up to 127
    assert rules.trim_code(40, 16, 309) == 124
    assert rules.trim_code(100000, 8, 309) == 0


def test_trim_code_without_a_gain_count():
    assert rules.trim_code(0, 16, 309) == 127
    assert rules.trim_code(-3, 8, 309) == 127


def test_gain_counts_at_ratio_8_in_the_order_low_high_ladder():
    assert rules.gain_counts(5.0e9, 6.35e9, 6.4e9, 400e6) == (250, 317, 320)
    assert rules.gain_counts(6.4e9, 5.0e9, 6.35e9, 400e6) == (320, 250, 317)


def test_preset_constants_follow_the_low_preset_and_the_ladder_code():
    low_code = (rules.LOW_FRACTION - rules.LADDER_BOTTOM) / rules.LADDER_SPAN * rules.LADDER_MAX
    assert rules.ladder_fraction(rules.GAIN_LADDER_CODE) == pytest.approx(0.6152, abs=1e-4)
    assert rules.PRESET_LOW_64THS == round(64 * (low_code - 1)) == 478
    assert rules.PRESET_SPAN_64THS == round(64 * (rules.GAIN_LADDER_CODE - low_code)) == 2722


def test_predicted_preset_on_the_line_through_the_low_and_ladder_counts():
    # 320 counts lie 25/55 of the way from 295 to 350: 0.3430 V at 0.7 V, code 26.8 once one is taken for the bow
    assert rules.predicted_preset(295, 350, 16) == 27
    # the target at the low preset's count gives the low preset's code less one (8.47 - 1)
    assert rules.predicted_preset(160, 220, 8) == 7
    assert rules.predicted_preset(320, 380, 16) == 7
    # and at the ladder count, code 51 less one
    assert rules.predicted_preset(100, 160, 8) == 50
    assert rules.predicted_preset(250, 320, 16) == 50


def test_predicted_preset_known_answer_of_the_span():
    # 478 + floor(7 x 2722 / 9) = 2595 sixty-fourths, code 41; a span of 2711 would give 2586 and code 40
    assert rules.predicted_preset(153, 162, 8) == 41
    assert rules.predicted_preset(313, 322, 16) == 41


def test_predicted_preset_follows_the_ratio_and_the_sign_of_the_gain():
    assert rules.predicted_preset(280, 360, 16) > rules.predicted_preset(280, 360, 14)
    # counts in the wrong order are no gain, as equal counts are
    assert rules.predicted_preset(360, 280, 16) == rules.PRESET_NO_GAIN
    assert rules.predicted_preset(300, 300, 16) == rules.PRESET_NO_GAIN


def test_predicted_preset_saturates_at_both_ends_of_the_ladder():
    assert rules.predicted_preset(400, 500, 8) == 0
    assert rules.predicted_preset(100, 120, 16) == rules.LADDER_MAX


def test_predicted_preset_refuses_negative_inputs():
    with pytest.raises(ValueError):
        rules.predicted_preset(-1, 200, 8)
    with pytest.raises(ValueError):
        rules.predicted_preset(100, 200, 0)


def test_ladder_fraction_spans_34_to_68_percent():
    assert rules.ladder_fraction(0) == pytest.approx(0.34)
    assert rules.ladder_fraction(63) == pytest.approx(0.68)
    assert rules.ladder_fraction(21) == pytest.approx(0.4533, abs=1e-4)
    with pytest.raises(ValueError):
        rules.ladder_fraction(64)
