import functools
import math
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from padweave import spice
from padweave.sizing.unit import LIVE_UNITS, MSB_UNITS, UNIT_CURRENT, table

RUNS = spice.ROOT / "build" / "char" / "headroom"

REFERENCE_UNITS = 4
REFERENCE_CURRENT = REFERENCE_UNITS * UNIT_CURRENT
SWITCH_UNITS = MSB_UNITS
UNIT_PORTS = ("VDDA", "VBP", "VBC", "OUT")

MAX_WORKERS = 3
POINTS = 2
ZERO, FULL = 0, 1

# the deck steps the output to the load voltage as ngspice prints it, to 6 digits
VOLTAGE_TOLERANCE = 1e-5

SCALE = "v-sweep"
NODES = ("v(vbc)", "v(vbp)", "v(com)", "v(outp)", "v(load)", "i(voutp)", "i(vbias)")
KINDS = ("source", "cascode")


class HeadroomError(ValueError):
    pass


@dataclass(frozen=True)
class Stack:
    units: tuple
    source: tuple
    cascode: tuple
    middle: str

    def middle_node(self, unit):
        return f"v(xsource.{unit}.{self.middle})"

    def vdsat(self, unit, device):
        # the kit wraps each BSIM4 instance in a subcircuit and names it m plus the model
        instance, model = device
        return f"@m.xsource.{unit}.{instance}.m{model}[vdsat]"

    @property
    def columns(self):
        names = list(NODES)
        for unit in self.units:
            names += [self.middle_node(unit), self.vdsat(unit, self.source),
                      self.vdsat(unit, self.cascode)]
        return tuple(names)


@dataclass(frozen=True)
class Row:
    condition: spice.Condition
    vbc: float
    vbp: float
    switch_node: float
    source_margin: float
    cascode_margin: float
    msb_current: float
    change: float
    full_scale: float
    bias_current: float

    @property
    def margins(self):
        return {"source": self.source_margin, "cascode": self.cascode_margin}


@dataclass(frozen=True)
class Verdict:
    negative: tuple
    least: tuple

    @property
    def passed(self):
        return not self.negative

    @property
    def failing(self):
        return tuple(dict.fromkeys(name for name, _, _ in self.negative))


@dataclass
class Runs:
    rows: list
    cpu: float
    wall: float
    workers: int


# netlist

def _subcircuit(text, cell, path):
    try:
        return spice.subcircuit(text, cell)
    except ValueError:
        raise HeadroomError(f"{path}: no subcircuit {cell}") from None


def _cell(words):
    return [word for word in words if "=" not in word][-1]


def stack(path=None):
    """Unit instances of msb_source and the two devices of unit_source, as ngspice names them."""
    path = Path(path) if path else spice.netlist("dac8")
    if not path.is_file():
        raise HeadroomError(f"netlist not found: {path}")
    text = path.read_text()

    _, instances = _subcircuit(text, "msb_source", path)
    units = tuple(words[0].lower() for words in instances if _cell(words) == "unit_source")
    if len(units) != MSB_UNITS or len(instances) != MSB_UNITS:
        raise HeadroomError(f"{path}: msb_source holds {len(units)} unit_source of "
                            f"{len(instances)} instances, expected {MSB_UNITS}")

    ports, devices = _subcircuit(text, "unit_source", path)
    if tuple(port.upper() for port in ports) != UNIT_PORTS:
        raise HeadroomError(f"{path}: unit_source ports are {' '.join(ports)}, expected "
                            f"{' '.join(UNIT_PORTS)}")
    supply, bias, cascode_gate, output = ports
    sources = [words for words in devices if words[2:4] == [bias, supply]]
    cascodes = [words for words in devices if words[1] == output and words[2] == cascode_gate]
    if len(sources) != 1 or len(cascodes) != 1 or cascodes[0][3] != sources[0][1]:
        raise HeadroomError(f"{path}: unit_source must hold one device gated by {bias} on "
                            f"{supply} and one cascode gated by {cascode_gate} from its drain "
                            f"to {output}")
    (source,), (cascode,) = sources, cascodes
    return Stack(units, (source[0].lower(), source[5].lower()),
                 (cascode[0].lower(), cascode[5].lower()), source[1].lower())


# deck

def full_scale_current():
    return LIVE_UNITS * UNIT_CURRENT


def full_scale_voltage(resistance):
    return resistance * full_scale_current()


def _condition(condition):
    if isinstance(condition, spice.Condition):
        return condition
    if condition not in spice.CONDITIONS:
        raise HeadroomError(f"unknown condition {condition!r}, expected one of "
                            f"{', '.join(spice.CONDITIONS)}")
    return spice.CONDITIONS[condition]


def deck(condition, units, netlist):
    # written here rather than filled from a template in char/, because render refuses the
    # at sign that every device parameter vector of ngspice carries
    condition = _condition(condition)
    columns = " ".join(units.columns)
    supply = f"{condition.supply:g}"
    lines = [
        "MSB stack of dac8: bias, one msb_source and its switch pair, output at 0 V and full "
        "scale",
        *spice.model_lines(condition),
        f".include {netlist}",
        "",
        "* the bias has a supply of its own, so its current is read alone",
        f"vbias bias_supply 0 {supply}",
        f"iref vbp 0 {REFERENCE_CURRENT:g}",
        "xbias bias_supply 0 vbp vbc bias",
        "",
        f"vdda vdda 0 {supply}",
        "xsource vdda vbp vbc com msb_source",
        f"xswitch vdda com gate_on gate_off outp outn switch_pair units={SWITCH_UNITS}",
        "von gate_on 0 0",
        f"voff gate_off 0 {supply}",
        "voutp outp 0 0",
        "voutn outn 0 0",
        "",
        "* one output of the loads at full-scale current",
        f"iload 0 load {full_scale_current():g}",
        "xloads load load_other 0 loads",
        "vother load_other 0 0",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"save {columns}",
        "op",
        "* the on drain is stepped from 0 V to the load voltage at full scale, two points",
        "dc voutp 0 $&v(load) $&v(load)",
        f"wrdata out.txt {columns}",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# figures

def figures(output, condition, units):
    """One row of the table from the two points that ngspice wrote."""
    condition = _condition(condition)
    name = condition.name
    names = (SCALE,) + units.columns
    missing = [column for column in names if column not in output]
    if missing:
        shown = ", ".join(missing[:3]) + (f" and {len(missing) - 3} more" if len(missing) > 3
                                          else "")
        raise HeadroomError(f"{name}: ngspice output lacks {shown}")
    for column in names:
        values = output[column]
        if len(values) != POINTS:
            raise HeadroomError(f"{name}: {len(values)} rows of {column}, expected {POINTS} "
                                f"(output at 0 V and at full scale)")
        if not all(isinstance(value, (int, float)) and math.isfinite(value)
                   for value in values):
            raise HeadroomError(f"{name}: non-finite value in {column}: {values!r}")

    resistance = output["v(load)"][FULL] / full_scale_current()
    if resistance <= 0:
        raise HeadroomError(f"{name}: load resistance {resistance!r} is not positive")
    full_scale = full_scale_voltage(resistance)
    applied = output["v(outp)"]
    if abs(applied[ZERO]) > 1e-9 or abs(applied[FULL] / full_scale - 1) > VOLTAGE_TOLERANCE:
        raise HeadroomError(f"{name}: the output was held at {applied[ZERO]:.6g} V and "
                            f"{applied[FULL]:.6g} V, expected 0 V and {full_scale:.6g} V")

    switch_node = output["v(com)"][FULL]
    source_margins, cascode_margins = [], []
    for unit in units.units:
        middle = output[units.middle_node(unit)][FULL]
        source_vdsat = output[units.vdsat(unit, units.source)][FULL]
        cascode_vdsat = output[units.vdsat(unit, units.cascode)][FULL]
        if source_vdsat <= 0 or cascode_vdsat <= 0:
            raise HeadroomError(f"{name}: unit {unit} has vdsat {source_vdsat!r} and "
                                f"{cascode_vdsat!r}, expected positive values")
        source_margins.append(condition.supply - middle - source_vdsat)
        cascode_margins.append(middle - switch_node - cascode_vdsat)

    current = output["i(voutp)"]
    if min(current) <= 0:
        raise HeadroomError(f"{name}: the on switch delivers {current!r} A")
    return Row(condition, output["v(vbc)"][FULL], output["v(vbp)"][FULL], switch_node,
               min(source_margins), min(cascode_margins), current[FULL],
               100 * (current[FULL] / current[ZERO] - 1), full_scale,
               -output["i(vbias)"][FULL])


def judge(rows):
    """Every negative margin, and the least margin over all rows (first one on a tie)."""
    if not rows:
        raise HeadroomError("no rows to judge")
    negative, least = [], None
    for row in rows:
        for kind in KINDS:
            margin = row.margins[kind]
            if not (isinstance(margin, (int, float)) and math.isfinite(margin)):
                raise HeadroomError(f"{row.condition.name}: {kind} margin {margin!r} is not "
                                    f"finite")
            if margin < 0:
                negative.append((row.condition.name, kind, margin))
            if least is None or margin < least[2]:
                least = (row.condition.name, kind, margin)
    return Verdict(tuple(negative), least)


# runs

def measure(condition, folder=None, units=None, netlist=None):
    condition = _condition(condition)
    netlist = Path(netlist) if netlist else spice.netlist("dac8")
    units = units or stack(netlist)
    folder = Path(folder) if folder else RUNS / condition.name
    try:
        output = spice.run(folder, deck(condition, units, netlist))
    except (RuntimeError, ValueError) as error:
        raise HeadroomError(f"{condition.name}: {error}") from None
    return figures(output, condition, units)


def measure_all(conditions=None, folder=RUNS, workers=MAX_WORKERS, netlist=None):
    if not 1 <= workers <= MAX_WORKERS:
        raise HeadroomError(f"workers must lie between 1 and {MAX_WORKERS}, got {workers}")
    conditions = [_condition(item) for item in (conditions or spice.CONDITIONS)]
    netlist = Path(netlist) if netlist else spice.netlist("dac8")
    units = stack(netlist)

    cpu, start = spice.child_cpu(), time.monotonic()
    with ThreadPoolExecutor(max_workers=workers) as pool:
        rows = list(pool.map(
            lambda item: measure(item, Path(folder) / item.name, units, netlist), conditions))
    return Runs(rows, spice.child_cpu() - cpu, time.monotonic() - start, workers)


# report

def _margin(value):
    return f"{value:+.3f}"


def report(out=sys.stdout, runs=None):
    runs = runs or measure_all()
    verdict = judge(runs.rows)
    write = functools.partial(print, file=out)

    write(f"MSB stack headroom: ngspice op and dc of bias (IREF {REFERENCE_CURRENT * 1e6:g} uA), "
          f"one msb_source and switch_pair units={SWITCH_UNITS} per condition, on drain at 0 V "
          f"and at full scale ({LIVE_UNITS} x {UNIT_CURRENT * 1e6:g} uA into one output of "
          f"loads), margins are VSD less vdsat at full scale, least of the {MSB_UNITS} units, "
          f"{len(runs.rows)} runs {runs.workers} at a time, {runs.cpu:.1f} s of ngspice CPU")
    rows = []
    for row in runs.rows:
        condition = row.condition
        rows.append([condition.name, condition.process, f"{condition.supply:g}",
                     f"{condition.temperature:g}", f"{row.vbc:.3f}", f"{row.vbp:.3f}",
                     f"{row.switch_node:.3f}", _margin(row.source_margin),
                     _margin(row.cascode_margin), f"{row.msb_current * 1e6:.2f}",
                     f"{row.change:+.3f}", f"{row.full_scale:.3f}",
                     f"{row.bias_current * 1e6:.1f}"])
    write(table(["condition", "process", "VDDA (V)", "T (C)", "VBC (V)", "VBP (V)",
                 "switch node (V)", "source margin (V)", "cascode margin (V)",
                 "MSB current (uA)", "change (%)", "full scale (V)", "bias (uA)"], rows))

    name, kind, margin = verdict.least
    write(f"least margin: {_margin(margin)} V, {kind} at {name}")
    if not verdict.passed:
        listed = ", ".join(f"{name} {kind} {_margin(margin)} V"
                           for name, kind, margin in verdict.negative)
        raise HeadroomError(f"negative headroom margin at {', '.join(verdict.failing)} "
                            f"({listed})")
    return runs, verdict
