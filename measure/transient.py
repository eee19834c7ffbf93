"""Step response and settling figures from transient waveforms."""

import numpy as np

from measure.readers import MeasureError


def _waveform(time, *signals):
    time = np.asarray(time, dtype=float)
    arrays = [np.asarray(signal, dtype=float) for signal in signals]
    if time.ndim != 1 or len(time) < 2:
        raise MeasureError("a waveform needs at least two time points")
    for array in arrays:
        if array.shape != time.shape:
            raise MeasureError(f"signal has {array.shape} points, time has {time.shape}")
    for array in (time, *arrays):
        if not np.all(np.isfinite(array)):
            raise MeasureError("waveform holds a value that is not a finite number")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time does not increase")
    return time, arrays


def value_at(time, value, instant):
    time, (value,) = _waveform(time, value)
    if not time[0] <= instant <= time[-1]:
        raise MeasureError(f"{instant:g} s lies outside the waveform ({time[0]:g} to {time[-1]:g} s)")
    return float(np.interp(instant, time, value))


def overshoot_pct(time, value, t_step, v_before, v_after, t_end=None):
    """Overshoot beyond v_after after a step at t_step, in percent of the step.

    Works for steps in either direction. An overdamped response gives 0.
    """
    time, (value,) = _waveform(time, value)
    height = v_after - v_before
    if not np.isfinite(height) or height == 0:
        raise MeasureError(f"no step: before {v_before!r}, after {v_after!r}")
    end = time[-1] if t_end is None else t_end
    window = (time >= t_step) & (time <= end)
    if np.count_nonzero(window) < 3:
        raise MeasureError(f"fewer than three points between {t_step:g} and {end:g} s")

    # distance past the final value, positive in the direction of the step
    beyond = np.sign(height) * (value[window] - v_after)
    return 100.0 * max(float(np.max(beyond)), 0.0) / abs(height)


def settling_time(time, value, t_step, v_final, band, t_end=None):
    """Time after t_step at which value enters band about v_final for good, in s.

    The crossing is interpolated between samples. A value still outside the band
    at the window's end has not settled, and fails.
    """
    time, (value,) = _waveform(time, value)
    if not band > 0:
        raise MeasureError(f"settling band must be positive, got {band!r}")
    end = time[-1] if t_end is None else t_end
    window = (time >= t_step) & (time <= end)
    if np.count_nonzero(window) < 3:
        raise MeasureError(f"fewer than three points between {t_step:g} and {end:g} s")
    times, error = time[window], np.abs(value[window] - v_final)
    outside = np.flatnonzero(error > band)
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == len(times) - 1:
        raise MeasureError(f"still {error[-1]:.3g} V from the final value at {end:g} s, outside {band:g} V")

    # where the error falls through the band between the last point out and the next one in
    fraction = (error[last] - band) / (error[last] - error[last + 1])
    return float(times[last] + fraction * (times[last + 1] - times[last]) - t_step)


def settled_error_mv(time, output, reference, ends):
    """|output - reference| in mV at the end of each settling window."""
    time, (output, reference) = _waveform(time, output, reference)
    ends = list(ends)
    if not ends:
        raise MeasureError("no settling window given")
    errors = []
    for end in ends:
        if not time[0] <= end <= time[-1]:
            raise MeasureError(f"window end {end:g} s lies outside the waveform ({time[0]:g} to {time[-1]:g} s)")
        errors.append(1e3 * abs(float(np.interp(end, time, output - reference))))
    return errors
