import math
import numbers

import numpy as np

BITS = 6
CODES = 1 << BITS
ABSORBED_A = 1e-6  # current into a supply source allowed for rounding
WAKE_BEFORE = 3
WAKE_AFTER = 10


class RecordError(ValueError):
    """A record that is missing, truncated or garbled."""


def as_numbers(values):
    """Return the record as a one-dimensional array of floats, or raise RecordError."""
    try:
        record = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise RecordError(f"record does not read as numbers: {error}") from None
    if record.ndim != 1:
        raise RecordError(f"record of shape {record.shape}, one dimension expected")
    return record


def code_array(values):
    """Return a record of any length as integer codes, or raise RecordError."""
    record = as_numbers(values)
    if not np.all(np.isfinite(record)):
        raise RecordError("record holds a value that is not a number")
    if np.any(record != np.round(record)) or np.any(record < 0) or np.any(record >= CODES):
        raise RecordError(f"record holds a value that is not a code of 0 to {CODES - 1}")
    return record.astype(int)


def as_codes(values, length):
    """Return the record as integer codes, or raise RecordError."""
    codes = code_array(values)
    if codes.size != length:
        raise RecordError(f"record holds {codes.size} codes, {length} expected")
    return codes


def sndr_db(record, cycles, length=128):
    """SNDR of a coherently sampled sine: power in the signal bin over all other bins but DC."""
    signal = as_numbers(record)
    if signal.size != length:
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


def supply_power_mw(iavg_a, iavg_d, vdd, vddd):
    """Power drawn from the analog (vdda) and digital (vddd) supplies, in mW.

    The currents are the averages that ngspice reports for the two sources, so
    a source that delivers current reads negative.
    """
    values = {"iavg_a": iavg_a, "iavg_d": iavg_d, "vdd": vdd, "vddd": vddd}
    for name, value in values.items():
        if not isinstance(value, numbers.Real) or isinstance(value, bool) or not math.isfinite(value):
            raise RecordError(f"{name} is {value!r}, not a number")
    for name in ("vdd", "vddd"):
        if values[name] <= 0.0:
            raise RecordError(f"{name} is {values[name]} V, a positive supply expected")
    for name in ("iavg_a", "iavg_d"):
        if values[name] > ABSORBED_A:
            raise RecordError(f"{name} is {values[name]:.3e} A, current into its supply source")
    return -(iavg_a * vdd + iavg_d * vddd) * 1e3


def wake_figures(before, after, centre=CODES // 2):
    """Codes around power-down against the steady code of the same DC input.

    before holds the codes of conversions of a run that never slept, after
    those of every conversion sampled from 50 ns to at least 150 ns after
    power-down release. When the steady codes disagree there is no steady
    code, so steady_code is -1, steady_distance is taken from the last of them
    and every code after release counts as wrong.
    """
    steady = code_array(before)
    woken = code_array(after)
    if steady.size < WAKE_BEFORE:
        raise RecordError(f"{steady.size} conversions before power-down, at least {WAKE_BEFORE} expected")
    if woken.size < WAKE_AFTER:
        raise RecordError(f"{woken.size} conversions after release, at least {WAKE_AFTER} expected")

    agrees = bool(np.all(steady == steady[-1]))
    code = int(steady[-1])
    return {
        "steady_code": code if agrees else -1,
        "steady_agrees": int(agrees),
        "steady_distance": code - centre,
        "wrong_codes": int(np.count_nonzero(woken != code)) if agrees else int(woken.size),
    }


def wake_gate_errors(woken, settled, step):
    """Settling error of each comparator's load-gate difference after waking, and the worst in tap steps.

    woken and settled hold one (trim-side gate, tref-side gate) pair in volts for
    each comparator, at its strobe in the first conversion 50 ns after power-down
    release and in a run that never slept. The error is the woken difference of
    the two gates less the settled one, since the trip point follows that
    difference. step is the trim-tap step in volts.
    """
    woken, settled = np.asarray(woken, dtype=float), np.asarray(settled, dtype=float)
    if woken.ndim != 2 or woken.shape[1:] != (2,) or woken.shape != settled.shape or woken.size == 0:
        raise RecordError(f"gate pairs of shapes {woken.shape} and {settled.shape}, equal (N, 2) expected")
    if not (np.all(np.isfinite(woken)) and np.all(np.isfinite(settled))):
        raise RecordError("a gate voltage is not a finite number")
    if not step > 0:
        raise RecordError(f"tap step {step} V, positive expected")
    errors = (woken[:, 0] - woken[:, 1]) - (settled[:, 0] - settled[:, 1])
    return errors, float(np.max(np.abs(errors)) / step)


def code_edges(record, length, first_lsb, last_lsb):
    """Lower edge of codes 1 to 63 from a slow linear ramp, in LSB from the bottom of code 0.

    The ramp runs from first_lsb to last_lsb in length equal steps. Each edge is
    the input of the last conversion below the code plus half a pitch, from the
    count of conversions below it, so the ramp must start below code 1 and end
    above code 62. A missing code gives two equal edges.
    """
    if length < 2 or not last_lsb > first_lsb:
        raise RecordError(f"a ramp of {length} conversions from {first_lsb} to {last_lsb} LSB cannot give edges")
    codes = as_codes(record, length)
    pitch = (last_lsb - first_lsb) / (length - 1)
    below = np.array([np.count_nonzero(codes < code) for code in range(1, CODES)])
    if below[0] == 0 or below[-1] == length:
        raise RecordError("the ramp does not reach below code 1 and above code 62")
    return first_lsb + pitch * (below - 0.5)


def linearity(edges):
    """DNL of codes 1 to 62 and INL of codes 1 to 63 from their lower edges, in LSB.

    The ideal lower edge of code k lies k LSB above the bottom of code 0, so the
    INL holds the offset and gain error as well.
    """
    levels = as_numbers(edges)
    if levels.size != CODES - 1 or not np.all(np.isfinite(levels)):
        raise RecordError(f"{levels.size} edges, {CODES - 1} finite ones expected")
    return {"dnl": np.diff(levels) - 1.0, "inl": levels - np.arange(1, CODES)}


def edge_owner(code):
    """Name of the comparator whose trip point sets the lower edge of a code.

    At |V| = 0 it is the coarse sign, at 8, 16 and 24 LSB the coarse flash c0, c1
    and c2, at the middle of each coarse segment the fine sign, at a quarter of
    it the middle fine comparator f1, and at the odd edges f0 or f2, which the
    fine fold swaps from half to half.
    """
    if not 1 <= code < CODES:
        raise RecordError(f"code {code} has no lower edge")
    level = abs(code - CODES // 2)
    if level == 0:
        return "cs"
    if level % 8 == 0:
        return f"c{level // 8 - 1}"
    if level % 4 == 0:
        return "fs"
    if level % 2 == 0:
        return "f1"
    return "f0f2"
