"""Static and dynamic figures of a DAC from numpy arrays.

INL and DNL use an endpoint line, as in Current-Steering DAC Fundamentals, section 2.3.
SNR, THD, SNDR, SFDR and ENOB follow ADC/DAC Core Performance Metrics and Simulation
Methods, section "SNR, SFDR, THD, SNDR and ENOB", on a coherent record with a rectangular
window, and the transient step limit follows its section "Simulation flow and reading results".
"""

import math
from collections import namedtuple

import numpy as np

HARMONICS = range(2, 8)
LEAST_POINTS = 16
DC_TOLERANCE = 1e-9
GAIN_FLOOR = 1e-9

Peak = namedtuple("Peak", "magnitude index sign")
Fit = namedtuple("Fit", "gain offset residual")


class HarmonicFolding(ValueError):
    """m and n share a factor, so the record repeats within itself and harmonics fold onto
    the tone."""


# input checks

def _vector(values, name, least=1):
    if values is None:
        raise ValueError(f"{name} is missing")
    raw = np.asarray(values)
    if raw.dtype.kind not in "iuf":
        raise ValueError(f"{name} is not an array of real numbers (dtype {raw.dtype})")
    array = raw.astype(float)
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional, not of shape {array.shape}")
    if array.size < least:
        raise ValueError(f"{name} holds {array.size} values where at least {least} are needed")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds non-finite values")
    return array


def as_integer(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)):
        raise ValueError(f"{name} must be an integer, not {value!r}")
    return int(value)


def as_positive(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)):
        raise ValueError(f"{name} must be a number, not {value!r}")
    if not (math.isfinite(value) and value > 0):
        raise ValueError(f"{name} must be positive and finite, not {value!r}")
    return float(value)


# static linearity

def inl_dnl(levels):
    """INL and DNL in LSB from the output level at each code, with an endpoint line.

    Returns (inl, dnl): inl has one value per code, dnl one per step, DNL[k] belonging to
    the step from code k to k + 1. A transfer whose last level is not above its first is
    refused, because a DAC of inverted sense would otherwise show no error at all.
    """
    levels = _vector(levels, "levels", least=3)
    if not levels[-1] > levels[0]:
        raise ValueError(f"last level {levels[-1]:g} is not above the first {levels[0]:g}: "
                         "inverted sense or no gain")
    lsb = (levels[-1] - levels[0]) / (levels.size - 1)
    line = levels[0] + lsb * np.arange(levels.size)
    inl = (levels - line) / lsb
    dnl = np.diff(levels) / lsb - 1
    return inl, dnl


def peak(values):
    """Greatest magnitude of values, with its index and sign (the first index on a tie)."""
    values = _vector(values, "values")
    index = int(np.argmax(np.abs(values)))
    value = float(values[index])
    return Peak(abs(value), index, int(np.sign(value)))


# coherent sampling

def folded_bin(k, n):
    """Bin in the first Nyquist zone, 0 to n / 2, at which frequency bin k of an n-point
    record appears."""
    k %= n
    return min(k, n - k)


def harmonic_bins(m, n):
    """Distinct bins of harmonics 2 to 7 of a tone in bin m, folded into the first zone."""
    return sorted({folded_bin(order * m, n) for order in HARMONICS})


def check_pair(m, n):
    """Refuse a tone bin m and record length n that coherent sampling cannot use.

    n must be a power of two of at least 16, m odd and coprime with n, 0 < m < n / 2, and no
    harmonic from 2 to 7 may fold onto DC or the fundamental. HarmonicFolding is raised when
    m and n share a factor, ValueError for the other reasons. Every reason found is named.
    """
    m = as_integer(m, "m")
    n = as_integer(n, "n")
    reasons = []
    if n < LEAST_POINTS:
        reasons.append(f"n = {n} is below {LEAST_POINTS}")
    if n < 1 or n & (n - 1):
        reasons.append(f"n = {n} is not a power of two")
    if not 0 < m < n / 2:
        reasons.append(f"m = {m} is not between 0 and n / 2 = {n / 2:g}")
    if m % 2 == 0:
        reasons.append(f"m = {m} is even")
    shared = math.gcd(m, n)
    if shared != 1:
        reasons.append(f"m = {m} and n = {n} share the factor {shared}")
    if n >= 2 and 0 < m < n / 2:
        for order in HARMONICS:
            where = folded_bin(order * m, n)
            if where == 0:
                reasons.append(f"harmonic {order} folds onto DC")
            elif where == m:
                reasons.append(f"harmonic {order} folds onto the fundamental")
    if not reasons:
        return
    message = "; ".join(reasons)
    if shared != 1:
        raise HarmonicFolding(message)
    raise ValueError(message)


def coherent(m, n, fs):
    """Tone frequency m / n x fs of a coherent record of n points at sample rate fs."""
    fs = as_positive(fs, "fs")
    check_pair(m, n)
    return m / n * fs


def max_step(fs):
    """Largest transient step that a bench at sample rate fs may use, 1 / (20 fs)."""
    return 1 / (20 * as_positive(fs, "fs"))


def remove_dc(record):
    record = _vector(record, "record", least=2)
    return record - record.mean()


# spectrum and dynamic figures

def spectrum(record, m):
    """Power per bin, bins 0 to n / 2, of a DC-free coherent record with a tone in bin m.

    Rectangular window, one-sided: a sine of amplitude A in bin m gives A^2 / 2 there, and
    the bins add up to the mean square of the record.
    """
    record = _vector(record, "record", least=LEAST_POINTS)
    check_pair(m, record.size)
    scale = np.sqrt(np.mean(record**2))
    if scale == 0:
        raise ValueError("record is zero everywhere")
    if abs(record.mean()) > DC_TOLERANCE * scale:
        raise ValueError(f"record has a mean of {record.mean():g}; remove DC first")
    n = record.size
    power = np.abs(np.fft.rfft(record))**2 / n**2
    power[1:n // 2] *= 2
    return power


def _bands(record, m):
    power = spectrum(record, m)
    harmonics = harmonic_bins(m, record.size)
    noise = np.ones(power.size, dtype=bool)
    noise[[0, m, *harmonics]] = False
    spurs = np.ones(power.size, dtype=bool)
    spurs[[0, m]] = False
    signal = power[m]
    spur = power[spurs].max()
    if not signal >= spur:
        largest = int(np.flatnonzero(spurs)[np.argmax(power[spurs])])
        raise ValueError(f"tone bin {m} is not the largest, bin {largest} is: wrong m or no tone")
    return signal, power[harmonics].sum(), power[noise].sum(), spur


def _ratio_db(signal, other, what):
    if other == 0:
        raise ValueError(f"no {what} power in the record, so the ratio is unbounded")
    return 10 * math.log10(signal / other)


def snr(record, m):
    """Tone power over the power of every bin but DC, the tone and harmonics 2 to 7, in dB."""
    signal, _, noise, _ = _bands(record, m)
    return _ratio_db(signal, noise, "noise")


def thd(record, m):
    """Tone power over the summed power of harmonics 2 to 7, in dB.

    The sign follows the reference definition 10 log10(P_sig / sum P_harm), so THD is
    positive and a larger value is better; -THD is the harmonic level in dBc.
    """
    signal, harmonics, _, _ = _bands(record, m)
    return _ratio_db(signal, harmonics, "harmonic")


def sndr(record, m):
    """Tone power over noise and harmonics 2 to 7 together, in dB."""
    signal, harmonics, noise, _ = _bands(record, m)
    return _ratio_db(signal, noise + harmonics, "noise or harmonic")


def sfdr(record, m):
    """Tone power over the largest other bin except DC, harmonic or not, in dBc."""
    signal, _, _, spur = _bands(record, m)
    return _ratio_db(signal, spur, "spur")


def enob(record, m):
    """Effective number of bits, (SNDR - 1.76) / 6.02."""
    return (sndr(record, m) - 1.76) / 6.02


def bin_dbfs(record, m, k, amplitude):
    """Power in bin k of a coherent record relative to a full-scale sine of the given
    amplitude, in dBFS."""
    power = spectrum(record, m)
    k = as_integer(k, "k")
    if not 0 < k < power.size:
        raise ValueError(f"bin {k} is not between 1 and n / 2 = {power.size - 1}")
    amplitude = as_positive(amplitude, "full-scale amplitude")
    if power[k] == 0:
        raise ValueError(f"no power in bin {k}")
    return 10 * math.log10(power[k] / (amplitude**2 / 2))


# least-squares residual

def residual(record, codes):
    """Least-squares fit of record as gain x code + offset, and the record less that fit."""
    record = _vector(record, "record", least=3)
    codes = _vector(codes, "codes", least=3)
    if codes.shape != record.shape:
        raise ValueError(f"{codes.size} codes against {record.size} record points")
    if np.all(codes == codes[0]):
        raise ValueError("every code is the same, so no gain can be fitted")
    design = np.column_stack([codes, np.ones(codes.size)])
    (gain, offset), *_ = np.linalg.lstsq(design, record, rcond=None)
    # a flat record fits a gain of rounding size, of either sign
    if not gain * np.ptp(codes) > GAIN_FLOOR * np.abs(record).max():
        raise ValueError(f"fitted gain {gain:g} is not positive, or lies within rounding of zero")
    return Fit(float(gain), float(offset), record - (gain * codes + offset))
