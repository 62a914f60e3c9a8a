"""Wake time after each pd pulse of a record."""

import numpy as np

from measure import settle


class WakeError(ValueError):
    pass


def pulses(time, pd, threshold):
    """(rise, fall) times of every pulse of pd, by linear interpolation at threshold.

    pd must start and end low, so that every pulse has both edges in the record."""
    time, pd = settle._checked(time, pd)
    high = pd > threshold
    if high[0] or high[-1]:
        raise WakeError("pd must start and end low")
    edges = np.nonzero(high[1:] != high[:-1])[0]

    def crossing(index):
        t0, t1, v0, v1 = time[index], time[index + 1], pd[index], pd[index + 1]
        return float(t0 + (threshold - v0) * (t1 - t0) / (v1 - v0))

    times = [crossing(index) for index in edges]
    return list(zip(times[0::2], times[1::2]))


def check_pulses(found, expected, tolerance):
    """The pulses must be those expected, (rise, fall) each, within tolerance seconds."""
    if len(found) != len(expected):
        raise WakeError(f"{len(found)} pd pulses in the record, {len(expected)} expected")
    for (rise, fall), (want_rise, want_fall) in zip(found, expected):
        if abs(rise - want_rise) > tolerance or abs(fall - want_fall) > tolerance:
            raise WakeError(f"pd pulse from {rise:.4g} to {fall:.4g} s, expected {want_rise:.4g} to {want_fall:.4g} s")


def wake_time(time, current, final, fall, end, period, tolerance=0.01):
    """Last end of a period, counted from fall, whose mean current lies more than tolerance from final.

    The periods run from the fall of pd to end, the next rise of pd or the end of the record."""
    time, current = settle._checked(time, current)
    if not time[0] <= fall < end <= time[-1] * (1 + 1e-12):
        raise WakeError("the wake window lies outside the record")
    inside = (time >= fall) & (time <= end)
    window_time = np.concatenate(([fall], time[inside], [end]))
    window_value = np.concatenate(([np.interp(fall, time, current)], current[inside], [np.interp(end, time, current)]))
    keep = np.concatenate(([True], np.diff(window_time) > 0))
    ends, means = settle.period_means(window_time[keep], window_value[keep], period, fall)
    return settle.settle_time(ends, means, final, tolerance, fall)
