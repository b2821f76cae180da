"""Nets of dac8 that the sign-off benches may read, and the checks that hold the settle deck to
them.

The internal nets are named as in the schematic hierarchy of dac8, seen from the dac8 instance
of the testbenches. A net below a subcircuit of dac8 is written with its instance path, for
example ``xcore.CM1`` for a net CM1 inside an instance xcore of dac8.
"""

from pathlib import Path

from padweave import spice

CELL = "dac8"
INSTANCE = "xdac"
NETLIST = spice.NETLISTS / f"{CELL}.spice"

# nets of the testbenches on the ports of dac8
PORTS = ("D7", "D6", "D5", "D4", "D3", "D2", "D1", "D0", "CLK", "IREF", "OUTP", "OUTN", "VDDA",
         "VDDD")

# per channel, in the order of the switch row: the gate of the switch to OUTP, the gate of the
# switch to OUTN, and the common node of the pair
CHANNELS = {
    "M1": ("GPM1", "GNM1", "CM1"),
    "M2": ("GPM2", "GNM2", "CM2"),
    "M3": ("GPM3", "GNM3", "CM3"),
    "M4": ("GPM4", "GNM4", "CM4"),
    "M5": ("GPM5", "GNM5", "CM5"),
    "M6": ("GPM6", "GNM6", "CM6"),
    "M7": ("GPM7", "GNM7", "CM7"),
    "M8": ("GPM8", "GNM8", "CM8"),
    "M9": ("GPM9", "GNM9", "CM9"),
    "M10": ("GPM10", "GNM10", "CM10"),
    "M11": ("GPM11", "GNM11", "CM11"),
    "M12": ("GPM12", "GNM12", "CM12"),
    "M13": ("GPM13", "GNM13", "CM13"),
    "M14": ("GPM14", "GNM14", "CM14"),
    "M15": ("GPM15", "GNM15", "CM15"),
    "L3": ("GPL3", "GNL3", "CL3"),
    "L2": ("GPL2", "GNL2", "CL2"),
    "L1": ("GPL1", "GNL1", "CL1"),
    "L0": ("GPL0", "GNL0", "CL0"),
}

NETS = tuple(net for nets in CHANNELS.values() for net in nets)


def probe(net):
    """Voltage vector of an internal net of dac8 in a testbench."""
    return f"v({INSTANCE}.{net.lower()})"


def port(net):
    return f"v({net.lower()})"


def gate(channel, polarity):
    """Gate of the switch of a channel to OUTP (polarity p) or to OUTN (polarity n)."""
    positive, negative, _ = CHANNELS[channel]
    return probe({"p": positive, "n": negative}[polarity])


def common(channel):
    return probe(CHANNELS[channel][2])


# settle deck

# every line kind of the settle stimulus; any other line is refused, because a save or write
# that the check cannot read could bring back a vector that an extracted netlist lacks
SOURCES = ("v", "i")
COMMANDS = (".tran", ".options", ".control", ".endc", "set", "run", "save", "wrdata")


def _cards(text):
    """Lines of a SPICE text without comments, continuation lines joined, with their numbers."""
    cards = []
    for number, line in enumerate(text.splitlines(), start=1):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not cards:
                raise ValueError(f"line {number}: continuation without a line before it")
            cards[-1][1].append(stripped[1:])
        else:
            cards.append((number, [stripped]))
    return [(number, " ".join(parts)) for number, parts in cards]


def _refuse_vector(vector, nets, ports):
    vector = vector.lower()
    if vector in {port(net) for net in ports} | {probe(net) for net in nets}:
        return None
    if vector.startswith(f"v({INSTANCE}."):
        return f"{vector} is not in the list of nets of {CELL} (padweave.benches.nets)"
    return f"{vector} is neither a net on a port of {CELL} nor a listed net"


def check_deck(text, nets=NETS, ports=PORTS):
    """Refuse a settle stimulus that saves or writes a device vector, a net of dac8 outside
    the list, or anything else but a port; and one that saves no vector, in which case ngspice
    keeps every node."""
    saves = writes = 0
    for number, card in _cards(text):
        words = card.split()
        devices = [word for word in words if "@" in word]
        if devices:
            raise ValueError(f"settle deck line {number} names the device vector {devices[0]}, "
                             f"which an extracted netlist renumbers")
        keyword = words[0].lower()
        if keyword[0] in SOURCES:
            if len(words) < 4:
                raise ValueError(f"settle deck line {number}: source {words[0]} without nodes")
            outside = [node for node in words[1:3]
                       if node.lower() not in {net.lower() for net in ports} | {"0"}]
            if outside:
                raise ValueError(f"settle deck line {number}: source {words[0]} drives "
                                 f"{outside[0]}, which is not a net on a port of {CELL}")
            continue
        if keyword not in COMMANDS:
            raise ValueError(f"settle deck line {number}: {words[0]} is not a line the check "
                             f"reads")
        if keyword == "save":
            vectors = words[1:]
            saves += 1
        elif keyword == "wrdata":
            vectors = words[2:]
            writes += 1
        else:
            continue
        if not vectors:
            raise ValueError(f"settle deck line {number}: {words[0]} names no vector")
        for vector in vectors:
            reason = _refuse_vector(vector, nets, ports)
            if reason:
                raise ValueError(f"settle deck line {number}: {reason}")
    if not saves:
        raise ValueError("the settle deck has no save line, so ngspice would keep every node")
    if not writes:
        raise ValueError("the settle deck writes no table")


# netlist of dac8

def element_nodes(words):
    """Nodes and, for a subcircuit instance, the subcircuit of one element line."""
    letter = words[0][0].lower()
    if letter == "x":
        named = []
        for word in words[1:]:
            if "=" in word:
                break
            named.append(word)
        if len(named) < 2:
            raise ValueError(f"instance {words[0]} without nodes and subcircuit")
        return named[:-1], named[-1].lower()
    if letter == "m" and len(words) >= 6:
        return words[1:5], None
    if letter in "rcldvi" and len(words) >= 4:
        return words[1:3], None
    raise ValueError(f"{' '.join(words)[:60]!r} is not an element line the check reads")


def cell_nets(text, cell):
    """Nets of one subcircuit of a netlist, lower case, and its instances with their
    subcircuits."""
    ports, lines = spice.subcircuit(text, cell)
    nets = {port.lower() for port in ports}
    instances = {}
    for words in lines:
        nodes, subcircuit = element_nodes(words)
        nets.update(node.lower() for node in nodes)
        if subcircuit is not None:
            instances[words[0].lower()] = subcircuit
    return nets, instances


def has_net(text, cell, path):
    """Whether a net, written with the instance path below the cell, exists in the netlist."""
    *instances, net = path.lower().split(".")
    for instance in instances:
        _, children = cell_nets(text, cell)
        if instance not in children:
            return False
        cell = children[instance]
    return net in cell_nets(text, cell)[0]


def check_netlist(path=NETLIST, nets=NETS, cell=CELL):
    """Refuse a list that names a net the netlist of dac8 lacks."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"netlist {path}: missing")
    try:
        text = path.read_text()
    except UnicodeDecodeError:
        raise ValueError(f"netlist {path}: not text") from None
    try:
        missing = [net for net in nets if not has_net(text, cell, net)]
    except ValueError as error:
        raise ValueError(f"netlist {path}: {error}") from None
    if missing:
        raise ValueError(f"netlist {path}: .subckt {cell} lacks the listed nets "
                         f"{', '.join(missing)}")
