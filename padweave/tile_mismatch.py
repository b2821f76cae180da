import argparse
import csv
import hashlib
import math
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from padweave import spice
from padweave.characterise import (FIRST_VSG, GATE_STEP, MASTER_SEED, MAX_JOBS, NEWTON_LIMIT,
                                   NEWTON_TOLERANCE, SAMPLES, SPICEINIT, SUPPLY, TARGET_CURRENT,
                                   TILE_STREAM, distinct_seeds, models, render, run_seed,
                                   three_points)
from padweave.sizing import pooled_sigma
from padweave.spice import ROOT

DECK = ROOT / "char" / "tile_mismatch.spice"
RUNS = ROOT / "build" / "char" / "tile"
PORTS = ["vdda", "vssa", "vbp", "vbc", "out0", "out1", "out2", "out3"]
OUTPUTS = [f"i(vout{unit})" for unit in range(4)]
NOMINAL_SPREAD = 0.05


def check_netlist(path):
    if not path.is_file():
        raise RuntimeError(f"netlist not found: {path}")
    text = path.read_text()
    match = re.search(r"^\s*\.subckt\s+unit_source_tile\s+(.*)$", text, re.I | re.M)
    if not match:
        raise RuntimeError(f"{path} has no subcircuit unit_source_tile")
    ports = [port.lower() for port in match.group(1).split()]
    if ports != PORTS:
        raise RuntimeError(f"unit_source_tile ports are {' '.join(ports)}, "
                           f"expected {' '.join(PORTS)}")
    return text


def source_size(text):
    # the pfet_01v8 devices whose gate is VBP, at any level of the hierarchy
    sizes = set()
    for line in text.splitlines():
        fields = line.split()
        if len(fields) < 6 or not fields[0][:1].lower() in "xm":
            continue
        if fields[5].lower() != "sky130_fd_pr__pfet_01v8" or fields[2].lower() != "vbp":
            continue
        params = dict(field.lower().split("=", 1) for field in fields[6:] if "=" in field)
        try:
            sizes.add((float(params["w"]), float(params["l"])))
        except (KeyError, ValueError):
            raise RuntimeError(f"no plain W and L on {line.strip()!r}") from None
    if len(sizes) != 1:
        raise RuntimeError(f"expected one size of pfet_01v8 on VBP, found {sorted(sizes)}")
    return sizes.pop()


def deck(netlist, vsg, section, seed):
    values = {
        "models": models(),
        "section": section,
        "seed": seed,
        "netlist": netlist,
        "vsg": f"{vsg:.6f}",
        "vgate_low": f"{SUPPLY - vsg - GATE_STEP:.6f}",
        "vgate_high": f"{SUPPLY - vsg + GATE_STEP:.6f}",
        "vgate_step": f"{GATE_STEP:g}",
        "out": "out.txt",
    }
    return render(DECK.read_text(), values)


def sample_seed(sample):
    return run_seed(TILE_STREAM, sample)


def point(netlist, folder, vsg, section, seed):
    table = spice.run_ngspice(folder, deck(netlist, vsg, section, seed), spiceinit=SPICEINIT)
    return three_points(table, OUTPUTS, vsg)


def nominal(netlist):
    # newton on the mean unit current, mismatch off
    vsg = FIRST_VSG
    for step in range(1, NEWTON_LIMIT + 1):
        currents, gm_over_i = point(netlist, RUNS / f"nominal_{step}", vsg, "tt", 1)
        mean = sum(currents) / len(currents)
        error = math.log(TARGET_CURRENT / mean)
        if abs(error) < NEWTON_TOLERANCE:
            return vsg, currents
        vsg += error / gm_over_i
    raise RuntimeError(f"no VBP for {TARGET_CURRENT * 1e6:g} uA per unit in {NEWTON_LIMIT} steps")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(prog="python3 -m padweave.tile_mismatch")
    parser.add_argument("--netlist", required=True, type=Path)
    parser.add_argument("--out", required=True, type=Path)
    parser.add_argument("--samples", type=int, default=SAMPLES)
    parser.add_argument("--jobs", type=int, default=MAX_JOBS)
    args = parser.parse_args(argv)
    if not 1 <= args.jobs <= MAX_JOBS:
        parser.error(f"--jobs must lie between 1 and {MAX_JOBS}")
    if args.samples < 2:
        parser.error("--samples must be at least 2")

    netlist = args.netlist.resolve()
    text = check_netlist(netlist)
    width, length = source_size(text)
    digest = hashlib.sha256(text.encode()).hexdigest()
    start = time.monotonic()

    vsg, nominal_currents = nominal(netlist)
    mean = sum(nominal_currents) / len(nominal_currents)
    for unit, current in enumerate(nominal_currents):
        if abs(current / mean - 1) > NOMINAL_SPREAD:
            raise RuntimeError(f"with mismatch off, unit {unit} carries {current * 1e6:.3f} uA "
                               f"against a mean of {mean * 1e6:.3f} uA")

    samples = list(range(1, args.samples + 1))
    seeds = distinct_seeds(sample_seed(sample) for sample in samples)
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = list(pool.map(
            lambda job: point(netlist, RUNS / f"sample_{job[0]:02d}", vsg, "tt_mm", job[1])[0],
            zip(samples, seeds)))
    repeat, _ = point(netlist, RUNS / "seed_repeat", vsg, "tt_mm", seeds[0])
    total_time = time.monotonic() - start

    if repeat != results[0]:
        raise RuntimeError(f"seed {seeds[0]} gave two different sets of currents: "
                           f"seeding is not fixed")
    if results[1] == results[0]:
        raise RuntimeError(f"seeds {seeds[0]} and {seeds[1]} gave the same currents: "
                           f"mismatch is not drawn")

    currents = np.array(results)
    sigma = pooled_sigma(currents)
    try:
        shown = netlist.relative_to(ROOT)
    except ValueError:
        shown = netlist

    args.out.parent.mkdir(parents=True, exist_ok=True)
    with open(args.out, "w", newline="") as handle:
        handle.write(f"# generated by: python3 -m padweave.tile_mismatch {' '.join(argv)}\n")
        handle.write(f"# netlist {shown}, sha256 {digest}\n")
        handle.write(f"# combined models tt (nominal) and tt_mm (mismatch), 27 C, VDDA 1.8 V, "
                     f"VBC 0.79 V, outputs 0.4 V, VBP {SUPPLY - vsg:.6f} V, "
                     f"one seed per sample via .option seed, hashed from master seed "
                     f"{MASTER_SEED}\n")
        handle.write(f"# pooled sigma of one unit {100 * sigma:.3f} % over "
                     f"{currents.shape[1]} units x {currents.shape[0]} samples\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(["record", "sample", "seed", "vbp_v", "unit", "w_um", "l_um",
                         "current_a"])
        for unit, current in enumerate(nominal_currents):
            writer.writerow(["nominal", "", "", f"{SUPPLY - vsg:.6f}", unit, f"{width:g}",
                             f"{length:g}", f"{current:.6e}"])
        for sample, seed, row in zip(samples, seeds, results):
            for unit, current in enumerate(row):
                writer.writerow(["sample", sample, seed, f"{SUPPLY - vsg:.6f}", unit,
                                 f"{width:g}", f"{length:g}", f"{current:.6e}"])

    print(f"netlist {shown}: unit source {width:g} x {length:g} um, VBP {SUPPLY - vsg:.4f} V "
          f"(VSG {vsg:.4f} V)")
    print("nominal unit currents: " + ", ".join(f"{value * 1e6:.4f}" for value in nominal_currents)
          + " uA")
    print(f"pooled sigma of one unit: {100 * sigma:.3f} % over {currents.shape[1]} units x "
          f"{currents.shape[0]} samples")
    print(f"runs: {len(samples) + 1} mismatch and repeat runs, {args.jobs} workers, "
          f"total {total_time:.0f} s")
    print(f"wrote {args.out}")


if __name__ == "__main__":
    main()
