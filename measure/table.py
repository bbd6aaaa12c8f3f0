"""Numeric tables written by ngspice's wrdata."""
import numpy as np


class MeasureError(Exception):
    """A measurement whose input is missing, garbled or out of range."""


def read_text(path):
    """The whole text of a file, or a MeasureError naming it."""
    try:
        with open(path) as source:
            return source.read()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from error


def read_columns(path, count):
    """Read a whitespace table of exactly `count` numeric columns."""
    rows = [line.split() for line in read_text(path).splitlines()
            if line.strip() and not line.lstrip().startswith(("*", "#"))]
    if not rows:
        raise MeasureError(f"{path} holds no data")
    for number, row in enumerate(rows, start=1):
        if len(row) != count:
            raise MeasureError(f"{path} line {number}: {len(row)} columns, expected {count}")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise MeasureError(f"{path}: {error}") from error
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} holds a value that is not finite")
    return data.T


def rising_pair(axis, values, minimum, what, dtype=float):
    """An axis that rises and its values, as arrays of the same length."""
    axis = np.asarray(axis, dtype=float)
    values = np.asarray(values, dtype=dtype)
    if axis.size != values.size or axis.size < minimum:
        raise MeasureError(f"{what} needs matching vectors of {minimum} points or more")
    if np.any(np.diff(axis) <= 0):
        raise MeasureError(f"{what}: the axis must rise")
    return axis, values
