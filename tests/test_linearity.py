import numpy as np
import pytest

from padweave import linearity, metrics, segments

UNIT = 4e-6
LOAD = 400.0


def transfer(currents, codes, loads=(LOAD, LOAD)):
    """Output voltages of an ideal steering DAC whose sources give the named currents."""
    total = sum(currents.values())
    outp = np.array([sum(currents[name] for name in segments.sources_on(code))
                     for code in codes])
    return loads[0] * outp, loads[1] * (total - outp)


def ideal(scale=None):
    scale = scale or {}
    return {name: segments.UNITS[name] * UNIT * scale.get(name, 1.0)
            for name in segments.SOURCES}


def static(currents, supply=None, loads=(LOAD, LOAD)):
    codes = segments.CODES
    outp, outn = transfer(currents, codes, loads)
    supply = np.full(len(codes), -1.07e-3) if supply is None else supply
    return linearity.static_figures(codes.astype(float), outp, outn, supply, list(loads))


def mc(currents, loads=(LOAD, LOAD)):
    codes = segments.mc_codes()
    outp, outn = transfer(currents, codes, loads)
    return linearity.mc_figures(np.array(codes, dtype=float), outp, outn, list(loads))


# sources and codes

def test_units_on_equal_the_code_at_every_code():
    for code in segments.CODES:
        assert sum(segments.UNITS[name] for name in segments.sources_on(int(code))) == code


@pytest.mark.parametrize("code, expected", [
    (0, []), (5, ["l2", "l0"]), (80, ["m1", "m2", "m3", "m4", "m5"]),
    (127, ["m1", "m2", "m3", "m4", "m5", "m6", "m7", "l3", "l2", "l1", "l0"]),
    (255, list(segments.SOURCES))])
def test_sources_on(code, expected):
    assert segments.sources_on(code) == expected


@pytest.mark.parametrize("code", [-1, 256, 1.5, True, "7"])
def test_bad_code_is_refused(code):
    with pytest.raises(ValueError):
        segments.sources_on(code)


def test_mc_codes():
    codes = segments.mc_codes()
    assert len(codes) == 36 and codes == sorted(codes)
    assert {0, 1, 2, 4, 8, 127, 128, 239, 240, 255} <= set(codes)
    assert segments.carry_codes()[7] == (127, 128)


def test_weights_and_prediction_of_an_ideal_transfer():
    levels = {int(code): 2.0 * code for code in segments.CODES}
    weights = segments.weights(levels)
    assert weights == {name: 2.0 * segments.UNITS[name] for name in segments.SOURCES}
    assert np.array_equal(segments.predict(weights, 0.0), 2.0 * segments.CODES)


def test_weights_need_every_weight_code():
    levels = {code: float(code) for code in segments.weight_codes() if code != 64}
    with pytest.raises(ValueError, match="code 64"):
        segments.weights(levels)


def test_weights_refuse_a_non_finite_level():
    levels = {int(code): float(code) for code in segments.CODES}
    levels[8] = np.nan
    with pytest.raises(ValueError, match="code 8"):
        segments.weights(levels)


def test_prediction_needs_every_source():
    weights = dict.fromkeys(segments.SOURCES, 1.0)
    del weights["l2"]
    with pytest.raises(ValueError, match="l2"):
        segments.predict(weights, 0.0)


def test_carry_error_of_a_raised_level_below_the_boundary():
    levels = {int(code): float(code) for code in segments.CODES}
    levels[127] += 0.3
    errors = segments.carry_errors(levels, segments.CODES.astype(float), 1.0)
    assert errors[7] == pytest.approx(-0.3)
    assert np.count_nonzero(errors) == 1


# load

def test_load_resistance_by_hand():
    assert linearity.load_resistance([0, 1e-3], [0.01, 0.41]) == pytest.approx(400.0)


@pytest.mark.parametrize("current, voltage", [
    ([0, 1e-3, 2e-3], [0, 0.4, 0.8]), ([0], [0]), ([1e-4, 1e-3], [0, 0.4]),
    ([0, -1e-3], [0, 0.4]), ([0, 1e-3], [0.4, 0.0]), ([0, 1e-3], [0, np.nan])])
def test_bad_load_sweep_is_refused(current, voltage):
    with pytest.raises(ValueError):
        linearity.load_resistance(current, voltage)



def load_sweep(current=1e-3):
    """Codes 0, 1, 255 with a load row at each end, as the DC benches write them."""
    codes = [0, 0, 1, 255, 255]
    outp = [0.4, 0.01, 0.0116, 0.41, 0.41]
    outn = [0.41, 0.41, 0.4084, 0.01, 0.01 + LOAD * current]
    currents = [[1e-3, 0, 0, 0, 0], [0, 0, 0, 0, current]]
    return codes, [outp, outn], currents


def test_split_loads_by_hand():
    codes, voltages, currents = load_sweep()
    quiet, loads = linearity.split_loads(codes, voltages, currents)
    assert quiet.tolist() == [False, True, True, True, False]
    assert loads == pytest.approx([390.0, LOAD])


def test_split_loads_takes_a_small_test_current():
    _, loads = linearity.split_loads(*load_sweep(current=1e-9))
    assert loads[1] == pytest.approx(LOAD)


@pytest.mark.parametrize("offset, accepted", [(0.9e-6, True), (1.1e-6, False)])
def test_split_loads_code_tolerance(offset, accepted):
    codes, voltages, currents = load_sweep()
    codes[-1] += offset
    if accepted:
        assert linearity.split_loads(codes, voltages, currents)[1][1] == pytest.approx(LOAD)
    else:
        with pytest.raises(ValueError, match="0 rows without a test current at code 255"):
            linearity.split_loads(codes, voltages, currents)


@pytest.mark.parametrize("damage, message", [
    ("no load row", "0 rows force a test current into output 1"),
    ("two load rows", "2 rows force a test current into output 0"),
    ("both outputs", "more than one output"),
    ("no quiet row", "0 rows without a test current at code 0"),
    ("two quiet rows", "2 rows without a test current at code 255"),
    ("negative current", "expected from 0 to a positive current"),
    ("negative load", "not positive"),
    ("unequal columns", "unequal length"),
    ("non-finite current", "not finite")])
def test_bad_split_loads_is_refused(damage, message):
    codes, (outp, outn), (into_p, into_n) = load_sweep()
    if damage == "no load row":
        into_n[-1] = 0
    elif damage == "two load rows":
        into_p[2] = 1e-3
    elif damage == "both outputs":
        into_n[0] = 1e-3
    elif damage == "no quiet row":
        codes[1] = 1
    elif damage == "two quiet rows":
        codes[2] = 255
    elif damage == "negative current":
        into_n[-1] = -1e-3
    elif damage == "negative load":
        outn[-1] = 0.0
    elif damage == "unequal columns":
        outp = outp[:-1]
    else:
        into_p[1] = np.nan
    with pytest.raises(ValueError, match=message):
        linearity.split_loads(codes, [outp, outn], [into_p, into_n])


# static figures

def test_ideal_static_sweep():
    figures = static(ideal())
    assert figures["dnl_peak_lsb"] == pytest.approx(0, abs=1e-9)
    assert figures["inl_peak_lsb"] == pytest.approx(0, abs=1e-9)
    assert figures["inl_model_error_lsb"] == pytest.approx(0, abs=1e-9)
    assert figures["gain_mv"] == pytest.approx(2 * LOAD * UNIT * 1e3)
    assert figures["offset_mv"] == pytest.approx(0, abs=1e-9)
    assert figures["i_m1_ua"] == pytest.approx(64.0)
    assert figures["i_l0_ua"] == pytest.approx(4.0)


def test_narrow_msb_source_gives_its_dnl_at_its_boundary():
    # MSB source 7 of 16 units 10 % narrow: the step from 111 to 112 is 16 x 0.9 - 15 units
    figures = static(ideal({"m7": 0.9}))
    lsb = (255 - 1.6) / 255
    assert figures["dnl_peak_code"] == 112
    assert figures["dnl_peak_lsb"] == pytest.approx(1 + 0.6 / lsb, rel=1e-9)
    assert figures["i_m7_ua"] == pytest.approx(57.6)


def test_unequal_loads_keep_the_currents():
    figures = static(ideal({"m3": 1.05}), loads=(390.0, 410.0))
    assert figures["i_m3_ua"] == pytest.approx(64 * 1.05)
    assert figures["load_n_ohm"] == 410.0


@pytest.mark.parametrize("order", [1, -1])
def test_supply_current_is_the_greatest_drawn(order):
    supply = -np.linspace(1.0e-3, 1.2e-3, 256)[::order]
    assert static(ideal(), supply)["ivdda_ma"] == pytest.approx(1.2)


def test_inverted_sweep_is_refused_with_its_gain():
    currents = ideal()
    outp, outn = transfer(currents, segments.CODES)
    with pytest.raises(ValueError, match="gain -3.2 mV"):
        linearity.static_figures(segments.CODES.astype(float), outn, outp,
                                 np.full(256, -1e-3), [LOAD, LOAD])


def test_superposition_error_is_the_model_error():
    # one output that compresses with the current steered to it breaks superposition
    outp, outn = transfer(ideal(), segments.CODES)
    outp = outp * (1 - 0.02 * outp / outp[-1])
    figures = linearity.static_figures(segments.CODES.astype(float), outp, outn,
                                       np.full(256, -1e-3), [LOAD, LOAD])
    levels = outp - outn
    inl, _ = metrics.inl_dnl(levels)
    by_code = dict(enumerate(levels))
    model, _ = metrics.inl_dnl(segments.predict(segments.weights(by_code), levels[0]))
    assert figures["inl_model_error_lsb"] == pytest.approx(np.max(np.abs(inl - model)))
    assert figures["inl_model_error_lsb"] > 0.1


@pytest.mark.parametrize("change", ["order", "short", "nan"])
def test_garbled_static_sweep_is_refused(change):
    codes = segments.CODES.astype(float)
    outp, outn = transfer(ideal(), segments.CODES)
    if change == "order":
        codes[[3, 4]] = codes[[4, 3]]
    elif change == "short":
        codes, outp, outn = codes[:-1], outp[:-1], outn[:-1]
    else:
        outp[17] = np.nan
    with pytest.raises(ValueError):
        linearity.static_figures(codes, outp, outn, np.full(len(codes), -1e-3), [LOAD, LOAD])


# mc figures

# M1 larger by delta units: INL peaks at code 16 at delta x 239 / (255 + delta) and DNL at the
# step to 16 at delta x 254 / (255 + delta), both against the endpoint line
INL_EDGE = 255 / 238
DNL_EDGE = 127.5 / 253.5


@pytest.mark.parametrize("figure, edge, bound", [("inl", INL_EDGE, 1.0), ("dnl", DNL_EDGE, 0.5)])
@pytest.mark.parametrize("factor, passed", [(1 - 1e-6, 1), (1 + 1e-6, 0)])
def test_pass_at_its_bound(figure, edge, bound, factor, passed):
    figures = mc(ideal({"m1": 1 + edge * factor / 16}))
    assert figures[f"{figure}_peak_lsb"] == pytest.approx(bound, rel=1e-5)
    assert figures[f"{figure}_pass"] == passed


def sample(scale=None, shifts=None):
    """Figures of a mismatch sample whose simulated level at each code in shifts moves by that
    many LSB from the sum of its sources, so that the prediction does not see it."""
    codes = segments.mc_codes()
    outp, outn = transfer(ideal(scale), codes)
    lsb = (outp[-1] - outn[-1] - outp[0] + outn[0]) / 255
    for code, shift in (shifts or {}).items():
        outp[codes.index(code)] += shift * lsb
    return linearity.mc_figures(np.array(codes, dtype=float), outp, outn, [LOAD, LOAD])


def binary(error):
    # l3 and l2 larger by error units and l1 and l0 smaller by as much, so that full scale and
    # the LSB stay ideal: the predicted INL is -2 error at code 3 and +2 error at code 12, and
    # the predicted DNL 3 error at the steps to 4 and to 12
    return {"l3": 1 + error / 8, "l2": 1 + error / 4, "l1": 1 - error / 2, "l0": 1 - error}


def predicted_peaks(scale):
    codes = segments.mc_codes()
    outp, outn = transfer(ideal(scale), codes)
    levels = dict(zip(codes, outp - outn))
    inl, dnl = metrics.inl_dnl(segments.predict(segments.weights(levels), levels[0]))
    return metrics.peak(inl).magnitude, metrics.peak(dnl).magnitude


def test_simulated_carry_step_fails_the_dnl_row():
    # the step from 127 to 128 is 1.6 LSB at transistor level; 127 is no weight code
    figures = sample(shifts={127: -0.6})
    assert predicted_peaks(None) == pytest.approx((0, 0), abs=1e-9)
    assert figures["dnl_pass"] == 0
    assert figures["dnl_peak_lsb"] == pytest.approx(0.6, rel=1e-6)
    assert figures["inl_pass"] == 1


def test_predicted_code_fails_the_inl_row_while_every_simulated_code_passes():
    # l3 8.6, l2 4.6, l1 1.4, l0 0.4 LSB: code 12 lies at 13.2 and code 3 at 1.8 against a
    # line of 1 LSB per code; the simulated codes lie at most 0.6 LSB off (1, 2, 4, 8)
    scale = binary(0.6)
    codes = segments.mc_codes()
    outp, outn = transfer(ideal(scale), codes)
    levels = outp - outn
    lsb = (levels[-1] - levels[0]) / 255
    simulated_inl = (levels - levels[0]) / lsb - np.array(codes)
    assert np.max(np.abs(simulated_inl)) == pytest.approx(0.6, rel=1e-6)
    figures = sample(scale)
    assert figures["inl_pass"] == 0
    assert figures["inl_peak_lsb"] == pytest.approx(1.2, rel=1e-6)
    assert figures["inl_peak_simulated"] == 0


# the predicted peak recurs in every group of 16 codes, and rounding picks one of them
@pytest.mark.parametrize("error, shift, peak, nibbles, simulated", [
    (0.2, 0.3, 0.4, (3, 12), 0), (0.1, 0.3, 0.3, (15,), 1)])
def test_greatest_inl_of_either_kind(error, shift, peak, nibbles, simulated):
    figures = sample(binary(error), {127: -shift})
    assert figures["inl_peak_lsb"] == pytest.approx(peak, rel=1e-6)
    assert int(figures["inl_peak_code"]) % 16 in nibbles
    assert figures["inl_peak_simulated"] == simulated
    if simulated:
        assert figures["inl_peak_code"] == 127


@pytest.mark.parametrize("error, shift, peak, nibbles, simulated", [
    (0.1, 0.2, 0.3, (4, 12), 0), (0.1, 0.4, 0.4, (0,), 1)])
def test_greatest_dnl_of_either_kind(error, shift, peak, nibbles, simulated):
    figures = sample(binary(error), {127: -shift})
    assert figures["dnl_peak_lsb"] == pytest.approx(peak, rel=1e-6)
    assert int(figures["dnl_peak_code"]) % 16 in nibbles
    assert figures["dnl_peak_simulated"] == simulated
    if simulated:
        assert figures["dnl_peak_code"] == 128


@pytest.mark.parametrize("figure, bound", [("inl", 1.0), ("dnl", 0.5)])
@pytest.mark.parametrize("factor, passed", [(1 - 1e-6, 1), (1 + 1e-6, 0)])
def test_simulated_value_at_its_bound(figure, bound, factor, passed):
    figures = sample(shifts={127: -bound * factor})
    assert figures[f"{figure}_pass"] == passed
    assert figures[f"{figure}_peak_lsb"] == pytest.approx(bound, rel=1e-5)
    assert figures[f"{figure}_peak_simulated"] == 1


@pytest.mark.parametrize("figure, error", [("inl", 1.0 / 2), ("dnl", 0.5 / 3)])
@pytest.mark.parametrize("factor, passed", [(1 - 1e-6, 1), (1 + 1e-6, 0)])
def test_predicted_value_at_its_bound(figure, error, factor, passed):
    figures = sample(binary(error * factor))
    assert figures[f"{figure}_pass"] == passed
    assert figures[f"{figure}_peak_simulated"] == 0


def test_simulated_codes_and_steps():
    codes = segments.mc_codes()
    levels = {code: float(code) for code in codes}
    judged = linearity.judged_inl_dnl(levels, segments.CODES.astype(float))
    assert np.flatnonzero(judged.simulated_codes).tolist() == codes
    assert np.flatnonzero(judged.simulated_steps).tolist() == [0, 1] + list(range(15, 240, 16))


def test_judged_inl_leaves_the_prediction_at_the_weight_codes():
    # every code below a boundary moves at transistor level, full scale does not
    shifts = {low: 0.01 * index for index, (low, _) in enumerate(segments.carry_codes(), 1)}
    codes = segments.mc_codes()
    outp, outn = transfer(ideal({"m4": 1.01, "l2": 0.98}), codes)
    lsb = (outp[-1] - outn[-1] - outp[0] + outn[0]) / 255
    for code, shift in shifts.items():
        outp[codes.index(code)] += shift * lsb
    levels = dict(zip(codes, outp - outn))
    predicted = segments.predict(segments.weights(levels), levels[0])
    judged = linearity.judged_inl_dnl(levels, predicted)
    model, _ = metrics.inl_dnl(predicted)
    moved = np.flatnonzero(np.abs(judged.inl - model) > 1e-9).tolist()
    assert moved == sorted(shifts)
    assert judged.inl[127] - model[127] == pytest.approx(0.08, rel=1e-6)


@pytest.mark.parametrize("damage", ["no full scale", "no code 0", "nan", "short prediction",
                                    "nan prediction", "fractional code", "inverted"])
def test_garbled_judged_input_is_refused(damage):
    levels = {code: float(code) for code in segments.mc_codes()}
    predicted = segments.CODES.astype(float)
    if damage == "no full scale":
        del levels[255]
    elif damage == "no code 0":
        del levels[0]
    elif damage == "nan":
        levels[127] = np.nan
    elif damage == "short prediction":
        predicted = predicted[:-1]
    elif damage == "nan prediction":
        predicted[100] = np.nan
    elif damage == "fractional code":
        levels[127.5] = levels.pop(127)
    else:
        levels = {code: -level for code, level in levels.items()}
    with pytest.raises(ValueError):
        linearity.judged_inl_dnl(levels, predicted)


@pytest.mark.parametrize("damage", ["nan below a boundary", "swapped", "short"])
def test_garbled_mc_sweep_is_refused(damage):
    codes = np.array(segments.mc_codes(), dtype=float)
    outp, outn = transfer(ideal(), segments.mc_codes())
    if damage == "nan below a boundary":
        outp[list(codes).index(127)] = np.nan
    elif damage == "swapped":
        codes[[6, 7]] = codes[[7, 6]]
    else:
        codes, outp, outn = codes[:-1], outp[:-1], outn[:-1]
    with pytest.raises(ValueError):
        linearity.mc_figures(codes, outp, outn, [LOAD, LOAD])


def test_mc_prints_the_currents_and_the_outputs():
    currents = ideal({"m9": 1.02, "l1": 0.97})
    figures = mc(currents)
    assert figures["i_m9_ua"] == pytest.approx(64 * 1.02)
    assert figures["i_l1_ua"] == pytest.approx(8 * 0.97)
    for code in segments.mc_codes()[1:]:
        expected = sum(currents[name] for name in segments.sources_on(code)) * 1e6
        assert figures[f"out_{code}_ua"] == pytest.approx(expected)
    assert "out_0_ua" not in figures


def test_msb_sigma_by_hand():
    scale = {name: 1.0 for name in segments.MSB_SOURCES}
    scale["m1"], scale["m2"] = 1.01, 0.99
    figures = mc(ideal(scale))
    msbs = np.array([64.0] * 15)
    msbs[0], msbs[1] = 64 * 1.01, 64 * 0.99
    assert figures["msb_sigma_pct"] == pytest.approx(np.std(msbs, ddof=1) / msbs.mean() * 100)


@pytest.mark.parametrize("first, second", [(112, 208), (208, 112)])
def test_greatest_carry_error_in_either_order(first, second):
    codes = segments.mc_codes()
    outp, outn = transfer(ideal(), codes)
    levels = outp - outn
    lsb = levels[-1] / 255 - levels[0] / 255
    small, large = 0.02 * lsb, 0.05 * lsb
    outp[codes.index(first - 1)] += small
    outp[codes.index(second - 1)] -= large
    figures = linearity.mc_figures(np.array(codes, dtype=float), outp, outn, [LOAD, LOAD])
    assert figures["carry_error_code"] == second
    assert figures["carry_error_lsb"] == pytest.approx(0.05, rel=1e-3)


def test_mc_refuses_the_static_codes():
    outp, outn = transfer(ideal(), segments.CODES)
    with pytest.raises(ValueError, match="256 codes"):
        linearity.mc_figures(segments.CODES.astype(float), outp, outn, [LOAD, LOAD])
