import importlib.util
import random
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from padweave import substrate
from padweave.substrate import SubstrateError, check_rings
from padweave.tech import sky130 as tech

ROOT = Path(__file__).resolve().parents[1]
BUILT = ROOT / "build" / "gds"

spec = importlib.util.spec_from_file_location("ring_cases", ROOT / "tests" / "cases" / "ring_cases.py")
ring_cases = importlib.util.module_from_spec(spec)
spec.loader.exec_module(ring_cases)


def built(name):
    path = BUILT / f"{name}.gds"
    assert path.is_file(), f"{path} is missing; make layout writes it"
    return path


# copies of the built cells with one change

def copy_of(name, tmp_path, change):
    layout = db.Layout()
    layout.read(str(built(name)))
    top = layout.top_cell()
    top.flatten(True)
    change(layout, top)
    path = tmp_path / f"{name}_changed.gds"
    layout.write(str(path))
    return path


def merged(layout, top, pair):
    return db.Region(top.begin_shapes_rec(layout.layer(*pair))).merged()


def ring_edges(layout, top, kind):
    """Outer box and hole box of the built P+ or N+ ring."""
    tap = merged(layout, top, tech.GDS_TAP)
    if kind == "p":
        ring = (tap & merged(layout, top, tech.GDS_PSDM)) - merged(layout, top, tech.GDS_NWELL)
    else:
        ring = tap & merged(layout, top, tech.GDS_NSDM)
    # the units' tap strips inside the N+ ring are pieces of their own, without a hole
    loops = [polygon for polygon in ring.each() if polygon.holes() > 0]
    assert len(loops) == 1
    ring = db.Region(loops[0])
    return ring.bbox(), ring.holes().bbox()


def grid(layout):
    return round(tech.GRID * 0.001 / layout.dbu)


def cut_gap(kind):
    """A gap of one grid step across the bottom side of a ring, half way along."""
    def change(layout, top):
        outer, hole = ring_edges(layout, top, kind)
        x = (outer.left + outer.right) // 2
        tap = top.shapes(layout.layer(*tech.GDS_TAP))
        kept = db.Region(tap) - db.Region(db.Box(x, outer.bottom, x + grid(layout), hole.bottom))
        tap.clear()
        tap.insert(kept)
    return change


def cut_to_a_corner(kind):
    """Two notches of one grid step that leave the two halves of a ring side touching at one point."""
    def change(layout, top):
        outer, hole = ring_edges(layout, top, kind)
        x = (outer.left + outer.right) // 2
        y = (outer.bottom + hole.bottom) // 2
        step = grid(layout)
        tap = top.shapes(layout.layer(*tech.GDS_TAP))
        notches = db.Region([db.Box(x - step, y, x, hole.bottom), db.Box(x, outer.bottom, x + step, y)])
        kept = db.Region(tap) - notches
        tap.clear()
        tap.insert(kept)
    return change


def add_diffusion(place):
    def change(layout, top):
        p_outer, p_hole = ring_edges(layout, top, "p")
        n_outer, n_hole = ring_edges(layout, top, "n")
        y = (n_hole.bottom + n_hole.top) // 2
        x1, x2 = place(grid(layout), p_outer, n_outer, n_hole)
        top.shapes(layout.layer(*tech.GDS_DIFF)).insert(db.Box(x1, y, x2, y + 500))
    return change


DIFFUSION = {
    "outside the P+ ring": lambda step, p_outer, n_outer, n_hole: (p_outer.left - step - 500, p_outer.left - step),
    "between the rings": lambda step, p_outer, n_outer, n_hole: (n_outer.left - 750, n_outer.left - 250),
    "one step into the N+ ring": lambda step, p_outer, n_outer, n_hole: (n_hole.left - step, n_hole.left + 500),
}


# the built cells

@pytest.mark.parametrize("name", ["guard_ring_n", "unit_source_tile", "source_array", "switch_pair_16", "switch_pair_1"])
def test_built_cells_pass(name):
    report = check_rings(built(name))
    assert report.passed, report.lines
    assert "well separation is checked by the wells command" in report.lines[0]


def test_figures_of_the_tile():
    report = check_rings(built("unit_source_tile"))
    assert "diffusion shapes in the P+ ring's hole: 16 inside, 0 outside" in report.lines
    assert "diffusion shapes in the N+ ring's hole: 16 inside, 0 outside" in report.lines


def test_figures_of_the_source_array():
    report = check_rings(built("source_array"))
    assert "diffusion shapes in the P+ ring's hole: 324 inside, 0 outside" in report.lines
    assert "diffusion shapes in the N+ ring's hole: 324 inside, 0 outside" in report.lines


def test_command_exit_and_last_line():
    result = subprocess.run([sys.executable, "-m", "padweave.substrate", "rings", str(built("guard_ring_n"))],
                            capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 0
    assert result.stdout.splitlines()[-1] == "rings: PASS"


# one change to a built cell

@pytest.mark.parametrize("name", ["guard_ring_n", "unit_source_tile", "source_array"])
@pytest.mark.parametrize("kind", ["p", "n"])
def test_gap_of_one_grid_step_fails(tmp_path, name, kind):
    report = check_rings(copy_of(name, tmp_path, cut_gap(kind)))
    assert report.verdict == f"rings: FAIL {kind.upper()}+ ring: 0 closed loops of {kind.upper()}+ tap, one expected"


@pytest.mark.parametrize("kind", ["p", "n"])
def test_ring_closed_only_at_a_corner_fails(tmp_path, kind):
    report = check_rings(copy_of("guard_ring_n", tmp_path, cut_to_a_corner(kind)))
    assert report.verdict == f"rings: FAIL {kind.upper()}+ ring: 0 closed loops of {kind.upper()}+ tap, one expected"


def test_well_across_the_p_ring_fails(tmp_path):
    def change(layout, top):
        outer, hole = ring_edges(layout, top, "p")
        x = (outer.left + outer.right) // 2
        top.shapes(layout.layer(*tech.GDS_NWELL)).insert(db.Box(x, outer.bottom, x + grid(layout), hole.bottom))
    report = check_rings(copy_of("guard_ring_n", tmp_path, change))
    assert report.verdict == "rings: FAIL P+ ring: 0 closed loops of P+ tap, one expected"


def test_unchanged_copy_passes(tmp_path):
    assert check_rings(copy_of("unit_source_tile", tmp_path, lambda layout, top: None)).passed


@pytest.mark.parametrize("where, reason", [
    ("outside the P+ ring", "1 diffusion shapes outside the P+ ring's hole"),
    ("between the rings", "1 diffusion shapes outside the N+ ring's hole"),
    ("one step into the N+ ring", "1 diffusion shapes outside the N+ ring's hole"),
])
def test_diffusion_out_of_a_hole_fails(tmp_path, capsys, where, reason):
    path = copy_of("guard_ring_n", tmp_path, add_diffusion(DIFFUSION[where]))
    assert substrate.main(["rings", str(path)]) == 1
    assert capsys.readouterr().out.splitlines()[-1] == f"rings: FAIL {reason}"


def test_diffusion_touching_the_n_ring_from_inside_passes(tmp_path):
    def place(step, p_outer, n_outer, n_hole):
        return n_hole.left, n_hole.left + 500
    report = check_rings(copy_of("guard_ring_n", tmp_path, add_diffusion(place)))
    assert report.passed, report.lines
    assert "diffusion shapes in the N+ ring's hole: 2 inside, 0 outside" in report.lines


def test_two_top_cells_need_a_cell_name(tmp_path):
    def change(layout, top):
        stray = layout.create_cell("stray")
        stray.shapes(layout.layer(*tech.GDS_DIFF)).insert(db.Box(0, 0, 500, 500))
    path = copy_of("unit_source_tile", tmp_path, change)
    with pytest.raises(SubstrateError, match="2 top cells"):
        check_rings(path)
    assert check_rings(path, cell="unit_source_tile").passed


# hand-drawn cases

def test_nested_rings_pass(tmp_path):
    report = check_rings(ring_cases.write(tmp_path / "case.gds"))
    assert report.passed, report.lines


def test_swapped_rings_fail(tmp_path):
    report = check_rings(ring_cases.write(tmp_path / "case.gds", order="np"))
    assert report.verdict.startswith("rings: FAIL N+ ring: ")
    assert report.verdict.endswith("outside the P+ ring's hole")


@pytest.mark.parametrize("drawn", ["first", "last"])
def test_tap_loop_inside_the_n_ring_is_allowed_in_either_order(tmp_path, drawn):
    report = check_rings(ring_cases.write(tmp_path / "case.gds", inner_loop=drawn))
    assert report.passed, report.lines
    assert "N+ ring: 1 closed loop, 1 hole of 4.000 um x 4.000 um, 1 other N+ tap shapes" in report.lines


def test_second_p_loop_fails(tmp_path):
    report = check_rings(ring_cases.write(tmp_path / "case.gds", side_loop=True))
    assert report.verdict == "rings: FAIL P+ ring: 2 closed loops of P+ tap, one expected"


def test_bar_across_the_n_hole_passes(tmp_path):
    report = check_rings(ring_cases.write(tmp_path / "case.gds", bar=True))
    assert report.passed, report.lines
    assert "N+ ring: 1 closed loop, 2 holes within 4.000 um x 4.000 um, 0 other N+ tap shapes" in report.lines


# inputs that cannot be judged

def test_missing_file_fails(tmp_path, capsys):
    with pytest.raises(SubstrateError, match="no such file"):
        check_rings(tmp_path / "none.gds")
    assert substrate.main(["rings", str(tmp_path / "none.gds")]) == 2
    assert capsys.readouterr().out.splitlines()[-1].startswith("rings: FAIL cannot run: ")


@pytest.mark.parametrize("pair, name", [
    (tech.GDS_TAP, "tap"), (tech.GDS_NSDM, "nsdm"), (tech.GDS_PSDM, "psdm"), (tech.GDS_DIFF, "diff"),
])
def test_missing_layer_fails(tmp_path, pair, name):
    def change(layout, top):
        layout.delete_layer(layout.layer(*pair))
    with pytest.raises(SubstrateError, match=rf"no shapes on {name} \({pair[0]}/{pair[1]}\)"):
        check_rings(copy_of("guard_ring_n", tmp_path, change))


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(random.Random(1).randbytes(4096))
    with pytest.raises(SubstrateError, match="cannot be read"):
        check_rings(path)


def test_truncated_file_fails(tmp_path):
    path = tmp_path / "truncated.gds"
    data = built("guard_ring_n").read_bytes()
    path.write_bytes(data[:len(data) // 2])
    with pytest.raises(SubstrateError, match="cannot be read"):
        check_rings(path)


def test_unknown_cell_fails():
    with pytest.raises(SubstrateError, match="no cell nokit"):
        check_rings(built("guard_ring_n"), cell="nokit")


def test_unit_placed_outside_the_rings_fails(tmp_path):
    layout = db.Layout()
    layout.read(str(built("source_array")))
    top = layout.top_cell()
    unit = layout.cell("unit_source")
    left = top.bbox().left - unit.bbox().width() - 1000
    top.insert(db.CellInstArray(unit.cell_index(), db.Trans(left, 0)))
    path = tmp_path / "unit_outside.gds"
    layout.write(str(path))
    report = check_rings(path)
    assert report.verdict == "rings: FAIL 1 diffusion shapes outside the P+ ring's hole"
