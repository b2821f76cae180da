"""The DC benches run outside sign-off at tt, against hand values and second simulations."""

import concurrent.futures
import os
import re

import numpy as np
import pytest

from padweave import benches, codemap, metrics, post, segments, spice
from padweave.sizing.bias import REFERENCE_UNITS
from padweave.sizing.headroom import full_scale_current
from padweave.sizing.unit import UNIT_CURRENT

# every test here starts ngspice
pytestmark = pytest.mark.live

CONDITION = spice.CONDITIONS["tt"]
SEED = 11
KLU_SEED = 4
DECKS = spice.ROOT / "build" / "benches"
RIPPLE = 10e-3
RIPPLE_FREQUENCY = benches.PSRR_FREQUENCY


def deck(name):
    path = DECKS / f"{name}.spice"
    if not path.is_file():
        pytest.fail(f"{spice.shown(path)} not found, run make benches")
    return path.read_text()


def run(folder, text, output, seed=None, condition=CONDITION):
    return spice.run(folder, spice.bench_deck(text, condition, seed, standard_cells=True), output)


def static_run(folder):
    run(folder, deck("static"), "static_codes.txt", SEED)
    figures, _ = post.static(folder)
    table, _ = post.sweep(folder, "static", ["v(outp)", "v(outn)"])
    return figures, table["v(outp)"] - table["v(outn)"], table["v(outp)"]


def mc_run(folder):
    run(folder, deck("mc"), "mc_codes.txt", SEED)
    figures, _ = post.mc(folder)
    table, _ = post.sweep(folder, "mc", ["v(outp)", "v(outn)"])
    return figures, dict(zip(segments.mc_codes(), table["v(outp)"] - table["v(outn)"]))


def mc_ss_run(folder):
    # seed 4 at ss: ngspice's klu solver gave this sample a false DC point (doc/benches.rst)
    run(folder, deck("mc"), "mc_codes.txt", KLU_SEED, spice.CONDITIONS["ss"])
    return post.mc(folder)[0]


def psrr_run(folder):
    # the deck prints its figures; the table only tells spice.run that ngspice got to the end
    text = deck("psrr").replace(".end\n", ".control\nset wr_vecnames\nwrdata done.txt ac2.psrr_fs_db\n"
                                          ".endc\n.end\n")
    run(folder, text, "done.txt")
    log = (folder / "ngspice.log").read_text(errors="replace")
    figures = dict(re.findall(r"^(psrr_db|psrr_fs_db) = (\S+)$", log, re.M))
    assert set(figures) == {"psrr_db", "psrr_fs_db"}, f"the psrr deck printed {figures}"
    return {name: float(value) for name, value in figures.items()}


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    # every run is its own ngspice process with one thread, so they share the cores given
    folder = tmp_path_factory.mktemp("dc_benches")
    jobs = {"static": (static_run, ()), "mc": (mc_run, ()), "psrr": (psrr_run, ()),
            "mc_ss": (mc_ss_run, ()),
            128: (ripple_psrr, (128,)), 255: (ripple_psrr, (255,))}
    workers = max(1, len(os.sched_getaffinity(0)))
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {name: pool.submit(function, folder / str(name), *arguments)
                   for name, (function, arguments) in jobs.items()}
        return {name: future.result() for name, future in futures.items()}


@pytest.fixture(scope="module")
def static(runs):
    return runs["static"]


@pytest.fixture(scope="module")
def mc(runs):
    return runs["mc"]


@pytest.fixture(scope="module")
def psrr(runs):
    return runs["psrr"]


def ripple_psrr(folder, code):
    """PSRR from a transient with a sine on VDDA: the 1 MHz part of the differential output
    over the second period, fitted by least squares."""
    text = deck("psrr")
    include = re.search(r"^\.include \S*psrr\.spice$", text, re.M)
    assert include, "the psrr deck includes no psrr stimulus"
    periods = 2
    lines = benches.code_sources([code]) + [
        ".options reltol=1e-7 vntol=1e-12 abstol=1e-15",
        ".control", "set wr_singlescale", "set wr_vecnames",
        f"tran {2e-9:g} {periods / RIPPLE_FREQUENCY:g} 0 {2e-9:g}",
        "wrdata ripple.txt v(outp) v(outn)", ".endc"]
    text = text[:include.start()] + "\n".join(lines) + text[include.end():]
    text = re.sub(r"^VDDA VDDA 0 dc \{vdd\}$",
                  f"VDDA VDDA 0 dc {{vdd}} sin({{vdd}} {RIPPLE:g} {RIPPLE_FREQUENCY:g})",
                  text, flags=re.M)
    assert "sin(" in text, "the psrr deck has no VDDA source to modulate"
    table = run(folder, text, "ripple.txt")
    time = np.asarray(table["time"])
    difference = np.asarray(table["v(outp)"]) - np.asarray(table["v(outn)"])
    grid = np.linspace(1 / RIPPLE_FREQUENCY, periods / RIPPLE_FREQUENCY, 2001)
    values = np.interp(grid, time, difference)
    phase = 2 * np.pi * RIPPLE_FREQUENCY * grid
    basis = np.column_stack([np.sin(phase), np.cos(phase), np.ones_like(grid)])
    (sine, cosine, _), *_ = np.linalg.lstsq(basis, values, rcond=None)
    return 20 * np.log10(RIPPLE / np.hypot(sine, cosine))


# static

def test_supply_current_against_the_sized_branches(static):
    # 255 unit sources, and 16 uA in each of the three bias branches: the reference through
    # IREF, the copy into the nmos diode, and the VBC diode
    hand = full_scale_current() + 3 * REFERENCE_UNITS * UNIT_CURRENT
    figures, *_ = static
    assert figures["ivdda_ma"] * 1e-3 == pytest.approx(hand, rel=0.02)


def test_load_and_source_currents_by_hand(static):
    figures, *_ = static
    assert figures["load_p_ohm"] == pytest.approx(400, rel=0.03)
    assert figures["i_l0_ua"] == pytest.approx(UNIT_CURRENT * 1e6, rel=0.1)
    assert figures["i_m8_ua"] / figures["i_l0_ua"] == pytest.approx(16, rel=0.15)


def test_gain_by_hand(static):
    # one unit moved from OUTN to OUTP changes the differential output by twice its drop
    figures, *_ = static
    hand = 2 * figures["load_p_ohm"] * UNIT_CURRENT * 1e3
    assert figures["gain_mv"] == pytest.approx(hand, rel=0.02)


def test_static_figures_within_the_rows(static):
    figures, *_ = static
    assert figures["dnl_peak_lsb"] < 0.5
    assert figures["inl_model_error_lsb"] < 0.1
    assert figures["gain_mv"] > 0


def test_code_mapping_and_full_scale_by_hand(static):
    # the code-mapping check of sign-off's static runs, and V(OUTP) at code 255 against
    # 255 unit currents in one 400 ohm load
    figures, _, outp = static
    assert figures["mapping_error_units"] < codemap.TOLERANCE
    assert outp[-1] == pytest.approx(codemap.hand_full_scale(), rel=0.1)


# mc

def test_same_seed_draws_the_same_sources(static, mc):
    # the two decks differ only in their code sources, so the seed gives the same devices;
    # 1e-4 is about 0.003 LSB of DC convergence, against 0.4 % for one sigma of an MSB source
    for name in segments.SOURCES:
        assert mc[0][f"i_{name}_ua"] == pytest.approx(static[0][f"i_{name}_ua"], rel=1e-4), name


def test_carry_step_against_the_static_sweep(static, mc):
    figures, levels = mc
    _, sweep, _ = static
    lsb = (sweep[-1] - sweep[0]) / 255
    for low, high in [(127, 128), (figures["carry_error_code"] - 1, figures["carry_error_code"])]:
        low, high = int(low), int(high)
        assert (levels[high] - levels[low]) / lsb == pytest.approx(
            (sweep[high] - sweep[low]) / lsb, abs=1e-3)

    # the static sweep's own step against the steps that its weights predict
    by_code = dict(enumerate(sweep))
    predicted = segments.predict(segments.weights(by_code), sweep[0])
    errors = segments.carry_errors(by_code, predicted, lsb)
    index = segments.carry_codes().index((int(figures["carry_error_code"]) - 1,
                                          int(figures["carry_error_code"])))
    assert abs(errors[index]) == pytest.approx(figures["carry_error_lsb"], rel=0.2, abs=2e-4)


def test_no_false_dc_point_in_the_sample_that_klu_got_wrong(runs):
    # with klu this sample printed 10.87 uA for the 2-unit source, because the latch of the
    # 1-unit source kept both outputs low and both its switches on at code 2 and at every
    # multiple of 16 up to 128; the two sources are within a few percent of 2 to 1, and the
    # steps agree with their prediction
    figures = runs["mc_ss"]
    assert figures["i_l1_ua"] / figures["i_l0_ua"] == pytest.approx(2, rel=0.1)
    assert figures["carry_error_lsb"] < 0.1


def test_inl_pass_against_the_printed_currents(mc):
    # every code from its upper nibble's printed output and the binary sources' outputs, and
    # the printed output itself at the 36 codes of the bench, against its own endpoint line
    figures, _ = mc
    out = {code: figures[f"out_{code}_ua"] for code in segments.mc_codes()[1:]}
    out[0] = 0.0
    levels = np.array([out[16 * (code >> 4)]
                       + sum(out[2**bit] for bit in range(4) if code >> bit & 1)
                       for code in range(256)])
    inl, dnl = metrics.inl_dnl(levels)
    lsb = out[255] / 255
    for code in out:
        inl[code] = out[code] / lsb - code
    for low in [0, 1] + [16 * index - 1 for index in range(1, 16)]:
        dnl[low] = (out[low + 1] - out[low]) / lsb - 1
    assert figures["inl_peak_lsb"] == pytest.approx(np.max(np.abs(inl)), rel=1e-4)
    assert figures["dnl_peak_lsb"] == pytest.approx(np.max(np.abs(dnl)), rel=1e-4)
    assert figures["inl_pass"] == int(np.max(np.abs(inl)) <= 1.0)


# psrr

@pytest.mark.parametrize("code, figure", [(128, "psrr_db"), (255, "psrr_fs_db")])
def test_psrr_against_a_transient_ripple(runs, psrr, code, figure):
    transient = runs[code]
    print(f"code {code}: {figure} {psrr[figure]:.2f} dB from ac, {transient:.2f} dB from the ripple")
    assert transient == pytest.approx(psrr[figure], abs=1.0)


def test_psrr_of_the_full_scale_lies_below_mid_code(psrr):
    assert psrr["psrr_fs_db"] < psrr["psrr_db"] - 20
