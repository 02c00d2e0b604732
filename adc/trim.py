import numpy as np

CODES = 32
COMPARATORS = 8


class TableError(ValueError):
    """A trip-point table that is missing, of the wrong shape or not all numbers."""


def as_table(trips, comparators=COMPARATORS, codes=CODES):
    """Return the trip points (mV, one row per comparator, one column per code) as an array, or raise TableError."""
    try:
        table = np.asarray(trips, dtype=float)
    except (TypeError, ValueError) as error:
        raise TableError(f"table does not read as numbers: {error}") from None
    if table.shape != (comparators, codes):
        raise TableError(f"table of shape {table.shape}, ({comparators}, {codes}) expected")
    if not np.all(np.isfinite(table)):
        raise TableError("table holds a trip point that is not a number")
    return table


def low_mv(trips, **shape):
    """Lowest trip point that trim reaches, taken at the comparator that reaches least far down."""
    return float(as_table(trips, **shape).min(axis=1).max())


def high_mv(trips, **shape):
    """Highest trip point that trim reaches, taken at the comparator that reaches least far up."""
    return float(as_table(trips, **shape).max(axis=1).min())


def steps_mv(trips, **shape):
    """Trip-point change from each code to the next, one row per comparator."""
    return np.diff(as_table(trips, **shape), axis=1)


def step_max_mv(trips, **shape):
    """Largest trip-point change between adjacent codes, in either direction, over every comparator."""
    return float(np.abs(steps_mv(trips, **shape)).max())


def reversals(trips, resolution=0.0, **shape):
    """Adjacent code pairs whose trip point falls as the code rises by more than the measurement resolution."""
    return int(np.count_nonzero(steps_mv(trips, **shape) < -resolution))


def offsets_mv(trips, middle=CODES // 2, **shape):
    """Trip point of every comparator at the middle code."""
    return as_table(trips, **shape)[:, middle].copy()


def mean_steps_mv(trips, **shape):
    """Average step of every comparator, from its first code to its last."""
    table = as_table(trips, **shape)
    return (table[:, -1] - table[:, 0]) / (table.shape[1] - 1)


def figures(trips, resolution=0.0):
    """Every figure of the trim bench, by the name that it prints."""
    table = as_table(trips)
    found = {"low_mv": low_mv(table), "high_mv": high_mv(table), "step_max_mv": step_max_mv(table),
             "reversals": reversals(table, resolution)}
    for k, (offset, step) in enumerate(zip(offsets_mv(table), mean_steps_mv(table))):
        found[f"offset_mv_{k}"] = float(offset)
        found[f"step_mv_{k}"] = float(step)
    return found


def coverage_mv(trips, **shape):
    """How far trim reaches either way at the worst comparator, from the trip points at the first and last code.

    A comparator whose trim moves against the code gives a negative figure.
    """
    table = as_table(trips, **shape)
    return float(min(table[:, -1].min(), -table[:, 0].max()))
