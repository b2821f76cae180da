from dataclasses import dataclass

from padweave.layout.geometry import half_space, li_around, snap_up
from padweave.magic import Box, Cell
from padweave.tech import sky130 as tech

KINDS = {
    "nfet": (tech.NFET, tech.NDIFF, tech.NDIFF_CONTACT, tech.NFET_GATE),
    "pfet": (tech.PFET, tech.PDIFF, tech.PDIFF_CONTACT, tech.PFET_GATE),
}

PAD = tech.VIA1_SIZE + 2 * tech.MET1_VIA1_ENCLOSURE_ONE


@dataclass(frozen=True)
class Columns:
    """Horizontal places (x1, x2) in a column of devices, from its left edge: the gate contacts,
    the diffusion, and the metal2 tracks, track 0 over the gate line and the others over the
    diffusion."""

    width: int
    gate_contact: tuple
    gate_line: tuple
    diff_x1: int
    widest: int
    tracks: tuple


def columns(width):
    licon = tech.LICON
    contact = half_space(tech.POLY_SPACE) + tech.POLY_LICON_ENCLOSURE_ONE
    diff_x1 = contact + licon + tech.POLY_LICON_PDIFF_SPACE

    # a column faces its mirror image, so the gate poly of both, run past their diffusions, keeps
    # the poly spacing between them
    widest = width - diff_x1 - tech.POLY_GATE_EXTENSION - half_space(tech.POLY_SPACE)
    centre = contact + licon // 2
    first = (centre - PAD // 2, centre + PAD // 2)
    if first[0] < half_space(tech.MET2_SPACE):
        raise ValueError("track 0 runs out of the column")
    tracks = [first]
    while tracks[-1][1] + tech.MET2_SPACE + PAD + half_space(tech.MET2_SPACE) <= width:
        x1 = tracks[-1][1] + tech.MET2_SPACE
        tracks.append((x1, x1 + PAD))

    # strip stubs start under track 1 and must clear the gate line's via pad
    if tracks[1][0] - tracks[0][1] < tech.MET1_SPACE:
        raise ValueError("strip stubs too close to the gate line")
    if diff_x1 + tech.DIFF_LICON_ENCLOSURE_ONE - tech.LI_LICON_ENCLOSURE_ONE - (contact + licon) < tech.LI_SPACE:
        raise ValueError("gate and strip local interconnect too close")
    gate_line = (contact - tech.MET1_MCON_ENCLOSURE, contact + licon + tech.MET1_MCON_ENCLOSURE)
    return Columns(width=width, gate_contact=(contact, contact + licon), gate_line=gate_line,
                   diff_x1=diff_x1, widest=widest, tracks=tuple(tracks))


def gate_pitch(length):
    """Gate to gate with one contact strip between, and room for the poly pads of the contacts."""
    strip = length + 2 * snap_up(tech.LICON_GATE_SPACE) + tech.LICON
    pads = tech.LICON + 2 * tech.POLY_LICON_ENCLOSURE + tech.POLY_SPACE
    return max(strip, pads)


def strip_gaps(length):
    """Contact strip to the gate below it and to the gate above it. Every strip, the end ones
    too, keeps these, so that all strips of a segment lie one pitch apart."""
    room = gate_pitch(length) - length - tech.LICON
    below = room // 2 // tech.GRID * tech.GRID
    if min(below, room - below) < tech.LICON_GATE_SPACE:
        raise ValueError(f"no room for strip contacts between gates of length {length}")
    if tech.DIFF_LICON_ENCLOSURE_ONE + tech.LICON + min(below, room - below) < tech.DIFF_GATE_EXTENSION:
        raise ValueError("diffusion ends too short past the gates")
    return below, room - below


def segment_height(fingers, length):
    return 2 * tech.DIFF_LICON_ENCLOSURE_ONE + tech.LICON + fingers * gate_pitch(length)


def on_bin_edge(width):
    return width in tech.MOS_WIDTH_BIN_EDGES


def split(total, count):
    """count fingers for total: equal widths on the grid, or count - 1 equal ones and one narrower."""
    if total % (count * tech.GRID) == 0:
        return [total // count] * count
    wide = snap_up(-(-total // count))
    return [wide] * (count - 1) + [total - wide * (count - 1)]


def finger_widths(total, length, widest):
    """Finger widths of one device: the plan with the least height, trying a few finger counts."""
    if not isinstance(total, int) or total % tech.GRID:
        raise ValueError(f"width {total!r} is not a whole number of nm on the grid")
    if total < tech.MOS_MIN_WIDTH:
        raise ValueError(f"width {total} nm is under the minimum of {tech.MOS_MIN_WIDTH} nm")
    least = -(-total // widest)
    plans = []
    for count in range(least, least + 4):
        widths = split(total, count)
        if (max(widths) > widest or min(widths) < tech.MOS_MIN_WIDTH or sum(widths) != total
                or any(on_bin_edge(width) for width in widths)):
            continue
        plans.append((stack_height(widths, length), widths))
    if not plans:
        raise ValueError(f"no finger plan for W = {total} nm within {widest} nm fingers")
    return min(plans)[1]


def segments(widths):
    """Runs of equal fingers, each on a diffusion of its own."""
    runs = []
    for width in widths:
        if runs and runs[-1][0] == width:
            runs[-1][1] += 1
        else:
            runs.append([width, 1])
    return [tuple(run) for run in runs]


def stack_height(widths, length):
    parts = segments(widths)
    return sum(segment_height(count, length) for _, count in parts) + (len(parts) - 1) * tech.DIFF_SPACE


def paint(cell, layer, box):
    cell.paint(layer, box.x1, box.y1, box.x2, box.y2)
    return box


def mos_stack(kind, width, length, column):
    """One nfet_01v8 or pfet_01v8 as a column of fingers with horizontal gates.

    The gates are contacted on the left and joined by a metal1 gate line. Each contact strip
    carries a metal1 stub from under track 1 across the diffusion. Strips alternate source and
    drain from the bottom of each diffusion. The bottom of the lowest diffusion is y = 0.
    """
    if kind not in KINDS:
        raise ValueError(f"transistor kind {kind!r} is not one of {sorted(KINDS)}")
    device, diff_layer, contact_layer, gate_layer = KINDS[kind]
    if not isinstance(length, int) or length % tech.GRID or length < tech.MOS_MIN_LENGTH:
        raise ValueError(f"{kind} length {length!r} is not a length on the grid of at least {tech.MOS_MIN_LENGTH} nm")
    widths = finger_widths(width, length, column.widest)

    licon = tech.LICON
    pitch = gate_pitch(length)
    low_gap, high_gap = strip_gaps(length)
    end = tech.DIFF_LICON_ENCLOSURE_ONE + licon + high_gap
    contact_x1, contact_x2 = column.gate_contact
    x1 = column.diff_x1
    stub_x1 = column.tracks[1][0]

    cell = Cell(f"{kind}_w{width}_l{length}")
    strips, contacts, gates, diffs = [], [], [], []

    def strip(diff, y1, role):
        contact = paint(cell, contact_layer, Box(x1 + tech.DIFF_LICON_ENCLOSURE_ONE, y1,
                                                 diff.x2 - tech.DIFF_LICON_ENCLOSURE_ONE, y1 + licon))
        paint(cell, tech.LI, li_around(contact))
        paint(cell, tech.MCON, contact)
        overhang = (PAD - licon) // 2
        stub = paint(cell, tech.MET1, Box(stub_x1, y1 - overhang, contact.x2 + tech.MET1_MCON_ENCLOSURE,
                                          y1 + licon + overhang))
        strips.append((role, stub))

    y = 0
    for finger_width, count in segments(widths):
        diff = paint(cell, diff_layer, Box(x1, y, x1 + finger_width, y + segment_height(count, length)))
        diffs.append(diff)
        strip(diff, y + tech.DIFF_LICON_ENCLOSURE_ONE, "S")
        for index in range(count):
            gate_y1 = y + end + index * pitch
            gate = Box(x1, gate_y1, diff.x2, gate_y1 + length)
            contact_y1 = gate_y1 + (length - licon) // 2 // tech.GRID * tech.GRID
            contact = Box(contact_x1, contact_y1, contact_x2, contact_y1 + licon)
            pad = Box(contact.x1 - tech.POLY_LICON_ENCLOSURE_ONE, contact.y1 - tech.POLY_LICON_ENCLOSURE,
                      contact.x2 + tech.POLY_LICON_ENCLOSURE_ONE, contact.y2 + tech.POLY_LICON_ENCLOSURE)
            paint(cell, tech.POLY, Box(pad.x1, gate.y1, diff.x2 + tech.POLY_GATE_EXTENSION, gate.y2))
            paint(cell, tech.POLY, pad)
            gates.append(paint(cell, gate_layer, gate))
            paint(cell, tech.POLY_CONTACT, contact)
            paint(cell, tech.MCON, contact)
            contacts.append(contact)
            role = "D" if index % 2 == 0 else "S"
            strip(diff, gate.y2 + low_gap, role)
        y = diff.y2 + tech.DIFF_SPACE

    # local interconnect and metal1 lines over the gate contacts
    reach = tech.LI_LICON_ENCLOSURE_ONE
    paint(cell, tech.LI, Box(contact_x1, contacts[0].y1 - reach, contact_x2, contacts[-1].y2 + reach))
    line = paint(cell, tech.MET1, Box(column.gate_line[0], contacts[0].y1 - tech.MET1_MCON_ENCLOSURE_ONE,
                                      column.gate_line[1], contacts[-1].y2 + tech.MET1_MCON_ENCLOSURE_ONE))

    height = diffs[-1].y2
    cell.outline = Box(0, 0, column.width, height)
    cell.info.update(kind=kind, device=device, width=width, length=length, widths=widths, strips=strips,
                     gate_contacts=contacts, gates=gates, gate_line=line, diffs=diffs, height=height)
    return cell
