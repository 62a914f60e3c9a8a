"""Gain of one tone from one node to another in a transient record, over whole periods."""

import math

import numpy as np


class ToneError(ValueError):
    pass


POINTS_PER_PERIOD = 10000


def phasor(time, value, frequency, start, periods):
    """Complex amplitude (peak, cosine phase) of frequency in value over periods whole periods from start.

    The record is resampled on a uniform grid first, because the simulator's steps are not uniform.
    A time repeated at a breakpoint keeps its later value."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 3:
        raise ToneError("time and value must be equal 1-D arrays of three samples or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise ToneError("a sample is not finite")
    if np.any(np.diff(time) < 0):
        raise ToneError("time runs backwards")
    if not (frequency > 0 and math.isfinite(frequency)):
        raise ToneError("the frequency must be positive")
    if periods != int(periods) or periods < 1:
        raise ToneError("the window must be a whole number of periods, at least one")
    keep = np.append(np.diff(time) > 0, True)
    time, value = time[keep], value[keep]
    stop = start + periods / frequency
    if start < time[0] or stop > time[-1] * (1 + 1e-12):
        raise ToneError(f"the record covers {time[0]:g} to {time[-1]:g} s, not the window {start:g} to {stop:g} s")
    grid = start + np.arange(int(periods) * POINTS_PER_PERIOD) / (POINTS_PER_PERIOD * frequency)
    samples = np.interp(grid, time, value)
    return 2 * np.mean(samples * np.exp(-2j * np.pi * frequency * grid))


def gain(time, source, response, frequency, start, periods):
    """response / source at frequency, as a complex ratio."""
    reference = phasor(time, source, frequency, start, periods)
    # a constant still leaves rounding noise in the bin, near 1e-16 of its level
    if abs(reference) <= 1e-9 * np.max(np.abs(source)):
        raise ToneError(f"the source carries no {frequency:g} Hz tone")
    return phasor(time, response, frequency, start, periods) / reference


def reduction_db(reference_gain, filtered_gain):
    """How far below the reference the filtered gain lies, in dB."""
    reference, filtered = abs(reference_gain), abs(filtered_gain)
    if not (reference > 0 and filtered > 0 and math.isfinite(reference) and math.isfinite(filtered)):
        raise ToneError("both gains must be finite and non-zero")
    return 20 * math.log10(reference / filtered)
