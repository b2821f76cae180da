import re
import tomllib

import numpy as np
import pytest

from padweave import post, spice
from padweave.post import STARTUP_BAND, OutputError

STEP = 20e-9
TIME = np.arange(101) * STEP
RAMP = 50
RAMP_END = TIME[RAMP]
FINAL = 64e-6
SOURCES = [f"m{index}" for index in range(1, 16)] + ["l3", "l2", "l1", "l0"]
COLUMNS = ["v(vdda)"] + [f"i(v{name})" for name in SOURCES] + ["i(vsink)"]
UNITS = dict.fromkeys(SOURCES[:15], 16) | {"l3": 8, "l2": 4, "l1": 2, "l0": 1}
REFERENCE_UNITS = 4

DECK = spice.ROOT / "build" / "benches" / "bias_startup.spice"
CONDITION = spice.CONDITIONS["ss_cold"]


def current(entries=(60,), exits=(), final=FINAL, away=0.05):
    # outside the band before the first entry and from each exit to the next entry
    inside = np.zeros(len(TIME), dtype=bool)
    for start, stop in zip(entries, list(exits) + [len(TIME)]):
        inside[start:stop] = True
    return np.where(inside, final * 1.002, final * (1 + away))


def startup(currents, final=FINAL):
    return post.startup_time(TIME, currents, final, RAMP_END)


# startup time

def test_single_entry_after_the_ramp():
    assert startup(current((70,))) == (TIME[70] - RAMP_END, True)


def test_last_entry_counts():
    assert startup(current((60, 80), (70,))) == (TIME[80] - RAMP_END, True)


@pytest.mark.parametrize("entry", [0, 30, RAMP])
def test_settled_by_the_ramp_end_is_zero(entry):
    assert startup(current((entry,))) == (0.0, True)


def test_outside_at_the_last_point_is_a_lower_bound():
    assert startup(current((60,), (100,))) == (TIME[-1] - RAMP_END, False)


@pytest.mark.parametrize("order", [1, -1])
def test_later_source_decides_in_either_order(order):
    currents = [current((60,), final=FINAL), current((85,), final=FINAL / 16)][::order]
    finals = [FINAL, FINAL / 16][::order]
    assert startup(currents, finals) == (TIME[85] - RAMP_END, True)


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("factor, entry", [(1.01, 91), (0.99, 60)])
def test_band_edge(sign, factor, entry):
    currents = current((60,))
    currents[90] = FINAL * (1 + sign * factor * STARTUP_BAND)
    assert startup(currents) == (TIME[entry] - RAMP_END, True)


@pytest.mark.parametrize("time, currents, final, ramp_end", [
    (TIME[::-1], current(), FINAL, RAMP_END),
    (np.r_[TIME[:10], TIME[9:]], np.r_[current()[:10], current()[9:]], FINAL, RAMP_END),
    (TIME[:1], current()[:1], FINAL, 0.0),
    (TIME, [current(), current()], [FINAL], RAMP_END),
    (TIME, current(), [FINAL, FINAL], RAMP_END),
    (TIME, current()[:-1], FINAL, RAMP_END),
    (TIME, np.r_[current()[:-1], np.nan], FINAL, RAMP_END),
    (TIME, np.r_[np.inf, current()[1:]], FINAL, RAMP_END),
    (TIME, current(), np.nan, RAMP_END),
    (TIME, current(final=0.0), 0.0, RAMP_END),
    (TIME, -current(), -FINAL, RAMP_END),
    (TIME, [current(), current()], [FINAL, -FINAL], RAMP_END),
    (TIME, current(), FINAL, -STEP),
    (TIME, current(), FINAL, TIME[-1] + STEP),
    (TIME, current(), FINAL, np.nan),
], ids=["falling time", "repeated time", "one point", "two currents one final",
        "one current two finals", "short current", "nan current", "inf current", "nan final",
        "zero final", "negative final", "one negative final", "ramp end before the run",
        "ramp end after the run", "nan ramp end"])
def test_bad_input_raises(time, currents, final, ramp_end):
    with pytest.raises(ValueError):
        post.startup_time(time, currents, final, ramp_end)


# output tables

def write_table(path, table):
    names = list(table)
    rows = zip(*(np.atleast_1d(table[name]) for name in names), strict=True)
    lines = [" ".join(names)] + [" ".join(f"{value:.8e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


GOOD = "time v(vdda) i(vm1)\n0 0 0\n1e-6 1.8 6.4e-5\n2e-6 1.8 6.4e-5\n"


def test_read_good_table(tmp_path):
    path = tmp_path / "bench_table.txt"
    path.write_text(GOOD)
    table = post.read_table(path, ["i(vm1)", "time"])
    assert list(table) == ["i(vm1)", "time"]
    assert list(table["time"]) == [0, 1e-6, 2e-6]
    assert list(table["i(vm1)"]) == [0, 6.4e-5, 6.4e-5]


def test_output_error_is_a_value_error():
    assert issubclass(OutputError, ValueError)


@pytest.mark.parametrize("text", [
    "",
    "time v(vdda) i(vm1)\n",
    "time v(vdda) i(vm1)\n0 0 0\n1e-6 1.8 six\n",
    "time v(vdda) i(vm1)\n0 0 0\n1e-6 1.8\n2e-6 1.8 6.4e-5\n",
    "time v(vdda) i(vm1)\n0 0\n1e-6 1.8\n",
    "time v(vdda) i(vm1)\n0 0 0 0\n1e-6 1.8 6.4e-5 0\n",
    "time v(vdda)\n0 0\n1e-6 1.8\n",
    "time v(vdda) i(vm1)\n0 0 0\n1e-6 1.8 nan\n",
    "time v(vdda) i(vm1)\n0 0 0\n1e-6 inf 6.4e-5\n",
], ids=["empty", "header only", "garbled row", "one short row", "short rows", "long rows",
        "missing column", "nan value", "inf value"])
def test_bad_table_raises(tmp_path, text):
    path = tmp_path / "bench_table.txt"
    path.write_text(text)
    with pytest.raises(OutputError, match="bench_table.txt"):
        post.read_table(path, ["time", "i(vm1)"])


def test_missing_table_raises(tmp_path):
    with pytest.raises(OutputError, match="bench_table.txt"):
        post.read_table(tmp_path / "bench_table.txt", ["time"])


def test_ramp_end_by_hand():
    time = np.linspace(0, 2e-6, 101)
    wave = np.minimum(time / 1e-6, 1.0) * 1.8
    assert post.ramp_end(time, wave, 1.8) == pytest.approx(time[np.searchsorted(
        time, post.SUPPLY_REACHED * 1e-6)])
    assert post.ramp_end(time, wave * 2, 1.8) == pytest.approx(0.5e-6, abs=2e-8)


@pytest.mark.parametrize("scale, supply", [(0.99, 1.8), (1.0, 0.0), (1.0, -1.8), (1.0, float("nan"))],
                         ids=["never reached", "zero supply", "negative supply", "nan supply"])
def test_ramp_end_refuses(scale, supply):
    time = np.linspace(0, 2e-6, 101)
    with pytest.raises(ValueError):
        post.ramp_end(time, np.minimum(time / 1e-6, 1.0) * 1.8 * scale, supply)


@pytest.mark.parametrize("supply", [0.5, 1e-9], ids=["half a volt", "just past zero"])
def test_ramp_end_takes_any_positive_supply(supply):
    # a ramp to 0.5 V, or to just above 0 V, is still a ramp; only 0 V and below are refused
    time = np.linspace(0, 2e-6, 101)
    wave = np.minimum(time / 1e-6, 1.0) * supply
    assert post.ramp_end(time, wave, supply) == pytest.approx(time[np.searchsorted(
        time, post.SUPPLY_REACHED * 1e-6)])


def test_table_of_undecodable_bytes_raises(tmp_path):
    path = tmp_path / "bench_table.txt"
    path.write_bytes(b"time v(vdda) i(vm1)\n0 0 0\n\xff\xfe 1.8 6.4e-5\n")
    with pytest.raises(OutputError, match="bench_table.txt"):
        post.read_table(path, ["time", "i(vm1)"])


# bias_startup post script

def bench_files(folder, entries=None, exits=None, supply=1.8, reached=1.0):
    # op and transient files with a linear ramp to `reached` of the supply at RAMP
    entries, exits = entries or {}, exits or {}
    op = {"vdda": supply, "v(vdda)": supply}
    tran = {"time": TIME, "v(vdda)": np.minimum(TIME / RAMP_END, 1) * supply * reached}
    for name in SOURCES:
        final = FINAL / 16 * UNITS[name]
        op[f"i(v{name})"] = final
        tran[f"i(v{name})"] = current(entries.get(name, (60,)), exits.get(name, ()), final)
    op["i(vsink)"], tran["i(vsink)"] = 16e-6, np.full(len(TIME), 16e-6)
    write_table(folder / "bias_startup_op.txt", op)
    write_table(folder / "bias_startup_tran.txt", tran)
    return folder


def printed(text):
    figures = {}
    for line in text.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def test_main_prints_startup(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(bench_files(tmp_path, {"m7": (80,), "l0": (85,)})))
    assert post.main(["bias_startup"]) == 0
    figures = printed(capsys.readouterr().out)
    assert figures["startup_us"] == pytest.approx((TIME[85] - RAMP_END) * 1e6, rel=1e-6)
    assert figures["startup_settled"] == 1
    assert figures["i_m1_ua"] == pytest.approx(FINAL * 1e6)
    assert figures["i_l0_ua"] == pytest.approx(FINAL / 16 * 1e6)


def test_main_unsettled_source(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(bench_files(tmp_path, exits={"l2": (100,)})))
    assert post.main(["bias_startup"]) == 0
    out = capsys.readouterr().out
    figures = printed(out)
    assert figures["startup_us"] == pytest.approx((TIME[-1] - RAMP_END) * 1e6, rel=1e-6)
    assert figures["startup_settled"] == 0
    assert "lower bound" in out


def test_main_without_files(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["bias_startup"]) == 1
    captured = capsys.readouterr()
    assert "bias_startup_op.txt" in captured.err
    assert "startup_us" not in captured.out


@pytest.mark.parametrize("argv", [["bias_start"], [], ["bias_startup", "bias_startup"]])
def test_main_unknown_bench(tmp_path, monkeypatch, capsys, argv):
    monkeypatch.setenv("SIGNOFF_DIR", str(bench_files(tmp_path)))
    assert post.main(argv) == 2
    assert "usage" in capsys.readouterr().err


def test_supply_never_reached(tmp_path):
    folder = bench_files(tmp_path, reached=0.99)
    with pytest.raises(OutputError, match="never reaches"):
        post.bias_startup(folder)


# the bench at slow and cold

def with_measures(text, condition):
    # ngspice names the first op plot op1, so the op current of VM1 is read back from there
    lines = text.splitlines()
    for command in ("op", "tran 20n 16u"):
        assert lines.count(command) == 1, f"{DECK} has no single line {command!r}"
    op, tran = lines.index("op"), lines.index("tran 20n 16u")
    reached = post.SUPPLY_REACHED * condition.supply
    lines[tran + 1:tran + 1] = [
        "let deviation = abs(i(vm1) / op1.op_current - 1)",
        f"meas tran band_exit when deviation={STARTUP_BAND:g} cross=last",
        f"meas tran ramp_end when v(vdda)={reached:.9g} cross=1",
    ]
    lines[op + 1:op + 1] = ["let op_current = i(vm1)"]
    return "\n".join(lines) + "\n"


def measured(log, name):
    match = re.search(rf"^{name}\s*=\s*(\S+)", log, re.M)
    assert match, f"ngspice printed no {name}"
    return float(match.group(1))


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    if not DECK.is_file():
        pytest.fail(f"{spice.shown(DECK)} not found, run make benches")
    folder = tmp_path_factory.mktemp("bias_startup") / CONDITION.name
    spice.run(folder, with_measures(spice.bench_deck(DECK.read_text(), CONDITION), CONDITION),
              output="bias_startup_tran.txt")
    log = (folder / "ngspice.log").read_text(errors="replace")
    return {
        "folder": folder,
        "op": post.read_table(folder / "bias_startup_op.txt", COLUMNS),
        "tran": post.read_table(folder / "bias_startup_tran.txt", ["time"] + COLUMNS),
        "band_exit": measured(log, "band_exit"),
        "ramp_end": measured(log, "ramp_end"),
    }


@pytest.mark.live
def test_bench_startup_agrees_with_ngspice_measure(bench):
    time = bench["tran"]["time"]
    assert np.diff(time).max() <= STEP * (1 + 1e-9)

    # startup_time from the start of the run is the absolute entry time, which lies on the
    # first output point after the interpolated last crossing
    entry, settled = post.startup_time(time, bench["tran"]["i(vm1)"], bench["op"]["i(vm1)"][-1],
                                       time[0])
    assert settled
    assert 0 <= entry - bench["band_exit"] <= STEP

    # every source is made of the same unit with its output at 0 V, so VM1 decides the figure
    figures, _ = post.bias_startup(bench["folder"])
    second = bench["band_exit"] - bench["ramp_end"]
    assert abs(figures["startup_us"] * 1e-6 - second) < STEP
    ramp = post.ramp_end(time, bench["tran"]["v(vdda)"], bench["op"]["v(vdda)"][-1])
    assert 0 <= ramp - bench["ramp_end"] <= STEP


@pytest.mark.live
def test_bench_op_matches_end_of_transient(bench):
    for column in COLUMNS[1:]:
        final, last = bench["op"][column][-1], bench["tran"][column][-1]
        assert abs(last / final - 1) < 1e-3, f"{column}: op {final:.6g} A, end {last:.6g} A"


@pytest.mark.live
def test_bench_hand_ratios(bench):
    final = {name: bench["op"][f"i(v{name})"][-1] for name in SOURCES}
    reference = bench["op"]["i(vsink)"][-1]
    for name in SOURCES[:15]:
        ratio = final[name] / reference
        assert abs(ratio / (UNITS[name] / REFERENCE_UNITS) - 1) < 0.03, f"{name}/iref = {ratio:.4f}"
    for name in ("l3", "l2", "l1"):
        ratio = final[name] / final["l0"]
        assert abs(ratio / UNITS[name] - 1) < 0.01, f"{name}/l0 = {ratio:.4f}"
    msb = [final[name] for name in SOURCES[:15]]
    assert max(msb) / min(msb) - 1 < 1e-3


@pytest.mark.live
def test_bench_settles_within_the_limit(bench):
    specs = tomllib.loads((spice.ROOT / "signoff" / "dac8.toml").read_text())["spec"]
    limit = next(spec["max"] for spec in specs if spec["figure"] == "bias_startup.startup_us")
    figures, notes = post.bias_startup(bench["folder"])
    assert figures["startup_settled"] == 1, notes
    assert figures["startup_us"] < limit
