import math

import numpy as np
import pytest
from scipy import signal

from padweave import benches, metrics
from padweave.metrics import HarmonicFolding

ACCEPTANCE_POINTS = 4096


def tone(n, k, amplitude, phase=0.0):
    return amplitude * np.sin(2 * np.pi * k * np.arange(n) / n + phase)


def quantised_sine(bits, m, n, phase):
    top = 2**bits - 1
    return np.floor(top / 2 * (1 + np.sin(2 * np.pi * m * np.arange(n) / n + phase)) + 0.5)


def db(ratio):
    return 10 * math.log10(ratio)


# scipy cross-check, written apart from padweave.metrics

def periodogram_figures(record, m):
    n = len(record)
    _, power = signal.periodogram(record, window="boxcar", detrend="constant",
                                  scaling="spectrum", return_onesided=True)
    orders = np.arange(2, 8)
    harmonics = set(np.abs((orders * m + n // 2) % n - n // 2).tolist())
    other = [k for k in range(1, n // 2 + 1) if k != m]
    noise = [k for k in other if k not in harmonics]
    signal_power = power[m]
    harmonic_power = sum(power[k] for k in harmonics)
    noise_power = sum(power[k] for k in noise)
    return {"snr": db(signal_power / noise_power),
            "thd": db(signal_power / harmonic_power),
            "sndr": db(signal_power / (noise_power + harmonic_power)),
            "sfdr": db(signal_power / max(power[k] for k in other))}


def library_figures(record, m):
    record = metrics.remove_dc(record)
    return {name: getattr(metrics, name)(record, m) for name in ("snr", "thd", "sndr", "sfdr")}


def distorted_record():
    # harmonics 2, 3 and 7 (7 folds to bin 1045), a spur at bin 700 below them, noise, an offset
    n, m = ACCEPTANCE_POINTS, 1021
    noise = np.random.default_rng(20261223).normal(0, math.sqrt(0.5e-6), n)
    record = (tone(n, m, 1.0) + tone(n, 2 * m, 10**(-50 / 20), 0.3)
              + tone(n, 3 * m, 10**(-60 / 20), 1.1) + tone(n, 7 * m, 10**(-55 / 20), 2.0)
              + tone(n, 700, 10**(-62 / 20), 0.7) + noise + 0.3)
    return record, m


RECORDS = {
    "ideal_8bit": lambda: (quantised_sine(8, 1021, ACCEPTANCE_POINTS, 0.0), 1021),
    "distorted": distorted_record,
}


@pytest.mark.parametrize("name", RECORDS)
def test_figures_agree_with_periodogram(name):
    record, m = RECORDS[name]()
    expected = periodogram_figures(record, m)
    found = library_figures(record, m)
    for figure in expected:
        assert found[figure] == pytest.approx(expected[figure], abs=0.1), figure


def test_distorted_record_is_far_from_its_noise_only_figure():
    # counting harmonics as noise moves SNR by about 10 dB on this record
    record, m = distorted_record()
    figures = periodogram_figures(record, m)
    assert figures["snr"] - figures["sndr"] > 3


# hand calculation

def hand_record():
    # tone of amplitude 2 in bin 13 of 256, harmonics 2 and 5, noise as three plain tones
    n, m = 256, 13
    parts = {13: 2.0, 26: 0.02, 65: 0.01, 40: 0.005, 100: 0.03, 127: 0.004}
    record = sum(tone(n, k, amplitude, 0.1 * k) for k, amplitude in parts.items())
    powers = {k: amplitude**2 / 2 for k, amplitude in parts.items()}
    return record, m, powers


def test_figures_match_hand_calculation():
    record, m, powers = hand_record()
    signal_power = powers[13]
    harmonic_power = powers[26] + powers[65]
    noise_power = powers[40] + powers[100] + powers[127]
    record = metrics.remove_dc(record)
    assert metrics.snr(record, m) == pytest.approx(db(signal_power / noise_power), abs=1e-6)
    assert metrics.thd(record, m) == pytest.approx(db(signal_power / harmonic_power), abs=1e-6)
    sndr = db(signal_power / (noise_power + harmonic_power))
    assert metrics.sndr(record, m) == pytest.approx(sndr, abs=1e-6)
    assert metrics.sfdr(record, m) == pytest.approx(db(signal_power / powers[100]), abs=1e-6)
    assert metrics.enob(record, m) == pytest.approx((sndr - 1.76) / 6.02, abs=1e-6)


def test_thd_is_positive_when_harmonics_are_small():
    record, m, _ = hand_record()
    assert metrics.thd(metrics.remove_dc(record), m) == pytest.approx(40 - db(1.25), abs=1e-6)


@pytest.mark.parametrize("bins", [(40, 100), (100, 40)])
def test_sfdr_takes_the_greater_spur_in_either_bin(bins):
    n, m = 256, 13
    record = tone(n, m, 1.0) + tone(n, bins[0], 0.01) + tone(n, bins[1], 0.001)
    assert metrics.sfdr(metrics.remove_dc(record), m) == pytest.approx(40, abs=1e-6)


def test_sfdr_counts_a_spur_in_bin_1():
    record = tone(256, 13, 1.0) + tone(256, 1, 0.01) + tone(256, 40, 0.001)
    assert metrics.sfdr(record, 13) == pytest.approx(40, abs=1e-6)


def test_sfdr_counts_a_harmonic_as_a_spur():
    n, m = 256, 13
    record = tone(n, m, 1.0) + tone(n, 3 * m, 0.01) + tone(n, 100, 0.001)
    assert metrics.sfdr(metrics.remove_dc(record), m) == pytest.approx(40, abs=1e-6)


def test_spectrum_holds_half_the_square_amplitude_and_the_mean_square():
    record = tone(256, 13, 3.0) + tone(256, 128, 0.5, math.pi / 2)
    power = metrics.spectrum(record, 13)
    assert power.size == 129
    assert power[13] == pytest.approx(4.5)
    assert power[128] == pytest.approx(0.25)
    assert power.sum() == pytest.approx(np.mean(record**2))


def test_harmonic_seven_folds_into_the_first_zone():
    assert metrics.folded_bin(7 * 1021, 4096) == 1045
    assert metrics.harmonic_bins(13, 256) == [26, 39, 52, 65, 78, 91]
    # 202, 303, 404, 505, 606 and 707 fold to 54, 47, 108, 7, 94 and 61
    assert metrics.harmonic_bins(101, 256) == [7, 47, 54, 61, 94, 108]


# SNR of ideal quantised sines

@pytest.mark.parametrize("phase", [0.0, 0.3, 1.0])
@pytest.mark.parametrize("bits", [6, 8, 10, 12])
def test_snr_of_ideal_sine_is_6_02_n_plus_1_76(bits, phase):
    record = metrics.remove_dc(quantised_sine(bits, 1021, ACCEPTANCE_POINTS, phase))
    assert metrics.snr(record, 1021) == pytest.approx(6.02 * bits + 1.76, abs=0.2)


@pytest.mark.parametrize("bits", [6, 8, 10, 12])
def test_enob_of_ideal_sine_is_its_resolution(bits):
    record = metrics.remove_dc(quantised_sine(bits, 1021, ACCEPTANCE_POINTS, 0.3))
    assert metrics.enob(record, 1021) == pytest.approx(bits, abs=0.05)


@pytest.mark.parametrize("bits", [6, 8, 10, 12])
def test_bench_codes_give_the_ideal_snr(bits):
    record = metrics.remove_dc(benches.sine_codes(1021, ACCEPTANCE_POINTS, bits))
    assert metrics.snr(record, 1021) == pytest.approx(6.02 * bits + 1.76, abs=0.2)


# coherent sampling

def test_coherent_tone_frequency():
    assert metrics.coherent(13, 256, 100e6) == pytest.approx(5.078125e6, rel=1e-12, abs=0)


@pytest.mark.parametrize("m", [1, 3, 127])
def test_coherent_accepts_odd_bins_up_to_half(m):
    assert metrics.coherent(m, 256, 100e6) == pytest.approx(m / 256 * 100e6, rel=1e-12, abs=0)


@pytest.mark.parametrize("fs", [100_000_000, np.int64(100_000_000), np.float32(100e6)])
def test_coherent_takes_numpy_and_integer_arguments(fs):
    found = metrics.coherent(np.int64(13), np.int64(256), fs)
    assert found == pytest.approx(5.078125e6, rel=1e-12, abs=0)


@pytest.mark.parametrize("m", [16, 12, 2])
def test_shared_factor_is_flagged_as_folding(m):
    with pytest.raises(HarmonicFolding, match="share the factor"):
        metrics.coherent(m, 256, 100e6)
    with pytest.raises(HarmonicFolding):
        metrics.spectrum(tone(256, m, 1.0), m)


def test_folding_is_a_value_error():
    assert issubclass(HarmonicFolding, ValueError)


def test_even_bin_is_named_even():
    with pytest.raises(HarmonicFolding, match="m = 2 is even"):
        metrics.check_pair(2, 256)


@pytest.mark.parametrize("m, n", [(13, 200), (129, 256), (13, 8)])
def test_other_refusals_are_not_folding(m, n):
    with pytest.raises(ValueError) as caught:
        metrics.check_pair(m, n)
    assert type(caught.value) is ValueError


@pytest.mark.parametrize("m, n, reason", [
    (13, 200, "not a power of two"),
    (13, 255, "not a power of two"),
    (3, 8, "below 16"),
    (128, 256, "not between 0 and n / 2"),
    (129, 256, "not between 0 and n / 2"),
    (0, 256, "not between 0 and n / 2"),
    (-13, 256, "not between 0 and n / 2"),
])
def test_coherent_refuses(m, n, reason):
    with pytest.raises(ValueError, match=reason):
        metrics.coherent(m, n, 100e6)


def test_short_record_names_the_harmonic_that_folds_onto_the_tone():
    # 7 x 3 = 21 = 8 + 13, which folds to 8 - 5 = 3
    with pytest.raises(ValueError, match="harmonic 7 folds onto the fundamental"):
        metrics.check_pair(3, 8)


def test_short_record_names_the_harmonic_that_folds_onto_dc():
    with pytest.raises(ValueError, match="harmonic 4 folds onto DC"):
        metrics.check_pair(1, 4)


@pytest.mark.parametrize("m, n", [(13.0, 256), (13, 256.0), (True, 256), ("13", 256), (None, 256)])
def test_coherent_refuses_a_non_integer(m, n):
    with pytest.raises(ValueError, match="must be an integer"):
        metrics.coherent(m, n, 100e6)


@pytest.mark.parametrize("fs", [0, -1e8, math.nan, math.inf, "1e8", None])
def test_coherent_refuses_a_bad_rate(fs):
    with pytest.raises(ValueError, match="fs must be"):
        metrics.coherent(13, 256, fs)


def test_max_step_is_a_twentieth_of_the_period():
    assert metrics.max_step(100e6) == pytest.approx(0.5e-9, rel=1e-12, abs=0)
    with pytest.raises(ValueError):
        metrics.max_step(0)


# spectrum and figure inputs

def test_spectrum_refuses_a_record_with_dc():
    with pytest.raises(ValueError, match="remove DC"):
        metrics.spectrum(tone(256, 13, 1.0) + 0.01, 13)


def test_dc_just_past_the_tolerance_is_refused():
    record = tone(256, 13, 1.0)
    rms = math.sqrt(0.5)
    assert metrics.spectrum(record + 0.9e-9 * rms, 13)[13] == pytest.approx(0.5)
    with pytest.raises(ValueError, match="remove DC"):
        metrics.spectrum(record + 1.1e-9 * rms, 13)


def test_negative_dc_is_refused_too():
    with pytest.raises(ValueError, match="remove DC"):
        metrics.spectrum(tone(256, 13, 1.0) - 1.1e-9 * math.sqrt(0.5), 13)


def test_dc_bin_holds_the_square_of_the_mean_and_counts_nowhere():
    offset = 0.9e-9 * math.sqrt(0.5)
    record = tone(256, 13, 1.0) + offset
    assert metrics.spectrum(record, 13)[0] == pytest.approx(offset**2, rel=1e-3, abs=0)
    # a pure tone leaves only rounding in the other bins
    assert metrics.snr(record, 13) > 200
    assert metrics.sfdr(record, 13) > 200


def test_remove_dc_of_two_points():
    assert metrics.remove_dc([1.0, 3.0]) == pytest.approx([-1.0, 1.0])
    with pytest.raises(ValueError, match="at least 2"):
        metrics.remove_dc([1.0])


def test_remove_dc_leaves_a_zero_mean():
    record = metrics.remove_dc(tone(256, 13, 1.0) + 5.0)
    assert abs(record.mean()) < 1e-12
    assert metrics.spectrum(record, 13)[13] == pytest.approx(0.5)


@pytest.mark.parametrize("record, message", [
    (None, "missing"),
    ([], "at least 16"),
    (np.zeros(8), "at least 16"),
    (np.zeros(256), "zero everywhere"),
    (np.zeros((2, 128)), "one-dimensional"),
    (np.where(np.arange(256) == 5, np.nan, tone(256, 13, 1.0)), "non-finite"),
    (np.where(np.arange(256) == 5, np.inf, tone(256, 13, 1.0)), "non-finite"),
    (["a"] * 256, "real numbers"),
    (tone(256, 13, 1.0) + 0j, "real numbers"),
])
@pytest.mark.parametrize("figure", ["snr", "thd", "sndr", "sfdr", "enob"])
def test_figures_refuse_bad_records(figure, record, message):
    with pytest.raises(ValueError, match=message):
        getattr(metrics, figure)(record, 13)


@pytest.mark.parametrize("figure", ["snr", "thd", "sndr", "sfdr", "enob"])
def test_figures_refuse_a_record_whose_tone_is_elsewhere(figure):
    record = tone(256, 15, 1.0) + tone(256, 13, 0.1)
    with pytest.raises(ValueError, match="tone bin 13 is not the largest, bin 15 is"):
        getattr(metrics, figure)(record, 13)


def test_spur_as_large_as_the_tone_gives_zero_sfdr():
    record = tone(256, 13, 1.0) + tone(256, 40, 1.0)
    assert metrics.sfdr(record, 13) == pytest.approx(0, abs=1e-9)
    with pytest.raises(ValueError, match="not the largest"):
        metrics.sfdr(tone(256, 13, 1.0) + tone(256, 40, 1.001), 13)


def test_ratio_without_power_below_is_refused():
    # a float spectrum is never exactly empty, so the guard is tried on its own
    with pytest.raises(ValueError, match="no harmonic power"):
        metrics._ratio_db(1.0, 0.0, "harmonic")


def test_bin_dbfs_of_a_known_tone():
    record = tone(256, 13, 1.0) + tone(256, 29, 10**(-70 / 20))
    assert metrics.bin_dbfs(record, 13, 29, 1.0) == pytest.approx(-70, abs=1e-6)
    for k in (0, 129, 29.0):
        with pytest.raises(ValueError):
            metrics.bin_dbfs(record, 13, k, 1.0)
    with pytest.raises(ValueError, match="amplitude"):
        metrics.bin_dbfs(record, 13, 29, 0)


def test_bin_dbfs_at_the_first_and_last_bin():
    record = tone(256, 13, 1.0) + tone(256, 1, 10**(-70 / 20))
    assert metrics.bin_dbfs(record, 13, 1, 1.0) == pytest.approx(-70, abs=1e-6)
    # bin n / 2 holds the whole power of a cosine there, twice that of a sine elsewhere
    record = tone(256, 13, 1.0) + tone(256, 128, 10**(-70 / 20), math.pi / 2)
    assert metrics.bin_dbfs(record, 13, 128, 1.0) == pytest.approx(-70 + db(2), abs=1e-6)


def test_bin_dbfs_refuses_an_empty_bin():
    # the even bins of a square wave are exactly empty
    square = np.array([1.0] * 8 + [-1.0] * 8)
    with pytest.raises(ValueError, match="no power in bin 2"):
        metrics.bin_dbfs(square, 1, 2, 1.0)


# INL and DNL

# a 3-bit transfer with an LSB of 1.1 from its endpoints, worked in elevenths
HAND_LEVELS = [0.0, 1.2, 2.2, 3.7, 4.5, 5.4, 6.8, 7.7]
HAND_DNL = np.array([1, -1, 4, -3, -2, 3, -2]) / 11
HAND_INL = np.array([0, 1, 0, 4, 1, -1, 2, 0]) / 11


def test_inl_dnl_of_a_hand_worked_transfer():
    inl, dnl = metrics.inl_dnl(np.array(HAND_LEVELS) * 2e-3 + 0.25)
    assert inl == pytest.approx(HAND_INL, abs=1e-9)
    assert dnl == pytest.approx(HAND_DNL, abs=1e-9)
    assert metrics.peak(dnl) == (pytest.approx(4 / 11), 2, 1)
    assert metrics.peak(inl) == (pytest.approx(4 / 11), 3, 1)


def test_dnl_adds_up_to_inl():
    levels = np.cumsum(np.random.default_rng(7).uniform(0.8, 1.2, 256))
    inl, dnl = metrics.inl_dnl(levels)
    assert np.cumsum(dnl) == pytest.approx(inl[1:], abs=1e-9)
    assert inl[0] == 0 and inl[-1] == pytest.approx(0, abs=1e-9)


def test_reversed_ramp_is_refused():
    with pytest.raises(ValueError, match="not above the first"):
        metrics.inl_dnl(HAND_LEVELS[::-1])


def test_transfer_just_above_flat_is_accepted():
    inl, dnl = metrics.inl_dnl([1.0, 1.5, 1.0 + 1e-6])
    # the endpoint LSB is 0.5e-6, so the steps are 1e6 and -(1e6 - 2) LSB, less 1
    assert dnl == pytest.approx([999999, -999999], rel=1e-6)


def test_flat_transfer_is_refused():
    with pytest.raises(ValueError, match="not above the first"):
        metrics.inl_dnl([1.0, 1.5, 1.0])


@pytest.mark.parametrize("levels, message", [
    (None, "missing"),
    ([], "at least 3"),
    ([0.0, 1.0], "at least 3"),
    ([[0.0, 1.0, 2.0]], "one-dimensional"),
    ([0.0, math.nan, 2.0], "non-finite"),
    (["0", "1", "2"], "real numbers"),
])
def test_inl_dnl_refuses_bad_levels(levels, message):
    with pytest.raises(ValueError, match=message):
        metrics.inl_dnl(levels)


@pytest.mark.parametrize("values, expected", [
    ([0.1, -0.3, 0.2], (0.3, 1, -1)),
    ([0.3, -0.1, 0.2], (0.3, 0, 1)),
    ([-0.1, 0.3], (0.3, 1, 1)),
    ([0.1, -0.3], (0.3, 1, -1)),
    ([-0.3, 0.1], (0.3, 0, -1)),
    ([0.0, 0.0], (0.0, 0, 0)),
])
def test_peak_takes_the_greatest_magnitude(values, expected):
    assert metrics.peak(values) == pytest.approx(expected)


@pytest.mark.parametrize("values", [None, [], [math.nan], [[1.0]], "abc"])
def test_peak_refuses_bad_values(values):
    with pytest.raises(ValueError):
        metrics.peak(values)


# least-squares residual

RIPPLE_LEVEL = -70


def ripple_record(level=RIPPLE_LEVEL):
    codes = benches.sine_codes(13, 256)
    gain, offset = 3e-4, 0.1
    ripple = tone(256, 29, 127.5 * 10**(level / 20), 0.4)
    return codes, gain * codes + offset + gain * ripple, gain


def test_residual_recovers_the_ripple_tone():
    codes, record, gain = ripple_record()
    fit = metrics.residual(record, codes)
    assert fit.gain == pytest.approx(gain, rel=1e-3)
    spur = metrics.bin_dbfs(fit.residual, 13, 29, fit.gain * 127.5)
    assert spur == pytest.approx(RIPPLE_LEVEL, abs=0.5)


def test_plain_spectrum_misreads_the_ripple_tone():
    # bin 29 of the ideal 8-bit record already holds about -71 dBFS of quantisation
    codes, record, gain = ripple_record()
    spur = metrics.bin_dbfs(metrics.remove_dc(record), 13, 29, gain * 127.5)
    assert abs(spur - RIPPLE_LEVEL) > 0.5


def test_residual_of_an_exact_line_is_zero():
    codes = np.arange(10)
    fit = metrics.residual(2.0 * codes + 1.0, codes)
    assert (fit.gain, fit.offset) == (pytest.approx(2.0), pytest.approx(1.0))
    assert fit.residual == pytest.approx(np.zeros(10), abs=1e-12)


def test_gain_just_above_the_floor_is_accepted():
    # the fitted span of 2e-9 of the largest magnitude is twice the floor
    codes = np.arange(10)
    gain = 2e-9 * 1000 / 9
    assert metrics.residual(1000 + gain * codes, codes).gain == pytest.approx(gain, rel=1e-3)


@pytest.mark.parametrize("offset", [1000, -1000])
def test_gain_just_below_the_floor_is_refused(offset):
    codes = np.arange(10)
    gain = 0.5e-9 * 1000 / 9
    with pytest.raises(ValueError, match="not positive"):
        metrics.residual(offset + gain * codes, codes)


def test_gain_floor_follows_the_largest_magnitude():
    codes = np.arange(5)
    record = 1000 * np.array([1, -1, 0, -1, 1]) + 0.5e-9 * 1000 / 4 * codes
    with pytest.raises(ValueError, match="not positive"):
        metrics.residual(record, codes)


def test_residual_of_three_points():
    assert metrics.residual([1.0, 3.0, 5.0], [0, 1, 2]).gain == pytest.approx(2.0)


@pytest.mark.parametrize("record, codes, message", [
    (np.zeros(10), np.arange(10), "not positive"),
    ([1.0, 3.0], [0, 1, 2], "record holds 2"),
    ([1.0, 3.0, 5.0], [0, 1], "codes holds 2"),
    (-2.0 * np.arange(10), np.arange(10), "not positive"),
    (np.ones(10), np.arange(10), "not positive"),
    (np.arange(10.0), np.full(10, 3), "every code is the same"),
    (np.arange(10.0), np.arange(9), "9 codes against 10"),
    (None, np.arange(10), "missing"),
    (np.arange(10.0), None, "missing"),
    (np.append(np.arange(9.0), math.nan), np.arange(10), "non-finite"),
])
def test_residual_refuses(record, codes, message):
    with pytest.raises(ValueError, match=message):
        metrics.residual(record, codes)
