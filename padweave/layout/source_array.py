from padweave.layout.array import ARRAY_GAP, ring_pair, strap_ports, strap_rows
from padweave.layout.unit_source import unit_source
from padweave.magic import Box, Cell
from padweave.tech import sky130 as tech

# placement of the 16 x 16 core, top row first as the layout shows it. Letters are the 15 MSB
# sources, digits the binary sources of that many units, and "." the dummy of the core. Every
# MSB source has 4 units in each quadrant, mirrored about both axes through the centre. In the
# lower left quadrant its units were dealt by distance from the centre in serpentine order
# (A to O, O to A, ...), so that each source has near and far units.
CORE = (
    "ACGLMJDBBDJMLGCA",
    "BEKLF8BDDB8FLKEB",
    "DIOEAFIKKIFAEOID",
    "FOI4GNOMMONG4IOF",
    "HNCELNJHHJNLECNH",
    "JK8HOIFDDFIOH8KJ",
    "MHAJLGCAACGLJAHM",
    "NGCMKEB2.BEKMCGN",
    "NGCMKEB12BEKMCGN",
    "MHAJLGCAACGLJAHM",
    "JK8HOIFDDFIOH8KJ",
    "HNCELNJHHJNLECNH",
    "FOI4GNOMMONG4IOF",
    "DIOEAFIKKIFAEOID",
    "BEKLF8BDDB8FLKEB",
    "ACGLMJDBBDJMLGCA",
)

# the MSB source that thermometer line k turns on is the k-th letter. A linear gradient moves
# no MSB source, because each is symmetric about the centre, so the order is chosen against the
# quadratic gradient: each next source keeps the running sum of the quadratic errors nearest zero
THERMOMETER_ORDER = "GEFMDNHCLIBOKAJ"

BINARY = {"8": "L3", "4": "L2", "2": "L1", "1": "L0"}
DUMMY = "."

# channels from left to right along the switch row, and so along the top edge of the array
SWITCH_ROW = tuple(f"M{index}" for index in range(1, 16)) + ("L3", "L2", "L1", "L0")

SIZE = 16

# the channel area above the p+ ring
CHANNEL_GAP = 500


def channel_of(symbol):
    if symbol == DUMMY:
        return None
    if symbol in BINARY:
        return BINARY[symbol]
    if symbol in THERMOMETER_ORDER:
        return f"M{THERMOMETER_ORDER.index(symbol) + 1}"
    raise ValueError(f"unknown symbol {symbol!r} in the placement map")


def placement(core=CORE):
    """Core places (row, column), counted from the lower left, of each channel's units."""
    if len(core) != SIZE or any(len(line) != SIZE for line in core):
        raise ValueError(f"the placement map is not {SIZE} x {SIZE}")
    places = {name: [] for name in SWITCH_ROW}
    for line_index, line in enumerate(core):
        row = SIZE - 1 - line_index
        for column, symbol in enumerate(line):
            name = channel_of(symbol)
            if name is not None:
                places[name].append((row, column))
    return places


def drain_tracks(places, track_count):
    """Track of each channel in each core column: the channels of a column take the lowest
    tracks in switch-row order."""
    columns = {}
    for name, spots in places.items():
        for _, column in spots:
            columns.setdefault(column, set()).add(name)
    tracks = {}
    for column, names in columns.items():
        if len(names) > track_count:
            raise ValueError(f"core column {column} needs {len(names)} drain lines, the unit has {track_count}")
        for track, name in enumerate(sorted(names, key=SWITCH_ROW.index)):
            tracks[name, column] = track
    return tracks


def riser_columns(plan, tracks, columns, left, pitch):
    """x of each channel's riser: a track that no drain line of its column uses, nearest the
    channel's place at the given pitch, rising from left to right."""
    used = {(column + 1, track) for (_, column), track in tracks.items()}
    free = sorted(column * plan.width + plan.tracks[track]
                  for column in range(columns) for track in range(len(plan.tracks))
                  if (column, track) not in used)
    chosen = []
    for index, _ in enumerate(SWITCH_ROW):
        target = left + pitch * index + pitch // 2
        floor = chosen[-1] + tech.VIA1_SIZE + tech.MET2_SPACE if chosen else None
        candidates = [x for x in free if floor is None or x >= floor]
        if not candidates:
            raise ValueError("no free track left for the drain risers")
        chosen.append(min(candidates, key=lambda x: (abs(x - target), x)))
    return chosen


def source_array(core=CORE):
    places = placement(core)
    dummy = unit_source(dummy=True)
    plan = dummy.info["plan"]
    tracks = drain_tracks(places, len(plan.tracks))
    live = {track: unit_source(track=track) for track in set(tracks.values())}
    rows = columns = SIZE + 2
    array = Box(0, 0, columns * plan.width, rows * plan.height)

    # core, and a ring of dummy units around it
    cell = Cell("source_array")
    owner = {spot: name for name, spots in places.items() for spot in spots}
    for row in range(rows):
        for column in range(columns):
            name = owner.get((row - 1, column - 1))
            unit = dummy if name is None else live[tracks[name, column - 1]]
            cell.place(unit, column * plan.width, row * plan.height)

    inner = array.grown(ARRAY_GAP)
    n_outer, p_outer = ring_pair(cell, inner)
    exits = strap_rows(cell, plan, rows, array, inner, p_outer)

    # one met1 bus per channel above the p+ ring
    via = tech.VIA1_SIZE
    enclosure = tech.MET1_VIA1_ENCLOSURE_ONE
    bus_width = via + 2 * enclosure
    bus_pitch = bus_width + tech.MET1_SPACE
    bus_y = {name: p_outer.y2 + CHANNEL_GAP + index * bus_pitch for index, name in enumerate(SWITCH_ROW)}
    top = p_outer.y2 + CHANNEL_GAP + len(SWITCH_ROW) * bus_pitch - tech.MET1_SPACE + CHANNEL_GAP

    # drain lines on met2 from the lowest unit of a channel in each column up to its bus
    reach = {}
    for name, spots in places.items():
        lowest = {}
        for row, column in spots:
            lowest[column] = min(row, lowest.get(column, row))
        for column, row in lowest.items():
            x = (column + 1) * plan.width + plan.tracks[tracks[name, column]]
            start = (row + 1) * plan.height + plan.drain_strap.y1
            end = bus_y[name] + bus_width
            cell.paint(tech.MET2, x, start, x + via, end)
            cell.paint(tech.VIA1, x, bus_y[name] + enclosure, x + via, bus_y[name] + enclosure + via)
            reach.setdefault(name, []).append(x)

    # risers from each bus to the top edge, at the channel pitch
    pitch = p_outer.width // len(SWITCH_ROW) // tech.GRID * tech.GRID
    risers = riser_columns(plan, tracks, columns, p_outer.x1 - array.x1, pitch)
    for name, x in zip(SWITCH_ROW, risers):
        cell.paint(tech.MET2, x, bus_y[name], x + via, top)
        cell.paint(tech.VIA1, x, bus_y[name] + enclosure, x + via, bus_y[name] + enclosure + via)
        xs = reach[name] + [x]
        cell.paint(tech.MET1, min(xs) - enclosure, bus_y[name], max(xs) + via + enclosure,
                   bus_y[name] + bus_width)

    cell.outline = Box(p_outer.x1, p_outer.y1, p_outer.x2, top)
    strap_ports(cell, n_outer, p_outer, exits)
    for name, x in zip(SWITCH_ROW, risers):
        cell.port(name, tech.MET2, Box(x, top - via, x + via, top))
    cell.info.update(array=array, inner=inner, places=places, tracks=tracks, risers=dict(zip(SWITCH_ROW, risers)),
                     pitch=pitch, unit=plan)
    return cell
