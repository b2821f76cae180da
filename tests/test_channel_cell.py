import pytest

from padweave import spice
from padweave.sizing import cell, driver


def channel(units, delays, fraction=0.002, dip=0.19, current=0.6):
    edges = [driver.Edge(delay=delay, fraction=fraction, fall=18e-12, rise=250e-12, dip=dip,
                         current_frac=current, current_delay=delay + 10e-12) for delay in delays]
    return driver.Channel(units, "tt", edges)


def test_difference_is_a_share_of_the_schematic():
    assert cell.difference(120.0, 100.0) == pytest.approx(0.2)
    assert cell.difference(80.0, 100.0) == pytest.approx(-0.2)
    assert cell.difference(-0.1, -0.2) == pytest.approx(0.5)
    with pytest.raises(ValueError):
        cell.difference(1.0, 0.0)


def test_rows_compare_each_edge_and_the_skew():
    schematic = channel(16, [377e-12, 378e-12])
    extracted = channel(16, [400e-12, 401e-12], dip=0.25)
    small = channel(1, [376e-12, 377e-12])
    found = cell.rows(extracted, schematic, small)
    assert len(found) == 2 * len(cell.FIGURES) + 1
    delay = next(row for row in found if row[:2] == ["crossing delay (ps)", "data rising"])
    assert delay[2:4] == pytest.approx([377.0, 400.0])
    dip = next(row for row in found if row[:2] == ["common_node_dip_v", "data falling"])
    assert dip[4] == pytest.approx(0.25 / 0.19 - 1)
    skew = found[-1]
    assert skew[0] == "skew against 1 unit (ps)"
    assert skew[2:4] == pytest.approx([1.0, 24.0]) and skew[4] is None


@pytest.mark.parametrize("delays, skew", [([380e-12, 390e-12], 12.0), ([390e-12, 380e-12], 13.0)])
def test_skew_takes_the_greatest_spread_in_either_order(delays, skew):
    schematic = channel(16, [377e-12, 378e-12])
    small = channel(1, [377e-12, 378e-12])
    assert cell.rows(channel(16, delays), schematic, small)[-1][3] == pytest.approx(skew)


def test_a_missing_or_foreign_netlist_is_refused(tmp_path):
    condition = spice.CONDITIONS["tt"]
    with pytest.raises(RuntimeError, match="no extracted netlist"):
        cell.cell_channel(tmp_path / "channel.spice", condition)
    other = tmp_path / "other.spice"
    other.write_text(".subckt latch VDDD VSSD D CLK Q QB\n.ends\n")
    with pytest.raises(RuntimeError, match="no subcircuit channel"):
        cell.cell_channel(other, condition)
