import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from padweave import spice
from padweave.characterise import render
from padweave.sizing.headroom import full_scale_voltage
from padweave.spice import ROOT

DECK = ROOT / "char" / "codemap.spice"
RUNS = ROOT / "build" / "codemap"
PORTS = ["d[7]", "d[6]", "d[5]", "d[4]", "d[3]", "d[2]", "d[1]", "d[0]", "clk", "iref", "outp",
         "outn", "vdda", "vssa", "vddd", "vssd"]
COLUMNS = ["v-sweep", "v(outp)", "v(outn)", "i(vdda)"]
FULL_SCALE = 255
TOLERANCE = 0.5
LOAD = 400.0


def hand_full_scale():
    return full_scale_voltage(LOAD)


@dataclass(frozen=True)
class Mapping:
    codes: np.ndarray
    outp: np.ndarray
    outn: np.ndarray
    supply_current: np.ndarray

    @property
    def units(self):
        # only the ratio of the two equal loads enters, so an inverted DAC reads 255 - code
        return FULL_SCALE * self.outp / (self.outp + self.outn)

    @property
    def errors(self):
        return self.units - self.codes

    @property
    def failing(self):
        return self.codes[np.abs(self.errors) > TOLERANCE]

    @property
    def worst(self):
        return int(self.codes[np.argmax(np.abs(self.errors))])

    @property
    def greatest_error(self):
        return float(np.max(np.abs(self.errors)))

    @property
    def full_scale(self):
        return float(self.outp[FULL_SCALE])

    @property
    def passed(self):
        return len(self.failing) == 0

    def count(self, code):
        return float(self.units[code])

    def message(self):
        if self.passed:
            return f"code mapping passes: all {len(self.codes)} codes within {TOLERANCE:g} units"
        first = int(self.failing[0])
        plural = "" if len(self.failing) == 1 else "s"
        text = (f"code mapping fails: {len(self.failing)} code{plural}, first at {first} "
                f"({self.count(first):.1f} units on OUTP), worst at {self.worst}")
        if self.worst != first:
            text += f" ({self.count(self.worst):.1f} units on OUTP)"
        return text


def check(table):
    missing = [column for column in COLUMNS if column not in table]
    if missing:
        raise ValueError(f"code table lacks {', '.join(missing)}")
    try:
        columns = [np.asarray(table[column], dtype=float) for column in COLUMNS]
    except (TypeError, ValueError) as error:
        raise ValueError(f"code table holds a value that is not a number: {error}") from None
    if any(column.ndim != 1 for column in columns):
        raise ValueError("code table columns must be flat lists of values")
    if len({len(column) for column in columns}) != 1:
        raise ValueError(f"code table columns differ in length: "
                         f"{', '.join(str(len(column)) for column in columns)}")
    for name, column in zip(COLUMNS, columns):
        bad = np.flatnonzero(~np.isfinite(column))
        if len(bad):
            raise ValueError(f"code table has a non-finite {name} in row {bad[0]}")

    codes, outp, outn, supply_current = columns
    expected = np.arange(FULL_SCALE + 1)
    if len(codes) != len(expected):
        raise ValueError(f"code table holds {len(codes)} codes, expected {len(expected)} "
                         f"(0 to {FULL_SCALE})")
    wrong = np.flatnonzero(np.abs(codes - expected) > 1e-6)
    if len(wrong):
        raise ValueError(f"code table row {wrong[0]} holds code {codes[wrong[0]]:g}, "
                         f"expected {wrong[0]}")
    total = outp + outn
    low = np.flatnonzero(total <= 0)
    if len(low):
        raise ValueError(f"V(OUTP) + V(OUTN) is {total[low[0]]:g} V at code {low[0]}, "
                         f"so no units can be counted")
    return Mapping(expected, outp, outn, supply_current)


def check_netlist(path):
    path = Path(path)
    if not path.is_file():
        raise RuntimeError(f"netlist not found: {path} (made by make netlist)")
    try:
        ports, _ = spice.subcircuit(path.read_text(), "dac8")
    except ValueError:
        raise RuntimeError(f"{path} has no subcircuit dac8") from None
    ports = [port.lower() for port in ports]
    if ports != PORTS:
        raise RuntimeError(f"dac8 ports are {' '.join(ports)}, expected {' '.join(PORTS)}")
    return path.resolve()


def deck(condition, netlist):
    values = {
        "models": "\n".join(spice.model_lines(condition)),
        "options": spice.OPTIONS,
        "stdcells": spice.stdcells(),
        "netlist": netlist,
        "supply": f"{condition.supply:g}",
        "out": "out.txt",
    }
    return render(DECK.read_text(), values)


def simulate(corner, netlist=None, folder=None):
    condition = spice.CONDITIONS[corner]
    netlist = check_netlist(netlist or spice.netlist("dac8"))
    folder = folder or RUNS / corner
    try:
        table = spice.run(folder, deck(condition, netlist))
    except ValueError as error:
        raise ValueError(f"unreadable ngspice table in {folder}: {error}") from None
    return check(table)


def report(corner, mapping, netlist, seconds):
    condition = spice.CONDITIONS[corner]
    current = -mapping.supply_current * 1e3
    print(f"dac8 code mapping at {corner} ({condition.temperature:g} C, "
          f"{condition.supply:g} V), netlist {spice.shown(netlist)}")
    print(f"full-scale V(OUTP) at code {FULL_SCALE}: {mapping.full_scale:.4f} V "
          f"(hand value {hand_full_scale():.3f} V)")
    print(f"greatest |count - code|: {mapping.greatest_error:.4f} units at code {mapping.worst}")
    print(f"I(VDDA) drawn: {current.min():.4f} to {current.max():.4f} mA")
    print(f"ngspice: {seconds:.0f} s CPU")
    print(mapping.message())


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m padweave.codemap")
    parser.add_argument("--corner", required=True, choices=spice.CORNERS)
    parser.add_argument("--netlist", type=Path)
    args = parser.parse_args(argv)

    try:
        netlist = args.netlist or spice.netlist("dac8")
        start = spice.child_cpu()
        mapping = simulate(args.corner, netlist)
        seconds = spice.child_cpu() - start
    except (RuntimeError, ValueError, OSError) as error:
        print(f"codemap: {error}", file=sys.stderr)
        return 2

    report(args.corner, mapping, netlist, seconds)
    return 0 if mapping.passed else 1


if __name__ == "__main__":
    sys.exit(main())
