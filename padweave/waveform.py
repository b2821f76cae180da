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
