from padweave.layout.device_rows import Device, Half, Row, device_rows
from padweave.sizing.driver import LATCH, LATCH_NMOS_LENGTH, LATCH_PMOS_LENGTH

# the instances of the latch schematic as (name, role, gate, source, drain), pfet and nfet of
# each role in turn
INVERTERS = [
    ("M1", "M2", "clock", "CLK", "CLKB"),
    ("M3", "M4", "input", "D", "DB"),
    ("M5", "M6", "input", "DB", "DD"),
    ("M9", "M10", "store", "SA", "OA"),
    ("M11", "M12", "keeper", "OA", "FA"),
    ("M15", "M16", "buffer", "OA", "PA"),
    ("M17", "M18", "output", "PA", "Q"),
    ("M21", "M22", "store", "SB", "OB"),
    ("M23", "M24", "keeper", "OB", "FB"),
    ("M27", "M28", "buffer", "OB", "PB"),
    ("M29", "M30", "output", "PB", "QB"),
]
# transmission gates as (pfet, nfet, pfet gate, nfet gate, one side, other side)
GATES = [
    ("M7", "M8", "CLK", "CLKB", "SA", "DB"),
    ("M13", "M14", "CLKB", "CLK", "SA", "FA"),
    ("M19", "M20", "CLK", "CLKB", "SB", "DD"),
    ("M25", "M26", "CLKB", "CLK", "SB", "FB"),
]

# rows from the bottom, each column's pfets and nfets from their rails: the output stages next
# to the driver, the store and keeper loops, then the inputs and clock under the top edge
ROWS = [
    (True, {"left": (("M29", "M27"), ("M30", "M28")), "right": (("M17", "M15"), ("M18", "M16"))}),
    (False, {"left": (("M21", "M23", "M25"), ("M22", "M24", "M26")),
             "right": (("M9", "M11", "M13"), ("M10", "M12", "M14"))}),
    (True, {"left": (("M5", "M19"), ("M6", "M20")), "right": (("M3", "M1", "M7"), ("M4", "M2", "M8"))}),
]

# nets that share a track lie in different rows
TRACKS = {
    "left": {"CLK": 0, "QB": 1, "FB": 1, "DB": 1, "PB": 2, "SB": 2, "OB": 3, "DD": 3, "CLKB": 4,
             "VDDD": 5, "VSSD": 5},
    "right": {"CLK": 0, "Q": 1, "FA": 1, "D": 1, "PA": 2, "SA": 2, "OA": 3, "DB": 3, "CLKB": 4,
              "VDDD": 5, "VSSD": 5},
}
PORTS = [("D", "right", "top"), ("CLK", "right", "top"), ("Q", "right", "bottom"), ("QB", "left", "bottom")]


def nm(value):
    return round(value * 1000)


def devices():
    """Every device of the latch by instance name."""
    found = {}
    for pfet, nfet, role, gate, drain in INVERTERS:
        nmos, pmos = LATCH[role]
        found[pfet] = Device(pfet, "pfet", nm(pmos), nm(LATCH_PMOS_LENGTH), gate, "VDDD", drain)
        found[nfet] = Device(nfet, "nfet", nm(nmos), nm(LATCH_NMOS_LENGTH), gate, "VSSD", drain)
    nmos, pmos = LATCH["gate"]
    for pfet, nfet, pfet_gate, nfet_gate, one, other in GATES:
        found[pfet] = Device(pfet, "pfet", nm(pmos), nm(LATCH_PMOS_LENGTH), pfet_gate, other, one)
        found[nfet] = Device(nfet, "nfet", nm(nmos), nm(LATCH_NMOS_LENGTH), nfet_gate, other, one)
    return found


def latch():
    """The latch of every channel, in three rows of two mirrored columns, Q and QB at the bottom."""
    found = devices()
    rows = []
    for flipped, halves in ROWS:
        made = {side: Half(pfets=tuple(found[name] for name in pfets), nfets=tuple(found[name] for name in nfets))
                for side, (pfets, nfets) in halves.items()}
        rows.append(Row(left=made["left"], right=made["right"], flipped=flipped))
    return device_rows("latch_channel", rows, TRACKS, PORTS)
