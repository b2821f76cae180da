import os
import stat
from collections import deque

import pytest

from padweave import magic, spice
from padweave.layout import cells
from padweave.layout.guard_ring import RING_WIDTH, guard_ring, well_margin
from padweave.layout.bias import bias
from padweave.layout.probe import mos, nfet
from padweave.layout.unit_source import CASCODE_LENGTH, unit_source
from padweave.magic import Box, Cell, MagicError
from padweave.tech import sky130 as tech


# connectivity of drawn boxes

CONDUCTORS = {
    tech.PDIFF: "diff", tech.PDIFF_CONTACT: "diff", tech.NDIFF: "diff", tech.NDIFF_CONTACT: "diff",
    tech.POLY: "poly", tech.PFET_GATE: "poly", tech.PFET_LVT_GATE: "poly", tech.NFET_GATE: "poly",
    tech.POLY_CONTACT: "poly",
    tech.LI: "li", tech.MET1: "m1", tech.MET2: "m2",
}
CONTACTS = {
    tech.PDIFF_CONTACT: ("diff", "li"),
    tech.NDIFF_CONTACT: ("diff", "li"),
    tech.POLY_CONTACT: ("poly", "li"),
    tech.MCON: ("li", "m1"),
    tech.VIA1: ("m1", "m2"),
}
GATES = (tech.PFET_GATE, tech.PFET_LVT_GATE, tech.NFET_GATE)


def subtract(box, cut):
    if not box.overlaps(cut):
        return [box]
    pieces = []
    if box.y1 < cut.y1:
        pieces.append(Box(box.x1, box.y1, box.x2, cut.y1))
    if cut.y2 < box.y2:
        pieces.append(Box(box.x1, cut.y2, box.x2, box.y2))
    top, bottom = min(box.y2, cut.y2), max(box.y1, cut.y1)
    if box.x1 < cut.x1:
        pieces.append(Box(box.x1, bottom, cut.x1, top))
    if cut.x2 < box.x2:
        pieces.append(Box(cut.x2, bottom, box.x2, top))
    return pieces


def joined(a, b):
    """True where two boxes overlap or share an edge of some length."""
    x_overlap = min(a.x2, b.x2) - max(a.x1, b.x1)
    y_overlap = min(a.y2, b.y2) - max(a.y1, b.y1)
    return (x_overlap >= 0 and y_overlap > 0) or (x_overlap > 0 and y_overlap >= 0)


def devices_and_nets(cell):
    """Each device as its gate net and the set of its diffusion nets, named by port."""
    shapes = list(cell.shapes())
    gates = [box for layer, box in shapes if layer in GATES]
    nodes = []
    for layer, box in shapes:
        conductor = CONDUCTORS.get(layer)
        if conductor == "diff":
            pieces = [box]
            for gate in gates:
                pieces = [piece for part in pieces for piece in subtract(part, gate)]
            nodes += [(conductor, piece) for piece in pieces]
        elif conductor:
            nodes.append((conductor, box))
    cuts = []
    for layer, box in shapes:
        if layer in CONTACTS:
            cuts.append((len(nodes), len(nodes) + 1))
            nodes += [(conductor, box) for conductor in CONTACTS[layer]]

    parent = list(range(len(nodes)))

    def find(index):
        while parent[index] != index:
            parent[index] = parent[parent[index]]
            index = parent[index]
        return index

    for lower, upper in cuts:
        parent[find(lower)] = find(upper)
    for first in range(len(nodes)):
        for second in range(first + 1, len(nodes)):
            if nodes[first][0] == nodes[second][0] and joined(nodes[first][1], nodes[second][1]):
                parent[find(first)] = find(second)

    def net_at(conductor, box):
        for index, (node_conductor, node_box) in enumerate(nodes):
            if node_conductor == conductor and node_box.overlaps(box):
                return find(index)
        raise AssertionError(f"nothing on {conductor} at {box}")

    names = {net_at({tech.MET1: "m1", tech.MET2: "m2", tech.LI: "li"}[port.layer], port.box): port.name
             for port in cell.ports}
    devices = []
    for gate in gates:
        ends = [find(index) for index, (conductor, box) in enumerate(nodes)
                if conductor == "diff" and joined(box, gate) and not box.overlaps(gate)]
        gate_net = net_at("poly", gate)
        devices.append((names.get(gate_net, f"internal{gate_net}"),
                        frozenset(names.get(net, f"internal{net}") for net in ends)))
    return devices


# closed rings

def closed_loop(boxes):
    """True where the boxes form one connected piece that encloses an opening."""
    xs = sorted({value for box in boxes for value in (box.x1, box.x2)})
    ys = sorted({value for box in boxes for value in (box.y1, box.y2)})
    xs = [xs[0] - 1] + xs + [xs[-1] + 1]
    ys = [ys[0] - 1] + ys + [ys[-1] + 1]
    columns, rows = len(xs) - 1, len(ys) - 1

    def covered(column, row):
        x, y = (xs[column] + xs[column + 1]) / 2, (ys[row] + ys[row + 1]) / 2
        return any(box.x1 < x < box.x2 and box.y1 < y < box.y2 for box in boxes)

    grid = [[covered(column, row) for row in range(rows)] for column in range(columns)]

    def flood(start, wanted):
        seen = {start}
        queue = deque([start])
        while queue:
            column, row = queue.popleft()
            for step_column, step_row in ((1, 0), (-1, 0), (0, 1), (0, -1)):
                near = (column + step_column, row + step_row)
                if (0 <= near[0] < columns and 0 <= near[1] < rows and near not in seen
                        and grid[near[0]][near[1]] == wanted):
                    seen.add(near)
                    queue.append(near)
        return seen

    metal = {(column, row) for column in range(columns) for row in range(rows) if grid[column][row]}
    if not metal or flood(next(iter(metal)), True) != metal:
        return False
    outside = flood((0, 0), False)
    return len(outside) + len(metal) < columns * rows


# tcl writer

def test_tcl_script_of_a_tiny_cell():
    child = Cell("child")
    child.paint(tech.MET1, 0, 0, 500, 500)
    cell = Cell("tiny")
    cell.paint(tech.MET1, 0, 0, 1000, 340)
    cell.port("A", tech.MET1, Box(0, 0, 340, 340))
    cell.place(child, 2000, 5)
    assert magic.tcl_script(cell) == (
        "drc off\n"
        "cellname create tiny\n"
        "load tiny -silent\n"
        "box values 0.000um 0.000um 1.000um 0.340um\n"
        "paint metal1\n"
        "getcell child child 0 0 parent 2.000um 0.005um\n"
        "box values 0.000um 0.000um 0.340um 0.340um\n"
        "label {A} c metal1\n"
        "port make 1\n"
        "select clear\n"
        "save tiny\n"
        "gds write tiny\n"
        'puts "padweave: done"\n'
        "quit -noprompt\n"
    )
    assert "label" not in magic.tcl_script(cell, labels=False)


def test_box_off_grid_or_empty_fails():
    with pytest.raises(ValueError):
        Box(0, 0, 102, 100)
    with pytest.raises(ValueError):
        Box(0, 0, 0, 100)


def test_port_off_its_layer_fails():
    cell = Cell("tiny")
    cell.paint(tech.MET1, 0, 0, 1000, 340)
    with pytest.raises(ValueError):
        cell.port("A", tech.MET2, Box(0, 0, 340, 340))
    with pytest.raises(ValueError):
        cell.port("A", tech.MET1, Box(900, 0, 1100, 340))


def test_side_label_sits_half_way_up_the_left_side():
    assert cells.side_label(Box(0, 0, 1000, 2000), 100) == Box(0, 1000, 100, 1100)


# primitives

def test_unit_source_box_and_ports():
    live = unit_source()
    plan = live.info["plan"]
    assert live.bbox == Box(0, 0, plan.width, plan.height)
    assert live.port_names == ["VDDA", "VBP", "VBC", "OUT"]
    assert unit_source(dummy=True).port_names == ["VDDA"]
    assert unit_source(dummy=True).bbox == live.bbox
    assert plan.width % tech.GRID == 0 and plan.height % tech.GRID == 0


def test_unit_source_devices():
    devices = dict(devices_and_nets(unit_source()))
    assert sorted(devices) == ["VBC", "VBP"]
    middle = devices["VBP"] - {"VDDA"}
    assert len(middle) == 1 and next(iter(middle)).startswith("internal")
    assert devices["VBC"] == middle | {"OUT"}


def test_dummy_unit_has_only_vdda_on_its_devices():
    devices = devices_and_nets(unit_source(dummy=True))
    assert devices == [("VDDA", frozenset({"VDDA"}))] * 2


def test_copy_unit_has_the_source_device_alone():
    copy = unit_source(cascode=False)
    assert copy.name == "unit_source_copy"
    assert copy.info["devices"] == ((tech.PFET, 4000, 2000),)
    assert not copy.boxes(tech.PFET_LVT_GATE)
    assert devices_and_nets(copy) == [("VBP", frozenset({"VDDA", "OUT"}))]
    assert copy.bbox == unit_source().bbox
    with pytest.raises(ValueError, match="dummy"):
        unit_source(dummy=True, cascode=False)


def test_cascode_length_limit():
    unit_source(cascode_length=tech.LVT_MIN_LENGTH)
    with pytest.raises(ValueError):
        unit_source(cascode_length=tech.LVT_MIN_LENGTH - tech.GRID)
    assert CASCODE_LENGTH >= tech.LVT_MIN_LENGTH


def drawn_sizes(cell):
    return sorted((model.removeprefix("sky130_fd_pr__"), width / 1000, length / 1000)
                  for model, width, length in cell.info["devices"])


def test_drawn_sizes_are_those_of_the_schematic():
    # LVS accepts sizes within 1 %, which would pass a 5 nm step off a model bin edge
    assert drawn_sizes(unit_source()) == sorted(spice.device_sizes("unit_source"))
    assert drawn_sizes(unit_source(dummy=True)) == sorted(spice.device_sizes("unit_source_dummy"))
    probe, = cells.guard_ring_p().instances
    assert drawn_sizes(probe.cell) == spice.device_sizes("guard_ring_p")


def test_drain_track_limit():
    tracks = len(unit_source().info["plan"].tracks)
    unit_source(track=tracks - 1)
    with pytest.raises(ValueError):
        unit_source(track=tracks)


@pytest.mark.parametrize("kind", ["p", "n"])
def test_guard_ring_is_closed(kind):
    ring = guard_ring(kind, 5000, 3000)
    tap = tech.PTAP if kind == "p" else tech.NTAP
    assert closed_loop(ring.boxes(tech.MET1))
    assert closed_loop(ring.boxes(tap))
    margin = RING_WIDTH + (well_margin() if kind == "n" else 0)
    assert ring.bbox == Box(0, 0, 5000, 3000).grown(margin)


def test_ring_with_a_side_missing_is_open():
    boxes = guard_ring("p", 5000, 3000).boxes(tech.MET1)
    assert not closed_loop(boxes[1:])


def test_guard_ring_limits():
    smallest = 2 * tech.MCON_SIZE + tech.MCON_SPACE
    guard_ring("p", smallest, smallest)
    with pytest.raises(ValueError):
        guard_ring("p", smallest - tech.GRID, smallest)
    with pytest.raises(ValueError):
        guard_ring("nokit", 5000, 5000)


def test_nfet_gate_crosses_the_diffusion():
    probe = nfet(1000, 500)
    diff, = probe.boxes(tech.NDIFF)
    gate, = probe.boxes(tech.NFET_GATE)
    poly = probe.info["parts"]["poly"]
    assert (gate.width, gate.height) == (500, 1000)
    assert gate.y1 == diff.y1 and gate.y2 == diff.y2
    assert min(gate.x1 - diff.x1, diff.x2 - gate.x2) >= tech.DIFF_GATE_EXTENSION
    assert poly.x1 == gate.x1 and poly.x2 == gate.x2
    assert min(diff.y1 - poly.y1, poly.y2 - diff.y2) >= tech.POLY_GATE_EXTENSION
    assert all(not contact.overlaps(poly) for contact in probe.boxes(tech.NDIFF_CONTACT))
    assert probe.info["devices"] == ((tech.NFET, 1000, 500),)
    assert devices_and_nets(probe) == [("G", frozenset({"S", "D"}))]


def test_nfet_limits():
    nfet(tech.MOS_MIN_WIDTH, tech.MOS_MIN_LENGTH)
    with pytest.raises(ValueError):
        nfet(tech.MOS_MIN_WIDTH - tech.GRID, 500)
    with pytest.raises(ValueError):
        nfet(1000, tech.MOS_MIN_LENGTH - tech.GRID)
    with pytest.raises(ValueError):
        nfet(1002, 500)
    with pytest.raises(ValueError):
        nfet("1000", 500)
    with pytest.raises(ValueError):
        nfet(None, 500)


def test_pfet_kinds_and_limits():
    assert mos("pfet", 8000, 8000).info["devices"] == ((tech.PFET, 8000, 8000),)
    lvt = mos("pfet_lvt", 4000, tech.LVT_MIN_LENGTH)
    assert lvt.boxes(tech.PFET_LVT_GATE) and not lvt.boxes(tech.NDIFF)
    with pytest.raises(ValueError, match="under the minimum"):
        mos("pfet_lvt", 4000, tech.LVT_MIN_LENGTH - tech.GRID)
    with pytest.raises(ValueError, match="kind"):
        mos("nokit_fet", 4000, 2000)


def test_guard_ring_p_ties_the_probe():
    cell = cells.guard_ring_p()
    assert cell.port_names == ["VSSA", "G", "D"]
    assert devices_and_nets(cell) == [("G", frozenset({"VSSA", "D"}))]

    # the probe sits in the opening with the array clearance, and the ring is the only tap
    probe, = cell.instances
    inner = cell.info["inner"]
    placed = probe.cell.bbox.moved(probe.x, probe.y)
    assert inner == placed.grown(cells.ARRAY_GAP)
    taps = cell.boxes(tech.PTAP)
    assert closed_loop(taps) and not cell.boxes(tech.NTAP)
    assert all(not tap.overlaps(inner) for tap in taps)
    assert (cell.bbox.width, cell.bbox.height) == (4900, 5600)


def test_guard_ring_n_ties_the_unit():
    cell = cells.guard_ring_n()
    assert cell.port_names == ["VDDA", "VSSA", "VBP", "VBC", "OUT"]
    assert [instance.cell.name for instance in cell.instances] == ["unit_source_untapped"]
    devices = dict(devices_and_nets(cell))
    assert sorted(devices) == ["VBC", "VBP"]
    middle = devices["VBP"] - {"VDDA"}
    assert len(middle) == 1 and devices["VBC"] == middle | {"OUT"}

    # the unit's well meets VDDA only through the n+ ring
    assert cell.info["inner"] == cell.info["array"].grown(cells.ARRAY_GAP)
    assert closed_loop(cell.boxes(tech.NTAP)) and closed_loop(cell.boxes(tech.PTAP))
    assert all(not tap.overlaps(cell.info["inner"]) for tap in cell.boxes(tech.NTAP))
    assert (cell.bbox.width, cell.bbox.height) == (12240, 11225)


def test_live_unit_outside_the_rings_fails():
    cells.units_in_rings("edge", 1, 2, {(0, 1): "OUT"})
    with pytest.raises(ValueError):
        cells.units_in_rings("edge", 1, 2, {(0, 2): "OUT"})


def test_tile_ports_and_units():
    tile = cells.unit_source_tile()
    assert tile.port_names == ["VDDA", "VSSA", "VBP", "VBC", "OUT0", "OUT1", "OUT2", "OUT3"]
    names = [instance.cell.name for instance in tile.instances]
    assert names.count("unit_source") == 4 and names.count("unit_source_dummy") == 12


# runner

def fake_magic(tmp_path, body):
    path = tmp_path / "fake_magic"
    path.write_text("#!/bin/sh\n" + body + "\n")
    path.chmod(path.stat().st_mode | stat.S_IEXEC)
    return str(path)


@pytest.fixture
def kit(tmp_path, monkeypatch):
    rc = tmp_path / "pdk" / tech.KIT / "libs.tech" / "magic" / f"{tech.KIT}.magicrc"
    rc.parent.mkdir(parents=True)
    rc.write_text("")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))


def run(tmp_path, body):
    script = tmp_path / "tiny.tcl"
    script.write_text("quit -noprompt\n")
    magic.run_script(script, "tiny", tmp_path / "mag", tmp_path / "gds", magic=fake_magic(tmp_path, body))


def test_runner_moves_both_views(tmp_path, kit):
    run(tmp_path, 'echo m > tiny.mag; echo g > tiny.gds; echo "padweave: done"')
    assert (tmp_path / "mag" / "tiny.mag").is_file() and (tmp_path / "gds" / "tiny.gds").is_file()


def test_runner_fails_on_missing_gds(tmp_path, kit):
    with pytest.raises(MagicError, match="no tiny.gds"):
        run(tmp_path, 'echo m > tiny.mag; echo "padweave: done"')
    assert not (tmp_path / "mag" / "tiny.mag").exists()


def test_runner_fails_on_empty_mag(tmp_path, kit):
    with pytest.raises(MagicError, match="no tiny.mag"):
        run(tmp_path, ': > tiny.mag; echo g > tiny.gds; echo "padweave: done"')


def test_runner_fails_on_error_message(tmp_path, kit):
    with pytest.raises(MagicError, match="Unrecognized layer"):
        run(tmp_path, 'echo m > tiny.mag; echo g > tiny.gds; echo "Unrecognized layer: x" >&2; echo "padweave: done"')


def test_runner_passes_the_kit_cells_warning_alone(tmp_path, kit):
    warning = magic.KIT_WARNINGS[0]
    run(tmp_path, f'echo m > tiny.mag; echo g > tiny.gds; echo "{warning}" >&2; echo "padweave: done"')
    with pytest.raises(MagicError, match="Truncated"):
        run(tmp_path, f'echo m > tiny.mag; echo g > tiny.gds; echo "{warning} More." >&2; echo "padweave: done"')


def test_runner_fails_on_exit_status(tmp_path, kit):
    with pytest.raises(MagicError, match="exited with 3"):
        run(tmp_path, "exit 3")


def test_runner_fails_when_script_stops_early(tmp_path, kit):
    with pytest.raises(MagicError, match="stopped before the end"):
        run(tmp_path, "echo m > tiny.mag; echo g > tiny.gds")


def test_runner_fails_without_magic(tmp_path, kit):
    script = tmp_path / "tiny.tcl"
    script.write_text("quit -noprompt\n")
    with pytest.raises(MagicError, match="could not be started"):
        magic.run_script(script, "tiny", tmp_path / "mag", tmp_path / "gds", magic=str(tmp_path / "none"))


def test_runner_fails_without_kit(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(MagicError, match="rc file"):
        run(tmp_path, "exit 0")


@pytest.mark.live
def test_magic_builds_a_cell_with_a_subcell(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", os.environ.get("PDK_ROOT") or "/opt/pdk")
    child = Cell("padweave_test_child")
    child.paint(tech.MET1, 0, 0, 500, 500)
    cell = Cell("padweave_test_top")
    cell.paint(tech.MET1, 0, 0, 1000, 340)
    cell.port("A", tech.MET1, Box(0, 0, 340, 340))
    cell.place(child, 2000, 0)
    magic.build(cell, tmp_path)
    for name in ("padweave_test_child", "padweave_test_top"):
        assert (tmp_path / "mag" / f"{name}.mag").stat().st_size > 0
        assert (tmp_path / "gds" / f"{name}.gds").stat().st_size > 0
    assert "use padweave_test_child" in (tmp_path / "mag" / "padweave_test_top.mag").read_text()


def test_tile_wiring():
    devices = devices_and_nets(cells.unit_source_tile())
    shorted = [device for device in devices if device == ("VDDA", frozenset({"VDDA"}))]
    assert len(shorted) == 24
    gates = sorted(gate for gate, _ in devices if gate != "VDDA")
    assert gates == ["VBC"] * 4 + ["VBP"] * 4
    outputs = sorted(net for gate, ends in devices if gate == "VBC" for net in ends if net.startswith("OUT"))
    assert outputs == ["OUT0", "OUT1", "OUT2", "OUT3"]
    assert all("VDDA" in ends for gate, ends in devices if gate == "VBP")


def test_bias_devices_and_nets():
    cell = bias()
    assert cell.port_names == ["VDDA", "VSSA", "VBP", "VBC"]
    devices = [device for device in devices_and_nets(cell) if device != ("VDDA", frozenset({"VDDA"}))]
    gates = sorted(gate for gate, _ in devices)
    assert gates.count("VBP") == 4 + 4 + 2 and gates.count("VBC") == 4 + 1 + 2 and len(gates) == 19

    # the NCOPY net is the gate of the NMOS mirror, fed only by the copy on VBP
    ncopy = {gate for gate, _ in devices if gate.startswith("internal")}
    assert len(ncopy) == 1
    ncopy = ncopy.pop()
    feeding = [(gate, ends) for gate, ends in devices if ncopy in ends]
    assert sorted(gate for gate, _ in feeding) == sorted([ncopy] + ["VBP"] * 4)
    assert all(ends == {"VDDA", ncopy} for gate, ends in feeding if gate == "VBP")

    # the mirror output drives VBC and the diode sits between VBC and VDDA
    mirror = {ends for gate, ends in devices if gate == ncopy}
    assert mirror == {frozenset({ncopy, "VSSA"}), frozenset({"VBC", "VSSA"})}
    assert (("VBC", frozenset({"VBC", "VDDA"})) in devices)


def test_bias_rings_enclose_every_device():
    cell = bias()
    inner = cell.info["inner"]

    # the units' own tap strips lie inside the n+ ring
    strips = [box for box in cell.boxes(tech.NTAP) if inner.contains(box)]
    ring = [box for box in cell.boxes(tech.NTAP) if not inner.contains(box)]
    assert len(strips) == 10 and closed_loop(ring) and closed_loop(cell.boxes(tech.PTAP))
    pdiff = cell.boxes(tech.PDIFF)
    assert pdiff and all(inner.contains(box) for box in pdiff)
    well = cell.info["n_outer"].grown(well_margin())
    ndiff = cell.boxes(tech.NDIFF)
    assert len(ndiff) == 2 and all(not box.overlaps(well) for box in ndiff)
    assert all(cell.info["p_outer"].grown(-RING_WIDTH).contains(box) for box in ndiff)
