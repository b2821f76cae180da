from pathlib import Path

import pytest

from padweave import spice
from padweave.benches import nets, tran

BUILT_DECK = spice.ROOT / "build" / "stimulus" / "settle.spice"
BUILT_BENCH = spice.ROOT / "build" / "benches" / "settle.spice"
CORE = Path(__file__).parent / "cases" / "dac8_core.spice"
DEVICE = "@m.xdac.xsm1.xm1.msky130_fd_pr__pfet_01v8_lvt[id]"


def with_line(text, line, before="run"):
    lines = text.splitlines()
    return "\n".join(lines[:lines.index(before)] + [line] + lines[lines.index(before):]) + "\n"


# the list

def test_list_holds_the_gates_and_common_node_of_every_channel():
    assert len(nets.NETS) == len(set(nets.NETS)) == 3 * 19
    assert nets.CHANNELS["M1"] == ("GPM1", "GNM1", "CM1")
    assert nets.CHANNELS["L0"] == ("GPL0", "GNL0", "CL0")
    assert tran.gate("M15", "p") == nets.probe("GPM15") == "v(xdac.gpm15)"
    assert tran.common("L3") == "v(xdac.cl3)"


def test_ports_are_the_nets_of_the_dac8_instance_of_the_bench():
    lines = [line.split() for line in BUILT_BENCH.read_text().splitlines()
             if line.lower().startswith(f"{nets.INSTANCE} ")]
    assert len(lines) == 1 and lines[0][-1] == nets.CELL
    assert {net for net in lines[0][1:-1] if net != "0"} == set(nets.PORTS)


# settle deck

def test_built_deck_passes():
    text = BUILT_DECK.read_text()
    assert text == tran.settle_bench()
    nets.check_deck(text)


@pytest.mark.parametrize("line", [f"save {DEVICE}", f"wrdata extra.txt v(outp) {DEVICE}",
                                  f"let current = {DEVICE}"],
                         ids=["save", "wrdata", "let"])
def test_deck_with_a_device_vector_fails(line):
    with pytest.raises(ValueError, match="device vector"):
        nets.check_deck(with_line(tran.settle_bench(), line))


@pytest.mark.parametrize("vector", ["v(xdac.qm1)", "v(xdac.gpm16)", "v(xdac.xsm1.com)"])
def test_deck_with_a_net_outside_the_list_fails(vector):
    with pytest.raises(ValueError, match="not in the list"):
        nets.check_deck(with_line(tran.settle_bench(), f"save {vector}"))


def test_deck_with_a_net_outside_the_list_in_the_table_fails():
    text = tran.settle_bench().replace("v(xdac.cl0)\n.endc", "v(xdac.cl0) v(xdac.qbl0)\n.endc")
    assert text != tran.settle_bench()
    with pytest.raises(ValueError, match="v\\(xdac.qbl0\\) is not in the list"):
        nets.check_deck(text)


@pytest.mark.parametrize("line", ["save all", "save i(vddd)", "save xdac.gpm1", "save v(t1)"])
def test_deck_saving_anything_but_ports_and_listed_nets_fails(line):
    with pytest.raises(ValueError, match="neither a net on a port"):
        nets.check_deck(with_line(tran.settle_bench(), line))


def test_a_port_of_dac8_and_a_listed_net_pass():
    nets.check_deck(with_line(tran.settle_bench(), "save v(iref) v(xdac.GNL0)"))


@pytest.mark.parametrize("line, message", [
    ("write settle.raw", "not a line the check reads"),
    (".save v(xdac.cm1)", "not a line the check reads"),
    ("save", "names no vector"),
    ("VPROBE T1 0 0", "not a net on a port"),
])
def test_deck_lines_the_check_does_not_read_fail(line, message):
    with pytest.raises(ValueError, match=message):
        nets.check_deck(with_line(tran.settle_bench(), line))


def test_deck_without_a_save_line_fails():
    text = "\n".join(line for line in tran.settle_bench().splitlines()
                     if not line.startswith("save"))
    with pytest.raises(ValueError, match="no save line"):
        nets.check_deck(text)


# netlist of dac8

def test_list_is_in_the_netlist_of_dac8():
    nets.check_netlist(nets.NETLIST)


@pytest.mark.parametrize("extra", ["GPM16", "QM1x", "xsm1.cm1"])
def test_list_with_a_net_the_netlist_lacks_fails(extra):
    with pytest.raises(ValueError, match=f"lacks the listed nets {extra}$"):
        nets.check_netlist(nets.NETLIST, nets.NETS + (extra,))


def test_netlist_without_a_channel_fails(tmp_path):
    # the M1 driver and switch gone: GPM1 and GNM1 are nowhere else, CM1 stays on its source
    text = nets.NETLIST.read_text()
    kept = [line for line in text.splitlines()
            if not line.startswith(("xdM1 ", "xsM1 "))]
    path = tmp_path / "dac8.spice"
    path.write_text("\n".join(kept) + "\n")
    with pytest.raises(ValueError, match="lacks the listed nets GPM1, GNM1$"):
        nets.check_netlist(path)


def test_nets_below_an_instance_of_dac8():
    nets.check_netlist(CORE, ("CM1", "QBM1", "xcore.GPM1", "xcore.com", "xcore.xsM1.GN"))
    for net in ("GPM1", "xcore.CM1", "xcore.GPM2", "xcore.xdM1x.GP"):
        with pytest.raises(ValueError, match=f"lacks the listed nets {net}$"):
            nets.check_netlist(CORE, ("CM1", net))
    # the case file holds no latch
    with pytest.raises(ValueError, match="no subcircuit latch"):
        nets.check_netlist(CORE, ("xlM1.Q",))


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(ValueError, match="dac8.spice: missing"):
        nets.check_netlist(tmp_path / "dac8.spice")


@pytest.mark.parametrize("text, message", [
    ("", "no subcircuit dac8"),
    (".subckt dac7 A B\nR1 A B 1k\n.ends\n", "no subcircuit dac8"),
    (".subckt dac8 CLK OUTP\nxsM1 CLK CM1 GPM1 GNM1 OUTP switch_pair\n", "no subcircuit dac8"),
    (".subckt dac8 CLK OUTP\nnonsense GPM1 GNM1\n.ends\n", "not an element line"),
    (".subckt dac8 CLK OUTP\n.include cells.spice\n.ends\n", "not an element line"),
    (".subckt dac8 CLK OUTP\nxsM1 units=16\n.ends\n", "without nodes"),
], ids=["empty", "other cell", "no ends", "garbled line", "control line", "bare instance"])
def test_garbled_netlist_fails(tmp_path, text, message):
    path = tmp_path / "dac8.spice"
    path.write_text(text)
    with pytest.raises(ValueError, match=message):
        nets.check_netlist(path)


def test_netlist_that_is_not_text_fails(tmp_path):
    path = tmp_path / "dac8.spice"
    path.write_bytes(b"\xff\xfe\x00.subckt dac8")
    with pytest.raises(ValueError, match="not text"):
        nets.check_netlist(path)
