import argparse
import math
import sys
from dataclasses import dataclass, field
from fractions import Fraction
from pathlib import Path

import klayout.db as db

from padweave.tech import sky130 as tech

LAYERS = {
    "diff": tech.GDS_DIFF,
    "tap": tech.GDS_TAP,
    "nwell": tech.GDS_NWELL,
    "dnwell": tech.GDS_DNWELL,
    "nsdm": tech.GDS_NSDM,
    "psdm": tech.GDS_PSDM,
    "boundary": tech.GDS_PR_BOUNDARY,
    "outline": tech.GDS_CELL_OUTLINE,
}

WELL_DISTANCE_UM = 10.0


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
    layout: db.Layout
    top: db.Cell

    def um(self, value):
        return f"{value * self.dbu:.3f}"

    def place(self, box):
        return f"({self.um(box.left)}, {self.um(box.bottom)}) to ({self.um(box.right)}, {self.um(box.top)}) um"

    def point(self, x, y):
        return f"({self.um(float(x))}, {self.um(float(y))})"

    def shapes(self, name):
        """The flattened shapes of one layer, each kept on its own."""
        index = self.layout.find_layer(*LAYERS[name])
        region = db.Region() if index is None else db.Region(self.top.begin_shapes_rec(index))
        region.merged_semantics = False
        return region


def counted(number, noun, plural=None):
    return f"{number} {noun if number == 1 else plural or noun + 's'}"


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
    return Flat(path, chosen.name, layout.dbu, regions, layout, chosen)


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
               "(the well separation is checked by the wells command)")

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


# exact distances between segments, in squared database units

def point_to_segment(point, start, end):
    """Squared distance from a point to a segment, and the nearest point of the segment."""
    px, py = point
    ax, ay = start
    bx, by = end
    dx, dy = bx - ax, by - ay
    length = dx * dx + dy * dy
    along = (px - ax) * dx + (py - ay) * dy
    if length == 0 or along <= 0:
        return (px - ax) ** 2 + (py - ay) ** 2, (ax, ay)
    if along >= length:
        return (px - bx) ** 2 + (py - by) ** 2, (bx, by)
    cross = dx * (py - ay) - dy * (px - ax)
    t = Fraction(along, length)
    return Fraction(cross * cross, length), (ax + t * dx, ay + t * dy)


def segment_distance(first, second):
    """Squared distance between two segments that do not cross, with the nearest point on each."""
    candidates = []
    for point in first:
        squared, nearest = point_to_segment(point, *second)
        candidates.append((squared, point, nearest))
    for point in second:
        squared, nearest = point_to_segment(point, *first)
        candidates.append((squared, nearest, point))
    return min(candidates, key=lambda candidate: candidate[0])


def ends(edge):
    return (edge.p1.x, edge.p1.y), (edge.p2.x, edge.p2.y)


def least_distance(wells, keep_out, limit):
    """Least euclidean distance from one region to another that it does not touch.

    The separation check finds the candidate edges within a radius that starts just past the limit
    and doubles until a pair is found. The distance of each pair is computed here, exactly, because
    KLayout rounds it to the database unit. Returns the squared distance with the nearest point on
    each region, or None when the radius has passed both regions.
    """
    span = wells.bbox() + keep_out.bbox()
    reach = span.width() + span.height()
    radius = limit + 1
    while True:
        pairs = wells.separation_check(keep_out, radius, True, db.Metrics.Euclidian)
        if pairs.count():
            return min((segment_distance(ends(pair.first), ends(pair.second)) for pair in pairs.each()),
                       key=lambda found: found[0])
        if radius > reach:
            return None
        radius *= 2


# well separation

def standard_cell_box(layout, cell):
    """Box of a standard cell: its outline (prBoundary, or the 236/0 outline that the kit's own
    GDS of the sky130_fd_sc_hd cells carries) joined with its N-well, diffusion and tap.

    Magic copies the kit's GDS unchanged for a cell placed from the kit's Magic view, so the
    outline there is on 236/0. The N-well reaches 0.19 um past the outline on both sides.
    """
    box = db.Box()
    for name in ("boundary", "outline", "nwell", "diff", "tap"):
        index = layout.find_layer(*LAYERS[name])
        if index is not None:
            box += cell.bbox(index)
    return None if box.empty() else box


def standard_cells(flat):
    """Every placed standard cell below the checked cell, as (name, placed polygon or None)."""
    boxes = {}
    placed = []
    instances = flat.top.begin_instances_rec()
    while not instances.at_end():
        cell = instances.inst_cell()
        if cell.name.startswith(tech.STD_CELL_PREFIX):
            if cell.cell_index() not in boxes:
                boxes[cell.cell_index()] = standard_cell_box(flat.layout, cell)
            box = boxes[cell.cell_index()]
            transformation = instances.trans() * instances.inst_trans()
            placed.append((cell.name, None if box is None else db.Polygon(box).transformed(transformation)))
        instances.next()
    return placed


def check_standard_cells(flat, report, deep):
    placed = standard_cells(flat)
    if not placed:
        report.add(f"standard cells: no instance of a {tech.STD_CELL_PREFIX}* cell")
        return

    kinds = len({name for name, _ in placed})
    unplaceable = [name for name, polygon in placed if polygon is None]
    partly, wholly = [], []
    for name, polygon in placed:
        if polygon is None:
            continue
        region = db.Region(polygon)
        if (region - deep).is_empty():
            continue
        (partly if region.overlapping(deep).count() else wholly).append((name, polygon))
    inside = len(placed) - len(unplaceable) - len(partly) - len(wholly)
    line = (f"standard cells: {counted(len(placed), 'instance')} of {counted(kinds, 'cell')} "
            f"named {tech.STD_CELL_PREFIX}*, "
            f"{inside} inside the deep N-well, {len(partly)} partly outside, {len(wholly)} wholly outside")

    if unplaceable:
        reason = f"standard cell {unplaceable[0]} has no prBoundary, nwell, diff or tap shape to place it by"
        report.add(f"{line}, {len(unplaceable)} without a box", reason)
    elif partly or wholly:
        name, polygon = (partly + wholly)[0]
        reason = f"{counted(len(partly) + len(wholly), 'standard cell')} not inside the deep N-well"
        report.add(f"{line}, first {name} at {flat.place(polygon.bbox())}", reason)
    else:
        report.add(line)


def check_wells(gds_path, cell=None, distance_um=WELL_DISTANCE_UM):
    """Analog N-wells at least distance_um from the deep N-well, and every standard cell inside it."""
    flat = load(gds_path, cell, required=("dnwell",))
    deep = flat.regions["dnwell"]
    limit = round(distance_um / flat.dbu)
    report = Report("wells")
    report.add(f"substrate wells: {flat.cell} of {flat.path}, well separation and standard-cell placement "
               "(the guard rings are checked by the rings command)")
    report.add(f"deep N-well: {counted(deep.count(), 'polygon')}, box {flat.place(deep.bbox())}")

    # each drawn n-well shape on its own, so that a well drawn apart but touching the ring stays analog
    shapes = flat.shapes("nwell")
    digital = shapes.interacting(deep)
    analog = shapes.not_interacting(deep).merged()
    keep_out = (deep + digital).merged()
    outer, inner = keep_out.bbox(), deep.bbox()
    reach = max(inner.left - outer.left, inner.bottom - outer.bottom,
                outer.right - inner.right, outer.top - inner.top)
    report.add(f"digital N-well: {counted(digital.count(), 'shape')} overlapping or touching the deep N-well, "
               f"reaching {flat.um(reach)} um past its box")

    # analog wells
    wells = analog.count()
    label = f"analog N-wells: {counted(wells, 'well')}"
    touching = analog.interacting(keep_out)
    if not wells:
        report.add(f"{label}, nothing to keep {flat.um(limit)} um away")
    elif not touching.is_empty():
        reason = f"{counted(touching.count(), 'analog N-well')} touching or overlapping the digital N-well"
        report.add(f"{label}, {touching.count()} touching or overlapping the digital N-well, "
                   f"first at {flat.place(touching.bbox())}", reason)
    else:
        found = least_distance(analog, keep_out, limit)
        if found is None:
            raise SubstrateError(f"no distance found between the analog N-wells and the deep N-well of {flat.cell}")
        squared, near, far = found
        # floored to the database unit, so that a distance just short of the limit never prints as the limit
        distance = math.isqrt(math.floor(squared))
        line = (f"{label}, least distance {flat.um(distance)} um to the deep N-well and its digital N-well "
                f"(limit {flat.um(limit)} um), from {flat.point(*near)} to {flat.point(*far)} um")
        if squared >= limit * limit:
            report.add(line)
        else:
            reason = f"analog N-well {flat.um(distance)} um from the deep N-well, less than {flat.um(limit)} um"
            report.add(line, reason)

    check_standard_cells(flat, report, deep)
    return report


CHECKS = {"rings": check_rings, "wells": check_wells}


def run(check, gds_path, cell):
    """Print the lines and the verdict of one half, and return its exit code and verdict."""
    try:
        report = CHECKS[check](gds_path, cell)
    except SubstrateError as error:
        print(f"padweave.substrate: {error}", file=sys.stderr)
        verdict = f"{check}: FAIL cannot run: {error}"
        print(verdict)
        return 2, verdict
    for line in report.lines:
        print(line)
    print(report.verdict)
    return (0 if report.passed else 1), report.verdict


def run_all(gds_path, cell, array_cell):
    codes, verdicts = zip(run("rings", gds_path, array_cell or cell), run("wells", gds_path, cell))
    failed = [verdict for code, verdict in zip(codes, verdicts) if code]
    print("substrate: PASS" if not failed else f"substrate: FAIL {failed[0].replace(': FAIL ', ': ', 1)}")
    return max(codes)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m padweave.substrate",
                                     description="Substrate checks on a GDS written by Magic.")
    commands = parser.add_subparsers(dest="command", required=True, metavar="CHECK")
    helps = {
        "rings": "P+ and N+ guard rings around every diffusion shape",
        "wells": "analog N-wells away from the deep N-well, standard cells inside it",
        "all": "rings on the array cell and wells on the cell, with one verdict",
    }
    for name, text in helps.items():
        command = commands.add_parser(name, help=text)
        command.add_argument("gds", metavar="GDS")
        command.add_argument("--cell", metavar="NAME", help="cell to flatten (default: the single top cell)")
        if name == "all":
            command.add_argument("--array-cell", metavar="NAME",
                                 help="cell that the rings half flattens (default: the same as --cell)")
    arguments = parser.parse_args(argv)

    if arguments.command == "all":
        return run_all(arguments.gds, arguments.cell, arguments.array_cell)
    return run(arguments.command, arguments.gds, arguments.cell)[0]


if __name__ == "__main__":
    sys.exit(main())
