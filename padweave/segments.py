"""Sources of the segmented DAC: which are on at a code, their weights from measured output
levels, and the transfer that the weights predict."""

import numpy as np

BITS = 8
BINARY_BITS = 4
MSB_UNITS = 2**BINARY_BITS
MSB_COUNT = 2 ** (BITS - BINARY_BITS) - 1
FULL_SCALE = 2**BITS - 1
CODES = np.arange(FULL_SCALE + 1)

MSB_SOURCES = tuple(f"m{index}" for index in range(1, MSB_COUNT + 1))
LSB_SOURCES = tuple(f"l{bit}" for bit in reversed(range(BINARY_BITS)))
SOURCES = MSB_SOURCES + LSB_SOURCES
UNITS = {**{name: MSB_UNITS for name in MSB_SOURCES},
         **{f"l{bit}": 2**bit for bit in range(BINARY_BITS)}}


def check_code(code):
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)):
        raise ValueError(f"code {code!r} is not an integer")
    if not 0 <= code <= FULL_SCALE:
        raise ValueError(f"code {code} is not between 0 and {FULL_SCALE}")
    return int(code)


def sources_on(code):
    """Names of the sources steered to OUTP at a code: MSB sources m1 to mk in thermometer
    order for the upper four bits, and the binary sources of the lower four."""
    code = check_code(code)
    msbs = list(MSB_SOURCES[:code >> BINARY_BITS])
    return msbs + [f"l{bit}" for bit in reversed(range(BINARY_BITS)) if code >> bit & 1]


def weight_codes():
    """Codes at which the output levels give every source weight: 0, the four binary codes and
    every multiple of 16."""
    binary = [2**bit for bit in range(BINARY_BITS)]
    thermometer = [MSB_UNITS * index for index in range(1, MSB_COUNT + 1)]
    return [0] + binary + thermometer


def carry_codes():
    """The 15 thermometer boundaries as (code below, code above)."""
    return [(MSB_UNITS * index - 1, MSB_UNITS * index) for index in range(1, MSB_COUNT + 1)]


def mc_codes():
    """Codes of the mismatch bench, rising: the weight codes, the code below each boundary, and
    full scale."""
    below = [low for low, _ in carry_codes()]
    return sorted(set(weight_codes() + below + [FULL_SCALE]))


def _level(levels, code):
    try:
        value = float(levels[code])
    except KeyError:
        raise ValueError(f"no level at code {code}") from None
    if not np.isfinite(value):
        raise ValueError(f"level at code {code} is not finite")
    return value


def weights(levels):
    """Step of the output level that each source makes, from levels at the weight codes.

    levels maps code to level. A binary source is the step from code 0 to its own code. MSB
    source k is the step from code 16 (k - 1) to code 16 k.
    """
    result = {}
    for index, name in enumerate(MSB_SOURCES, start=1):
        result[name] = (_level(levels, MSB_UNITS * index)
                        - _level(levels, MSB_UNITS * (index - 1)))
    for bit in range(BINARY_BITS):
        result[f"l{bit}"] = _level(levels, 2**bit) - _level(levels, 0)
    return {name: result[name] for name in SOURCES}


def predict(source_weights, start, codes=CODES):
    """Levels that the sum of the source weights gives, from start at code 0."""
    missing = [name for name in SOURCES if name not in source_weights]
    if missing:
        raise ValueError(f"no weight for source {', '.join(missing)}")
    values = np.array([float(source_weights[name]) for name in SOURCES])
    if not np.all(np.isfinite(values)) or not np.isfinite(start):
        raise ValueError("a source weight or the start level is not finite")
    index = {name: position for position, name in enumerate(SOURCES)}
    on = np.zeros((len(codes), len(SOURCES)))
    for row, code in enumerate(codes):
        for name in sources_on(int(code)):
            on[row, index[name]] = 1.0
    return start + on @ values


def carry_errors(levels, predicted, lsb):
    """Measured less predicted step at each thermometer boundary, in LSB.

    levels maps code to measured level; predicted is the array of all 256 predicted levels.
    """
    if not lsb > 0:
        raise ValueError(f"LSB of {lsb!r} is not positive")
    predicted = np.asarray(predicted, dtype=float)
    if predicted.shape != CODES.shape:
        raise ValueError(f"{predicted.size} predicted levels, expected {CODES.size}")
    errors = []
    for low, high in carry_codes():
        measured = _level(levels, high) - _level(levels, low)
        errors.append((measured - (predicted[high] - predicted[low])) / lsb)
    return np.array(errors)
