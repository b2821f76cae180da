import functools
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

from padweave import spice, switching, waveform
from padweave.characterise import render
from padweave.sizing.unit import MSB_SOURCES, MSB_UNITS, LSB_UNITS, UNIT_CURRENT, table

CHANNEL_DECK = spice.ROOT / "char" / "channel.spice"
LATCH_DECK = spice.ROOT / "char" / "latch_load.spice"
INPUT_DECK = spice.ROOT / "char" / "driver_input.spice"
RUNS = spice.ROOT / "build" / "char" / "driver"

# the kit's models are binned at L = 0.18 um and 0.5 um and at W = 1 um, and neighbouring bins
# disagree there at ss and ff, so a size that would fall on such an edge is drawn one grid step
# (5 nm) inside the bin below it

# switch pair, per unit of current
SWITCH_WIDTH = 0.995
SWITCH_LENGTH = 0.35

# every nmos of the latch and the drivers is 0.175 um long. at 0.15 um and from 0.84 um wide the
# kit's nfet_01v8 needs hundreds of newton iterations to sit in triode at -40 C, and a dc sweep
# of dac8 at ff then falls into gmin stepping at every code.
NMOS_LENGTH = 0.175

# driver: a pre-driver of one size in every channel, so that every latch sees the same load,
# then a final inverter for each switch gate whose pull-down is about ten times as strong as its
# pull-up, so the gate that turns its switch on falls before the other one rises. The final
# inverter is sized per unit of load, which is the switch and the planned gate wire.
PRE_NMOS = (6.72, NMOS_LENGTH)
PRE_PMOS = (13.44, 0.15)
FINAL_NMOS = (2.0, NMOS_LENGTH)
FINAL_PMOS = (0.42, 0.495)
# the 1-unit final nmos would be 7 um wide, an edge of the nfet bins, so every final nmos is
# drawn one grid step narrower
FINAL_NMOS_STEP = 0.005

# the planned GP and GN wire from the digital strip across the band and the rings to the switch
# row, 30 um of met2 at 0.15 fF/um. A switch gate loads its final inverter with about 1.8 fF a
# unit (from the gate rise times of the channel runs), so the wire counts as 2.5 units
WIRE_LENGTH = 30.0
WIRE_CAPACITANCE = 4.5e-15
WIRE_UNITS = 2.5

# gate load on the pre-driver output of the smaller channels, up to that of the 16-unit final
# inverter, so that every pre-driver sees the same load; the 16-unit channel keeps the least
PAD_WIDTH = 0.42

# latch, the same cell in every channel: (nmos w, pmos w) of each inverter, and the
# transmission gates. its outputs drive one pre-driver of the same size in every channel.
LATCH = {
    "clock": (0.995, 2.0),
    "input": (0.995, 2.0),
    "gate": (0.42, 0.84),
    "store": (0.995, 2.0),
    "keeper": (0.42, 0.42),
    "buffer": (0.995, 2.0),
    "output": (4.0, 8.0),
}
LATCH_NMOS_LENGTH = NMOS_LENGTH
LATCH_PMOS_LENGTH = 0.15

CHANNEL_UNITS = (MSB_UNITS,) * MSB_SOURCES + LSB_UNITS
SIZES = tuple(sorted(set(CHANNEL_UNITS), reverse=True))

CROSSING_LIMIT = 0.15
SKEW_LIMIT = 20e-12
SKEW_AGREEMENT = 0.35

# stimulus: clock period 10 ns, data launched 200 ps after the rising edge, so the outputs move
# at the falling edges at 15 ns and 35 ns
PERIOD = 10e-9
RISE_ONE = 10.2e-9
FALL_ONE = 30.2e-9
CLOCK_FALLS = (15.05e-9, 35.05e-9)
STOP = 40e-9
# the figures of a transition are taken until 100 ps before the next rising clock edge
WINDOW = PERIOD / 2 - 100e-12
STEP = 5e-12
OUTPUT_VOLTAGE = 0.2
LOADS = (5e-15, 60e-15)
INPUT_EDGE = 50e-12


@dataclass
class GateEdge:
    delay: float
    fraction: float
    fall: float
    rise: float
    dip: float


@dataclass
class Edge(GateEdge):
    current_frac: float
    current_delay: float


@dataclass
class Channel:
    units: int
    condition: str
    edges: list

    @property
    def worst_fraction(self):
        return max(edge.fraction for edge in self.edges)

    @property
    def worst_dip(self):
        return max(edge.dip for edge in self.edges)

    @property
    def least_current(self):
        return min(edge.current_frac for edge in self.edges)


def _fill(deck, condition, **values):
    values = {"models": "\n".join(spice.model_lines(condition)),
              "stdcells": spice.stdcells(), "netlist": spice.netlist("dac8"),
              "options": spice.OPTIONS, "supply": f"{condition.supply:g}",
              "rise_one": f"{RISE_ONE:g}", "fall_one": f"{FALL_ONE:g}", "stop": f"{STOP:g}",
              "step": f"{STEP:g}", "out": "out.txt", **values}
    return render(deck.read_text(), values)


def _columns(table, names):
    missing = [name for name in names if name not in table]
    if missing:
        raise RuntimeError(f"ngspice output lacks {', '.join(missing)}")
    return [table[name] for name in names]


def gate_edges(table, supply, clocks=CLOCK_FALLS):
    """At each output change, at the falling clock edges given (the data rises before the
    first, falls before the second, and so on): the delay from the falling clock to the
    crossing of the two gates, the crossing voltage as a share of the supply, the fall and
    rise times (10 % to 90 %) of the gates, and the common-node dip until the next rising clock
    edge. Gates and common node only, so that a deck of dac8 needs no device vector."""
    time, gp, gn, com = _columns(table, ["time", "v(gp)", "v(gn)", "v(com)"])
    low, high = 0.1 * supply, 0.9 * supply
    edges = []
    for index, clock in enumerate(clocks):
        when, voltage = waveform.crossing(time, gp, gn, clock)
        if when > clock + PERIOD / 2:
            raise RuntimeError(f"the gates cross {1e9 * (when - clock):.2f} ns after the clock "
                               f"edge at {1e9 * clock:g} ns, after the next edge")
        # the data rises before the first edge, so gp falls and gn rises there, and the other
        # way round at the next
        falling, rising = (gp, gn) if index % 2 == 0 else (gn, gp)
        edges.append(GateEdge(when - clock, voltage / supply,
                              waveform.transition(time, falling, low, high, False, clock),
                              waveform.transition(time, rising, low, high, True, clock),
                              switching.common_node_dip(time, com, clock, clock + WINDOW)))
    return edges


def channel_edges(table, supply, current, clocks=CLOCK_FALLS):
    """The gate edges of the channel deck with its output currents: until the next rising
    clock edge, the least summed output current as a share of the channel current and the delay
    to the zero crossing of the differential output current."""
    time, outp, outn = _columns(table, ["time", "i(voutp)", "i(voutn)"])
    return [Edge(**vars(edge),
                 current_frac=switching.current_dip(time, outp, outn, current, clock,
                                                    clock + WINDOW),
                 current_delay=switching.current_crossing(time, outp, outn, clock) - clock)
            for edge, clock in zip(gate_edges(table, supply, clocks), clocks)]


def channel(units, condition, folder=None):
    folder = folder or RUNS / "channel" / condition.name / f"units{units}"
    deck = _fill(CHANNEL_DECK, condition, units=units, current=f"{units * UNIT_CURRENT:g}",
                 output=f"{OUTPUT_VOLTAGE:g}", wire=f"{WIRE_CAPACITANCE:g}")
    return Channel(units, condition.name,
                   channel_edges(spice.run(folder, deck), condition.supply, units * UNIT_CURRENT))


def latch_delay(table, supply):
    """Mean delay from the falling clock to the middle of the latch outputs, over both edges
    and both outputs."""
    time, q, qb = _columns(table, ["time", "v(q)", "v(qb)"])
    delays = []
    for index, clock in enumerate(CLOCK_FALLS):
        rising = index == 0
        delays.append(waveform.edge(time, q, supply / 2, rising, clock) - clock)
        delays.append(waveform.edge(time, qb, supply / 2, not rising, clock) - clock)
    return sum(delays) / len(delays)


def latch_slope(condition):
    """Delay added per farad of load on the latch outputs, from two ideal loads."""
    delays = []
    for load in LOADS:
        deck = _fill(LATCH_DECK, condition, load=f"{load:g}")
        table = spice.run(RUNS / "latch" / condition.name / f"load{1e15 * load:g}f", deck)
        delays.append(latch_delay(table, condition.supply))
    return (delays[1] - delays[0]) / (LOADS[1] - LOADS[0])


def input_charge(table, supply):
    """Charge drawn by the driver inputs over one full swing, as a capacitance per input."""
    time, first, second = _columns(table, ["time", "i(vq)", "i(vqb)"])
    if len(time) < 2:
        raise RuntimeError("no time points in the driver input run")
    charges = []
    for current in (first, second):
        for start in (RISE_ONE, FALL_ONE):
            window = [(t, i) for t, i in zip(time, current) if start <= t <= start + PERIOD / 2]
            if len(window) < 2:
                raise RuntimeError(f"no points in the window after {start:g} s")
            charge = sum((t1 - t0) * (i0 + i1) / 2
                         for (t0, i0), (t1, i1) in zip(window, window[1:]))
            charges.append(abs(charge))
    return sum(charges) / len(charges) / supply


def driver_delays(table):
    """Delay from the middle of each ideal input edge to the crossing of the two gates."""
    time, gp, gn = _columns(table, ["time", "v(gp)", "v(gn)"])
    return [waveform.crossing(time, gp, gn, start + INPUT_EDGE / 2)[0] - start - INPUT_EDGE / 2
            for start in (RISE_ONE, FALL_ONE)]


@dataclass
class Driver:
    units: int
    capacitance: float
    delays: list


def driver_alone(units, condition):
    deck = _fill(INPUT_DECK, condition, units=units, current=f"{units * UNIT_CURRENT:g}",
                 output=f"{OUTPUT_VOLTAGE:g}", edge=f"{INPUT_EDGE:g}", wire=f"{WIRE_CAPACITANCE:g}")
    table = spice.run(RUNS / "input" / condition.name / f"units{units}", deck)
    return Driver(units, input_charge(table, condition.supply), driver_delays(table))


def predicted_delays(slope, drivers):
    """Delay of each channel past a common part, per output change: the latch slope times the
    input capacitance of the channel's driver, plus the driver's own delay from an ideal edge."""
    if not drivers:
        raise ValueError("no channels")
    if not (math.isfinite(slope) and slope > 0):
        raise ValueError(f"latch slope must be positive, got {slope!r}")
    for item in drivers:
        values = [item.capacitance, *item.delays]
        if not all(math.isfinite(value) for value in values) or item.capacitance <= 0:
            raise ValueError(f"driver of {item.units} units: capacitance {item.capacitance!r}, "
                             f"delays {item.delays!r}")
    return {item.units: [slope * item.capacitance + delay for delay in item.delays]
            for item in drivers}


def predicted_skew(slope, drivers):
    delays = predicted_delays(slope, drivers)
    counts = {len(values) for values in delays.values()}
    if len(counts) != 1:
        raise ValueError("drivers with different numbers of edges")
    return max(max(values[index] for values in delays.values())
               - min(values[index] for values in delays.values())
               for index in range(counts.pop()))


def measured_skew(channels):
    """Greatest spread, over the output changes, of the gate crossing delays of the channels."""
    return switching.skew([[edge.delay for edge in item.edges] for item in channels])


def current_skew(channels):
    """current_skew_ps in seconds: greatest spread, over the output changes, of the delays to
    the zero crossing of the differential output current of the channels."""
    return switching.skew([[edge.current_delay for edge in item.edges] for item in channels])


def worst_crossing(channels):
    """The channel, condition and share of the supply of the highest gate crossing."""
    if not channels:
        raise ValueError("no channels")
    worst = max(channels, key=lambda item: item.worst_fraction)
    return worst.condition, worst.units, worst.worst_fraction


def worst_dip(channels):
    """The channel, condition and size of the greatest common-node dip."""
    if not channels:
        raise ValueError("no channels")
    worst = max(channels, key=lambda item: item.worst_dip)
    return worst.condition, worst.units, worst.worst_dip


def least_current(channels):
    """The channel, condition and share of the least summed output current."""
    if not channels:
        raise ValueError("no channels")
    worst = min(channels, key=lambda item: item.least_current)
    return worst.condition, worst.units, worst.least_current


def agrees(predicted, measured, tolerance=SKEW_AGREEMENT):
    for name, value in (("predicted", predicted), ("measured", measured)):
        if not (math.isfinite(value) and value > 0):
            raise ValueError(f"{name} skew {value!r} is not a positive number")
    return abs(predicted / measured - 1) <= tolerance


# netlist sizes

def final_units(units):
    """Units of load on a final inverter: its switch gate and the planned wire."""
    return units + WIRE_UNITS


def pad_units(units):
    """Units of final inverter that the pad adds to a pre-driver output."""
    return MSB_UNITS - units


def driver_devices(units):
    """(role, model, width, length) of each device of one side of the driver."""
    final, pad = final_units(units), pad_units(units)
    return [("pre", "pfet_01v8", PRE_PMOS[0], PRE_PMOS[1]), ("pre", "nfet_01v8", PRE_NMOS[0], PRE_NMOS[1]),
            ("final", "pfet_01v8", round(FINAL_PMOS[0] * final, 6), FINAL_PMOS[1]),
            ("final", "nfet_01v8", round(FINAL_NMOS[0] * final - FINAL_NMOS_STEP, 6), FINAL_NMOS[1]),
            ("pad", "pfet_01v8", round(FINAL_PMOS[0] * pad + PAD_WIDTH, 6), FINAL_PMOS[1]),
            ("pad", "nfet_01v8", round(FINAL_NMOS[0] * pad + PAD_WIDTH, 6), FINAL_NMOS[1])]


def expected_driver(units):
    return sorted([(model, width, length) for _, model, width, length in driver_devices(units)] * 2)


def expected_switch(units):
    return [("pfet_01v8_lvt", round(SWITCH_WIDTH * units, 6), SWITCH_LENGTH)] * 2


def expected_latch():
    inverters = ["clock", "input", "input"] + ["store", "keeper", "buffer", "output"] * 2
    devices = []
    for name in inverters:
        nmos, pmos = LATCH[name]
        devices += [("nfet_01v8", nmos, LATCH_NMOS_LENGTH), ("pfet_01v8", pmos, LATCH_PMOS_LENGTH)]
    nmos, pmos = LATCH["gate"]
    devices += [("nfet_01v8", nmos, LATCH_NMOS_LENGTH),
                ("pfet_01v8", pmos, LATCH_PMOS_LENGTH)] * 4
    return sorted(devices)


# report

def characterise(conditions=spice.CORNERS, sizes=SIZES, jobs=3):
    jobs_list = [(units, spice.CONDITIONS[name]) for name in conditions for units in sizes]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        channels = list(pool.map(lambda job: channel(*job), jobs_list))
        condition = spice.CONDITIONS["tt"]
        slope_job = pool.submit(latch_slope, condition)
        drivers = list(pool.map(lambda units: driver_alone(units, condition), sizes))
        slope = slope_job.result()
    return channels, slope, drivers


def report(out=sys.stdout, results=None):
    channels, slope, drivers = results or characterise()
    write = functools.partial(print, file=out)

    write(f"switch pairs and drivers, per channel (W x L in um), with {WIRE_LENGTH:g} um of gate wire "
          f"({1e15 * WIRE_CAPACITANCE:g} fF, {WIRE_UNITS:g} units of switch gate) on each of GP and GN")
    rows = []
    for units in SIZES:
        count = CHANNEL_UNITS.count(units)
        sizes = {(role, model): f"{width:g} x {length:g}" for role, model, width, length in driver_devices(units)}
        rows.append([units, count, f"{SWITCH_WIDTH * units:g} x {SWITCH_LENGTH:g}",
                     sizes["pre", "nfet_01v8"], sizes["pre", "pfet_01v8"],
                     sizes["final", "nfet_01v8"], sizes["final", "pfet_01v8"],
                     sizes["pad", "nfet_01v8"], sizes["pad", "pfet_01v8"]])
    write(table(["units", "channels", "switch lvt", "pre nmos", "pre pmos", "final nmos",
                 "final pmos", "pad nmos", "pad pmos"], rows))
    write(f"latch, one cell for all channels, nmos l = {LATCH_NMOS_LENGTH:g} um, pmos l = "
          f"{LATCH_PMOS_LENGTH:g} um: " + ", ".join(
        f"{name} {nmos:g}/{pmos:g}" for name, (nmos, pmos) in LATCH.items()) + " (nmos/pmos w)")
    write()

    write(f"switch gates, one channel per size with an ideal source current, outputs at "
          f"{OUTPUT_VOLTAGE:g} V; delay from the falling clock to the gate crossing, crossing as "
          f"a share of VDDD, gate fall and rise 10-90 %, first for data rising then falling")
    rows = []
    for item in channels:
        cells = [item.condition, item.units]
        for edge in item.edges:
            cells += [f"{1e12 * edge.delay:.1f}", f"{100 * edge.fraction:.2f} %",
                      f"{1e12 * edge.fall:.1f}", f"{1e12 * edge.rise:.1f}"]
        rows.append(cells)
    write(table(["corner", "units", "delay (ps)", "crossing", "fall (ps)", "rise (ps)",
                 "delay (ps)", "crossing", "fall (ps)", "rise (ps)"], rows))
    corner, units, fraction = worst_crossing(channels)
    write(f"highest crossing: {100 * fraction:.2f} % of VDDD ({units} units at {corner}), "
          f"limit {100 * CROSSING_LIMIT:.0f} %")
    for name in dict.fromkeys(item.condition for item in channels):
        spread = measured_skew([item for item in channels if item.condition == name])
        write(f"gate crossing skew between the channel sizes at {name}: {1e12 * spread:.1f} ps")
    write()

    write("common node and output currents of the same runs, until 100 ps before the next rising "
          "clock edge: common_node_dip_v, the greatest distance of the common node from its "
          "value at the clock edge; current_dip_frac, the least of I(OUTP) + I(OUTN) as a share "
          "of the channel current; the delay from the falling clock to the zero crossing of "
          "I(OUTP) - I(OUTN), first for data rising then falling")
    rows = []
    for item in channels:
        cells = [item.condition, item.units]
        for edge in item.edges:
            cells += [f"{edge.dip:.3f}", f"{edge.current_frac:.3f}",
                      f"{1e12 * edge.current_delay:.1f}"]
        rows.append(cells)
    write(table(["corner", "units", "common_node_dip_v", "current_dip_frac", "zero (ps)",
                 "common_node_dip_v", "current_dip_frac", "zero (ps)"], rows))
    for name in dict.fromkeys(item.condition for item in channels):
        group = [item for item in channels if item.condition == name]
        _, dip_units, dip = worst_dip(group)
        _, low_units, low = least_current(group)
        write(f"at {name}: common_node_dip_v = {dip:.3f} ({dip_units} units), current_dip_frac = "
              f"{low:.3f} ({low_units} units), current_skew_ps = {1e12 * current_skew(group):.1f}")
    write()

    write(f"skew prediction at tt: latch delay slope {1e-3 * slope:.3f} ps/fF from two ideal "
          f"loads, and each driver alone from ideal {1e12 * INPUT_EDGE:g} ps input edges")
    rows = [[item.units, f"{1e15 * item.capacitance:.1f}", f"{1e12 * slope * item.capacitance:.1f}"]
            + [f"{1e12 * delay:.1f}" for delay in item.delays] for item in drivers]
    write(table(["units", "input (fF)", "latch part (ps)", "driver, data rising (ps)",
                 "driver, data falling (ps)"], rows))
    predicted = predicted_skew(slope, drivers)
    measured = measured_skew([item for item in channels if item.condition == "tt"])
    write(f"predicted skew {1e12 * predicted:.1f} ps, channel transients {1e12 * measured:.1f} ps, "
          f"{'within' if agrees(predicted, measured) else 'OUTSIDE'} "
          f"{100 * SKEW_AGREEMENT:.0f} % of each other; stretch limit {1e12 * SKEW_LIMIT:.0f} ps")
    return channels, slope, drivers
