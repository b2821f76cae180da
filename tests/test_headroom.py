import importlib
import io
import math

import pytest

from padweave import spice
from padweave.sizing import headroom
from padweave.sizing.headroom import HeadroomError, Row, Stack

TT = spice.CONDITIONS["tt"]
SMALL = Stack(("x0", "x1"), ("xm1", "sky130_fd_pr__pfet_01v8"),
              ("xm2", "sky130_fd_pr__pfet_01v8_lvt"), "mid")


def row(name="tt", source=0.1, cascode=0.3):
    condition = spice.CONDITIONS.get(name) or spice.Condition(name, "tt", 1.8, 27)
    return Row(condition, 0.79, 0.55, 0.72, source, cascode, 64e-6, -0.01, 0.408, 48e-6)


def output(middles=(1.40, 1.41), vdsats=((0.20, 0.19), (0.20, 0.19)), load=0.408,
           applied=(0.0, 0.408), current=(64e-6, 63.99e-6)):
    table = {"v-sweep": list(applied), "v(vbc)": [0.79] * 2, "v(vbp)": [0.55] * 2,
             "v(com)": [0.70, 0.72], "v(outp)": list(applied), "v(load)": [load] * 2,
             "i(voutp)": list(current), "i(vbias)": [-48e-6] * 2}
    for unit, middle, (source, cascode) in zip(SMALL.units, middles, vdsats):
        table[SMALL.middle_node(unit)] = [middle] * 2
        table[SMALL.vdsat(unit, SMALL.source)] = [source] * 2
        table[SMALL.vdsat(unit, SMALL.cascode)] = [cascode] * 2
    return table


# judging

@pytest.mark.parametrize("kind", headroom.KINDS)
def test_margin_just_below_zero_fails(kind):
    margins = {"source": 0.1, "cascode": 0.3, kind: -1e-3}
    verdict = headroom.judge([row("tt"), row("ss", margins["source"], margins["cascode"])])
    assert not verdict.passed
    assert verdict.failing == ("ss",)
    assert verdict.negative == (("ss", kind, -1e-3),)


@pytest.mark.parametrize("kind", headroom.KINDS)
def test_margin_just_above_zero_passes(kind):
    margins = {"source": 0.1, "cascode": 0.3, kind: 1e-3}
    verdict = headroom.judge([row("ss", margins["source"], margins["cascode"])])
    assert verdict.passed
    assert verdict.least == ("ss", kind, 1e-3)


def test_every_failing_condition_is_named():
    verdict = headroom.judge([row("ss", -0.02, 0.1), row("tt"), row("ss_cold", 0.1, -0.01),
                              row("ff", -0.01, -0.03)])
    assert verdict.failing == ("ss", "ss_cold", "ff")
    assert verdict.least == ("ff", "cascode", -0.03)


@pytest.mark.parametrize("order", [1, -1])
def test_least_margin_across_rows_in_either_order(order):
    rows = [row("ss", 0.12, 0.30), row("ss_cold", 0.08, 0.20)][::order]
    assert headroom.judge(rows).least == ("ss_cold", "source", 0.08)


@pytest.mark.parametrize("source, cascode, least", [(0.05, 0.04, ("tt", "cascode", 0.04)),
                                                    (0.04, 0.05, ("tt", "source", 0.04))])
def test_least_margin_within_a_row_in_either_order(source, cascode, least):
    assert headroom.judge([row("ff", 0.2, 0.2), row("tt", source, cascode)]).least == least


@pytest.mark.parametrize("rows", [[], [row("tt", float("nan"), 0.1)], [row("tt", 0.1, None)]])
def test_judge_refuses_empty_or_unfinished_rows(rows):
    with pytest.raises(HeadroomError):
        headroom.judge(rows)


# figures from an output table

def test_figures_of_a_table():
    figures = headroom.figures(output(), TT, SMALL)
    assert figures.source_margin == pytest.approx(1.8 - 1.41 - 0.20)
    assert figures.cascode_margin == pytest.approx(1.40 - 0.72 - 0.19)
    assert figures.switch_node == 0.72
    assert figures.msb_current == 63.99e-6
    assert figures.change == pytest.approx(-0.015625)
    assert figures.full_scale == pytest.approx(0.408)
    assert figures.bias_current == 48e-6


@pytest.mark.parametrize("middles", [(1.40, 1.43), (1.43, 1.40)])
def test_least_unit_margin_in_either_order(middles):
    figures = headroom.figures(output(middles), TT, SMALL)
    assert figures.source_margin == pytest.approx(1.8 - 1.43 - 0.20)
    assert figures.cascode_margin == pytest.approx(1.40 - 0.72 - 0.19)


def test_full_scale_is_the_load_resistance_times_the_live_current():
    assert headroom.full_scale_voltage(400.0) == pytest.approx(255 * 4e-6 * 400)


def garble(table, column, values):
    table = dict(table)
    if values is None:
        del table[column]
    else:
        table[column] = values
    return table


@pytest.mark.parametrize("column, values, message", [
    ("v(com)", None, "lacks v\\(com\\)"),
    (SMALL.vdsat("x1", SMALL.cascode), None, "lacks @m.xsource.x1.xm2"),
    ("v(vbc)", [0.79, float("nan")], "non-finite"),
    ("v(vbc)", [0.79, float("inf")], "non-finite"),
    ("v(vbc)", [0.79, "0.79"], "non-finite"),
    ("v(com)", [0.70, 0.71, 0.72], "3 rows of v\\(com\\)"),
    ("v(com)", [0.72], "1 rows of v\\(com\\)"),
    ("v(outp)", [0.0, 0.4], "held at"),
    ("v(outp)", [0.01, 0.408], "held at"),
    ("v(load)", [0.0, 0.0], "not positive"),
    ("i(voutp)", [64e-6, 0.0], "delivers"),
    (SMALL.vdsat("x0", SMALL.source), [0.2, -0.2], "vdsat"),
])
def test_figures_refuse_a_garbled_table(column, values, message):
    with pytest.raises(HeadroomError, match=message):
        headroom.figures(garble(output(), column, values), TT, SMALL)


def test_figures_refuse_an_empty_table():
    with pytest.raises(HeadroomError, match="lacks v-sweep"):
        headroom.figures({}, TT, SMALL)


@pytest.mark.parametrize("text", ["v-sweep v(vbc)\n0.0 abc\n", "v-sweep v(vbc)\n0.0\n",
                                  "v-sweep v(vbc)\n", ""])
def test_a_garbled_output_file_fails(tmp_path, monkeypatch, text):
    def written(folder, deck, output="out.txt"):
        path = tmp_path / output
        path.write_text(text)
        return spice.read_columns(path)

    monkeypatch.setattr(spice, "run", written)
    with pytest.raises(HeadroomError, match="^tt: "):
        headroom.measure("tt", tmp_path / "run", SMALL)


@pytest.mark.live
def test_a_missing_output_file_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(headroom, "deck", lambda *args: (
        "deck that writes no table\nv1 a 0 1\nr1 a 0 1k\n.control\nop\nquit\n.endc\n.end\n"))
    with pytest.raises(HeadroomError, match="tt: ngspice wrote no out.txt"):
        headroom.measure("tt", spice.ROOT / "build" / "char" / "headroom" / "test" / "no_table",
                         SMALL)


def test_unknown_condition_and_too_many_workers_fail():
    with pytest.raises(HeadroomError, match="unknown condition"):
        headroom.measure("typical")
    with pytest.raises(HeadroomError, match="between 1 and 3"):
        headroom.measure_all(workers=4)


# netlist

def test_stack_names_from_the_netlist():
    units = headroom.stack()
    assert len(units.units) == 16
    assert units.source[1] == "sky130_fd_pr__pfet_01v8"
    assert units.cascode[1] == "sky130_fd_pr__pfet_01v8_lvt"
    assert units.vdsat(units.units[0], units.source).startswith(f"@m.xsource.{units.units[0]}.")


def test_stack_refuses_a_short_msb_source(tmp_path):
    text = spice.netlist("dac8").read_text()
    lines = [line for line in text.splitlines() if not line.startswith("x15 VDDA VBP VBC OUT")]
    path = tmp_path / "dac8.spice"
    path.write_text("\n".join(lines))
    with pytest.raises(HeadroomError, match="15 unit_source"):
        headroom.stack(path)


@pytest.mark.parametrize("text", ["", ".subckt msb_source VDDA VBP VBC OUT\n.ends\n"])
def test_stack_refuses_a_netlist_without_the_cells(tmp_path, text):
    path = tmp_path / "dac8.spice"
    path.write_text(text)
    with pytest.raises(HeadroomError):
        headroom.stack(path)


def test_import_prints_nothing(capsys):
    importlib.reload(headroom)
    assert capsys.readouterr().out == ""


# live runs on the netlists

@pytest.fixture(scope="module")
def runs():
    return headroom.measure_all(folder=spice.ROOT / "build" / "char" / "headroom" / "test")


@pytest.mark.live
def test_every_margin_is_positive_at_every_condition(runs):
    assert [item.condition.name for item in runs.rows] == list(spice.CONDITIONS)
    verdict = headroom.judge(runs.rows)
    assert verdict.passed, f"negative margin at {', '.join(verdict.failing)}: {verdict.negative}"


@pytest.mark.live
def test_tt_agrees_with_hand_calculation(runs):
    tt = next(item for item in runs.rows if item.condition.name == "tt")
    assert tt.msb_current == pytest.approx(16 / 4 * 16e-6, rel=0.05)
    assert tt.full_scale == pytest.approx(255 * 4e-6 * 400, rel=0.10)


@pytest.mark.live
def test_report_prints_every_condition(runs):
    out = io.StringIO()
    headroom.report(out, runs)
    lines = out.getvalue().splitlines()
    for name in spice.CONDITIONS:
        assert any(line.split()[:1] == [name] for line in lines)
    assert lines[-1].startswith("least margin: +")
    assert all(math.isfinite(item.change) for item in runs.rows)
