# ----------------------------------------------------------------------------
# measure.py    Crossings, transitions and integrals of waveforms
# ----------------------------------------------------------------------------
"""Measures on sampled waveforms, with linear interpolation between samples.

Every measure fails with MeasureError when the waveform does not show what is
asked for; none returns zero in place of a missing value.
"""

import numpy as np


class MeasureError(ValueError):
    pass


def _arrays(times, values):
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.ndim != 1 or times.shape != values.shape or times.size < 2:
        raise MeasureError("a waveform needs matching time and value arrays of two or more samples")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(values))):
        raise MeasureError("a waveform holds a value that is not finite")
    if np.any(np.diff(times) < 0):
        raise MeasureError("waveform times go backwards")
    return times, values


def crossings(times, values, level, rising, start=None, stop=None):
    """Times at which the waveform passes level in one direction, in order."""
    times, values = _arrays(times, values)
    above = values >= level if rising else values <= level
    found = []
    for index in np.nonzero(~above[:-1] & above[1:])[0]:
        v0, v1 = values[index], values[index + 1]
        t0, t1 = times[index], times[index + 1]
        at = t0 if v1 == v0 else t0 + (level - v0) * (t1 - t0) / (v1 - v0)
        if (start is None or at >= start) and (stop is None or at <= stop):
            found.append(float(at))
    return found


def crossing(times, values, level, rising, start=None, stop=None, which="last"):
    """One crossing inside [start, stop]: the first or the last."""
    found = crossings(times, values, level, rising, start, stop)
    if not found:
        edge = "rising" if rising else "falling"
        window = f" between {start:.4g} s and {stop:.4g} s" if start is not None and stop is not None else ""
        raise MeasureError(f"the waveform never crosses {level:.4g} {edge}{window}")
    if which not in ("first", "last"):
        raise MeasureError(f"which is first or last, not {which!r}")
    return found[0] if which == "first" else found[-1]


def transition(times, values, low, high, rising, start=None, stop=None, derate=1.0):
    """Time between the low and high thresholds of one edge, over derate."""
    if not low < high:
        raise MeasureError(f"the lower threshold {low:g} is not below the upper {high:g}")
    first, second = (low, high) if rising else (high, low)
    ends = crossing(times, values, second, rising, start, stop)
    begins = crossing(times, values, first, rising, start, ends)
    return (ends - begins) / derate


def value_at(times, values, at):
    times, values = _arrays(times, values)
    if not times[0] <= at <= times[-1]:
        raise MeasureError(f"{at:.4g} s lies outside the waveform ({times[0]:.4g} s to {times[-1]:.4g} s)")
    return float(np.interp(at, times, values))


def integral(times, values, start, stop):
    """Trapezoidal integral over [start, stop], the ends interpolated."""
    times, values = _arrays(times, values)
    if not times[0] <= start < stop <= times[-1]:
        raise MeasureError(f"window {start:.4g} s to {stop:.4g} s lies outside the waveform "
                           f"({times[0]:.4g} s to {times[-1]:.4g} s)")
    inside = (times > start) & (times < stop)
    t = np.concatenate(([start], times[inside], [stop]))
    v = np.concatenate(([np.interp(start, times, values)], values[inside], [np.interp(stop, times, values)]))
    return float(np.sum((t[1:] - t[:-1]) * (v[1:] + v[:-1]) / 2))


def interpolate(axis_1, axis_2, table, x, y):
    """Bilinear interpolation in a table indexed [axis_1][axis_2], as STA does.

    Outside the axes the nearest two points are extended.
    """
    axis_1, axis_2 = np.asarray(axis_1, float), np.asarray(axis_2, float)
    table = np.asarray(table, float)
    if table.shape != (axis_1.size, axis_2.size) or axis_1.size < 2 or axis_2.size < 2:
        raise MeasureError(f"a table of shape {table.shape} does not fit axes of {axis_1.size} and {axis_2.size}")
    if np.any(np.diff(axis_1) <= 0) or np.any(np.diff(axis_2) <= 0):
        raise MeasureError("table axes must rise strictly")
    i = int(np.clip(np.searchsorted(axis_1, x) - 1, 0, axis_1.size - 2))
    j = int(np.clip(np.searchsorted(axis_2, y) - 1, 0, axis_2.size - 2))
    u = (x - axis_1[i]) / (axis_1[i + 1] - axis_1[i])
    w = (y - axis_2[j]) / (axis_2[j + 1] - axis_2[j])
    return float((1 - u) * (1 - w) * table[i, j] + u * (1 - w) * table[i + 1, j]
                 + (1 - u) * w * table[i, j + 1] + u * w * table[i + 1, j + 1])
