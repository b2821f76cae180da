"""Figures of a switch pair in a transition: common-node dip, summed output current, and the
zero crossing of the differential output current."""

import math

import numpy as np
import pytest

from padweave import switching

TIME = np.linspace(0, 10e-9, 10001)


def dip(depth, at, width=100e-12, level=0.7):
    return level - np.interp(TIME, [at - width, at, at + width], [0.0, depth, 0.0])


def test_common_node_dip_by_hand():
    assert switching.common_node_dip(TIME, dip(0.2, 3e-9), 2e-9, 5e-9) == pytest.approx(0.2)


def test_common_node_rise_counts_as_excursion():
    assert switching.common_node_dip(TIME, dip(-0.15, 3e-9), 2e-9, 5e-9) == pytest.approx(0.15)


def test_common_node_dip_is_measured_from_the_value_at_the_start():
    # a node that sits 10 mV higher at the start and then settles 10 mV low without a dip
    node = np.interp(TIME, [0, 2e-9, 2.5e-9, 10e-9], [0.71, 0.71, 0.70, 0.70])
    assert switching.common_node_dip(TIME, node, 2e-9, 5e-9) == pytest.approx(0.01)


def test_dip_of_a_node_that_settles_away_from_its_start():
    # from 0.71 V down to 0.60 V and back to 0.70 V: 0.11 V from the start, 0.10 V from the end
    node = np.interp(TIME, [0, 2e-9, 3e-9, 4e-9, 10e-9], [0.71, 0.71, 0.60, 0.70, 0.70])
    assert switching.common_node_dip(TIME, node, 2e-9, 5e-9) == pytest.approx(0.11)


@pytest.mark.parametrize("at, counted", [(4.85e-9, True), (5.15e-9, False)],
                         ids=["just inside", "just outside"])
def test_dip_just_past_the_window_end(at, counted):
    # the dip is 100 ps wide on each side; a centre 150 ps after the end leaves it all outside
    value = switching.common_node_dip(TIME, dip(0.2, at), 2e-9, 5e-9)
    assert (value == pytest.approx(0.2)) if counted else value == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("order", [1, -1])
def test_deeper_of_two_dips_in_both_orders(order):
    node = np.minimum(dip(0.1, 3e-9), dip(0.25, 4e-9)) if order == 1 else \
        np.minimum(dip(0.25, 3e-9), dip(0.1, 4e-9))
    assert switching.common_node_dip(TIME, node, 2e-9, 5e-9) == pytest.approx(0.25)


def test_current_dip_by_hand():
    # 64 uA split between two outputs, with 20 uA missing from their sum at 3 ns
    first = np.full_like(TIME, 40e-6)
    second = np.interp(TIME, [0, 2.9e-9, 3e-9, 3.1e-9, 10e-9], [24e-6, 24e-6, 4e-6, 24e-6, 24e-6])
    assert switching.current_dip(TIME, first, second, 64e-6, 2e-9, 5e-9) == pytest.approx(44 / 64)


@pytest.mark.parametrize("order", [1, -1])
def test_least_current_in_both_orders(order):
    # each output carries half and loses part of it once: 10 uA at 3 ns, 30 uA at 4 ns
    shallow = 32e-6 - np.interp(TIME, [2.9e-9, 3e-9, 3.1e-9], [0, 10e-6, 0])
    deep = 32e-6 - np.interp(TIME, [3.9e-9, 4e-9, 4.1e-9], [0, 30e-6, 0])
    first, second = (shallow, deep)[::order]
    assert switching.current_dip(TIME, first, second, 64e-6, 2e-9, 5e-9) == pytest.approx(34 / 64)


def test_current_dip_against_the_channel_current():
    first = np.full_like(TIME, 32e-6)
    second = np.full_like(TIME, 32e-6)
    assert switching.current_dip(TIME, first, second, 64e-6, 1e-9, 2e-9) == pytest.approx(1.0)
    assert switching.current_dip(TIME, first, second, 128e-6, 1e-9, 2e-9) == pytest.approx(0.5)


@pytest.mark.parametrize("current", [0.0, -64e-6, math.nan])
def test_current_dip_refuses_a_channel_current_that_is_not_positive(current):
    with pytest.raises(ValueError, match="not positive"):
        switching.current_dip(TIME, TIME * 0, TIME * 0, current, 1e-9, 2e-9)


def test_current_crossing_by_hand():
    # OUTP takes over from OUTN linearly from 3 ns to 3.2 ns; they are equal at 3.1 ns
    first = np.interp(TIME, [3e-9, 3.2e-9], [0.0, 64e-6])
    second = 64e-6 - first
    assert switching.current_crossing(TIME, first, second, 2e-9) == pytest.approx(3.1e-9, rel=1e-6)


def test_current_crossing_takes_the_first_after_the_start():
    first = np.interp(TIME, [3e-9, 3.2e-9, 6e-9, 6.2e-9], [0.0, 64e-6, 64e-6, 0.0])
    second = 64e-6 - first
    assert switching.current_crossing(TIME, first, second, 2e-9) == pytest.approx(3.1e-9, rel=1e-6)
    assert switching.current_crossing(TIME, first, second, 4e-9) == pytest.approx(6.1e-9, rel=1e-6)
    with pytest.raises(ValueError, match="do not cross"):
        switching.current_crossing(TIME, first, second, 7e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_skew_in_both_orders(order):
    delays = [[310e-12, 300e-12], [297e-12, 304e-12], [305e-12, 302e-12]]
    assert switching.skew(delays[::order]) == pytest.approx(13e-12)


@pytest.mark.parametrize("delays", [[], [[1e-12], [1e-12, 2e-12]], [[], []], [[math.nan], [1e-12]],
                                    [["1e-12"], [1e-12]]],
                         ids=["none", "unequal", "empty", "nan", "text"])
def test_skew_refuses_garbled_delays(delays):
    with pytest.raises(ValueError):
        switching.skew(delays)


def test_within_edge_just_past_the_bound():
    assert switching.within_edge(1.0e-9, 1.0e-9 + 99e-12, 100e-12)
    assert switching.within_edge(1.0e-9, 1.0e-9 - 99e-12, 100e-12)
    assert not switching.within_edge(1.0e-9, 1.0e-9 + 101e-12, 100e-12)
    assert not switching.within_edge(1.0e-9, 1.0e-9 - 101e-12, 100e-12)


@pytest.mark.parametrize("gate, current, edge", [(math.nan, 1e-9, 1e-10), (1e-9, math.inf, 1e-10),
                                                 (1e-9, 1e-9, 0.0), (1e-9, 1e-9, -1e-10)])
def test_within_edge_refuses_bad_input(gate, current, edge):
    with pytest.raises(ValueError):
        switching.within_edge(gate, current, edge)


@pytest.mark.parametrize("time, values", [
    ([0.0], [0.0]),
    ([0.0, 1e-9, 1e-9, 2e-9], [0.7, 0.6, 0.5, 0.7]),
    ([0.0, 1e-9, 2e-9], [0.7, math.nan, 0.7]),
    ([0.0, 1e-9, 2e-9], [0.7, 0.6]),
], ids=["one point", "time repeats", "nan", "short"])
def test_garbled_waveforms_are_refused(time, values):
    with pytest.raises(ValueError):
        switching.common_node_dip(time, values, 0.0, 1e-9)
    with pytest.raises(ValueError):
        switching.current_dip(time, values, values, 1e-6, 0.0, 1e-9)


@pytest.mark.parametrize("start, stop", [(2e-9, 2e-9), (3e-9, 2e-9), (-1e-9, 2e-9), (2e-9, 11e-9),
                                         (math.nan, 2e-9)])
def test_windows_that_do_not_fit_are_refused(start, stop):
    with pytest.raises(ValueError, match="window"):
        switching.common_node_dip(TIME, dip(0.2, 3e-9), start, stop)
