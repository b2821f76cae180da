"""Figures of a switch pair in a transition, beyond its gate voltages.

The common node of a switch pair dips at each transition, and the summed output current falls
for a while, even when the two gates cross low: the switch that turns on draws its channel
charge from the node, and in the channels of dac8 the gate of the switch that stays on is also
pulled below VSSD by its own driver (doc/sizing.rst). The channel deck of
``padweave.sizing.driver`` and the ``settle`` bench take these figures from the functions here.
"""

import math

import numpy as np

from padweave import waveform


def common_node_dip(time, node, start, stop):
    """common_node_dip_v: greatest distance of the common node, from start to stop, from its
    settled value, which is its voltage at start (the clock edge, before the gates move)."""
    _, values = waveform.window(time, node, start, stop)
    return float(np.max(np.abs(values - values[0])))


def current_dip(time, first, second, current, start, stop):
    """current_dip_frac: least of the two output currents summed, from start to stop, as a
    share of the channel current."""
    if not (math.isfinite(current) and current > 0):
        raise ValueError(f"channel current {current!r} is not positive")
    time, (first, second) = waveform._trace(time, first, second)
    _, summed = waveform.window(time, first + second, start, stop)
    return float(np.min(summed) / current)


def current_crossing(time, first, second, after):
    """Time at which the differential output current, first less second, crosses zero after
    the given time."""
    return waveform.crossing(time, first, second, after)[0]


def skew(delays):
    """Greatest spread, over the transitions, of the delays of several channels.

    delays holds one sequence per channel with one delay per transition, in the same order.
    """
    delays = [list(values) for values in delays]
    if not delays:
        raise ValueError("no channels")
    counts = {len(values) for values in delays}
    if len(counts) != 1 or 0 in counts:
        raise ValueError("channels with different or no numbers of transitions")
    for values in delays:
        if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
            raise ValueError(f"delays {values!r} are not finite numbers")
    return max(max(column) - min(column) for column in zip(*delays))


def within_edge(gate_time, current_time, edge):
    """Whether the zero crossing of the differential current lies within one gate edge of the
    crossing of the two gates."""
    for name, value in (("gate crossing", gate_time), ("current crossing", current_time)):
        if not math.isfinite(value):
            raise ValueError(f"{name} {value!r} is not finite")
    if not (math.isfinite(edge) and edge > 0):
        raise ValueError(f"gate edge {edge!r} is not positive")
    return abs(current_time - gate_time) <= edge
