from padweave.layout.geometry import li_around, snap_up
from padweave.magic import Box, Cell
from padweave.tech import sky130 as tech


KINDS = {
    "nfet": (tech.NFET, tech.NDIFF, tech.NDIFF_CONTACT, tech.NFET_GATE, tech.POLY_LICON_DIFF_SPACE,
             tech.MOS_MIN_LENGTH),
    "pfet": (tech.PFET, tech.PDIFF, tech.PDIFF_CONTACT, tech.PFET_GATE, tech.POLY_LICON_PDIFF_SPACE,
             tech.MOS_MIN_LENGTH),
    "pfet_lvt": (tech.PFET_LVT, tech.PDIFF, tech.PDIFF_CONTACT, tech.PFET_LVT_GATE,
                 tech.POLY_LICON_PDIFF_SPACE, tech.LVT_MIN_LENGTH),
}


def nfet(width, length):
    """One sky130_fd_pr__nfet_01v8 drawn from layers, source left, drain right and gate contact above.

    Its body is the bare substrate, so whatever encloses it has to tie it.
    """
    return mos("nfet", width, length)


def mos(kind, width, length):
    """One transistor drawn from layers, source left, drain right and gate contact above.

    Its body is not drawn: an nfet sits on the substrate and a pfet needs an n-well around it.
    """
    if kind not in KINDS:
        raise ValueError(f"transistor kind {kind!r} is not one of {sorted(KINDS)}")
    device, diff_layer, contact_layer, gate_layer, gate_contact_space, min_length = KINDS[kind]
    for value in (width, length):
        if not isinstance(value, int) or value % tech.GRID:
            raise ValueError(f"{kind} size {value!r} is not a whole number of nm on the grid")
    if width < tech.MOS_MIN_WIDTH:
        raise ValueError(f"{kind} width {width} nm is under the minimum of {tech.MOS_MIN_WIDTH} nm")
    if length < min_length:
        raise ValueError(f"{kind} length {length} nm is under the minimum of {min_length} nm")

    licon = tech.LICON
    enclosure = tech.DIFF_LICON_ENCLOSURE_ONE
    via = tech.VIA1_SIZE
    via_pad = via + 2 * tech.MET1_VIA1_ENCLOSURE_ONE

    # diffusion with a contacted end either side of the gate
    end = max(enclosure + licon + snap_up(tech.LICON_GATE_SPACE), tech.DIFF_GATE_EXTENSION)
    diff = Box(0, 0, 2 * end + length, width)
    gate = Box(end, 0, end + length, width)
    source_contact = Box(enclosure, enclosure, enclosure + licon, width - enclosure)
    drain_contact = Box(diff.x2 - enclosure - licon, enclosure, diff.x2 - enclosure, width - enclosure)

    def strap(contact):
        return Box(contact.x1 - tech.MET1_MCON_ENCLOSURE, contact.y1 - tech.MET1_MCON_ENCLOSURE_ONE,
                   contact.x2 + tech.MET1_MCON_ENCLOSURE, contact.y2 + tech.MET1_MCON_ENCLOSURE_ONE)

    source_strap = strap(source_contact)
    drain_strap = strap(drain_contact)

    # gate contact above the diffusion, far enough up that its via pad clears the source and drain metal1
    pad_margin = (via_pad - licon) // 2
    contact_y = snap_up(max(diff.y2 + gate_contact_space,
                            li_around(source_contact).y2 + tech.LI_SPACE,
                            source_strap.y2 + tech.MET1_SPACE + pad_margin))
    contact_x = gate.x1 + (length - licon) // 2 // tech.GRID * tech.GRID
    gate_contact = Box(contact_x, contact_y, contact_x + licon, contact_y + licon)
    poly_pad = gate_contact.grown(tech.POLY_LICON_ENCLOSURE_ONE)
    poly = Box(gate.x1, gate.y1 - tech.POLY_GATE_EXTENSION, gate.x2, poly_pad.y2)
    gate_li = Box(gate_contact.x1 - tech.LI_LICON_ENCLOSURE_ONE, gate_contact.y1,
                  gate_contact.x2 + tech.LI_LICON_ENCLOSURE_ONE, gate_contact.y2 + tech.LI_LICON_ENCLOSURE_ONE)
    gate_pad = gate_contact.grown(pad_margin)

    # drain via pad hangs below the drain strap
    middle = (drain_strap.x1 + drain_strap.x2) // 2 // tech.GRID * tech.GRID
    drain_pad = Box(middle - via_pad // 2, drain_strap.y1 - via_pad, middle + via_pad // 2, drain_strap.y1)

    shapes = [
        (diff_layer, diff),
        (tech.POLY, poly),
        (tech.POLY, poly_pad),
        (gate_layer, gate),
        (contact_layer, source_contact),
        (contact_layer, drain_contact),
        (tech.POLY_CONTACT, gate_contact),
        (tech.LI, li_around(source_contact)),
        (tech.LI, li_around(drain_contact)),
        (tech.LI, gate_li),
        (tech.MCON, source_contact),
        (tech.MCON, drain_contact),
        (tech.MCON, gate_contact),
        (tech.MET1, source_strap),
        (tech.MET1, drain_strap),
        (tech.MET1, drain_pad),
        (tech.MET1, gate_pad),
        (tech.VIA1, drain_pad.grown(-tech.MET1_VIA1_ENCLOSURE_ONE)),
        (tech.VIA1, gate_pad.grown(-tech.MET1_VIA1_ENCLOSURE_ONE)),
        (tech.MET2, drain_pad),
        (tech.MET2, gate_pad),
    ]

    # lower left corner of everything drawn at 0, 0
    left = min(box.x1 for _, box in shapes)
    bottom = min(box.y1 for _, box in shapes)
    cell = Cell(f"{kind}_w{width}_l{length}")
    for layer, box in shapes:
        moved = box.moved(-left, -bottom)
        cell.paint(layer, moved.x1, moved.y1, moved.x2, moved.y2)

    parts = {
        "diff": diff, "gate": gate, "poly": poly, "gate_contact": gate_contact,
        "source_strap": source_strap, "drain_strap": drain_strap,
        "gate_landing": gate_pad, "drain_landing": drain_pad,
    }
    parts = {key: box.moved(-left, -bottom) for key, box in parts.items()}
    cell.port("S", tech.MET1, parts["source_strap"])
    cell.port("D", tech.MET1, parts["drain_strap"])
    cell.port("G", tech.MET1, parts["gate_landing"])
    cell.info.update(parts=parts, devices=((device, width, length),))
    return cell
