from collections import Counter

import pytest

from padweave import spice
from padweave.layout import cells, latch as latch_module
from padweave.layout.device_rows import CHANNEL_PITCH, COLUMN
from padweave.layout.driver import driver
from padweave.layout.latch import latch
from padweave.layout.mos_stack import finger_widths
from padweave.layout.switch_pair import UNITS
from padweave.tech import sky130 as tech
from test_layout import GATES, devices_and_nets

MODELS = {tech.NFET_GATE: "nfet_01v8", tech.PFET_GATE: "pfet_01v8"}


def drawn_devices(cell):
    """(model, W, L) of each device as drawn: the fingers that share gate and diffusion nets, summed."""
    gates = [(layer, box) for layer, box in cell.shapes() if layer in GATES]
    widths = Counter()
    lengths = {}
    for (gate, ends), (layer, box) in zip(devices_and_nets(cell), gates):
        key = (MODELS[layer], gate, ends)
        widths[key] += box.width
        assert lengths.setdefault(key, box.height) == box.height
    return sorted((key[0], widths[key] / 1000, lengths[key] / 1000) for key in widths)


def ports(cell):
    return {port.name: port.box for port in cell.ports}


@pytest.mark.parametrize("units", UNITS)
def test_driver_has_the_schematic_sizes(units):
    assert drawn_devices(driver(units)) == sorted(spice.device_sizes("driver", units=units))


def test_latch_has_the_schematic_sizes():
    assert drawn_devices(latch()) == sorted(spice.device_sizes("latch"))


@pytest.mark.parametrize("units", UNITS)
def test_fingers_keep_off_the_bin_edges(units):
    for cell in (driver(units), latch()):
        for layer, box in cell.shapes():
            if layer in GATES:
                assert box.width not in tech.MOS_WIDTH_BIN_EDGES
                assert tech.MOS_MIN_WIDTH <= box.width <= COLUMN.widest


def test_every_cell_has_the_channel_width():
    widths = {driver(units).bbox.width for units in UNITS} | {latch().bbox.width}
    assert widths == {CHANNEL_PITCH}
    assert CHANNEL_PITCH <= 5650


def test_ports_stand_at_the_same_places():
    drivers = [ports(driver(units)) for units in UNITS]
    spans = [{name: (box.x1, box.x2) for name, box in found.items()} for found in drivers]
    assert all(span == spans[0] for span in spans)
    stored = ports(latch())
    for name in ("Q", "QB"):
        assert (stored[name].x1, stored[name].x2) == spans[0][name]
        assert stored[name].y1 == 0
    for cell in [driver(units) for units in UNITS] + [latch()]:
        found = ports(cell)
        for name in ("VDDD", "VSSD"):
            assert found[name].x1 == 0


def test_driver_ports_sit_on_their_edges():
    cell = driver(16)
    found = ports(cell)
    assert found["Q"].y2 == found["QB"].y2 == cell.bbox.y2
    assert found["GP"].y1 == found["GN"].y1 == 0
    stored = ports(latch())
    assert stored["D"].y2 == stored["CLK"].y2 == latch().bbox.y2


@pytest.mark.parametrize("units", [0, 3, 32])
def test_other_driver_sizes_are_refused(units):
    with pytest.raises(ValueError, match="units"):
        driver(units)


def test_finger_widths_add_up_exactly():
    assert finger_widths(36995, 175, 2000) == [1950] * 18 + [1895]
    assert finger_widths(13440, 150, 2000) == [1920] * 7
    assert finger_widths(420, 175, 2000) == [420]


def test_finger_widths_step_off_a_bin_edge():
    # two fingers of 1 um would sit on the edge, so more are drawn
    widths = finger_widths(2000, 175, 1000)
    assert sum(widths) == 2000 and 1000 not in widths and len(widths) > 2


@pytest.mark.parametrize("total", [415, 2002])
def test_finger_widths_refuse_a_size_off_the_grid_or_too_small(total):
    with pytest.raises(ValueError):
        finger_widths(total, 175, 2000)


def test_two_nets_on_one_track_are_refused(monkeypatch):
    # SA and FA both reach row 2 of the right column
    tracks = {side: dict(found) for side, found in latch_module.TRACKS.items()}
    tracks["right"]["SA"] = tracks["right"]["FA"]
    monkeypatch.setattr(latch_module, "TRACKS", tracks)
    with pytest.raises(ValueError, match="meet on track"):
        latch()


@pytest.mark.parametrize("name", ["latch_cell", "driver_16", "driver_1"])
def test_test_cells_sit_in_a_deep_nwell_with_ports_on_the_edge(name):
    cell = cells.CELLS[name]()
    edge = cell.bbox
    assert cell.info["outer"] == edge
    (dnwell,) = cell.boxes(tech.DNWELL)
    assert dnwell.contains(cell.info["inner"].bbox)
    for port in cell.ports:
        assert port.box.x1 == edge.x1 or port.box.x2 == edge.x2 or port.box.y1 == edge.y1 or port.box.y2 == edge.y2


# one whole channel

def test_channel_gate_wires_have_the_planned_length():
    from padweave.sizing import driver as sizing
    cell = cells.channel()
    lengths = cell.info["lengths"]
    assert abs(lengths["GP"] - lengths["GN"]) <= tech.GRID
    assert min(lengths.values()) == cells.GATE_WIRE == round(1000 * sizing.WIRE_LENGTH)


def test_channel_keeps_the_switch_pair_apart_from_the_deep_nwell():
    cell = cells.channel()
    assert cell.info["digital"].y1 - cell.info["analog"].y2 >= cells.WELL_SEPARATION
    assert set(cell.port_names) == {"VDDD", "VSSD", "VDDA", "VSSA", "D", "CLK", "COM", "OUTP", "OUTN"}
    assert [label.name for label in cell.labels] == ["GP", "GN"]


def test_nineteen_channels_fit_the_source_array():
    from padweave.layout.source_array import SWITCH_ROW, source_array
    width = latch().bbox.width
    assert len(SWITCH_ROW) * width <= source_array().bbox.width
