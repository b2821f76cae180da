import math
import os
import re
import stat
from concurrent.futures import ThreadPoolExecutor

import numpy as np
import pytest

from padweave import codemap, spice

CODES = np.arange(256)


def table(units=CODES, full_scale=0.408):
    units = np.asarray(units, dtype=float)
    return {
        "v-sweep": [float(code) for code in CODES],
        "v(outp)": list(full_scale * units / 255),
        "v(outn)": list(full_scale * (255 - units) / 255),
        "i(vdda)": [-1.068e-3] * len(CODES),
    }


def shifted(changes):
    units = CODES.astype(float)
    for code, change in changes.items():
        units[code] += change
    return units


# synthetic tables

def test_exact_mapping_passes():
    mapping = codemap.check(table())
    assert mapping.passed
    assert mapping.greatest_error < 1e-9
    assert mapping.full_scale == pytest.approx(0.408)
    assert mapping.message().startswith("code mapping passes")


def test_thermometer_boundary_off_by_one_fails():
    mapping = codemap.check(table(shifted({16: -1})))
    assert not mapping.passed
    assert mapping.message() == ("code mapping fails: 1 code, first at 16 "
                                 "(15.0 units on OUTP), worst at 16")


def test_row_line_swap_pattern_fails():
    mapping = codemap.check(table(shifted({code: 16 for code in range(80, 96)})))
    assert list(mapping.failing) == list(range(80, 96))
    assert mapping.message().startswith("code mapping fails: 16 codes, first at 80 "
                                        "(96.0 units on OUTP), worst at ")
    assert mapping.worst in range(80, 96)


def test_inverted_transfer_fails():
    mapping = codemap.check(table(255 - CODES))
    assert len(mapping.failing) == 256
    assert mapping.count(0) == pytest.approx(255)
    assert mapping.worst == 0


@pytest.mark.parametrize("change, passes", [(0.49, True), (-0.49, True), (0.51, False),
                                            (-0.51, False)])
def test_tolerance_just_inside_and_past(change, passes):
    mapping = codemap.check(table(shifted({131: change})))
    assert mapping.passed is passes
    assert mapping.worst == 131


@pytest.mark.parametrize("changes, worst", [({30: 2, 200: -3}, 200), ({30: -3, 200: 2}, 30)])
def test_worst_code_in_either_order(changes, worst):
    mapping = codemap.check(table(shifted(changes)))
    assert list(mapping.failing) == [30, 200]
    assert mapping.worst == worst
    assert mapping.greatest_error == pytest.approx(3)
    assert f"worst at {worst}" in mapping.message()


def test_hand_full_scale():
    assert codemap.hand_full_scale() == pytest.approx(0.408)


# refused tables

@pytest.mark.parametrize("column", codemap.COLUMNS)
def test_missing_column_fails(column):
    data = table()
    del data[column]
    with pytest.raises(ValueError, match=f"lacks {re.escape(column)}"):
        codemap.check(data)


def test_truncated_table_fails():
    data = {name: values[:200] for name, values in table().items()}
    with pytest.raises(ValueError, match="holds 200 codes, expected 256"):
        codemap.check(data)


def test_ragged_columns_fail():
    data = table()
    data["v(outn)"] = data["v(outn)"][:-1]
    with pytest.raises(ValueError, match="differ in length"):
        codemap.check(data)


def test_codes_out_of_order_fail():
    data = table()
    data["v-sweep"][40], data["v-sweep"][41] = 41.0, 40.0
    with pytest.raises(ValueError, match="row 40 holds code 41, expected 40"):
        codemap.check(data)


def test_codes_from_one_fail():
    data = table()
    data["v-sweep"] = [code + 1.0 for code in data["v-sweep"]]
    with pytest.raises(ValueError, match="row 0 holds code 1"):
        codemap.check(data)


@pytest.mark.parametrize("column", codemap.COLUMNS)
@pytest.mark.parametrize("value", [math.nan, math.inf, -math.inf])
def test_non_finite_value_fails(column, value):
    data = table()
    data[column][77] = value
    with pytest.raises(ValueError, match=rf"non-finite {re.escape(column)} in row 77"):
        codemap.check(data)


def test_garbled_value_fails():
    data = table()
    data["v(outp)"][5] = "0.0x8"
    with pytest.raises(ValueError, match="not a number"):
        codemap.check(data)


@pytest.mark.parametrize("outp, outn", [(0.0, 0.0), (0.1, -0.2)])
def test_non_positive_output_sum_fails(outp, outn):
    data = table()
    data["v(outp)"][12], data["v(outn)"][12] = outp, outn
    with pytest.raises(ValueError, match="at code 12"):
        codemap.check(data)


# netlist and deck

def test_netlist_with_other_port_order_fails(tmp_path):
    path = tmp_path / "dac8.spice"
    text = spice.netlist("dac8").read_text().replace("OUTP OUTN VDDA", "OUTN OUTP VDDA", 1)
    path.write_text(text)
    with pytest.raises(RuntimeError, match="dac8 ports are"):
        codemap.check_netlist(path)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(RuntimeError, match="netlist not found"):
        codemap.check_netlist(tmp_path / "absent.spice")


@pytest.mark.parametrize("corner", spice.CORNERS)
def test_deck_carries_the_corner(corner):
    condition = spice.CONDITIONS[corner]
    lines = codemap.deck(condition, "/netlist/dac8.spice").splitlines()
    for line in spice.model_lines(condition) + [
            spice.OPTIONS, ".include /netlist/dac8.spice", f".param supply={condition.supply:g}",
            "vclk clk 0 0", "iref iref vssa 16u", "dc vcode 0 255 1"]:
        assert line in lines


# command line, with a stand-in for ngspice

@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    def install(body):
        folder = tmp_path / "bin"
        folder.mkdir(exist_ok=True)
        path = folder / "ngspice"
        path.write_text("#!/bin/sh\n" + body + "\n")
        path.chmod(path.stat().st_mode | stat.S_IEXEC)
        monkeypatch.setenv("PATH", f"{folder}:{os.environ['PATH']}")

    monkeypatch.setattr(codemap, "RUNS", tmp_path / "runs")
    return install


def table_text(data):
    names = list(data)
    rows = [" ".join(names)]
    rows += [" ".join(f"{data[name][row]:.8e}" for name in names) for row in range(len(CODES))]
    return "\n".join(rows) + "\n"


def writes(tmp_path, text):
    path = tmp_path / "table.txt"
    path.write_text(text)
    return f"cp {path} out.txt"


def test_cli_passes_on_exact_mapping(tmp_path, fake_ngspice, capsys):
    fake_ngspice(writes(tmp_path, table_text(table())))
    assert codemap.main(["--corner", "tt"]) == 0
    output = capsys.readouterr().out
    assert "full-scale V(OUTP) at code 255: 0.4080 V" in output
    assert "code mapping passes" in output


def test_cli_fails_on_wrong_mapping(tmp_path, fake_ngspice, capsys):
    units = shifted({code: 16 for code in range(80, 96)})
    fake_ngspice(writes(tmp_path, table_text(table(units))))
    assert codemap.main(["--corner", "ss"]) == 1
    assert "code mapping fails: 16 codes, first at 80" in capsys.readouterr().out


@pytest.mark.parametrize("body, message", [
    ("echo 'Error: unknown subckt: dac8'", "ngspice reported an error"),
    ("exit 1", "ngspice exited with 1"),
    ("true", "wrote no out.txt"),
    ("printf 'v-sweep v(outp) v(outn) i(vdda)\\n0 0.1 0.x -1e-3\\n' > out.txt",
     "unreadable ngspice table"),
    ("printf 'v-sweep v(outp) v(outn) i(vdda)\\n0 0 0.4 -1e-3\\n1 0.01 0.39 -1e-3\\n' > out.txt",
     "holds 2 codes"),
])
def test_cli_error_exits_with_two(fake_ngspice, capsys, body, message):
    fake_ngspice(body)
    assert codemap.main(["--corner", "ff"]) == 2
    assert message in capsys.readouterr().err


def test_cli_missing_netlist_exits_with_two(tmp_path, fake_ngspice, capsys):
    fake_ngspice("exit 1")
    assert codemap.main(["--corner", "tt", "--netlist", str(tmp_path / "absent.spice")]) == 2
    assert "netlist not found" in capsys.readouterr().err


# the real schematic, corners side by side

@pytest.fixture(scope="module")
def live():
    with ThreadPoolExecutor(max_workers=3) as pool:
        futures = {corner: pool.submit(codemap.simulate, corner) for corner in spice.CORNERS}
        yield futures


@pytest.mark.parametrize("corner", spice.CORNERS)
@pytest.mark.live
def test_live_mapping_passes(live, corner):
    mapping = live[corner].result()
    assert mapping.passed, mapping.message()


@pytest.mark.live
def test_live_full_scale_agrees_with_hand_value(live):
    mapping = live["tt"].result()
    hand = codemap.hand_full_scale()
    assert abs(mapping.full_scale / hand - 1) < 0.1, (
        f"V(OUTP) at code 255 is {mapping.full_scale:.4f} V, hand value {hand:.3f} V")
