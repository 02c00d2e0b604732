import math

import numpy as np

BITS = 6
CODES = 1 << BITS


class RecordError(ValueError):
    """A record that is missing, truncated or garbled."""


def as_codes(values, length):
    """Return the record as integer codes, or raise RecordError."""
    record = np.asarray(values, dtype=float)
    if record.ndim != 1 or record.size != length:
        raise RecordError(f"record holds {record.size} values, {length} expected")
    if not np.all(np.isfinite(record)):
        raise RecordError("record holds a value that is not a number")
    if np.any(record != np.round(record)) or np.any(record < 0) or np.any(record >= CODES):
        raise RecordError(f"record holds a value that is not a code of 0 to {CODES - 1}")
    return record.astype(int)


def sndr_db(record, cycles, length=128):
    """SNDR of a coherently sampled sine: power in the signal bin over all other bins but DC."""
    signal = np.asarray(record, dtype=float)
    if signal.ndim != 1 or signal.size != length:
        raise RecordError(f"record holds {signal.size} values, {length} expected")
    if not np.all(np.isfinite(signal)):
        raise RecordError("record holds a value that is not a number")
    if math.gcd(cycles, length) != 1 or not 0 < cycles < length // 2:
        raise RecordError(f"{cycles} cycles in {length} samples is not coherent")

    # one-sided power: every bin but DC and Nyquist stands for two of the full spectrum
    spectrum = np.abs(np.fft.rfft(signal - signal.mean())) ** 2
    spectrum[1:] *= 2.0
    if length % 2 == 0:
        spectrum[-1] /= 2.0
    spectrum[0] = 0.0
    carrier = spectrum[cycles]
    rest = spectrum.sum() - carrier
    if carrier <= 0.0:
        raise RecordError("no signal in the carrier bin")
    if rest <= 0.0:
        return math.inf
    return 10.0 * math.log10(carrier / rest)


def ramp_figures(record, length, first_lsb=-1.0, last_lsb=65.0):
    """Missing codes, reversals and the smallest inner code width of a linear ramp record.

    The ramp runs from first_lsb to last_lsb, in LSB counted from the bottom of
    code 0, in length equal steps. A code width is its count of conversions
    times the ramp pitch, taken over codes 1 to 62 because the end codes are open.
    """
    if length < 2:
        raise RecordError(f"a ramp of {length} conversions is too short")
    codes = as_codes(record, length)
    pitch = (last_lsb - first_lsb) / (length - 1)
    counts = np.bincount(codes, minlength=CODES)
    return {
        "missing_codes": int(np.count_nonzero(counts == 0)),
        "reversals": int(np.count_nonzero(np.diff(codes) < 0)),
        "min_width_lsb": float(counts[1:CODES - 1].min() * pitch),
        "pitch_lsb": float(pitch),
    }
