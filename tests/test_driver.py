import io
import math
import re

import numpy as np
import pytest

from padweave import spice, switching, waveform
from padweave.sizing import bias, driver
from padweave.sizing.driver import Channel, Driver, Edge


# waveform helpers

def ramp(start, stop, low=0.0, high=1.8, points=2001, end=10e-9):
    time = np.linspace(0, end, points)
    value = np.interp(time, [start, stop], [low, high])
    return time, value


def test_edge_of_a_ramp_by_hand():
    time, value = ramp(1e-9, 2e-9)
    assert waveform.edge(time, value, 0.9, True) == pytest.approx(1.5e-9, rel=1e-6)
    assert waveform.transition(time, value, 0.18, 1.62, True) == pytest.approx(0.8e-9, rel=1e-6)


def test_edge_sense_is_kept():
    time, value = ramp(1e-9, 2e-9, low=1.8, high=0.0)
    with pytest.raises(ValueError, match="no rising crossing"):
        waveform.edge(time, value, 0.9, True)
    assert waveform.edge(time, value, 0.9, False) == pytest.approx(1.5e-9, rel=1e-6)


def test_edge_after_a_time():
    time = np.linspace(0, 10e-9, 1001)
    value = np.where((time > 2e-9) & (time < 4e-9), 1.8, 0.0)
    first = waveform.edge(time, value, 0.9, True)
    assert first == pytest.approx(2e-9, abs=2e-11)
    with pytest.raises(ValueError):
        waveform.edge(time, value, 0.9, True, after=5e-9)


def test_crossing_of_two_ramps_by_hand():
    # one falls from 1.8 V over 1 ns, the other rises to 1.8 V over 4 ns from the same start:
    # 1.8 (1 - x) = 1.8 x / 4 at x = 0.8, so they cross 0.8 ns in at 0.36 V
    time = np.linspace(0, 10e-9, 10001)
    falling = np.interp(time, [1e-9, 2e-9], [1.8, 0.0])
    rising = np.interp(time, [1e-9, 5e-9], [0.0, 1.8])
    when, voltage = waveform.crossing(time, falling, rising, 0.5e-9)
    assert when == pytest.approx(1.8e-9, rel=1e-4)
    assert voltage == pytest.approx(0.36, rel=1e-3)


@pytest.mark.parametrize("time, signal", [
    ([0.0], [0.0]),
    ([0.0, 1.0, 1.0], [0.0, 1.0, 2.0]),
    ([0.0, 1.0, 2.0], [0.0, math.nan, 2.0]),
    ([0.0, 1.0, 2.0], [0.0, 1.0]),
])
def test_garbled_waveforms_are_refused(time, signal):
    with pytest.raises(ValueError):
        waveform.edge(time, signal, 0.5, True)


def test_signals_that_never_cross_are_refused():
    time = np.linspace(0, 1, 11)
    with pytest.raises(ValueError, match="do not cross"):
        waveform.crossing(time, np.ones(11), np.zeros(11))


# gate edges of one channel

def gate_table(crossing_voltage=0.27, supply=1.8):
    # gp falls in 20 ps and gn rises in 200 ps at the first clock edge, and the other way round
    # at the second; the rise starts late enough that the two meet at crossing_voltage
    time = np.linspace(0, driver.STOP, 400001)
    gp = np.full_like(time, supply)
    gn = np.zeros_like(time)
    for index, clock in enumerate(driver.CLOCK_FALLS):
        fall_start = clock + 100e-12
        fall = np.interp(time, [fall_start, fall_start + 20e-12], [supply, 0.0])
        # the rising gate reaches crossing_voltage when the falling one does
        meet = fall_start + 20e-12 * (1 - crossing_voltage / supply)
        rise_start = meet - 200e-12 * crossing_voltage / supply
        rise = np.interp(time, [rise_start, rise_start + 200e-12], [0.0, supply])
        window = time >= clock
        if index == 0:
            gp = np.where(window, fall, gp)
            gn = np.where(window, rise, gn)
        else:
            gp = np.where(window, rise, gp)
            gn = np.where(window, fall, gn)
    # the common node dips by 0.2 V and the summed output current falls to half for 100 ps
    # after the gates cross; the differential current crosses zero 30 ps after the gates do
    com = np.full_like(time, 0.7)
    outp = np.zeros_like(time)
    outn = np.full_like(time, CURRENT)
    for index, clock in enumerate(driver.CLOCK_FALLS):
        meet = clock + 100e-12 + 20e-12 * (1 - crossing_voltage / supply)
        com -= np.interp(time, [meet, meet + 50e-12, meet + 150e-12], [0.0, 0.2, 0.0])
        share = np.interp(time, [meet, meet + 60e-12], [0.0, 1.0])
        dip = 1 - np.interp(time, [meet, meet + 50e-12, meet + 150e-12], [0.0, 0.5, 0.0])
        moving, staying = (share, 1 - share) if index == 0 else (1 - share, share)
        window = time >= clock
        outp = np.where(window, CURRENT * moving * dip, outp)
        outn = np.where(window, CURRENT * staying * dip, outn)
    return {"time": list(time), "v(gp)": list(gp), "v(gn)": list(gn), "v(com)": list(com),
            "i(voutp)": list(outp), "i(voutn)": list(outn)}


CURRENT = 64e-6


def test_gate_edges_by_hand():
    edges = driver.channel_edges(gate_table(0.27), 1.8, CURRENT)
    assert len(edges) == 2
    for edge in edges:
        assert edge.fraction == pytest.approx(0.15, rel=1e-3)
        assert edge.fall == pytest.approx(0.8 * 20e-12, rel=1e-2)
        assert edge.rise == pytest.approx(0.8 * 200e-12, rel=1e-2)
        assert edge.delay == pytest.approx(100e-12 + 20e-12 * (1 - 0.15), rel=1e-3)
        assert edge.dip == pytest.approx(0.2, rel=1e-3)
        # at 30 ps the shares are equal and the dip has taken 0.3 off the sum
        assert edge.current_delay == pytest.approx(edge.delay + 30e-12, abs=1e-13)
        assert edge.current_frac == pytest.approx(0.5, rel=1e-3)


def test_gate_part_needs_no_current():
    table = gate_table(0.27)
    del table["i(voutp)"], table["i(voutn)"]
    gates = driver.gate_edges(table, 1.8)
    full = driver.channel_edges(gate_table(0.27), 1.8, CURRENT)
    assert [vars(edge) for edge in gates] == [
        {key: value for key, value in vars(edge).items() if not key.startswith("current")}
        for edge in full]


@pytest.mark.parametrize("column", ["v(gn)", "v(com)", "i(voutp)", "i(voutn)"])
def test_gate_edges_need_their_columns(column):
    table = gate_table()
    del table[column]
    with pytest.raises(RuntimeError, match=f"lacks {re.escape(column)}"):
        driver.channel_edges(table, 1.8, CURRENT)


@pytest.mark.parametrize("column", ["v(gp)", "v(com)"])
def test_gate_part_needs_its_columns(column):
    table = gate_table()
    del table[column]
    with pytest.raises(RuntimeError, match=f"lacks {re.escape(column)}"):
        driver.gate_edges(table, 1.8)


def test_gate_edges_refuse_a_garbled_current():
    table = gate_table()
    table["i(voutp)"][1000] = math.nan
    with pytest.raises(ValueError, match="non-finite"):
        driver.channel_edges(table, 1.8, CURRENT)


def edge(fraction=0.01, delay=300e-12, dip=0.2, current_frac=0.5, current_delay=None):
    current_delay = delay + 10e-12 if current_delay is None else current_delay
    return Edge(delay, fraction, 1e-11, 1e-10, dip, current_frac, current_delay)


def channel(units, condition, *fractions, delay=300e-12):
    return Channel(units, condition, [edge(value, delay) for value in fractions])


def test_crossing_just_past_the_limit():
    assert channel(1, "tt", 0.1499, 0.01).worst_fraction <= driver.CROSSING_LIMIT
    assert channel(1, "tt", 0.01, 0.1501).worst_fraction > driver.CROSSING_LIMIT


@pytest.mark.parametrize("order", [1, -1])
def test_worst_crossing_in_both_orders(order):
    channels = [channel(16, "ss", 0.02, 0.01), channel(1, "ff", 0.01, 0.05)][::order]
    assert driver.worst_crossing(channels) == ("ff", 1, 0.05)


@pytest.mark.parametrize("order", [1, -1])
def test_measured_skew_in_both_orders(order):
    channels = [channel(16, "tt", 0.0, 0.0, delay=310e-12),
                channel(1, "tt", 0.0, 0.0, delay=297e-12)][::order]
    assert driver.measured_skew(channels) == pytest.approx(13e-12)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_dip_and_least_current_in_both_orders(order):
    deep = Channel(16, "ss", [edge(dip=0.1, current_frac=0.7), edge(dip=0.25, current_frac=0.3)])
    shallow = Channel(1, "ff", [edge(dip=0.2, current_frac=0.6), edge(dip=0.05, current_frac=0.4)])
    channels = [deep, shallow][::order]
    assert driver.worst_dip(channels) == ("ss", 16, 0.25)
    assert driver.least_current(channels) == ("ss", 16, 0.3)


@pytest.mark.parametrize("order", [1, -1])
def test_current_skew_in_both_orders(order):
    # the spread is 13 ps at the first change and 4 ps at the second
    channels = [Channel(16, "tt", [edge(current_delay=310e-12), edge(current_delay=300e-12)]),
                Channel(1, "tt", [edge(current_delay=297e-12), edge(current_delay=304e-12)])]
    assert driver.current_skew(channels[::order]) == pytest.approx(13e-12)


def test_skew_of_no_channel_is_refused():
    for function in (driver.measured_skew, driver.current_skew, driver.worst_crossing,
                     driver.worst_dip, driver.least_current):
        with pytest.raises(ValueError):
            function([])


# skew prediction

@pytest.mark.parametrize("order", [1, -1])
def test_predicted_skew_by_hand_in_both_orders(order):
    # 0.3 ps/fF over 24 fF is 7.2 ps, and the small driver is 2 ps slower on its own
    drivers = [Driver(16, 25e-15, [100e-12, 100e-12]), Driver(1, 1e-15, [102e-12, 102e-12])]
    assert driver.predicted_skew(0.3e-12 / 1e-15, drivers[::order]) == pytest.approx(5.2e-12)


@pytest.mark.parametrize("slope, capacitance", [(0.0, 1e-15), (-1.0, 1e-15), (math.nan, 1e-15),
                                                (1.0, 0.0), (1.0, math.inf)])
def test_bad_prediction_inputs_are_refused(slope, capacitance):
    with pytest.raises(ValueError):
        driver.predicted_skew(slope, [Driver(1, capacitance, [1e-10, 1e-10])])


@pytest.mark.parametrize("slope", [0.5, 1e-30], ids=["half a second per farad", "just past zero"])
def test_any_positive_slope_is_taken(slope):
    # the slope is in seconds per farad, so 0.5 and 1e-30 are small but valid slopes
    delays = driver.predicted_delays(slope, [Driver(1, 2e-15, [1e-10, 2e-10])])
    assert delays[1] == pytest.approx([slope * 2e-15 + 1e-10, slope * 2e-15 + 2e-10])


def test_driver_crossing_before_the_input_edge_is_refused():
    # gp dips through gn (held at 0.9 V) 20 ps after each input edge starts, before the middle
    # of the 50 ps edge, and comes back: that is no response to the edge, so no delay is given
    time = np.linspace(0, driver.STOP, 400001)
    gp = np.full_like(time, 1.8)
    for start in (driver.RISE_ONE, driver.FALL_ONE):
        centre = start + 20e-12
        gp = np.minimum(gp, np.interp(time, [centre - 2e-12, centre, centre + 2e-12],
                                      [1.8, 0.0, 1.8], left=1.8, right=1.8))
    table = {"time": list(time), "v(gp)": list(gp), "v(gn)": list(np.full_like(time, 0.9))}
    with pytest.raises(ValueError, match="do not cross"):
        driver.driver_delays(table)


def test_agreement_just_past_the_tolerance():
    assert driver.agrees(1.349, 1.0)
    assert not driver.agrees(1.351, 1.0)
    assert driver.agrees(0.651, 1.0)
    assert not driver.agrees(0.649, 1.0)
    with pytest.raises(ValueError):
        driver.agrees(0.0, 1.0)


def test_input_charge_by_hand():
    # 1 uA for 10 ps on each edge of each input is 10 aC, 5.56 aF at 1.8 V
    time = np.linspace(0, driver.STOP, 40001)
    pulse = np.zeros_like(time)
    for start in (driver.RISE_ONE, driver.FALL_ONE):
        pulse[(time >= start + 1e-11) & (time < start + 2e-11)] = 1e-6
    table = {"time": list(time), "i(vq)": list(pulse), "i(vqb)": list(-pulse)}
    assert driver.input_charge(table, 1.8) == pytest.approx(1e-17 / 1.8, rel=2e-2)


# netlist sizes

@pytest.mark.parametrize("units", [1, 16])
def test_driver_netlist_holds_the_sizing(units):
    assert sorted(spice.device_sizes("driver", units=units)) == driver.expected_driver(units)


@pytest.mark.parametrize("units", [1, 16])
def test_switch_netlist_holds_the_sizing(units):
    assert spice.device_sizes("switch_pair", units=units) == driver.expected_switch(units)


def test_latch_netlist_holds_the_sizing():
    assert sorted(spice.device_sizes("latch")) == driver.expected_latch()


def test_dac8_gives_each_channel_its_units():
    text = spice.netlist("dac8").read_text()
    for kind in ("driver", "switch_pair"):
        units = [int(line.split("units=")[1]) for line in text.splitlines()
                 if line.split() and line.split()[-2:-1] == [kind]]
        assert sorted(units, reverse=True) == sorted(driver.CHANNEL_UNITS, reverse=True)


@pytest.mark.parametrize("text, value", [("'2*(units+1.25)'", 6.5), ("'0.42*(16-units)+0.42'", 6.3),
                                         ("0.84*units", 1.68), ("13.44", 13.44)])
def test_size_expressions_are_evaluated(text, value):
    assert spice._value(text, 2) == pytest.approx(value)


@pytest.mark.parametrize("text", ["'units/2'", "'units**2'", "'max(units,2)'", "'2*(units'", "'(1,2)'"])
def test_other_size_expressions_are_refused(text):
    with pytest.raises(ValueError):
        spice._value(text, 2)


# channel transients at the corners

@pytest.fixture(scope="module")
def results():
    return driver.characterise()


def test_characterise_runs_each_driver_alone_at_tt_with_its_units(monkeypatch):
    calls = []

    def driver_alone(units, condition):
        calls.append((units, condition))
        return Driver(units, 1e-15, [1e-10, 1e-10])

    monkeypatch.setattr(driver, "channel", lambda units, condition: Channel(units, "ss", []))
    monkeypatch.setattr(driver, "latch_slope", lambda condition: 1e3)
    monkeypatch.setattr(driver, "driver_alone", driver_alone)
    _, _, drivers = driver.characterise(conditions=("ss",), sizes=(16, 1), jobs=1)
    assert calls == [(16, spice.CONDITIONS["tt"]), (1, spice.CONDITIONS["tt"])]
    assert [item.units for item in drivers] == [16, 1]


@pytest.mark.live
def test_crossing_at_every_corner_is_low(results):
    channels, _, _ = results
    assert {item.condition for item in channels} == set(spice.CORNERS)
    corner, units, fraction = driver.worst_crossing(channels)
    assert fraction <= driver.CROSSING_LIMIT, f"{fraction:.3f} of VDDD, {units} units at {corner}"


@pytest.mark.live
def test_gate_slopes_match_between_channels(results):
    # the drivers scale with their switches, so each gate edge keeps its slope within 25 %
    channels, _, _ = results
    for corner in spice.CORNERS:
        rises = [edge.rise for item in channels if item.condition == corner for edge in item.edges]
        falls = [edge.fall for item in channels if item.condition == corner for edge in item.edges]
        assert max(rises) / min(rises) < 1.25
        assert max(falls) / min(falls) < 1.25


@pytest.mark.live
def test_skew_prediction_agrees_with_the_channel_transients(results):
    channels, slope, drivers = results
    predicted = driver.predicted_skew(slope, drivers)
    measured = driver.measured_skew([item for item in channels if item.condition == "tt"])
    assert driver.agrees(predicted, measured), (predicted, measured)


@pytest.mark.live
def test_current_crossing_lies_within_the_gate_edge(results):
    # the differential output current changes sign while the slower gate moves, so its zero
    # crossing lies within that gate's edge of the gate crossing; the crossing of the other
    # output change, 20 ns away, must not pass
    channels, _, _ = results
    for item in channels:
        for index, (clock, edge) in enumerate(zip(driver.CLOCK_FALLS, item.edges)):
            slower = max(edge.fall, edge.rise)
            assert switching.within_edge(clock + edge.delay, clock + edge.current_delay, slower), \
                (item.condition, item.units, index)
            other = driver.CLOCK_FALLS[1 - index] + item.edges[1 - index].current_delay
            assert not switching.within_edge(clock + edge.delay, other, slower)


@pytest.mark.live
def test_common_node_dip_against_a_hand_estimate(tmp_path):
    # with ideal gate ramps, the switch that turns on draws its channel charge, its on-state
    # gate-source capacitance times its overdrive (common node less threshold), from the common
    # node, whose capacitance is both on-state gate-source capacitances and both source
    # junctions. The model's values at the operating point give the numbers
    condition = spice.CONDITIONS["tt"]
    # ngspice's device parameters start with an at sign, so the fields are filled here
    deck = (spice.ROOT / "tests" / "cases" / "switch_dip.spice").read_text()
    for field, value in {"models": "\n".join(spice.model_lines(condition)),
                         "netlist": spice.netlist("dac8"), "options": spice.OPTIONS,
                         "supply": f"{condition.supply:g}", "out": "out.txt"}.items():
        assert f"@{field}@" in deck
        deck = deck.replace(f"@{field}@", str(value))
    table = spice.run(tmp_path / "dip", deck)
    op = {name: values[0] for name, values in
          spice.read_columns(tmp_path / "dip" / "op.txt").items()}
    total = 2 * op["cgs_on"] + op["capbs_on"] + op["capbs_off"]
    hand = op["cgs_on"] * (op["vcom"] - op["vth_on"]) / total
    measured = switching.common_node_dip(table["time"], table["v(com)"], 0.9e-9, 2.9e-9)
    assert 0.5 * measured < hand < 2 * measured, (hand, measured)
    assert hand == pytest.approx(measured, rel=0.3), (hand, measured)


@pytest.mark.live
def test_report_prints_what_the_code_computes(results):
    out = io.StringIO()
    driver.report(out, results)
    text = out.getvalue()
    _, _, fraction = driver.worst_crossing(results[0])
    assert f"highest crossing: {100 * fraction:.2f} % of VDDD" in text
    assert f"predicted skew {1e12 * driver.predicted_skew(*results[1:]):.1f} ps" in text
    final = {(role, model): (width, length) for role, model, width, length in driver.driver_devices(16)}
    width, length = final["final", "nfet_01v8"]
    assert f"{width:g} x {length:g}" in text


def test_bias_netlist_holds_the_sizing():
    assert sorted(spice.device_sizes("bias")) == bias.expected_bias()


def test_loads_netlist_holds_the_sizing():
    assert spice.device_sizes("loads") == bias.expected_loads()


def test_vbc_branch_is_fed_by_a_copy_without_cascode():
    # the nmos diode of the VBC branch takes its current straight from pfets on VBP and VDDA,
    # so nothing gated by VBC can hold the branch off at power-up
    text = spice.netlist("bias").read_text()
    body = text[text.index(".subckt bias"):text.index(".ends", text.index(".subckt bias"))]
    devices = [line.split() for line in body.splitlines() if line.startswith("XM")]
    diode = [fields for fields in devices if "nfet" in fields[5] and fields[1] == fields[2]]
    assert len(diode) == 1
    feed = diode[0][1]
    feeding = [fields for fields in devices if fields[1] == feed and "pfet" in fields[5]]
    assert len(feeding) == bias.BIAS["copy of IREF on VBP"][3]
    assert all(fields[2] == "VBP" and fields[3] == "VDDA" for fields in feeding)
