"""Hand estimate of the ripple sidebands from the clock-to-output delay at VDDD plus and minus
the ripple amplitude: python3 -m padweave.sideband [--corner tt]."""

import argparse
import math
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from padweave import post, segments, spice
from padweave.benches import sine, tran

BENCH = "fft"
STEP = 20e-12
RUNS = spice.ROOT / "build" / "char" / "sideband"
SUPPLY_LINE = "VDDD VDDD 0 dc {vdd}"
STIMULUS_LINE = f".include build/stimulus/{BENCH}.spice"


def sideband_dbfs(modulation, tone):
    """Level of each sideband, against a full-scale sine, when every step of a full-scale
    tone is delayed by a further modulation x sin(wt): the error is the tone's slope times the
    delay, 2 pi f A x, shared equally by the two sidebands."""
    modulation = abs(float(modulation))
    if not (math.isfinite(modulation) and modulation > 0):
        raise ValueError(f"delay modulation {modulation!r} s is not positive")
    return 20 * math.log10(math.pi * tone * modulation)


def codes(top=segments.FULL_SCALE):
    """Code 0, a step up to top and back down to 0, held one more period."""
    top = segments.check_code(top)
    if top == 0:
        raise ValueError("a step to code 0 is no step")
    return (0, top, 0)


def deck(bench_text, offset, condition, top=segments.FULL_SCALE, step=STEP, table="out.txt"):
    """The fft testbench with VDDD moved by offset and only a step from code 0 to top and back
    played."""
    for line in (SUPPLY_LINE, STIMULUS_LINE):
        count = bench_text.splitlines().count(line)
        if count != 1:
            raise ValueError(f"the {BENCH} testbench holds {count} lines {line!r}, expected 1")
    columns = [f"v({node})" for node in tran.OUTPUTS]
    sequence = codes(top)
    stimulus = sine.stimulus(np.array(sequence), tran.FS) + [
        sine.tran_card(len(sequence), tran.FS, step, tran.TAIL),
        *tran.control(columns, table, columns)]
    text = (bench_text.replace(SUPPLY_LINE, f"VDDD VDDD 0 dc {{vdd + {offset:g}}}")
            .replace(STIMULUS_LINE, "\n".join(stimulus)))
    return spice.bench_deck(text, condition, standard_cells=True)


def edge_delays(table):
    """Delays of the rising and the falling step, in s."""
    time_ = np.asarray(table["time"])
    value = np.asarray(table["v(outp)"]) - np.asarray(table["v(outn)"])
    clocks = [sine.falling_edge(index, tran.FS) for index in (1, 2)]
    return tuple(post.step_delay(time_, value, clock) for clock in clocks)


def estimate(low, high, tone=None):
    """Sideband level from the delays (rising, falling) at VDDD less and plus the ripple
    amplitude. The modulation is half the change of the mean of the two edges' delays."""
    tone = tran.FS * tran.M / tran.N if tone is None else tone
    modulation = (np.mean(low) - np.mean(high)) / 2
    return modulation, sideband_dbfs(modulation, tone)


def run(corner, top=segments.FULL_SCALE, amplitude=tran.RIPPLE_AMPLITUDE, folder=RUNS):
    condition = spice.CONDITIONS[corner]
    bench = spice.ROOT / "build" / "benches" / f"{BENCH}.spice"
    if not bench.is_file():
        raise RuntimeError(f"{bench} not found (made by make benches)")
    text = bench.read_text()
    offsets = (-amplitude, amplitude)
    with ThreadPoolExecutor(len(offsets)) as pool:
        tables = list(pool.map(
            lambda offset: spice.run(folder / corner / f"code{top}_vddd{offset:+g}",
                                     deck(text, offset, condition, top)), offsets))
    return [edge_delays(table) for table in tables]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m padweave.sideband")
    parser.add_argument("--corner", default="tt", choices=spice.CORNERS)
    parser.add_argument("--code", type=int, default=segments.FULL_SCALE,
                        help="top code of the step, full scale unless given")
    args = parser.parse_args(argv)
    started = time.time()
    try:
        low, high = run(args.corner, args.code)
        modulation, level = estimate(low, high)
    except (RuntimeError, ValueError) as error:
        print(f"padweave.sideband: {error}", file=sys.stderr)
        return 1
    amplitude = tran.RIPPLE_AMPLITUDE
    print(f"corner {args.corner}, step from code 0 to {args.code}, "
          f"VDDD {spice.CONDITIONS[args.corner].supply:g} V -/+ {amplitude * 1e3:g} mV, "
          f"{time.time() - started:.0f} s")
    for name, delays in ((f"-{amplitude * 1e3:g} mV", low), (f"+{amplitude * 1e3:g} mV", high)):
        print(f"  delay at {name}: rising {delays[0] * 1e12:.2f} ps, "
              f"falling {delays[1] * 1e12:.2f} ps")
    print(f"  delay modulation {modulation * 1e12:.2f} ps")
    print(f"  sideband estimate {level:.2f} dBFS in bins "
          f"{tran.RIPPLE_BIN - tran.M} and {tran.RIPPLE_BIN + tran.M}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
