from padweave.layout.guard_ring import RING_WIDTH, guard_ring, well_margin
from padweave.layout.probe import mos
from padweave.layout.unit_source import unit_source
from padweave.magic import Box, Cell
from padweave.tech import sky130 as tech

REFERENCE_UNITS = 4
COPY_UNITS = 4

DECAP_WIDTH = 8000
DECAP_LENGTH = 8000
DIODE_WIDTH = 4000
DIODE_LENGTH = 2000
MIRROR_WIDTH = 4000
MIRROR_LENGTH = 2000

# clearances inside the rings
ARRAY_GAP = 1500
RING_GAP = 1000
ROW_GAP = 1000
DEVICE_GAP = 1000
LINE_GAP = 500
BUS_GAP = 700
NFET_GAP = 1000


def via_pad(x, y):
    """A via1 with its metal1 and metal2 enclosure, lower left of the cut at x, y."""
    return Box(x, y, x + tech.VIA1_SIZE, y + tech.VIA1_SIZE).grown(tech.MET1_VIA1_ENCLOSURE_ONE)


def paint_via(cell, pad):
    cut = pad.grown(-tech.MET1_VIA1_ENCLOSURE_ONE)
    cell.paint(tech.MET1, pad.x1, pad.y1, pad.x2, pad.y2)
    cell.paint(tech.VIA1, cut.x1, cut.y1, cut.x2, cut.y2)
    cell.paint(tech.MET2, pad.x1, pad.y1, pad.x2, pad.y2)


def paint(cell, layer, box):
    cell.paint(layer, box.x1, box.y1, box.x2, box.y2)


def parts_at(device, x, y):
    return {name: box.moved(x, y) for name, box in device.info["parts"].items()}


def bias():
    """Reference, copy, VBC diode, decoupling and NMOS mirror of the bias, in an n+ and a p+ ring.

    The units of the reference and of the copy of IREF sit in one row between two dummies. The
    copy has no cascode, so that it conducts as soon as the IREF sink pulls VBP down at power-up.
    """
    live = unit_source()
    copy = unit_source(cascode=False)
    dummy = unit_source(dummy=True)
    plan = live.info["plan"]
    track = plan.tracks[live.info["track"]]
    pitch_x, pitch_y = plan.width, plan.height
    via = tech.VIA1_SIZE
    enclosure = tech.MET1_VIA1_ENCLOSURE_ONE
    wire = via + 2 * enclosure

    cell = Cell("bias")

    # unit row: dummy, reference, copy, dummy
    columns = [dummy] + [live] * REFERENCE_UNITS + [copy] * COPY_UNITS + [dummy]
    for index, unit in enumerate(columns):
        cell.place(unit, index * pitch_x, 0)
    row = Box(0, 0, len(columns) * pitch_x, pitch_y)
    reference_columns = range(1, 1 + REFERENCE_UNITS)
    copy_columns = range(1 + REFERENCE_UNITS, 1 + REFERENCE_UNITS + COPY_UNITS)

    # device row above: VBP decaps, VBC diode, VBC decaps
    decap = mos("pfet", DECAP_WIDTH, DECAP_LENGTH)
    diode = mos("pfet_lvt", DIODE_WIDTH, DIODE_LENGTH)
    devices_y = row.y2 + ROW_GAP
    x = pitch_x
    placed = []
    for net, device in (("VBP", decap), ("VBP", decap), ("VBC", diode), ("VBC", decap), ("VBC", decap)):
        cell.place(device, x, devices_y)
        placed.append((net, device, parts_at(device, x, devices_y)))
        x += device.bbox.width + DEVICE_GAP
    devices_top = devices_y + max(device.bbox.height for _, device, _ in placed)
    line_y = devices_top + LINE_GAP

    # n+ ring around both rows, with room for the NCOPY bus below the unit row
    bus_y = row.y1 - BUS_GAP - wire
    inner = Box(row.x1 - ARRAY_GAP, bus_y - BUS_GAP, row.x2 + ARRAY_GAP, line_y + wire + ARRAY_GAP)
    cell.merge(guard_ring("n", inner.width, inner.height), inner.x1, inner.y1)
    n_outer = inner.grown(RING_WIDTH)
    well_bottom = n_outer.y1 - well_margin()

    # NMOS mirror below the n+ ring, under the copy units
    mirror = mos("nfet", MIRROR_WIDTH, MIRROR_LENGTH)
    mirror_y = well_bottom - NFET_GAP - mirror.bbox.height
    diode_x = copy_columns[1] * pitch_x
    output_x = diode_x + mirror.bbox.width + ARRAY_GAP
    cell.place(mirror, diode_x, mirror_y)
    cell.place(mirror, output_x, mirror_y)
    nfet_diode = parts_at(mirror, diode_x, mirror_y)
    nfet_output = parts_at(mirror, output_x, mirror_y)

    # p+ ring around everything
    p_inner = n_outer.grown(RING_GAP)
    p_inner = Box(p_inner.x1, mirror_y - ARRAY_GAP, p_inner.x2, p_inner.y2)
    if RING_GAP < well_margin() + tech.PTAP_NWELL_SPACE:
        raise ValueError("p+ ring is too close to the n-well")
    cell.merge(guard_ring("p", p_inner.width, p_inner.height), p_inner.x1, p_inner.y1)
    p_outer = p_inner.grown(RING_WIDTH)
    cell.outline = p_outer

    # supply straps of the unit row reach the n+ ring on both sides
    strap = plan.vdda_strap
    paint(cell, tech.MET1, Box(inner.x1, strap.y1, row.x1, strap.y2))
    paint(cell, tech.MET1, Box(row.x2, strap.y1, inner.x2, strap.y2))

    # sources and drains of the decaps, and the source of the diode, run up to the n+ ring
    for net, device, parts in placed:
        straps = [parts["source_strap"]]
        if device is decap:
            straps.append(parts["drain_strap"])
        for box in straps:
            paint(cell, tech.MET1, Box(box.x1, box.y2, box.x2, inner.y2))

    # diode drain joins its gate
    parts = next(parts for _, device, parts in placed if device is diode)
    gate, drain = parts["gate_landing"], parts["drain_strap"]
    paint(cell, tech.MET1, Box(drain.x1, drain.y2, drain.x2, gate.y2))
    paint(cell, tech.MET1, Box(gate.x2, gate.y1, drain.x2, gate.y2))

    # reference drains drop onto the VBP strap on their track
    for column in reference_columns:
        x = column * pitch_x + track
        landing_y = plan.drain_strap.y1 + enclosure
        strap_via_y = (plan.vbp_strap.y1 + plan.vbp_strap.y2 - via) // 2 // tech.GRID * tech.GRID
        pad = via_pad(x, strap_via_y)
        paint_via(cell, pad)
        paint(cell, tech.MET2, Box(pad.x1, pad.y1, pad.x2, landing_y + via + enclosure))

    # copy drains drop to the NCOPY bus below the unit row
    bus_x = [column * pitch_x + track - enclosure for column in copy_columns]
    landing_y = plan.drain_strap.y1 + enclosure
    for x in bus_x:
        paint(cell, tech.MET2, Box(x, bus_y, x + wire, landing_y + via + enclosure))
    paint(cell, tech.MET2, Box(min(bus_x), bus_y, max(bus_x) + wire, bus_y + wire))

    # NCOPY reaches both mirror gates and the diode's drain
    gate_diode, gate_output = nfet_diode["gate_landing"], nfet_output["gate_landing"]
    paint(cell, tech.MET2, Box(gate_diode.x1, gate_diode.y1, gate_output.x2, gate_diode.y2))
    drop_x = gate_diode.x1
    if not min(bus_x) <= drop_x <= max(bus_x):
        raise ValueError("the NCOPY drop misses the bus")
    paint(cell, tech.MET2, Box(drop_x, gate_diode.y1, drop_x + wire, bus_y + wire))
    landing = nfet_diode["drain_landing"]
    paint(cell, tech.MET2, Box(landing.x1, landing.y1, landing.x2, gate_diode.y2))

    # NMOS sources run down to the p+ ring
    for parts in (nfet_diode, nfet_output):
        box = parts["source_strap"]
        paint(cell, tech.MET1, Box(box.x1, p_inner.y1, box.x2, box.y1))

    # gate straps meet metal2 risers inside the n+ ring, VBP left and VBC right
    clearance = 2 * tech.MET1_SPACE
    risers = {
        "VBP": (plan.vbp_strap, inner.x1 + clearance, row.x1, inner.x1 + clearance + enclosure),
        "VBC": (plan.vbc_strap, row.x2, inner.x2 - clearance, inner.x2 - clearance - enclosure - via),
    }
    output_landing = nfet_output["drain_landing"]
    exits = {}
    riser_boxes = {}
    for net, (strap, x1, x2, via_x) in risers.items():
        paint(cell, tech.MET1, Box(x1, strap.y1, x2, strap.y2))
        via_y = (strap.y1 + strap.y2 - via) // 2 // tech.GRID * tech.GRID
        pad = via_pad(via_x, via_y)
        paint_via(cell, pad)
        bottom = output_landing.y1 if net == "VBC" else pad.y1
        riser = Box(pad.x1, bottom, pad.x2, line_y + wire)
        paint(cell, tech.MET2, riser)
        riser_boxes[net] = riser
        exits[net] = pad.y1

    # decap and diode gates reach their riser on a line above the device row
    for net in ("VBP", "VBC"):
        gates = [parts["gate_landing"] for gate_net, _, parts in placed if gate_net == net]
        for box in gates:
            paint(cell, tech.MET2, Box(box.x1, box.y1, box.x2, line_y + wire))
        xs = [box.x1 for box in gates] + [box.x2 for box in gates] + [riser_boxes[net].x1, riser_boxes[net].x2]
        paint(cell, tech.MET2, Box(min(xs), line_y, max(xs), line_y + wire))

    # VBC from the NMOS output drain to its riser
    paint(cell, tech.MET2, Box(output_landing.x1, output_landing.y1, riser_boxes["VBC"].x2, output_landing.y2))

    # gate nets leave on metal2 over both rings
    vbp_exit = Box(p_outer.x1, exits["VBP"], riser_boxes["VBP"].x2, exits["VBP"] + wire)
    vbc_exit = Box(riser_boxes["VBC"].x1, exits["VBC"], p_outer.x2, exits["VBC"] + wire)
    paint(cell, tech.MET2, vbp_exit)
    paint(cell, tech.MET2, vbc_exit)

    cell.port("VDDA", tech.MET1, side_label(n_outer))
    cell.port("VSSA", tech.MET1, side_label(p_outer))
    cell.port("VBP", tech.MET2, Box(p_outer.x1, vbp_exit.y1, p_outer.x1 + via, vbp_exit.y2))
    cell.port("VBC", tech.MET2, Box(p_outer.x2 - via, vbc_exit.y1, p_outer.x2, vbc_exit.y2))
    cell.info.update(row=row, inner=inner, n_outer=n_outer, p_outer=p_outer)
    return cell


def side_label(ring_outer):
    """A square on the left side of a ring, a quarter of the way up, clear of the gate exits."""
    y = (3 * ring_outer.y1 + ring_outer.y2) // 4 // tech.GRID * tech.GRID
    return Box(ring_outer.x1, y, ring_outer.x1 + RING_WIDTH, y + RING_WIDTH)
