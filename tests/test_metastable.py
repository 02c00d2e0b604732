import pytest

from adc.metastable import PLATES, flip_bracket, midrail_plates, within_one


def plates(value):
    return {plate: value for plate in PLATES}


def test_rails_are_not_midrail():
    levels = plates(0.0)
    levels["bp_u8"] = 1.2
    assert midrail_plates(levels, 1.2) == []


def test_one_plate_at_midrail_is_named():
    levels = plates(1.2)
    levels["bn_c1"] = 0.6
    assert midrail_plates(levels, 1.2) == ["bn_c1"]


def test_margin_scales_with_supply():
    levels = plates(0.0)
    levels["bp_d1"] = 0.3
    assert midrail_plates(levels, 1.2) == ["bp_d1"]
    assert midrail_plates(levels, 2.4) == []


def test_missing_plate_fails():
    levels = plates(0.0)
    del levels["bn_r17"]
    with pytest.raises(ValueError):
        midrail_plates(levels, 1.2)


def test_bracket_of_a_rising_decision():
    assert flip_bracket([1.0, 2.0, 3.0, 4.0], [0, 0, 1, 1]) == (2.0, 3.0)
    assert flip_bracket([1.0, 2.0, 3.0, 4.0], [0, 1, 1, 1]) == (1.0, 2.0)


def test_falling_or_repeated_flip_fails():
    with pytest.raises(ValueError):
        flip_bracket([1.0, 2.0, 3.0], [1, 0, 0])
    with pytest.raises(ValueError):
        flip_bracket([1.0, 2.0, 3.0, 4.0], [0, 1, 0, 1])
    with pytest.raises(ValueError):
        flip_bracket([1.0, 2.0, 3.0], [0, 0, 0])


def test_garbled_levels_fail():
    with pytest.raises(ValueError):
        flip_bracket([2.0, 1.0, 3.0], [0, 1, 1])
    with pytest.raises(ValueError):
        flip_bracket([1.0, 2.0], [0, 0.5])
    with pytest.raises(ValueError):
        flip_bracket([1.0, 2.0, 3.0], [0, 1])


def test_code_within_one_of_neighbours():
    assert within_one(40, 39, 40)
    assert within_one(41, 40, 39)
    assert within_one(38, 39, 40)
    assert not within_one(42, 39, 40)
    assert not within_one(37, 40, 39)
