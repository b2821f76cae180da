import os
import shutil
import subprocess
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

from padweave.tech import sky130

DONE = "padweave: done"

# printed on standard error while Magic reads the kit's standard cells, whose mask-hint
# properties it truncates; nothing is drawn from those properties here
KIT_WARNINGS = ("Mask-hint property number of values is not divisible by four.  Truncated.",)


class MagicError(RuntimeError):
    pass


@dataclass(frozen=True)
class Box:
    x1: int
    y1: int
    x2: int
    y2: int

    def __post_init__(self):
        for value in (self.x1, self.y1, self.x2, self.y2):
            if not isinstance(value, int) or value % sky130.GRID:
                raise ValueError(f"{self} is off the {sky130.GRID} nm grid")
        if self.x2 <= self.x1 or self.y2 <= self.y1:
            raise ValueError(f"{self} is empty")

    @property
    def width(self):
        return self.x2 - self.x1

    @property
    def height(self):
        return self.y2 - self.y1

    def moved(self, dx, dy):
        return Box(self.x1 + dx, self.y1 + dy, self.x2 + dx, self.y2 + dy)

    def union(self, other):
        return Box(min(self.x1, other.x1), min(self.y1, other.y1),
                   max(self.x2, other.x2), max(self.y2, other.y2))

    def grown(self, margin):
        return Box(self.x1 - margin, self.y1 - margin, self.x2 + margin, self.y2 + margin)

    def contains(self, other):
        return (self.x1 <= other.x1 and self.y1 <= other.y1
                and other.x2 <= self.x2 and other.y2 <= self.y2)

    def touches(self, other):
        return (self.x1 <= other.x2 and other.x1 <= self.x2
                and self.y1 <= other.y2 and other.y1 <= self.y2)

    def overlaps(self, other):
        return (self.x1 < other.x2 and other.x1 < self.x2
                and self.y1 < other.y2 and other.y1 < self.y2)


@dataclass(frozen=True)
class Port:
    name: str
    layer: str
    box: Box


@dataclass(frozen=True)
class Instance:
    cell: "Cell"
    x: int
    y: int


@dataclass
class Cell:
    name: str
    paints: list = field(default_factory=list)
    ports: list = field(default_factory=list)
    instances: list = field(default_factory=list)
    # names of inner nets, labelled without a port so that an extracted netlist keeps them
    labels: list = field(default_factory=list)
    outline: Box | None = None
    info: dict = field(default_factory=dict)
    # a cell of the kit's libraries, which Magic finds on its search path: never written here
    kit: bool = False

    def paint(self, layer, x1, y1, x2, y2):
        box = Box(x1, y1, x2, y2)
        self.paints.append((layer, box))
        return box

    def port(self, name, layer, box):
        if layer not in sky130.ROUTING:
            raise ValueError(f"port {name} on {layer}, which carries no net")
        if name in self.port_names:
            raise ValueError(f"port {name} given twice in {self.name}")
        if not any(box_layer == layer and shape.contains(box) for box_layer, shape in self.shapes()):
            raise ValueError(f"port {name} of {self.name} is not on {layer}")
        self.ports.append(Port(name, layer, box))

    def label(self, name, layer, box):
        if layer not in sky130.ROUTING:
            raise ValueError(f"label {name} on {layer}, which carries no net")
        if not any(box_layer == layer and shape.contains(box) for box_layer, shape in self.shapes()):
            raise ValueError(f"label {name} of {self.name} is not on {layer}")
        self.labels.append(Port(name, layer, box))

    def place(self, cell, x, y):
        self.instances.append(Instance(cell, x, y))

    def merge(self, cell, x, y):
        for layer, box in cell.shapes():
            self.paints.append((layer, box.moved(x, y)))

    @property
    def port_names(self):
        return [port.name for port in self.ports]

    def shapes(self):
        yield from self.paints
        for instance in self.instances:
            for layer, box in instance.cell.shapes():
                yield layer, box.moved(instance.x, instance.y)

    def boxes(self, layer):
        return [box for box_layer, box in self.shapes() if box_layer == layer]

    @property
    def bbox(self):
        boxes = [box for _, box in self.shapes()]
        if self.outline is not None:
            boxes.append(self.outline)
        if not boxes:
            raise ValueError(f"{self.name} is empty")
        result = boxes[0]
        for box in boxes[1:]:
            result = result.union(box)
        return result

    def subcells(self):
        found = {}
        for instance in self.instances:
            for cell in instance.cell.subcells() + [instance.cell]:
                known = found.setdefault(cell.name, cell)
                if known is not cell and known.paints != cell.paints:
                    raise ValueError(f"two different cells named {cell.name}")
        return list(found.values())


def um(value):
    return f"{value / 1000:.3f}um"


def box_command(box):
    return f"box values {um(box.x1)} {um(box.y1)} {um(box.x2)} {um(box.y2)}"


def tcl_script(cell, labels=True):
    lines = [
        "drc off",
        f"cellname create {cell.name}",
        f"load {cell.name} -silent",
    ]

    # geometry in the order given, so that later types overwrite earlier ones
    for layer, box in cell.paints:
        lines += [box_command(box), f"paint {layer}"]

    for instance in cell.instances:
        lines.append(f"getcell {instance.cell.name} child 0 0 parent {um(instance.x)} {um(instance.y)}")

    # subcells go without labels, so that equal names in two instances never join nets
    for index, port in enumerate(cell.ports if labels else [], start=1):
        lines += [
            box_command(port.box),
            f"label {{{port.name}}} c {port.layer}",
            f"port make {index}",
        ]

    for label in cell.labels if labels else []:
        lines += [box_command(label.box), f"label {{{label.name}}} c {label.layer}"]

    lines += [
        "select clear",
        f"save {cell.name}",
        f"gds write {cell.name}",
        f'puts "{DONE}"',
        "quit -noprompt",
    ]
    return "\n".join(lines) + "\n"


def magic_rc():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise MagicError("PDK_ROOT is not set")
    rc = Path(root) / sky130.KIT / "libs.tech" / "magic" / f"{sky130.KIT}.magicrc"
    if not rc.is_file():
        raise MagicError(f"magic rc file {rc} is missing")
    return rc


def run_script(script, cell_name, mag_dir, gds_dir, subcells=(), magic="magic"):
    """Run one Tcl script in a folder of its own, then move CELL.mag and CELL.gds into place."""
    mag_dir = Path(mag_dir)
    gds_dir = Path(gds_dir)
    mag_dir.mkdir(parents=True, exist_ok=True)
    gds_dir.mkdir(parents=True, exist_ok=True)
    rc = magic_rc()

    with tempfile.TemporaryDirectory(prefix=f"magic_{cell_name}_") as folder:
        work = Path(folder)

        # subcells sit beside the script, so that the .mag refers to them by name alone
        for name in subcells:
            source = mag_dir / f"{name}.mag"
            if not source.is_file():
                raise MagicError(f"subcell {source} of {cell_name} is missing")
            shutil.copy(source, work / source.name)

        script_path = work / f"{cell_name}.tcl"
        script_path.write_text(Path(script).read_text())
        command = [magic, "-dnull", "-noconsole", "-rcfile", str(rc), script_path.name]
        try:
            result = subprocess.run(command, cwd=work, stdin=subprocess.DEVNULL,
                                    capture_output=True, text=True)
        except OSError as error:
            raise MagicError(f"magic could not be started for {cell_name}: {error}") from error

        log = Path(script).with_suffix(".log")
        log.write_text(result.stdout + result.stderr)
        if result.returncode != 0:
            raise MagicError(f"magic exited with {result.returncode} on {cell_name} (log {log})")

        # magic reports a bad command on stderr and carries on, so any such line fails the run
        errors = [line for line in result.stderr.splitlines() if line.strip() and line.strip() not in KIT_WARNINGS]
        if errors:
            raise MagicError(f"magic reported errors on {cell_name} (log {log}): " + "; ".join(errors[:5]))
        if DONE not in result.stdout:
            raise MagicError(f"magic stopped before the end of the script for {cell_name} (log {log})")

        outputs = [(work / f"{cell_name}.mag", mag_dir), (work / f"{cell_name}.gds", gds_dir)]
        for path, _ in outputs:
            if not path.is_file() or path.stat().st_size == 0:
                raise MagicError(f"magic wrote no {path.name} for {cell_name} (log {log})")
        for path, target in outputs:
            shutil.move(str(path), str(target / path.name))


def build(cell, out, magic="magic"):
    """Write the scripts of a cell and its subcells, subcells first, and run them."""
    out = Path(out)
    tcl_dir = out / "tcl"
    tcl_dir.mkdir(parents=True, exist_ok=True)
    for subcell in cell.subcells() + [cell]:
        if subcell.kit:
            continue
        script = tcl_dir / f"{subcell.name}.tcl"
        script.write_text(tcl_script(subcell, labels=subcell is cell))
        names = [child.name for child in subcell.subcells() if not child.kit]
        run_script(script, subcell.name, out / "mag", out / "gds", names, magic=magic)
