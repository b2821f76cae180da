from padweave.layout.device_rows import Device, Half, Row, device_rows
from padweave.layout.switch_pair import UNITS
from padweave.sizing.driver import driver_devices

# side P takes QB and drives GP, side N takes Q and drives GN
SIDES = {"left": ("QB", "AP", "GP"), "right": ("Q", "AN", "GN")}
TRACKS = {"input": 1, "middle": 2, "output": 3, "VDDD": 5, "VSSD": 5}
# schematic instances of each side: pre pfet, pre nfet, final pfet, final nfet, pad pfet, pad nfet
INSTANCES = {"left": ("M1", "M2", "M3", "M4", "M5", "M6"), "right": ("M7", "M8", "M9", "M10", "M11", "M12")}


def nm(value):
    return round(value * 1000)


def side(units, name):
    """One side of the driver: the pre-driver next to the rails, the final inverter in the middle."""
    source, middle, output = SIDES[name]
    nets = {"pre": (source, middle), "final": (middle, output), "pad": (middle, None)}
    pfets, nfets = {}, {}
    for (role, model, width, length), instance in zip(driver_devices(units), INSTANCES[name]):
        kind = model.split("_")[0]
        supply = "VDDD" if kind == "pfet" else "VSSD"
        gate, drain = nets[role]
        device = Device(instance, kind, nm(width), nm(length), gate, supply, drain or supply)
        (pfets if kind == "pfet" else nfets)[role] = device
    order = ("pre", "pad", "final")
    return Half(pfets=tuple(pfets[role] for role in order), nfets=tuple(nfets[role] for role in order))


def driver(units):
    """The driver of one channel: two sides, each a pre-driver, its pad and a final inverter."""
    if units not in UNITS:
        raise ValueError(f"a driver of {units!r} units is not one of {UNITS}")
    row = Row(left=side(units, "left"), right=side(units, "right"), flipped=False)
    tracks = {}
    for name, (source, middle, output) in SIDES.items():
        tracks[name] = {source: TRACKS["input"], middle: TRACKS["middle"], output: TRACKS["output"],
                        "VDDD": TRACKS["VDDD"], "VSSD": TRACKS["VSSD"]}
    ports = [("Q", "right", "top"), ("QB", "left", "top"), ("GP", "left", "bottom"), ("GN", "right", "bottom")]
    cell = device_rows(f"driver_u{units}", [row], tracks, ports)
    cell.info.update(units=units)
    return cell
