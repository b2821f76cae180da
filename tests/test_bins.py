import re
from pathlib import Path

import pytest

from padweave import bins, spice
from padweave.bins import BinError, Point, Result, Target
from padweave.sizing import driver

CASES = Path(__file__).parent / "cases"
STANDIN = CASES / "standin_bins.spice"
SCALE = 1e-6


def standin_lines(condition):
    return [f".include {STANDIN.resolve()}", f".option scale={SCALE:g}",
            f".temp {condition.temperature:g}"]


def standin_bins(path=STANDIN, device="standin__nfet"):
    return bins.read_bins(path, [device])[device].bins


def edited(tmp_path, old, new, count=1):
    text = STANDIN.read_text()
    assert old in text
    path = tmp_path / "models.spice"
    path.write_text(text.replace(old, new, count))
    return path


def reordered(tmp_path):
    text = STANDIN.read_text()
    head, *cards = re.split(r"(?m)^(?=\.model )", text)
    path = tmp_path / "reordered.spice"
    path.write_text(head + "".join(reversed(cards)))
    return path


# parsing

def test_standin_bins_are_read_in_metres():
    binned = bins.read_bins(STANDIN, ["standin__nfet", "standin__nfet_jump"])
    assert binned["standin__nfet"].model == "standin_model"
    assert binned["standin__nfet"].instance == "Mstandin__nfet"
    first = binned["standin__nfet"].bins[0]
    assert (first.name, first.lmin, first.lmax, first.wmin, first.wmax) == (
        "standin_model.1", 1.5e-7, 1e-6, 5e-7, 1e-5)
    assert [item.name for item in binned["standin__nfet_jump"].bins] == [
        "standin_jump_model.1", "standin_jump_model.2"]


def test_missing_model_file_fails(tmp_path):
    with pytest.raises(BinError, match="model file not found"):
        bins.read_bins(tmp_path / "nothing.spice", ["standin__nfet"])


def test_limits_on_the_model_line_are_read(tmp_path):
    path = edited(tmp_path, ".model standin_model.3 nmos\n+ level = 54 version = 4.5\n+ lmin",
                  ".model standin_model.3 nmos level = 54 version = 4.5 lmin")
    assert standin_bins(path)[2] == bins.Bin("standin_model.3", 1.5e-7, 4e-6, 1e-5, 2e-5)


def test_command_stops_without_the_kit_model_file(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(BinError, match="model file not found"):
        bins.model_file()
    assert bins.main(["list"]) == 2
    assert "model file not found" in capsys.readouterr().err


def test_garbled_limit_value_fails(tmp_path):
    path = edited(tmp_path, "lmax = 4e-06 wmin = 5e-07", "lmax = 4e-0x6 wmin = 5e-07")
    with pytest.raises(BinError, match="lmax .* is not a number"):
        standin_bins(path)


def test_unparsed_limit_line_fails(tmp_path):
    path = edited(tmp_path, "+ lmin = 1e-06 lmax = 4e-06", "+ lmin 1e-06 lmax = 4e-06")
    with pytest.raises(BinError, match="unparsed limit line"):
        standin_bins(path)


def test_card_without_a_limit_fails(tmp_path):
    path = edited(tmp_path, "+ wmax = 2e-05\n", "")
    with pytest.raises(BinError, match="without wmax"):
        standin_bins(path)


def test_model_without_bins_fails(tmp_path):
    path = edited(tmp_path, "standin_jump_model.", "standin_other_model.", count=2)
    with pytest.raises(BinError, match="standin_jump_model of standin__nfet_jump has no bins"):
        standin_bins(path, "standin__nfet_jump")


def test_unknown_device_fails():
    with pytest.raises(BinError, match="no subcircuit standin__pfet"):
        bins.read_bins(STANDIN, ["standin__pfet"])


@pytest.mark.parametrize("text, value", [("650000u", 0.65), ("1e+06u", 1.0), ("2E-6", 2e-6),
                                         ("1.0u", 1e-6), ("3meg", 3e6), ("0.5", 0.5)])
def test_spice_numbers(text, value):
    assert bins.number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["", "1e-6x", "u", "1..2"])
def test_garbled_number_fails(text):
    with pytest.raises(BinError):
        bins.number(text)


def test_kit_scale_is_a_micrometre():
    assert bins.kit_scale() == pytest.approx(1e-6)


# edges

@pytest.mark.parametrize("order", ["file", "reversed"])
def test_interior_edges_in_either_order_of_the_cards(tmp_path, order):
    path = STANDIN if order == "file" else reordered(tmp_path)
    found = {(edge.dimension, bins.picometres(edge.value), edge.below.name, edge.above.name)
             for edge in bins.edges(standin_bins(path))}
    assert found == {("L", 1_000_000, "standin_model.1", "standin_model.2"),
                     ("W", 10_000_000, "standin_model.1", "standin_model.3"),
                     ("W", 10_000_000, "standin_model.2", "standin_model.3")}


@pytest.mark.parametrize("length, width", [(0.15, 2), (4, 2), (0.5, 0.5), (0.5, 20)])
def test_outer_limits_are_no_edge(length, width):
    assert bins.edges_at(standin_bins(), length * SCALE, width * SCALE) == []


@pytest.mark.parametrize("length, width, expected", [
    (1, 2, {"L"}), (0.5, 10, {"W"}), (1, 10, {"L", "W"}), (1.001, 2, set()), (0.999, 2, set())])
def test_device_on_an_edge(length, width, expected):
    found = bins.edges_at(standin_bins(), length * SCALE, width * SCALE)
    assert {edge.dimension for edge in found} == expected


@pytest.mark.parametrize("length, width", [(0.149, 2), (4.001, 2), (0.5, 0.499), (2, 20.001)])
def test_device_outside_every_bin_fails(length, width):
    with pytest.raises(BinError, match="outside every bin"):
        bins.edges_at(standin_bins(), length * SCALE, width * SCALE)


def test_placed_device_outside_every_bin_names_it():
    devices = [bins.Device("cell", "XM1", "standin__nfet", 2, 1),
               bins.Device("cell", "XM2", "standin__nfet", 2, 5)]
    with pytest.raises(BinError, match="cell XM2 .*outside every bin"):
        bins.placed(devices, STANDIN, SCALE)


def test_on_edges_keeps_only_devices_on_an_edge():
    devices = [bins.Device("cell", "XM1", "standin__nfet", 2, 1),
               bins.Device("cell", "XM2", "standin__nfet", 2, 0.5)]
    assert [item.device.name for item in bins.on_edges(devices, STANDIN, SCALE)] == ["XM1"]


# devices of the design

def test_units_values_are_those_of_the_channels():
    values = bins.units_values()
    assert values["driver"] == values["switch_pair"] == sorted(driver.SIZES)


def own_listing():
    return {(item.device.cell, item.device.name, item.device.units): bins.describe(item)
            for item in bins.on_edges(bins.own_devices())}


def test_only_the_sources_and_the_bias_lie_on_edges():
    found = own_listing()
    assert found[("unit_source", "XM1", None)] == "L = 2 um"
    assert found[("unit_source_dummy", "XM1", None)] == "L = 2 um"
    assert found[("bias", "XM5", None)] == "L = 2 um"
    assert found[("bias", "XM8", None)] == "L = 8 um"
    assert {cell for cell, _, _ in found} == {"unit_source", "unit_source_dummy", "bias"}


@pytest.mark.parametrize("cell, name, units", [
    ("unit_source", "XM2", None), ("unit_source_dummy", "XM2", None), ("switch_pair", "XM1", 1),
    ("driver", "XM2", 1), ("driver", "XM3", 1), ("driver", "XM8", 16), ("latch", "XM2", None),
    ("latch", "XM18", None), ("guard_ring_p", "XM1", None)])
def test_moved_devices_lie_inside_a_bin(cell, name, units):
    devices = {(item.device.cell, item.device.name, item.device.units): item
               for item in bins.placed(bins.own_devices())}
    assert (cell, name, units) in devices
    assert devices[(cell, name, units)].edges == ()


def test_every_own_edge_device_has_a_bias():
    for target in bins.targets(bins.on_edges(bins.own_devices())):
        assert target.kind in ("source", "copy", "nfet diode", "nfet mirror", "lvt diode",
                               "capacitor vbp", "capacitor vbc", "cascode", "switch", "logic")


def test_device_without_a_bias_fails():
    with pytest.raises(BinError, match="no bias for loads XM1"):
        bins.bias_kind(bins.Device("loads", "XM1", "sky130_fd_pr__nfet_01v8", 1, 1))


def test_standard_cell_sizes_are_read_in_kit_units():
    devices = bins.kit_devices()
    assert {device.cell for device in devices} == {"sky130_fd_sc_hd__a21o_1"}
    assert {(device.model, device.width, device.length) for device in devices} == {
        ("sky130_fd_pr__nfet_01v8", 0.65, 0.15), ("sky130_fd_pr__pfet_01v8_hvt", 1.0, 0.15)}


# judging

def result(currents, cggs=(1.0, 1.0, 1.0), bins_=("a.1", "a.1", "a.2"), other=None):
    target = Target("standin__nfet", 2.0, 1.0, "L", "logic")
    points = {"plain": [Point(value, current, cgg, name) for value, current, cgg, name
                        in zip((0.998, 1.0, 1.002), currents, cggs, bins_)]}
    if other is not None:
        points["spe"] = [Point(item.value, item.current * other, item.cgg, item.bin)
                         for item in points["plain"]]
    return Result(target, "tt", points)


def test_edge_departure_is_against_the_mean_of_the_neighbours():
    assert bins.edge_departure([1.0, 1.01, 1.0]) == pytest.approx(0.01)
    assert bins.edge_departure([0.98, 1.0, 1.04]) == pytest.approx(1.0 / 1.01 - 1)


@pytest.mark.parametrize("factor, passes", [(0.99, True), (1.01, False)])
def test_current_just_inside_and_past_the_tolerance(factor, passes):
    bump = 1 + bins.CURRENT_TOLERANCE * factor
    assert (result((1.0, bump, 1.0)).failures() == []) is passes


@pytest.mark.parametrize("factor, passes", [(0.99, True), (1.01, False)])
def test_cgg_just_inside_and_past_the_tolerance(factor, passes):
    dip = 1 - bins.CGG_TOLERANCE * factor
    assert (result((1.0, 1.0, 1.0), cggs=(1.0, dip, 1.0)).failures() == []) is passes


@pytest.mark.parametrize("factor, passes", [(0.99, True), (1.01, False)])
def test_modes_just_inside_and_past_the_tolerance(factor, passes):
    other = 1 + bins.CURRENT_TOLERANCE * factor
    assert (result((1.0, 1.0, 1.0), other=other).failures() == []) is passes


def test_neighbours_in_one_bin_fail():
    assert result((1.0, 1.0, 1.0), bins_=("a.1", "a.1", "a.1")).failures() == [
        "plain neighbours both in a.1"]


@pytest.mark.parametrize("currents", [(1.0, 1.03, 1.03), (1.03, 1.03, 1.0)])
def test_a_jump_of_three_percent_fails_on_either_side(currents):
    assert result(currents).failures()


def test_chosen_bin_is_read_from_showmod(tmp_path):
    path = tmp_path / "bin.txt"
    path.write_text(" BSIM4v5 models\n      model    x1:nshort_model.48\n\n  lmin  1.5e-07\n")
    assert bins.chosen_bin(path) == "nshort_model.48"
    path.write_text("")
    with pytest.raises(BinError, match="no model name"):
        bins.chosen_bin(path)


def test_deck_biases_a_pfet_from_its_supply():
    target = Target("sky130_fd_pr__pfet_01v8", 4.0, 2.0, "L", "source")
    text = bins.deck(target, "Msky130_fd_pr__pfet_01v8", 2.002, spice.CONDITIONS["tt"],
                     model_lines=lambda condition: ["* models"])
    assert "x1 d g s b sky130_fd_pr__pfet_01v8 W=4.000000 L=2.002000 nf=1" in text
    assert "vs s 0 1.800000" in text
    assert "vg g 0 0.547000" in text
    assert "vd d 0 1.408000" in text
    assert "@m.x1.msky130_fd_pr__pfet_01v8[cgg]" in text


# live

@pytest.mark.live
def test_standin_pair_with_a_jump_fails_and_the_smooth_one_passes(tmp_path):
    binned = bins.read_bins(STANDIN, ["standin__nfet", "standin__nfet_jump"])
    found = {}
    for device in binned:
        target = Target(device, 2.0, 1.0, "L", "logic")
        found[device] = bins.run_target(target, binned[device].instance, spice.CONDITIONS["tt"],
                                        tmp_path / device, model_lines=standin_lines)
    assert found["standin__nfet"].failures() == []
    jump = found["standin__nfet_jump"]
    assert jump.bins("plain")[0] != jump.bins("plain")[2]
    assert any("plain current" in failure for failure in jump.failures())
    assert any("spe current" in failure for failure in jump.failures())


@pytest.fixture(scope="module")
def kit_results(tmp_path_factory):
    return bins.check(bins.targets(bins.on_edges(bins.own_devices())),
                      folder=tmp_path_factory.mktemp("bins"))


CURRENT_KINDS = ("source", "copy", "nfet diode", "nfet mirror", "lvt diode", "capacitor vbp",
                 "capacitor vbc")


@pytest.mark.live
def test_source_and_bias_devices_agree_at_their_edges(kit_results):
    checked = [item for item in kit_results if item.target.kind in CURRENT_KINDS]
    assert len(checked) == 3 * len(CURRENT_KINDS)
    assert {item.target.label(): item.failures() for item in checked if item.failures()} == {}


@pytest.mark.live
def test_every_own_device_agrees_at_its_edges(kit_results):
    assert [item.target.label() for item in kit_results if item.failures()] == []
