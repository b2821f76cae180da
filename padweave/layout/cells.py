from pathlib import Path

from padweave.layout.array import ARRAY_GAP, RING_GAP, ring_pair, side_label, strap_ports, strap_rows
from padweave.layout.bias import bias
from padweave.layout.deep_nwell import deep_nwell
from padweave.layout.driver import driver
from padweave.layout.geometry import half_space
from padweave.layout.guard_ring import RING_WIDTH, guard_ring
from padweave.layout.latch import latch
from padweave.layout.probe import nfet
from padweave.layout.source_array import SWITCH_ROW, source_array
from padweave.layout.stdcell_row import stdcell_row
from padweave.layout.switch_pair import switch_pair
from padweave.layout.unit_source import unit_source
from padweave.magic import Box, Cell
from padweave.tech import sky130 as tech

TILE_ROWS = 4
TILE_COLUMNS = 4

# live unit k at (row, column), counted from the lower left
TILE_LIVE = {(1, 1): 0, (1, 2): 1, (2, 1): 2, (2, 2): 3}

# 5 nm inside the model bin below the edges at W = 1 um and L = 0.5 um
PROBE_WIDTH = 995
PROBE_LENGTH = 495


def units_in_rings(name, rows, columns, outputs, tap=True):
    """Units on a grid inside an n+ and a p+ ring, with outputs mapping each live (row, column) to its drain port.

    Gate straps and drains leave over both rings on metal2, and the supply straps end on the n+ ring.
    """
    live = unit_source(tap=tap)
    dummy = unit_source(dummy=True, tap=tap)
    plan = live.info["plan"]
    track = live.info["track"]
    pitch_x, pitch_y = plan.width, plan.height
    array = Box(0, 0, columns * pitch_x, rows * pitch_y)
    unknown = [place for place in outputs if not (0 <= place[0] < rows and 0 <= place[1] < columns)]
    if unknown:
        raise ValueError(f"live units {unknown} lie outside the {rows} x {columns} array")

    cell = Cell(name)
    for row in range(rows):
        for column in range(columns):
            unit = live if (row, column) in outputs else dummy
            cell.place(unit, column * pitch_x, row * pitch_y)

    inner = array.grown(ARRAY_GAP)
    n_outer, p_outer = ring_pair(cell, inner)
    cell.outline = p_outer

    exits = strap_rows(cell, plan, rows, array, inner, p_outer)

    # drain straps of the live units run to the nearer edge on their track
    via = tech.VIA1_SIZE
    enclosure = tech.MET1_VIA1_ENCLOSURE_ONE
    ends = {}
    for (row, column), port_name in outputs.items():
        x = column * pitch_x + plan.tracks[track]
        via_y = row * pitch_y + plan.drain_strap.y1 + enclosure
        if row < rows // 2:
            strap = Box(x, p_outer.y1, x + via, via_y + via + enclosure)
            end = Box(x, p_outer.y1, x + via, p_outer.y1 + via)
        else:
            strap = Box(x, via_y - enclosure, x + via, p_outer.y2)
            end = Box(x, p_outer.y2 - via, x + via, p_outer.y2)
        cell.paint(tech.MET2, strap.x1, strap.y1, strap.x2, strap.y2)
        ends[port_name] = end

    strap_ports(cell, n_outer, p_outer, exits)
    for port_name in sorted(ends):
        cell.port(port_name, tech.MET2, ends[port_name])
    cell.info.update(array=array, inner=inner)
    return cell


def guard_ring_p():
    probe = nfet(PROBE_WIDTH, PROBE_LENGTH)
    parts = probe.info["parts"]
    area = probe.bbox
    inner = Box(0, 0, area.width + 2 * ARRAY_GAP, area.height + 2 * ARRAY_GAP)
    dx, dy = ARRAY_GAP - area.x1, ARRAY_GAP - area.y1

    cell = Cell("guard_ring_p")
    cell.place(probe, dx, dy)
    cell.merge(guard_ring("p", inner.width, inner.height), 0, 0)
    outer = inner.grown(RING_WIDTH)
    cell.outline = outer

    # source strap runs left onto the ring
    source = parts["source_strap"].moved(dx, dy)
    cell.paint(tech.MET1, inner.x1, source.y1, source.x1, source.y2)

    # gate leaves over the top of the ring and drain over the bottom, on metal2
    via = tech.VIA1_SIZE
    gate = parts["gate_landing"].moved(dx, dy)
    drain = parts["drain_landing"].moved(dx, dy)
    cell.paint(tech.MET2, gate.x1, gate.y1, gate.x2, outer.y2)
    cell.paint(tech.MET2, drain.x1, outer.y1, drain.x2, drain.y2)

    cell.port("VSSA", tech.MET1, side_label(outer, RING_WIDTH))
    cell.port("G", tech.MET2, Box(gate.x1, outer.y2 - via, gate.x2, outer.y2))
    cell.port("D", tech.MET2, Box(drain.x1, outer.y1, drain.x2, outer.y1 + via))
    cell.info.update(inner=inner)
    return cell


def guard_ring_n():
    # the unit's own tap strip is left out, so that LVS sees the well tied by the ring alone
    return units_in_rings("guard_ring_n", 1, 1, {(0, 0): "OUT"}, tap=False)


def unit_source_tile():
    outputs = {place: f"OUT{index}" for place, index in TILE_LIVE.items()}
    cell = units_in_rings("unit_source_tile", TILE_ROWS, TILE_COLUMNS, outputs)
    cell.info.update(live=TILE_LIVE)
    return cell


def pair_in_rings(units, name=None):
    """One switch pair in an n+ and a p+ ring, its well tied by the n+ ring alone.

    Gates leave over the top of both rings and COM and the drains over the bottom, on metal2.
    """
    pair = switch_pair(units)
    ports = {port.name: port.box for port in pair.ports}
    inner = pair.bbox.grown(ARRAY_GAP)
    cell = Cell(name or f"switch_pair_{units}")
    cell.place(pair, 0, 0)
    n_outer, p_outer = ring_pair(cell, inner)
    cell.outline = p_outer

    # supply strap reaches the n+ ring on both sides
    strap = ports["VDDA"]
    cell.paint(tech.MET1, inner.x1, strap.y1, inner.x2, strap.y2)

    # VDDA leaves the n+ ring to the left edge on metal2, half way up
    via = tech.VIA1_SIZE
    enclosure = tech.MET1_VIA1_ENCLOSURE_ONE
    via_x = n_outer.x1 + (RING_WIDTH - via) // 2 // tech.GRID * tech.GRID
    via_y = (inner.y1 + inner.y2 - via) // 2 // tech.GRID * tech.GRID
    cell.paint(tech.VIA1, via_x, via_y, via_x + via, via_y + via)
    vdda = Box(p_outer.x1, via_y - enclosure, via_x + via + enclosure, via_y + via + enclosure)
    cell.paint(tech.MET2, vdda.x1, vdda.y1, vdda.x2, vdda.y2)

    # metal2 exits to the top and bottom edges
    edges = {}
    for name in ("GP", "GN"):
        box = ports[name]
        cell.paint(tech.MET2, box.x1, box.y1, box.x2, p_outer.y2)
        edges[name] = Box(box.x1, p_outer.y2 - box.height, box.x2, p_outer.y2)
    for name in ("COM", "OUTP", "OUTN"):
        box = ports[name]
        cell.paint(tech.MET2, box.x1, p_outer.y1, box.x2, box.y2)
        edges[name] = Box(box.x1, p_outer.y1, box.x2, p_outer.y1 + box.height)

    cell.port("VDDA", tech.MET2, Box(vdda.x1, vdda.y1, vdda.x1 + vdda.height, vdda.y2))
    cell.port("VSSA", tech.MET1, side_label(p_outer, RING_WIDTH))
    for name in ("COM", "GP", "GN", "OUTP", "OUTN"):
        cell.port(name, tech.MET2, edges[name])
    cell.info.update(inner=inner, n_outer=n_outer, p_outer=p_outer)
    return cell


def switch_pair_16():
    return pair_in_rings(16)


def switch_pair_1():
    return pair_in_rings(1)


# decoder outputs in the order of the switch row: thermometer line k drives channel Mk, bit b channel Lb
DECODER_OUTPUTS = tuple(f"T[{name[1:]}]" if name[0] == "M" else f"B[{name[1:]}]" for name in SWITCH_ROW)


def decoder(netlists="build/netlist", name="decoder"):
    """The decoder row, filled out so that it spans the source array with its ring and no more."""
    plain = stdcell_row(Path(netlists) / "decoder.spice", DECODER_OUTPUTS, name=name)
    margin = plain.info["outer"].width - plain.info["row_width"]
    sites = (source_array().bbox.width - margin) // tech.STDCELL_SITE
    return stdcell_row(Path(netlists) / "decoder.spice", DECODER_OUTPUTS, name=name,
                       width=sites * tech.STDCELL_SITE)


# the plan's least distance between an analog n-well and the deep n-well of the digital parts
WELL_SEPARATION = 10000


def well_separation(netlists="build/netlist"):
    """The decoder row in its deep n-well, and beside it the tile's analog n-well in its rings.

    Both parts are copies under names of their own, because a subcell is written without the
    labels of the test cell of the same name.
    """
    row = decoder(netlists, name="separation_decoder")
    tile = units_in_rings("separation_tile", TILE_ROWS, TILE_COLUMNS,
                          {place: f"OUT{index}" for place, index in TILE_LIVE.items()})
    wells = tile.boxes(tech.NWELL)
    analog = wells[0]
    for box in wells[1:]:
        analog = analog.union(box)
    digital = row.info["outer"]
    dx = digital.x2 + WELL_SEPARATION - analog.x1
    dy = digital.y2 - tile.bbox.y2

    cell = Cell("well_separation")
    cell.place(row, 0, 0)
    cell.place(tile, dx, dy)
    for port in row.ports:
        cell.port(port.name, port.layer, port.box)
    for port in tile.ports:
        cell.port(port.name, port.layer, port.box.moved(dx, dy))
    cell.info.update(digital=digital, analog=analog.moved(dx, dy))
    return cell


# room between a channel cell and the n-well ring of its deep n-well, for the VSSD strap
CHANNEL_MARGIN = 1000


def channel_in_deep_nwell(name, inner):
    """A latch or driver in a deep n-well whose n-well ring is on VDDD, with its p-well on VSSD.

    The cell's n-wells run out to the ring, its VDDD rails end on the ring, and its VSSD rails
    meet a metal2 strap on the right, which leaves to the right edge. Signal ports leave over
    the ring on metal2 to the top or bottom edge.
    """
    area = inner.bbox
    hole = area.grown(CHANNEL_MARGIN)
    fills = []
    for box in inner.boxes(tech.NWELL):
        y1 = hole.y1 if box.y1 == area.y1 else box.y1
        y2 = hole.y2 if box.y2 == area.y2 else box.y2
        fills.append(Box(hole.x1, y1, hole.x2, y2))

    cell = Cell(name)
    cell.place(inner, 0, 0)
    outer, met1_ring, _ = deep_nwell(cell, hole, fills)
    ring_inner = met1_ring.grown(-RING_WIDTH)
    cell.outline = outer

    via = tech.VIA1_SIZE
    enclosure = tech.MET1_VIA1_ENCLOSURE_ONE
    pad = via + 2 * enclosure
    rails = inner.info["rails"]
    for net, strip in rails:
        if net == "VDDD":
            cell.paint(tech.MET1, ring_inner.x1, strip.y1, area.x1, strip.y2)
            cell.paint(tech.MET1, area.x2, strip.y1, ring_inner.x2, strip.y2)

    # VSSD rails to a strap in the right margin
    strap_x = area.x2 + half_space(tech.MET1_SPACE) * 2
    grounds = [strip for net, strip in rails if net == "VSSD"]
    for strip in grounds:
        middle = (strip.y1 + strip.y2) // 2 // tech.GRID * tech.GRID
        cell.paint(tech.MET1, area.x2, strip.y1, strap_x + pad, strip.y2)
        cell.paint(tech.VIA1, strap_x + enclosure, middle - via // 2, strap_x + enclosure + via, middle - via // 2 + via)
    low = min(strip.y1 for strip in grounds)
    high = max(strip.y2 for strip in grounds)
    cell.paint(tech.MET2, strap_x, low, strap_x + pad, high)
    exit_strip = grounds[0]
    cell.paint(tech.MET2, strap_x, exit_strip.y1, outer.x2, exit_strip.y1 + pad)
    vssd = Box(outer.x2 - pad, exit_strip.y1, outer.x2, exit_strip.y1 + pad)

    # VDDD from the ring to the left edge
    supply = next(strip for net, strip in rails if net == "VDDD")
    via_x = met1_ring.x1 + (RING_WIDTH - via) // 2 // tech.GRID * tech.GRID
    via_y = (supply.y1 + supply.y2 - via) // 2 // tech.GRID * tech.GRID
    cell.paint(tech.VIA1, via_x, via_y, via_x + via, via_y + via)
    cell.paint(tech.MET2, outer.x1, via_y - enclosure, via_x + via + enclosure, via_y + via + enclosure)
    vddd = Box(outer.x1, via_y - enclosure, outer.x1 + pad, via_y + via + enclosure)

    cell.port("VDDD", tech.MET2, vddd)
    cell.port("VSSD", tech.MET2, vssd)
    for port in inner.ports:
        if port.name in ("VDDD", "VSSD"):
            continue
        box = port.box
        if box.y2 == area.y2:
            cell.paint(tech.MET2, box.x1, box.y1, box.x2, outer.y2)
            cell.port(port.name, tech.MET2, Box(box.x1, outer.y2 - box.height, box.x2, outer.y2))
        else:
            cell.paint(tech.MET2, box.x1, outer.y1, box.x2, box.y2)
            cell.port(port.name, tech.MET2, Box(box.x1, outer.y1, box.x2, outer.y1 + box.height))
    cell.info.update(inner=inner, hole=hole, outer=outer)
    return cell


def latch_cell():
    return channel_in_deep_nwell("latch_cell", latch())


def driver_16():
    return channel_in_deep_nwell("driver_16", driver(16))


def driver_1():
    return channel_in_deep_nwell("driver_1", driver(1))


# the planned length of GP and GN from the digital strip to the switch row, as the driver sizing
# takes it (padweave.sizing.driver.WIRE_LENGTH)
GATE_WIRE = 30000


def channel_column():
    """The latch on top of the 16-unit driver, Q and QB meeting at the cells' common edge."""
    lower, upper = driver(16), latch()
    column = Cell("channel_column")
    column.place(lower, 0, 0)
    column.place(upper, 0, lower.bbox.height)
    for port in upper.ports:
        if port.name in ("D", "CLK"):
            column.port(port.name, port.layer, port.box.moved(0, lower.bbox.height))
    for port in lower.ports:
        if port.name in ("GP", "GN"):
            column.port(port.name, port.layer, port.box)
    rails = lower.info["rails"] + [(net, strip.moved(0, lower.bbox.height)) for net, strip in upper.info["rails"]]
    column.info.update(rails=rails)
    return column


def channel():
    """One channel: latch and 16-unit driver in their deep n-well, and the 16-unit switch pair in
    its own rings below, joined by GP and GN of the planned length with equal jogs."""
    digital = channel_in_deep_nwell("channel_digital", channel_column())
    analog = pair_in_rings(16, name="channel_switch_pair")
    top = {port.name: port.box for port in digital.ports}
    below = {port.name: port.box for port in analog.ports}

    # the gates jog towards each other by about the same amount, so both wires are equally long
    shift = ((top["GN"].x1 - top["GP"].x1) - (below["GN"].x1 - below["GP"].x1)) // 2
    shift = shift // tech.GRID * tech.GRID
    dx = top["GP"].x1 + shift - below["GP"].x1
    drop = GATE_WIRE - shift
    dy = digital.info["outer"].y1 - drop - analog.info["p_outer"].y2

    cell = Cell("channel")
    cell.place(digital, 0, 0)
    cell.place(analog, dx, dy)
    middle = (digital.info["outer"].y1 + analog.info["p_outer"].y2 + dy) // 2 // tech.GRID * tech.GRID
    lengths = {}
    for name in ("GP", "GN"):
        start, end = top[name], below[name].moved(dx, dy)
        width = start.width
        cell.paint(tech.MET2, start.x1, middle, start.x2, start.y1)
        cell.paint(tech.MET2, min(start.x1, end.x1), middle, max(start.x2, end.x2), middle + width)
        cell.paint(tech.MET2, end.x1, end.y2, end.x2, middle + width)
        cell.label(name, tech.MET2, Box(start.x1, middle, start.x2, middle + width))
        lengths[name] = start.y1 - end.y2 + abs(end.x1 - start.x1)
    for port in digital.ports:
        if port.name not in ("GP", "GN"):
            cell.port(port.name, port.layer, port.box)
    for port in analog.ports:
        if port.name not in ("GP", "GN"):
            cell.port(port.name, port.layer, port.box.moved(dx, dy))
    cell.info.update(lengths=lengths, digital=digital.info["outer"],
                     analog=analog.info["p_outer"].moved(dx, dy))
    return cell


CELLS = {
    "unit_source_tile": unit_source_tile,
    "guard_ring_p": guard_ring_p,
    "guard_ring_n": guard_ring_n,
    "bias": bias,
    "source_array": source_array,
    "switch_pair_16": switch_pair_16,
    "switch_pair_1": switch_pair_1,
    "decoder": decoder,
    "well_separation": well_separation,
    "latch_cell": latch_cell,
    "driver_16": driver_16,
    "driver_1": driver_1,
    "channel": channel,
}
