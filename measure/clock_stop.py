"""Clock-loss figures of a record: output deviation over a clock stop, detection time, false rises."""

import numpy as np

from measure.settle import SettleError, period_means


class ClockStopError(ValueError):
    pass


def _checked(time, *waves):
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 2:
        raise ClockStopError("time must be a 1-D array of two points or more")
    arrays = []
    for wave in waves:
        wave = np.asarray(wave, dtype=float)
        if wave.shape != time.shape:
            raise ClockStopError("every wave must match the time axis")
        arrays.append(wave)
    if not all(np.all(np.isfinite(each)) for each in (time, *arrays)):
        raise ClockStopError("a sample is not finite")
    if np.any(np.diff(time) <= 0):
        raise ClockStopError("time does not increase")
    return (time, *arrays)


def largest_deviation(time, current, reference, period, start, stop):
    """Largest |mean / reference - 1| in percent over the whole periods from start to stop."""
    time, current = _checked(time, current)
    if not np.isfinite(reference) or reference == 0:
        raise ClockStopError("reference missing or zero")
    if stop > time[-1] * (1 + 1e-12) or start < time[0]:
        raise ClockStopError("the window lies outside the record")
    if stop - start < period * (1 - 1e-9):
        raise ClockStopError("the window holds no whole period")
    try:
        ends, means = period_means(time, current, period, start)
    except SettleError as error:
        raise ClockStopError(str(error)) from error
    inside = ends <= stop * (1 + 1e-12)
    return float(100.0 * np.max(np.abs(means[inside] / reference - 1.0)))


def crossings(time, wave, level):
    """Times at which wave crosses level in either direction, by linear interpolation."""
    time, wave = _checked(time, wave)
    above = wave > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    fraction = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def rises(time, wave, level):
    """Number of rises of wave above level. A record that starts above level counts one."""
    time, wave = _checked(time, wave)
    above = wave > level
    return int(above[0]) + int(np.count_nonzero(above[1:] & ~above[:-1]))


def detect_time(time, clock, lost, level, start, stop, missing_ok=False):
    """From the last clock edge to the rise of lost, for a stop that begins at start.

    lost must be low at start and rise once before stop, and no clock edge may lie between its rise
    and stop, or the clock was not stopped. With missing_ok, a stop in which lost never rose gives
    None instead of an error."""
    time, clock, lost = _checked(time, clock, lost)
    if not time[0] <= start < stop <= time[-1] * (1 + 1e-12):
        raise ClockStopError("the window lies outside the record")
    if np.interp(start, time, lost) > level:
        raise ClockStopError("lost is already high where the stop begins")
    lost_edges = crossings(time, lost, level)
    window = lost_edges[(lost_edges > start) & (lost_edges < stop)]
    if window.size == 0:
        if missing_ok:
            return None
        raise ClockStopError("lost never rose during the stop")
    rise = window[0]
    edges = crossings(time, clock, level)
    before = edges[(edges <= rise) & (edges > time[0])]
    if before.size == 0:
        raise ClockStopError("no clock edge before the rise of lost")
    if np.any((edges > rise) & (edges < stop)):
        raise ClockStopError("the clock moved after the rise of lost")
    return float(rise - before[-1])


def release_time(time, clock, lost, level, returned, longest):
    """From the first clock edge at or after returned to the fall of lost, which must come within longest."""
    time, clock, lost = _checked(time, clock, lost)
    edges = crossings(time, clock, level)
    back = edges[edges >= returned - 1e-9]
    if back.size == 0:
        raise ClockStopError(f"no clock edge after {returned:g} s")
    if np.interp(back[0], time, lost) < level:
        raise ClockStopError(f"lost was already low when the clock returned at {returned:g} s")
    falls = crossings(time, lost, level)
    falls = falls[falls > back[0]]
    if falls.size == 0 or falls[0] - back[0] > longest:
        raise ClockStopError(f"lost did not fall within {longest:g} s of the clock's return at {returned:g} s")
    return float(falls[0] - back[0])


def rises_within(time, lost, level, windows):
    """Rises of lost above level inside any (start, stop) of windows."""
    time, lost = _checked(time, lost)
    above = lost > level
    index = np.nonzero(above[1:] & ~above[:-1])[0] + 1
    count = int(above[0]) if any(start <= time[0] < stop for start, stop in windows) else 0
    for start, stop in windows:
        count += int(np.count_nonzero((time[index] >= start) & (time[index] < stop)))
    return count
