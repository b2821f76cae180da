from dataclasses import dataclass

from padweave.layout.geometry import half_space, li_around, snap_up
from padweave.magic import Box, Cell
from padweave.tech import sky130 as tech

SOURCE_WIDTH = 4000
SOURCE_LENGTH = 2000
CASCODE_WIDTH = 2000
# 5 nm below 0.5 um, an edge between two bins of the kit's lvt models, which disagree there
CASCODE_LENGTH = 495

STRAP_WIDTH = 300
TAP_WIDTH = tech.LICON + 2 * tech.TAP_LICON_ENCLOSURE_ONE
VDDA_STRAP_WIDTH = 350




@dataclass(frozen=True)
class UnitPlan:
    """Coordinates of one unit, shared by the live and the dummy unit."""

    width: int
    height: int
    diff_left: int
    source_right: int
    cascode_right: int
    diff_bottom: int
    diff_step: int
    diff_top: int
    source_contact: Box
    middle_contact: Box
    drain_contact: Box
    source_gate: Box
    cascode_gate: Box
    source_gate_contact: Box
    cascode_gate_contact: Box
    dummy_bottom: Box
    dummy_top: Box
    dummy_bottom_contact: Box
    dummy_top_contact: Box
    tap: Box
    tap_contact: Box
    vdda_strap: Box
    vbp_strap: Box
    vbc_strap: Box
    drain_strap: Box
    tracks: tuple


def plan(source_width=SOURCE_WIDTH, source_length=SOURCE_LENGTH,
         cascode_width=CASCODE_WIDTH, cascode_length=CASCODE_LENGTH):
    if cascode_width > source_width:
        raise ValueError("the cascode may not be wider than the source")
    if cascode_length < tech.LVT_MIN_LENGTH:
        raise ValueError(f"cascode length {cascode_length} nm is under the lvt minimum")
    if min(source_length, cascode_length) < tech.LICON + 2 * tech.POLY_LICON_ENCLOSURE:
        raise ValueError("a gate is too short for its contact")
    for value in (source_width, source_length, cascode_width, cascode_length):
        if value % tech.GRID:
            raise ValueError(f"{value} nm is off the grid")

    licon = tech.LICON
    pc_pad = licon + 2 * tech.POLY_LICON_ENCLOSURE_ONE
    edge_poly = half_space(tech.POLY_SPACE)

    # contacted source and drain ends of the diffusion
    contact_gap = snap_up(tech.LICON_GATE_SPACE)
    end_length = max(tech.DIFF_LICON_ENCLOSURE_ONE + licon + contact_gap, tech.DIFF_GATE_EXTENSION)

    # gate contacts sit left of the diffusion
    pc_left = edge_poly + tech.POLY_LICON_ENCLOSURE_ONE
    diff_left = pc_left + licon + tech.POLY_LICON_PDIFF_SPACE
    source_right = diff_left + source_width
    cascode_right = diff_left + cascode_width
    gate_right = source_right + tech.POLY_GATE_EXTENSION

    # dummy poly contacts sit right of the diffusion, on a local interconnect spine
    dummy_pc_left = source_right + tech.POLY_LICON_PDIFF_SPACE
    dummy_right = dummy_pc_left + licon + tech.POLY_LICON_ENCLOSURE

    # an n-well tap strip at the right edge, so that units in an array stay within the latch-up
    # distance of a tap and every unit has the same surroundings
    tap_left = max(dummy_pc_left + licon + tech.POLY_LICON_DIFF_SPACE, dummy_right + tech.POLY_DIFF_SPACE)
    tap_right = tap_left + TAP_WIDTH
    width = tap_right + max(tech.POLY_DIFF_SPACE - edge_poly,
                            tech.POLY_LICON_DIFF_SPACE - (edge_poly + tech.POLY_LICON_ENCLOSURE_ONE))

    # rows from the bottom: dummy poly, source contact, source gate, step, cascode gate, drain contact, dummy poly
    dummy_bottom = Box(edge_poly, edge_poly, dummy_right, edge_poly + pc_pad)
    diff_bottom = dummy_bottom.y2 + tech.POLY_DIFF_SPACE
    source_gate_y = diff_bottom + end_length
    source_gate_top = source_gate_y + source_length

    # the wide part of the diffusion ends past the source gate, and the lvt gate keeps its distance
    diff_step = source_gate_top + tech.DIFF_GATE_EXTENSION
    cascode_gate_y = max(source_gate_top + snap_up(tech.LVT_GATE_SPACE_SD),
                         diff_step + tech.DIFF_GATE_EXTENSION)
    cascode_gate_top = cascode_gate_y + cascode_length

    source_gate = Box(edge_poly, source_gate_y, gate_right, source_gate_top)
    cascode_gate = Box(edge_poly, cascode_gate_y, cascode_right + tech.POLY_GATE_EXTENSION,
                       cascode_gate_top)

    def gate_contact(gate):
        bottom = snap_up((gate.y1 + gate.y2 - licon) // 2)
        return Box(pc_left, bottom, pc_left + licon, bottom + licon)

    def dummy_contact(dummy):
        return Box(dummy_pc_left, dummy.y1 + tech.POLY_LICON_ENCLOSURE_ONE, dummy_pc_left + licon,
                   dummy.y1 + tech.POLY_LICON_ENCLOSURE_ONE + licon)

    source_gate_contact = gate_contact(source_gate)
    cascode_gate_contact = gate_contact(cascode_gate)

    # metal1 straps run across the whole unit so that units abut into rows
    enclosure = tech.DIFF_LICON_ENCLOSURE_ONE
    source_contact = Box(diff_left + enclosure, diff_bottom + enclosure,
                         source_right - enclosure, diff_bottom + enclosure + licon)
    vdda_top = source_contact.y2 + tech.MET1_MCON_ENCLOSURE
    vdda_strap = Box(0, vdda_top - VDDA_STRAP_WIDTH, width, vdda_top)
    vbp_bottom = max(snap_up((source_gate_contact.y1 + source_gate_contact.y2 - STRAP_WIDTH) // 2),
                     vdda_strap.y2 + tech.MET1_SPACE)
    vbp_strap = Box(0, vbp_bottom, width, vbp_bottom + STRAP_WIDTH)
    vbc_strap = Box(0, cascode_gate_contact.y1 - tech.MET1_MCON_ENCLOSURE, width,
                    cascode_gate_contact.y2 + tech.MET1_MCON_ENCLOSURE)
    if (vbp_strap.y1 > source_gate_contact.y1 - tech.MET1_MCON_ENCLOSURE
            or vbp_strap.y2 < source_gate_contact.y2 + tech.MET1_MCON_ENCLOSURE
            or vbc_strap.y1 - vbp_strap.y2 < tech.MET1_SPACE):
        raise ValueError("gates too short for their metal1 straps")

    # the drain contact moves up where a short cascode leaves no room for the drain bar
    drain_contact_y = max(cascode_gate_top + contact_gap,
                          vbc_strap.y2 + tech.MET1_SPACE + tech.MET1_MCON_ENCLOSURE)
    drain_contact = Box(diff_left + enclosure, drain_contact_y,
                        cascode_right - enclosure, drain_contact_y + licon)
    diff_top = drain_contact.y2 + enclosure
    dummy_top = Box(edge_poly, diff_top + tech.POLY_DIFF_SPACE, dummy_right,
                    diff_top + tech.POLY_DIFF_SPACE + pc_pad)
    height = dummy_top.y2 + edge_poly
    tap = Box(tap_left, 0, tap_right, height)
    tap_contact = Box(tap_left + tech.TAP_LICON_ENCLOSURE_ONE, tech.TAP_LICON_ENCLOSURE_ONE,
                      tap_right - tech.TAP_LICON_ENCLOSURE_ONE, height - tech.TAP_LICON_ENCLOSURE_ONE)

    # the node between the gates is contacted in every unit, so that a dummy can tie it to VDDA
    middle_contact = Box(diff_left + enclosure, source_gate_top + contact_gap,
                         cascode_right - enclosure, source_gate_top + contact_gap + licon)
    if middle_contact.y2 + contact_gap > cascode_gate_y:
        raise ValueError("no room for the contact between the gates")

    # drain bar, tall enough for a via1 anywhere along it
    edge_m1 = half_space(tech.MET1_SPACE)
    drain_bottom = max(vbc_strap.y2 + tech.MET1_SPACE, drain_contact.y1 - tech.MET1_MCON_ENCLOSURE_ONE)
    drain_strap = Box(edge_m1, drain_bottom, width - edge_m1,
                      drain_bottom + tech.VIA1_SIZE + 2 * tech.MET1_VIA1_ENCLOSURE_ONE)
    if drain_strap.y1 > drain_contact.y1 - tech.MET1_MCON_ENCLOSURE:
        raise ValueError("drain bar does not cover the drain contact")
    if drain_strap.y2 > height - edge_m1:
        raise ValueError("drain bar runs out of the unit")

    # spacing to the next unit and to the well edge
    if diff_left + width - source_right < tech.DIFF_SPACE:
        raise ValueError("diffusions of abutting units are too close")
    if min(diff_left, diff_bottom, width - source_right, height - diff_top) < tech.NWELL_PDIFF_ENCLOSURE:
        raise ValueError("the unit's n-well does not enclose its diffusion")
    if (source_contact.x1 - tech.LI_LICON_ENCLOSURE_ONE - (pc_left + licon) < tech.LI_SPACE
            or dummy_pc_left - (cascode_right - enclosure + tech.LI_LICON_ENCLOSURE_ONE) < tech.LI_SPACE):
        raise ValueError("local interconnect of the contacts is too close")

    # metal2 drain tracks across the unit, one via1 wide
    pitch = tech.VIA1_SIZE + tech.MET2_SPACE
    first = drain_strap.x1 + tech.MET1_VIA1_ENCLOSURE_ONE
    count = (drain_strap.x2 - tech.MET1_VIA1_ENCLOSURE_ONE - first - tech.VIA1_SIZE) // pitch + 1
    tracks = tuple(first + index * pitch for index in range(count))

    return UnitPlan(
        width=width, height=height, diff_left=diff_left, source_right=source_right,
        cascode_right=cascode_right, diff_bottom=diff_bottom, diff_step=diff_step, diff_top=diff_top,
        source_contact=source_contact, middle_contact=middle_contact, drain_contact=drain_contact,
        source_gate=source_gate, cascode_gate=cascode_gate,
        source_gate_contact=source_gate_contact, cascode_gate_contact=cascode_gate_contact,
        dummy_bottom=dummy_bottom, dummy_top=dummy_top,
        dummy_bottom_contact=dummy_contact(dummy_bottom), dummy_top_contact=dummy_contact(dummy_top),
        tap=tap, tap_contact=tap_contact,
        vdda_strap=vdda_strap, vbp_strap=vbp_strap, vbc_strap=vbc_strap, drain_strap=drain_strap,
        tracks=tracks,
    )



def unit_source(dummy=False, source_width=SOURCE_WIDTH, source_length=SOURCE_LENGTH,
                cascode_width=CASCODE_WIDTH, cascode_length=CASCODE_LENGTH, track=None, cascode=True,
                tap=True):
    """A unit current source, or with cascode=False its source device alone in the same outline.

    Without the cascode the diffusion runs on to the drain contact, and the VBC strap passes over.
    With tap=False the n-well tap strip is left out, so that only a ring can tie the well.
    """
    if dummy and not cascode:
        raise ValueError("a dummy unit keeps its cascode")
    unit = plan(source_width, source_length, cascode_width, cascode_length)
    if track is None:
        track = len(unit.tracks) // 2
    if not 0 <= track < len(unit.tracks):
        raise ValueError(f"drain track {track} is not one of the {len(unit.tracks)} tracks")

    name = "unit_source_dummy" if dummy else "unit_source"
    if (source_width, source_length, cascode_width, cascode_length) != (
            SOURCE_WIDTH, SOURCE_LENGTH, CASCODE_WIDTH, CASCODE_LENGTH):
        name += "_w{}_l{}_cw{}_cl{}".format(source_width, source_length, cascode_width, cascode_length)
    if not cascode:
        name += "_copy"
    if not dummy and track != len(unit.tracks) // 2:
        name += f"_t{track}"
    if not tap:
        name += "_untapped"
    cell = Cell(name, outline=Box(0, 0, unit.width, unit.height))

    # well and diffusion
    cell.paint(tech.NWELL, 0, 0, unit.width, unit.height)
    cell.paint(tech.PDIFF, unit.diff_left, unit.diff_bottom, unit.source_right, unit.diff_step)
    cell.paint(tech.PDIFF, unit.diff_left, unit.diff_step, unit.cascode_right, unit.diff_top)
    if tap:
        cell.paint(tech.NTAP, unit.tap.x1, unit.tap.y1, unit.tap.x2, unit.tap.y2)

    # gates and dummy poly
    gates = (unit.source_gate, unit.cascode_gate) if cascode else (unit.source_gate,)
    for box in gates + (unit.dummy_bottom, unit.dummy_top):
        cell.paint(tech.POLY, box.x1, box.y1, box.x2, box.y2)
    gate = unit.source_gate
    cell.paint(tech.PFET_GATE, unit.diff_left, gate.y1, unit.source_right, gate.y2)
    if cascode:
        gate = unit.cascode_gate
        cell.paint(tech.PFET_LVT_GATE, unit.diff_left, gate.y1, unit.cascode_right, gate.y2)

    # contacts to diffusion and poly
    for box in (unit.source_contact, unit.middle_contact, unit.drain_contact):
        cell.paint(tech.PDIFF_CONTACT, box.x1, box.y1, box.x2, box.y2)
    if tap:
        contact = unit.tap_contact
        cell.paint(tech.NTAP_CONTACT, contact.x1, contact.y1, contact.x2, contact.y2)
    gate_contacts = (unit.source_gate_contact, unit.cascode_gate_contact)[:2 if cascode else 1]
    poly_contacts = gate_contacts + (unit.dummy_bottom_contact, unit.dummy_top_contact)
    for box in poly_contacts:
        cell.paint(tech.POLY_CONTACT, box.x1, box.y1, box.x2, box.y2)

    # local interconnect, with a VDDA spine right of the diffusion that ties the dummy poly to the source
    reach = tech.LI_LICON_ENCLOSURE_ONE
    spine = Box(unit.dummy_bottom_contact.x1, unit.dummy_bottom_contact.y1 - reach,
                unit.dummy_top_contact.x2, unit.dummy_top_contact.y2 + reach)
    source_li = li_around(unit.source_contact)
    source_li = Box(source_li.x1, source_li.y1, spine.x2, source_li.y2)
    middle_li = li_around(unit.middle_contact)
    drain_li = li_around(unit.drain_contact)
    if dummy:
        middle_li = Box(middle_li.x1, middle_li.y1, spine.x2, middle_li.y2)
        drain_li = Box(drain_li.x1, drain_li.y1, spine.x2, drain_li.y2)
    tap_li = (Box(unit.tap_contact.x1, 0, unit.tap_contact.x2, unit.height),) if tap else ()
    for box in (spine, source_li, middle_li, drain_li) + tap_li:
        cell.paint(tech.LI, box.x1, box.y1, box.x2, box.y2)
    if dummy:
        # gates tied to the source on a spine left of the diffusion
        contact = unit.source_gate_contact
        cell.paint(tech.LI, contact.x1, source_li.y1, contact.x2,
                   unit.cascode_gate_contact.y2 + reach)
        cell.paint(tech.LI, contact.x1, source_li.y1, source_li.x1, source_li.y2)
    else:
        for box in gate_contacts:
            cell.paint(tech.LI, box.x1, box.y1 - reach, box.x2, box.y2 + reach)

    # mcon to the straps, the tap's under the VDDA strap
    middle = (unit.vdda_strap.y1 + unit.vdda_strap.y2 - tech.MCON_SIZE) // 2 // tech.GRID * tech.GRID
    tap_mcon = Box(unit.tap_contact.x1, middle, unit.tap_contact.x2, middle + tech.MCON_SIZE)
    mcons = [unit.source_contact, unit.drain_contact] + ([tap_mcon] if tap else [])
    if not dummy:
        mcons += list(gate_contacts)
    for box in mcons:
        cell.paint(tech.MCON, box.x1, box.y1, box.x2, box.y2)

    # metal1 straps
    for box in (unit.vdda_strap, unit.vbp_strap, unit.vbc_strap, unit.drain_strap):
        cell.paint(tech.MET1, box.x1, box.y1, box.x2, box.y2)

    # drain via and metal2 landing on the chosen track
    if not dummy:
        x = unit.tracks[track]
        y = unit.drain_strap.y1 + tech.MET1_VIA1_ENCLOSURE_ONE
        cell.paint(tech.MET2, x, y - tech.MET2_VIA1_ENCLOSURE_ONE, x + tech.VIA1_SIZE,
                   y + tech.VIA1_SIZE + tech.MET2_VIA1_ENCLOSURE_ONE)
        cell.paint(tech.VIA1, x, y, x + tech.VIA1_SIZE, y + tech.VIA1_SIZE)

    strap_ports = [("VDDA", unit.vdda_strap)]
    if not dummy:
        strap_ports += [("VBP", unit.vbp_strap), ("VBC", unit.vbc_strap), ("OUT", unit.drain_strap)]
    for port_name, box in strap_ports:
        cell.port(port_name, tech.MET1, box)
    devices = ((tech.PFET, source_width, source_length), (tech.PFET_LVT, cascode_width, cascode_length))
    cell.info.update(plan=unit, track=track, dummy=dummy, devices=devices[:2 if cascode else 1])
    return cell
