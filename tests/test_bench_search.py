import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import converter  # noqa: E402  (benches/converter.py)
import trim as trim_bench  # noqa: E402  (benches/trim.py)


# TRIM BENCH SEARCH AGAINST A KNOWN COMPARATOR
def line(offset=-3.0, step=3.4):
    """Trip points (mV) of a comparator whose trim moves it step mV a code."""
    return {code: offset - 52.0 + step * code for code in range(32)}


def run(search, trips_mv):
    while not search.done:
        trip = trips_mv[search.code] * 1e-3
        search.record(1 if search.probe() > trip else -1)
    return {code: value * 1e3 for code, value in search.trips.items()}


def test_full_search_finds_every_code():
    trips = line()
    found = run(trim_bench.Search(), trips)
    assert sorted(found) == list(range(32))
    for code in range(32):
        assert found[code] == pytest.approx(trips[code], abs=0.25)


@pytest.mark.parametrize("offset, step", [(-3.0, 3.4), (20.0, 2.1), (-25.0, 4.5)])
def test_end_codes_alone_are_found_within_resolution(offset, step):
    trips = line(offset, step)
    found = run(trim_bench.Search(trim_bench.ENDS), trips)
    assert sorted(found) == [0, 31]
    assert found[0] == pytest.approx(trips[0], abs=0.25)
    assert found[31] == pytest.approx(trips[31], abs=0.25)


def test_end_codes_of_a_reversed_trim_are_not_swapped():
    trips = {code: 50.0 - 3.2 * code for code in range(32)}
    found = run(trim_bench.Search(trim_bench.ENDS), trips)
    assert found[0] == pytest.approx(50.0, abs=0.25)
    assert found[31] == pytest.approx(50.0 - 3.2 * 31, abs=0.25)


def test_comparator_that_never_decides_stops_the_search():
    search = trim_bench.Search(trim_bench.ENDS)
    with pytest.raises(trim_bench.BenchError):
        for _ in range(10):
            search.record(0)


# CONVERTER SEARCH SCHEDULE
def pwl_value(lines, source, when):
    """Value of a pwl source of the deck at a time, by straight lines between its points."""
    text = next(line for line in lines if line.split()[0] == source)
    numbers = [float(value) for value in re.search(r"pwl\(([^)]*)\)", text)[1].split()]
    points = list(zip(numbers[0::2], numbers[1::2]))
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= when <= t1:
            return v0 if t1 == t0 else v0 + (v1 - v0) * (when - t0) / (t1 - t0)
    return points[-1][1]


class Corner:
    vddd = 1.2


@pytest.mark.parametrize("state", range(converter.STATES))
def test_mode_pins_give_the_number_of_each_state(state):
    lines = converter.search_pins(Corner())
    middle = converter.period_start(converter.HOLD * converter.TRIM_BITS * state + 3)
    number = sum(int(pwl_value(lines, f"vthr{bit}", middle) > 0.6) << bit for bit in range(3))
    assert number == state
    assert pwl_value(lines, "vcal", middle) == pytest.approx(1.2)


def test_calibration_ends_after_the_last_step():
    lines = converter.search_pins(Corner())
    assert pwl_value(lines, "vcal", converter.period_start(converter.CAL_PERIODS) - 1e-9) == pytest.approx(1.2)
    assert pwl_value(lines, "vcal", converter.period_start(converter.CAL_PERIODS) + 1e-9) == 0


@pytest.mark.parametrize("k, bit, step", [(0, 4, 0), (0, 0, 4), (3, 4, 5), (7, 1, 18), (5, 0, 24)])
def test_trial_bit_is_set_for_its_own_step_only(k, bit, step):
    lines = converter.search_pins(Corner())
    begin = converter.pin_edge(converter.HOLD * step)
    end = converter.step_end(step)
    assert pwl_value(lines, f"vtrial{k}_{bit}", begin - 0.1e-9) == 0
    assert pwl_value(lines, f"vtrial{k}_{bit}", begin + 0.2e-9) == 1
    assert pwl_value(lines, f"vend{k}_{bit}", end - 0.1e-9) == 0
    assert pwl_value(lines, f"vend{k}_{bit}", end + 0.2e-9) == 1


def test_pins_move_on_the_falling_strobes_after_the_rising_clk_s():
    for period in (0, 1, 7):
        edge = converter.pin_edge(period) - converter.period_start(period)
        assert edge == pytest.approx(converter.STROBE_FALL - converter.PERIOD)
        assert 0 < edge < min(converter.STROBES.values())
    assert converter.step_end(3) == pytest.approx(converter.pin_edge(converter.HOLD * 4))
