from dataclasses import dataclass

from padweave.layout.geometry import half_space, li_around, snap_up
from padweave.magic import Box, Cell
from padweave.tech import sky130 as tech

UNITS = (1, 2, 4, 8, 16)

# one finger of each device per unit, 5 nm inside the model bin below the edge at W = 1 um
FINGER_WIDTH = 995
FINGER_LENGTH = 350

DRAINS = {"A": "OUTP", "B": "OUTN"}
GATES = {"A": "GP", "B": "GN"}
TRACKS = ("OUTP", "COM", "OUTN")

PAD = tech.VIA1_SIZE + 2 * tech.MET1_VIA1_ENCLOSURE_ONE


def finger_order(units):
    """Device of each finger from the bottom, A for M1 and B for M2."""
    if units not in UNITS:
        raise ValueError(f"a switch pair of {units!r} units is not one of {UNITS}")
    return "AB" if units == 1 else "ABBA" * (units // 2)


def strip_nets(order):
    """Net of each diffusion strip from the bottom: a drain at the ends and between twins, else COM."""
    inner = [DRAINS[below] if below == above else "COM" for below, above in zip(order, order[1:])]
    return [DRAINS[order[0]]] + inner + [DRAINS[order[-1]]]


@dataclass(frozen=True)
class Columns:
    """Horizontal spans (x1, x2), the same for every size and mirrored about the diffusion."""

    width: int
    diff: tuple
    spines: tuple
    contacts: dict
    lines: dict
    stubs: tuple
    tracks: dict


def columns():
    licon = tech.LICON
    spine = half_space(tech.POLY_SPACE) + tech.POLY_LICON_ENCLOSURE
    contact = spine + licon + tech.LI_SPACE
    line = contact - (PAD - licon) // 2
    outp = line + PAD + tech.MET1_SPACE
    com = outp + PAD + tech.MET2_SPACE

    # the diffusion is an odd number of grid steps wide, so its middle lies half a step off the
    # grid and the com track sits up to half a step left of it
    twice_middle = 2 * com + PAD
    if (twice_middle - FINGER_WIDTH) % (2 * tech.GRID):
        twice_middle += tech.GRID
    diff_left = (twice_middle - FINGER_WIDTH) // 2
    com = (twice_middle - PAD) // 2 // tech.GRID * tech.GRID

    def mirror(span):
        return (twice_middle - span[1], twice_middle - span[0])

    left = {"spine": (spine, spine + licon), "contact": (contact, contact + licon),
            "line": (line, line + PAD), "outp": (outp, outp + PAD)}
    if line < half_space(tech.MET1_SPACE):
        raise ValueError("gate line runs out of the pair")
    if diff_left - left["contact"][1] < tech.POLY_LICON_PDIFF_SPACE:
        raise ValueError("gate contacts too close to the diffusion")
    strip_li = diff_left + tech.DIFF_LICON_ENCLOSURE_ONE - tech.LI_LICON_ENCLOSURE_ONE
    if strip_li - left["contact"][1] < tech.LI_SPACE:
        raise ValueError("local interconnect of the gate and strip contacts too close")
    return Columns(
        width=twice_middle, diff=(diff_left, diff_left + FINGER_WIDTH),
        spines=(left["spine"], mirror(left["spine"])),
        contacts={"A": left["contact"], "B": mirror(left["contact"])},
        lines={"A": left["line"], "B": mirror(left["line"])},
        stubs=(outp, twice_middle - outp),
        tracks={"OUTP": left["outp"], "COM": (com, com + PAD), "OUTN": mirror(left["outp"])},
    )


@dataclass(frozen=True)
class Rows:
    """Vertical spans (y1, y2) or starts, from the VDDA strap and dummy poly at the bottom to the gate vias."""

    height: int
    diff: tuple
    gates: tuple
    contacts: tuple
    dummies: tuple
    strap: tuple
    lines: tuple


def rows(order):
    licon = tech.LICON
    gap = snap_up(tech.LICON_GATE_SPACE)
    end = max(tech.DIFF_LICON_ENCLOSURE_ONE + licon + gap, tech.DIFF_GATE_EXTENSION)
    pitch = FINGER_LENGTH + 2 * gap + licon
    bar = licon + 2 * tech.POLY_LICON_ENCLOSURE_ONE
    overhang = (PAD - licon) // 2
    edge_m1 = half_space(tech.MET1_SPACE)

    below = half_space(tech.POLY_SPACE)
    strap = (edge_m1, below + tech.POLY_LICON_ENCLOSURE_ONE + licon + tech.MET1_MCON_ENCLOSURE)
    diff_bottom = max(below + bar + tech.POLY_DIFF_SPACE,
                      strap[1] + tech.MET1_SPACE + overhang - tech.DIFF_LICON_ENCLOSURE_ONE)
    gates = tuple(diff_bottom + end + index * pitch for index in range(len(order)))
    diff_top = gates[-1] + FINGER_LENGTH + end
    contacts = ((diff_bottom + tech.DIFF_LICON_ENCLOSURE_ONE,)
                + tuple(gate + FINGER_LENGTH + gap for gate in gates[:-1])
                + (diff_top - tech.DIFF_LICON_ENCLOSURE_ONE - licon,))
    above = diff_top + tech.POLY_DIFF_SPACE
    height = above + bar + half_space(tech.POLY_SPACE)

    first_contact = gates[0] + (FINGER_LENGTH - licon) // 2
    lines = (first_contact - tech.MET1_MCON_ENCLOSURE_ONE, height - edge_m1)
    if min(diff_bottom, height - diff_top) < tech.NWELL_PDIFF_ENCLOSURE:
        raise ValueError("the pair's n-well does not enclose its diffusion")
    return Rows(height=height, diff=(diff_bottom, diff_top), gates=gates, contacts=contacts,
                dummies=((below, below + bar), (above, above + bar)), strap=strap, lines=lines)


def paint(cell, layer, box):
    cell.paint(layer, box.x1, box.y1, box.x2, box.y2)
    return box


def paint_finger(cell, x, device, y1):
    """Gate across the diffusion, contacted on its own device's side."""
    contact_x1 = x.contacts[device][0]
    reach = tech.POLY_LICON_ENCLOSURE_ONE
    if device == "A":
        poly = Box(contact_x1 - reach, y1, x.diff[1] + tech.POLY_GATE_EXTENSION, y1 + FINGER_LENGTH)
    else:
        poly = Box(x.diff[0] - tech.POLY_GATE_EXTENSION, y1, contact_x1 + tech.LICON + reach,
                   y1 + FINGER_LENGTH)
    paint(cell, tech.POLY, poly)
    paint(cell, tech.PFET_LVT_GATE, Box(x.diff[0], y1, x.diff[1], y1 + FINGER_LENGTH))

    contact_y1 = y1 + (FINGER_LENGTH - tech.LICON) // 2
    contact = Box(contact_x1, contact_y1, contact_x1 + tech.LICON, contact_y1 + tech.LICON)
    paint(cell, tech.POLY_CONTACT, contact)
    paint(cell, tech.LI, Box(contact.x1, contact.y1 - tech.LI_LICON_ENCLOSURE_ONE,
                             contact.x2, contact.y2 + tech.LI_LICON_ENCLOSURE_ONE))
    paint(cell, tech.MCON, contact)


def paint_strip(cell, x, y1, net):
    """Contact row of one diffusion strip, its metal1 stub, and a via to the track of its net."""
    enclosure = tech.DIFF_LICON_ENCLOSURE_ONE
    contact = paint(cell, tech.PDIFF_CONTACT,
                    Box(x.diff[0] + enclosure, y1, x.diff[1] - enclosure, y1 + tech.LICON))
    paint(cell, tech.LI, li_around(contact))
    paint(cell, tech.MCON, contact)
    overhang = (PAD - tech.LICON) // 2
    stub = Box(x.stubs[0], y1 - overhang, x.stubs[1], y1 + tech.LICON + overhang)
    paint(cell, tech.MET1, stub)
    return Box(x.tracks[net][0], stub.y1, x.tracks[net][1], stub.y2).grown(-tech.MET1_VIA1_ENCLOSURE_ONE)


def paint_dummies(cell, x, y):
    """Dummy poly below and above the fingers, tied to the VDDA strap by local interconnect spines."""
    reach = tech.LI_LICON_ENCLOSURE_ONE
    spine_left, spine_right = x.spines
    contacts = []
    for bottom, top in y.dummies:
        paint(cell, tech.POLY, Box(spine_left[0] - tech.POLY_LICON_ENCLOSURE, bottom,
                                   spine_right[1] + tech.POLY_LICON_ENCLOSURE, top))
        contact_y1 = bottom + tech.POLY_LICON_ENCLOSURE_ONE
        for spine in x.spines:
            contact = Box(spine[0], contact_y1, spine[1], contact_y1 + tech.LICON)
            contacts.append(paint(cell, tech.POLY_CONTACT, contact))
    for spine in x.spines:
        paint(cell, tech.LI, Box(spine[0], contacts[0].y1 - reach, spine[1], contacts[-1].y2 + reach))
    for contact in contacts[:2]:
        paint(cell, tech.MCON, contact)
    return paint(cell, tech.MET1, Box(0, y.strap[0], x.width, y.strap[1]))


def paint_via(cell, cut):
    pad = cut.grown(tech.MET1_VIA1_ENCLOSURE_ONE)
    paint(cell, tech.MET1, pad)
    paint(cell, tech.VIA1, cut)
    return paint(cell, tech.MET2, pad)


def switch_pair(units):
    """Two matched pfet_01v8_lvt switches on one diffusion with a shared source COM.

    M1 (GP, OUTP) and M2 (GN, OUTN) each have one finger per unit, stacked upwards in the order of
    finger_order. GP and GN enter on metal2 at the top edge, and COM, OUTP and OUTN leave on metal2
    tracks at the bottom edge. The well is not tapped here.
    """
    order = finger_order(units)
    x, y = columns(), rows(order)
    cell = Cell(f"switch_pair_u{units}", outline=Box(0, 0, x.width, y.height))
    paint(cell, tech.NWELL, cell.outline)
    paint(cell, tech.PDIFF, Box(x.diff[0], y.diff[0], x.diff[1], y.diff[1]))

    for device, y1 in zip(order, y.gates):
        paint_finger(cell, x, device, y1)
    cuts = {net: [] for net in TRACKS}
    for y1, net in zip(y.contacts, strip_nets(order)):
        cuts[net].append(paint_strip(cell, x, y1, net))
    strap = paint_dummies(cell, x, y)

    # metal2 tracks from the bottom edge up to the last via of their net
    tracks = {}
    for net in TRACKS:
        top = max(paint_via(cell, cut).y2 for cut in cuts[net])
        tracks[net] = paint(cell, tech.MET2, Box(x.tracks[net][0], 0, x.tracks[net][1], top))

    # metal1 gate lines, with a via to metal2 at the top edge
    entries = {}
    for device in "AB":
        line = paint(cell, tech.MET1, Box(x.lines[device][0], y.lines[0], x.lines[device][1], y.lines[1]))
        cut = Box(line.x1, line.y2 - PAD, line.x2, line.y2).grown(-tech.MET1_VIA1_ENCLOSURE_ONE)
        pad = paint_via(cell, cut)
        entries[GATES[device]] = paint(cell, tech.MET2, Box(pad.x1, pad.y1, pad.x2, y.height))

    cell.port("VDDA", tech.MET1, strap)
    cell.port("COM", tech.MET2, Box(tracks["COM"].x1, 0, tracks["COM"].x2, PAD))
    for net in ("GP", "GN"):
        cell.port(net, tech.MET2, Box(entries[net].x1, y.height - PAD, entries[net].x2, y.height))
    for net in ("OUTP", "OUTN"):
        cell.port(net, tech.MET2, Box(tracks[net].x1, 0, tracks[net].x2, PAD))
    cell.info.update(columns=x, rows=y, order=order,
                     devices=((tech.PFET_LVT, FINGER_WIDTH * units, FINGER_LENGTH),) * 2)
    return cell
