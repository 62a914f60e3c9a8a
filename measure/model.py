"""Parameters of the Baylof real-number model, from block runs, and its parameter file."""

import math
import pathlib
import re

import numpy as np

CODES = 16
TEMPERATURES = {"m20": -20.0, "27": 27.0, "105": 105.0}
CLOCK_HALF = 62.5e-9  # s, half the 8 MHz clock
SCALARS = ["didv_m20", "didv_27", "didv_105", "tau_bypass", "tau_refresh", "step", "charge_step", "drift",
           "trip", "startup_delay", "reference_offset", "tau_reference", "range_ratio_0", "range_ratio_1",
           "range_ratio_2", "range_ratio_3", "clock_detect", "clock_release"]


class ModelError(ValueError):
    pass


# PARAMETER FILE

def parameter_names():
    """Every name that the model needs from its file, in the order the file is written."""
    names = []
    for label in TEMPERATURES:
        names += [f"current_{label}_{code}" for code in range(CODES)]
        names += [f"pgate_{label}_{code}" for code in range(CODES)]
    return names + SCALARS


def write_parameters(path, values, temp):
    """Write the file that the model reads with +baylof_params. Every name must have a finite value."""
    names = parameter_names()
    missing = [name for name in names if name not in values]
    extra = sorted(set(values) - set(names))
    if missing or extra:
        raise ModelError(f"parameters missing {missing[:3]} or unknown {extra[:3]}")
    lines = [f"temp {temp:.6g}"]
    for name in names:
        value = float(values[name])
        if not math.isfinite(value):
            raise ModelError(f"{name} is not finite")
        lines.append(f"{name} {value:.9g}")
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


def read_parameters(path):
    """{name: value} from a parameter file, which must hold every name once and nothing else."""
    values = {}
    for number, line in enumerate(pathlib.Path(path).read_text().splitlines(), 1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        if len(fields) != 2:
            raise ModelError(f"line {number} is not 'name value': {line!r}")
        name, text = fields
        try:
            value = float(text)
        except ValueError as error:
            raise ModelError(f"line {number}: {text!r} is not a number") from error
        if name in values:
            raise ModelError(f"line {number}: {name} given twice")
        if name not in parameter_names() and name != "temp":
            raise ModelError(f"line {number}: unknown name {name}")
        values[name] = value
    missing = [name for name in parameter_names() if name not in values]
    if missing:
        raise ModelError(f"no line for {', '.join(missing[:3])}")
    return values


# MEASUREMENTS

def _finite(*arrays):
    result = [np.asarray(array, dtype=float) for array in arrays]
    for array in result:
        if array.size == 0 or not np.all(np.isfinite(array)):
            raise ModelError("empty or non-finite samples")
    return result


def time_constant(time, error, start, stop):
    """Time constant of an exponential decay of error, from its values at start and stop."""
    time, error = _finite(time, error)
    if not time[0] <= start < stop <= time[-1]:
        raise ModelError("the fit window lies outside the record")
    first, last = np.interp([start, stop], time, error)
    if first == 0 or last / first <= 0 or abs(last) >= abs(first):
        raise ModelError(f"no decay between {start:g} and {stop:g} s: {first:g} to {last:g}")
    return (stop - start) / math.log(first / last)


def drift_rate(time, value, start, stop):
    """Slope in units a second of a least-squares line through value from start to stop."""
    time, value = _finite(time, value)
    window = (time >= start) & (time <= stop)
    if np.count_nonzero(window) < 10 or time[-1] < stop:
        raise ModelError("too few samples in the drift window")
    return float(np.polyfit(time[window], value[window], 1)[0])


def before_pulses(time, value, period, before, first, count):
    """Samples of value a time before before each refresh pulse, for count periods from period first."""
    time, value = _finite(time, value)
    moments = (np.arange(first, first + count) + 1) * period - before
    if moments[0] < time[0] or moments[-1] > time[-1]:
        raise ModelError("the pulses lie outside the record")
    return np.interp(moments, time, value)


def refresh_step(errors_a, errors_b):
    """Step a and offset d of the update e[n+1] = e[n] - a e[n] + d, from two runs of errors per refresh.

    Each argument holds the hold node's error (hold minus pgate) once a period. The runs must start
    on either side of the fixed point, so that the line is fitted and never extrapolated far."""
    errors = [np.asarray(run, dtype=float) for run in (errors_a, errors_b)]
    if any(run.size < 3 or not np.all(np.isfinite(run)) for run in errors):
        raise ModelError("each run needs three or more finite samples")
    level = np.concatenate([run[:-1] for run in errors])
    change = np.concatenate([np.diff(run) for run in errors])
    if np.sign(errors[0][0]) == np.sign(errors[1][0]):
        raise ModelError("the two runs do not start on either side of the fixed point")
    slope, offset = np.polyfit(level, change, 1)
    if not 0 < -slope < 1:
        raise ModelError(f"the refresh step {-slope:g} lies outside 0 to 1")
    return float(-slope), float(offset)


def rise_time(time, value, threshold):
    """Time of the last rise of value through threshold, which must stay above it to the end."""
    time, value = _finite(time, value)
    above = value > threshold
    if not above[-1]:
        raise ModelError("the signal is not high at the end of the record")
    low = np.nonzero(~above)[0]
    if low.size == 0:
        raise ModelError("the signal is high from the start")
    index = low[-1]
    fraction = (threshold - value[index]) / (value[index + 1] - value[index])
    return float(time[index] + fraction * (time[index + 1] - time[index]))


def worst_error_percent(model, circuit):
    """Largest error of the model's current against each of the circuit's outputs, in percent, with its sign."""
    if model <= 0 or not circuit or min(circuit) <= 0:
        raise ModelError("currents must be positive")
    errors = [100.0 * (model - value) / value for value in circuit]
    return max(errors, key=abs)


# ICARUS OUTPUT

def model_figures(log):
    """{name: value} of the 'model name = value' lines that the model's testbench prints."""
    figures = {}
    for name, text in re.findall(r"(?m)^model (\w+) = (\S+)\s*$", log):
        if name in figures:
            raise ModelError(f"{name} printed twice")
        try:
            figures[name] = float(text)
        except ValueError as error:
            raise ModelError(f"{name} = {text!r} is not a number") from error
    return figures


def logged_value(path, name, worst=False):
    """The value of 'name = value' in a bench's log. A name printed more than once is an error,
    unless worst is set, which takes the largest."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ModelError(f"no log {path}")
    texts = re.findall(rf"(?m)^{re.escape(name)} = (\S+)\s*$", path.read_text())
    if not texts:
        raise ModelError(f"{path} holds no {name}")
    if len(texts) > 1 and not worst:
        raise ModelError(f"{path} holds {name} {len(texts)} times")
    try:
        values = [float(text) for text in texts]
    except ValueError as error:
        raise ModelError(f"{path}: {name} is not a number") from error
    if not all(math.isfinite(value) for value in values):
        raise ModelError(f"{path}: {name} is not finite")
    return max(values)


def settling(time, value, final, start):
    """Offset of value from final at start, and the time after start at which the offset last
    exceeds 1/e of its size: the time constant of a first-order settling."""
    time, value = _finite(time, value)
    if not time[0] <= start < time[-1]:
        raise ModelError("the start lies outside the record")
    offset = float(np.interp(start, time, value)) - final
    after = time >= start
    excess = np.abs(value[after] - final) > abs(offset) / math.e
    if abs(offset) == 0.0 or excess[-1]:
        raise ModelError(f"no settling from {offset:g} V within the record")
    last = np.nonzero(excess)[0]
    tau = float(time[after][last[-1] + 1] - start) if last.size else float(time[after][1] - start)
    return offset, tau


def crossings(time, value, threshold, rising):
    """Times at which value passes threshold upwards (rising) or downwards, by linear interpolation."""
    time, value = _finite(time, value)
    above = value > threshold
    index = np.nonzero(above[1:] != above[:-1])[0]
    index = index[above[index + 1] == rising]
    fraction = (threshold - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def clock_watch_times(time, clock, lost, vdd, stops, quiet):
    """Detection and release time of clk_lost for each (start, end) of stops.

    Detection runs from the last clock edge before end to the rise of clk_lost, release from the
    first edge at end to its fall. clk_lost must stay low from quiet to the first stop, and must
    rise once within each stop."""
    threshold = vdd / 2
    edges = np.sort(np.concatenate([crossings(time, clock, threshold, True),
                                    crossings(time, clock, threshold, False)]))
    rises = crossings(time, lost, threshold, True)
    falls = crossings(time, lost, threshold, False)
    if np.interp(quiet, time, lost) > threshold or np.any((rises > quiet) & (rises < stops[0][0])):
        raise ModelError("clk_lost was high while the clock ran")
    detect, release = [], []
    for start, end in stops:
        # the returning edge may cross a sample or two before end
        last = edges[(edges >= start - CLOCK_HALF) & (edges < end - CLOCK_HALF / 4)]
        back = edges[edges >= end - CLOCK_HALF / 4]
        if last.size == 0 or back.size == 0:
            raise ModelError(f"no clock edge around the stop at {start:g} s")
        inside = rises[(rises > last[-1]) & (rises < end)]
        if inside.size != 1:
            raise ModelError(f"clk_lost rose {inside.size} times in the stop at {start:g} s")
        fall = falls[falls > back[0]]
        if fall.size == 0 or (fall[0] - back[0]) > end - start:
            raise ModelError(f"clk_lost did not fall after the stop at {start:g} s")
        detect.append(float(inside[0] - last[-1]))
        release.append(float(fall[0] - back[0]))
    return detect, release

