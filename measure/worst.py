"""Worst case of a set of figures."""

import math
import numbers

from measure.readers import MeasureError


def worst_magnitude(values):
    """Largest magnitude of a non-empty list of finite values."""
    values = list(values)
    if not values:
        raise MeasureError("no values to pick the worst from")
    for value in values:
        if not isinstance(value, numbers.Real) or not math.isfinite(value):
            raise MeasureError(f"cannot pick the worst of {values}: {value!r} is not a finite number")
    return max(abs(float(value)) for value in values)
