# ----------------------------------------------------------------------------
# waves.py  Waveform files and edge times
# ----------------------------------------------------------------------------
import math

import numpy as np


class MeasurementError(Exception):
    """A waveform that cannot give the figure asked of it."""


# ----------------------------------------------------------------------------
# ngspice wrdata with wr_singlescale and wr_vecnames
# ----------------------------------------------------------------------------
def read_wrdata(path, wanted):
    """{name: array} of the columns named in wanted, plus "time"."""
    with open(path) as handle:
        names = handle.readline().split()
        rows = []
        for number, line in enumerate(handle, start=2):
            words = line.split()
            if len(words) != len(names):
                raise MeasurementError(f"{path}: line {number} has {len(words)} columns, not {len(names)}")
            try:
                rows.append([float(word) for word in words])
            except ValueError:
                raise MeasurementError(f"{path}: line {number} is not numbers") from None
    if not names or names[0] != "time":
        raise MeasurementError(f"{path}: the first column is not time")
    lower = [name.lower() for name in names]
    absent = [name for name in wanted if name.lower() not in lower]
    if absent:
        raise MeasurementError(f"{path}: no column {', '.join(absent)}")
    if len(rows) < 2:
        raise MeasurementError(f"{path}: fewer than two time points")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path}: a value is not finite")
    # ngspice can write two points of one time at a breakpoint, so equal times are kept.
    if np.any(np.diff(table[:, 0]) < 0) or table[-1, 0] <= table[0, 0]:
        raise MeasurementError(f"{path}: time runs backwards")
    return {name: table[:, lower.index(name.lower())] for name in ["time", *wanted]}


# ----------------------------------------------------------------------------
# Edges
# ----------------------------------------------------------------------------
def crossings(time, value, level, rising=True):
    """Times at which value crosses level in one direction, interpolated linearly."""
    above = value >= level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def value_at(time, value, when):
    """Linear interpolation of value at the times in when, each inside the record."""
    when = np.atleast_1d(when)
    if np.any(when < time[0]) or np.any(when > time[-1]):
        raise MeasurementError("a sample time lies outside the record")
    return np.interp(when, time, value)


def mean_over(time, value, start, stop):
    """Time average of value between start and stop, by the trapezoid rule."""
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasurementError(f"the window {start:g} to {stop:g} s is not inside the record")
    inside = (time > start) & (time < stop)
    points = np.concatenate([[start], time[inside], [stop]])
    samples = np.interp(points, time, value)
    area = np.sum((samples[1:] + samples[:-1]) * np.diff(points)) / 2
    result = area / (stop - start)
    if not math.isfinite(result):
        raise MeasurementError("the average is not finite")
    return result
