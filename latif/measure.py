# -----------------------------------------------------------------------------
# latif/measure.py
# Edge, settling and worst-case figures from sampled waveforms
# -----------------------------------------------------------------------------
"""Figures that the command benches take from ngspice records.

Every function raises MeasureError on a record that cannot give its figure:
NaN, too few points, no edge or more than one, or an output that has not
settled by the end of the record.
"""

import math

import numpy


class MeasureError(ValueError):
    """The record cannot give the figure asked for."""


def _record(times, data):
    times = numpy.asarray(times, dtype=float)
    data = numpy.asarray(data, dtype=float)
    if times.ndim != 1 or times.shape != data.shape or len(times) < 2:
        raise MeasureError(f"record of {len(times)} times and {len(data)} values")
    if not (numpy.isfinite(times).all() and numpy.isfinite(data).all()):
        raise MeasureError("record holds NaN or inf")
    # A stop and resume can repeat a time point, so equal times are kept.
    if numpy.any(numpy.diff(times) < 0):
        raise MeasureError("record times fall")
    return times, data


def crossing(times, data, level, rising):
    """Time of the one crossing of level in the given direction, interpolated."""
    times, data = _record(times, data)
    if rising:
        found = numpy.flatnonzero((data[:-1] < level) & (data[1:] >= level))
    else:
        found = numpy.flatnonzero((data[:-1] >= level) & (data[1:] < level))
    if len(found) != 1:
        raise MeasureError(f"{len(found)} {'rising' if rising else 'falling'} crossings of {level!r}")
    k = found[0]
    return times[k] + (level - data[k]) / (data[k + 1] - data[k]) * (times[k + 1] - times[k])


def settle_time(times, data, vdd):
    """Time after which data stays within 10% of vdd of the rail it ends at."""
    times, data = _record(times, data)
    rail = vdd if data[-1] > vdd / 2 else 0.0
    outside = numpy.flatnonzero(numpy.abs(data - rail) > 0.1 * vdd)
    if len(outside) == 0:
        return times[0]
    if outside[-1] == len(data) - 1:
        raise MeasureError("not settled at the end of the record")
    return times[outside[-1] + 1]


def worst(values):
    """The value of largest magnitude, with its sign."""
    values = [float(value) for value in values]
    if not values:
        raise MeasureError("no values")
    if not all(math.isfinite(value) for value in values):
        raise MeasureError("NaN or inf among the values")
    return max(values, key=abs)
