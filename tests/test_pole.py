import math

import pytest

from padweave import pole, spice

CONDITION = spice.CONDITIONS["tt"]


@pytest.mark.parametrize("code, index", [(0, 0), (255, 1), (128, 0)])
def test_deck_holds_the_code_and_drives_outp(code, index):
    text = pole.deck(code, CONDITION)
    assert "ipole 0 outp dc 0 ac 1" in text
    assert f"alter vindex dc={index}" in text
    assert "build/stimulus/static.spice" not in text
    assert text.count(".control") == 1


def test_deck_refuses_a_bench_without_the_include(tmp_path):
    bench = tmp_path / "bench.spice"
    bench.write_text("title\nxdac a b dac8\n")
    with pytest.raises(ValueError, match="does not include"):
        pole.deck(0, CONDITION, bench)


@pytest.mark.parametrize("code", [-1, 256, 1.5])
def test_deck_refuses_a_code_out_of_range(code):
    with pytest.raises(ValueError):
        pole.deck(code, CONDITION)


def test_time_constant_by_hand():
    # 400 ohm and 0.8 pF: 0.32 ns, a corner at 497 MHz
    assert pole.time_constant(1 / (2 * math.pi * 0.32e-9)) == pytest.approx(0.32e-9)


def test_settling_estimate_by_hand():
    # half an LSB of 255 is 1 / 510 of the step: ln 510 = 6.234 time constants
    assert pole.settling_estimate(0.4e-9, 0.3e-9) == pytest.approx(0.4e-9 + 1.8703e-9, rel=1e-4)


def test_measure_by_hand(monkeypatch):
    # 400 ohm with its corner at 1 / (2 pi 0.32 ns) is 0.8 pF
    f3 = 1 / (2 * math.pi * 0.32e-9)
    decks, runs = [], []

    def deck(*args):
        decks.append(args)
        return "deck"

    def run(folder, text):
        runs.append((folder, text))
        return {"r_ohm": [400.0], "f3_hz": [f3]}

    monkeypatch.setattr(pole, "deck", deck)
    monkeypatch.setattr(spice, "run", run)
    resistance, frequency, tau, capacitance = pole.measure(255, CONDITION)
    assert decks == [(255, CONDITION)]
    assert runs == [(pole.RUNS / "tt" / "code255", "deck")]
    assert (resistance, frequency) == (400.0, f3)
    assert tau == pytest.approx(0.32e-9)
    assert capacitance == pytest.approx(0.8e-12)


@pytest.mark.parametrize("f3", [0.0, -1.0, float("nan")])
def test_time_constant_refuses(f3):
    with pytest.raises(ValueError):
        pole.time_constant(f3)


@pytest.mark.parametrize("delay, tau", [(-1e-12, 1e-9), (0.0, 0.0), (float("nan"), 1e-9)])
def test_settling_estimate_refuses(delay, tau):
    with pytest.raises(ValueError):
        pole.settling_estimate(delay, tau)
