import math

import numpy as np
import pytest

from adc.measure import RecordError, as_codes, ramp_figures, sndr_db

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


def test_as_codes_rejects_wrong_length():
    with pytest.raises(RecordError):
        as_codes([1, 2, 3], 4)
