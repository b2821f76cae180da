import csv
import math

import numpy as np
import pytest

from padweave import characterise, sizing
from padweave.characterise import NEWTON_LIMIT, NEWTON_TOLERANCE, TARGET_CURRENT, Size, main


# relative spread

@pytest.mark.parametrize("values", [[1, 2, 3, 4], [4, 3, 2, 1], np.array([1.0, 2.0, 3.0, 4.0])])
def test_relative_spread_by_hand(values):
    # sample deviation sqrt(5 / 3) = 1.2910 over the mean 2.5
    spread = characterise.relative_spread(values)
    assert round(spread * 2.5, 4) == 1.2910
    assert round(spread, 4) == 0.5164


def test_relative_spread_of_two_values():
    assert round(characterise.relative_spread([1.0, 3.0]), 4) == 0.7071


@pytest.mark.parametrize("values, message", [
    ([], "at least 2 values, got 0"),
    ([4e-6], "at least 2 values, got 1"),
    ([-1.0, 1.0], "zero mean"),
    ([4e-6, math.nan], "non-finite"),
    ([math.inf, 4e-6], "non-finite"),
    ([4e-6, -math.inf], "non-finite"),
    ([4e-6, "4e-6"], "non-numeric"),
    ([None, 4e-6], "non-numeric"),
])
def test_relative_spread_refuses_bad_input(values, message):
    with pytest.raises(ValueError, match=message):
        characterise.relative_spread(values)


@pytest.mark.parametrize("corner", sizing.CORNERS)
def test_committed_summaries_are_the_relative_spread_of_their_samples(corner):
    path = sizing.CHARACTERISATIONS[corner]
    rows = list(csv.DictReader(line for line in path.read_text().splitlines()
                               if not line.startswith("#")))
    summaries = {(row["w_um"], row["l_um"]): float(row["sigma_rel"]) for row in rows
                 if row["record"] == "summary"}
    samples = {}
    for row in rows:
        if row["record"] == "sample":
            samples.setdefault((row["w_um"], row["l_um"]), []).append(float(row["current_a"]))
    assert summaries and summaries.keys() == samples.keys()
    for key, written in summaries.items():
        assert characterise.relative_spread(samples[key]) == pytest.approx(written, abs=5e-7)

    for size in sizing.read_characterisation(path):
        assert characterise.relative_spread(size.currents) == pytest.approx(size.sigma_rel,
                                                                            rel=1e-12)


# nominal gate voltage

def first_error(steps):
    # each newton step quarters the log error of the law below, so this error at the first step
    # falls to half the tolerance at step `steps` and is still twice the tolerance one step before
    return NEWTON_TOLERANCE / 2 * 4 ** (steps - 1)


def square_law(monkeypatch, error, sign):
    # ln(I / target) = u |u| with u = VSG - root, so gm/I = 2 |u| and every step halves u
    offset = sign * math.sqrt(error)
    root = characterise.FIRST_VSG - offset
    calls = []

    def point(self, folder, vsg, section, seed):
        calls.append((folder.name, vsg, section, seed))
        distance = vsg - root
        return TARGET_CURRENT * math.exp(distance * abs(distance)), 2 * abs(distance)

    monkeypatch.setattr(Size, "point", point)
    return root, calls


@pytest.mark.parametrize("sign", [1, -1])
def test_nominal_meets_the_tolerance_at_the_last_step(monkeypatch, sign):
    root, calls = square_law(monkeypatch, first_error(NEWTON_LIMIT), sign)
    vsg, gm_over_i, current = Size(4.0, 2.0).nominal()
    assert len(calls) == NEWTON_LIMIT
    assert [name for name, _, _, _ in calls] == [f"nominal_{step}"
                                                 for step in range(1, NEWTON_LIMIT + 1)]
    assert all(section == "tt" and seed == 1 for _, _, section, seed in calls)
    assert abs(math.log(current / TARGET_CURRENT)) < NEWTON_TOLERANCE
    assert vsg == calls[-1][1]
    assert gm_over_i == pytest.approx(2 * abs(vsg - root))


@pytest.mark.parametrize("sign", [1, -1])
def test_nominal_one_step_past_the_limit_fails(monkeypatch, sign):
    _, calls = square_law(monkeypatch, first_error(NEWTON_LIMIT + 1), sign)
    with pytest.raises(RuntimeError, match=f"in {NEWTON_LIMIT} steps"):
        Size(4.0, 2.0).nominal()
    assert len(calls) == NEWTON_LIMIT


def test_law_one_step_past_the_limit_converges_with_one_more_step(monkeypatch):
    _, calls = square_law(monkeypatch, first_error(NEWTON_LIMIT + 1), 1)
    monkeypatch.setattr(characterise, "NEWTON_LIMIT", NEWTON_LIMIT + 1)
    _, _, current = Size(4.0, 2.0).nominal()
    assert len(calls) == NEWTON_LIMIT + 1
    assert abs(math.log(current / TARGET_CURRENT)) < NEWTON_TOLERANCE


@pytest.mark.parametrize("current, gm_over_i", [
    (0.0, 8.0), (-4e-6, 8.0), (math.nan, 8.0), (math.inf, 8.0),
    (3e-6, 0.0), (3e-6, -8.0), (3e-6, math.nan), (3e-6, math.inf),
])
def test_nominal_refuses_a_garbled_point(monkeypatch, current, gm_over_i):
    monkeypatch.setattr(Size, "point", lambda self, folder, vsg, section, seed:
                        (current, gm_over_i))
    with pytest.raises(ValueError, match="step 1 gave .* expected positive finite values"):
        Size(4.0, 2.0).nominal()


# command line

def stand_ins(monkeypatch):
    calls = []

    def nominal(self):
        calls.append(("nominal", self.name))
        return 0.9, 10.0, 4e-6

    def sample(self, vsg, sample, folder=None):
        calls.append(("sample", self.name, vsg, sample))
        return 4e-6 * (1 + 0.01 * sample), 10.0

    monkeypatch.setattr(Size, "nominal", nominal)
    monkeypatch.setattr(Size, "sample", sample)
    return calls


def test_main_writes_the_summary_of_its_samples(monkeypatch, tmp_path):
    # 4.04, 4.08 and 4.12 uA: a mean of 4.08 uA and a spread of 0.04 / 4.08
    calls = stand_ins(monkeypatch)
    out = tmp_path / "pfet.csv"
    main(["--out", str(out), "--size", "4x2", "--samples", "3"])
    assert len(calls) == 5
    lines = out.read_text().splitlines()
    assert "summary,4,2,,,0.900000,10.0000,4.080000e-06,0.009804" in lines
    assert sum(line.startswith("sample,4,2,") for line in lines) == 3


def test_main_without_out_stops_before_any_run(monkeypatch):
    calls = stand_ins(monkeypatch)
    with pytest.raises(SystemExit):
        main(["--size", "4x2", "--samples", "3"])
    assert calls == []
