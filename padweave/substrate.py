import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from padweave.tech import sky130 as tech

LAYERS = {
    "diff": tech.GDS_DIFF,
    "tap": tech.GDS_TAP,
    "nwell": tech.GDS_NWELL,
    "nsdm": tech.GDS_NSDM,
    "psdm": tech.GDS_PSDM,
}


class SubstrateError(ValueError):
    pass


@dataclass
class Report:
    check: str
    lines: list = field(default_factory=list)
    failures: list = field(default_factory=list)

    def add(self, line, failure=None):
        self.lines.append(line)
        if failure:
            self.failures.append(failure)

    @property
    def passed(self):
        return not self.failures

    @property
    def verdict(self):
        if self.passed:
            return f"{self.check}: PASS"
        return f"{self.check}: FAIL {self.failures[0]}"


@dataclass
class Flat:
    """The merged shapes of one cell and everything below it, by layer name."""

    path: Path
    cell: str
    dbu: float
    regions: dict

    def um(self, value):
        return f"{value * self.dbu:.3f}"

    def place(self, box):
        return f"({self.um(box.left)}, {self.um(box.bottom)}) to ({self.um(box.right)}, {self.um(box.top)}) um"


def layer_name(name):
    number, datatype = LAYERS[name]
    return f"{name} ({number}/{datatype})"


def load(gds_path, cell=None, required=(), optional=()):
    """Read a layout and flatten the chosen cell; every required layer must hold shapes there."""
    path = Path(gds_path)
    if not path.is_file():
        raise SubstrateError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise SubstrateError(f"{path} cannot be read as a layout: {error}") from error

    if cell is None:
        tops = layout.top_cells()
        if len(tops) != 1:
            names = ", ".join(sorted(top.name for top in tops)) or "none"
            raise SubstrateError(f"{path} has {len(tops)} top cells ({names}), so a cell must be named")
        chosen = tops[0]
    else:
        chosen = layout.cell(cell)
        if chosen is None:
            raise SubstrateError(f"{path} has no cell {cell}")

    regions = {}
    for name in tuple(required) + tuple(optional):
        index = layout.find_layer(*LAYERS[name])
        region = db.Region() if index is None else db.Region(chosen.begin_shapes_rec(index)).merged()
        if name in required and region.is_empty():
            raise SubstrateError(f"{chosen.name} in {path} has no shapes on {layer_name(name)}")
        regions[name] = region
    return Flat(path, chosen.name, layout.dbu, regions)


def ring(flat, report, label, taps):
    """Find the single outermost closed loop of a tap region and return it with the union of its holes.

    Loops and strips nested in its holes are allowed. With no loop, or with several side by side,
    the report fails and None is returned.
    """
    # two pieces that meet only at a corner stay apart, so such a ring is open
    taps = taps.dup()
    taps.min_coherence = True
    pieces = list(taps.each_merged())
    closed = db.Region([polygon for polygon in pieces if polygon.holes()])
    closed.min_coherence = True
    outermost = closed.not_inside(closed.holes())
    others = len(pieces) - outermost.count()
    if outermost.count() != 1:
        reason = f"{label} ring: {outermost.count()} closed loops of {label} tap, one expected"
        report.add(f"{reason}, {others} other {label} tap shapes", reason)
        return None, None

    interior = outermost.holes()
    hole = interior.bbox()
    holes = sum(polygon.holes() for polygon in outermost.each())
    extent = "1 hole of" if holes == 1 else f"{holes} holes within"
    report.add(f"{label} ring: 1 closed loop, {extent} {flat.um(hole.width())} um x {flat.um(hole.height())} um, "
               f"{others} other {label} tap shapes")
    return outermost, interior


def check_rings(gds_path, cell=None):
    """P+ ring around the N+ ring around every diffusion shape of the cell, flattened."""
    flat = load(gds_path, cell, required=("diff", "tap", "nsdm", "psdm"), optional=("nwell",))
    regions = flat.regions
    report = Report("rings")
    report.add(f"substrate rings: {flat.cell} of {flat.path}, guard rings only "
               "(the well separation is not checked by this command yet)")

    # rings
    p_taps = (regions["tap"] & regions["psdm"]) - regions["nwell"]
    n_taps = regions["tap"] & regions["nsdm"]
    _, p_interior = ring(flat, report, "P+", p_taps)
    n_ring, n_interior = ring(flat, report, "N+", n_taps)

    # n+ ring inside the p+ ring's hole
    if p_interior is not None and n_ring is not None:
        outside = n_ring - p_interior
        if outside.is_empty():
            report.add("N+ ring: inside the P+ ring's hole")
        else:
            reason = f"N+ ring: {outside.area() * flat.dbu ** 2:.3f} um2 of it outside the P+ ring's hole"
            report.add(f"{reason}, at {flat.place(outside.bbox())}", reason)

    # every diffusion shape inside both holes
    diff = regions["diff"]
    for label, interior in (("P+", p_interior), ("N+", n_interior)):
        if interior is None:
            report.add(f"diffusion shapes in the {label} ring's hole: not judged without a single {label} loop")
            continue
        outside = diff.not_inside(interior)
        inside = diff.count() - outside.count()
        line = f"diffusion shapes in the {label} ring's hole: {inside} inside, {outside.count()} outside"
        if outside.is_empty():
            report.add(line)
        else:
            reason = f"{outside.count()} diffusion shapes outside the {label} ring's hole"
            report.add(f"{line}, at {flat.place(outside.bbox())}", reason)
    return report


CHECKS = {"rings": check_rings}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m padweave.substrate",
                                     description="Substrate checks on a GDS written by Magic.")
    commands = parser.add_subparsers(dest="command", required=True, metavar="CHECK")
    rings = commands.add_parser("rings", help="P+ and N+ guard rings around every diffusion shape")
    rings.add_argument("gds", metavar="GDS")
    rings.add_argument("--cell", metavar="NAME", help="cell to flatten (default: the single top cell)")
    arguments = parser.parse_args(argv)

    try:
        report = CHECKS[arguments.command](arguments.gds, arguments.cell)
    except SubstrateError as error:
        print(f"padweave.substrate: {error}", file=sys.stderr)
        print(f"{arguments.command}: FAIL cannot run: {error}")
        return 2
    for line in report.lines:
        print(line)
    print(report.verdict)
    return 0 if report.passed else 1


if __name__ == "__main__":
    sys.exit(main())
