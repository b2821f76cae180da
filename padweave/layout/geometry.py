from padweave.magic import Box
from padweave.tech import sky130 as tech


def half_space(space):
    return -(-space // (2 * tech.GRID)) * tech.GRID


def snap_up(value):
    return -(-value // tech.GRID) * tech.GRID


def li_around(contact):
    """Local interconnect over a contact strip, stretched along its length as li.5 asks."""
    reach = tech.LI_LICON_ENCLOSURE_ONE
    if contact.width >= contact.height:
        return Box(contact.x1 - reach, contact.y1, contact.x2 + reach, contact.y2)
    return Box(contact.x1, contact.y1 - reach, contact.x2, contact.y2 + reach)
