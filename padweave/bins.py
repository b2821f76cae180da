import argparse
import itertools
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from padweave import spice

LIMITS = ("lmin", "lmax", "wmin", "wmax")
FET = re.compile(r"sky130_fd_pr__[np]fet\w*")
STANDARD_CELL = re.compile(r"sky130_fd_sc_hd__\w+")

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
            "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?", re.I)
PAIR = re.compile(r"\s*(\w+)\s*=\s*(\{[^{}]*\}|'[^']*'|[^\s=]+)")


class BinError(ValueError):
    pass


def number(text):
    match = NUMBER.fullmatch(text.strip())
    if not match:
        raise BinError(f"not a number: {text!r}")
    value = float(match.group(1))
    suffix = (match.group(2) or "").lower()
    return value * SUFFIXES[suffix] if suffix else value


def picometres(metres):
    return round(metres * 1e12)


def model_file():
    path = spice.kit() / "libs.tech" / "combined" / "continuous" / "models_fet.spice"
    if not path.is_file():
        raise BinError(f"model file not found: {path}")
    return path


def kit_scale():
    """The .option scale of the kit's global models, which turns instance sizes into metres."""
    path = spice.kit() / "libs.tech" / "combined" / "continuous" / "models_global.spice"
    if not path.is_file():
        raise BinError(f"model file not found: {path}")
    for line in path.read_text().splitlines():
        match = re.fullmatch(r"\s*\.options?\s+scale\s*=\s*(\S+)\s*", line, re.I)
        if match:
            return number(match.group(1))
    raise BinError(f"no .option scale in {path}")


@dataclass(frozen=True)
class Bin:
    name: str
    lmin: float
    lmax: float
    wmin: float
    wmax: float

    def holds(self, length, width):
        length, width = picometres(length), picometres(width)
        return (picometres(self.lmin) <= length <= picometres(self.lmax)
                and picometres(self.wmin) <= width <= picometres(self.wmax))


@dataclass(frozen=True)
class Binned:
    device: str
    instance: str
    model: str
    bins: tuple


@dataclass(frozen=True)
class Edge:
    dimension: str
    value: float
    below: Bin
    above: Bin


def _cards(path):
    """(first line number, joined text) of every statement of a SPICE file, comments dropped."""
    cards = []
    for index, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        if line.startswith("*") or not line.strip():
            continue
        if line.startswith("+"):
            if not cards:
                raise BinError(f"{path}:{index}: continuation line with nothing before it")
            cards[-1][2].append((index, line[1:]))
        else:
            cards.append((index, line, []))
    return cards


def _limits(path, start, lines):
    found = {}
    for index, text in lines:
        if not re.search(rf"\b({'|'.join(LIMITS)})\s*=", text, re.I):
            continue
        text = text.split(";")[0]
        pairs = PAIR.findall(text)
        if re.sub(PAIR, "", text).strip():
            raise BinError(f"{path}:{index}: unparsed limit line {text.strip()!r}")
        for key, value in pairs:
            key = key.lower()
            if key not in LIMITS:
                continue
            if key in found:
                raise BinError(f"{path}:{index}: {key} given twice")
            try:
                found[key] = number(value)
            except BinError:
                raise BinError(f"{path}:{index}: {key} = {value!r} is not a number") from None
    missing = [key for key in LIMITS if key not in found]
    if missing:
        raise BinError(f"{path}:{start}: model card without {', '.join(missing)}")
    if not (found["lmin"] < found["lmax"] and found["wmin"] < found["wmax"]):
        raise BinError(f"{path}:{start}: empty bin {found}")
    return found


def read_bins(path, devices):
    """The binned model behind each kit device subcircuit, as {device: Binned}.

    Every device must be a subcircuit of the file holding one MOS instance of a model with
    cards named model.1, model.2 and so on, each with the four limits in metres.
    """
    path = Path(path)
    if not path.is_file():
        raise BinError(f"model file not found: {path}")
    cards = _cards(path)

    bases, instances = {}, {}
    for device in devices:
        inside, base = False, None
        for start, line, _ in cards:
            words = line.split()
            if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == device:
                inside = True
            elif inside and words[0].lower() == ".ends":
                break
            elif inside and words[0][0] in "mM":
                if base is not None or len(words) < 6:
                    raise BinError(f"{path}:{start}: {device} must hold exactly one MOS instance")
                base, instances[device] = words[5], words[0]
        if not inside:
            raise BinError(f"{path}: no subcircuit {device}")
        if base is None:
            raise BinError(f"{path}: subcircuit {device} holds no MOS instance")
        bases[device] = base

    found = {device: [] for device in bases}
    for start, line, lines in cards:
        words = line.split()
        if words[0].lower() != ".model" or len(words) < 2:
            continue
        name, _, index = words[1].rpartition(".")
        if not index.isdigit():
            continue
        for device, base in bases.items():
            if name == base:
                limits = _limits(path, start, [(start, " ".join(words[3:]))] + lines)
                found[device].append(Bin(words[1], **limits))
    for device, bins in found.items():
        if not bins:
            raise BinError(f"{path}: model {bases[device]} of {device} has no bins")
    return {device: Binned(device, instances[device], bases[device], tuple(bins))
            for device, bins in found.items()}


def edges(bins):
    """Interior edges: a bin's upper limit that is another bin's lower limit, where the two
    overlap in the other dimension."""
    def overlap(low_a, high_a, low_b, high_b):
        return max(picometres(low_a), picometres(low_b)) < min(picometres(high_a), picometres(high_b))

    found = []
    for below, above in itertools.permutations(bins, 2):
        if (picometres(below.lmax) == picometres(above.lmin)
                and overlap(below.wmin, below.wmax, above.wmin, above.wmax)):
            found.append(Edge("L", below.lmax, below, above))
        if (picometres(below.wmax) == picometres(above.wmin)
                and overlap(below.lmin, below.lmax, above.lmin, above.lmax)):
            found.append(Edge("W", below.wmax, below, above))
    return found


def edges_at(bins, length, width):
    """The interior edges on which a device of this length and finger width (metres) lies.

    Raises BinError when no bin holds the device.
    """
    if not any(item.holds(length, width) for item in bins):
        raise BinError(f"L = {length * 1e6:g} um, W = {width * 1e6:g} um lies outside every bin")
    return [edge for edge in edges(bins)
            if picometres(edge.value) == picometres(length if edge.dimension == "L" else width)
            and edge.below.holds(length, width) and edge.above.holds(length, width)]


@dataclass(frozen=True)
class Device:
    cell: str
    name: str
    model: str
    width: float
    length: float
    units: int = None
    own: bool = True


def _parameters(fields):
    return {key.lower(): value for key, value in
            (field.split("=", 1) for field in fields if "=" in field)}


def _instances(text):
    """(cell, parameters) of every subcircuit instance in a netlist."""
    found = []
    for line in spice._joined(text):
        fields = line.split()
        if not fields or not fields[0].upper().startswith("X"):
            continue
        plain = [field for field in fields if "=" not in field]
        found.append((plain[-1], _parameters(fields)))
    return found


def units_values(folder=spice.NETLISTS):
    """The units values that the netlists give to each cell with a units parameter."""
    found = {}
    for path in sorted(Path(folder).glob("*.spice")):
        for cell, parameters in _instances(path.read_text()):
            if "units" in parameters:
                found.setdefault(cell, set()).add(int(number(parameters["units"])))
    return {cell: sorted(values) for cell, values in found.items()}


def _fets(cell, fields_list, units, own):
    devices = []
    for fields in fields_list:
        model = next((field for field in fields if FET.fullmatch(field)), None)
        if model is None:
            continue
        parameters = _parameters(fields)
        if "w" not in parameters or "l" not in parameters:
            raise BinError(f"{cell}: no W and L on {' '.join(fields)!r}")
        if own:
            width, length = (spice._value(parameters[key], units or 1) for key in ("w", "l"))
            fingers = spice._value(parameters.get("nf", "1"), 1)
        else:
            width, length = number(parameters["w"]), number(parameters["l"])
            fingers = number(parameters.get("nf", "1"))
        devices.append(Device(cell, fields[0], model, round(width / fingers, 6), round(length, 6),
                              units, own))
    return devices


def own_devices(folder=spice.NETLISTS):
    """Every MOS device of the project's own cells, one per units value that the design gives
    to a cell with a units parameter."""
    paths = sorted(Path(folder).glob("*.spice"))
    if not paths:
        raise BinError(f"no netlists in {folder} (made by make netlist)")
    values = units_values(folder)
    devices = []
    for path in paths:
        cell = path.stem
        _, instances = spice.subcircuit(path.read_text(), cell)
        sizes = [value for fields in instances for key, value in _parameters(fields).items()
                 if key in ("w", "l", "nf")]
        if any(re.search(r"\bunits\b", value) for value in sizes):
            if cell not in values:
                raise BinError(f"{cell} has sizes in units but no instance gives units")
            for units in values[cell]:
                devices += _fets(cell, instances, units, own=True)
        else:
            devices += _fets(cell, instances, None, own=True)
    return devices


def kit_devices(folder=spice.NETLISTS, cells="decoder"):
    """Every MOS device of the standard cells that a netlist instantiates."""
    used = sorted({cell for cell, _ in _instances(spice.netlist(cells, folder).read_text())
                   if STANDARD_CELL.fullmatch(cell)})
    if not used:
        raise BinError(f"{cells} instantiates no standard cell")
    text = spice.stdcells().read_text()
    devices = []
    for cell in used:
        _, instances = spice.subcircuit(text, cell)
        devices += _fets(cell, instances, None, own=False)
    return devices


@dataclass(frozen=True)
class Placed:
    device: Device
    edges: tuple


def placed(devices, path=None, scale=None):
    """Each device with the interior edges it lies on. Raises BinError for a device outside
    every bin."""
    path = path or model_file()
    scale = scale or kit_scale()
    models = sorted({device.model for device in devices})
    bins = read_bins(path, models)
    found = []
    for device in devices:
        try:
            on = edges_at(bins[device.model].bins, device.length * scale, device.width * scale)
        except BinError as error:
            raise BinError(f"{device.cell} {device.name} ({device.model}): {error}") from None
        found.append(Placed(device, tuple(on)))
    return found


def on_edges(devices, path=None, scale=None):
    return [item for item in placed(devices, path, scale) if item.edges]


def dimensions(item):
    return sorted({(edge.dimension, picometres(edge.value)) for edge in item.edges})


def describe(item):
    return ", ".join(f"{dimension} = {value * 1e-6:g} um" for dimension, value in dimensions(item))


def listing(items):
    rows = [["cell", "units", "device", "model", "W (um)", "L (um)", "edge", "bins"]]
    for item in items:
        device = item.device
        pairs = sorted({f"{edge.below.name}|{edge.above.name}" for edge in item.edges})
        rows.append([device.cell, "" if device.units is None else str(device.units),
                     device.name, device.model.removeprefix("sky130_fd_pr__"),
                     f"{device.width:g}", f"{device.length:g}", describe(item), " ".join(pairs)])
    return table(rows)


def table(rows):
    widths = [max(len(row[index]) for row in rows) for index in range(len(rows[0]))]
    return "\n".join("  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip()
                     for row in rows)


# operating points at the edges

STEP = 2e-3
PLAIN = spice.SPICEINIT
PRUNED = "set ngbehavior=spe\n" + spice.SPICEINIT
MODES = {"plain": PLAIN, "spe": PRUNED}
RUNS = spice.ROOT / "build" / "char" / "bins"
MAX_JOBS = 2

# 2 nm, not 1 nm, because ngspice's plain mode keeps the lower bin up to about 1 nm past an
# edge (0.18099 um and 0.1811 um fall in different bins of nfet_01v8). Inside a bin the edge
# point leaves the mean of its 2 nm neighbours by its curvature alone, at most 8.7e-4 on these
# devices (python3 -m padweave.bins smooth), while a jump leaves half of itself.
CURRENT_TOLERANCE = 2e-3
CGG_TOLERANCE = 2e-3

# node voltages of the bias cell and an MSB stack (IREF 16 uA, switch on) at each corner, from
# one operating point of the bias cell and the headroom runs of doc/sizing.rst
NODES = {
    "tt": {"vbp": 0.547, "vbc": 0.783, "ncopy": 0.812, "mid": 1.408, "com": 0.718},
    "ss": {"vbp": 0.476, "vbc": 0.615, "ncopy": 0.812, "mid": 1.195, "com": 0.698},
    "ff": {"vbp": 0.660, "vbc": 0.980, "ncopy": 0.811, "mid": 1.609, "com": 0.714},
}
OUTPUT = 0.2


def bias_point(kind, condition):
    """(|VGS|, |VDS|, |VBS|) of a bias kind at a condition, all in saturation."""
    nodes, supply = NODES[condition.name], condition.supply
    points = {
        "source": (supply - nodes["vbp"], supply - nodes["mid"], 0.0),
        "copy": (supply - nodes["vbp"], supply - nodes["ncopy"], 0.0),
        "nfet diode": (nodes["ncopy"], nodes["ncopy"], 0.0),
        "nfet mirror": (nodes["ncopy"], nodes["vbc"], 0.0),
        "lvt diode": (supply - nodes["vbc"], supply - nodes["vbc"], 0.0),
        # the capacitors sit at VDS = 0, and are run in saturation at their own gate voltage
        "capacitor vbp": (supply - nodes["vbp"], supply - nodes["vbp"], 0.0),
        "capacitor vbc": (supply - nodes["vbc"], supply - nodes["vbc"], 0.0),
        "cascode": (nodes["mid"] - nodes["vbc"], nodes["mid"] - nodes["com"],
                    supply - nodes["mid"]),
        "switch": (nodes["com"], nodes["com"] - OUTPUT, supply - nodes["com"]),
        "logic": (supply / 2, supply / 2, 0.0),
    }
    if kind not in points:
        raise BinError(f"no bias kind {kind!r}")
    return points[kind]


def bias_kind(device):
    """The bias kind of a device: its place in the project's own cells, and logic for the
    standard cells."""
    if not device.own:
        return "logic"
    kinds = {
        ("unit_source", "XM1"): "source", ("unit_source_dummy", "XM1"): "source",
        ("unit_source", "XM2"): "cascode", ("unit_source_dummy", "XM2"): "cascode",
        ("bias", "XM1"): "copy", ("bias", "XM2"): "copy", ("bias", "XM3"): "copy",
        ("bias", "XM4"): "copy", ("bias", "XM5"): "nfet diode", ("bias", "XM6"): "nfet mirror",
        ("bias", "XM7"): "lvt diode", ("bias", "XM8"): "capacitor vbp",
        ("bias", "XM9"): "capacitor vbp", ("bias", "XM10"): "capacitor vbc",
        ("bias", "XM11"): "capacitor vbc",
        ("switch_pair", "XM1"): "switch", ("switch_pair", "XM2"): "switch",
    }
    if device.cell in ("latch", "driver", "guard_ring_p", "guard_ring_n"):
        return "logic"
    if (device.cell, device.name) not in kinds:
        raise BinError(f"no bias for {device.cell} {device.name}")
    return kinds[(device.cell, device.name)]


@dataclass(frozen=True)
class Target:
    model: str
    width: float
    length: float
    dimension: str
    kind: str
    devices: tuple = ()

    @property
    def edge(self):
        return self.length if self.dimension == "L" else self.width

    def sizes(self, value):
        return (self.width, value) if self.dimension == "L" else (value, self.length)

    def label(self):
        return (f"{self.model.removeprefix('sky130_fd_pr__')} {self.width:g} x {self.length:g}, "
                f"{self.dimension} edge, {self.kind}")


def targets(items):
    """One target for each size, edge dimension and bias kind among placed own devices."""
    grouped = {}
    for item in items:
        device = item.device
        for dimension, _ in dimensions(item):
            key = (device.model, device.width, device.length, dimension, bias_kind(device))
            grouped.setdefault(key, []).append(device)
    return [Target(*key, tuple(devices)) for key, devices in sorted(grouped.items())]


def deck(target, instance, value, condition, model_lines=spice.model_lines):
    """A one-device deck at one size along the target's edge, biased for its kind."""
    width, length = target.sizes(value)
    gate, drain, bulk = bias_point(target.kind, condition)
    sign = -1 if "pfet" in target.model else 1
    source = condition.supply if sign < 0 else 0.0
    inner = f"@m.x1.{instance.lower()}"
    lines = [
        f"one {target.model} at W = {width:.6f} um, L = {length:.6f} um, {target.kind} bias",
        *model_lines(condition),
        f"vs s 0 {source:.6f}",
        f"vg g 0 {source + sign * gate:.6f}",
        f"vd d 0 {source + sign * drain:.6f}",
        f"vb b 0 {source - sign * bulk:.6f}",
        f"x1 d g s b {target.model} W={width:.6f} L={length:.6f} nf=1",
        ".control",
        "set wr_vecnames",
        "set wr_singlescale",
        "op",
        f"let id = abs({inner}[id])",
        f"let cgg = {inner}[cgg]",
        "wrdata out.txt id cgg",
        f"showmod m.x1.{instance.lower()} : lmin > bin.txt",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


@dataclass(frozen=True)
class Point:
    value: float
    current: float
    cgg: float
    bin: str


def chosen_bin(path):
    path = Path(path)
    text = path.read_text() if path.is_file() else ""
    match = re.search(r"^\s*model\s+(\S+)", text, re.M)
    if not match:
        raise BinError(f"no model name in {path}")
    return match.group(1).rsplit(":", 1)[-1]


def point(target, instance, value, condition, mode, folder, model_lines=spice.model_lines):
    table_ = spice.run(folder, deck(target, instance, value, condition, model_lines),
                       spiceinit=MODES[mode])
    if len(table_.get("id", [])) != 1 or len(table_.get("cgg", [])) != 1:
        raise BinError(f"no single operating point in {folder}")
    current, cgg = table_["id"][0], table_["cgg"][0]
    if not current > 0 or not cgg > 0:
        raise BinError(f"current {current!r} or cgg {cgg!r} not positive in {folder}")
    return Point(value, current, cgg, chosen_bin(Path(folder) / "bin.txt"))


def offsets(step=STEP):
    return (-step, 0.0, step)


def edge_departure(values):
    """Departure of the edge value from the mean of its two neighbours, as a share."""
    below, edge, above = values
    return edge / ((below + above) / 2) - 1


def mode_departure(first, second):
    return max(abs(b / a - 1) for a, b in zip(first, second))


@dataclass(frozen=True)
class Result:
    target: Target
    condition: str
    points: dict

    def currents(self, mode):
        return [item.current for item in self.points[mode]]

    def cggs(self, mode):
        return [item.cgg for item in self.points[mode]]

    def bins(self, mode):
        return [item.bin for item in self.points[mode]]

    def edge_current(self, mode):
        return edge_departure(self.currents(mode))

    def edge_cgg(self, mode):
        return edge_departure(self.cggs(mode))

    def mode_current(self):
        first, second = self.points
        return mode_departure(self.currents(first), self.currents(second))

    def mode_cgg(self):
        first, second = self.points
        return mode_departure(self.cggs(first), self.cggs(second))

    def failures(self, current_tolerance=CURRENT_TOLERANCE, cgg_tolerance=CGG_TOLERANCE):
        found = []
        for mode in self.points:
            below, _, above = self.bins(mode)
            if below == above:
                found.append(f"{mode} neighbours both in {below}")
            if abs(self.edge_current(mode)) > current_tolerance:
                found.append(f"{mode} current {self.edge_current(mode):+.2e} off its neighbours")
            if abs(self.edge_cgg(mode)) > cgg_tolerance:
                found.append(f"{mode} cgg {self.edge_cgg(mode):+.2e} off its neighbours")
        if len(self.points) == 2:
            if self.mode_current() > current_tolerance:
                found.append(f"modes differ in current by {self.mode_current():.2e}")
            if self.mode_cgg() > cgg_tolerance:
                found.append(f"modes differ in cgg by {self.mode_cgg():.2e}")
        return found


def run_target(target, instance, condition, folder, modes=tuple(MODES), step=STEP,
               model_lines=spice.model_lines, jobs=MAX_JOBS, centre=None):
    folder = Path(folder)
    centre = target.edge if centre is None else centre
    work = [(mode, offset) for mode in modes for offset in offsets(step)]

    def one(job):
        mode, offset = job
        where = folder / mode / f"{offset * 1e3:+.0f}nm"
        return point(target, instance, round(centre + offset, 6), condition, mode, where,
                     model_lines)

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        found = list(pool.map(one, work))
    points = {mode: found[index * 3:index * 3 + 3] for index, mode in enumerate(modes)}
    return Result(target, condition.name, points)


def folder_name(target):
    name = f"{target.model.removeprefix('sky130_fd_pr__')}_w{target.width:g}_l{target.length:g}"
    return f"{name}_{target.dimension}_{target.kind.replace(' ', '_')}"


def check(targets_, corners=spice.CORNERS, folder=RUNS, modes=tuple(MODES), path=None,
          model_lines=spice.model_lines, jobs=MAX_JOBS):
    binned = read_bins(path or model_file(), sorted({target.model for target in targets_}))
    results = []
    for target in targets_:
        for corner in corners:
            condition = spice.CONDITIONS[corner]
            results.append(run_target(target, binned[target.model].instance, condition,
                                      Path(folder) / folder_name(target) / corner, modes,
                                      model_lines=model_lines, jobs=jobs))
    return results


# the smooth reference sits this far inside the bin below the edge
INSIDE = 0.02


def smooth_reference(targets_, folder=RUNS / "smooth", path=None, jobs=MAX_JOBS):
    """Departure from the mean of the neighbours at a size inside one bin, tt, plain mode:
    what a smooth model gives for the step."""
    binned = read_bins(path or model_file(), sorted({target.model for target in targets_}))
    results = []
    for target in targets_:
        result = run_target(target, binned[target.model].instance, spice.CONDITIONS["tt"],
                            Path(folder) / folder_name(target), ("plain",), jobs=jobs,
                            centre=round(target.edge - INSIDE, 6))
        results.append(result)
    return results


def report(results):
    rows = [["device", "corner", "bins plain", "bins spe", "dI plain", "dI spe", "dcgg plain",
             "dcgg spe", "modes dI", "modes dcgg", "verdict"]]
    for result in results:
        modes = list(result.points)
        bins = {mode: "/".join(name.rsplit(".", 1)[-1] for name in result.bins(mode))
                for mode in modes}
        row = [result.target.label(), result.condition]
        row += [bins.get(mode, "") for mode in MODES]
        row += [f"{result.edge_current(mode):+.1e}" if mode in modes else "" for mode in MODES]
        row += [f"{result.edge_cgg(mode):+.1e}" if mode in modes else "" for mode in MODES]
        row += ([f"{result.mode_current():.1e}", f"{result.mode_cgg():.1e}"]
                if len(modes) == 2 else ["", ""])
        row.append("; ".join(result.failures()) or "pass")
        rows.append(row)
    return table(rows)


def list_table(rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for first, *rest in rows:
        lines.append(f"   * - {first}")
        lines += [f"     - {cell}" if cell else "     -" for cell in rest]
    return "\n".join(lines)


def rst_devices(items):
    groups = {}
    for item in items:
        device = item.device
        pairs = " ".join(sorted({f"{edge.below.name} | {edge.above.name}" for edge in item.edges}))
        key = (device.cell, "" if device.units is None else str(device.units),
               device.model.removeprefix("sky130_fd_pr__"), f"{device.width:g}",
               f"{device.length:g}", describe(item), pairs)
        groups.setdefault(key, []).append(device.name)
    rows = [["Cell", "Units", "Devices", "Model", "W (um)", "L (um)", "Edge", "Bins"]]
    for (cell, units, model, width, length, edge, pairs), names in groups.items():
        rows.append([f"``{cell}``", units, ", ".join(names), f"``{model}``", width, length,
                     edge, pairs])
    return list_table(rows)


def percent(value):
    return f"{value * 100:+.3f}"


def rst_results(results):
    """One row for each target, with the figures of its corners joined in corner order."""
    grouped = {}
    for result in results:
        grouped.setdefault(result.target, []).append(result)

    def joined(items, figure):
        return " / ".join(figure(item) for item in items)

    def short(name):
        return name.rsplit(".", 1)[-1]

    def edge_bins(item):
        return f"{short(item.bins('plain')[1])}, {short(item.bins('spe')[1])}"

    corners = " / ".join(dict.fromkeys(result.condition for result in results))
    rows = [["Device", "Bias", "Bin at the edge, plain and spe",
             *(f"{name}, {corners}" for name in (
                 "Current plain (%)", "Current spe (%)", "cgg plain (%)", "cgg spe (%)",
                 "Modes, current (%)", "Modes, cgg (%)", "Result"))]]
    for target, items in grouped.items():
        rows.append([
            f"``{target.model.removeprefix('sky130_fd_pr__')}`` {target.width:g} x "
            f"{target.length:g}, {target.dimension} edge", target.kind,
            " / ".join(dict.fromkeys(edge_bins(item) for item in items)),
            joined(items, lambda item: percent(item.edge_current("plain"))),
            joined(items, lambda item: percent(item.edge_current("spe"))),
            joined(items, lambda item: percent(item.edge_cgg("plain"))),
            joined(items, lambda item: percent(item.edge_cgg("spe"))),
            joined(items, lambda item: f"{item.mode_current() * 100:.3f}"),
            joined(items, lambda item: f"{item.mode_cgg() * 100:.3f}"),
            joined(items, lambda item: "fails" if item.failures() else "passes")])
    return list_table(rows)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m padweave.bins")
    parser.add_argument("command", choices=["list", "check", "smooth"])
    parser.add_argument("--corner", action="append", choices=sorted(spice.CONDITIONS))
    parser.add_argument("--out", type=Path, default=RUNS)
    parser.add_argument("--jobs", type=int, default=MAX_JOBS)
    parser.add_argument("--rst", action="store_true", help="also print the tables of the docs")
    parser.add_argument("--kit-cells", action="store_true",
                        help="also check the standard-cell devices on an edge")
    args = parser.parse_args(argv)
    try:
        own = on_edges(own_devices())
        kit = on_edges(kit_devices())
        print("project's own cells")
        print(listing(own))
        print("\nstandard cells of decoder")
        print(listing(kit) if kit else "none")
        if args.command == "list":
            return 0
        started, cpu = time.time(), spice.child_cpu()
        if args.command == "smooth":
            results = smooth_reference(targets(own), args.out / "smooth", jobs=args.jobs)
        else:
            checked = own + kit if args.kit_cells else own
            results = check(targets(checked), args.corner or spice.CORNERS, args.out,
                            jobs=args.jobs)
    except (BinError, ValueError, RuntimeError) as error:
        print(f"bins: {error}", file=sys.stderr)
        return 2
    if args.command == "smooth":
        rows = [["device", "size", "bins", "dI", "dcgg"]]
        for result in results:
            rows.append([result.target.label(), f"{result.points['plain'][1].value:g}",
                         "/".join(result.bins("plain")), f"{result.edge_current('plain'):+.1e}",
                         f"{result.edge_cgg('plain'):+.1e}"])
        print(f"\nsmooth reference, {INSIDE * 1e3:g} nm inside the bin below each edge, tt, "
              f"plain, step {STEP * 1e3:g} nm")
        print(table(rows))
        worst = max(max(abs(r.edge_current("plain")), abs(r.edge_cgg("plain"))) for r in results)
        print(f"\ngreatest departure {worst:.1e}; ngspice took {spice.child_cpu() - cpu:.1f} s "
              f"of processor time")
        return 0
    if args.rst:
        print(rst_devices(own) + "\n\n" + rst_devices(kit) + "\n\n" + rst_results(results))
    print(f"\noperating points at the edges, step {STEP * 1e3:g} nm, tolerances "
          f"{CURRENT_TOLERANCE:g} (current) and {CGG_TOLERANCE:g} (cgg)")
    print(report(results))
    failed = [result for result in results if result.failures()]
    print(f"\n{len(results) - len(failed)} of {len(results)} pass; ngspice took "
          f"{spice.child_cpu() - cpu:.1f} s of processor time, {time.time() - started:.1f} s "
          f"of wall time")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
