"""The netlists that every schematic simulation reads give each MOS device its junctions."""

import pytest

from padweave import spice

WITH = ("XM1 OUTP GP COM VDDA sky130_fd_pr__pfet_01v8_lvt L=0.35 W=units nf=1 "
        "ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'\n"
        "+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' m=1\n")
WITHOUT = "XM2 OUTN GN COM VDDA sky130_fd_pr__pfet_01v8_lvt L=0.35 W=units nf=1 m=1\n"


def netlist(*lines, top=".subckt switch_pair VDDA COM GP GN OUTP OUTN"):
    return top + "\n" + "".join(lines) + ".ends\n"


@pytest.mark.parametrize("cell", ["switch_pair", "dac8"])
def test_simulated_netlists_carry_junctions(cell):
    text = spice.netlist(cell).read_text()
    assert spice.devices_without_junctions(text, cell) == []


def test_device_with_its_junctions_passes():
    assert spice.devices_without_junctions(netlist(WITH), "switch_pair") == []


def test_device_without_junctions_is_named():
    assert spice.devices_without_junctions(netlist(WITH, WITHOUT), "switch_pair") == ["XM2"]


@pytest.mark.parametrize("name", spice.JUNCTIONS)
def test_one_missing_junction_is_enough_to_fail(name):
    line = WITH.replace(f" {name}=", f" x{name}=")
    assert spice.devices_without_junctions(netlist(line), "switch_pair") == ["XM1"]


def test_nmos_and_other_flavours_are_checked():
    line = WITHOUT.replace("pfet_01v8_lvt", "nfet_01v8").replace("XM2", "XM7")
    assert spice.devices_without_junctions(netlist(WITH, line), "switch_pair") == ["XM7"]


def test_top_cell_written_flat_is_refused():
    # xschem without top_is_subckt comments the top cell's subckt line out
    text = netlist(WITH, top="**.subckt switch_pair VDDA COM GP GN OUTP OUTN")
    with pytest.raises(ValueError, match="not a subcircuit"):
        spice.devices_without_junctions(text, "switch_pair")


@pytest.mark.parametrize("text", ["", "garbage\n", netlist("R1 A B 100\n")],
                         ids=["empty", "garbled", "no mos"])
def test_netlist_without_devices_is_refused(text):
    with pytest.raises(ValueError):
        spice.devices_without_junctions(text, "switch_pair")
