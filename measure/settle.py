"""Refresh steady state by shooting, settling time and refresh spur of a switched output."""

import numpy as np


class SettleError(ValueError):
    pass


def _checked(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise SettleError("time and value must be equal 1-D arrays of two points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise SettleError("a sample is not finite")
    if np.any(np.diff(time) <= 0):
        raise SettleError("time does not increase")
    return time, value


def period_means(time, value, period, start):
    """Mean of value over each whole period from start on. Returns (period ends, means)."""
    time, value = _checked(time, value)
    if period <= 0:
        raise SettleError("period must be positive")
    count = int(np.floor((time[-1] - start) / period + 1e-9))
    if start < time[0] or count < 1:
        raise SettleError("the record holds no whole period after the start")
    ends = start + period * np.arange(1, count + 1)
    grid = np.concatenate(([start], ends))
    cumulative = np.concatenate(([0.0], np.cumsum(np.diff(time) * 0.5 * (value[1:] + value[:-1]))))
    area = np.interp(grid, time, cumulative)
    return ends, np.diff(area) / period


def fixed_point(start_a, drift_a, start_b, drift_b):
    """Hold voltage at which the drift per refresh is zero, by a line through two shooting runs.

    Each run starts the hold node at start_x and measures drift_x, its change over one refresh in the
    steady cycle. The two starts must bracket the fixed point, so that a run that is still far from
    linear is never extrapolated."""
    values = np.array([start_a, drift_a, start_b, drift_b], dtype=float)
    if not np.all(np.isfinite(values)):
        raise SettleError("a shooting value is not finite")
    if start_a == start_b:
        raise SettleError("the two shooting runs start at the same voltage")
    if drift_a == drift_b:
        raise SettleError("the two shooting runs drift alike, so there is no fixed point")
    if np.sign(drift_a) == np.sign(drift_b):
        raise SettleError("the two starts do not bracket the fixed point")
    if np.sign(drift_a) != np.sign(start_b - start_a):
        raise SettleError("the drift pushes away from the fixed point, which is unstable")
    return start_a - drift_a * (start_b - start_a) / (drift_b - drift_a)


def settle_time(ends, means, final, tolerance, origin):
    """Last period end at which the mean lies more than tolerance (a fraction) from final, from origin.

    The record must end inside the band for at least a tenth of its length after that moment,
    so that a record still drifting towards final is never taken as settled."""
    ends = np.asarray(ends, dtype=float)
    means = np.asarray(means, dtype=float)
    if ends.size < 2 or ends.shape != means.shape:
        raise SettleError("need two period means or more")
    if not np.isfinite(final) or final == 0:
        raise SettleError("final value missing")
    outside = np.abs(means / final - 1.0) > tolerance
    if outside[-1]:
        raise SettleError("the record ends outside the band around the final value")
    if not outside.any():
        return 0.0
    last = ends[np.nonzero(outside)[0][-1]]
    if ends[-1] - last < 0.1 * (ends[-1] - ends[0]):
        raise SettleError("the record ends too soon after the last excursion")
    return max(last - origin, 0.0)


def spur_percent(time, value, period, start):
    """Peak-to-peak ripple over the period from start, as a percentage of its mean."""
    time, value = _checked(time, value)
    if start < time[0] or start + period > time[-1] * (1 + 1e-12):
        raise SettleError("the period lies outside the record")
    inside = (time >= start) & (time <= start + period)
    if inside.sum() < 8:
        raise SettleError("too few samples in the period")
    window = value[inside]
    mean = period_means(time, value, period, start)[1][0]
    if mean == 0:
        raise SettleError("mean is zero")
    return 100.0 * (window.max() - window.min()) / abs(mean)
