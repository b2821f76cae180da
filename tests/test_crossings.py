import math
import time

import pytest

from padweave import crossings, post, spice
from padweave.crossings import Share
from padweave.sizing import driver


# conditions

def test_crossings_are_the_stated_choices():
    assert crossings.corners() == {
        "slow_cold": spice.Condition("slow_cold", "ss", 1.62, -40, "high", "high"),
        "fast_hot": spice.Condition("fast_hot", "ff", 1.62, 125, "low", "low"),
        "slow_rc_low": spice.Condition("slow_rc_low", "ss", 1.62, 125, "low", "low"),
        "fast_rc_high": spice.Condition("fast_rc_high", "ff", 1.98, -40, "high", "high"),
    }
    assert list(crossings.conditions())[:3] == ["tt", "ss", "ff"]


CORNER = '[[corner]]\nname = "{name}"\nprocess = "ff"\nvdd = 1.62\ntemp = 125\n'


@pytest.mark.parametrize("text, message", [
    ("", "no \\[\\[corner\\]\\]"),
    ("[[corner\n", "no \\[\\[corner\\]\\]"),
    ('[[corner]]\nname = "hot"\nprocess = "ff"\ntemp = 125\n', "incomplete"),
    ('[[corner]]\nname = "hot"\nprocess = "ff"\nvdd = "high"\ntemp = 125\n', "incomplete"),
    (CORNER.format(name="hot") * 2, "given twice"),
])
def test_a_garbled_configuration_is_refused(tmp_path, text, message):
    path = tmp_path / "crossings.toml"
    path.write_text(text)
    with pytest.raises(ValueError, match=message):
        crossings.corners(path)


def test_a_crossing_may_not_take_the_name_of_a_locked_corner(tmp_path):
    path = tmp_path / "crossings.toml"
    path.write_text(CORNER.format(name="ff"))
    with pytest.raises(ValueError, match="locked corner"):
        crossings.conditions(path)
    with pytest.raises(ValueError, match="unknown condition"):
        crossings.condition("ff_cold")


def test_res_and_cap_are_nominal_unless_given(tmp_path):
    path = tmp_path / "crossings.toml"
    path.write_text(CORNER.format(name="hot"))
    assert crossings.corners(path)["hot"] == spice.Condition("hot", "ff", 1.62, 125)


# skew parts

def test_latch_and_driver_parts_by_hand_in_both_orders():
    wide = Share(16, 443.4e-12, 299.5e-12)
    narrow = Share(1, 417.6e-12, 292.5e-12)
    middle = Share(8, 439.4e-12, 295.9e-12)
    for shares in ([wide, middle, narrow], [narrow, middle, wide]):
        slowest, fastest, latch, driver_part = crossings.split(shares)
        assert (slowest.units, fastest.units) == (16, 1)
        assert latch == pytest.approx(7.0e-12)
        assert driver_part == pytest.approx(18.8e-12)
        assert latch + driver_part == pytest.approx(wide.gate - narrow.gate)


def test_the_slowest_channel_need_not_be_the_widest():
    shares = [Share(16, 586.5e-12, 399.6e-12), Share(2, 576.4e-12, 392.2e-12),
              Share(1, 582.9e-12, 391.6e-12)]
    slowest, fastest, _, _ = crossings.split(shares)
    assert (slowest.units, fastest.units) == (16, 2)


@pytest.mark.parametrize("shares", [
    [Share(16, 1e-10, 1e-10)],
    [Share(16, math.nan, 1e-10), Share(1, 1e-10, 1e-10)],
    [Share(16, 1e-10, math.inf), Share(1, 1e-10, 1e-10)],
])
def test_split_refuses_too_few_or_broken_channels(shares):
    with pytest.raises(ValueError):
        crossings.split(shares)


def test_width_ratio_by_hand():
    # the final pfets of the 1-unit and 16-unit drivers, 0.42 um per unit of 3.5 and 18.5 units
    assert crossings.NARROW == pytest.approx(1.47)
    assert crossings.WIDE == pytest.approx(7.77)
    assert crossings.width_ratio(73.5e-6, 388.5e-6) == pytest.approx(1.0)
    assert crossings.width_ratio(1.44 * 73.5e-6, 388.5e-6) == pytest.approx(1.44)
    for narrow, wide in ((0.0, 336e-6), (21e-6, -1e-6), (math.nan, 336e-6)):
        with pytest.raises(ValueError):
            crossings.width_ratio(narrow, wide)


def test_a_settle_run_without_its_table_fails(tmp_path):
    with pytest.raises(post.OutputError, match="missing"):
        crossings.gate_delays(tmp_path)


# supply split

NETLIST = """\
* two inverters
.subckt top A C VDD VSS
xa A B VDD VSS inv
xb B C VDD
+ VSS inv
xc A C inv2 units=4
r1 A VSS 1k
.ends
.subckt inv IN OUT vdd VSS
XM1 OUT IN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
XM2 OUT IN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1
.ends
"""


def test_each_instance_gets_its_own_supply_source():
    text, instances = crossings.split_supply(NETLIST, "top", "VDD")
    assert instances == {"xa": ("inv", ""), "xb": ("inv", "")}
    lines = text.splitlines()
    assert "xa A B VDD_xa VSS inv" in lines
    assert "xb B C VDD_xb VSS inv" in lines
    assert "xc A C inv2 units=4" in lines
    top = lines[lines.index(".subckt top A C VDD VSS"):lines.index(".ends")]
    assert "vsense_xa VDD VDD_xa 0" in top and "vsense_xb VDD VDD_xb 0" in top

    text, instances = crossings.split_supply(text, "inv", "VDD")
    assert instances == {"xm1": ("sky130_fd_pr__pfet_01v8", "W=2")}
    assert "XM1 OUT IN VDD_XM1 VDD_XM1 sky130_fd_pr__pfet_01v8" in text
    assert "XM2 OUT IN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1" in text


@pytest.mark.parametrize("cell, port, message", [
    ("bottom", "VDD", "no subcircuit bottom"),
    ("top", "VDDA", "has no port VDDA"),
    ("inv", "VSS", None),
])
def test_split_refuses_what_it_cannot_find(cell, port, message):
    if message is None:
        text, instances = crossings.split_supply(NETLIST, cell, port)
        assert instances == {"xm2": ("sky130_fd_pr__nfet_01v8", "W=1")}
        return
    with pytest.raises(ValueError, match=message):
        crossings.split_supply(NETLIST, cell, port)


def test_split_refuses_an_open_subcircuit_and_one_without_users():
    with pytest.raises(ValueError, match="no .ends"):
        crossings.split_supply(NETLIST.rsplit(".ends", 1)[0], "inv", "VDD")
    with pytest.raises(ValueError, match="no instance"):
        crossings.split_supply(".subckt empty VDD\nr1 VDD 0 1k\n.ends\n", "empty", "VDD")


def test_supply_currents_are_summed_by_block_and_cell():
    instances = {"dac8": {"xl1": ("latch", ""), "xl2": ("latch", ""),
                          "xd1": ("driver", "units=1")},
                 "latch": {"xm17": ("sky130_fd_pr__pfet_01v8", "W=48")},
                 "driver": {"xm1": ("sky130_fd_pr__pfet_01v8", "W='0.84*units'")}}
    output = {"vddd#branch": [-7e-6],
              "v.xdac.vsense_xl1#branch": [3e-6], "v.xdac.vsense_xl2#branch": [3e-6],
              "v.xdac.vsense_xd1#branch": [1e-6],
              "v.xdac.xl1.vsense_xm17#branch": [2.5e-6], "v.xdac.xl2.vsense_xm17#branch": [2e-6],
              "v.xdac.xd1.vsense_xm1#branch": [0.75e-6]}
    total, blocks, cells = crossings.vddd_currents(output, instances)
    assert total == pytest.approx(7e-6)
    assert blocks == pytest.approx({"xl1": 3e-6, "xl2": 3e-6, "xd1": 1e-6})
    assert cells == pytest.approx({("latch", "xm17"): 4.5e-6, ("driver", "xm1"): 0.75e-6})

    del output["v.xdac.xl2.vsense_xm17#branch"]
    with pytest.raises(RuntimeError, match="lacks v.xdac.xl2.vsense_xm17#branch"):
        crossings.vddd_currents(output, instances)


def test_the_supply_deck_sets_the_code_and_refuses_one_outside_the_range():
    condition = spice.CONDITIONS["tt"]
    deck = crossings.vddd_deck(condition, "dac8.spice", 129, gmin=1e-9)
    assert "vd7 d7 0 1.8" in deck and "vd0 d0 0 1.8" in deck and "vd1 d1 0 0" in deck
    assert "gmin=1e-09" in deck
    assert "gmin" not in crossings.vddd_deck(condition, "dac8.spice", 0)
    with pytest.raises(ValueError):
        crossings.vddd_deck(condition, "dac8.spice", 256)


# the skew miss

@pytest.mark.live
def test_channel_skew_at_fast_and_hot_with_a_low_supply(tmp_path):
    condition = crossings.condition("fast_hot")
    channels = [driver.channel(units, condition, tmp_path / f"units{units}") for units in (16, 1)]
    skew = driver.measured_skew(channels)
    assert skew <= driver.SKEW_LIMIT, f"{1e12 * skew:.1f} ps"
