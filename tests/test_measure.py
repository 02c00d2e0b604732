import math

import numpy as np
import pytest

from adc.measure import RecordError, as_codes, code_edges, edge_owner, linearity, ramp_figures, sndr_db, supply_power_mw, wake_figures, wake_gate_errors

N = 128
CYCLES = 63


def tone(amplitude, cycles, phase=0.0):
    n = np.arange(N)
    return amplitude * np.sin(2 * np.pi * cycles * n / N + phase)


# SNDR

def test_sndr_of_tone_and_spur_is_their_ratio():
    record = 31.5 + tone(30.0, CYCLES) + tone(0.3, 17)
    assert sndr_db(record, CYCLES) == pytest.approx(40.0, abs=1e-6)


def test_sndr_halving_the_spur_gains_six_db():
    first = sndr_db(tone(20.0, CYCLES) + tone(1.0, 5), CYCLES)
    second = sndr_db(tone(20.0, CYCLES) + tone(0.5, 5), CYCLES)
    assert second - first == pytest.approx(20 * math.log10(2), abs=1e-6)


def test_sndr_counts_the_named_bin_only():
    record = tone(1.0, CYCLES) + tone(10.0, 17)
    assert sndr_db(record, CYCLES) == pytest.approx(-20.0, abs=1e-6)


def test_sndr_of_ideal_six_bit_quantizer():
    record = np.clip(np.floor(32 + 31.99 * np.sin(2 * np.pi * CYCLES * np.arange(N) / N)), 0, 63)
    assert 36.0 < sndr_db(record, CYCLES) < 39.5


def test_sndr_weights_a_nyquist_spur_once():
    spur = 0.5 * np.cos(np.pi * np.arange(N))
    record = tone(10.0, CYCLES) + spur
    assert sndr_db(record, CYCLES) == pytest.approx(10 * math.log10(50.0 / 0.25), abs=1e-6)


def test_sndr_rejects_truncated_record():
    with pytest.raises(RecordError):
        sndr_db(tone(10.0, CYCLES)[:-1], CYCLES)


def test_sndr_rejects_garbled_record():
    record = tone(10.0, CYCLES)
    record[7] = np.nan
    with pytest.raises(RecordError):
        sndr_db(record, CYCLES)


def test_sndr_rejects_long_record():
    longer = tone(10.0, CYCLES, phase=0.3)
    with pytest.raises(RecordError):
        sndr_db(np.append(longer, longer[0]), CYCLES)
    with pytest.raises(RecordError):
        sndr_db(np.tile(longer, 2), CYCLES)


@pytest.mark.parametrize("shape", [(2, 64), (1, 128), (128, 1)])
def test_sndr_rejects_two_dimensional_record(shape):
    with pytest.raises(RecordError):
        sndr_db(tone(10.0, CYCLES).reshape(shape), CYCLES)


def test_sndr_rejects_text():
    record = list(tone(10.0, CYCLES))
    record[3] = "failed"
    with pytest.raises(RecordError):
        sndr_db(record, CYCLES)


def test_sndr_rejects_empty_record_and_incoherent_bin():
    with pytest.raises(RecordError):
        sndr_db([], CYCLES)
    with pytest.raises(RecordError):
        sndr_db(tone(10.0, 64), 64)


# RAMP

def ideal_ramp(count=128, first=-1.0, last=65.0):
    return np.clip(np.floor(np.linspace(first, last, count)), 0, 63).astype(int)


def test_ideal_ramp_has_every_code():
    figures = ramp_figures(ideal_ramp(), N)
    assert figures["missing_codes"] == 0
    assert figures["reversals"] == 0
    assert figures["pitch_lsb"] == pytest.approx(66 / 127)
    assert figures["min_width_lsb"] == pytest.approx(66 / 127)


def test_ramp_counts_missing_codes():
    codes = ideal_ramp()
    codes[codes == 20] = 21
    codes[codes == 41] = 40
    codes[codes == 42] = 43
    assert ramp_figures(codes, N)["missing_codes"] == 3


def test_ramp_counts_reversals_not_their_size():
    codes = ideal_ramp()
    codes[50] = codes[49] - 5
    assert ramp_figures(codes, N)["reversals"] == 1
    codes[90] = codes[89] - 1
    assert ramp_figures(codes, N)["reversals"] == 2


def test_ramp_smallest_width_in_either_order():
    pitch = 1.0
    wide_first = [0] * 3 + [1] * 4 + [2] * 1 + list(range(3, 64)) + [63]
    wide_last = [0] * 3 + [1] * 1 + [2] * 4 + list(range(3, 64)) + [63]
    for codes in (wide_first, wide_last):
        figures = ramp_figures(codes, len(codes), first_lsb=0.0, last_lsb=pitch * (len(codes) - 1))
        assert figures["min_width_lsb"] == pytest.approx(pitch)
    wide = [0] * 3 + [1] * 4 + [2] * 2 + [c for c in range(3, 64) for _ in range(3)]
    assert ramp_figures(wide, len(wide), 0.0, len(wide) - 1.0)["min_width_lsb"] == pytest.approx(2.0)


@pytest.mark.parametrize("first, last", [(True, False), (False, True), (True, True)])
def test_ramp_counts_reversals_at_either_end(first, last):
    codes = ideal_ramp()
    assert codes[0] == codes[1] == 0 and codes[-2] == codes[-1] == 63
    if first:
        codes[0] = 1
    if last:
        codes[-1] = 62
    assert ramp_figures(codes, N)["reversals"] == first + last


def inner_ramp(first, last):
    """Two conversions on every inner code, with the given counts on codes 0 and 63."""
    codes = [0] * first + [code for code in range(1, 63) for _ in range(2)] + [63] * last
    return codes, ramp_figures(codes, len(codes), 0.5, len(codes) - 0.5)


@pytest.mark.parametrize("first, last", [(1, 3), (3, 1), (1, 1), (0, 3), (3, 0)])
def test_ramp_smallest_width_leaves_out_the_end_codes(first, last):
    _, figures = inner_ramp(first, last)
    assert figures["pitch_lsb"] == pytest.approx(1.0)
    assert figures["min_width_lsb"] == pytest.approx(2.0)
    assert figures["missing_codes"] == (first == 0) + (last == 0)


@pytest.mark.parametrize("code", [1, 62])
def test_ramp_smallest_width_at_either_inner_end(code):
    codes, _ = inner_ramp(3, 3)
    codes.remove(code)
    assert ramp_figures(codes, len(codes), 0.5, len(codes) - 0.5)["min_width_lsb"] == pytest.approx(1.0)


def test_ramp_counts_missing_end_codes():
    codes = ideal_ramp()
    codes[codes == 0] = 1
    assert ramp_figures(codes, N)["missing_codes"] == 1
    codes[codes == 63] = 62
    assert ramp_figures(codes, N)["missing_codes"] == 2


def test_ramp_rejects_truncated_record():
    with pytest.raises(RecordError):
        ramp_figures(ideal_ramp(100, -1.0, 65.0 - 28 * 66 / 127), N)
    with pytest.raises(RecordError):
        ramp_figures(ideal_ramp()[:-1], N)


def test_ramp_rejects_garbled_records():
    for bad in ([], [5], [1, 2, 64], [1, 2.5, 3], [1, float("nan"), 3], [-1, 0, 1]):
        with pytest.raises(RecordError):
            ramp_figures(bad, len(bad))
        with pytest.raises(RecordError):
            ramp_figures(bad, N)


def test_ramp_rejects_long_record():
    with pytest.raises(RecordError):
        ramp_figures(ideal_ramp(129), N)
    with pytest.raises(RecordError):
        ramp_figures(list(ideal_ramp()) + [63], N)


@pytest.mark.parametrize("shape", [(2, 64), (1, 128), (128, 1)])
def test_ramp_rejects_two_dimensional_record(shape):
    with pytest.raises(RecordError):
        ramp_figures(ideal_ramp().reshape(shape), N)


def test_as_codes_returns_the_codes():
    codes = as_codes([0.0, 63.0, 7.0, 7.0], 4)
    assert codes.dtype.kind == "i"
    assert list(codes) == [0, 63, 7, 7]


def test_as_codes_rejects_wrong_length():
    with pytest.raises(RecordError):
        as_codes([1, 2, 3], 4)
    with pytest.raises(RecordError):
        as_codes([1, 2, 3, 4, 5], 4)
    with pytest.raises(RecordError):
        as_codes(list(range(64)) * 3, 128)


@pytest.mark.parametrize("shape", [(2, 4), (1, 8), (8, 1), (2, 2, 2)])
def test_as_codes_rejects_two_dimensional_record(shape):
    with pytest.raises(RecordError):
        as_codes(np.arange(8).reshape(shape), 8)


@pytest.mark.parametrize("bad", [None, "12", [[1, 2], [3]], [1, "x", 3, 4], [1, None, 3, 4]])
def test_as_codes_rejects_text_and_ragged_records(bad):
    with pytest.raises(RecordError):
        as_codes(bad, 4)


# SUPPLY POWER

def test_power_of_two_supplies_is_their_sum():
    assert supply_power_mw(-0.5e-3, -0.25e-3, 1.2, 1.2) == pytest.approx(0.9, rel=1e-9)


def test_power_takes_each_current_at_its_own_supply():
    assert supply_power_mw(-0.5e-3, -0.1e-3, 1.2, 1.8) == pytest.approx(0.78, rel=1e-9)
    assert supply_power_mw(-0.1e-3, -0.5e-3, 1.2, 1.8) == pytest.approx(1.02, rel=1e-9)
    assert supply_power_mw(-1e-3, 0.0, 1.2, 1.5) == pytest.approx(1.2, rel=1e-9)
    assert supply_power_mw(0.0, -1e-3, 1.2, 1.5) == pytest.approx(1.5, rel=1e-9)


def test_power_allows_a_rounding_current_into_a_supply():
    assert supply_power_mw(-0.5e-3, 0.4e-6, 1.2, 1.2) == pytest.approx(0.6 - 0.48e-3, rel=1e-9)
    assert supply_power_mw(0.4e-6, -0.5e-3, 1.2, 1.2) == pytest.approx(0.6 - 0.48e-3, rel=1e-9)


@pytest.mark.parametrize("currents", [(0.5e-3, 0.25e-3), (2e-6, -0.25e-3), (-0.5e-3, 2e-6), (0.5e-3, -0.25e-3)])
def test_power_rejects_a_supply_that_absorbs_current(currents):
    with pytest.raises(RecordError):
        supply_power_mw(*currents, 1.2, 1.2)


@pytest.mark.parametrize("position", range(4))
@pytest.mark.parametrize("bad", [None, math.nan, math.inf, -math.inf, "1.2", True, [1.2]])
def test_power_rejects_a_missing_or_garbled_value(position, bad):
    values = [-0.5e-3, -0.25e-3, 1.2, 1.2]
    values[position] = bad
    with pytest.raises(RecordError):
        supply_power_mw(*values)


@pytest.mark.parametrize("supplies", [(0.0, 1.2), (1.2, 0.0), (-1.2, 1.2), (1.2, -1.2)])
def test_power_rejects_a_supply_that_is_not_positive(supplies):
    with pytest.raises(RecordError):
        supply_power_mw(-0.5e-3, -0.25e-3, *supplies)


# WAKE FROM POWER-DOWN

def test_wake_with_every_code_right():
    assert wake_figures([40] * 3, [40] * 10) == {
        "steady_code": 40, "steady_agrees": 1, "steady_distance": 8, "wrong_codes": 0}


def test_wake_distance_is_signed_and_from_the_centre():
    assert wake_figures([28] * 3, [28] * 10)["steady_distance"] == -4
    assert wake_figures([28] * 3, [28] * 10, centre=20)["steady_distance"] == 8
    assert wake_figures([0] * 3, [0] * 10)["steady_distance"] == -32


def test_wake_counts_every_wrong_code_after_release():
    after = [41] + [40] * 12 + [39, 0]
    assert wake_figures([40] * 4, after)["wrong_codes"] == 3
    assert wake_figures([40] * 4, after[::-1])["wrong_codes"] == 3


def test_wake_counts_a_wrong_code_as_one_whatever_its_size():
    assert wake_figures([40] * 3, [40] * 9 + [63])["wrong_codes"] == 1
    assert wake_figures([40] * 3, [40] * 9 + [41])["wrong_codes"] == 1


@pytest.mark.parametrize("before, distance", [([30, 30, 35], 3), ([35, 30, 30], -2), ([35, 30, 35], 3)])
def test_wake_without_a_steady_code_fails_every_code(before, distance):
    found = wake_figures(before, [before[0]] * 5 + [before[-1]] * 5)
    assert found == {"steady_code": -1, "steady_agrees": 0, "steady_distance": distance, "wrong_codes": 10}


def test_wake_needs_enough_conversions():
    assert wake_figures([40] * 3, [40] * 10)["wrong_codes"] == 0
    with pytest.raises(RecordError):
        wake_figures([40] * 2, [40] * 10)
    with pytest.raises(RecordError):
        wake_figures([40] * 3, [40] * 9)
    with pytest.raises(RecordError):
        wake_figures([], [])


@pytest.mark.parametrize("bad", [None, [40, 40, 64], [40, -1, 40], [40, 40.5, 40], [40, math.nan, 40],
                                 [40, "x", 40], [[40, 40, 40]], [[40], [40], [40]]])
def test_wake_rejects_garbled_codes(bad):
    with pytest.raises(RecordError):
        wake_figures(bad, [40] * 10)
    with pytest.raises(RecordError):
        wake_figures([40] * 3, bad if bad is None else bad * 4)


# LINEARITY

def slow_ramp(edges, count=512, first=-1.0, last=65.0):
    """Codes of a ramp through a converter with the given lower edges of codes 1 to 63."""
    levels = np.linspace(first, last, count)
    return np.searchsorted(np.asarray(edges), levels, side="right")


def test_edges_of_an_ideal_converter():
    edges = code_edges(slow_ramp(np.arange(1.0, 64.0)), 512, -1.0, 65.0)
    assert np.allclose(edges, np.arange(1.0, 64.0), atol=0.5 * 66 / 511 + 1e-9)


def test_edges_follow_one_shifted_edge_in_either_direction():
    for shift in (0.5, -0.5):
        edges = np.arange(1.0, 64.0)
        edges[31] += shift
        found = code_edges(slow_ramp(edges), 512, -1.0, 65.0)
        assert found[31] - 32.0 == pytest.approx(shift, abs=66 / 511)
        figures = linearity(found)
        assert figures["dnl"][30] == pytest.approx(shift, abs=2 * 66 / 511)
        assert figures["dnl"][31] == pytest.approx(-shift, abs=2 * 66 / 511)
        assert figures["inl"][31] == pytest.approx(shift, abs=66 / 511)


def test_edges_of_a_missing_code_coincide():
    edges = np.arange(1.0, 64.0)
    edges[20] = edges[21]
    figures = linearity(code_edges(slow_ramp(edges), 512, -1.0, 65.0))
    assert figures["dnl"][20] == pytest.approx(-1.0, abs=2 * 66 / 511)


def test_inl_holds_a_gain_error():
    edges = 1.02 * np.arange(1.0, 64.0)
    figures = linearity(code_edges(slow_ramp(edges, last=66.0), 512, -1.0, 66.0))
    assert figures["inl"][-1] == pytest.approx(0.02 * 63, abs=67 / 511)
    assert figures["inl"][0] == pytest.approx(0.02, abs=67 / 511)


def test_edges_reject_a_ramp_that_misses_the_ends():
    with pytest.raises(RecordError):
        code_edges(slow_ramp(np.arange(1.0, 64.0), first=2.0), 512, 2.0, 65.0)
    with pytest.raises(RecordError):
        code_edges(slow_ramp(np.arange(1.0, 64.0), last=60.0), 512, -1.0, 60.0)


def test_edges_reject_a_truncated_or_garbled_record():
    codes = slow_ramp(np.arange(1.0, 64.0))
    with pytest.raises(RecordError):
        code_edges(codes[:-1], 512, -1.0, 65.0)
    garbled = codes.astype(float)
    garbled[100] = np.nan
    with pytest.raises(RecordError):
        code_edges(garbled, 512, -1.0, 65.0)
    with pytest.raises(RecordError):
        linearity(np.arange(1.0, 63.0))


@pytest.mark.parametrize("code, owner", [(32, "cs"), (40, "c0"), (24, "c0"), (48, "c1"), (8, "c2"), (56, "c2"),
                                         (36, "fs"), (4, "fs"), (34, "f1"), (30, "f1"), (33, "f0f2"), (63, "f0f2")])
def test_each_edge_has_its_comparator(code, owner):
    assert edge_owner(code) == owner


def test_code_zero_has_no_edge():
    with pytest.raises(RecordError):
        edge_owner(0)


def test_wake_gate_error_is_the_change_of_the_gate_difference_in_steps():
    errors, worst = wake_gate_errors([(0.330, 0.350)], [(0.372, 0.364)], 0.0118)
    assert errors[0] == pytest.approx(-0.028)
    assert worst == pytest.approx(0.028 / 0.0118)


def test_wake_gate_error_sign_follows_the_trim_side():
    errors, _ = wake_gate_errors([(0.372, 0.350), (0.350, 0.364)], [(0.372, 0.364), (0.372, 0.364)], 0.01)
    assert errors[0] == pytest.approx(0.014)
    assert errors[1] == pytest.approx(-0.022)


def test_wake_gate_error_equal_lag_of_both_gates_cancels():
    _, worst = wake_gate_errors([(0.362, 0.354)], [(0.372, 0.364)], 0.01)
    assert worst == pytest.approx(0.0, abs=1e-12)


def test_wake_gate_error_picks_the_worst_comparator_in_either_order():
    settled = [(0.37, 0.36), (0.37, 0.36)]
    small, large = (0.369, 0.36), (0.37, 0.365)
    assert wake_gate_errors([small, large], settled, 0.01)[1] == pytest.approx(0.5)
    assert wake_gate_errors([large, small], settled, 0.01)[1] == pytest.approx(0.5)


@pytest.mark.parametrize("woken, settled, step", [
    ([], [], 0.01),
    ([(0.3, 0.3)], [(0.3, 0.3), (0.3, 0.3)], 0.01),
    ([(0.3,)], [(0.3,)], 0.01),
    ([(0.3, float("nan"))], [(0.3, 0.3)], 0.01),
    ([(0.3, 0.3)], [(0.3, 0.3)], 0.0),
])
def test_wake_gate_error_refuses_missing_or_garbled_gates(woken, settled, step):
    with pytest.raises(RecordError):
        wake_gate_errors(woken, settled, step)
