from pathlib import Path

import pytest

from padweave import characterise, spice, tile_mismatch
from padweave.characterise import NEWTON_LIMIT, TARGET_CURRENT

NETLIST = Path("unit_source_tile.spice")


def newton(monkeypatch, converged_at):
    # the mean current is half the target until the given step, so the error never shrinks
    calls = []

    def point(netlist, folder, vsg, section, seed):
        calls.append(folder.name)
        current = TARGET_CURRENT if len(calls) == converged_at else TARGET_CURRENT / 2
        return [current] * 4, 10.0

    monkeypatch.setattr(tile_mismatch, "point", point)
    return calls


def test_nominal_meets_the_target_at_the_last_step(monkeypatch):
    calls = newton(monkeypatch, NEWTON_LIMIT)
    _, currents = tile_mismatch.nominal(NETLIST)
    assert currents == [TARGET_CURRENT] * 4
    assert len(calls) == NEWTON_LIMIT


def test_nominal_refuses_after_the_step_limit(monkeypatch):
    calls = newton(monkeypatch, None)
    with pytest.raises(RuntimeError, match=f"in {NEWTON_LIMIT} steps"):
        tile_mismatch.nominal(NETLIST)
    assert calls == [f"nominal_{step}" for step in range(1, NEWTON_LIMIT + 1)]


def test_point_returns_the_four_currents_and_gm_over_i(monkeypatch, tmp_path):
    # every unit 1 % up and down over the 1 mV gate steps: gm/I = 0.02 / 2 mV = 10 per volt
    centre = [3.9e-6, 4.0e-6, 4.1e-6, 4.0e-6]
    table = {"v-sweep": [0.549, 0.55, 0.551]}
    for unit, current in enumerate(centre):
        table[f"i(vout{unit})"] = [1.01 * current, current, 0.99 * current]
    runs = []

    def run_ngspice(folder, text, **options):
        runs.append((folder, text, options))
        return table

    monkeypatch.setattr(tile_mismatch, "deck", lambda *args: "deck")
    monkeypatch.setattr(spice, "run_ngspice", run_ngspice)
    currents, gm_over_i = tile_mismatch.point(NETLIST, tmp_path, 1.25, "tt", 1)
    assert currents == centre
    assert gm_over_i == pytest.approx(10.0)
    assert runs == [(tmp_path, "deck", {"spiceinit": characterise.SPICEINIT})]
