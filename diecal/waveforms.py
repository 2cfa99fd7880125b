"""Crossings, settling and averages of sampled waveforms that ngspice writes with wrdata."""

import math
from pathlib import Path

import numpy as np


class WaveformError(ValueError):
    pass


def read_wrdata(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict with 'time' and one array a name, in the order that names gives
    the vectors after time. A missing file, a missing column or a value that is no
    number fails.
    """
    path = Path(path)
    if not path.is_file():
        raise WaveformError("waveform file %s is missing" % path)
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise WaveformError("waveform file %s holds no samples" % path)
    header = lines[0].split()
    if len(header) != len(names) + 1:
        raise WaveformError("waveform file %s has %d columns, not %d" % (path, len(header), len(names) + 1))
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(header):
            raise WaveformError("line %d of %s has %d values, not %d" % (number, path, len(words), len(header)))
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise WaveformError("line %d of %s is not numeric" % (number, path))
        if not all(math.isfinite(value) for value in row):
            raise WaveformError("line %d of %s holds a value that is not finite" % (number, path))
        rows.append(row)
    table = np.array(rows)
    if np.any(np.diff(table[:, 0]) < 0):
        raise WaveformError("time runs backwards in %s" % path)
    columns = {"time": table[:, 0]}
    for index, name in enumerate(names, start=1):
        columns[name] = table[:, index]
    return columns


def crossings(time, values, level, rising=True):
    """Times at which values cross level upwards (rising) or downwards, interpolated."""
    time, values = _checked(time, values)
    above = values > level
    if rising:
        edges = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        edges = np.nonzero(above[:-1] & ~above[1:])[0]
    found = []
    for index in edges:
        span = values[index + 1] - values[index]
        share = (level - values[index]) / span if span != 0 else 0.0
        found.append(float(time[index] + share * (time[index + 1] - time[index])))
    return found


def first_crossing(time, values, level, rising=True, after=None):
    """The first crossing at or after the time after, which must exist."""
    for moment in crossings(time, values, level, rising):
        if after is None or moment >= after:
            return moment
    raise WaveformError("no %s crossing of %g%s" % ("rising" if rising else "falling", level,
                                                    "" if after is None else " after %g s" % after))


def value_at(time, values, moment):
    """Linear interpolation at one moment inside the record."""
    time, values = _checked(time, values)
    if not time[0] <= moment <= time[-1]:
        raise WaveformError("time %g s lies outside the record (%g to %g s)" % (moment, time[0], time[-1]))
    return float(np.interp(moment, time, values))


def average(time, values, start, stop):
    """Mean of a waveform from start to stop, by the trapezoidal rule on its own points."""
    time, values = _checked(time, values)
    if not time[0] <= start < stop <= time[-1]:
        raise WaveformError("window %g to %g s lies outside the record" % (start, stop))
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    levels = np.interp(points, time, values)
    area = np.sum((levels[1:] + levels[:-1]) * np.diff(points)) / 2
    return float(area / (stop - start))


def settle_time(time, values, final, band, start, stop):
    """First time in [start, stop] after which values stay within band of final.

    Returns start when the waveform never leaves the band in that window.
    """
    time, values = _checked(time, values)
    if band <= 0:
        raise WaveformError("settling band %g is not positive" % band)
    inside = (time >= start) & (time <= stop)
    if not np.any(inside):
        raise WaveformError("no sample between %g and %g s" % (start, stop))
    window_time, window_values = time[inside], values[inside]
    outside = np.nonzero(np.abs(window_values - final) > band)[0]
    if len(outside) == 0:
        return float(start)
    last = outside[-1]
    if last == len(window_values) - 1:
        raise WaveformError("the waveform is still outside the band at %g s" % window_time[-1])
    # interpolate where it enters the band for the last time
    low, high = window_values[last], window_values[last + 1]
    edge = final + math.copysign(band, low - final)
    share = (edge - low) / (high - low) if high != low else 0.0
    return float(window_time[last] + share * (window_time[last + 1] - window_time[last]))


def _checked(time, values):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.shape != values.shape or time.ndim != 1 or len(time) < 2:
        raise WaveformError("time and values must be equal one-dimensional records of two points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise WaveformError("the record holds a value that is not finite")
    return time, values
