import re
from collections import Counter
from pathlib import Path

import pytest

from padweave.layout import cells
from padweave.layout import stdcell_row as row
from padweave.magic import Box
from padweave.tech import sky130 as tech

NETLIST = Path("build/netlist/decoder.spice")


def decoder_text():
    assert NETLIST.is_file(), f"{NETLIST} is missing; make netlist writes it"
    return NETLIST.read_text()


def copy(tmp_path, text):
    path = tmp_path / "decoder.spice"
    path.write_text(text)
    return path


def kit_names(cell):
    return [instance.cell.name.removeprefix(f"{tech.STDCELL_LIBRARY}__") for instance in cell.instances]


# the decoder

def test_every_gate_of_the_schematic_is_placed():
    cell = cells.decoder()
    gates = re.findall(r"^x\S+ .* (sky130_fd_sc_hd__\S+)$", decoder_text(), re.M)
    placed = Counter(name for name in kit_names(cell) if name != "tapvpwrvgnd_1" and not name.startswith("fill"))
    assert placed == Counter(name.removeprefix("sky130_fd_sc_hd__") for name in gates)
    assert placed == {"a21o_1": 25, "conb_1": 1}


def test_one_more_gate_gives_one_more_cell(tmp_path):
    text = decoder_text().replace("xb3 D[3] HI LO VSSD VSSD VDDD VDDD B[3] sky130_fd_sc_hd__a21o_1",
                                  "xb3 D[3] HI LO VSSD VSSD VDDD VDDD B3 sky130_fd_sc_hd__a21o_1\n"
                                  "xbuf B3 VSSD VSSD VDDD VDDD B[3] sky130_fd_sc_hd__buf_1")
    assert "xbuf" in text
    before = Counter(kit_names(cells.decoder()))
    after = Counter(kit_names(row.stdcell_row(copy(tmp_path, text), cells.DECODER_OUTPUTS)))
    assert after - before == Counter({"buf_1": 1})


def test_outputs_stand_in_switch_row_order_at_the_bottom_edge():
    cell = cells.decoder()
    bottom = cell.bbox.y1
    ports = {port.name: port.box for port in cell.ports}
    assert set(ports) == set(row.read_netlist(NETLIST).ports)
    assert all(box.y1 == bottom and port.layer == tech.MET2 for port, box in zip(cell.ports, ports.values()))
    outputs = [ports[name].x1 for name in cells.DECODER_OUTPUTS]
    assert outputs == sorted(outputs)
    assert cells.DECODER_OUTPUTS[:2] == ("T[1]", "T[2]") and cells.DECODER_OUTPUTS[-1] == "B[0]"


def test_taps_close_the_row_within_the_tap_distance():
    cell = cells.decoder()
    placed = cell.info["placed"]
    assert placed[0][1].name == tech.STDCELL_TAP and placed[-1][1].name == tech.STDCELL_TAP
    taps = [x for x, kit_cell, _ in placed if kit_cell.name == tech.STDCELL_TAP]
    assert all(b - a <= tech.STDCELL_TAP_DISTANCE for a, b in zip(taps, taps[1:]))
    ends = [x + kit_cell.width for x, kit_cell, _ in placed]
    starts = [x for x, _, _ in placed]
    assert starts[1:] == ends[:-1] and ends[-1] == cell.info["row_width"]


def test_cells_lie_in_the_deep_nwell():
    cell = cells.decoder()
    dnwell = cell.info["dnwell"]
    for instance in cell.instances:
        placed = instance.cell.outline.moved(instance.x, instance.y)
        assert dnwell.grown(-tech.DNWELL_NWELL_INSIDE).contains(placed)


def test_vias_keep_their_pitch():
    xs = sorted(x for x, _ in cells.decoder().info["stubs"].values())
    assert min(b - a for a, b in zip(xs, xs[1:])) >= row.STUB_PITCH


def test_fill_closes_a_wider_row(tmp_path):
    width = 200 * tech.STDCELL_SITE
    cell = row.stdcell_row(NETLIST, cells.DECODER_OUTPUTS, width=width)
    assert cell.info["row_width"] == width
    names = kit_names(cell)
    assert any(name.startswith("fill") for name in names)
    taps = [x for x, kit_cell, _ in cell.info["placed"] if kit_cell.name == tech.STDCELL_TAP]
    assert all(b - a <= tech.STDCELL_TAP_DISTANCE for a, b in zip(taps, taps[1:]))
    with pytest.raises(row.RowError, match="whole sites"):
        row.stdcell_row(NETLIST, cells.DECODER_OUTPUTS, width=width + tech.GRID)


# refused netlists

@pytest.mark.parametrize("old, new, message", [
    ("sky130_fd_sc_hd__conb_1", "sky130_fd_sc_hd__nokit_1", "is not a cell of"),
    ("xt1 HI Y0 X1 VSSD VSSD VDDD VDDD T[1]", "xt1 HI Y0 X1 VSSD VSSD VDDD VDDD T[1] SPARE", "has 9 pins"),
    ("xt1 HI Y0 X1 VSSD VSSD VDDD VDDD T[1]", "xt1 HI Y0 X1 VSSD VSSD VDDD VDDD", "has 7 pins"),
    ("xt4 HI LO X1", "xt4 HI LONELY X1", "single pin"),
])
def test_a_bad_netlist_is_refused(tmp_path, old, new, message):
    text = decoder_text()
    assert old in text
    with pytest.raises(row.RowError, match=message):
        row.stdcell_row(copy(tmp_path, text.replace(old, new, 1)), cells.DECODER_OUTPUTS)


def test_a_missing_or_empty_netlist_is_refused(tmp_path):
    with pytest.raises(row.RowError, match="no netlist"):
        row.read_netlist(tmp_path / "none.spice")
    with pytest.raises(row.RowError, match="no subcircuit"):
        row.read_netlist(copy(tmp_path, "* nothing here\n"))


def test_an_output_that_no_cell_drives_is_refused():
    with pytest.raises(row.RowError, match="not ports"):
        row.stdcell_row(NETLIST, ("T[16]",))


# the separation test cell

def test_analog_well_stands_at_the_plan_distance():
    cell = cells.well_separation()
    digital, analog = cell.info["digital"], cell.info["analog"]
    assert analog.x1 - digital.x2 == cells.WELL_SEPARATION == 10000
    assert analog.y1 < digital.y2 and digital.y1 < analog.y2
    assert {"VDDA", "VSSA", "VDDD", "VSSD"} <= set(cell.port_names)
