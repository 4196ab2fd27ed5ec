"""Edge and level helpers shared by the transient measurements"""
import numpy as np

from meas.wrdata import MeasureError


def crossings(time, values, threshold, rising=True):
    """Times where values cross threshold in one direction, linearly interpolated."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.shape != values.shape or time.size < 2:
        raise MeasureError("crossings need two equal columns of at least two points")
    above = values > threshold
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    span = values[index + 1] - values[index]
    fraction = (threshold - values[index]) / span
    return time[index] + fraction * (time[index + 1] - time[index])


def first_crossing(time, values, threshold, rising=True, after=None):
    # raise when the edge never comes
    times = crossings(time, values, threshold, rising)
    if after is not None:
        times = times[times > after]
    if times.size == 0:
        direction = "rising" if rising else "falling"
        raise MeasureError(f"no {direction} crossing of {threshold:g}")
    return float(times[0])


def sample(time, values, at):
    """Values at the given times, linearly interpolated; refuses times outside the record."""
    time = np.asarray(time, dtype=float)
    at = np.atleast_1d(np.asarray(at, dtype=float))
    if at.size and (at.min() < time[0] or at.max() > time[-1]):
        raise MeasureError("sample time outside the record")
    return np.interp(at, time, values)
