from padweave.magic import Box, Cell
from padweave.tech import sky130 as tech

KINDS = {
    "p": (tech.PTAP, tech.PTAP_CONTACT),
    "n": (tech.NTAP, tech.NTAP_CONTACT),
}

RING_WIDTH = tech.LICON + 2 * tech.TAP_LICON_ENCLOSURE_ONE


def ring_boxes(inner, width):
    """Four boxes that close a ring of the given width around the inner box."""
    outer = inner.grown(width)
    return [
        Box(outer.x1, outer.y1, outer.x2, inner.y1),
        Box(outer.x1, inner.y2, outer.x2, outer.y2),
        Box(outer.x1, inner.y1, inner.x1, inner.y2),
        Box(inner.x2, inner.y1, outer.x2, inner.y2),
    ]


def well_margin():
    return max(tech.NWELL_NTAP_ENCLOSURE, -(-(tech.NWELL_WIDTH - RING_WIDTH) // (2 * tech.GRID)) * tech.GRID)


NETS = {"p": "VSSA", "n": "VDDA"}


def guard_ring(kind, inner_width, inner_height, name=None, net=None):
    """A contacted tap ring whose opening is inner_width x inner_height, with its lower left at 0, 0.

    The n ring also carries the n-well over its whole inside.
    """
    if kind not in KINDS:
        raise ValueError(f"guard ring kind {kind!r} is not one of {sorted(KINDS)}")
    tap, tap_contact = KINDS[kind]
    smallest = 2 * tech.MCON_SIZE + tech.MCON_SPACE
    if inner_width < smallest or inner_height < smallest:
        raise ValueError(f"guard ring opening {inner_width} x {inner_height} nm is too small")

    cell = Cell(name or f"guard_ring_{kind}_{inner_width}x{inner_height}")
    inner = Box(0, 0, inner_width, inner_height)
    outer = inner.grown(RING_WIDTH)

    if kind == "n":
        well = outer.grown(well_margin())
        cell.paint(tech.NWELL, well.x1, well.y1, well.x2, well.y2)

    # tap, then its contact strip in the middle of the ring
    inset = tech.TAP_LICON_ENCLOSURE_ONE
    for box in ring_boxes(inner, RING_WIDTH):
        cell.paint(tap, box.x1, box.y1, box.x2, box.y2)
    for box in ring_boxes(inner.grown(inset), tech.LICON):
        cell.paint(tap_contact, box.x1, box.y1, box.x2, box.y2)

    # local interconnect, mcon and metal1 rings
    for box in ring_boxes(inner, RING_WIDTH):
        cell.paint(tech.LI, box.x1, box.y1, box.x2, box.y2)
    for box in ring_boxes(inner.grown(inset), tech.MCON_SIZE):
        cell.paint(tech.MCON, box.x1, box.y1, box.x2, box.y2)
    for box in ring_boxes(inner, RING_WIDTH):
        cell.paint(tech.MET1, box.x1, box.y1, box.x2, box.y2)

    middle = (inner.y1 + inner.y2) // 2 // tech.GRID * tech.GRID
    cell.port(net or NETS[kind], tech.MET1, Box(outer.x1, middle - RING_WIDTH // 2 // tech.GRID * tech.GRID,
                                                 inner.x1, middle + RING_WIDTH // 2 // tech.GRID * tech.GRID))
    cell.info.update(kind=kind, inner=inner, outer=outer, ring_width=RING_WIDTH)
    return cell
