import importlib.util
import random
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from padweave import substrate
from padweave.substrate import SubstrateError, check_rings, check_wells, least_distance
from padweave.tech import sky130 as tech

ROOT = Path(__file__).resolve().parents[1]


def cases(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "tests" / "cases" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


well_cases = cases("well_cases")
ring_cases = cases("ring_cases")


def line(report, start):
    found = [text for text in report.lines if text.startswith(start)]
    assert len(found) == 1, report.lines
    return found[0]


# separation of the analog wells

def test_exactly_the_limit_passes(tmp_path):
    report = check_wells(well_cases.exact_limit(tmp_path / "case.gds"))
    assert report.passed, report.lines
    assert "least distance 10.000 um" in line(report, "analog N-wells: 1 well,")
    assert "from (50.400, 0.000) to (40.400, 0.000) um" in line(report, "analog N-wells:")


def test_one_grid_step_short_fails(tmp_path):
    report = check_wells(well_cases.one_step_short(tmp_path / "case.gds"))
    assert report.verdict == "wells: FAIL analog N-well 9.995 um from the deep N-well, less than 10.000 um"


@pytest.mark.parametrize("step, distance, passed", [(7075, "10.005", True), (7070, "9.998", False)])
def test_distance_is_euclidean(tmp_path, step, distance, passed):
    report = check_wells(well_cases.diagonal(tmp_path / "case.gds", step))
    assert report.passed is passed
    assert f"least distance {distance} um" in line(report, "analog N-wells:")


def test_touching_well_fails(tmp_path):
    report = check_wells(well_cases.touching(tmp_path / "case.gds"))
    assert report.verdict == "wells: FAIL 1 analog N-well touching or overlapping the digital N-well"


def test_overlapping_well_is_digital(tmp_path):
    report = check_wells(well_cases.overlapping(tmp_path / "case.gds"))
    assert report.passed, report.lines
    assert line(report, "digital N-well:").startswith("digital N-well: 2 shapes")
    assert line(report, "analog N-wells:").startswith("analog N-wells: 0 wells")


def test_distance_is_kept_from_an_overlapping_well(tmp_path):
    report = check_wells(well_cases.overlapping(tmp_path / "case.gds", near_gap=7400))
    assert report.verdict == "wells: FAIL analog N-well 7.400 um from the deep N-well, less than 10.000 um"


@pytest.mark.parametrize("gaps, where", [
    ((12000, 10500), "from (5.000, 30.900) to (5.000, 20.400) um"),
    ((10500, 12000), "from (50.900, 0.000) to (40.400, 0.000) um"),
])
def test_least_of_two_wells_in_either_order(tmp_path, gaps, where):
    report = check_wells(well_cases.two_wells(tmp_path / "case.gds", gaps))
    assert report.passed, report.lines
    text = line(report, "analog N-wells: 2 wells,")
    assert "least distance 10.500 um" in text and where in text


@pytest.mark.parametrize("gaps", [(12000, 9995), (9995, 12000)])
def test_closer_of_two_wells_fails_in_either_order(tmp_path, gaps):
    report = check_wells(well_cases.two_wells(tmp_path / "case.gds", gaps))
    assert report.verdict == "wells: FAIL analog N-well 9.995 um from the deep N-well, less than 10.000 um"


def test_least_distance_of_boxes():
    generator = random.Random(3)
    keep_out = db.Box(0, 0, 40000, 20000)
    for _ in range(200):
        x, y = (5 * generator.randrange(-12000, 12000) for _ in range(2))
        box = db.Box(x, y, x + 5 * generator.randrange(1, 2000), y + 5 * generator.randrange(1, 2000))
        if db.Region(box).interacting(db.Region(keep_out)).count():
            continue
        dx = max(keep_out.left - box.right, box.left - keep_out.right, 0)
        dy = max(keep_out.bottom - box.top, box.bottom - keep_out.top, 0)
        squared, _, _ = least_distance(db.Region(box), db.Region(keep_out), 10000)
        assert squared == dx * dx + dy * dy, box


def test_other_limit(tmp_path):
    path = well_cases.exact_limit(tmp_path / "case.gds")
    assert not check_wells(path, distance_um=10.005).passed
    assert check_wells(path, distance_um=9.995).passed


# standard cells

def test_standard_cell_inside_passes(tmp_path):
    report = check_wells(well_cases.standard_cell_inside(tmp_path / "case.gds"))
    assert report.passed, report.lines
    assert line(report, "standard cells:") == ("standard cells: 1 instance of 1 cell named sky130_fd_sc_hd__*, "
                                               "1 inside the deep N-well, 0 partly outside, 0 wholly outside")


@pytest.mark.parametrize("case, where", [
    ("standard_cell_partly_outside", "1 partly outside, 0 wholly outside"),
    ("standard_cell_outside", "0 partly outside, 1 wholly outside"),
])
def test_standard_cell_outside_fails(tmp_path, case, where):
    report = check_wells(getattr(well_cases, case)(tmp_path / "case.gds"))
    assert report.verdict == "wells: FAIL 1 standard cell not inside the deep N-well"
    assert where in line(report, "standard cells:")


@pytest.mark.parametrize("x, passed", [(3000, True), (2000, False)])
def test_standard_cell_judged_where_placed(tmp_path, x, passed):
    report = check_wells(well_cases.standard_cell_turned(tmp_path / "case.gds", x))
    assert report.passed is passed, report.lines
    if not passed:
        assert "at (-0.720, 4.810) to (2.190, 6.570) um" in line(report, "standard cells:")


@pytest.mark.parametrize("x, passed", [(190, True), (185, False)])
def test_standard_cell_without_boundary_judged_by_its_wells(tmp_path, x, passed):
    report = check_wells(well_cases.standard_cell_without_boundary(tmp_path / "case.gds", x))
    assert report.passed is passed, report.lines


def test_standard_cell_without_shapes_fails(tmp_path):
    report = check_wells(well_cases.standard_cell_without_shapes(tmp_path / "case.gds"))
    assert report.verdict == ("wells: FAIL standard cell sky130_fd_sc_hd__conb_1 has no prBoundary, nwell, diff "
                              "or tap shape to place it by")


def test_no_standard_cell_is_reported(tmp_path):
    report = check_wells(well_cases.exact_limit(tmp_path / "case.gds"))
    assert line(report, "standard cells:") == "standard cells: no instance of a sky130_fd_sc_hd__* cell"


# the command

@pytest.mark.parametrize("case, code, last", [
    ("exact_limit", 0, "wells: PASS"),
    ("touching", 1, "wells: FAIL 1 analog N-well touching or overlapping the digital N-well"),
    ("no_deep_well", 2, "wells: FAIL cannot run: "),
])
def test_command_exit_and_last_line(tmp_path, case, code, last):
    path = getattr(well_cases, case)(tmp_path / "case.gds")
    result = subprocess.run([sys.executable, "-m", "padweave.substrate", "wells", str(path)],
                            capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == code
    assert result.stdout.splitlines()[-1].startswith(last)


# inputs that cannot be judged

def test_missing_file_fails(tmp_path, capsys):
    with pytest.raises(SubstrateError, match="no such file"):
        check_wells(tmp_path / "none.gds")
    assert substrate.main(["wells", str(tmp_path / "none.gds")]) == 2


def test_no_deep_well_fails(tmp_path, capsys):
    path = well_cases.no_deep_well(tmp_path / "case.gds")
    with pytest.raises(SubstrateError, match=r"no shapes on dnwell \(64/18\)"):
        check_wells(path)
    assert substrate.main(["wells", str(path)]) == 2


def test_garbled_file_fails(tmp_path):
    path = well_cases.garbled(tmp_path / "case.gds")
    with pytest.raises(SubstrateError, match="cannot be read"):
        check_wells(path)
    assert substrate.main(["wells", str(path)]) == 2


def test_unknown_cell_fails(tmp_path):
    with pytest.raises(SubstrateError, match="no cell nokit"):
        check_wells(well_cases.exact_limit(tmp_path / "case.gds"), cell="nokit")


def test_two_top_cells_need_a_cell_name(tmp_path):
    path = well_cases.two_top_cells(tmp_path / "case.gds")
    with pytest.raises(SubstrateError, match="2 top cells"):
        check_wells(path)
    assert check_wells(path, cell="well_case").passed


# both halves

def run_all(path, capsys):
    code = substrate.main(["all", str(path), "--array-cell", "ring_case"])
    return code, capsys.readouterr().out.splitlines()


@pytest.mark.parametrize("order, gap, code, last", [
    ("pn", 10000, 0, "substrate: PASS"),
    ("np", 10000, 1, "substrate: FAIL rings: N+ ring: "),
    ("pn", 9995, 1, "substrate: FAIL wells: analog N-well 9.995 um from the deep N-well"),
    ("np", 9995, 1, "substrate: FAIL rings: N+ ring: "),
])
def test_all_runs_both_halves(tmp_path, capsys, order, gap, code, last):
    rings = ring_cases.write(tmp_path / "rings.gds", order=order)
    path = well_cases.with_rings(tmp_path / "case.gds", rings, gap)
    result, lines = run_all(path, capsys)
    assert result == code
    assert lines[-1].startswith(last)
    assert lines[0].startswith("substrate rings: ring_case of ")
    verdicts = [text for text in lines if text.startswith(("rings: ", "wells: "))]
    assert [text.split(":")[0] for text in verdicts] == ["rings", "wells"]
    assert (verdicts[0] == "rings: PASS") is (order == "pn")
    assert (verdicts[1] == "wells: PASS") is (gap >= 10000)


def test_all_cannot_run_without_a_deep_well(tmp_path, capsys):
    path = ring_cases.write(tmp_path / "rings.gds")
    result, lines = run_all(path, capsys)
    assert result == 2
    assert "rings: PASS" in lines
    assert lines[-1].startswith("substrate: FAIL wells: cannot run: ")


# the built separation cell

SEPARATION = Path(__file__).resolve().parent.parent / "build" / "gds" / "well_separation.gds"


def test_built_separation_cell_passes_both_halves():
    assert SEPARATION.is_file(), f"{SEPARATION} is missing; make layout writes it"
    wells = check_wells(SEPARATION)
    assert wells.passed, wells.lines
    assert any("least distance 10.000 um" in text for text in wells.lines)
    assert any("49 instances of 7 cells" in text and "49 inside the deep N-well" in text for text in wells.lines)
    assert check_rings(SEPARATION, cell="separation_tile").passed


def moved_tile(tmp_path, dx):
    layout = db.Layout()
    layout.read(str(SEPARATION))
    top = layout.top_cell()
    tile = layout.cell("separation_tile").cell_index()
    for instance in list(top.each_inst()):
        if instance.cell_index == tile:
            instance.transform(db.Trans(round(dx / layout.dbu / 1000), 0))
    path = tmp_path / "moved.gds"
    layout.write(str(path))
    return path


def test_analog_well_at_9_9_um_fails(tmp_path):
    report = check_wells(moved_tile(tmp_path, -100))
    assert report.verdict.startswith("wells: FAIL")
    assert any("least distance 9.900 um" in text for text in report.lines)


def test_row_cell_moved_out_of_the_deep_nwell_fails(tmp_path):
    layout = db.Layout()
    layout.read(str(SEPARATION))
    row = layout.cell("separation_decoder")
    first = next(instance for instance in row.each_inst()
                 if layout.cell(instance.cell_index).name.startswith(tech.STD_CELL_PREFIX))
    first.transform(db.Trans(0, round(-3.0 / layout.dbu)))
    path = tmp_path / "cell_out.gds"
    layout.write(str(path))
    assert check_wells(path).verdict == "wells: FAIL 1 standard cell not inside the deep N-well"
