"""Figures of dac8 at the crossings of char/crossings.toml, beyond what the sign-off benches
print: python3 -m padweave.crossings {delays,channel,pfet,headroom,vddd} ..."""

import argparse
import math
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from padweave import post, segments, spice, switching
from padweave.benches import tran
from padweave.sizing import driver, headroom
from padweave.sizing.unit import table

CONFIG = spice.ROOT / "char" / "crossings.toml"
RUNS = spice.ROOT / "build" / "char" / "crossings"
WORKERS = 3

# one final pfet of the drivers, at 1 unit and at 16 units
NARROW, WIDE = (next(width for role, model, width, _ in driver.driver_devices(units)
                     if (role, model) == ("final", "pfet_01v8"))
                for units in (1, segments.UNITS["m1"]))


# conditions

def corners(path=CONFIG):
    """The [[corner]] entries of a configuration of signoff, as conditions of the project's
    own decks."""
    path = Path(path)
    try:
        entries = tomllib.loads(path.read_text())["corner"]
    except (OSError, tomllib.TOMLDecodeError, KeyError) as error:
        raise ValueError(f"{path}: no [[corner]] entries ({error})") from None
    found = {}
    for entry in entries:
        try:
            condition = spice.Condition(entry["name"], entry["process"], float(entry["vdd"]),
                                        float(entry["temp"]), entry.get("res", "nom"),
                                        entry.get("cap", "nom"))
        except (KeyError, TypeError, ValueError) as error:
            raise ValueError(f"{path}: corner {entry!r} is incomplete ({error})") from None
        if condition.name in found:
            raise ValueError(f"{path}: corner {condition.name} is given twice")
        found[condition.name] = condition
    return found


def conditions(path=CONFIG):
    """The locked corners, then the crossings."""
    locked = {name: spice.CONDITIONS[name] for name in spice.CORNERS}
    crossings = corners(path)
    clash = sorted(set(locked) & set(crossings))
    if clash:
        raise ValueError(f"{path}: corner {clash[0]} is a locked corner")
    return locked | crossings


def condition(name, path=CONFIG):
    known = conditions(path)
    if name not in known:
        raise ValueError(f"unknown condition {name!r}, expected one of {', '.join(known)}")
    return known[name]


# gate crossings of a settle run

def gate_delays(folder):
    """Delay from each falling clock edge of the settle bench to the crossing of the two gates,
    per channel, from the table that the bench wrote in its run folder."""
    table_ = post.read_table(Path(folder) / "settle_out.txt", ["time"] + tran.settle_columns())
    clocks = [start for start, _, _ in tran.settle_steps()]
    return {name: [edge.delay for edge in post.channel_edges(table_, name, clocks)]
            for name, _ in tran.CHANNELS}


def report_delays(folder, out=sys.stdout):
    delays = gate_delays(folder)
    units = dict(tran.CHANNELS)
    print(f"gate crossing delay after the falling clock, settle run {folder}", file=out)
    print(table(["channel", "units", "0 to 255 (ps)", "255 to 0 (ps)"],
                [[name, units[name]] + [f"{1e12 * delay:.1f}" for delay in values]
                 for name, values in delays.items()]), file=out)
    print(f"skew_ps = {1e12 * switching.skew(delays.values()):.4g}", file=out)
    return delays


# channel deck

@dataclass
class Share:
    units: int
    gate: float
    latch: float

    @property
    def driver(self):
        return self.gate - self.latch


def channel_share(units, condition_, folder):
    """Mean gate crossing delay of the channel deck over its two output changes, and the mean
    latch delay of the same run."""
    item = driver.channel(units, condition_, folder)
    latch = driver.latch_delay(spice.read_columns(Path(folder) / "out.txt"), condition_.supply)
    return Share(units, sum(edge.delay for edge in item.edges) / len(item.edges), latch), item


def split(shares):
    """Latch and driver parts of the delay difference between the slowest and the fastest
    channel: (slowest, fastest, latch part, driver part)."""
    if len(shares) < 2:
        raise ValueError("two channels at least are needed")
    for share in shares:
        if not all(math.isfinite(value) for value in (share.gate, share.latch)):
            raise ValueError(f"channel of {share.units} units: delays {share.gate!r}, "
                             f"{share.latch!r}")
    slowest = max(shares, key=lambda share: share.gate)
    fastest = min(shares, key=lambda share: share.gate)
    return slowest, fastest, slowest.latch - fastest.latch, slowest.driver - fastest.driver


def report_channel(name, sizes=driver.SIZES, runs=RUNS, out=sys.stdout):
    condition_ = condition(name)
    folder = Path(runs) / "channel" / name
    cpu = spice.child_cpu()
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        results = list(pool.map(
            lambda units: channel_share(units, condition_, folder / f"units{units}"), sizes))
    cpu = spice.child_cpu() - cpu
    shares = [share for share, _ in results]
    write = lambda *words: print(*words, file=out)
    write(f"channel deck at {name} ({condition_.process}, {condition_.supply:g} V, "
          f"{condition_.temperature:g} C), delays from the falling clock, means of the two output "
          f"changes, {len(sizes)} runs, {cpu:.1f} s of ngspice CPU")
    write(table(["units", "gate crossing (ps)", "latch (ps)", "driver (ps)"],
                [[share.units, f"{1e12 * share.gate:.1f}", f"{1e12 * share.latch:.1f}",
                  f"{1e12 * share.driver:.1f}"] for share in shares]))
    slowest, fastest, latch, driver_part = split(shares)
    skew = driver.measured_skew([item for _, item in results])
    write(f"skew {1e12 * skew:.1f} ps; {slowest.units} against {fastest.units} units: "
          f"latch {1e12 * latch:+.1f} ps, driver {1e12 * driver_part:+.1f} ps")
    return shares, skew


# final pfet

def pfet_deck(condition_):
    supply = f"{condition_.supply:g}"
    lines = ["final pfet of the drivers, one unit and sixteen units wide",
             *spice.model_lines(condition_),
             f"vdd vdd 0 {supply}",
             "vnarrow vdd snarrow 0",
             "vwide vdd swide 0",
             f"xnarrow drain 0 snarrow vdd sky130_fd_pr__pfet_01v8 L={driver.FINAL_PMOS[1]:g} "
             f"W={NARROW:g} nf=1",
             f"xwide drain 0 swide vdd sky130_fd_pr__pfet_01v8 L={driver.FINAL_PMOS[1]:g} "
             f"W={WIDE:g} nf=1",
             "vdrain drain 0 0",
             ".control",
             "set wr_singlescale",
             "set wr_vecnames",
             f"dc vdrain 0 {condition_.supply / 2:g} {condition_.supply / 2:g}",
             "wrdata out.txt i(vnarrow) i(vwide)",
             ".endc",
             ".end"]
    return "\n".join(lines) + "\n"


def width_ratio(narrow, wide):
    """Current per width of the narrow device over that of the wide one."""
    if not (narrow > 0 and wide > 0):
        raise ValueError(f"currents {narrow!r} and {wide!r} are not positive")
    return (narrow / NARROW) / (wide / WIDE)


def report_pfet(names=None, runs=RUNS, out=sys.stdout):
    known = conditions()
    names = names or list(known)

    def measure(name):
        output = spice.run(Path(runs) / "pfet" / name, pfet_deck(known[name]))
        if len(output["v-sweep"]) != 2:
            raise RuntimeError(f"{name}: {len(output['v-sweep'])} points, expected 2")
        return [width_ratio(narrow, wide) for narrow, wide
                in zip(output["i(vnarrow)"], output["i(vwide)"])], output["i(vnarrow)"]

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        results = dict(zip(names, pool.map(measure, names)))
    print(f"final pfet, L = {driver.FINAL_PMOS[1]:g} um, gate at 0 V: current per width at "
          f"W = {NARROW:g} um over that at W = {WIDE:g} um", file=out)
    rows = [[name, f"{known[name].supply:g}", f"{known[name].temperature:g}",
             f"{1e6 * currents[0] / NARROW:.1f}", f"{ratios[0]:.3f}", f"{ratios[1]:.3f}"]
            for name, (ratios, currents) in results.items()]
    print(table(["condition", "VDD (V)", "T (C)", "narrow, VSD = VDD (uA/um)",
                 "ratio, VSD = VDD", "ratio, VSD = VDD/2"], rows), file=out)
    return results


# headroom

def report_headroom(names=None, runs=RUNS, out=sys.stdout):
    chosen = [condition(name) for name in names] if names else list(corners().values())
    return headroom.report(out, headroom.measure_all(chosen, Path(runs) / "headroom"))


# digital supply current

def _logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def _callee(words):
    """The cell or model that an instance line calls, and its width or units where it gives
    them."""
    plain = next((index for index, word in enumerate(words) if "=" in word), len(words))
    sizes = [word for word in words[plain:] if word.lower().startswith(("w=", "units="))]
    return words[plain - 1], " ".join(sizes[:1])


def split_supply(text, cell, port):
    """The netlist with every instance of subcircuit cell that connects to port fed through a
    zero-volt source of its own, vsense_INSTANCE, so that ngspice gives each instance's
    current. Returns the netlist and the instances with the cell or model each one calls."""
    port_key = port.lower()
    out, sources, instances = [], [], {}
    inside = found = False
    for line in _logical_lines(text):
        words = line.split()
        keys = [word.lower() for word in words]
        if keys[:1] == [".subckt"] and len(keys) > 1 and keys[1] == cell.lower():
            if port_key not in keys[2:]:
                raise ValueError(f"subcircuit {cell} has no port {port}")
            inside = found = True
        elif inside and keys[:1] == [".ends"]:
            out += sources
            inside = False
        elif inside and keys and keys[0].startswith("x") and port_key in keys[1:]:
            name = words[0]
            node = f"{port}_{name}"
            words = [name] + [node if key == port_key else word
                              for word, key in zip(words[1:], keys[1:])]
            sources.append(f"vsense_{name} {port} {node} 0")
            instances[name.lower()] = _callee(words)
            line = " ".join(words)
        out.append(line)
    if not found:
        raise ValueError(f"no subcircuit {cell}")
    if inside:
        raise ValueError(f"subcircuit {cell} has no .ends")
    if not instances:
        raise ValueError(f"no instance in {cell} connects to {port}")
    return "\n".join(out) + "\n", instances


# the blocks of dac8 on VDDD, and the cells inside the decoder, latch and driver
SPLITS = (("dac8", "VDDD"), ("decoder", "VDDD"), ("latch", "VDDD"), ("driver", "VDDD"))


def vddd_deck(condition_, netlist, code, gmin=None):
    code = segments.check_code(code)
    options = spice.OPTIONS + (f" gmin={gmin:g}" if gmin else "")
    supply = f"{condition_.supply:g}"
    bits = [f"vd{bit} d{bit} 0 {supply if code >> bit & 1 else 0}" for bit in range(8)]
    data = " ".join(f"d{bit}" for bit in reversed(range(8)))
    lines = [f"dac8 at code {code} with CLK low, VDDD fed through one source per instance",
             *spice.model_lines(condition_),
             f".include {spice.stdcells()}",
             f".include {netlist}",
             options,
             f"xdac {data} clk iref outp outn vdda 0 vddd 0 dac8",
             f"vdda vdda 0 {supply}",
             f"vddd vddd 0 {supply}",
             "vclk clk 0 0",
             "isink iref 0 16u",
             *bits,
             ".control",
             "set wr_singlescale",
             "set wr_vecnames",
             "op",
             "wrdata out.txt all",
             ".endc",
             ".end"]
    return "\n".join(lines) + "\n"


def branch(path, name):
    return ".".join(["v", *path, f"vsense_{name}"]) + "#branch"


def vddd_currents(output, instances):
    """Current from VDDD into each block of dac8 and, summed over the instances of its cell,
    into each cell of the decoder, latch and driver. Returns (total, blocks, cells), where
    blocks maps an instance of dac8 to its current and cells maps (cell, instance inside it)
    to a current."""
    def value(column):
        if column not in output:
            raise RuntimeError(f"ngspice output lacks {column}")
        return output[column][0]

    total = -value("vddd#branch")
    blocks = {name: value(branch(["xdac"], name)) for name in instances["dac8"]}
    cells = {}
    for name, (cell, _) in instances["dac8"].items():
        if cell.lower() not in instances:
            continue
        for inner in instances[cell.lower()]:
            key = (cell.lower(), inner)
            cells[key] = cells.get(key, 0.0) + value(branch(["xdac", name], inner))
    return total, blocks, cells


def report_vddd(name, code, gmin=None, runs=RUNS, out=sys.stdout):
    condition_ = condition(name)
    folder = Path(runs) / "vddd" / (f"{name}_code{code}" + (f"_gmin{gmin:g}" if gmin else ""))
    text = spice.netlist("dac8").read_text()
    instances = {}
    for cell, port in SPLITS:
        text, instances[cell] = split_supply(text, cell, port)
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder.parent / f"{folder.name}.spice"
    netlist.write_text(text)
    cpu = spice.child_cpu()
    output = spice.run(folder, vddd_deck(condition_, netlist, code, gmin))
    cpu = spice.child_cpu() - cpu
    total, blocks, cells = vddd_currents(output, instances)

    groups = {}
    for instance, current in blocks.items():
        key = " ".join(instances["dac8"][instance]).strip()
        count, summed = groups.get(key, (0, 0.0))
        groups[key] = (count + 1, summed + current)
    write = lambda *words: print(*words, file=out)
    write(f"VDDD current of dac8 at {name} ({condition_.process}, {condition_.supply:g} V, "
          f"{condition_.temperature:g} C, res {condition_.res}, cap {condition_.cap}), code {code}, "
          f"CLK low, gmin {gmin or 'of ngspice'}, one op, {cpu:.1f} s of ngspice CPU")
    write(f"vddd_ua = {1e6 * total:.4g}, sum of the blocks {1e6 * sum(blocks.values()):.4g}")
    write(table(["block", "instances", "current (uA)", "share"],
                [[key, count, f"{1e6 * summed:.4g}", f"{100 * summed / total:.1f} %"]
                 for key, (count, summed) in sorted(groups.items(), key=lambda item: -item[1][1])]))
    write("greatest cells inside the blocks, summed over the instances of each block")
    ranked = sorted(cells.items(), key=lambda item: -item[1])[:12]
    write(table(["block", "cell", "calls", "current (uA)", "share"],
                [[cell, inner, " ".join(instances[cell][inner]), f"{1e6 * current:.4g}",
                  f"{100 * current / total:.1f} %"] for (cell, inner), current in ranked]))
    return total, blocks, cells


# command

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m padweave.crossings")
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("delays", help="gate crossing delays of a settle run folder")
    command.add_argument("folder")
    command = commands.add_parser("channel", help="latch and driver parts of the channel skew")
    command.add_argument("condition")
    command = commands.add_parser("pfet", help="current per width of the final pfet")
    command.add_argument("condition", nargs="*")
    command = commands.add_parser("headroom", help="source and cascode margins")
    command.add_argument("condition", nargs="*")
    command = commands.add_parser("vddd", help="VDDD current by block")
    command.add_argument("condition")
    command.add_argument("--code", type=int, default=0)
    command.add_argument("--gmin", type=float)
    for name in ("channel", "pfet", "headroom", "vddd"):
        commands.choices[name].add_argument("--runs", default=str(RUNS))
    args = parser.parse_args(argv)

    try:
        if args.command == "delays":
            report_delays(args.folder)
        elif args.command == "channel":
            report_channel(args.condition, runs=args.runs)
        elif args.command == "pfet":
            report_pfet(args.condition, runs=args.runs)
        elif args.command == "headroom":
            report_headroom(args.condition, runs=args.runs)
        else:
            report_vddd(args.condition, args.code, args.gmin, runs=args.runs)
    except (ValueError, RuntimeError) as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
