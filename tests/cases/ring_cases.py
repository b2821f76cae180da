"""Small hand-drawn guard-ring layouts for tests/test_substrate.py, written with klayout.db.

Run as a script to write the plain case: python3 tests/cases/ring_cases.py OUT.gds
"""
import sys

import klayout.db as db

from padweave.tech import sky130 as tech

RING_WIDTH = 410
HOLE_MARGIN = 1000
RING_GAP = 1000
WELL_MARGIN = 180


def frame(inner, width):
    return db.Region(inner.enlarged(width, width)) - db.Region(inner)


def write(path, order="pn", inner_loop=None, side_loop=False, bar=False):
    """Diffusion in a ring in a ring, with order "pn" (P+ outside) or "np" (N+ outside).

    inner_loop ("first" or "last") adds an N+ tap loop inside the inner ring, drawn before or after
    the rings. side_loop adds a second P+ loop around nothing beside the outer ring. bar splits the
    inner ring's hole with an N+ tap bar, with diffusion on either side.
    """
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("ring_case")
    layers = {name: layout.layer(*pair) for name, pair in (
        ("diff", tech.GDS_DIFF), ("tap", tech.GDS_TAP), ("nwell", tech.GDS_NWELL),
        ("nsdm", tech.GDS_NSDM), ("psdm", tech.GDS_PSDM))}

    def draw(kind, region):
        cell.shapes(layers["tap"]).insert(region)
        cell.shapes(layers["nsdm" if kind == "n" else "psdm"]).insert(region)
        if kind == "n":
            cell.shapes(layers["nwell"]).insert(region.sized(WELL_MARGIN))

    # diffusion
    if bar:
        diffusion = [db.Box(0, 0, 2000, 800), db.Box(0, 1200, 2000, 2000)]
    else:
        diffusion = [db.Box(0, 0, 2000, 2000)]
    for box in diffusion:
        cell.shapes(layers["diff"]).insert(box)

    loop = frame(db.Box(-400, -400, 2400, 2400), 200)
    if inner_loop == "first":
        draw("n", loop)

    # rings
    inner_hole = db.Box(0, 0, 2000, 2000).enlarged(HOLE_MARGIN, HOLE_MARGIN)
    outer_hole = inner_hole.enlarged(RING_WIDTH + RING_GAP, RING_WIDTH + RING_GAP)
    inner_kind, outer_kind = ("n", "p") if order == "pn" else ("p", "n")
    draw(inner_kind, frame(inner_hole, RING_WIDTH))
    draw(outer_kind, frame(outer_hole, RING_WIDTH))

    if inner_loop == "last":
        draw("n", loop)
    if side_loop:
        beside = outer_hole.moved(outer_hole.width() + 4 * RING_WIDTH, 0)
        draw("p", frame(beside, RING_WIDTH))
    if bar:
        draw("n", db.Region(db.Box(inner_hole.left, 900, inner_hole.right, 1100)))

    layout.write(str(path))
    return path


if __name__ == "__main__":
    write(sys.argv[1])
