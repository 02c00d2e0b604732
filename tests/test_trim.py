import math

import numpy as np
import pytest

from adc import trim


def ramp_table(start=-62.0, step=4.0):
    """Eight comparators with straight trim lines, each shifted by its own offset."""
    offsets = np.array([0.0, 1.5, -2.0, 3.0, -1.0, 0.5, 2.5, -3.5])
    codes = np.arange(32)
    return offsets[:, None] + start + step * codes[None, :]


# KNOWN TABLE
def test_straight_lines_give_exact_figures():
    table = ramp_table()
    found = trim.figures(table)
    assert found["low_mv"] == pytest.approx(-62.0 + 3.0)
    assert found["high_mv"] == pytest.approx(-62.0 + 4.0 * 31 - 3.5)
    assert found["step_max_mv"] == pytest.approx(4.0)
    assert found["reversals"] == 0
    assert found["offset_mv_3"] == pytest.approx(-62.0 + 3.0 + 4.0 * 16)
    assert found["step_mv_6"] == pytest.approx(4.0)


def test_step_is_not_halved_or_doubled():
    table = ramp_table(step=4.6)
    assert trim.step_max_mv(table) == pytest.approx(4.6)
    assert np.allclose(trim.mean_steps_mv(table), 4.6)


def test_falling_trim_counts_every_pair_as_reversal():
    table = ramp_table(start=62.0, step=-4.0)
    assert trim.reversals(table) == 8 * 31
    assert trim.step_max_mv(table) == pytest.approx(4.0)
    assert trim.low_mv(table) == pytest.approx(62.0 - 4.0 * 31 + 3.0)


# WORST CASE PICKING
@pytest.mark.parametrize("first, second", [(0, 7), (7, 0)])
def test_worst_comparator_is_picked_in_either_order(first, second):
    table = ramp_table()
    table[first] -= 10.0
    table[second] += 10.0
    assert trim.low_mv(table) == pytest.approx(table[second].min())
    assert trim.high_mv(table) == pytest.approx(table[first].max())


@pytest.mark.parametrize("row", [0, 7])
def test_range_ends_are_taken_over_every_code(row):
    """A curve that folds back near an end code reaches furthest at an inner code."""
    table = ramp_table()
    table[row] += np.where(np.arange(32) < 16, 10.0, -10.0)
    table[row, 31] = table[row, 29] - 20.0
    table[row, 0] = table[row, 2] + 20.0
    assert trim.high_mv(table) == pytest.approx(table[row, 30])
    assert trim.low_mv(table) == pytest.approx(table[row, 1])
    found = trim.figures(table)
    assert (found["low_mv"], found["high_mv"]) == pytest.approx((table[row, 1], table[row, 30]))


@pytest.mark.parametrize("where", [(2, 5), (6, 20)])
def test_one_large_step_and_one_reversal_are_found(where):
    table = ramp_table()
    row, code = where
    table[row, code:] += 3.0
    table[(row + 1) % 8, 10] += 6.0
    assert trim.step_max_mv(table) == pytest.approx(10.0)
    assert trim.reversals(table) == 1


@pytest.mark.parametrize("code", [1, 31])
def test_largest_step_at_either_end_of_the_codes(code):
    table = ramp_table()
    table[5, code:] += 2.5
    assert trim.step_max_mv(table) == pytest.approx(6.5)
    assert trim.reversals(table) == 0


@pytest.mark.parametrize("rising, falling", [(2.0, -11.0), (4.0, -11.0)])
@pytest.mark.parametrize("rows", [(1, 6), (6, 1)])
def test_largest_step_in_either_direction(rising, falling, rows):
    table = ramp_table()
    table[rows[0], 20:] += rising
    table[rows[1], 9:] += falling
    assert trim.step_max_mv(table) == pytest.approx(max(4.0 + rising, -(4.0 + falling)))
    assert trim.figures(table)["step_max_mv"] == pytest.approx(max(4.0 + rising, -(4.0 + falling)))


def test_largest_step_of_a_rising_line_with_one_drop():
    table = ramp_table()
    table[2, 12:] -= 9.0
    assert trim.step_max_mv(table) == pytest.approx(5.0)
    assert trim.reversals(table) == 1


def test_reversal_within_resolution_is_not_counted():
    table = ramp_table()
    table[4, 12] = table[4, 13] + 0.2
    assert trim.reversals(table, resolution=0.25) == 0
    assert trim.reversals(table, resolution=0.0) == 1


# MISSING OR GARBLED TABLE
@pytest.mark.parametrize("table", [
    None,
    [],
    np.zeros((8, 31)),
    np.zeros((7, 32)),
    np.zeros(256),
    [[1.0, 2.0]] * 8,
])
def test_wrong_shape_raises(table):
    with pytest.raises(trim.TableError):
        trim.figures(table)


@pytest.mark.parametrize("bad", [math.nan, math.inf])
def test_value_that_is_not_a_number_raises(bad):
    table = ramp_table()
    table[3, 9] = bad
    with pytest.raises(trim.TableError):
        trim.low_mv(table)


def test_text_in_table_raises():
    table = ramp_table().astype(object)
    table[0, 0] = "failed"
    with pytest.raises(trim.TableError):
        trim.figures(table)


# TRIM COVERAGE OF THE EXTRACTED ARRAY
def span_table(low=-52.0, high=48.0):
    """Trip points of eight comparators with the trim gate on the lowest and on the highest tap."""
    offsets = np.array([0.0, 1.5, -2.0, 3.0, -1.0, 0.5, 2.5, -3.5])
    return np.stack([offsets + low, offsets + high], axis=1)


def test_coverage_takes_the_shorter_side_of_the_worst_comparators():
    table = span_table()
    assert trim.low_mv(table, codes=2) == pytest.approx(-49.0)
    assert trim.high_mv(table, codes=2) == pytest.approx(44.5)
    assert trim.coverage_mv(table, codes=2) == pytest.approx(44.5)
    assert trim.coverage_mv(span_table(low=-41.0, high=60.0), codes=2) == pytest.approx(38.0)


def test_coverage_is_not_halved_or_doubled():
    assert trim.coverage_mv(span_table(low=-80.0, high=80.0) / 2, codes=2) == pytest.approx((80.0 - 3.5) / 2)


def test_trim_that_moves_the_wrong_way_gives_negative_coverage():
    table = -span_table()
    assert trim.coverage_mv(table, codes=2) < -40.0


@pytest.mark.parametrize("short, long", [(0, 7), (7, 0)])
def test_coverage_picks_the_worst_comparator_in_either_order(short, long):
    table = span_table(low=-60.0, high=60.0)
    table[short, 1] = 41.0
    table[long, 0] = -43.0
    assert trim.coverage_mv(table, codes=2) == pytest.approx(41.0)
    table[short, 1] = 70.0
    assert trim.coverage_mv(table, codes=2) == pytest.approx(43.0)


@pytest.mark.parametrize("table", [None, [], np.zeros((8, 1)), np.zeros((7, 2)), [[1.0, None]] * 8])
def test_coverage_of_a_missing_or_short_table_raises(table):
    with pytest.raises(trim.TableError):
        trim.coverage_mv(table, codes=2)


def test_coverage_with_a_lost_trip_point_raises():
    table = span_table()
    table[6, 1] = math.nan
    with pytest.raises(trim.TableError):
        trim.coverage_mv(table, codes=2)
