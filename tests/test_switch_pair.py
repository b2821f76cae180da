import pytest

from padweave import spice
from padweave.layout import cells
from padweave.layout.switch_pair import UNITS, switch_pair
from padweave.magic import Cell
from padweave.tech import sky130 as tech
from test_layout import GATES, closed_loop, devices_and_nets

PAIR_NETS = {("GP", frozenset({"COM", "OUTP"})), ("GN", frozenset({"COM", "OUTN"}))}


def fingers(cell):
    """Gate net and drawn gate box of every finger, in the order devices_and_nets finds them."""
    gates = [box for layer, box in cell.shapes() if layer in GATES]
    return [(net, box) for (net, _), box in zip(devices_and_nets(cell), gates)]


@pytest.mark.parametrize("units", UNITS)
def test_fingers_have_the_schematic_size(units):
    # gates run horizontally, so W is the width of a gate box and L its height
    unit = set(spice.device_sizes("switch_pair", units=1))
    found = fingers(switch_pair(units))
    assert len(found) == 2 * units
    assert {("pfet_01v8_lvt", box.width / 1000, box.height / 1000) for _, box in found} == unit

    total = set(spice.device_sizes("switch_pair", units=units))
    drawn = {(model.removeprefix("sky130_fd_pr__"), width / 1000, length / 1000)
             for model, width, length in switch_pair(units).info["devices"]}
    assert drawn == total


@pytest.mark.parametrize("units", UNITS)
def test_devices_are_matched(units):
    pair = switch_pair(units)
    assert set(devices_and_nets(pair)) == PAIR_NETS
    found = fingers(pair)
    width = {net: sum(box.width for gate, box in found if gate == net) for net in ("GP", "GN")}
    assert width["GP"] == width["GN"]
    if units % 2 == 0:
        doubled = {net: sum(box.y1 + box.y2 for gate, box in found if gate == net) for net in ("GP", "GN")}
        assert doubled["GP"] == doubled["GN"]


def test_dummy_poly_forms_no_device_and_sits_on_vdda():
    pair = switch_pair(2)
    diff, = pair.boxes(tech.PDIFF)
    gates = pair.boxes(tech.PFET_LVT_GATE)
    dummies = [box for box in pair.boxes(tech.POLY) if not any(box.overlaps(gate) for gate in gates)]
    assert len(dummies) == 2
    assert all(not box.overlaps(diff) for box in dummies)

    # a gate box marks each dummy, so that devices_and_nets names its net
    marked = Cell("marked", paints=list(pair.paints), ports=list(pair.ports))
    for box in dummies:
        marked.paint(tech.PFET_LVT_GATE, box.x1, box.y1, box.x1 + 100, box.y2)
    assert devices_and_nets(marked).count(("VDDA", frozenset())) == 2


def test_every_size_abuts_at_one_pitch():
    pairs = [switch_pair(units) for units in UNITS]
    assert {(pair.bbox.x1, pair.bbox.x2) for pair in pairs} == {(0, pairs[0].bbox.width)}
    assert pairs[0].bbox.width <= 5000
    spans = [{port.name: (port.box.x1, port.box.x2) for port in pair.ports} for pair in pairs]
    assert all(span == spans[0] for span in spans)
    for pair in pairs:
        ports = {port.name: port.box for port in pair.ports}
        assert ports["GP"].y2 == ports["GN"].y2 == pair.bbox.y2
        assert ports["COM"].y1 == ports["OUTP"].y1 == ports["OUTN"].y1 == pair.bbox.y1


@pytest.mark.parametrize("units", [0, 3, 32])
def test_other_sizes_are_refused(units):
    with pytest.raises(ValueError, match="units"):
        switch_pair(units)


@pytest.mark.parametrize("name", ["switch_pair_16", "switch_pair_1"])
def test_test_cell_ports_sit_on_its_edge(name):
    cell = cells.CELLS[name]()
    assert cell.port_names == ["VDDA", "VSSA", "COM", "GP", "GN", "OUTP", "OUTN"]
    assert set(devices_and_nets(cell)) == PAIR_NETS
    assert closed_loop(cell.boxes(tech.NTAP)) and closed_loop(cell.boxes(tech.PTAP))
    edge = cell.bbox
    for port in cell.ports:
        assert port.box.x1 == edge.x1 or port.box.y1 == edge.y1 or port.box.y2 == edge.y2
