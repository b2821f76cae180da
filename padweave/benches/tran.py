"""Stimulus and analysis lines of the transient benches: fft, ripple and settle.

The numbers of each bench are held here once, and the post scripts of ``padweave.post`` take
their sample windows and codes from the same constants and functions.
"""

import math

import numpy as np

from padweave import metrics, segments
from padweave.benches import nets
from padweave.benches.nets import common, gate
from padweave.benches.sine import falling_edge, sine_bench, sine_codes, stimulus, tran_card

FS = 100e6
M = 13
N = 256
# samples from the end of the record played before it, so that the first sample of the record
# follows the last code as in a periodic record
WARMUP = 2
# a full-scale step played before the warm-up, from which the post scripts measure the delay
# from the falling CLK edge to the output, and shift every window of the record by it
DELAY_STEP = (0, segments.FULL_SCALE)
# periods run past the last falling CLK edge, with the last code held, so that the last window
# still lies inside the transient after its shift
TAIL = 1
RIPPLE_BIN = 29
# products of the ripple with the tone up to this order: bins 29 + j m for |j| <= 2
RIPPLE_ORDER = 2
RIPPLE_AMPLITUDE = 0.05
RIPPLE_SUPPLY = "VDDD"
SETTLE_CODES = (0, segments.FULL_SCALE, 0)
# samples of 1 / FS that each settle code is held: 20 ns at 100 MS/s
SETTLE_HOLD = 2
SETTLE_STEP = 20e-12
OUTPUTS = ("outp", "outn")
# the channels of dac8 in the order of the switch row, with the units of each
CHANNELS = tuple((name.upper(), segments.UNITS[name]) for name in segments.SOURCES)
# klu, where the DC benches keep the default solver: with junction areas klu accepted false DC
# points in mismatch samples of the mc sweep at ss (doc/benches.rst). On these transients it
# gave the same per-period averages as the default solver (4e-9 LSB apart at tt) and the same
# printed figures at tt, ss and ff, and it factors and solves the matrix in less than half the
# time (doc/ci_budget.rst). The first window that a post script reads starts 30 ns after the
# operating point at 0 s.
OPTIONS = ".options klu"


def control(saves, table, columns):
    # only the vectors that the post script reads are kept in memory
    lines = [OPTIONS, ".control", "set wr_singlescale", "set wr_vecnames"]
    for start in range(0, len(saves), 4):
        lines.append("save " + " ".join(saves[start:start + 4]))
    lines += ["run", f"wrdata {table} " + " ".join(columns), ".endc"]
    return lines


def record_windows(fs=FS, n=N, warmup=WARMUP, delay=0.0):
    """Start and end times of the n samples of the record: sample k lasts from the falling
    CLK edge that starts it to the next one, both shifted by the clock-to-output delay."""
    lead = len(DELAY_STEP) + warmup
    edges = np.array([falling_edge(lead + k, fs) for k in range(n + 1)]) + delay
    return edges[:-1], edges[1:]


def delay_clock(fs=FS):
    """Time of the falling CLK edge that passes the full-scale step ahead of the warm-up."""
    return falling_edge(len(DELAY_STEP) - 1, fs)


def fft_codes(m=M, n=N):
    """The codes of the record, in the order of its samples."""
    return sine_codes(m, n)


def ripple_frequency(fs=FS, n=N, bin_=RIPPLE_BIN):
    """Frequency of the supply ripple, coherent with the record in the given bin."""
    bin_ = metrics.as_integer(bin_, "ripple bin")
    if not 0 < bin_ < n // 2:
        raise ValueError(f"ripple bin {bin_} is not between 1 and n / 2 - 1 = {n // 2 - 1}")
    return bin_ / n * metrics.as_positive(fs, "fs")


def _output_columns():
    return [f"v({node})" for node in OUTPUTS]


def ripple_bins(m=M, n=N, bin_=RIPPLE_BIN, order=RIPPLE_ORDER):
    """The ripple bin and its products with the tone, bin_ + j m for |j| <= order, folded into
    the first zone. None may fall on DC, the tone or a harmonic of it."""
    bins = sorted({metrics.folded_bin(bin_ + j * m, n) for j in range(-order, order + 1)})
    taken = {0: "DC", m: "the tone"} | {k: "a harmonic" for k in metrics.harmonic_bins(m, n)}
    clashes = [f"bin {k} on {taken[k]}" for k in bins if k in taken]
    if clashes:
        raise ValueError(f"ripple bin {bin_} and its products with the tone fall on "
                         f"{', '.join(clashes)}")
    return bins


def fft_bench(m=M, n=N, fs=FS, warmup=WARMUP, table="fft_out.txt"):
    """Include file of the fft bench: the full-scale step, the coherent sine, the .tran card
    and the control lines that write both outputs."""
    columns = _output_columns()
    return (sine_bench(m, n, fs, warmup, lead=DELAY_STEP, tail=TAIL)
            + "\n".join(control(columns, table, columns)) + "\n")


def ripple_bench(m=M, n=N, fs=FS, warmup=WARMUP, amplitude=RIPPLE_AMPLITUDE,
                 bin_=RIPPLE_BIN, table="ripple_out.txt"):
    """Include file of the ripple bench: the fft bench with the digital supply source, which
    carries a sine of the given amplitude in the given bin of the record."""
    amplitude = metrics.as_positive(amplitude, "ripple amplitude")
    frequency = ripple_frequency(fs, n, bin_)
    ripple_bins(m, n, bin_)
    source = (f"V{RIPPLE_SUPPLY} {RIPPLE_SUPPLY} 0 dc {{vdd}} "
              f"sin({{vdd}} {amplitude:g} {frequency:.10g} 0 0 0)")
    comment = (f"* {RIPPLE_SUPPLY} carries {amplitude:g} V of sine ripple at "
               f"{frequency:.10g} Hz, bin {bin_} of the record")
    return fft_bench(m, n, fs, warmup, table).replace(
        ".control", "\n".join([comment, source, ".control"]), 1)


def _hold(hold):
    hold = metrics.as_integer(hold, "hold")
    if hold < 1:
        raise ValueError(f"hold = {hold} samples is not positive")
    return hold


def settle_sequence(codes=SETTLE_CODES, hold=SETTLE_HOLD):
    """One code per sample: each settle code held for hold samples."""
    return np.repeat(np.asarray(codes, dtype=int), _hold(hold))


def settle_steps(codes=SETTLE_CODES, hold=SETTLE_HOLD, fs=FS):
    """(start, stop, rising) of each code change: start is the falling CLK edge that passes
    the new code, and stop the edge that ends its hold."""
    codes = [segments.check_code(code) for code in codes]
    if len(codes) < 2:
        raise ValueError("the settle bench needs at least two codes")
    hold = _hold(hold)
    steps = []
    for index in range(1, len(codes)):
        if codes[index] == codes[index - 1]:
            raise ValueError("two settle codes in a row are the same")
        start = index * hold
        steps.append((falling_edge(start, fs), falling_edge(start + hold, fs),
                      codes[index] > codes[index - 1]))
    return steps


def settle_columns():
    """Ports of dac8 and the listed nets of each channel only: no device vector, so that the
    deck runs on an extracted netlist too."""
    columns = [nets.port("CLK"), nets.port("VDDD")] + _output_columns()
    for name, _ in CHANNELS:
        columns += [gate(name, "p"), gate(name, "n"), common(name)]
    return columns


def settle_bench(codes=SETTLE_CODES, hold=SETTLE_HOLD, fs=FS, step=SETTLE_STEP,
                 table="settle_out.txt"):
    """Include file of the settle bench: codes 0, 255 and 0 held 20 ns each, a maximum step
    of 20 ps, and the outputs, gates and common nodes of all 19 channels."""
    settle_steps(codes, hold, fs)
    sequence = settle_sequence(codes, hold)
    step = metrics.as_positive(step, "step")
    header = [f"* written by python3 -m padweave.benches settle: codes "
              f"{', '.join(str(code) for code in codes)}, each held {hold} samples at "
              f"fs = {fs:g}, maximum step {step:g} s"]
    columns = settle_columns()
    text = "\n".join(header + stimulus(sequence, fs) + [tran_card(len(sequence), fs, step)]
                     + control(columns, table, columns)) + "\n"
    nets.check_deck(text)
    return text


def settle_band(low, high, bits=segments.BITS):
    """Half an LSB of the full-scale step from low to high."""
    if not (math.isfinite(low) and math.isfinite(high)) or high == low:
        raise ValueError(f"full-scale levels {low!r} and {high!r} give no step")
    return abs(high - low) / (2**bits - 1) / 2


BENCHES = {"fft": fft_bench, "ripple": ripple_bench, "settle": settle_bench}
