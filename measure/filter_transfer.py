"""Baseband and folded transfer of the duty-cycled filter, from one multitone transient."""

import math

import numpy as np


class TransferError(ValueError):
    pass


# TONE PLAN

def tone_plan(resolution_hz, refresh_hz, baseband_bins, fold_bins):
    """Tones on their own bins of resolution_hz.

    baseband_bins: output bins of the baseband tones. fold_bins: {k: output bin} for the folded tones,
    whose input sits at |k| refresh_hz + f for k > 0 and |k| refresh_hz - f for k < 0.
    Returns a list of (k, output_hz, input_hz), k = 0 for a baseband tone."""
    if resolution_hz <= 0 or refresh_hz <= 0:
        raise TransferError("resolution and refresh frequency must be positive")
    ratio = refresh_hz / resolution_hz
    if abs(ratio - round(ratio)) > 1e-9:
        raise TransferError("the refresh frequency is not a whole number of bins")
    bins = list(baseband_bins) + list(fold_bins.values())
    if len(set(bins)) != len(bins) or min(bins) < 1 or 2 * max(bins) >= ratio:
        raise TransferError("output bins must be distinct and below half the refresh frequency")
    plan = [(0, bin_ * resolution_hz, bin_ * resolution_hz) for bin_ in baseband_bins]
    for k, bin_ in fold_bins.items():
        if k == 0:
            raise TransferError("k = 0 is the baseband")
        output = bin_ * resolution_hz
        plan.append((k, output, abs(k) * refresh_hz + math.copysign(output, k)))
    return plan


# EXACT-BIN DFT

def uniform(time, value, length, step):
    """value resampled on a uniform grid of step over [0, length), the record's own start at zero."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 3:
        raise TransferError("time and value must be equal 1-D arrays")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise TransferError("a sample is not finite")
    if np.any(np.diff(time) < 0):
        raise TransferError("time runs backwards")
    # ngspice repeats a time point at each breakpoint; the later value stands
    keep = np.append(np.diff(time) > 0, True)
    time, value = time[keep], value[keep]
    count = length / step
    if abs(count - round(count)) > 1e-6:
        raise TransferError("the window is not a whole number of steps")
    if time[0] > 0 or time[-1] < length * (1 - 1e-12):
        raise TransferError(f"the record covers {time[0]:g} to {time[-1]:g} s, short of the {length:g} s window")
    grid = np.arange(int(round(count))) * step
    return grid, np.interp(grid, time, value)


def phasors(grid, value, frequencies, length):
    """Complex amplitude (peak, cosine phase) of each frequency, which must be a whole number of
    cycles over the window."""
    frequencies = np.asarray(frequencies, dtype=float)
    cycles = frequencies * length
    if np.any(np.abs(cycles - np.round(cycles)) > 1e-6) or np.any(cycles < 1):
        raise TransferError("a frequency is not on a bin of the window")
    result = np.empty(frequencies.size, dtype=complex)
    for index, frequency in enumerate(frequencies):
        result[index] = 2 * np.mean(value * np.exp(-2j * np.pi * frequency * grid))
    return result


def phasors_without_decay(grid, value, frequencies, length, decay_s):
    """Phasors with a decaying exponential of time constant decay_s taken out first.

    A run that starts at the DC steady state still carries the filter's own transient, which spreads
    over every low bin. Its amplitude is fitted against the tones and the mean, then subtracted."""
    if decay_s <= 0:
        raise TransferError("the decay time must be positive")
    exponential = np.exp(-grid / decay_s)
    tones = phasors(grid, value, frequencies, length)
    leaked = phasors(grid, exponential, frequencies, length)
    # least squares of value on mean, exponential and tones; the tones and the mean are orthogonal
    residual = exponential - np.mean(exponential)
    for frequency, amount in zip(frequencies, leaked):
        residual = residual - np.real(amount * np.exp(2j * np.pi * frequency * grid))
    amplitude = float(np.dot(residual, value) / np.dot(residual, residual))
    return tones - amplitude * leaked, amplitude


# SINGLE-POLE FIT

def fit_single_pole(frequency, gain):
    """dc gain and corner of |H|^2 = g^2 / (1 + (f/fc)^2) fitted to the measured magnitudes.

    The fit works on 1/|H|^2, a line in f^2, with relative weights. It needs three points or more
    and one of them below twice the corner, else the dc gain is not pinned down."""
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.abs(np.asarray(gain))
    if frequency.ndim != 1 or frequency.shape != magnitude.shape or frequency.size < 3:
        raise TransferError("the fit needs three or more frequencies with one gain each")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(magnitude))):
        raise TransferError("a gain or frequency is not finite")
    if np.any(frequency <= 0) or np.any(magnitude <= 0):
        raise TransferError("a gain or frequency is not positive")
    inverse = 1 / magnitude ** 2
    weight = magnitude ** 2
    design = np.column_stack([np.ones_like(frequency), frequency ** 2]) * weight[:, None]
    (intercept, slope), *_ = np.linalg.lstsq(design, inverse * weight, rcond=None)
    if intercept <= 0 or slope <= 0:
        raise TransferError("the measured gains do not fit a single pole")
    dc_gain = 1 / math.sqrt(intercept)
    corner = math.sqrt(intercept / slope)
    if frequency.min() > 2 * corner:
        raise TransferError(f"no point below twice the fitted corner of {corner:.0f} Hz")
    return dc_gain, corner


def single_pole(frequency, dc_gain, corner_hz):
    return dc_gain / np.sqrt(1 + (np.asarray(frequency, dtype=float) / corner_hz) ** 2)


# FIGURES

def transfers(plan, input_phasors, output_phasors):
    """Baseband gains {output_hz: H0} and folded magnitudes {k: (output_hz, |Hk|)} of a tone plan."""
    if not len(plan) == len(input_phasors) == len(output_phasors):
        raise TransferError("one input and one output phasor are needed for each tone")
    baseband, folded = {}, {}
    for (k, output_hz, _), source, response in zip(plan, input_phasors, output_phasors):
        if not (np.isfinite(source) and np.isfinite(response)) or abs(source) == 0:
            raise TransferError(f"no usable input at the tone of k = {k}, {output_hz:g} Hz")
        if k == 0:
            baseband[output_hz] = response / source
        else:
            folded[k] = (output_hz, abs(response) / abs(source))
    return baseband, folded


def fold_ratios(folded, dc_gain, corner_hz):
    """{k: |Hk|^2 / |H0|^2}, with H0 at each folded tone's output frequency taken from the fit."""
    return {k: (magnitude / single_pole(output_hz, dc_gain, corner_hz)) ** 2
            for k, (output_hz, magnitude) in folded.items()}


def ideal_fold_ratios(duty, kmax):
    """|ck/c0|^2 of a rectangular on-window of the given duty, for 0 < |k| <= kmax."""
    return {k: float(np.sinc(k * duty) ** 2) for k in range(-kmax, kmax + 1) if k != 0}


def folded_gain(ratios):
    """White-noise gain of the sampled input: the baseband plus every folded band."""
    if not ratios:
        raise TransferError("no folded ratio")
    return 1 + sum(ratios.values())


def kt_over_c_ratio(resistance, capacitance, dc_gain, corner_hz):
    """Noise of a white source of 4kT resistance behind the fitted pole, integrated over all
    frequencies, as a share of kT/C."""
    if min(resistance, capacitance, dc_gain, corner_hz) <= 0:
        raise TransferError("resistance, capacitance, gain and corner must be positive")
    return 2 * math.pi * resistance * capacitance * corner_hz * dc_gain ** 2


def check_kt_over_c(ratio, tolerance=0.2):
    if not abs(ratio - 1) <= tolerance:
        raise TransferError(f"the fitted pole holds {ratio:.3f} of kT/C, outside 1 +- {tolerance:g}")
    return ratio


def predicted_corner(resistance, capacitance, switched_capacitance, duty, refresh_hz):
    """G/(2 pi C) with G = m/R + fs Cx."""
    return (duty / resistance + refresh_hz * switched_capacitance) / (2 * math.pi * capacitance)


# BLOCK RUNS

def drift_per_period(time, value, period, phase, first, count):
    """Mean change of value from one period to the next, and the mean level over that change,
    sampled at phase within the periods first .. first + count."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or np.any(np.diff(time) <= 0):
        raise TransferError("time and value must be equal 1-D arrays in increasing time")
    if not np.all(np.isfinite(value)):
        raise TransferError("a sample is not finite")
    instants = (first + np.arange(count + 1)) * period + phase
    if count < 1 or instants[0] < time[0] or instants[-1] > time[-1]:
        raise TransferError("the record does not hold the periods asked for")
    samples = np.interp(instants, time, value)
    return float(np.mean(np.diff(samples))), float(np.mean(samples[1:] + samples[:-1]) / 2)


def conductance(low, high, capacitance, period):
    """Conductance from the hold node to the input, from the (drift per period, mean deviation from
    the input) of two runs started below and above the input."""
    (drift_low, level_low), (drift_high, level_high) = low, high
    if not level_low < 0 < level_high:
        raise TransferError("the two runs do not start on either side of the input")
    value = -(drift_high - drift_low) * capacitance / ((level_high - level_low) * period)
    if value <= 0:
        raise TransferError("the hold node does not move towards the input")
    return value


def switched_capacitance(conductance_a, refresh_a, conductance_b, refresh_b):
    """Cx of G = m/R + fs Cx, from two runs at the same duty and different refresh rates."""
    if refresh_a == refresh_b:
        raise TransferError("the two refresh rates must differ")
    return (conductance_a - conductance_b) / (refresh_a - refresh_b)
