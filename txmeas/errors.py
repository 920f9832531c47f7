# ----------------------------------------------------------------------------
# errors.py    measurement error and shared input checks
# ----------------------------------------------------------------------------

import math
import numbers

import numpy as np


class MeasureError(ValueError):
    """Raised on a missing, empty, garbled, NaN or too-short input."""


# ----------------------------------------------------------------------------
# Scalars
# ----------------------------------------------------------------------------

def real(value, name):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise MeasureError(f"{name} must be a real number, got {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise MeasureError(f"{name} is not finite ({value})")
    return value


def positive(value, name):
    value = real(value, name)
    if value <= 0.0:
        raise MeasureError(f"{name} must be positive, got {value}")
    return value


def integer(value, name, least=0):
    if isinstance(value, bool) or not isinstance(value, numbers.Integral):
        raise MeasureError(f"{name} must be an integer, got {value!r}")
    value = int(value)
    if value < least:
        raise MeasureError(f"{name} must be at least {least}, got {value}")
    return value


# ----------------------------------------------------------------------------
# Arrays
# ----------------------------------------------------------------------------

def vector(values, name, least=1, dtype=float):
    try:
        array = np.asarray(values, dtype=dtype)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{name} is not numeric: {error}") from None
    if array.ndim != 1:
        raise MeasureError(f"{name} must be one-dimensional, got shape {array.shape}")
    if array.size < least:
        raise MeasureError(f"{name} has {array.size} values, needs at least {least}")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name} holds NaN or inf")
    return array


def trace(t, v, name="v"):
    """Checked (t, v) float arrays: same length, at least two points, time never decreasing."""
    t = vector(t, "t", least=2)
    v = vector(v, name, least=2)
    if t.size != v.size:
        raise MeasureError(f"t has {t.size} points but {name} has {v.size}")
    if np.any(np.diff(t) < 0.0):
        raise MeasureError("t is not monotonic")
    if not t[-1] > t[0]:
        raise MeasureError("t spans no time")
    return t, v


def within(times, t, name):
    """Raise unless every entry of times lies inside the span of t."""
    times = np.asarray(times, dtype=float)
    if times.size and (times.min() < t[0] or times.max() > t[-1]):
        raise MeasureError(
            f"{name} {times.min():.6g}..{times.max():.6g} lies outside the data "
            f"{t[0]:.6g}..{t[-1]:.6g}")


def bit_list(values, name, least=1):
    """A list of 0/1 ints; bools and integer arrays are accepted, anything else raises."""
    try:
        values = list(values)
    except TypeError:
        raise MeasureError(f"{name} is not a sequence of bits") from None
    bits = []
    for index, value in enumerate(values):
        if isinstance(value, (bool, np.bool_)):
            bits.append(int(value))
        elif isinstance(value, numbers.Integral) and int(value) in (0, 1):
            bits.append(int(value))
        else:
            raise MeasureError(f"{name}[{index}] is {value!r}, not a bit")
    if len(bits) < least:
        raise MeasureError(f"{name} has {len(bits)} bits, needs at least {least}")
    return bits
