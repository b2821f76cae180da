import math

import numpy as np


def _trace(time, *signals):
    time = np.asarray(time, dtype=float)
    arrays = [np.asarray(signal, dtype=float) for signal in signals]
    if time.ndim != 1 or time.size < 2:
        raise ValueError("a waveform needs at least two time points")
    for array in arrays:
        if array.shape != time.shape:
            raise ValueError(f"signal of {array.shape} points against {time.shape} time points")
    if not all(np.all(np.isfinite(array)) for array in (time, *arrays)):
        raise ValueError("waveform with non-finite values")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time does not rise at every point")
    return time, arrays


def _interpolate(time, value, index, level):
    # the level lies between points index and index + 1
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def edge(time, value, level, rising, after=-math.inf):
    """Time of the first crossing of level in the given sense after the given time."""
    time, (value,) = _trace(time, value)
    above = value > level
    change = np.nonzero(above[1:] != above[:-1])[0]
    for index in change:
        if time[index + 1] <= after or bool(above[index + 1]) != rising:
            continue
        return float(_interpolate(time, value, index, level))
    sense = "rising" if rising else "falling"
    raise ValueError(f"no {sense} crossing of {level:g} after {after:g}")


def transition(time, value, low, high, rising, after=-math.inf):
    """Time from low to high for a rising edge, from high to low for a falling one."""
    if not low < high:
        raise ValueError(f"transition levels must rise, got {low!r} and {high!r}")
    if rising:
        start = edge(time, value, low, True, after)
        return edge(time, value, high, True, start) - start
    start = edge(time, value, high, False, after)
    return edge(time, value, low, False, start) - start


def crossing(time, first, second, after=-math.inf):
    """Time and voltage of the first point after the given time where two signals cross."""
    time, (first, second) = _trace(time, first, second)
    difference = first - second
    sign = difference > 0
    for index in np.nonzero(sign[1:] != sign[:-1])[0]:
        if time[index + 1] <= after:
            continue
        when = _interpolate(time, difference, index, 0.0)
        voltage = np.interp(when, time, first)
        return float(when), float(voltage)
    raise ValueError(f"the signals do not cross after {after:g}")


def window(time, value, start, stop):
    """Points of a waveform from start to stop, with the values at both ends interpolated."""
    time, (value,) = _trace(time, value)
    if not (math.isfinite(start) and math.isfinite(stop) and start < stop):
        raise ValueError(f"window from {start!r} to {stop!r} does not rise")
    if start < time[0] or stop > time[-1]:
        raise ValueError(f"window from {start:g} s to {stop:g} s lies outside the waveform, "
                         f"{time[0]:g} s to {time[-1]:g} s")
    inside = (time > start) & (time < stop)
    ends = np.interp([start, stop], time, value)
    return (np.concatenate([[start], time[inside], [stop]]),
            np.concatenate([[ends[0]], value[inside], [ends[1]]]))


def _integral(time, value, points):
    """Integral of the piecewise-linear waveform from its first time to each of points."""
    steps = np.diff(time)
    cumulative = np.concatenate([[0.0], np.cumsum(steps * (value[1:] + value[:-1]) / 2)])
    index = np.clip(np.searchsorted(time, points, side="right") - 1, 0, time.size - 2)
    into = points - time[index]
    slope = (value[index + 1] - value[index]) / steps[index]
    return cumulative[index] + value[index] * into + slope * into**2 / 2


def window_means(time, value, starts, stops):
    """Mean of the piecewise-linear waveform over each window from starts[k] to stops[k].

    The waveform is taken as straight between its points, which is how ngspice's trapezoidal
    rule and wrdata's points represent it, so the mean is exact for such a waveform.
    """
    time, (value,) = _trace(time, value)
    starts = np.asarray(starts, dtype=float)
    stops = np.asarray(stops, dtype=float)
    if starts.ndim != 1 or starts.shape != stops.shape or starts.size == 0:
        raise ValueError("windows need matching, non-empty sequences of starts and stops")
    if not (np.all(np.isfinite(starts)) and np.all(np.isfinite(stops))):
        raise ValueError("window with a non-finite end")
    if np.any(stops <= starts):
        raise ValueError("a window does not rise")
    if starts.min() < time[0] or stops.max() > time[-1]:
        raise ValueError(f"windows from {starts.min():g} s to {stops.max():g} s lie outside "
                         f"the waveform, {time[0]:g} s to {time[-1]:g} s")
    return (_integral(time, value, stops) - _integral(time, value, starts)) / (stops - starts)


def settling_time(time, value, start, stop, final, band):
    """Time from start until value enters the band about final for the last time before stop.

    Returns 0 when value never leaves the band after start. A value outside the band at stop
    has not settled, which raises ValueError.
    """
    if not (math.isfinite(band) and band > 0):
        raise ValueError(f"settling band {band!r} is not positive")
    times, values = window(time, value, start, stop)
    error = np.abs(values - final) - band
    if error[-1] > 0:
        raise ValueError(f"not within {band:g} of {final:g} at {stop:g} s")
    outside = np.flatnonzero(error > 0)
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    # the band edge is crossed between the last point outside and the next one
    t0, t1 = times[last], times[last + 1]
    e0, e1 = error[last], error[last + 1]
    return float(t0 + e0 * (t1 - t0) / (e0 - e1) - start)
