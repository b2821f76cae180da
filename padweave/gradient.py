"""Systematic gradients across the core of the source array, and the INL and DNL that they cause
for the placement map, the same map in plain order, and a row-by-row placement:
python3 -m padweave.gradient."""

import math
import sys
from collections import namedtuple

import numpy as np

from padweave import metrics, segments
from padweave.layout import source_array
from padweave.layout.unit_source import plan

SIZE = source_array.SIZE
STRENGTH = 0.01
ANGLES = (0, 45, 90)
RATIO_LIMIT = 0.25
PLAIN_ORDER = "".join(sorted(source_array.THERMOMETER_ORDER))
LSB_CURRENT_NA = 4000.0

# binary sources and the dummy on the top row, from the left
ROW_BY_ROW_TOP = "888888884444221."

Figures = namedtuple("Figures", "inl dnl")
Gradient = namedtuple("Gradient", "name deviation")


def unit_pitch():
    """Width and height of a unit in um."""
    unit = plan()
    return unit.width / 1000, unit.height / 1000


# placement

def places(core=source_array.CORE, order=source_array.THERMOMETER_ORDER):
    """Core places (row, column) of each source, with MSB source k the k-th letter of order."""
    if not isinstance(core, (tuple, list)) or not all(isinstance(line, str) for line in core):
        raise ValueError("the placement map is not a sequence of strings")
    if sorted(order) != sorted(source_array.THERMOMETER_ORDER):
        raise ValueError(f"order {order!r} is not a permutation of the 15 MSB letters")
    by_channel = source_array.placement(core)
    for name, spots in by_channel.items():
        wanted = segments.UNITS[name.lower()]
        if len(spots) != wanted:
            raise ValueError(f"source {name} has {len(spots)} units in the map, expected {wanted}")
    result = {}
    for index, letter in enumerate(order, start=1):
        result[f"m{index}"] = by_channel[source_array.channel_of(letter)]
    for name in segments.LSB_SOURCES:
        result[name] = by_channel[name.upper()]
    return result


def row_by_row():
    """A plain placement: MSB source k fills core row k - 1 from the bottom, and the binary
    sources and the dummy fill the top row."""
    rows = [letter * SIZE for letter in source_array.THERMOMETER_ORDER]
    return tuple([ROW_BY_ROW_TOP] + rows[::-1])


def unit_centres(source_places):
    """Centre of each unit in um from the centre of the core, as an array (x, y) per source."""
    width, height = unit_pitch()
    centres = {}
    for name, spots in source_places.items():
        spots = np.array(spots, dtype=float).reshape(-1, 2)
        x = (spots[:, 1] + 0.5 - SIZE / 2) * width
        y = (spots[:, 0] + 0.5 - SIZE / 2) * height
        centres[name] = np.column_stack([x, y])
    return centres


def centroids(centres):
    return {name: points.mean(axis=0) for name, points in centres.items()}


# gradients

def extent(angle):
    """Extent of the core along a direction, edge to edge: the length of its shadow on that
    axis, so the core spans exactly STRENGTH of deviation."""
    width, height = unit_pitch()
    theta = math.radians(angle)
    return SIZE * (width * abs(math.cos(theta)) + height * abs(math.sin(theta)))


def linear(angle):
    theta = math.radians(angle)
    direction = np.array([math.cos(theta), math.sin(theta)])
    span = extent(angle)
    return Gradient(f"linear {angle} deg", lambda points: STRENGTH * (points @ direction) / span)


def quadratic():
    width, height = unit_pitch()
    corner_squared = (SIZE / 2) ** 2 * (width**2 + height**2)
    return Gradient("quadratic",
                    lambda points: STRENGTH * np.sum(points**2, axis=1) / corner_squared)


def gradients():
    return [linear(angle) for angle in ANGLES] + [quadratic()]


# figures

def source_weights(centres, gradient):
    """Current of each source in units of I_LSB, each unit carrying 1 + its deviation."""
    return {name: float(np.sum(1 + gradient.deviation(points))) for name, points in centres.items()}


def figures(weights):
    inl, dnl = metrics.inl_dnl(segments.predict(weights, 0.0))
    return Figures(metrics.peak(inl), metrics.peak(dnl))


def study(core, order=source_array.THERMOMETER_ORDER):
    """Figures of a placement under each gradient, by gradient name."""
    centres = unit_centres(places(core, order))
    return {gradient.name: figures(source_weights(centres, gradient)) for gradient in gradients()}


def worst(peaks):
    """Key and peak of the greatest magnitude, the first on a tie."""
    if not peaks:
        raise ValueError("no peak to pick a worst from")
    key = max(peaks, key=lambda name: peaks[name].magnitude)
    return key, peaks[key]


def linear_worst(core, order=source_array.THERMOMETER_ORDER):
    centres = unit_centres(places(core, order))
    peaks = {angle: figures(source_weights(centres, linear(angle))).inl for angle in ANGLES}
    return worst(peaks)


def ratio_check(core, reference=None):
    """Worst linear INL of a placement over that of the reference (row by row unless given), and
    whether the ratio is within RATIO_LIMIT."""
    reference = row_by_row() if reference is None else reference
    _, mine = linear_worst(core)
    _, theirs = linear_worst(reference)
    if not theirs.magnitude > 0:
        raise ValueError("the reference placement shows no linear INL, so no ratio can be formed")
    found = mine.magnitude / theirs.magnitude
    return found, found <= RATIO_LIMIT


def l0_offset(core=source_array.CORE, angle=0):
    """Relative deviation of the 1-unit source under a linear gradient."""
    centres = unit_centres(places(core))
    return source_weights({"l0": centres["l0"]}, linear(angle))["l0"] - 1


# report

def signed(peak):
    return peak.magnitude * peak.sign


def placements(core):
    return [("map, thermometer order", core, source_array.THERMOMETER_ORDER),
            ("map, plain order", core, PLAIN_ORDER),
            ("row by row", row_by_row(), source_array.THERMOMETER_ORDER)]


def print_table(core):
    print(f"{'placement':<24}{'gradient':<16}{'INL (LSB)':>11}{'code':>6}"
          f"{'DNL (LSB)':>11}{'step':>6}")
    for label, placed, order in placements(core):
        for name, result in study(placed, order).items():
            print(f"{label:<24}{name:<16}{signed(result.inl):>11.5f}{result.inl.index:>6}"
                  f"{signed(result.dnl):>11.5f}{result.dnl.index + 1:>6}")


def print_centroids(core):
    order = source_array.THERMOMETER_ORDER
    letters = {f"m{index}": letter for index, letter in enumerate(order, start=1)}
    letters |= {name.lower(): symbol for symbol, name in source_array.BINARY.items()}
    print("centroids of the map from the core centre (um)")
    for name, centre in centroids(unit_centres(places(core))).items():
        # rounded first, so a residue of 1e-15 um prints as zero and not as -0.000000
        x, y = np.round(centre, 9) + 0.0
        print(f"  {name:<4}{letters[name]:<3}x {x:+.6f}  y {y:+.6f}")


def print_offsets(core):
    for angle in ANGLES:
        offset = l0_offset(core, angle)
        print(f"l0 offset at {angle} deg: {offset:+.9f} of its current "
              f"({offset * LSB_CURRENT_NA:+.4f} nA)")


def main(core=source_array.CORE):
    try:
        print_table(core)
        print()
        print_centroids(core)
        print()
        print_offsets(core)
        map_angle, map_peak = linear_worst(core)
        row_angle, row_peak = linear_worst(row_by_row())
        found, passed = ratio_check(core)
    except ValueError as error:
        print(f"padweave.gradient: {error}", file=sys.stderr)
        return 1
    print(f"worst linear INL: map {map_peak.magnitude:.6f} LSB at {map_angle} deg, "
          f"row by row {row_peak.magnitude:.6f} LSB at {row_angle} deg")
    print(f"ratio {found:.6f}, limit {RATIO_LIMIT:g}: {'pass' if passed else 'FAIL'}")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
