"""Output pole of dac8 on its schematic, for the single-pole estimate of the settling time.

python3 -m padweave.pole --corner tt runs the static testbench of ``make benches`` with CLK held
low at code 0 and at full scale, drives a unit AC current into OUTP, and prints the load
resistance, the -3 dB frequency, the time constant and the capacitance on OUTP at each code,
and the settling time that one pole of the slower time constant gives after the gate crossing.
"""

import argparse
import math
import sys
from pathlib import Path

from padweave import segments, spice
from padweave.benches import dc

BENCH = spice.ROOT / "build" / "benches" / "static.spice"
INCLUDE = ".include build/stimulus/static.spice"
RUNS = spice.ROOT / "build" / "char" / "pole"
START, STOP = 1e6, 1e11
POINTS_PER_DECADE = 50


def deck(code, condition, bench=None):
    """The static testbench with the code held and a unit AC current into OUTP."""
    code = segments.check_code(code)
    text = Path(bench or BENCH).read_text()
    if INCLUDE not in text:
        raise ValueError(f"the bench does not include {INCLUDE.split()[1]}")
    # a sweep source needs two codes; the other one is never visited
    other = code + 1 if code < segments.FULL_SCALE else code - 1
    codes = sorted({code, other})
    lines = dc.code_sources(codes) + [
        "ipole 0 outp dc 0 ac 1",
        ".control",
        f"alter v{dc.INDEX} dc={codes.index(code)}",
        f"ac dec {POINTS_PER_DECADE} {START:g} {STOP:g}",
        "let z = mag(v(outp))",
        f"meas ac r_ohm find z at={START:g}",
        "let corner = r_ohm / sqrt(2)",
        "meas ac f3_hz when z=corner",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata out.txt r_ohm f3_hz",
        ".endc"]
    return spice.bench_deck(text.replace(INCLUDE, "\n".join(lines)), condition,
                            standard_cells=True)


def time_constant(f3):
    if not (math.isfinite(f3) and f3 > 0):
        raise ValueError(f"-3 dB frequency {f3!r} is not positive")
    return 1 / (2 * math.pi * f3)


def settling_estimate(delay, tau, bits=segments.BITS):
    """Time to half an LSB of a full-scale step through one pole, after the given delay."""
    if not (math.isfinite(delay) and delay >= 0 and math.isfinite(tau) and tau > 0):
        raise ValueError(f"delay {delay!r} and time constant {tau!r} must be positive")
    return delay + tau * math.log(2 * (2**bits - 1))


def measure(code, condition):
    table = spice.run(RUNS / condition.name / f"code{code}", deck(code, condition))
    resistance, f3 = (float(table[name][0]) for name in ("r_ohm", "f3_hz"))
    tau = time_constant(f3)
    return resistance, f3, tau, tau / resistance


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m padweave.pole")
    parser.add_argument("--corner", choices=spice.CORNERS, default="tt")
    parser.add_argument("--delay", type=float, default=0.0,
                        help="gate crossing delay after the falling CLK edge, in seconds")
    args = parser.parse_args(argv)
    condition = spice.CONDITIONS[args.corner]
    taus = []
    for code in (0, segments.FULL_SCALE):
        resistance, f3, tau, capacitance = measure(code, condition)
        taus.append(tau)
        print(f"code {code}: load {resistance:.1f} ohm, -3 dB at {f3 / 1e6:.0f} MHz, "
              f"tau {tau * 1e9:.3f} ns, capacitance on OUTP {capacitance * 1e15:.0f} fF")
    print(f"one pole of {max(taus) * 1e9:.3f} ns after {args.delay * 1e9:.3f} ns settles to "
          f"half an LSB in {settling_estimate(args.delay, max(taus)) * 1e9:.3f} ns")
    return 0


if __name__ == "__main__":
    sys.exit(main())
