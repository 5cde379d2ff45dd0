"""Figures of the Gavrel benches, computed from ngspice waveforms."""

import math
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    """A waveform or a set of values that cannot give the figure."""


# Waveforms

def read_waveform(path, names):
    """Columns of an ngspice wrdata file as {name: array}, with 'time' from the first column.

    wrdata writes a time column before every vector, so a file of n vectors has 2 n columns.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no waveform file {path}")
    if path.stat().st_size == 0:
        raise MeasureError(f"{path} is empty")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path} is not a numeric wrdata file: {error}") from None
    if data.shape[0] < 2 or data.shape[1] != 2 * len(names):
        raise MeasureError(f"{path} has {data.shape[1]} columns and {data.shape[0]} rows, "
                           f"not two columns for each of {len(names)} vectors")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} holds values that are not finite")
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path} has time running backwards")
    waves = {"time": time}
    for index, name in enumerate(names):
        waves[name] = data[:, 2 * index + 1]
    return waves


def crossings(time, values, level, direction):
    """Times at which values cross level, rising (+1) or falling (-1), by linear interpolation."""
    if direction not in (1, -1):
        raise MeasureError("direction is +1 for rising or -1 for falling")
    time, values = np.asarray(time, float), np.asarray(values, float)
    if time.shape != values.shape or time.size < 2:
        raise MeasureError("a crossing needs a time and a value array of the same length, two points or more")
    above = (values - level) * direction > 0
    found = np.nonzero(~above[:-1] & above[1:])[0]
    times = []
    for index in found:
        v0, v1 = values[index], values[index + 1]
        t0, t1 = time[index], time[index + 1]
        times.append(t0 + (level - v0) * (t1 - t0) / (v1 - v0) if v1 != v0 else t1)
    return np.array(times)


def first_after(times, start, what="edge"):
    """The first of the times at or after start."""
    later = [value for value in times if value >= start]
    if not later:
        raise MeasureError(f"no {what} after {start * 1e9:.3f} ns")
    return later[0]


# Stretch factor and linearity

def stretch_fit(intervals, durations):
    """Least-squares line durations = factor * intervals + intercept.

    Returns (factor, intercept, residuals), with the residuals in the units of durations.
    """
    intervals, durations = np.asarray(intervals, float), np.asarray(durations, float)
    if intervals.shape != durations.shape or intervals.size < 2:
        raise MeasureError("a fit needs two intervals or more, each with its duration")
    if not (np.all(np.isfinite(intervals)) and np.all(np.isfinite(durations))):
        raise MeasureError("a fit needs finite intervals and durations")
    if np.ptp(intervals) <= 0:
        raise MeasureError("a fit needs intervals that differ")
    factor, intercept = np.polyfit(intervals, durations, 1)
    residuals = durations - (factor * intervals + intercept)
    return float(factor), float(intercept), residuals


def inl_input_ps(intervals, durations):
    """Largest residual of the linear fit, referred to the input through the fitted factor, in ps."""
    factor, _, residuals = stretch_fit(intervals, durations)
    return float(np.max(np.abs(residuals)) / factor * 1e12)


def offset_input_ps(intervals, durations):
    """Intercept of the linear fit, referred to the input, in ps.

    A positive offset means the output reads the interval as longer than it is.
    """
    factor, intercept, _ = stretch_fit(intervals, durations)
    return float(intercept / factor * 1e12)


def memory_ps_per_ns(previous, durations, factor=40.0):
    """Shift of a conversion per ns of the interval before it, input-referred, in ps per ns.

    previous holds the two previous intervals and durations the discharge-to-trip times of
    the conversion after each. The output shift is referred to the input through the
    nominal factor, not a fitted one, so that the model can undo it exactly.
    """
    previous, durations = np.asarray(previous, float), np.asarray(durations, float)
    if previous.shape != (2,) or durations.shape != (2,):
        raise MeasureError("a memory term needs two previous intervals, each with the duration after it")
    if not (np.all(np.isfinite(previous)) and np.all(np.isfinite(durations))):
        raise MeasureError("a memory term needs finite intervals and durations")
    if previous[1] == previous[0]:
        raise MeasureError("a memory term needs previous intervals that differ")
    return float((durations[1] - durations[0]) / factor / (previous[1] - previous[0]) * 1e3)


# Conversion codes

CODES_PER_NS = 4.0


def span_error_lsb(intervals, codes):
    """Code span from the shortest to the longest interval against 4 codes per ns, in LSB."""
    if len(intervals) != len(codes) or len(intervals) < 2:
        raise MeasureError("a span needs two intervals or more, each with its code")
    low, high = int(np.argmin(intervals)), int(np.argmax(intervals))
    if intervals[high] == intervals[low]:
        raise MeasureError("a span needs intervals that differ")
    expected = CODES_PER_NS * (intervals[high] - intervals[low]) * 1e9
    return abs((codes[high] - codes[low]) - expected)


def code_error_lsb(intervals, codes):
    """Largest distance of a code from the best line of 4 codes per ns through all codes, in LSB.

    The line's intercept is free, so a constant offset of every code counts for nothing.
    """
    if len(intervals) != len(codes) or len(intervals) < 2:
        raise MeasureError("a code check needs two intervals or more, each with its code")
    intervals, codes = np.asarray(intervals, float), np.asarray(codes, float)
    if not (np.all(np.isfinite(intervals)) and np.all(np.isfinite(codes))):
        raise MeasureError("a code check needs finite intervals and codes")
    residuals = codes - CODES_PER_NS * intervals * 1e9
    return float(np.ptp(residuals) / 2)


def code_from_bits(bits, threshold):
    """Unsigned code from bit levels, least significant bit first."""
    return sum(1 << index for index, level in enumerate(bits) if level > threshold)


# Worst case

def worst(values, limit):
    """The value of a set that lies nearest its limit or beyond: the largest for 'max', the smallest for 'min'."""
    values = list(values)
    if not values:
        raise MeasureError("no values to take the worst of")
    if any(not isinstance(value, (int, float)) or math.isnan(value) for value in values):
        raise MeasureError("a value is missing or not a number")
    if limit == "max":
        return max(values)
    if limit == "min":
        return min(values)
    raise MeasureError(f"limit is 'max' or 'min', not {limit!r}")
