"""Trim range and step from the buffer offset at every code."""

import math

import numpy as np

from measure.readers import MeasureError

CODES = 64
RESET_CODE = 32


def _offsets(offsets_v):
    offsets = np.asarray(offsets_v, dtype=float)
    if offsets.shape != (CODES,):
        raise MeasureError(f"expected {CODES} offsets, one per code, got shape {offsets.shape}")
    if not np.all(np.isfinite(offsets)):
        bad = [code for code in range(CODES) if not math.isfinite(offsets[code])]
        raise MeasureError(f"offset is not a finite number at code {bad[0]}")
    return offsets


def adjacent_steps(offsets_v):
    """Signed steps offset[k + 1] - offset[k], in volts."""
    return np.diff(_offsets(offsets_v))


def smallest_step(offsets_v):
    """Smallest step in the direction the DAC runs from code 0 to 63, signed, in volts.

    A negative value is a step against the DAC's direction, where the
    successive approximation can pick a wrong code.
    """
    offsets = _offsets(offsets_v)
    span = offsets[-1] - offsets[0]
    if span == 0:
        raise MeasureError("the offset at code 63 equals the one at code 0, so the DAC has no direction")
    return float(np.min(np.sign(span) * np.diff(offsets)))


def trim_figures(offsets_v):
    offsets = _offsets(offsets_v)
    steps = np.diff(offsets)
    reset = offsets[RESET_CODE]

    # Range counts from the reset code, which sits half a step off zero.
    # With even steps the 31 steps up to code 63 are the shorter side.
    up = abs(offsets[CODES - 1] - reset)
    down = abs(offsets[0] - reset)

    # steps[k] runs from code k to k + 1
    return {
        "range_mv": 1e3 * min(up, down),
        "step_mv": 1e3 * float(np.max(np.abs(steps))),
        "carry_below_mv": 1e3 * steps[RESET_CODE - 2],
        "carry_step_mv": 1e3 * steps[RESET_CODE - 1],
        "carry_above_mv": 1e3 * steps[RESET_CODE],
        "min_step_mv": 1e3 * smallest_step(offsets),
    }
