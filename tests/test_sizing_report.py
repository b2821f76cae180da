import io
import re

import pytest

from padweave import characterise, spice
from padweave.sizing import __main__ as sizing_main
from padweave.sizing import bias, driver, headroom, unit
from padweave.sizing.driver import Channel, Driver, Edge
from padweave.sizing.headroom import Row, Runs


# reading the printed tables

def printed_table(text, title):
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines) if line.startswith(title)]
    assert len(starts) == 1, f"{len(starts)} tables titled {title!r}"
    header, ruler = lines[starts[0] + 1], lines[starts[0] + 2]
    assert set(ruler) == {"-", " "}, f"no ruler under the header of {title!r}"
    spans = [match.span() for match in re.finditer(r"-+", ruler)]
    gaps = [(stop, start) for (_, stop), (start, _) in zip(spans, spans[1:])]
    names = [header[start:stop].strip() for start, stop in spans]
    rows = []
    for line in lines[starts[0] + 3:]:
        if len(line) != len(ruler) or any(line[start:stop].strip() for start, stop in gaps):
            break
        rows.append([line[start:stop].strip() for start, stop in spans])
    assert rows, f"no rows under {title!r}"
    return names, rows


def column(names, rows, name):
    index = names.index(name)
    return [row[index] for row in rows]


def shown(cell, value, digits):
    # a figure printed to `digits` decimals, with or without a trailing unit
    number = float(cell.split()[0])
    assert number == pytest.approx(value, rel=0, abs=0.5 * 10 ** -digits + 1e-12), (cell, value)


def size_pair(cell):
    width, length = cell.split(" x ")
    return float(width), float(length)


def found(pattern, text):
    match = re.search(pattern, text)
    assert match, f"{pattern!r} not printed"
    return match.groups()


# fixed results in place of the channel transients and operating points

def driver_results():
    channels = []
    for offset, name in enumerate(spice.CORNERS):
        for units in driver.SIZES:
            channels.append(Channel(units, name, [
                Edge((350 + 40 * offset + units) * 1e-12, 0.0020 + 0.0003 * units, 13.2e-12,
                     160.4e-12 - units * 1e-12, 0.20 + 0.001 * units + 0.01 * offset,
                     0.55 - 0.01 * units - 0.02 * offset, (360 + 40 * offset + units) * 1e-12),
                Edge((351 + 40 * offset + units) * 1e-12, 0.0018 + 0.0002 * units, 12.6e-12,
                     161.6e-12 - units * 1e-12, 0.19 + 0.002 * units + 0.01 * offset,
                     0.60 - 0.02 * units - 0.03 * offset, (362 + 40 * offset + units / 2) * 1e-12)]))
    slope = 274.0
    drivers = [Driver(units, 1.66e-15 * units, [(110 + units / 3) * 1e-12,
                                                  (109 + units / 4) * 1e-12])
               for units in driver.SIZES]
    return channels, slope, drivers


def headroom_runs():
    rows = [Row(condition, 0.78 + 0.01 * index, 0.55 - 0.02 * index, 0.72 - 0.003 * index,
                0.166 - 0.011 * index, 0.508 - 0.041 * index, (63.98 - 0.03 * index) * 1e-6,
                -0.008 - 0.004 * index, 0.408 + 0.013 * index, (48.5 - 0.1 * index) * 1e-6)
            for index, condition in enumerate(spice.CONDITIONS.values())]
    return Runs(rows, 2.1, 1.0, headroom.MAX_WORKERS)


@pytest.fixture(scope="module")
def printed():
    # the four reports in the order of python3 -m padweave.sizing, and no ngspice run
    out = io.StringIO()
    models, chosen = unit.report(out=out)
    driver.report(out, driver_results())
    bias.report(out)
    runs = headroom_runs()
    headroom.report(out, runs)
    return out.getvalue(), models, chosen, runs


def test_sizing_prints_the_four_reports_in_order(monkeypatch):
    called = []
    for module in (unit, driver, bias, headroom):
        monkeypatch.setattr(module, "report", lambda module=module: called.append(module))
    assert sizing_main.main() == 0
    assert called == [unit, driver, bias, headroom]


# unit report

def test_pelgrom_table_shows_each_corner_fit(printed):
    text, models, _, _ = printed
    names, rows = printed_table(text, "Pelgrom fit of pfet_01v8 per corner")
    assert column(names, rows, "corner") == list(models)
    for row, (corner, model) in zip(rows, models.items()):
        shown(row[names.index("VDD (V)")], characterise.CORNERS[corner].supply, 3)
        shown(row[names.index("A_vt (mV um)")], 1e3 * model.pelgrom.a_vt, 3)


def test_measured_sigma_table_shows_each_size(printed):
    text, models, _, _ = printed
    names, rows = printed_table(text, "measured sigma(I)/I of")
    labels = column(names, rows, "W x L (um)")
    for corner, model in models.items():
        assert len(model.sizes) == len(labels)
        for size in model.sizes:
            row = rows[labels.index(f"{size.width:g} x {size.length:g}")]
            assert row[names.index(f"sigma {corner}")].endswith(" %")
            shown(row[names.index(f"sigma {corner}")], 100 * size.sigma_rel, 2)
            shown(row[names.index(f"fit {corner}")],
                  100 * model.pelgrom.sigma(size.gm_over_i, size.area), 2)
            shown(row[names.index(f"gm/I {corner}")], size.gm_over_i, 2)


def test_candidate_table_shows_the_chosen_unit(printed):
    text, models, chosen, _ = printed
    names, rows = printed_table(text, "candidates at W/L")
    assert column(names, rows, "W x L (um)") == [item.label for item in unit.grid()]
    row = rows[column(names, rows, "result").index("chosen")]
    assert row[0] == chosen.candidate.label
    assert row[names.index("worst")] == chosen.corner
    for corner in models:
        shown(row[names.index(f"predicted {corner}")], 100 * chosen.corners[corner], 2)
    shown(row[names.index("raised")], 100 * chosen.sigma, 2)
    shown(row[names.index("P(INL<=1)")], chosen.inl_yield, 4)
    shown(row[names.index("P(dnl row)")], chosen.dnl_row, 4)


def test_chosen_line_shows_the_sigma_of_each_corner(printed):
    text, models, chosen, _ = printed
    label, corner, predicted, spread, raised = found(
        r"chosen unit: (.+) um, worst corner (\w+), sigma_u predicted (\S+) % \((.*)\), "
        r"raised (\S+) %", text)
    assert (label, corner) == (chosen.candidate.label, chosen.corner)
    shown(predicted, 100 * chosen.predicted, 2)
    shown(raised, 100 * chosen.sigma, 2)
    parts = [part.split() for part in spread.split(", ")]
    assert [name for name, _, _ in parts] == list(models)
    for name, value, _ in parts:
        shown(value, 100 * chosen.corners[name], 2)


def test_tile_check_shows_the_measured_and_predicted_sigma(printed):
    text, models, _, _ = printed
    _, measured, predicted, error = unit.tile_agreement(models["tt"])
    printed_measured, printed_predicted, printed_error = found(
        r"tile check at tt .*measured (\S+) %, predicted (\S+) %, difference (\S+) %", text)
    shown(printed_measured, 100 * measured, 2)
    shown(printed_predicted, 100 * predicted, 2)
    shown(printed_error, 100 * error, 1)


def test_supply_table_shows_the_budget_in_milliamperes(printed):
    text, _, _, _ = printed
    budget = unit.supply_budget(unit.supply_limit())
    names, rows = printed_table(text, "analog supply current, every dummy off")
    items = column(names, rows, "item")
    keys = {"live units": "live", "bias": "bias", "dummies": "dummies", "total": "total",
            "limit": "limit", "margin": "margin"}
    assert items == list(keys)
    for item, key in keys.items():
        shown(rows[items.index(item)][names.index("I (mA)")], budget[key] * 1e3, 3)

    basis = rows[items.index("live units")][names.index("basis")]
    count, current = found(r"^(\d+) x (\S+) uA$", basis)
    assert int(count) == unit.LIVE_UNITS
    assert float(current) == pytest.approx(unit.UNIT_CURRENT * 1e6)

    added, limit = found(r"dummies would add (\S+) mA .* the (\S+) mA limit", text)
    shown(added, budget["dummies_biased"] * 1e3, 2)
    assert float(limit) == pytest.approx(budget["limit"] * 1e3)


# driver report

def test_switch_table_shows_each_channel_size(printed):
    text, _, _, _ = printed
    names, rows = printed_table(text, "switch pairs and drivers, per channel")
    assert [int(units) for units in column(names, rows, "units")] == list(driver.SIZES)
    for row, units in zip(rows, driver.SIZES):
        assert int(row[names.index("channels")]) == driver.CHANNEL_UNITS.count(units)
        assert size_pair(row[names.index("switch lvt")]) == pytest.approx(
            (driver.SWITCH_WIDTH * units, driver.SWITCH_LENGTH))
        for role, model, width, length in driver.driver_devices(units):
            name = f"{role} {'nmos' if model.startswith('nfet') else 'pmos'}"
            assert size_pair(row[names.index(name)]) == pytest.approx((width, length))


def test_gate_table_shows_each_edge(printed):
    text, _, _, _ = printed
    channels, _, _ = driver_results()
    names, rows = printed_table(text, "switch gates, one channel per size")
    assert names[2:6] == names[6:10] == ["delay (ps)", "crossing", "fall (ps)", "rise (ps)"]
    assert len(rows) == len(channels)
    for row, item in zip(rows, channels):
        assert row[:2] == [item.condition, str(item.units)]
        for first, edge in zip((2, 6), item.edges):
            shown(row[first], 1e12 * edge.delay, 1)
            shown(row[first + 1], 100 * edge.fraction, 2)
            shown(row[first + 2], 1e12 * edge.fall, 1)
            shown(row[first + 3], 1e12 * edge.rise, 1)


def test_common_node_table_shows_each_edge(printed):
    text, _, _, _ = printed
    channels, _, _ = driver_results()
    names, rows = printed_table(text, "common node and output currents of the same runs")
    assert names[2:5] == names[5:8] == ["common_node_dip_v", "current_dip_frac", "zero (ps)"]
    assert len(rows) == len(channels)
    for row, item in zip(rows, channels):
        assert row[:2] == [item.condition, str(item.units)]
        for first, edge in zip((2, 5), item.edges):
            shown(row[first], edge.dip, 3)
            shown(row[first + 1], edge.current_frac, 3)
            shown(row[first + 2], 1e12 * edge.current_delay, 1)


def test_common_node_lines_show_the_worst_of_each_corner(printed):
    text, _, _, _ = printed
    channels, _, _ = driver_results()
    for name in spice.CORNERS:
        group = [item for item in channels if item.condition == name]
        dip, low, skew = found(rf"at {name}: common_node_dip_v = (\S+) \(\d+ units\), "
                               rf"current_dip_frac = (\S+) \(\d+ units\), "
                               rf"current_skew_ps = (\S+)", text)
        shown(dip, driver.worst_dip(group)[2], 3)
        shown(low, driver.least_current(group)[2], 3)
        shown(skew, 1e12 * driver.current_skew(group), 1)


def test_skew_table_shows_each_driver(printed):
    text, _, _, _ = printed
    _, slope, drivers = driver_results()
    names, rows = printed_table(text, "skew prediction at tt")
    assert [int(units) for units in column(names, rows, "units")] == list(driver.SIZES)
    for row, item in zip(rows, drivers):
        shown(row[names.index("input (fF)")], 1e15 * item.capacitance, 1)
        shown(row[names.index("latch part (ps)")], 1e12 * slope * item.capacitance, 1)
        shown(row[names.index("driver, data rising (ps)")], 1e12 * item.delays[0], 1)
        shown(row[names.index("driver, data falling (ps)")], 1e12 * item.delays[1], 1)
    (predicted,) = found(r"predicted skew (\S+) ps", text)
    shown(predicted, 1e12 * driver.predicted_skew(slope, drivers), 1)


# bias report

def test_bias_table_shows_each_device(printed):
    text, _, _, _ = printed
    names, rows = printed_table(text, "bias, besides the reference")
    assert column(names, rows, "device") == list(bias.BIAS)
    for row, (model, width, length, count) in zip(rows, bias.BIAS.values()):
        assert row[names.index("model")] == model
        assert size_pair(row[names.index("W x L")]) == pytest.approx((width, length))
        assert int(row[names.index("count")]) == count
    segments, width, length, dummies = found(
        r"loads: (\d+) \S+ segments of (\S+) x (\S+) um .*, (\d+) dummies", text)
    assert (int(segments), int(dummies)) == (bias.LOAD_SEGMENTS, bias.LOAD_DUMMIES)
    assert (float(width), float(length)) == pytest.approx(bias.LOAD_SEGMENT[1:])


# headroom report

def test_headroom_table_shows_each_condition(printed):
    text, _, _, runs = printed
    names, rows = printed_table(text, "MSB stack headroom:")
    assert column(names, rows, "condition") == list(spice.CONDITIONS)
    figures = {"VDDA (V)": (lambda row: row.condition.supply, 3),
               "VBC (V)": (lambda row: row.vbc, 3),
               "VBP (V)": (lambda row: row.vbp, 3),
               "switch node (V)": (lambda row: row.switch_node, 3),
               "source margin (V)": (lambda row: row.source_margin, 3),
               "cascode margin (V)": (lambda row: row.cascode_margin, 3),
               "MSB current (uA)": (lambda row: row.msb_current * 1e6, 2),
               "change (%)": (lambda row: row.change, 3),
               "full scale (V)": (lambda row: row.full_scale, 3),
               "bias (uA)": (lambda row: row.bias_current * 1e6, 1)}
    for printed_row, row in zip(rows, runs.rows):
        assert printed_row[names.index("process")] == row.condition.process
        for name, (value, digits) in figures.items():
            shown(printed_row[names.index(name)], value(row), digits)

    reference, count, current = found(
        r"IREF (\S+) uA.*at full scale \((\d+) x (\S+) uA into", text)
    assert float(reference) == pytest.approx(headroom.REFERENCE_CURRENT * 1e6)
    assert int(count) == unit.LIVE_UNITS
    assert float(current) == pytest.approx(unit.UNIT_CURRENT * 1e6)
    name, kind, margin = headroom.judge(runs.rows).least
    (least,) = found(rf"least margin: (\S+) V, {kind} at {name}$", text)
    shown(least, margin, 3)
