"""Small hand-drawn well layouts for tests/test_wells.py, written with klayout.db.

Every case is a deep N-well of 40 um x 20 um with its N-well ring, 0.4 um outside and 1.03 um
inside, in a cell of its own, and the shapes of the case around it. Gaps are in nm from the ring's
outer edge. Run as a script to write every case into tests/cases/wells/:
PYTHONPATH=. python3 tests/cases/well_cases.py [FOLDER]
"""
import random
import sys
from pathlib import Path

import klayout.db as db

from padweave.tech import sky130 as tech

FOLDER = Path(__file__).resolve().parent / "wells"

DEEP = db.Box(0, 0, 40000, 20000)
RING_OUTSIDE = 400
RING_INSIDE = 1030
RING = DEEP.enlarged(RING_OUTSIDE, RING_OUTSIDE)
WELL = 5000

INVERTER = "sky130_fd_sc_hd__inv_1"
INVERTER_BOUNDARY = db.Box(0, 0, 1380, 2720)
INVERTER_NWELL = db.Box(-190, 1305, 1570, 2910)
INVERTER_DIFF = db.Box(340, 235, 1010, 2485)


class Case:
    def __init__(self, deep=True):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("well_case")
        if deep:
            digital = self.layout.create_cell("digital_well")
            digital.shapes(self.layer(tech.GDS_DNWELL)).insert(DEEP)
            ring = db.Region(RING) - db.Region(DEEP.enlarged(-RING_INSIDE, -RING_INSIDE))
            digital.shapes(self.layer(tech.GDS_NWELL)).insert(ring)
            self.top.insert(db.CellInstArray(digital.cell_index(), db.Trans()))

    def layer(self, pair):
        return self.layout.layer(*pair)

    def well(self, box):
        self.top.shapes(self.layer(tech.GDS_NWELL)).insert(box)

    def inverter(self, boundary=True):
        cell = self.layout.cell(INVERTER)
        if cell is None:
            cell = self.layout.create_cell(INVERTER)
            if boundary:
                cell.shapes(self.layer(tech.GDS_PR_BOUNDARY)).insert(INVERTER_BOUNDARY)
            cell.shapes(self.layer(tech.GDS_NWELL)).insert(INVERTER_NWELL)
            cell.shapes(self.layer(tech.GDS_DIFF)).insert(INVERTER_DIFF)
        return cell

    def place(self, cell, x, y, parent=None, rotation=db.Trans.R0):
        (parent or self.top).insert(db.CellInstArray(cell.cell_index(), db.Trans(rotation, db.Vector(x, y))))

    def write(self, path):
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(path))
        return path


def right_of_ring(gap, bottom=0):
    return db.Box(RING.right + gap, bottom, RING.right + gap + WELL, bottom + WELL)


# analog wells

def analog_well(path, gap):
    """One analog well to the right of the ring."""
    case = Case()
    case.well(right_of_ring(gap))
    return case.write(path)


def exact_limit(path):
    return analog_well(path, 10000)


def one_step_short(path):
    return analog_well(path, 10000 - tech.GRID)


def touching(path):
    return analog_well(path, 0)


def diagonal(path, step):
    """One analog well off the ring's upper right corner, step nm away in x and in y."""
    case = Case()
    case.well(db.Box(RING.right + step, RING.top + step, RING.right + step + WELL, RING.top + step + WELL))
    return case.write(path)


def overlapping(path, near_gap=None):
    """A well across the right edge of the deep N-well, and with near_gap a second well that far from it."""
    case = Case()
    across = db.Box(DEEP.right - 1000, 5000, DEEP.right + 5000, 8000)
    case.well(across)
    if near_gap is not None:
        case.well(db.Box(across.right + near_gap, 5000, across.right + near_gap + WELL, 8000))
    return case.write(path)


def two_wells(path, gaps):
    """A well right of the ring at the first gap, drawn first, and a well above it at the second."""
    case = Case()
    case.well(right_of_ring(gaps[0]))
    case.well(db.Box(0, RING.top + gaps[1], WELL, RING.top + gaps[1] + WELL))
    return case.write(path)


# standard cells

def standard_cell(path, x, y=5000, boundary=True):
    """One inverter placed without rotation, its lower left corner at (x, y)."""
    case = Case()
    case.place(case.inverter(boundary), x, y)
    return case.write(path)


def standard_cell_inside(path):
    return standard_cell(path, 5000)


def standard_cell_partly_outside(path):
    return standard_cell(path, DEEP.right - 1000)


def standard_cell_outside(path):
    return standard_cell(path, RING.right + 20000)


def standard_cell_turned(path, x):
    """An inverter mirrored in a row cell that is placed turned by 90 degrees at (x, 5000).

    The inverter's placed box spans x - 2.72 um to x, and it lies inside only when both
    transformations are applied.
    """
    case = Case()
    row = case.layout.create_cell("decoder_row")
    case.place(case.inverter(), 0, INVERTER_BOUNDARY.height(), parent=row, rotation=db.Trans.M0)
    case.place(row, x, 5000, rotation=db.Trans.R90)
    return case.write(path)


def standard_cell_without_boundary(path, x):
    """An inverter without prBoundary, whose N-well reaches 0.19 um left of its origin."""
    return standard_cell(path, x, boundary=False)


def standard_cell_without_shapes(path):
    case = Case()
    cell = case.layout.create_cell("sky130_fd_sc_hd__conb_1")
    cell.shapes(case.layer((67, 20))).insert(db.Box(0, 0, 1380, 2720))
    case.place(cell, 5000, 5000)
    return case.write(path)


# inputs that cannot be judged

def no_deep_well(path):
    case = Case(deep=False)
    case.well(right_of_ring(10000))
    case.place(case.inverter(), 5000, 5000)
    return case.write(path)


def garbled(path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_bytes(random.Random(2).randbytes(4096))
    return path


def two_top_cells(path):
    case = Case()
    case.well(right_of_ring(10000))
    stray = case.layout.create_cell("stray")
    stray.shapes(case.layer(tech.GDS_NWELL)).insert(db.Box(0, 0, 1000, 1000))
    return case.write(path)


# with a guard-ring case beside the deep N-well

def with_rings(path, ring_gds, gap):
    """The ring case of ring_cases.py placed right of the ring, its N-well gap nm away."""
    case = Case()
    case.layout.read(str(ring_gds))
    rings = case.layout.cell("ring_case")
    well = rings.bbox(case.layer(tech.GDS_NWELL))
    case.place(rings, RING.right + gap - well.left, 5000 - well.bottom)
    case.place(case.inverter(), 5000, 5000)
    return case.write(path)


CASES = {
    "exact_limit": exact_limit,
    "one_step_short": one_step_short,
    "touching": touching,
    "diagonal_7075": lambda path: diagonal(path, 7075),
    "diagonal_7070": lambda path: diagonal(path, 7070),
    "overlapping": overlapping,
    "overlapping_and_near": lambda path: overlapping(path, 7400),
    "two_wells_12000_10500": lambda path: two_wells(path, (12000, 10500)),
    "two_wells_10500_12000": lambda path: two_wells(path, (10500, 12000)),
    "standard_cell_inside": standard_cell_inside,
    "standard_cell_partly_outside": standard_cell_partly_outside,
    "standard_cell_outside": standard_cell_outside,
    "standard_cell_turned_inside": lambda path: standard_cell_turned(path, 3000),
    "standard_cell_turned_across": lambda path: standard_cell_turned(path, 2000),
    "standard_cell_without_boundary_inside": lambda path: standard_cell_without_boundary(path, 190),
    "standard_cell_without_boundary_across": lambda path: standard_cell_without_boundary(path, 185),
    "standard_cell_without_shapes": standard_cell_without_shapes,
    "no_deep_well": no_deep_well,
    "garbled": garbled,
    "two_top_cells": two_top_cells,
}


def write_all(folder=FOLDER):
    return [write(Path(folder) / f"{name}.gds") for name, write in CASES.items()]


if __name__ == "__main__":
    for written in write_all(*sys.argv[1:2]):
        print(written)
