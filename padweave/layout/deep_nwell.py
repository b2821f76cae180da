from padweave.layout.guard_ring import RING_WIDTH, ring_boxes
from padweave.tech import sky130 as tech


def deep_nwell(cell, hole, fills=()):
    """A deep n-well under an isolated p-well hole, its n-well ring and n+ tap ring on met1, and
    n-well painted over the given boxes of the hole. Returns the n-well's outer box, the met1
    ring's outer box and the deep n-well."""
    dnwell = hole.grown(tech.DNWELL_NWELL_INSIDE)
    outer = dnwell.grown(tech.DNWELL_NWELL_OUTSIDE)
    band = tech.DNWELL_NWELL_INSIDE + tech.DNWELL_NWELL_OUTSIDE
    ring_width = RING_WIDTH
    tap_inner = hole.grown((band - ring_width) // 2 // tech.GRID * tech.GRID)

    cell.paint(tech.DNWELL, dnwell.x1, dnwell.y1, dnwell.x2, dnwell.y2)
    for box in ring_boxes(hole, band):
        cell.paint(tech.NWELL, box.x1, box.y1, box.x2, box.y2)
    for box in fills:
        cell.paint(tech.NWELL, box.x1, box.y1, box.x2, box.y2)
    for box in ring_boxes(tap_inner, ring_width):
        cell.paint(tech.NTAP, box.x1, box.y1, box.x2, box.y2)
    for box in ring_boxes(tap_inner.grown(tech.TAP_LICON_ENCLOSURE_ONE), tech.LICON):
        cell.paint(tech.NTAP_CONTACT, box.x1, box.y1, box.x2, box.y2)
    for layer in (tech.LI, tech.MET1):
        for box in ring_boxes(tap_inner, ring_width):
            cell.paint(layer, box.x1, box.y1, box.x2, box.y2)
    for box in ring_boxes(tap_inner.grown(tech.TAP_LICON_ENCLOSURE_ONE), tech.MCON_SIZE):
        cell.paint(tech.MCON, box.x1, box.y1, box.x2, box.y2)
    return outer, tap_inner.grown(ring_width), dnwell
