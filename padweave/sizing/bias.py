import functools
import sys

from padweave import spice
from padweave.sizing.unit import table

# reference: four unit sources, diode-connected through their cascodes
REFERENCE_UNITS = 4

# (model, w, l, count) of the devices of the bias cell; the copy feeding the VBC branch has no
# cascode, so it conducts as soon as the IREF sink pulls VBP down at power-up
BIAS = {
    "copy of IREF on VBP": ("pfet_01v8", 4.0, 2.0, 4),
    "nmos diode": ("nfet_01v8", 4.0, 2.0, 1),
    "nmos mirror into VBC": ("nfet_01v8", 4.0, 2.0, 1),
    "VBC diode": ("pfet_01v8_lvt", 4.0, 2.0, 1),
    "VBP decoupling": ("pfet_01v8", 8.0, 8.0, 2),
    "VBC decoupling": ("pfet_01v8", 8.0, 8.0, 2),
}

# loads: segments per output in parallel, and one dummy at each end of the row
LOAD_SEGMENT = ("res_high_po", 1.41, 5.74)
LOAD_SEGMENTS = 4
LOAD_DUMMIES = 2


def expected_bias():
    return sorted((model, width, length) for model, width, length, count in BIAS.values()
                  for _ in range(count))


def expected_loads():
    return [LOAD_SEGMENT] * (2 * LOAD_SEGMENTS + LOAD_DUMMIES)


def report(out=sys.stdout):
    write = functools.partial(print, file=out)
    write(f"bias, besides the reference of {REFERENCE_UNITS} unit sources (W x L in um)")
    write(table(["device", "model", "W x L", "count"],
                [[name, model, f"{width:g} x {length:g}", count]
                 for name, (model, width, length, count) in BIAS.items()]))
    model, width, length = LOAD_SEGMENT
    write(f"loads: {LOAD_SEGMENTS} {model} segments of {width:g} x {length:g} um in parallel per "
          f"output, {LOAD_DUMMIES} dummies")
