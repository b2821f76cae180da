import csv
import importlib
import io
import math

import numpy as np
import pytest

from padweave import characterise, sizing, tile_mismatch
from padweave.sizing import Candidate, SizeData, UnitRefused


HEADER = "record,w_um,l_um,sample,seed,vsg_v,gm_over_i,current_a,sigma_rel"


def characterisation_text(sizes=((2, 1), (4, 2)), samples=10):
    lines = ["# written by tests/test_sizing.py", HEADER]
    for width, length in sizes:
        lines.append(f"summary,{width},{length},,,1.25,7.7,4e-06,0.02")
    for width, length in sizes:
        for sample in range(1, samples + 1):
            current = 4e-6 * (1 + 0.01 * math.sin(sample))
            lines.append(f"sample,{width},{length},{sample},{sample},1.25,7.7,{current:.6e},")
    return "\n".join(lines) + "\n"


def write(tmp_path, text, name="pfet_mismatch.csv"):
    path = tmp_path / name
    path.write_text(text)
    return path


def corner_text(corner, **options):
    # the models line that characterise writes, which names the corner of the file
    models = (f"# sky130_fd_pr__pfet_01v8, combined models {corner} (nominal) and "
              f"{corner}_mm (mismatch)")
    options.setdefault("sizes", ((2, 1), (4, 2), (3, 3), (2, 4)))
    return models + "\n" + characterisation_text(**options)


def corner_files(tmp_path, corners=("tt", "ss", "ff")):
    return {corner: write(tmp_path, corner_text(corner), f"{corner}.csv") for corner in corners}


def flat_model(a_vt, gm_over_i=7.7):
    return sizing.Model(sizing.Pelgrom(0.0, a_vt, 1),
                        sizing.GmRelation(np.array([gm_over_i, 0.0])), [])


def exact_size(width, length, sigma, gm_over_i, samples=40):
    values = np.random.default_rng(1).standard_normal(samples)
    values = (values - values.mean()) / values.std(ddof=1)
    return SizeData(width, length, 1.25, gm_over_i, 4e-6 * (1 + sigma * values))


# characterisation file

def test_valid_file_reads(tmp_path):
    sizes = sizing.read_characterisation(write(tmp_path, characterisation_text()))
    assert [(size.width, size.length) for size in sizes] == [(2, 1), (4, 2)]
    assert all(len(size.currents) == 10 for size in sizes)


def test_missing_file_fails(tmp_path):
    with pytest.raises(ValueError, match="not found"):
        sizing.read_characterisation(tmp_path / "absent.csv")


def test_empty_file_fails(tmp_path):
    with pytest.raises(ValueError, match="no header"):
        sizing.read_characterisation(write(tmp_path, "# only a comment\n"))


def test_missing_column_fails(tmp_path):
    text = characterisation_text().replace(",gm_over_i,", ",gm,")
    with pytest.raises(ValueError, match="missing column.*gm_over_i"):
        sizing.read_characterisation(write(tmp_path, text))


@pytest.mark.parametrize("bad", ["abc", "nan", "inf", "-inf", ""])
def test_garbled_current_fails(tmp_path, bad):
    lines = characterisation_text().splitlines()
    index = next(i for i, line in enumerate(lines) if line.startswith("sample,"))
    fields = lines[index].split(",")
    fields[7] = bad
    lines[index] = ",".join(fields)
    with pytest.raises(ValueError, match="current_a"):
        sizing.read_characterisation(write(tmp_path, "\n".join(lines) + "\n"))


def test_short_row_fails(tmp_path):
    text = characterisation_text() + "sample,2,1,11\n"
    with pytest.raises(ValueError, match="fields"):
        sizing.read_characterisation(write(tmp_path, text))


def test_one_size_fails(tmp_path):
    with pytest.raises(ValueError, match="at least 2"):
        sizing.read_characterisation(write(tmp_path, characterisation_text(sizes=((4, 2),))))


def test_nine_samples_fail(tmp_path):
    with pytest.raises(ValueError, match="9 samples"):
        sizing.read_characterisation(write(tmp_path, characterisation_text(samples=9)))


def test_samples_without_summary_fail(tmp_path):
    text = characterisation_text() + "sample,3,3,1,1,1.3,5.4,4e-06,\n"
    with pytest.raises(ValueError, match="no summary"):
        sizing.read_characterisation(write(tmp_path, text))


def test_committed_characterisation_reads():
    sizes = sizing.read_characterisation()
    assert len(sizes) >= 4
    assert all(len(size.currents) == 40 for size in sizes)


@pytest.mark.parametrize("corner", sizing.CORNERS)
def test_committed_characterisation_of_each_corner_reads(corner):
    sizes = sizing.read_characterisation(sizing.CHARACTERISATIONS[corner], corner)
    assert len(sizes) >= 4
    assert all(len(size.currents) == 40 for size in sizes)


def test_corner_files_fit_per_corner(tmp_path):
    models = sizing.fit_corners(corner_files(tmp_path))
    assert list(models) == ["tt", "ss", "ff"]


@pytest.mark.parametrize("absent", ["tt", "ss", "ff"])
def test_missing_corner_file_fails(tmp_path, absent):
    paths = corner_files(tmp_path)
    paths[absent].unlink()
    with pytest.raises(ValueError, match=f"corner {absent} not found.*--corner {absent}"):
        sizing.fit_corners(paths)


def test_corner_without_a_file_fails(tmp_path):
    paths = corner_files(tmp_path, ("tt", "ff"))
    with pytest.raises(ValueError, match="corner ss not found: no file given"):
        sizing.fit_corners(paths)


def test_garbled_corner_file_fails(tmp_path):
    paths = corner_files(tmp_path)
    paths["ff"].write_text(paths["ff"].read_text().replace("e-06,\n", "e-0x,\n", 1))
    with pytest.raises(ValueError, match="ff.csv data line .*current_a"):
        sizing.fit_corners(paths)


def test_file_of_another_corner_fails(tmp_path):
    paths = corner_files(tmp_path)
    paths["ss"] = paths["ff"]
    with pytest.raises(ValueError, match="expected models of corner ss, the file names ff"):
        sizing.fit_corners(paths)


def test_file_without_a_corner_fails_where_one_is_expected(tmp_path):
    path = write(tmp_path, characterisation_text())
    assert len(sizing.read_characterisation(path)) == 2
    with pytest.raises(ValueError, match="corner tt, the file names none"):
        sizing.read_characterisation(path, "tt")


# fits

def test_one_term_fit_recovers_threshold_coefficient():
    a_vt = 6e-3
    sizes = [exact_size(w, l, g * a_vt / math.sqrt(w * l), g)
             for w, l, g in [(2, 1, 7.6), (4, 4, 5.4), (2, 4, 3.3), (4, 1, 10.4)]]
    fit = sizing.fit_pelgrom(sizes)
    assert fit.terms == 1
    assert fit.a_vt == pytest.approx(a_vt, rel=1e-9)


def test_two_term_fit_recovers_both_coefficients():
    a_vt, a_beta = 6e-3, 1e-2
    sizes = [exact_size(w, l, math.sqrt((a_beta ** 2 + (g * a_vt) ** 2) / (w * l)), g)
             for w, l, g in [(2, 1, 7.6), (4, 4, 5.4), (2, 4, 3.3), (4, 1, 10.4)]]
    fit = sizing.fit_pelgrom(sizes)
    assert fit.terms == 2
    assert fit.a_vt == pytest.approx(a_vt, rel=1e-6)
    assert fit.a_beta == pytest.approx(a_beta, rel=1e-6)


@pytest.mark.xfail(strict=True, reason="with one seed per size and sample the sigma of each "
                   "size is an independent 40-sample estimate with a standard error of about "
                   "11 %, so a 5 % match held only while every size shared its draws")
def test_committed_fit_reproduces_each_size():
    model = sizing.default_model()
    for size in model.sizes:
        predicted = model.sigma(Candidate(size.width, size.length))
        assert predicted == pytest.approx(size.sigma_rel, rel=0.05)


@pytest.mark.parametrize("corner", sizing.CORNERS)
def test_fit_of_each_corner_agrees_with_each_size_within_sampling_error(corner):
    from scipy.stats import chi2

    model = sizing.default_models()[corner]
    scores = []
    for size in model.sizes:
        error = 1 / math.sqrt(2 * (len(size.currents) - 1))
        predicted = model.sigma(Candidate(size.width, size.length))
        scores.append((size.sigma_rel / predicted - 1) / error)
    assert max(abs(score) for score in scores) < 3, scores
    freedom = len(scores) - model.pelgrom.terms
    assert sum(score ** 2 for score in scores) < chi2.ppf(0.999, freedom), scores


# worst-value selection

@pytest.mark.parametrize("values", [[0.3, -0.7], [-0.7, 0.3], [-0.3, 0.7], [0.7, -0.3]])
def test_peak_magnitude_takes_the_larger_magnitude(values):
    assert sizing.peak_magnitude(values) == pytest.approx(0.7)


def test_peak_magnitude_per_row():
    rows = [[0.2, -0.9, 0.4], [0.6, -0.1, -0.5]]
    assert sizing.peak_magnitude(rows) == pytest.approx([0.9, 0.6])


@pytest.mark.parametrize("values", [[], [0.1, float("nan")], [float("inf"), 0.1]])
def test_peak_magnitude_refuses_bad_input(values):
    with pytest.raises(ValueError):
        sizing.peak_magnitude(values)


@pytest.mark.parametrize("predictions, worst", [
    ({"tt": 0.020, "ff": 0.023}, ("ff", 0.023)),
    ({"tt": 0.023, "ff": 0.020}, ("tt", 0.023)),
    ({"ss": 0.021, "ff": 0.022, "tt": 0.020}, ("ff", 0.022)),
    ({"ff": 0.022, "ss": 0.021, "tt": 0.020}, ("ff", 0.022)),
    ({"tt": 0.020, "ss": 0.024, "ff": 0.022}, ("ss", 0.024)),
    ({"ff": 0.022, "tt": 0.020, "ss": 0.024}, ("ss", 0.024)),
])
def test_worst_corner_takes_the_highest_sigma(predictions, worst):
    assert sizing.worst_corner(predictions) == worst


def test_worst_corner_on_a_tie_names_the_first():
    assert sizing.worst_corner({"tt": 0.02, "ss": 0.02, "ff": 0.01}) == ("tt", 0.02)
    assert sizing.worst_corner({"ff": 0.02, "tt": 0.02}) == ("ff", 0.02)


@pytest.mark.parametrize("predictions", [{}, {"tt": float("nan")}, {"tt": 0.02, "ss": -0.01},
                                         {"tt": 0.02, "ff": float("inf")}, {"tt": None}])
def test_worst_corner_refuses_bad_input(predictions):
    with pytest.raises(ValueError):
        sizing.worst_corner(predictions)


def test_assessment_names_the_worst_corner():
    models = {"tt": flat_model(5e-3), "ss": flat_model(6e-3), "ff": flat_model(5.5e-3)}
    result = sizing.assess(Candidate(4, 2), models)
    assert result.corner == "ss"
    assert result.predicted == pytest.approx(7.7 * 6e-3 / math.sqrt(8))
    assert list(result.corners) == ["tt", "ss", "ff"]
    assert result.sigma == pytest.approx(sizing.raised(result.predicted))


# inl and dnl

def test_three_bit_transfer_by_hand():
    levels = [0, 1, 2, 3.5, 4, 5, 6, 7]
    inl, dnl = sizing.inl_dnl(levels)
    assert inl == pytest.approx([0, 0, 0, 0.5, 0, 0, 0, 0])
    assert dnl == pytest.approx([0, 0, 0.5, -0.5, 0, 0, 0])


def test_three_bit_transfer_with_offset_and_gain():
    levels = 2 + 0.5 * np.array([0, 1, 2, 3.5, 4, 5, 6, 7])
    inl, dnl = sizing.inl_dnl(levels)
    assert inl == pytest.approx([0, 0, 0, 0.5, 0, 0, 0, 0])
    assert dnl == pytest.approx([0, 0, 0.5, -0.5, 0, 0, 0])


def test_three_bit_transfer_with_bowed_line():
    inl, dnl = sizing.inl_dnl([0, 1.5, 3, 4.5, 6, 7.5, 9, 7])
    assert inl == pytest.approx([0, 0.5, 1, 1.5, 2, 2.5, 3, 0])
    assert dnl == pytest.approx([0.5] * 6 + [-3])


def test_inverted_transfer_fails():
    with pytest.raises(ValueError, match="above the first"):
        sizing.inl_dnl([7, 6, 5, 4, 3, 2, 1, 0])


def test_segmented_levels_of_equal_units_are_the_codes():
    assert sizing.dac_levels(np.ones(255)) == pytest.approx(np.arange(256))


def test_segmented_levels_place_each_source():
    units = np.ones(255)
    units[0] += 0.5
    units[254] += 0.25
    codes = np.arange(256)
    expected = codes + 0.5 * (codes >= 16) + 0.25 * (codes % 2)
    assert sizing.dac_levels(units) == pytest.approx(expected)


def test_segmented_levels_need_255_units():
    with pytest.raises(ValueError, match="255"):
        sizing.dac_levels(np.ones(254))


# monte carlo

def test_monte_carlo_repeats_with_its_seed():
    first = sizing.monte_carlo(0.02)
    sizing._normal_draws.cache_clear()
    second = sizing.monte_carlo(0.02)
    assert np.array_equal(first[0], second[0]) and np.array_equal(first[1], second[1])
    other = sizing.monte_carlo(0.02, seed=sizing.SEED + 1)
    assert not np.array_equal(first[0], other[0])


def test_monte_carlo_refuses_too_few_draws():
    with pytest.raises(ValueError, match="10000"):
        sizing.monte_carlo(0.02, draws=9999)


def test_monte_carlo_matches_the_brownian_bridge_estimate():
    result = sizing.assess_sigma(Candidate(4, 2), 0.0185)
    assert result.inl_p95 == pytest.approx(1.36 * 16 * sizing.raised(0.0185), rel=0.1)


def test_assessment_is_taken_at_the_raised_sigma():
    result = sizing.assess_sigma(Candidate(4, 2), 0.025)
    assert result.predicted == 0.025
    assert result.sigma == pytest.approx(0.025 * (1 + sizing.MODEL_ALLOWANCE))
    inl_peak, dnl_peak = sizing.monte_carlo(result.sigma)
    assert result.inl_yield == np.mean(inl_peak <= sizing.INL_LIMIT)
    assert result.dnl_yield == np.mean(dnl_peak <= sizing.DNL_LIMIT)


def test_model_allowance_is_the_tile_tolerance():
    assert sizing.MODEL_ALLOWANCE == sizing.TILE_AGREEMENT == 0.20


# binomial tail

def test_row_pass_probability_at_095():
    assert sizing.row_pass_probability(0.95) == pytest.approx(0.677, abs=0.002)


@pytest.mark.parametrize("sample_yield", [0.0, 0.5, 0.9, 0.95, 0.99, 0.9974, 1.0])
@pytest.mark.parametrize("passes", [0, 1, 20, 38, 39, 40])
def test_row_pass_probability_matches_scipy(sample_yield, passes):
    from scipy.stats import binom
    expected = binom.sf(passes - 1, sizing.ROW_SAMPLES, sample_yield)
    assert sizing.row_pass_probability(sample_yield, passes) == pytest.approx(
        expected, rel=1e-9, abs=1e-15)


def test_row_of_all_samples_is_the_power():
    assert sizing.row_pass_probability(0.997, 40) == pytest.approx(0.997 ** 40, rel=1e-12)


@pytest.mark.parametrize("sample_yield, passes", [(1.0 + 1e-9, 38), (-1e-9, 38), (0.9, 41),
                                                  (0.9, -1), (float("nan"), 38)])
def test_row_pass_probability_refuses_bad_input(sample_yield, passes):
    with pytest.raises(ValueError):
        sizing.row_pass_probability(sample_yield, passes)


# acceptance at the yield boundary

def boundary_sigma(passes, low=0.02, high=0.05):
    # greatest predicted sigma that still passes, to 1e-5
    assert passes(sizing.assess_sigma(None, low))
    assert not passes(sizing.assess_sigma(None, high))
    while high - low > 1e-5:
        middle = (low + high) / 2
        if passes(sizing.assess_sigma(None, middle)):
            low = middle
        else:
            high = middle
    return low


def passes_inl(result):
    return result.accepted


def passes_both(result):
    return result.accepted and result.dnl_row >= sizing.DNL_ROW_TARGET


@pytest.fixture(scope="module")
def inl_boundary():
    return boundary_sigma(passes_inl)


@pytest.fixture(scope="module")
def row_boundary():
    return boundary_sigma(passes_both)


def worst_sigma(models, candidate):
    return sizing.worst_corner(sizing.predictions(candidate, models))[1]


def boundary_width(models, sigma):
    low, high = 1.0, 8.0
    while high - low > 1e-4:
        middle = (low + high) / 2
        if worst_sigma(models, Candidate(middle, middle / sizing.ASPECT)) > sigma:
            low = middle
        else:
            high = middle
    return high


def boundary_pair(models, sigma):
    width = boundary_width(models, sigma)
    return (Candidate(0.98 * width, 0.98 * width / sizing.ASPECT),
            Candidate(1.02 * width, 1.02 * width / sizing.ASPECT))


def skewed_models(worst):
    # one corner 18 % above the other two
    return {corner: flat_model(6.5e-3 if corner == worst else 5.5e-3)
            for corner in ("tt", "ss", "ff")}


def test_unit_just_too_small_is_refused_and_just_large_enough_accepted(inl_boundary):
    models = sizing.default_models()
    small, large = boundary_pair(models, inl_boundary)
    with pytest.raises(UnitRefused, match="refused"):
        sizing.accept(small, models)
    result = sizing.accept(large, models)
    assert result.inl_yield >= sizing.YIELD_TARGET
    assert result.corner == sizing.worst_corner(sizing.predictions(large, models))[0]

    # without the allowance the small unit would have passed
    inl_peak, _ = sizing.monte_carlo(worst_sigma(models, small))
    assert np.mean(inl_peak <= sizing.INL_LIMIT) >= sizing.YIELD_TARGET

    # and so would it at tt alone
    assert sizing.accept(small, {"tt": models["tt"]}).corner == "tt"


def test_unit_just_short_of_the_dnl_row_is_refused_and_just_large_enough_chosen(row_boundary):
    models = sizing.default_models()
    small, large = boundary_pair(models, row_boundary)
    assert sizing.accept(small, models).dnl_row < sizing.DNL_ROW_TARGET
    with pytest.raises(UnitRefused, match="DNL row"):
        sizing.choose_unit(models, [small])
    chosen = sizing.choose_unit(models, [large, small])
    assert chosen.candidate == large
    assert chosen.dnl_row >= sizing.DNL_ROW_TARGET
    assert sizing.choose_unit({"tt": models["tt"]}, [large, small]).candidate == small


@pytest.mark.parametrize("worst", ["ss", "ff"])
def test_accept_judges_the_worst_corner(inl_boundary, worst):
    models = skewed_models(worst)
    small, large = boundary_pair(models, inl_boundary)
    with pytest.raises(UnitRefused, match=f"at {worst},"):
        sizing.accept(small, models)
    assert sizing.accept(large, models).corner == worst

    # at tt alone the small unit passes
    assert sizing.accept(small, {"tt": models["tt"]}).corner == "tt"


@pytest.mark.parametrize("worst", ["ss", "ff"])
def test_choose_unit_judges_the_dnl_row_at_the_worst_corner(row_boundary, worst):
    models = skewed_models(worst)
    small, large = boundary_pair(models, row_boundary)
    result = sizing.assess(small, models)
    assert result.accepted and result.dnl_row < sizing.DNL_ROW_TARGET
    with pytest.raises(UnitRefused, match="DNL row"):
        sizing.choose_unit(models, [small])
    chosen = sizing.choose_unit(models, [large, small])
    assert (chosen.candidate, chosen.corner) == (large, worst)

    # at tt alone the small unit is chosen
    assert sizing.choose_unit({"tt": models["tt"]}, [large, small]).candidate == small


def test_chosen_unit_is_the_smallest_that_meets_both_criteria():
    models = sizing.default_models()
    chosen = sizing.choose_unit(models)
    assert chosen.refusal is None
    smaller = [item for item in sizing.grid() if item.area < chosen.candidate.area]
    assert all(sizing.assess(item, models).refusal is not None for item in smaller)


@pytest.mark.parametrize("inl_yield, dnl_yield, refusal", [
    (0.998, 0.9999, "INL yield"),
    (0.998, 0.99, "INL yield"),
    (0.9999, 0.99, "DNL row"),
    (0.9999, 0.9999, None),
])
def test_refusal_names_the_criterion(inl_yield, dnl_yield, refusal):
    result = sizing.Assessment(Candidate(4, 2), 0.02, 0.024, 0.5, inl_yield, 0.3, dnl_yield)
    assert result.refusal == refusal


def test_report_shows_both_sigmas_and_the_choice():
    out = io.StringIO()
    _, chosen = sizing.report(out=out)
    text = out.getvalue()
    assert "predicted" in text and "raised" in text
    assert f"chosen unit: {chosen.candidate.label} um, worst corner {chosen.corner}" in text
    assert "refused, " in text
    for corner in sizing.CORNERS:
        assert f"characterisation at {corner}: " in text
        assert f"predicted {corner}" in text


def test_report_fails_without_a_corner_file(tmp_path):
    paths = dict(corner_files(tmp_path, ("tt", "ss")), ff=tmp_path / "absent.csv")
    with pytest.raises(ValueError, match="corner ff not found"):
        sizing.report(paths, out=io.StringIO())


# corners of the rows

def test_rows_are_judged_at_every_characterised_corner():
    assert sizing.row_corners() == ("tt", "ss", "ff") == sizing.CORNERS


def test_corner_conditions_follow_the_limits():
    import tomllib

    with open(sizing.LIMITS, "rb") as handle:
        listed = {row["name"]: row for row in tomllib.load(handle)["corner"]}
    for name, corner in characterise.CORNERS.items():
        assert listed[name]["process"] == corner.nominal_section
        assert listed[name]["vdd"] == corner.supply
        assert listed[name]["temp"] == corner.temperature


def test_row_with_an_unknown_corner_fails(tmp_path):
    text = ('[[spec]]\nname = "inl"\ncorners = ["tt", "sf"]\n'
            '[[spec]]\nname = "dnl_mismatch"\ncorners = ["tt"]\n')
    with pytest.raises(ValueError, match="corner\\(s\\) sf"):
        sizing.row_corners(write(tmp_path, text, "limits.toml"))


def test_missing_row_fails(tmp_path):
    text = '[[spec]]\nname = "inl"\ncorners = ["tt"]\n'
    with pytest.raises(ValueError, match="no dnl_mismatch row"):
        sizing.row_corners(write(tmp_path, text, "limits.toml"))


def test_garbled_limits_fail(tmp_path):
    with pytest.raises(ValueError, match="limits.toml"):
        sizing.row_corners(write(tmp_path, "[[spec]\nname = \n", "limits.toml"))


# supply current

def test_supply_budget_with_dummies_off():
    limit = sizing.supply_limit()
    assert limit == pytest.approx(1.3e-3)
    budget = sizing.supply_budget(limit)
    assert budget["total"] == pytest.approx(1.07e-3)
    assert budget["total"] <= limit < budget["total"] + budget["dummies_biased"]


def test_limits_without_supply_row_fail(tmp_path):
    path = write(tmp_path, '[[spec]]\nname = "dnl"\nmax = 0.5\n', "limits.toml")
    with pytest.raises(ValueError, match="supply_current"):
        sizing.supply_limit(path)


# tile

def tile_text(samples=10):
    lines = ["record,sample,seed,vbp_v,unit,w_um,l_um,current_a"]
    for sample in range(1, samples + 1):
        for unit in range(4):
            current = 4e-6 * (1 + 0.02 * math.sin(3 * sample + unit))
            lines.append(f"sample,{sample},{sample},0.55,{unit},4,2,{current:.6e}")
    return "\n".join(lines) + "\n"


def test_pooled_sigma_by_hand():
    currents = [[1.0, 2.0], [3.0, 4.0]]
    assert sizing.pooled_sigma(currents) == pytest.approx(math.sqrt(2) / 2.5)


def test_pooled_sigma_ignores_a_unit_offset():
    base = np.array([[1.0], [1.1], [0.9]])
    assert sizing.pooled_sigma(np.hstack([base, base + 1])) == pytest.approx(
        math.sqrt(0.01) / 1.5)


def test_tile_file_reads(tmp_path):
    currents, candidate = sizing.read_tile(write(tmp_path, tile_text(), "tile.csv"))
    assert currents.shape == (10, 4)
    assert candidate == Candidate(4, 2)


def test_tile_missing_file_fails(tmp_path):
    with pytest.raises(ValueError, match="not found"):
        sizing.read_tile(tmp_path / "absent.csv")


def test_tile_garbled_current_fails(tmp_path):
    text = tile_text().replace("4,2,", "4,2,x", 1)
    with pytest.raises(ValueError, match="current_a"):
        sizing.read_tile(write(tmp_path, text, "tile.csv"))


def test_tile_nine_samples_fail(tmp_path):
    with pytest.raises(ValueError, match="9 samples"):
        sizing.read_tile(write(tmp_path, tile_text(samples=9), "tile.csv"))


@pytest.mark.parametrize("predicted, expected", [(1.19, True), (1.21, False), (0.81, True), (0.79, False)])
def test_agreement_just_inside_and_past_the_tolerance(predicted, expected):
    assert sizing.agrees(predicted, 1.0) is expected


@pytest.mark.parametrize("predicted, measured", [(0.0, 1.0), (1.0, 0.0), (float("nan"), 1.0), (1.0, -1.0)])
def test_agreement_refuses_bad_sigma(predicted, measured):
    with pytest.raises(ValueError):
        sizing.agrees(predicted, measured)


def test_prediction_agrees_with_tile():
    assert sizing.TILE.is_file(), f"{sizing.TILE} is missing; run padweave.tile_mismatch"
    candidate, measured, predicted, error = sizing.tile_agreement()
    assert sizing.agrees(predicted, measured), (
        f"{candidate.label} um: predicted {predicted:.4f}, tile {measured:.4f}, {error:+.1%}")


def test_tile_and_layout_hold_the_chosen_unit():
    layout = importlib.import_module("padweave.layout.unit_source")

    chosen = sizing.choose_unit().candidate
    _, tile = sizing.read_tile()
    drawn = sizing.Candidate(layout.SOURCE_WIDTH / 1000, layout.SOURCE_LENGTH / 1000)
    assert tile == chosen, f"the tile holds {tile.label} um, the sizing chooses {chosen.label} um"
    assert drawn == chosen, f"the layout draws {drawn.label} um, the sizing chooses {chosen.label} um"


# seeds

def committed_seeds(path, key_columns):
    lines = [line for line in path.read_text().splitlines() if not line.startswith("#")]
    rows = [row for row in csv.DictReader(lines) if row["record"] == "sample"]
    return [(tuple(row[name] for name in key_columns), int(row["seed"])) for row in rows]


def test_run_seed_is_fixed_and_in_range():
    seed = characterise.run_seed(characterise.DEVICE_STREAM, 4000, 2000, 1)
    assert seed == characterise.run_seed(characterise.DEVICE_STREAM, 4000, 2000, 1)
    assert seed != characterise.run_seed(characterise.TILE_STREAM, 4000, 2000, 1)
    assert 1 <= seed < characterise.SEED_LIMIT


def test_neighbouring_keys_get_spread_seeds():
    seeds = [characterise.run_seed(characterise.DEVICE_STREAM, 4000, 2000, sample)
             for sample in range(1, 41)]
    assert len(set(seeds)) == 40
    assert min(abs(a - b) for a, b in zip(seeds, seeds[1:])) > 1000


@pytest.mark.parametrize("key", [(-1,), (1.5,), ("1",)])
def test_run_seed_refuses_a_bad_key(key):
    with pytest.raises(ValueError):
        characterise.run_seed(characterise.DEVICE_STREAM, *key)


def test_repeated_seed_fails():
    assert characterise.distinct_seeds([3, 1, 2]) == [3, 1, 2]
    with pytest.raises(RuntimeError, match="same seed"):
        characterise.distinct_seeds([3, 1, 3])


def test_committed_characterisation_uses_one_seed_per_run():
    seeds = committed_seeds(sizing.CHARACTERISATION, ("w_um", "l_um", "sample"))
    assert len({seed for _, seed in seeds}) == len(seeds)
    for (width, length, sample), seed in seeds:
        size = characterise.Size(float(width), float(length))
        assert seed == size.seed(int(sample))


@pytest.mark.parametrize("corner", sizing.CORNERS)
def test_committed_corner_uses_one_seed_per_run(corner):
    seeds = committed_seeds(sizing.CHARACTERISATIONS[corner], ("w_um", "l_um", "sample"))
    assert len({seed for _, seed in seeds}) == len(seeds) == 320
    for (width, length, sample), seed in seeds:
        size = characterise.Size(float(width), float(length), characterise.CORNERS[corner])
        assert seed == size.seed(int(sample))


def test_tt_seed_key_is_unchanged_and_other_corners_differ():
    sizes = [characterise.Size(4, 2, corner) for corner in characterise.CORNERS.values()]
    assert sizes[0].seed(1) == characterise.run_seed(characterise.DEVICE_STREAM, 4000, 2000, 1)
    every = [size.seed(sample) for size in sizes for sample in range(1, 41)]
    assert len(set(every)) == len(every)


def test_no_two_corners_share_a_seed():
    seeds = [seed for corner in sizing.CORNERS
             for _, seed in committed_seeds(sizing.CHARACTERISATIONS[corner],
                                            ("w_um", "l_um", "sample"))]
    assert len(set(seeds)) == len(seeds)


def test_corner_draws_do_not_correlate():
    # the same size at two corners, sample by sample
    by_corner = {corner: {(size.width, size.length): size.currents
                          for size in sizing.read_characterisation(path, corner)}
                 for corner, path in sizing.CHARACTERISATIONS.items()}
    values = []
    for first, second in [("tt", "ss"), ("tt", "ff"), ("ss", "ff")]:
        for key in by_corner[first].keys() & by_corner[second].keys():
            values.append(np.corrcoef(by_corner[first][key], by_corner[second][key])[0, 1])
    assert len(values) == 24
    assert abs(np.mean(values)) < 0.15
    assert np.max(np.abs(values)) < 0.6


@pytest.mark.parametrize("corner, lines", [
    ("tt", [".lib /models.lib tt_mm", ".temp 27", "vsource s 0 1.8", "vgate g 0 {1.8 - 1.250000}"]),
    ("ss", [".lib /models.lib ss_mm", ".temp 125", "vsource s 0 1.62",
            "vdrain d 0 {1.62 - 0.370}"]),
    ("ff", [".lib /models.lib ff_mm", ".temp -40", "vsource s 0 1.98",
            "dc vgate 0.729000 0.731000 0.001"]),
])
def test_deck_carries_the_corner(monkeypatch, corner, lines):
    monkeypatch.setattr(characterise, "models", lambda: "/models.lib")
    size = characterise.Size(4, 2, characterise.CORNERS[corner])
    text = size.deck(1.25, size.corner.mismatch_section, 17)
    for line in lines:
        assert line in text.splitlines()
    assert ".option seed=17" in text.splitlines()


def test_committed_deck_carries_no_literal_seed():
    assert ".option seed=@seed@" in characterise.DECK.read_text().splitlines()


def test_committed_tile_uses_one_seed_per_sample():
    seeds = committed_seeds(sizing.TILE, ("sample",))
    for (sample,), seed in seeds:
        assert seed == tile_mismatch.sample_seed(int(sample))
    assert len(set(seeds)) == len({seed for _, seed in seeds}) == 40


@pytest.mark.parametrize("corner", sizing.CORNERS)
def test_committed_draws_do_not_correlate_between_sizes(corner):
    sizes = sizing.read_characterisation(sizing.CHARACTERISATIONS[corner], corner)
    correlation = characterise.size_correlation([size.currents for size in sizes])
    assert len(correlation) == len(sizes) * (len(sizes) - 1) // 2
    assert abs(np.mean(correlation)) < 0.15
    assert np.max(np.abs(correlation)) < 0.6


def test_size_correlation_sees_a_shared_draw():
    draws = np.random.default_rng(2).standard_normal(40)
    assert characterise.size_correlation([draws, 2 * draws + 1]) == pytest.approx([1.0])
