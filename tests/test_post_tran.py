import math

import numpy as np
import pytest
from scipy.signal import periodogram

from padweave import metrics, post
from padweave.benches import falling_edge, tran

FS = tran.FS
PERIOD = 1 / FS
SUPPLY = 1.8
FULL = 0.8


def write(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    np.savetxt(path, rows, fmt="%.15e", header=" ".join(names), comments="")


def run(folder, bench, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    status = post.main([bench])
    out, err = capsys.readouterr()
    figures = {}
    for line in out.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return status, figures, err


# fft and ripple: an output that follows the codes, changing at chosen times

def staircase(codes, delay=0.0, edge=1e-12, warmup=tran.WARMUP, gain=FULL / 255):
    """Differential output of gain x code, stepping delay after each falling CLK edge, with
    the record preceded by its last warmup codes as the bench plays it."""
    sequence = np.concatenate([codes[len(codes) - warmup:], codes])
    times, levels = [0.0], [sequence[0] * gain]
    for k in range(1, len(sequence)):
        when = falling_edge(k, FS) + delay
        times += [when, when + edge]
        levels += [levels[-1], sequence[k] * gain]
    times.append(falling_edge(len(sequence), FS))
    levels.append(levels[-1])
    return np.array(times), np.array(levels)


def fft_files(folder, time, value, bench="fft"):
    write(folder / f"{bench}_out.txt", {"time": time, "v(outp)": value + 0.1,
                                        "v(outn)": np.full(time.size, 0.1)})


def test_ideal_record_gives_the_8_bit_ceiling(tmp_path, monkeypatch, capsys):
    fft_files(tmp_path, *staircase(tran.fft_codes()))
    status, figures, _ = run(tmp_path, "fft", monkeypatch, capsys)
    assert status == 0
    assert figures["sfdr_dbc"] == pytest.approx(58.9, abs=0.05)
    assert figures["enob_bits"] == pytest.approx(7.90, abs=0.005)
    assert set(figures) == {"sfdr_dbc", "snr_db", "thd_db", "sndr_db", "enob_bits"}


def test_windows_from_rising_edges_would_read_another_record(tmp_path, monkeypatch, capsys):
    # steps half a period late put every window across two codes: the swapped-edge case
    fft_files(tmp_path, *staircase(tran.fft_codes(), delay=PERIOD / 2))
    _, figures, _ = run(tmp_path, "fft", monkeypatch, capsys)
    assert abs(figures["sfdr_dbc"] - 58.885) > 0.5 or abs(figures["enob_bits"] - 7.905) > 0.05


def test_delayed_steps_mix_neighbouring_codes_by_hand(tmp_path, monkeypatch, capsys):
    # a step 0.2 of a period after the edge leaves 0.2 of the previous code in each average
    codes = tran.fft_codes()
    fft_files(tmp_path, *staircase(codes, delay=0.2 * PERIOD))
    _, figures, _ = run(tmp_path, "fft", monkeypatch, capsys)
    expected = metrics.remove_dc((0.8 * codes + 0.2 * np.roll(codes, 1)) * FULL / 255)
    assert figures["sfdr_dbc"] == pytest.approx(metrics.sfdr(expected, 13), abs=1e-3)
    assert figures["enob_bits"] == pytest.approx(metrics.enob(expected, 13), abs=1e-3)
    assert figures["snr_db"] == pytest.approx(metrics.snr(expected, 13), abs=1e-3)
    assert figures["thd_db"] == pytest.approx(metrics.thd(expected, 13), abs=1e-3)
    assert figures["sndr_db"] == pytest.approx(metrics.sndr(expected, 13), abs=1e-3)


def test_samples_file_holds_what_the_figures_were_taken_from(tmp_path, monkeypatch, capsys):
    codes = tran.fft_codes()
    time, value = staircase(codes, delay=0.1 * PERIOD)
    value = value + 0.002 * np.sin(2 * np.pi * 3 * 13 / 256 * FS * time)
    fft_files(tmp_path, time, value)
    _, figures, _ = run(tmp_path, "fft", monkeypatch, capsys)
    samples = np.loadtxt(tmp_path / "fft_samples.txt")
    assert samples.size == 256
    record = samples - samples.mean()
    _, power = periodogram(record, window="boxcar", scaling="spectrum")
    others = np.delete(power, [0, 13])
    assert figures["sfdr_dbc"] == pytest.approx(10 * math.log10(power[13] / others.max()),
                                                abs=1e-3)


def ripple_wave(level_dbfs=-70.0, bin_=tran.RIPPLE_BIN):
    codes = tran.fft_codes()
    time, value = staircase(codes, edge=1e-12)
    fine = np.linspace(0, time[-1], 200001)
    stepped = np.interp(fine, time, value)
    amplitude = FULL / 2 * 10 ** (level_dbfs / 20)
    start = tran.record_windows()[0][0]
    tone = amplitude * np.sin(2 * np.pi * tran.ripple_frequency(bin_=bin_) * (fine - start))
    return fine, stepped + tone


def test_ripple_spur_by_hand(tmp_path, monkeypatch, capsys):
    # the per-period average scales a tone by sin(pi f / fs) / (pi f / fs), -0.18 dB in bin 29
    fft_files(tmp_path, *ripple_wave(), bench="ripple")
    status, figures, _ = run(tmp_path, "ripple", monkeypatch, capsys)
    assert status == 0
    x = math.pi * 29 / 256
    assert figures["spur_dbfs"] == pytest.approx(-70 + 20 * math.log10(math.sin(x) / x),
                                                 abs=0.1)
    assert figures["gain_mv"] == pytest.approx(FULL / 255 * 1e3, rel=1e-3)


def test_ripple_spur_reads_the_ripple_bin_only(tmp_path, monkeypatch, capsys):
    # the same tone in bin 31 leaves bin 29 with its rounding only
    fft_files(tmp_path, *ripple_wave(bin_=31), bench="ripple")
    _, figures, _ = run(tmp_path, "ripple", monkeypatch, capsys)
    assert figures["spur_dbfs"] < -100


# settle: 19 channels whose gates and common nodes are drawn to order

SETTLE_TIME = np.round(np.arange(0, 70e-9 + 1e-15, 4e-12), 15)
EDGE = 100e-12
DELAY = 432e-12


def ramp(time, start, length, low, high):
    return low + (high - low) * np.clip((time - start) / length, 0, 1)


def triangle(time, centre, width):
    return np.clip(1 - np.abs(time - centre) / width, 0, None)


def settle_table(delays=None, fractions=None, dips=None, taus=(0.3e-9,) * 2,
                 output_delay=0.6e-9):
    """Columns of the settle bench. Each channel's gates cross at the given delay after the
    clock edge and at the given share of the supply, and its common node dips by the given
    voltage."""
    names = [name for name, _ in tran.CHANNELS]
    delays = {**dict.fromkeys(names, DELAY), **(delays or {})}
    fractions = {**dict.fromkeys(names, 0.02), **(fractions or {})}
    dips = {**dict.fromkeys(names, 0.1), **(dips or {})}
    time = SETTLE_TIME
    clocks = [start for start, _, _ in tran.settle_steps()]
    columns = {"time": time, "v(clk)": np.zeros(time.size), "v(vddd)": np.full(time.size, SUPPLY)}

    diff = np.full(time.size, -FULL)
    for clock, tau, sign in zip(clocks, taus, (1, -1)):
        after = np.clip(time - clock - output_delay, 0, None)
        diff = np.where(time > clock + output_delay,
                        sign * FULL - sign * 2 * FULL * np.exp(-after / tau), diff)
    columns["v(outp)"] = 0.4 + diff / 2
    columns["v(outn)"] = 0.4 - diff / 2

    for name, _ in tran.CHANNELS:
        # the falling gate starts first; the rising one starts s of an edge later, so the two
        # cross at (1 + s) / 2 of the falling edge and at (1 - s) / 2 of the supply
        s = 1 - 2 * fractions[name]
        gp, gn = np.full(time.size, SUPPLY), np.zeros(time.size)
        com = np.full(time.size, 0.7)
        for index, clock in enumerate(clocks):
            cross = clock + delays[name]
            start = cross - (1 + s) / 2 * EDGE
            falling = ramp(time, start, EDGE, SUPPLY, 0)
            rising = ramp(time, start + s * EDGE, EDGE, 0, SUPPLY)
            inside = time >= clock
            if index == 0:
                gp = np.where(inside, falling, gp)
                gn = np.where(inside, rising, gn)
            else:
                gn = np.where(inside, falling, gn)
                gp = np.where(inside, rising, gp)
            com = com - dips[name] * triangle(time, cross, 60e-12)
        columns[tran.gate(name, "p")] = gp
        columns[tran.gate(name, "n")] = gn
        columns[tran.common(name)] = com
    return columns


def settle_run(tmp_path, monkeypatch, capsys, **changes):
    write(tmp_path / "settle_out.txt", settle_table(**changes))
    status, figures, err = run(tmp_path, "settle", monkeypatch, capsys)
    assert status == 0, err
    return figures


def test_settle_figures_by_hand(tmp_path, monkeypatch, capsys):
    figures = settle_run(tmp_path, monkeypatch, capsys)
    assert figures["settling_ns"] == pytest.approx(0.6 + 0.3 * math.log(510), abs=0.005)
    assert figures["skew_ps"] == pytest.approx(0, abs=0.01)
    assert figures["crossing_frac"] == pytest.approx(0.02, abs=1e-4)
    assert figures["common_node_dip_v"] == pytest.approx(0.1, abs=1e-3)
    assert figures["gate_delay_ps"] == pytest.approx(432, abs=0.01)
    assert set(figures) == {"settling_ns", "skew_ps", "crossing_frac", "common_node_dip_v",
                            "gate_delay_ps"}


@pytest.mark.parametrize("order", [1, -1])
def test_settling_takes_the_slower_step(tmp_path, monkeypatch, capsys, order):
    taus = (0.3e-9, 0.5e-9)[::order]
    figures = settle_run(tmp_path, monkeypatch, capsys, taus=taus)
    assert figures["settling_ns"] == pytest.approx(0.6 + 0.5 * math.log(510), abs=0.005)


@pytest.mark.parametrize("late", ["M1", "L0"])
def test_skew_is_the_spread_of_the_channels(tmp_path, monkeypatch, capsys, late):
    figures = settle_run(tmp_path, monkeypatch, capsys, delays={late: DELAY + 12e-12})
    assert figures["skew_ps"] == pytest.approx(12, abs=0.01)
    assert figures["gate_delay_ps"] == pytest.approx(444, abs=0.01)


@pytest.mark.parametrize("names", [("M7", "L2"), ("L2", "M7")])
def test_worst_channel_decides_in_either_order(tmp_path, monkeypatch, capsys, names):
    high, low = names
    figures = settle_run(tmp_path, monkeypatch, capsys,
                         fractions={high: 0.16, low: 0.04}, dips={high: 0.3, low: 0.05})
    assert figures["crossing_frac"] == pytest.approx(0.16, abs=1e-4)
    assert figures["common_node_dip_v"] == pytest.approx(0.3, abs=1e-3)


def test_settle_refuses_an_output_that_moves_the_wrong_way(tmp_path, monkeypatch, capsys):
    table = settle_table()
    table["v(outp)"], table["v(outn)"] = table["v(outn)"], table["v(outp)"]
    write(tmp_path / "settle_out.txt", table)
    status, _, err = run(tmp_path, "settle", monkeypatch, capsys)
    assert status == 1 and "wrong way" in err


@pytest.mark.parametrize("taus", [(0.3e-9, 4e-9), (4e-9, 0.3e-9)])
def test_settle_refuses_an_output_still_moving_at_the_end(tmp_path, monkeypatch, capsys, taus):
    # with a 4 ns pole the output is 12.5 mV from its level at the end of the 20 ns hold
    write(tmp_path / "settle_out.txt", settle_table(taus=taus))
    status, _, err = run(tmp_path, "settle", monkeypatch, capsys)
    assert status == 1 and "still moving" in err


@pytest.mark.parametrize("drift, moving", [(0.49, False), (0.51, True)])
def test_settle_drift_at_the_end_of_the_hold(tmp_path, monkeypatch, capsys, drift, moving):
    # a straight drift over the last 2 ns of the first hold, as a share of half an LSB
    table = settle_table()
    band = 2 * FULL / 255 / 2
    stop = tran.settle_steps()[0][1]
    creep = drift * band * np.clip((SETTLE_TIME - (stop - 2e-9)) / 2e-9, 0, 1)
    creep[SETTLE_TIME > stop] = drift * band
    table["v(outp)"] = table["v(outp)"] + creep / 2
    table["v(outn)"] = table["v(outn)"] - creep / 2
    write(tmp_path / "settle_out.txt", table)
    status, _, err = run(tmp_path, "settle", monkeypatch, capsys)
    assert (status == 1 and "still moving" in err) == moving


def test_settle_refuses_gates_that_do_not_cross(tmp_path, monkeypatch, capsys):
    table = settle_table()
    table[tran.gate("L1", "n")] = np.zeros(SETTLE_TIME.size)
    write(tmp_path / "settle_out.txt", table)
    status, _, err = run(tmp_path, "settle", monkeypatch, capsys)
    assert status == 1 and "settle_out.txt" in err


# refusals of every transient post script

def garbled(path):
    path.write_text("time v(outp) v(outn)\n0 0.1 nonsense\n")


def truncated(path):
    path.write_text("time v(outp) v(outn)\n0 0.1 0.2\n1e-6 0.1 0.2\n")


def headless(path):
    path.write_text("0 0.1 0.2\n1e-9 0.1 0.2\n")


def empty(path):
    path.write_text("")


@pytest.mark.parametrize("bench", ["fft", "ripple", "settle"])
@pytest.mark.parametrize("spoil", [None, empty, garbled, truncated, headless],
                         ids=["missing", "empty", "garbled", "too short", "no header"])
def test_post_refuses_a_bad_output_file(tmp_path, monkeypatch, capsys, bench, spoil):
    if spoil is not None:
        spoil(tmp_path / f"{bench}_out.txt")
    status, figures, err = run(tmp_path, bench, monkeypatch, capsys)
    assert status == 1
    assert figures == {}
    assert err.startswith(f"post {bench}: {bench}_out.txt: ")


@pytest.mark.parametrize("column", [tran.gate("M9", "n"), tran.common("L0")])
def test_settle_refuses_a_missing_channel(tmp_path, monkeypatch, capsys, column):
    table = settle_table()
    del table[column]
    write(tmp_path / "settle_out.txt", table)
    status, _, err = run(tmp_path, "settle", monkeypatch, capsys)
    assert status == 1 and f"no column {column}" in err


def test_fft_refuses_a_record_without_the_tone(tmp_path, monkeypatch, capsys):
    time = np.linspace(0, 2.6e-6, 1001)
    fft_files(tmp_path, time, 0.01 * np.sin(2 * np.pi * 40 / 256 * FS * time))
    status, _, err = run(tmp_path, "fft", monkeypatch, capsys)
    assert status == 1 and "not the largest" in err
