from padweave.layout.guard_ring import RING_WIDTH, guard_ring, well_margin
from padweave.magic import Box
from padweave.tech import sky130 as tech

# clearances between the array or probe, the n+ ring and the p+ ring
ARRAY_GAP = 1500
RING_GAP = 1000


def ring_outlines(inner):
    """Outer edges of the n+ ring around inner and of the p+ ring around that."""
    if RING_GAP < well_margin() + tech.PTAP_NWELL_SPACE:
        raise ValueError("p+ ring is too close to the n-well")
    n_outer = inner.grown(RING_WIDTH)
    p_inner = n_outer.grown(RING_GAP)
    return n_outer, p_inner, p_inner.grown(RING_WIDTH)


def ring_pair(cell, inner):
    """An n+ ring (VDDA) in its n-well around inner, and a p+ ring (VSSA) around that."""
    n_outer, p_inner, p_outer = ring_outlines(inner)
    cell.merge(guard_ring("n", inner.width, inner.height), inner.x1, inner.y1)
    cell.merge(guard_ring("p", p_inner.width, p_inner.height), p_inner.x1, p_inner.y1)
    return n_outer, p_outer


def side_label(ring_outer, ring_width):
    """A square on the left side of a ring, half way up."""
    middle = (ring_outer.y1 + ring_outer.y2) // 2 // tech.GRID * tech.GRID
    return Box(ring_outer.x1, middle, ring_outer.x1 + ring_width, middle + ring_width)


def strap_rows(cell, plan, rows, array, inner, p_outer):
    """Supply and gate straps of rows of units inside an n+ ring.

    VDDA straps end on the n+ ring on both sides. The gate straps of every row meet a metal2
    riser inside the ring, VBP on the left and VBC on the right, and each gate net leaves on
    metal2 over both rings half way up the array. Returns the two exits.
    """
    pitch_y = plan.height
    for row in range(rows):
        strap = plan.vdda_strap.moved(0, row * pitch_y)
        cell.paint(tech.MET1, inner.x1, strap.y1, array.x1, strap.y2)
        cell.paint(tech.MET1, array.x2, strap.y1, inner.x2, strap.y2)

    clearance = 2 * tech.MET1_SPACE
    via = tech.VIA1_SIZE
    enclosure = tech.MET1_VIA1_ENCLOSURE_ONE
    exit_y = (array.y1 + array.y2 - via) // 2 // tech.GRID * tech.GRID
    risers = {
        "VBP": (plan.vbp_strap, inner.x1 + clearance, array.x1),
        "VBC": (plan.vbc_strap, array.x2, inner.x2 - clearance),
    }
    riser_boxes = {}
    for net, (strap, x1, x2) in risers.items():
        via_x = x1 + enclosure if net == "VBP" else x2 - enclosure - via
        bottom = top = None
        for row in range(rows):
            moved = strap.moved(0, row * pitch_y)
            cell.paint(tech.MET1, x1, moved.y1, x2, moved.y2)
            via_y = (moved.y1 + moved.y2 - via) // 2 // tech.GRID * tech.GRID
            pad = Box(via_x, via_y, via_x + via, via_y + via).grown(enclosure)
            cell.paint(tech.MET1, pad.x1, pad.y1, pad.x2, pad.y2)
            cell.paint(tech.VIA1, via_x, via_y, via_x + via, via_y + via)
            bottom = via_y if bottom is None else min(bottom, via_y)
            top = via_y + via if top is None else max(top, via_y + via)

        # a single row can leave the exit off its vias, so the riser is stretched to reach it
        bottom, top = min(bottom, exit_y), max(top, exit_y + via)
        riser = Box(via_x - enclosure, bottom - enclosure, via_x + via + enclosure, top + enclosure)
        cell.paint(tech.MET2, riser.x1, riser.y1, riser.x2, riser.y2)
        riser_boxes[net] = riser

    width = via + 2 * enclosure
    exits = {
        "VBP": Box(p_outer.x1, exit_y, riser_boxes["VBP"].x2, exit_y + width),
        "VBC": Box(riser_boxes["VBC"].x1, exit_y, p_outer.x2, exit_y + width),
    }
    for box in exits.values():
        cell.paint(tech.MET2, box.x1, box.y1, box.x2, box.y2)
    return exits


def strap_ports(cell, n_outer, p_outer, exits):
    """Ports of the supplies on the rings and of the gate nets at the ends of their exits."""
    via = tech.VIA1_SIZE
    cell.port("VDDA", tech.MET1, side_label(n_outer, RING_WIDTH))
    cell.port("VSSA", tech.MET1, side_label(p_outer, RING_WIDTH))
    cell.port("VBP", tech.MET2, Box(p_outer.x1, exits["VBP"].y1, p_outer.x1 + via, exits["VBP"].y2))
    cell.port("VBC", tech.MET2, Box(p_outer.x2 - via, exits["VBC"].y1, p_outer.x2, exits["VBC"].y2))
