from dataclasses import dataclass

from padweave.layout.guard_ring import RING_WIDTH
from padweave.layout.mos_stack import PAD, columns, mos_stack
from padweave.magic import Box, Cell
from padweave.tech import sky130 as tech

# one channel of dac8 below its switch pair: 107.44 um of P+ ring over 19 channels, on the grid
CHANNEL_PITCH = 5650
COLUMN = columns(CHANNEL_PITCH // 2)

SUPPLIES = ("VDDD", "VSSD")

# a rail band holds a contacted tap strip under a metal1 rail, with the well margin either side
RAIL_MARGIN = tech.NWELL_NTAP_ENCLOSURE
RAIL_BAND = 2 * RAIL_MARGIN + RING_WIDTH

# a strip stub reaches this far past the end of its diffusion
STUB_OVERHANG = (PAD - tech.LICON) // 2 - tech.DIFF_LICON_ENCLOSURE_ONE

# diffusion gaps, the larger ones with room for a horizontal metal1 gate stub
STUB_ROOM = STUB_OVERHANG + 2 * tech.MET1_SPACE + PAD
GAP = tech.DIFF_SPACE
STUB_GAP = STUB_ROOM + STUB_OVERHANG
RAIL_GAP = max(tech.DIFF_SPACE, tech.MET1_SPACE + STUB_OVERHANG) - RAIL_MARGIN
RAIL_STUB_GAP = STUB_ROOM - RAIL_MARGIN
BOUNDARY_GAP = max(STUB_GAP, tech.NWELL_PDIFF_ENCLOSURE + tech.NDIFF_NWELL_SPACE)

# a band whose far diffusion would lie further than this from its rail's tap gets a second tap
# strip at the well boundary (LU.2.1 and LU.3 ask for a tap within 15 um, as Magic measures it)
TAP_REACH = 14000

VIA2_PAD = tech.VIA2_SIZE + 2 * tech.MET2_VIA2_ENCLOSURE_ONE
MET3_LINE = tech.VIA2_SIZE + 2 * tech.MET3_VIA2_ENCLOSURE


@dataclass(frozen=True)
class Device:
    name: str
    kind: str
    width: int
    length: int
    gate: str
    source: str
    drain: str


@dataclass(frozen=True)
class Half:
    """The devices of one column in one row, each list from its rail towards the middle."""

    pfets: tuple
    nfets: tuple


@dataclass(frozen=True)
class Row:
    left: Half
    right: Half
    # False: VSSD rail and nfets at the bottom, VDDD and pfets at the top
    flipped: bool


def mirror(box, width=CHANNEL_PITCH):
    return Box(width - box.x2, box.y1, width - box.x1, box.y2)


def track_box(index, y1, y2):
    x1, x2 = COLUMN.tracks[index]
    return Box(x1, y1, x2, y2)


def via1(shapes, box):
    shapes += [(tech.MET1, box), (tech.VIA1, box.grown(-tech.MET1_VIA1_ENCLOSURE_ONE)), (tech.MET2, box)]


class Column:
    """The shapes of one column in left-hand coordinates, and the points each track must reach."""

    def __init__(self, tracks):
        self.tracks = tracks
        self.shapes = []
        self.points = []
        self.devices = []

    def track(self, net):
        if net not in self.tracks:
            raise ValueError(f"net {net} has no track in its column")
        return self.tracks[net]

    def reach(self, net, group, y1, y2):
        self.points.append((self.track(net), net, group, y1, y2))


def stub_needs(order, tracks):
    """For each device from the bottom, whether it starts a run of one gate net and so needs a gate
    stub below it. Nets on track 0 take a via on the gate line instead."""
    needs = []
    for index, device in enumerate(order):
        starts = index == 0 or order[index - 1].gate != device.gate
        needs.append(starts and tracks.get(device.gate) != 0)
    return needs


def column_order(half, flipped):
    """Devices of a half from the bottom, and the index of the first one of the upper band."""
    lower, upper = (half.pfets, half.nfets) if flipped else (half.nfets, half.pfets)
    return list(lower) + list(reversed(upper)), len(lower)


def band_heights(half, flipped, tracks, stacks):
    order, split = column_order(half, flipped)
    needs = stub_needs(order, tracks)
    lower = upper = 0
    for index, device in enumerate(order):
        height = stacks[device.name].info["height"]
        if index < split:
            gap = (RAIL_STUB_GAP if needs[index] else RAIL_GAP) if index == 0 else (STUB_GAP if needs[index] else GAP)
            lower += gap + height
        else:
            gap = 0 if index == split else (STUB_GAP if needs[index] else GAP)
            upper += gap + height
    if split < len(order):
        upper += RAIL_GAP
    return lower, upper


def place_column(column, half, flipped, y0, boundary, top, stacks):
    """Devices of one half of a row, gate lines and stubs, and the points of their nets."""
    order, split = column_order(half, flipped)
    needs = stub_needs(order, column.tracks)
    lower_rail, upper_rail = (("VDDD", "VSSD") if flipped else ("VSSD", "VDDD"))

    # y of each device: the lower band up from its rail, the upper band down from its rail
    places = [None] * len(order)
    y = y0 + RAIL_BAND
    for index in range(split):
        gap = (RAIL_STUB_GAP if needs[index] else RAIL_GAP) if index == 0 else (STUB_GAP if needs[index] else GAP)
        places[index] = y + gap
        y = places[index] + stacks[order[index].name].info["height"]
    y = top - RAIL_BAND - RAIL_GAP
    for index in range(len(order) - 1, split - 1, -1):
        places[index] = y - stacks[order[index].name].info["height"]
        y = places[index] - (STUB_GAP if needs[index] else GAP)
    if split < len(order) and places[split] < boundary:
        raise ValueError("upper band runs into the lower one")

    rails = {lower_rail: (y0 + RAIL_BAND // 2), upper_rail: (top - RAIL_BAND // 2)}
    lines = []
    for index, (device, y) in enumerate(zip(order, places)):
        stack = stacks[device.name]
        for layer, box in stack.shapes():
            column.shapes.append((layer, box.moved(0, y)))
        column.devices.append((device, stack, y))
        rail = lower_rail if index < split else upper_rail
        nets = {"S": device.source, "D": device.drain}
        for role, stub in stack.info["strips"]:
            stub = stub.moved(0, y)
            net = nets[role]
            group = (net, rails[net]) if net in SUPPLIES else net
            if net in SUPPLIES and net != rail:
                raise ValueError(f"{device.name} has {net} in the band of {rail}")
            if column.track(net) == 0:
                raise ValueError(f"{net} reaches a strip of {device.name}, so it cannot take track 0")
            x1, x2 = COLUMN.tracks[column.track(net)]
            column.shapes.append((tech.MET1, Box(stub.x1, stub.y1, max(stub.x2, x2), stub.y2)))
            via1(column.shapes, Box(x1, stub.y1, x2, stub.y2))
            column.reach(net, group, stub.y1, stub.y2)

        line = stack.info["gate_line"].moved(0, y)
        if needs[index] or index == 0 or order[index - 1].gate != device.gate:
            lines.append([device.gate, line, index])
        else:
            lines[-1][1] = lines[-1][1].union(line)

        if needs[index]:
            diff_bottom = y
            stub_y2 = diff_bottom - STUB_OVERHANG - tech.MET1_SPACE
            x1, x2 = COLUMN.tracks[column.track(device.gate)]
            stub = Box(COLUMN.gate_line[0], stub_y2 - PAD, x2, stub_y2)
            column.shapes.append((tech.MET1, stub))
            via1(column.shapes, Box(x1, stub.y1, x2, stub.y2))
            column.reach(device.gate, device.gate, stub.y1, stub.y2)
            lines[-1][1] = lines[-1][1].union(Box(line.x1, stub.y1, line.x2, line.y1))
        elif column.tracks.get(device.gate) == 0 and (index == 0 or order[index - 1].gate != device.gate):
            contact = stack.info["gate_contacts"][0].moved(0, y)
            middle = (contact.y1 + contact.y2) // 2
            x1, x2 = COLUMN.tracks[0]
            pad = Box(x1, middle - PAD // 2, x2, middle - PAD // 2 + PAD)
            via1(column.shapes, pad)
            column.reach(device.gate, device.gate, pad.y1, pad.y2)

    for _, box, _ in lines:
        column.shapes.append((tech.MET1, box))

    # supply tracks end on their rails
    for net, middle in rails.items():
        if any(point[1] == net and point[2] == (net, middle) for point in column.points):
            x1, x2 = COLUMN.tracks[column.track(net)]
            pad = Box(x1, middle - PAD // 2, x2, middle - PAD // 2 + PAD)
            via1(column.shapes, pad)
            column.reach(net, (net, middle), pad.y1, pad.y2)
    return places


def rail(shapes, net, y1):
    """A tap strip across the cell under a metal1 rail, in a band from y1."""
    tap, contact = (tech.NTAP, tech.NTAP_CONTACT) if net == "VDDD" else (tech.PTAP, tech.PTAP_CONTACT)
    strip = Box(0, y1 + RAIL_MARGIN, CHANNEL_PITCH, y1 + RAIL_MARGIN + RING_WIDTH)
    inset = tech.TAP_LICON_ENCLOSURE_ONE
    cut = Box(inset, strip.y1 + inset, CHANNEL_PITCH - inset, strip.y2 - inset)
    shapes += [(tap, strip), (contact, cut), (tech.LI, strip), (tech.MCON, cut), (tech.MET1, strip)]
    if net == "VDDD":
        shapes.append((tech.NWELL, Box(0, y1, CHANNEL_PITCH, y1 + RAIL_BAND)))
    return strip


def boundary_tap(shared, columns, y1, group):
    """A p+ tap strip across the cell in local interconnect, tied to the VSSD track of each column."""
    strip = Box(0, y1, CHANNEL_PITCH, y1 + RING_WIDTH)
    inset = tech.TAP_LICON_ENCLOSURE_ONE
    cut = Box(inset, strip.y1 + inset, CHANNEL_PITCH - inset, strip.y2 - inset)
    shared += [(tech.PTAP, strip), (tech.PTAP_CONTACT, cut), (tech.LI, strip)]
    middle = (strip.y1 + strip.y2) // 2
    for column in columns.values():
        x1, x2 = COLUMN.tracks[column.track("VSSD")]
        pad = Box(x1, middle - PAD // 2, x2, middle - PAD // 2 + PAD)
        half = (x1 + x2) // 2 - tech.MCON_SIZE // 2 // tech.GRID * tech.GRID
        column.shapes.append((tech.MCON, Box(half, cut.y1, half + tech.MCON_SIZE, cut.y2)))
        via1(column.shapes, pad)
        column.reach("VSSD", group, pad.y1, pad.y2)


def segments(points):
    """One metal2 span per track and group, checked against the other spans on its track."""
    spans = {}
    for track, net, group, y1, y2 in points:
        key = (track, group)
        low, high, _ = spans.get(key, (y1, y2, net))
        spans[key] = (min(low, y1), max(high, y2), net)
    by_track = {}
    for (track, group), (y1, y2, net) in spans.items():
        by_track.setdefault(track, []).append((y1, y2, net, group))
    for track, found in by_track.items():
        found.sort()
        for (y1, y2, net, _), (next_y1, _, next_net, _) in zip(found, found[1:]):
            if next_y1 - y2 < tech.MET2_SPACE:
                raise ValueError(f"nets {net} and {next_net} meet on track {track}")
    return by_track


def jump_place(spans, taken, low, high):
    """The lowest y for a via2 pad within low..high clear of every pad in spans and of other met3."""
    y = low
    while y + VIA2_PAD <= high:
        pad = (y, y + VIA2_PAD)
        line = (y + tech.MET2_VIA2_ENCLOSURE_ONE - tech.MET3_VIA2_ENCLOSURE,
                y + tech.MET2_VIA2_ENCLOSURE_ONE - tech.MET3_VIA2_ENCLOSURE + MET3_LINE)
        clear = all(pad[1] + tech.MET2_SPACE <= y1 or y2 + tech.MET2_SPACE <= pad[0] for y1, y2 in spans)
        apart = all(line[1] + tech.MET3_SPACE <= y1 or y2 + tech.MET3_SPACE <= line[0] for y1, y2 in taken)
        if clear and apart:
            return y, line
        y += tech.GRID
    raise ValueError("no room for a met3 jump")


def device_rows(name, rows, tracks, ports):
    """Rows of devices in two mirrored columns of one channel's width, stacked from the bottom.

    tracks maps "left" and "right" to {net: track index}. ports gives (net, side, edge) for each
    port, which its track carries to the top or bottom edge on metal2. Nets on tracks of both
    columns are joined across on metal3. VDDD and VSSD run as metal1 rails across the cell.
    """
    stacks = {}
    for row in rows:
        for half in (row.left, row.right):
            for device in half.pfets + half.nfets:
                if device.name in stacks:
                    raise ValueError(f"device {device.name} given twice")
                if (device.kind == "pfet") != (device in half.pfets):
                    raise ValueError(f"{device.name} is a {device.kind} in the wrong band")
                stacks[device.name] = mos_stack(device.kind, device.width, device.length, COLUMN)

    columns = {"left": Column(tracks["left"]), "right": Column(tracks["right"])}
    shared = []
    rails = []
    y0 = 0
    for index, row in enumerate(rows):
        if index and row.flipped == rows[index - 1].flipped:
            raise ValueError("neighbouring rows must be flipped against each other to share a rail")
        heights = {side: band_heights(getattr(row, side), row.flipped, tracks[side], stacks)
                   for side in ("left", "right")}
        lower = max(height[0] for height in heights.values())
        upper = max(height[1] for height in heights.values())
        lower_net, upper_net = ("VDDD", "VSSD") if row.flipped else ("VSSD", "VDDD")
        lower_top = y0 + RAIL_BAND + lower
        nfets = upper if row.flipped else lower
        pfets = lower if row.flipped else upper
        if RAIL_BAND + pfets > TAP_REACH:
            raise ValueError("the pfet band is too tall for the taps of its rail")

        # well edge, and a p+ tap strip between it and the nfets of a tall band
        tap = None
        if row.flipped:
            well_edge = lower_top + tech.NWELL_PDIFF_ENCLOSURE
            boundary = lower_top + BOUNDARY_GAP
            if RAIL_BAND + nfets > TAP_REACH:
                tap = well_edge + tech.PTAP_NWELL_SPACE
                boundary = max(boundary, tap + RING_WIDTH + tech.DIFF_SPACE)
        else:
            well_edge = lower_top + tech.NDIFF_NWELL_SPACE
            if RAIL_BAND + nfets > TAP_REACH:
                tap = lower_top + tech.DIFF_SPACE
                well_edge = tap + RING_WIDTH + tech.PTAP_NWELL_SPACE
            boundary = max(lower_top + BOUNDARY_GAP, well_edge + tech.NWELL_PDIFF_ENCLOSURE)
        top = boundary + upper + RAIL_BAND
        for side in ("left", "right"):
            place_column(columns[side], getattr(row, side), row.flipped, y0, boundary, top, stacks)

        rails.append((lower_net, rail(shared, lower_net, y0)))
        rails.append((upper_net, rail(shared, upper_net, top - RAIL_BAND)))
        well = Box(0, y0, CHANNEL_PITCH, well_edge) if row.flipped else Box(0, well_edge, CHANNEL_PITCH, top)
        shared.append((tech.NWELL, well))
        if tap is not None:
            group = ("VSSD", (top - RAIL_BAND // 2) if row.flipped else (y0 + RAIL_BAND // 2))
            boundary_tap(shared, columns, tap, group)
        y0 = top - RAIL_BAND
    height = y0 + RAIL_BAND

    # ports run to their edge
    for net, side, edge in ports:
        y1, y2 = (height - PAD, height) if edge == "top" else (0, PAD)
        columns[side].reach(net, net, y1, y2)

    # nets in both columns are joined on metal3
    spans = {side: segments(column.points) for side, column in columns.items()}
    crossing = sorted((set(tracks["left"]) & set(tracks["right"])) - set(SUPPLIES))
    taken = []
    for net in crossing:
        found = {}
        for side in ("left", "right"):
            track = tracks[side][net]
            found[side] = [(y1, y2) for y1, y2, span_net, _ in spans[side][track] if span_net == net]
            if len(found[side]) != 1:
                raise ValueError(f"{net} has no single span in the {side} column")
        low = max(found["left"][0][0], found["right"][0][0])
        high = min(found["left"][0][1], found["right"][0][1])
        vias = {side: [point[3:] for point in columns[side].points if point[0] == tracks[side][net]]
                for side in columns}
        y, line = jump_place(vias["left"] + vias["right"], taken, low, high)
        taken.append(line)
        left = track_box(tracks["left"][net], y, y + VIA2_PAD)
        right = mirror(track_box(tracks["right"][net], y, y + VIA2_PAD))
        for box in (left, right):
            cut = Box(box.x1 + (box.width - tech.VIA2_SIZE) // 2, y + tech.MET2_VIA2_ENCLOSURE_ONE,
                      box.x1 + (box.width - tech.VIA2_SIZE) // 2 + tech.VIA2_SIZE,
                      y + tech.MET2_VIA2_ENCLOSURE_ONE + tech.VIA2_SIZE)
            shared += [(tech.VIA2, cut)]
        shared.append((tech.MET3, Box(left.x1 + (left.width - MET3_LINE) // 2, line[0],
                                      right.x2 - (right.width - MET3_LINE) // 2, line[1])))

    # metal2 spans
    for side, column in columns.items():
        for track, found in spans[side].items():
            for y1, y2, _, _ in found:
                column.shapes.append((tech.MET2, track_box(track, y1, y2)))

    cell = Cell(name, outline=Box(0, 0, CHANNEL_PITCH, height))
    for layer, box in columns["left"].shapes:
        cell.paint(layer, box.x1, box.y1, box.x2, box.y2)
    for layer, box in columns["right"].shapes:
        box = mirror(box)
        cell.paint(layer, box.x1, box.y1, box.x2, box.y2)
    for layer, box in shared:
        cell.paint(layer, box.x1, box.y1, box.x2, box.y2)

    for net, side, edge in ports:
        box = track_box(tracks[side][net], height - PAD if edge == "top" else 0, height if edge == "top" else PAD)
        cell.port(net, tech.MET2, box if side == "left" else mirror(box))
    for net in SUPPLIES:
        strip = next(box for rail_net, box in rails if rail_net == net)
        cell.port(net, tech.MET1, Box(0, strip.y1, RING_WIDTH, strip.y2))

    devices = [(side, device, stack, y) for side, column in columns.items() for device, stack, y in column.devices]
    cell.info.update(devices=devices, rails=rails, tracks=tracks, column=COLUMN)
    return cell
