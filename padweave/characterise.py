import argparse
import csv
import math
import numbers
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from padweave import spice
from padweave.spice import ROOT

DECK = ROOT / "char" / "pfet_mismatch.spice"
RUNS = ROOT / "build" / "char" / "pfet"

TARGET_CURRENT = 4e-6
SUPPLY = 1.8
DRAIN_VSD = 0.37
SAMPLES = 40
MAX_JOBS = 4
GATE_STEP = 1e-3
NEWTON_LIMIT = 8
NEWTON_TOLERANCE = 1e-4
FIRST_VSG = 1.25

MASTER_SEED = 1301
SEED_LIMIT = 2 ** 31 - 1
DEVICE_STREAM = 1
TILE_STREAM = 2



@dataclass(frozen=True)
class Corner:
    name: str
    supply: float
    temperature: float
    seed_key: tuple

    @property
    def nominal_section(self):
        return self.name

    @property
    def mismatch_section(self):
        return f"{self.name}_mm"


# the tt key has no corner part, so the committed tt file keeps its seeds. ss and ff append a
# number of their own, so the corners draw independently.
CORNERS = {
    "tt": Corner("tt", 1.8, 27, ()),
    "ss": Corner("ss", 1.62, 125, (1,)),
    "ff": Corner("ff", 1.98, -40, (2,)),
}

SIZES = [
    (2.0, 1.0),
    (3.0, 1.5),
    (4.0, 2.0),
    (6.0, 3.0),
    (4.0, 1.0),
    (3.0, 3.0),
    (4.0, 4.0),
    (2.0, 4.0),
]

SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"


def run_seed(stream, *key):
    # the key goes through numpy's seed hashing, so neighbouring keys get unrelated seeds and
    # a (size, sample) pair keeps its seed whatever other sizes or sample counts are run
    if any(not isinstance(part, int) or part < 0 for part in (stream,) + key):
        raise ValueError(f"seed key must be non-negative integers, got {(stream,) + key}")
    return int(np.random.default_rng([MASTER_SEED, stream, *key]).integers(1, SEED_LIMIT))


def distinct_seeds(seeds):
    seeds = list(seeds)
    if len(set(seeds)) != len(seeds):
        raise RuntimeError("two runs drew the same seed, change MASTER_SEED")
    return seeds


def nanometres(value):
    return round(value * 1000)


def models():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise RuntimeError("PDK_ROOT is not set")
    path = Path(pdk) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not path.is_file():
        raise RuntimeError(f"combined model library not found: {path}")
    return path


def render(template, values):
    def fill(match):
        key = match.group(1)
        if key not in values:
            raise KeyError(f"no value for placeholder @{key}@")
        return str(values[key])

    text = re.sub(r"@([a-z_]+)@", fill, template)
    if "@" in text:
        raise ValueError("unfilled placeholder left in deck")
    return text


def three_points(table, columns, vsg, supply=SUPPLY):
    # the sweep runs the gate source from low to high, so VSG falls along the rows
    sweep = table["v-sweep"]
    if len(sweep) != 3:
        raise RuntimeError(f"expected 3 sweep points, got {len(sweep)}")
    if abs(supply - sweep[1] - vsg) > 1e-6:
        raise RuntimeError(f"sweep centre {supply - sweep[1]:.6f} V is not VSG {vsg:.6f} V")
    missing = [column for column in columns if column not in table]
    if missing:
        raise RuntimeError(f"ngspice output lacks {', '.join(missing)}")
    high, centre, low = (sum(table[column][row] for column in columns) for row in range(3))
    gm_over_i = (high - low) / (2 * GATE_STEP * centre)
    return [table[column][1] for column in columns], gm_over_i


def relative_spread(values):
    try:
        values = list(values)
    except TypeError:
        raise ValueError(f"relative spread of {values!r}, which is not a list of values") from None
    if len(values) < 2:
        raise ValueError(f"relative spread needs at least 2 values, got {len(values)}")
    for value in values:
        if not (isinstance(value, numbers.Real) and math.isfinite(value)):
            raise ValueError(f"relative spread of a non-finite or non-numeric value {value!r}")
    mean = sum(values) / len(values)
    if mean == 0:
        raise ValueError("relative spread of values with zero mean")
    return math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1)) / mean


def size_correlation(draws):
    # off-diagonal correlation coefficients between the sample sequences of each pair of sizes
    draws = np.asarray(draws, dtype=float)
    if draws.ndim != 2 or draws.shape[0] < 2 or draws.shape[1] < 3:
        return np.array([])
    matrix = np.corrcoef(draws)
    return matrix[np.triu_indices_from(matrix, k=1)]


def correlation_text(values):
    if len(values) == 0:
        return "not defined for fewer than 2 sizes or 3 samples"
    return (f"mean {np.mean(values):+.3f}, range {np.min(values):+.3f} to {np.max(values):+.3f} "
            f"over {len(values)} pairs")


class Size:
    def __init__(self, width, length, corner=CORNERS["tt"]):
        self.width = width
        self.length = length
        self.corner = corner

    @property
    def name(self):
        return f"w{self.width:g}_l{self.length:g}"

    @property
    def folder(self):
        return RUNS / self.corner.name / self.name

    def seed(self, sample):
        return run_seed(DEVICE_STREAM, nanometres(self.width), nanometres(self.length), sample,
                        *self.corner.seed_key)

    def deck(self, vsg, section, seed):
        supply = self.corner.supply
        values = {
            "models": models(),
            "section": section,
            "seed": seed,
            "temp": f"{self.corner.temperature:g}",
            "supply": f"{supply:g}",
            "vsg": f"{vsg:.6f}",
            "vsd": f"{DRAIN_VSD:.3f}",
            "w": f"{self.width:g}",
            "l": f"{self.length:g}",
            "vgate_low": f"{supply - vsg - GATE_STEP:.6f}",
            "vgate_high": f"{supply - vsg + GATE_STEP:.6f}",
            "vgate_step": f"{GATE_STEP:g}",
            "out": "out.txt",
        }
        return render(DECK.read_text(), values)

    def point(self, folder, vsg, section, seed):
        table = spice.run_ngspice(folder, self.deck(vsg, section, seed), spiceinit=SPICEINIT)
        (current,), gm_over_i = three_points(table, ["i(vdrain)"], vsg, self.corner.supply)
        return current, gm_over_i

    def nominal(self):
        # newton on log current, mismatch off
        vsg = FIRST_VSG
        for step in range(1, NEWTON_LIMIT + 1):
            current, gm_over_i = self.point(self.folder / f"nominal_{step}", vsg,
                                            self.corner.nominal_section, 1)
            if not (math.isfinite(current) and current > 0
                    and math.isfinite(gm_over_i) and gm_over_i > 0):
                raise ValueError(f"{self.name} at {self.corner.name}: step {step} gave "
                                 f"{current!r} A and gm/I {gm_over_i!r} 1/V, expected positive "
                                 f"finite values")
            error = math.log(TARGET_CURRENT / current)
            if abs(error) < NEWTON_TOLERANCE:
                return vsg, gm_over_i, current
            vsg += error / gm_over_i
        raise RuntimeError(f"{self.name} at {self.corner.name}: no VSG for "
                           f"{TARGET_CURRENT * 1e6:g} uA in {NEWTON_LIMIT} steps")

    def sample(self, vsg, sample, folder=None):
        folder = folder or self.folder / f"sample_{sample:02d}"
        return self.point(folder, vsg, self.corner.mismatch_section, self.seed(sample))


def parse_size(text):
    match = re.fullmatch(r"([0-9.]+)x([0-9.]+)", text)
    if not match:
        raise argparse.ArgumentTypeError(f"size must be WxL in um, got {text!r}")
    return float(match.group(1)), float(match.group(2))


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(prog="python3 -m padweave.characterise")
    parser.add_argument("--out", required=True, type=Path)
    parser.add_argument("--corner", choices=sorted(CORNERS), default="tt")
    parser.add_argument("--samples", type=int, default=SAMPLES)
    parser.add_argument("--jobs", type=int, default=MAX_JOBS)
    parser.add_argument("--size", action="append", type=parse_size,
                        help="W x L in um, for example 4x2 (repeatable)")
    args = parser.parse_args(argv)
    if not 1 <= args.jobs <= MAX_JOBS:
        parser.error(f"--jobs must lie between 1 and {MAX_JOBS}")
    if args.samples < 2:
        parser.error("--samples must be at least 2")

    corner = CORNERS[args.corner]
    sizes = [Size(w, l, corner) for w, l in (args.size or SIZES)]
    start = time.monotonic()

    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        nominal = list(pool.map(lambda size: size.nominal(), sizes))
        nominal_time = time.monotonic() - start

        jobs = [(size, vsg, sample) for size, (vsg, _, _) in zip(sizes, nominal)
                for sample in range(1, args.samples + 1)]
        distinct_seeds(size.seed(sample) for size, _, sample in jobs)
        results = list(pool.map(lambda job: job[0].sample(job[1], job[2]), jobs))

        # repeat of sample 1 at the first size, to show a seed fixes the draw
        check_size, (check_vsg, _, _) = sizes[0], nominal[0]
        repeat, _ = check_size.sample(check_vsg, 1, check_size.folder / "seed_repeat")
    total_time = time.monotonic() - start

    currents = {}
    for (size, vsg, sample), (current, gm_over_i) in zip(jobs, results):
        currents.setdefault(size.name, []).append((sample, size.seed(sample), current, gm_over_i))

    first = currents[check_size.name]
    (_, seed_one, current_one, _), (_, seed_two, current_two, _) = first[:2]
    if repeat != current_one:
        raise RuntimeError(f"seed {seed_one} gave {current_one!r} and then {repeat!r}: "
                           f"seeding is not fixed")
    if current_two == current_one:
        raise RuntimeError(f"seeds {seed_one} and {seed_two} gave the same current: "
                           f"mismatch is not drawn")
    correlation = size_correlation([[row[2] for row in currents[size.name]] for size in sizes])

    args.out.parent.mkdir(parents=True, exist_ok=True)
    with open(args.out, "w", newline="") as handle:
        handle.write(f"# generated by: python3 -m padweave.characterise {' '.join(argv)}\n")
        handle.write(f"# sky130_fd_pr__pfet_01v8, combined models {corner.nominal_section} "
                     f"(nominal) and {corner.mismatch_section} (mismatch), "
                     f"{corner.temperature:g} C, source and bulk {corner.supply:g} V, "
                     f"VSD {DRAIN_VSD} V, "
                     f"one seed per size and sample via .option seed, hashed from master "
                     f"seed {MASTER_SEED}\n")
        handle.write(f"# seed check at {check_size.width:g} x {check_size.length:g} um: "
                     f"seed {seed_one} gave {current_one:.6e} A twice, seed {seed_two} gave "
                     f"{current_two:.6e} A\n")
        handle.write(f"# correlation of the draws between sizes: {correlation_text(correlation)}\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(["record", "w_um", "l_um", "sample", "seed", "vsg_v", "gm_over_i",
                         "current_a", "sigma_rel"])
        for size, (vsg, gm_over_i, current) in zip(sizes, nominal):
            values = [row[2] for row in currents[size.name]]
            writer.writerow(["summary", f"{size.width:g}", f"{size.length:g}", "", "",
                             f"{vsg:.6f}", f"{gm_over_i:.4f}", f"{sum(values) / len(values):.6e}",
                             f"{relative_spread(values):.6f}"])
        for size, (vsg, _, _) in zip(sizes, nominal):
            for sample, seed, current, gm_over_i in currents[size.name]:
                writer.writerow(["sample", f"{size.width:g}", f"{size.length:g}", sample, seed,
                                 f"{vsg:.6f}", f"{gm_over_i:.4f}", f"{current:.6e}", ""])

    print(f"corner {corner.name}, {corner.temperature:g} C, {corner.supply:g} V")
    print(f"{'W x L (um)':>11}  {'VSG (V)':>8}  {'gm/I (1/V)':>10}  {'mean I (uA)':>11}  "
          f"{'sigma(I)/I':>10}")
    for size, (vsg, gm_over_i, _) in zip(sizes, nominal):
        values = [row[2] for row in currents[size.name]]
        label = f"{size.width:g} x {size.length:g}"
        print(f"{label:>11}  {vsg:8.4f}  {gm_over_i:10.2f}  "
              f"{sum(values) / len(values) * 1e6:11.4f}  {100 * relative_spread(values):9.2f} %")
    print(f"seed check: seed {seed_one} gave {current_one:.6e} A twice, seed {seed_two} gave "
          f"{current_two:.6e} A")
    print(f"correlation of the draws between sizes: {correlation_text(correlation)}")
    print(f"runs: {len(jobs) + 1} mismatch and repeat runs, {args.jobs} workers, "
          f"nominal search {nominal_time:.0f} s, total {total_time:.0f} s")
    print(f"wrote {args.out}")


if __name__ == "__main__":
    main()
