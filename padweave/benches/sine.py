"""Clocked stimulus and transient card of the dynamic benches."""

import numpy as np

from padweave import metrics

BITS = 8
EDGE = 100e-12
LAUNCH = 200e-12
HIGH = "{vdd}"
LOW = "0"
POINTS_PER_LINE = 6


def sine_codes(m, n, bits=BITS):
    """Offset-binary codes of a full-scale sine with m periods in n samples."""
    metrics.check_pair(m, n)
    bits = metrics.as_integer(bits, "bits")
    if not 1 <= bits <= 16:
        raise ValueError(f"bits = {bits} is not between 1 and 16")
    top = 2**bits - 1
    phase = 2 * np.pi * m * np.arange(n) / n
    return np.floor(top / 2 * (1 + np.sin(phase)) + 0.5).astype(int)


def fastest_rate():
    """Highest sample rate at which the data edge, launched 200 ps after the rising CLK edge,
    ends before the falling CLK edge begins."""
    return 0.5 / (LAUNCH + EDGE)


def check_rate(fs):
    fs = metrics.as_positive(fs, "fs")
    if fs > fastest_rate():
        raise ValueError(f"fs = {fs:g} leaves no room for the data edge before the falling "
                         f"CLK edge; the stimulus runs at up to {fastest_rate():g} Hz")
    return fs


def falling_edge(sample, fs):
    """Time of the 50 % point of the falling CLK edge that starts the given sample.

    CLK is low from 0, so the latches pass the first code into the operating point. Each
    period then has its rising edge at (k + 1/2) / fs and its falling edge at (k + 1) / fs,
    and sample k lasts from its falling edge to the next one.
    """
    return (sample + 1) / metrics.as_positive(fs, "fs")


def stop_time(count, fs):
    return falling_edge(count, fs)


def _pwl(name, node, levels, centres):
    # levels[0] holds from t = 0; each change is a 100 ps ramp centred on its time
    points = [(0.0, levels[0])]
    for level, centre in zip(levels[1:], centres):
        if level == points[-1][1]:
            continue
        points.append((centre - EDGE / 2, points[-1][1]))
        points.append((centre + EDGE / 2, level))
    words = [f"{time:.10g} {level}" for time, level in points]
    lines = [f"{name} {node} 0 pwl("]
    for start in range(0, len(words), POINTS_PER_LINE):
        lines.append("+ " + " ".join(words[start:start + POINTS_PER_LINE]))
    lines[-1] += ")"
    return lines


def stimulus(codes, fs, bits=BITS, clock="CLK", data="D{bit}"):
    """PWL sources of CLK and the data bits for a sequence of codes, one per sample.

    The clock runs at fs with a 50 % duty cycle and 100 ps edges. Each code is launched
    200 ps after the rising edge before its sample and passes the latches at the falling edge.
    """
    fs = check_rate(fs)
    bits = metrics.as_integer(bits, "bits")
    codes = np.asarray(codes)
    if codes.ndim != 1 or codes.size == 0 or codes.dtype.kind not in "iu":
        raise ValueError("codes must be a non-empty sequence of integers")
    if codes.min() < 0 or codes.max() >= 2**bits:
        raise ValueError(f"codes must lie between 0 and {2**bits - 1}")

    count = codes.size
    rising = [falling_edge(sample, fs) - 0.5 / fs for sample in range(count + 1)]
    falling = [falling_edge(sample, fs) for sample in range(count + 1)]
    clock_levels = [LOW] + [HIGH, LOW] * (count + 1)
    clock_times = [time for pair in zip(rising, falling) for time in pair]
    lines = _pwl(f"V{clock}", clock, clock_levels, clock_times)

    launches = [time + LAUNCH for time in rising[1:count]]
    for bit in reversed(range(bits)):
        levels = [HIGH if (int(code) >> bit) & 1 else LOW for code in codes]
        node = data.format(bit=bit)
        lines += _pwl(f"V{node}", node, levels, launches)
    return lines


def tran_card(count, fs, step=None, tail=0):
    """.tran card for count samples and tail more periods with the last code held, with a
    maximum step of at most 1 / (20 fs)."""
    limit = metrics.max_step(fs)
    if step is None:
        step = limit
    step = metrics.as_positive(step, "step")
    if step > limit:
        raise ValueError(f"maximum step {step:g} s is past 1 / (20 fs) = {limit:g} s")
    tail = metrics.as_integer(tail, "tail")
    if tail < 0:
        raise ValueError(f"tail = {tail} periods is negative")
    return f".tran {step:.10g} {stop_time(count + tail, fs):.10g} 0 {step:.10g}"


def sine_bench(m, n, fs, warmup=0, step=None, clock="CLK", data="D{bit}", lead=(), tail=0):
    """Include file of a coherent sine bench: the lead codes, warmup samples, then the n
    samples of the record, tail more periods with the last code held, and the .tran card.
    Every check is made before any text is built."""
    metrics.coherent(m, n, fs)
    check_rate(fs)
    warmup = metrics.as_integer(warmup, "warmup")
    if not 0 <= warmup <= n:
        raise ValueError(f"warmup = {warmup} is not between 0 and n = {n}")
    codes = sine_codes(m, n)
    lead = np.asarray(lead, dtype=int)
    sequence = np.concatenate([lead, codes[n - warmup:], codes])
    card = tran_card(sequence.size, fs, step, tail)
    start = falling_edge(lead.size + warmup, fs)
    header = [f"* written by python3 -m padweave.benches sine: m = {m}, n = {n}, fs = {fs:g}, "
              f"warmup = {warmup}; the record starts at {start:.10g} s"]
    return "\n".join(header + stimulus(sequence, fs, clock=clock, data=data) + [card]) + "\n"
