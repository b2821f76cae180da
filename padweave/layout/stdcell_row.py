import os
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

from padweave.layout.deep_nwell import deep_nwell
from padweave.layout.guard_ring import RING_WIDTH
from padweave.magic import Box, Cell
from padweave.tech import sky130 as tech

POWER_PINS = ("VPWR", "VPB")
GROUND_PINS = ("VGND", "VNB")

# signal pins: an mcon on the pin's li, a via1 above it and a met2 stub down to the channel
STUB_PITCH = tech.VIA1_SIZE // 2 + tech.MET2_SPACE + tech.VIA2_SIZE // 2
PAD_HEIGHT = tech.VIA1_SIZE + 2 * tech.MET1_VIA1_ENCLOSURE_ONE

# met3 tracks below the row, one per routed net
TRACK_WIDTH = tech.VIA2_SIZE + 2 * tech.MET3_VIA2_ENCLOSURE
TRACK_PITCH = TRACK_WIDTH + tech.MET3_SPACE

# isolated p-well around the row, inside the n-well ring of the deep n-well
WELL_MARGIN = 1000
CHANNEL_GAP = 500


class RowError(ValueError):
    pass


@dataclass(frozen=True)
class KitCell:
    name: str
    width: int
    height: int
    pins: dict
    directions: dict
    order: tuple


@dataclass(frozen=True)
class Gate:
    name: str
    cell: str
    nets: dict


@dataclass(frozen=True)
class Netlist:
    name: str
    ports: tuple
    gates: tuple


def library_file(kind, suffix):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RowError("PDK_ROOT is not set")
    path = Path(root) / tech.KIT / "libs.ref" / tech.STDCELL_LIBRARY / kind / f"{tech.STDCELL_LIBRARY}.{suffix}"
    if not path.is_file():
        raise RowError(f"the kit's {kind} file {path} is missing")
    return path


def nm(text):
    return round(float(text) * 1000)


def lef_macros(text):
    """Size, li pin rectangles and directions of every macro of a LEF file."""
    macros = {}
    macro = pin = layer = None
    for line in text.splitlines():
        words = line.replace(";", " ").split()
        if not words:
            continue
        if words[0] == "MACRO":
            macro = {"size": None, "pins": {}, "directions": {}}
            macros[words[1]] = macro
        elif macro is None:
            continue
        elif words[0] == "SIZE":
            macro["size"] = (nm(words[1]), nm(words[3]))
        elif words[0] == "PIN":
            pin = words[1]
            macro["pins"][pin] = []
        elif words[0] == "DIRECTION" and pin:
            macro["directions"][pin] = words[1]
        elif words[0] == "LAYER":
            layer = words[1]
        elif words[0] == "RECT" and pin and layer == "li1":
            x1, y1, x2, y2 = (nm(value) for value in words[1:5])
            macro["pins"][pin].append(Box(x1, y1, x2, y2))
        elif words[0] == "END" and len(words) > 1 and words[1] == pin:
            pin = None
        elif words[0] == "OBS":
            pin = None
    return macros


def subckt_pins(text):
    pins = {}
    for line in joined_lines(text):
        words = line.split()
        if words and words[0].lower() == ".subckt":
            pins[words[1]] = tuple(words[2:])
    return pins


@lru_cache(maxsize=1)
def kit_cells():
    macros = lef_macros(library_file("lef", "lef").read_text())
    orders = subckt_pins(library_file("spice", "spice").read_text())
    cells = {}
    for name, macro in macros.items():
        if name in orders and macro["size"]:
            width, height = macro["size"]
            cells[name] = KitCell(name, width, height, {pin: tuple(boxes) for pin, boxes in macro["pins"].items()},
                                  dict(macro["directions"]), orders[name])
    return cells


def joined_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def read_netlist(path):
    """The first subcircuit of a SPICE netlist as written by xschem, checked against the kit."""
    path = Path(path)
    if not path.is_file():
        raise RowError(f"no netlist {path}")
    name = ports = None
    gates = []
    for line in joined_lines(path.read_text()):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and name is None:
            name, ports = words[1], tuple(words[2:])
        elif keyword == ".ends" and name is not None:
            break
        elif name is not None and keyword.startswith("x"):
            gates.append(gate_of(words))
        elif name is not None and not keyword.startswith("."):
            raise RowError(f"{path}: line {line!r} is not an instance of a standard cell")
    if name is None:
        raise RowError(f"{path} holds no subcircuit")
    netlist = Netlist(name, ports, tuple(gates))
    check_nets(netlist)
    return netlist


def gate_of(words):
    name, *nets, cell = words
    if any("=" in net for net in nets):
        raise RowError(f"instance {name} carries parameters, which a standard cell takes none of")
    known = kit_cells()
    if cell not in known:
        raise RowError(f"instance {name}: {cell} is not a cell of {tech.STDCELL_LIBRARY}")
    order = known[cell].order
    if len(nets) != len(order):
        raise RowError(f"instance {name} has {len(nets)} pins, {cell} has {len(order)} ({' '.join(order)})")
    return Gate(name, cell, dict(zip(order, nets)))


def supplies(netlist):
    powers = {gate.nets[pin] for gate in netlist.gates for pin in POWER_PINS if pin in gate.nets}
    grounds = {gate.nets[pin] for gate in netlist.gates for pin in GROUND_PINS if pin in gate.nets}
    if len(powers) != 1 or len(grounds) != 1:
        raise RowError(f"the row needs one power and one ground net, not {sorted(powers)} and {sorted(grounds)}")
    return powers.pop(), grounds.pop()


def signal_pins(netlist):
    """Each signal net with its (gate, pin) pairs."""
    power, ground = supplies(netlist)
    nets = {}
    for gate in netlist.gates:
        for pin, net in gate.nets.items():
            if net not in (power, ground):
                nets.setdefault(net, []).append((gate.name, pin))
    return nets


def check_nets(netlist):
    if not netlist.gates:
        raise RowError(f"{netlist.name} holds no standard cell")
    power, ground = supplies(netlist)
    nets = signal_pins(netlist)
    for net, pins in nets.items():
        if len(pins) == 1 and net not in netlist.ports:
            gate, pin = pins[0]
            raise RowError(f"net {net} has a single pin, {gate} {pin}")
    for port in netlist.ports:
        if port not in nets and port not in (power, ground):
            raise RowError(f"port {port} connects to no cell")


# placement

def placement(netlist, outputs, width=None):
    """Cells and taps from the left as (x, kit cell, gate or None). Gates that drive a port of
    outputs stand last in that order, the others before them in netlist order."""
    cells = kit_cells()
    driver = {}
    for gate in netlist.gates:
        for pin, net in gate.nets.items():
            if cells[gate.cell].directions.get(pin) == "OUTPUT" and net in outputs:
                driver[net] = gate
    missing = [net for net in outputs if net not in driver]
    if missing:
        raise RowError(f"no cell drives {', '.join(missing)}")
    last = [driver[net] for net in outputs]
    gates = [gate for gate in netlist.gates if gate not in last] + last

    tap = cells[tech.STDCELL_TAP]
    placed = [(0, tap, None)]
    x = last_tap = tap.width
    for gate in gates:
        cell = cells[gate.cell]
        if x + cell.width - last_tap > tech.STDCELL_TAP_DISTANCE:
            placed.append((x, tap, None))
            x += tap.width
            last_tap = x
        placed.append((x, cell, gate))
        x += cell.width
    placed.append((x, tap, None))
    x += tap.width

    if width is not None:
        if width < x or width % tech.STDCELL_SITE:
            raise RowError(f"a row of {width} nm cannot hold {x} nm of cells on whole sites")
        placed, x = fill(placed, x, width)
    return placed, x


def fill(placed, x, width):
    """Fill cells up to width, with a tap wherever the distance from the last one would grow too large."""
    cells = kit_cells()
    tap = cells[tech.STDCELL_TAP]
    last_tap = x
    while x < width:
        if x + tap.width - last_tap > tech.STDCELL_TAP_DISTANCE - tap.width or width - x == tap.width:
            placed.append((x, tap, None))
            x += tap.width
            last_tap = x
            continue
        room = min(width - x - tap.width, tech.STDCELL_TAP_DISTANCE - tap.width - (x - last_tap))
        piece = next(cells[name] for name in tech.STDCELL_FILLS if cells[name].width <= room)
        placed.append((x, piece, None))
        x += piece.width
    return placed, x


# pin access

def candidates(cell, pin, x):
    """Centres (x, y) of an mcon and via1 stack on a pin, clear of the rails."""
    half = tech.MCON_SIZE // 2 // tech.GRID * tech.GRID
    low = tech.STDCELL_RAIL + tech.MET1_SPACE + PAD_HEIGHT // 2
    high = cell.height - tech.STDCELL_RAIL - tech.MET1_SPACE - PAD_HEIGHT // 2
    found = []
    for box in cell.pins.get(pin, ()):
        y = min(max((box.y1 + box.y2) // 2 // tech.GRID * tech.GRID, low, box.y1 + half), high)
        if not box.y1 + half <= y <= box.y2 - half:
            continue
        for centre in range(box.x1 + half, box.x2 - half + 1, tech.GRID):
            found.append((x + centre, y))
    return sorted(found)


def assign_stubs(requests):
    """One x for each (key, candidates), at least STUB_PITCH apart, earliest deadline first."""
    chosen = {}
    previous = None
    for key, spots in sorted(requests, key=lambda item: (item[1][-1][0], item[1][0][0])):
        fits = [spot for spot in spots if previous is None or spot[0] >= previous + STUB_PITCH]
        if not fits:
            raise RowError(f"no room for the via of {key[0]} {key[1]}")
        chosen[key] = fits[0]
        previous = fits[0][0]
    return chosen


def free_positions(taken, start, stop, count):
    """count x positions from start on, STUB_PITCH from every taken position and each other."""
    found = []
    x = start
    while len(found) < count:
        if x > stop:
            raise RowError("no room left along the row for the port drops")
        if all(abs(x - other) >= STUB_PITCH for other in list(taken) + found):
            found.append(x)
            x += STUB_PITCH
        else:
            x += tech.GRID
    return found


# geometry

def via_stack(cell, x, y):
    """mcon, met1 pad and via1 centred on (x, y); returns the via1 box."""
    half = tech.MCON_SIZE // 2 // tech.GRID * tech.GRID
    cell.paint(tech.MCON, x - half, y - half, x - half + tech.MCON_SIZE, y - half + tech.MCON_SIZE)
    via = Box(x - tech.VIA1_SIZE // 2, y - tech.VIA1_SIZE // 2,
              x - tech.VIA1_SIZE // 2 + tech.VIA1_SIZE, y - tech.VIA1_SIZE // 2 + tech.VIA1_SIZE)
    cell.paint(tech.MET1, via.x1, via.y1 - tech.MET1_VIA1_ENCLOSURE_ONE, via.x2, via.y2 + tech.MET1_VIA1_ENCLOSURE_ONE)
    cell.paint(tech.VIA1, via.x1, via.y1, via.x2, via.y2)
    return via


def via2_on_track(cell, x, track):
    """A via2 centred on x in the middle of a track."""
    y = track.y1 + tech.MET3_VIA2_ENCLOSURE
    box = Box(x - tech.VIA2_SIZE // 2, y, x - tech.VIA2_SIZE // 2 + tech.VIA2_SIZE, y + tech.VIA2_SIZE)
    reach = tech.MET2_VIA2_ENCLOSURE_ONE
    cell.paint(tech.MET2, box.x1, box.y1 - reach, box.x2, box.y2 + reach)
    cell.paint(tech.VIA2, box.x1, box.y1, box.x2, box.y2)
    return box


def stdcell_row(netlist_path, outputs, name=None, width=None):
    """The cells of a netlist in one row in a deep n-well, wired on met2 and met3 below it, with
    every port at the bottom edge: the outputs in the given order, then the inputs and supplies."""
    netlist = read_netlist(netlist_path)
    power, ground = supplies(netlist)
    unknown = [net for net in outputs if net not in netlist.ports]
    if unknown:
        raise RowError(f"{', '.join(unknown)} are not ports of {netlist.name}")
    placed, row_width = placement(netlist, outputs, width)
    nets = signal_pins(netlist)

    cell = Cell(name or netlist.name)
    instances = {}
    for x, kit_cell, gate in placed:
        reference = Cell(kit_cell.name, outline=Box(0, 0, kit_cell.width, kit_cell.height), kit=True)
        cell.place(reference, x, 0)
        if gate is not None:
            instances[gate.name] = (x, kit_cell)

    # vias on every signal pin, each on an x of its own
    requests = []
    for net, pins in nets.items():
        for gate_name, pin in pins:
            x, kit_cell = instances[gate_name]
            spots = candidates(kit_cell, pin, x)
            if not spots:
                raise RowError(f"pin {pin} of {kit_cell.name} has no room for a via")
            requests.append(((gate_name, pin), spots))
    stubs = assign_stubs(requests)

    # deep n-well, its ring and the isolated p-well
    height = kit_cells()[tech.STDCELL_TAP].height
    hole = Box(-WELL_MARGIN, -WELL_MARGIN, row_width + WELL_MARGIN, height + tech.STDCELL_RAIL + WELL_MARGIN // 2)
    fill_from = tech.STDCELL_NWELL_BOTTOM
    outer, met1_ring, dnwell = deep_nwell(cell, hole, [Box(hole.x1, fill_from, hole.x2, hole.y2)])
    for x1, x2 in ((met1_ring.x1, 0), (row_width, met1_ring.x2)):
        cell.paint(tech.MET1, x1, height - tech.STDCELL_RAIL, x2, height + tech.STDCELL_RAIL)

    # one met3 track per net that is not a single output pin
    direct = [net for net in outputs if len(nets[net]) == 1]
    routed = [net for net in nets if net not in direct]
    top = outer.y1 - CHANNEL_GAP
    tracks = {net: Box(0, top - (index + 1) * TRACK_PITCH + tech.MET3_SPACE, tech.GRID, top - index * TRACK_PITCH)
              for index, net in enumerate(routed)}
    bottom = top - len(routed) * TRACK_PITCH + tech.MET3_SPACE - CHANNEL_GAP

    # stubs down from the pins to their track, or to the bottom edge for a single output pin
    ends = {}
    reach = {net: [] for net in routed}
    net_of = {pin: net for net, pins in nets.items() for pin in pins}
    for (gate_name, pin), (x, y) in stubs.items():
        net = net_of[gate_name, pin]
        via = via_stack(cell, x, y)
        if net in tracks:
            landing = via2_on_track(cell, x, tracks[net])
            low = landing.y1 - tech.MET2_VIA2_ENCLOSURE_ONE
            reach[net].append(x)
        else:
            low = bottom
            ends[net] = Box(via.x1, bottom, via.x2, bottom + tech.VIA1_SIZE)
        cell.paint(tech.MET2, via.x1, low, via.x2, via.y2 + tech.MET2_VIA1_ENCLOSURE_ONE)

    # drops from the tracks of the other ports, then the supplies, to the bottom edge
    dropped = [net for net in routed if net in netlist.ports]
    taken = [x for x, _ in stubs.values()]
    positions = free_positions(taken, tech.VIA1_SIZE, row_width - tech.VIA1_SIZE, len(dropped) + 2)
    half = tech.VIA1_SIZE // 2
    for net, x in zip(dropped, positions):
        landing = via2_on_track(cell, x, tracks[net])
        reach[net].append(x)
        cell.paint(tech.MET2, x - half, bottom, x + half, landing.y2 + tech.MET2_VIA2_ENCLOSURE_ONE)
        ends[net] = Box(x - half, bottom, x + half, bottom + tech.VIA1_SIZE)
    ring_middle = met1_ring.y1 + RING_WIDTH // 2 // tech.GRID * tech.GRID
    for net, x, y in ((ground, positions[-2], 0), (power, positions[-1], ring_middle)):
        via = Box(x - half, y - half, x + half, y + half)
        cell.paint(tech.VIA1, via.x1, via.y1, via.x2, via.y2)
        cell.paint(tech.MET2, via.x1, bottom, via.x2, via.y2 + tech.MET2_VIA1_ENCLOSURE_ONE)
        ends[net] = Box(via.x1, bottom, via.x2, bottom + tech.VIA1_SIZE)

    # the tracks span their vias
    for net, track in tracks.items():
        xs = reach[net]
        cell.paint(tech.MET3, min(xs) - TRACK_WIDTH // 2, track.y1, max(xs) + TRACK_WIDTH // 2, track.y2)

    cell.outline = Box(outer.x1, bottom, outer.x2, outer.y2)
    for net in list(outputs) + [port for port in netlist.ports if port not in outputs]:
        cell.port(net, tech.MET2, ends[net])
    cell.info.update(netlist=netlist, placed=placed, row_width=row_width, dnwell=dnwell, outer=outer,
                     stubs=stubs, tracks=tracks)
    return cell
