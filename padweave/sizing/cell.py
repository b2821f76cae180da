import argparse
import sys
from pathlib import Path

from padweave import spice
from padweave.sizing import driver
from padweave.sizing.unit import MSB_UNITS, UNIT_CURRENT, table

CELL_DECK = spice.ROOT / "char" / "channel_cell.spice"
RUNS = spice.ROOT / "build" / "char" / "channel_cell"

# a difference between the extracted cell and the schematic above this share is explained in
# doc/sizing.rst
AGREEMENT = 0.20


def cell_channel(netlist, condition, folder=None):
    """The channel figures of the extracted channel cell (16 units, its own drawn gate wire)."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise RuntimeError(f"no extracted netlist {netlist} (signoff extract signoff/dac8.toml channel)")
    if ".subckt channel " not in netlist.read_text().lower():
        raise RuntimeError(f"{netlist} holds no subcircuit channel")
    folder = folder or RUNS / condition.name
    deck = driver._fill(CELL_DECK, condition, netlist=str(netlist.resolve()),
                        current=f"{MSB_UNITS * UNIT_CURRENT:g}", output=f"{driver.OUTPUT_VOLTAGE:g}")
    result = spice.run(folder, deck)
    renamed = {{"gp": "v(gp)", "gn": "v(gn)"}.get(name, name): values for name, values in result.items()}
    return driver.Channel(MSB_UNITS, condition.name,
                          driver.channel_edges(renamed, condition.supply, MSB_UNITS * UNIT_CURRENT))


def difference(extracted, schematic):
    """Extracted less schematic, as a share of the schematic's magnitude."""
    if schematic == 0:
        raise ValueError("a schematic figure of zero has no relative difference")
    return (extracted - schematic) / abs(schematic)


FIGURES = (
    ("crossing delay (ps)", lambda edge: 1e12 * edge.delay),
    ("crossing (% of VDDD)", lambda edge: 100 * edge.fraction),
    ("gate fall (ps)", lambda edge: 1e12 * edge.fall),
    ("gate rise (ps)", lambda edge: 1e12 * edge.rise),
    ("common_node_dip_v", lambda edge: edge.dip),
    ("current_dip_frac", lambda edge: edge.current_frac),
)


def rows(extracted, schematic, small):
    """One row per figure and output change: schematic, extracted and their difference, then the
    skew of the extracted 16-unit channel against the schematic's 1-unit channel."""
    found = []
    for index, (ours, theirs) in enumerate(zip(extracted.edges, schematic.edges)):
        change = "data rising" if index == 0 else "data falling"
        for name, read in FIGURES:
            value, reference = read(ours), read(theirs)
            found.append([name, change, reference, value, difference(value, reference)])
    # the skew is a difference of delays, a few ps on the schematic, so it is compared in ps
    skew = driver.measured_skew([extracted, small])
    reference = driver.measured_skew([schematic, small])
    found.append(["skew against 1 unit (ps)", "both", 1e12 * reference, 1e12 * skew, None])
    return found


def describe(figure, value):
    return f"{value:.1f} ps over the limit of {1e12 * driver.SKEW_LIMIT:g} ps" if figure.startswith("skew") \
        else f"{100 * value:+.1f} %"


def report(netlist, conditions=spice.CORNERS, out=sys.stdout):
    write = lambda *args: print(*args, file=out)
    write(f"extracted channel cell {netlist} (16 units, its drawn gate wire) against the schematic "
          f"channel deck (16 units with {1e15 * driver.WIRE_CAPACITANCE:g} fF of planned wire on each gate); "
          f"skew against the schematic's 1-unit channel")
    flagged = []
    for name in conditions:
        condition = spice.CONDITIONS[name]
        extracted = cell_channel(netlist, condition)
        schematic = driver.channel(MSB_UNITS, condition)
        small = driver.channel(1, condition)
        found = rows(extracted, schematic, small)
        write(f"\n{name}")
        write(table(["figure", "edge", "schematic", "extracted", "difference"],
                    [[figure, change, f"{reference:.3f}", f"{value:.3f}",
                      f"{value - reference:+.1f} ps" if share is None else f"{100 * share:+.1f} %"]
                     for figure, change, reference, value, share in found]))
        flagged += [(name, figure, change, share) for figure, change, _, _, share in found
                    if share is not None and abs(share) > AGREEMENT]
        skew = found[-1][3]
        if skew > 1e12 * driver.SKEW_LIMIT:
            flagged.append((name, "skew against 1 unit", "both", skew))
    write()
    if flagged:
        write(f"differences over {100 * AGREEMENT:.0f} %, explained in doc/sizing.rst: " + "; ".join(
            f"{figure}, {change}, at {name} ({describe(figure, share)})" for name, figure, change, share in flagged))
    else:
        write(f"every difference within {100 * AGREEMENT:.0f} %")
    return flagged


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m padweave.sizing.cell",
                                     description="Channel figures of the extracted channel cell beside the schematic's.")
    parser.add_argument("netlist", nargs="?", default="build/extracted/channel.spice")
    arguments = parser.parse_args(argv)
    try:
        report(arguments.netlist)
    except (ValueError, RuntimeError) as error:
        print(f"padweave.sizing.cell: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
