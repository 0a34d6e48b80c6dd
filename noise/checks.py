import numbers

import numpy


def grid(name, frequency, minimum=2):
    """frequency as a float array, finite, above zero and strictly increasing."""
    try:
        values = numpy.asarray(frequency, dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not a list of numbers") from None
    if values.ndim != 1 or values.size < minimum:
        raise ValueError(f"{name} needs at least {minimum} points in one dimension")
    if not numpy.all(numpy.isfinite(values)) or numpy.any(values <= 0):
        raise ValueError(f"{name} must be finite and above zero")
    if numpy.any(numpy.diff(values) <= 0):
        raise ValueError(f"{name} must rise strictly")
    return values


def density(name, values, size):
    """values as a float array of `size` points, finite and not negative."""
    try:
        values = numpy.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not a list of numbers") from None
    if values.shape != (size,):
        raise ValueError(f"{name} has shape {values.shape}, expected ({size},)")
    if not numpy.all(numpy.isfinite(values)) or numpy.any(values < 0):
        raise ValueError(f"{name} must be finite and not negative")
    return values


def positive(name, value):
    """value as a finite float above zero."""
    if isinstance(value, bool) or not isinstance(value, (numbers.Real, numpy.floating, numpy.integer)):
        raise ValueError(f"{name} must be a number, got {value!r}")
    value = float(value)
    if not numpy.isfinite(value) or value <= 0:
        raise ValueError(f"{name} must be finite and above zero, got {value!r}")
    return value
