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

def played(codes, warmup=tran.WARMUP):
    """Every code that the bench plays: the full-scale step, the warm-up and the record."""
    return np.concatenate([tran.DELAY_STEP, codes[len(codes) - warmup:], codes])


def staircase(codes, delay=0.0, edge=1e-12, gain=FULL / 255, glitches=None):
    """Differential output of gain x code, stepping delay after each falling CLK edge, as the
    bench plays the record, to one period past the last edge. glitches gives, for each
    played sample, the area in V s of a flat pulse 0.8 of a period long that starts as its
    step ends."""
    sequence = played(codes)
    times, levels = [0.0], [sequence[0] * gain]
    for k in range(1, len(sequence)):
        when = falling_edge(k, FS) + delay
        times += [when, when + edge]
        levels += [levels[-1], sequence[k] * gain]
    times.append(falling_edge(len(sequence) + tran.TAIL, FS))
    levels.append(levels[-1])
    time, value = np.array(times), np.array(levels)
    if glitches is None:
        return time, value
    pulse, heights = [0.0], [0.0]
    for k in range(1, len(sequence)):
        start = falling_edge(k, FS) + delay + edge
        height = glitches[k] / (0.8 * PERIOD - edge)
        pulse += [start, start + edge, start + 0.8 * PERIOD - edge, start + 0.8 * PERIOD]
        heights += [0.0, height, height, 0.0]
    pulse.append(time[-1])
    heights.append(0.0)
    fine = np.union1d(time, pulse)
    return fine, np.interp(fine, time, value) + np.interp(fine, pulse, heights)


def one_pole(codes, dead, tau, gain=FULL / 255):
    """Output of a pure delay followed by one pole, sampled on a fine grid."""
    sequence = played(codes)
    time = np.arange(0, falling_edge(len(sequence) + tran.TAIL, FS), 10e-12)
    value = np.full(time.size, sequence[0] * gain)
    for k in range(1, len(sequence)):
        start = falling_edge(k, FS) + dead
        step = (sequence[k] - sequence[k - 1]) * gain
        value += step * (1 - np.exp(-np.clip(time - start, 0, None) / tau))
    return time, value


def finer(time, count):
    """The points of a staircase and count evenly spread points, none within 1 fs of another,
    so that the steps stay sharp."""
    even = np.linspace(0, time[-1], count)
    index = np.clip(np.searchsorted(time, even), 1, time.size - 1)
    near = np.minimum(np.abs(even - time[index - 1]), np.abs(even - time[index])) < 1e-15
    return np.union1d(time, even[~near])


def fft_files(folder, time, value, bench="fft"):
    write(folder / f"{bench}_out.txt", {"time": time, "v(outp)": value + 0.1,
                                        "v(outn)": np.full(time.size, 0.1)})


def test_ideal_record_gives_the_8_bit_ceiling(tmp_path, monkeypatch, capsys):
    fft_files(tmp_path, *staircase(tran.fft_codes()))
    status, figures, _ = run(tmp_path, "fft", monkeypatch, capsys)
    assert status == 0
    assert figures["sfdr_dbc"] == pytest.approx(58.9, abs=0.05)
    assert figures["enob_bits"] == pytest.approx(7.90, abs=0.005)
    assert figures["window_delay_ns"] == pytest.approx(0.0005, abs=1e-6)
    assert set(figures) == {"sfdr_dbc", "snr_db", "thd_db", "sndr_db", "enob_bits",
                            "residual_spur_dbfs", "residual_spur_bin", "residual_harmonic_dbfs",
                            "residual_harmonic_bin", "window_delay_ns"}


@pytest.mark.parametrize("delay", [0.07, 0.5, 0.98])
def test_windows_follow_a_pure_delay(tmp_path, monkeypatch, capsys, delay):
    # the windows are shifted by the measured delay, so any delay within one period gives the
    # ideal record, a step half a period late among them
    fft_files(tmp_path, *staircase(tran.fft_codes(), delay=delay * PERIOD))
    _, figures, _ = run(tmp_path, "fft", monkeypatch, capsys)
    assert figures["window_delay_ns"] == pytest.approx(delay * 10 + 0.0005, abs=1e-6)
    ideal = metrics.remove_dc(tran.fft_codes() * FULL / 255)
    # half of each 1 ps step falls in the window before, which moves SFDR by 2e-4 dB
    assert figures["sfdr_dbc"] == pytest.approx(metrics.sfdr(ideal, 13), abs=1e-3)
    assert figures["enob_bits"] == pytest.approx(metrics.enob(ideal, 13), abs=1e-4)


def test_unshifted_windows_mix_neighbouring_codes_by_hand():
    # a step 0.2 of a period after the edge leaves 0.2 of the previous code in each average
    # taken from the edge itself
    codes = tran.fft_codes()
    samples = post.record_samples(*staircase(codes, delay=0.2 * PERIOD, edge=1e-15), 0.0)
    expected = (0.8 * codes + 0.2 * np.roll(codes, 1)) * FULL / 255
    assert np.allclose(samples, expected, atol=1e-9)


def test_shifted_windows_hold_their_own_code_and_glitch(tmp_path):
    # a pure delay of 0.3 of a period and, after each step, a pulse of its own area
    codes = tran.fft_codes()
    areas = 1e-12 * (1 + np.arange(len(played(codes))) % 7)
    time, value = staircase(codes, delay=0.3 * PERIOD, edge=1e-15, glitches=areas)
    delay = post.window_delay(time, value)
    assert delay == pytest.approx(0.3 * PERIOD, abs=1e-15)
    own = codes * FULL / 255 + areas[-256:] / PERIOD
    assert np.allclose(post.record_samples(time, value, delay), own, atol=2e-7)
    unshifted = post.record_samples(time, value, 0.0)
    assert np.abs(unshifted - own).max() > 100 * 2e-7


def test_delay_and_one_pole_leave_a_stated_share_of_the_neighbours():
    # 0.44 ns of delay and a 0.27 ns pole cross the middle of a step at 0.44 + 0.27 ln 2 ns.
    # a window from there still holds tau exp(-ln 2) / T = 1.35 % of the previous code and
    # tau (ln 2 - 1/2) / T = 0.52 % of the next; windows from the clock edge hold 7.1 % of
    # the previous code
    codes = tran.fft_codes()
    dead, tau = 0.44e-9, 0.27e-9
    time, value = one_pole(codes, dead, tau)
    delay = post.window_delay(time, value)
    assert delay == pytest.approx(dead + tau * math.log(2), abs=2e-12)
    design = np.column_stack([np.roll(codes, 1), codes, np.roll(codes, -1)]) * FULL / 255
    shares = {}
    for name, shift in (("shifted", delay), ("unshifted", 0.0)):
        samples = post.record_samples(time, value, shift)
        shares[name], *_ = np.linalg.lstsq(design, samples, rcond=None)
    previous, own, following = shares["shifted"]
    assert previous == pytest.approx(tau * 0.5 / PERIOD, abs=0.001)
    assert following == pytest.approx(tau * (math.log(2) - 0.5) / PERIOD, abs=0.001)
    assert own == pytest.approx(1 - previous - following, abs=0.001)
    assert shares["unshifted"][0] == pytest.approx((dead + tau) / PERIOD, abs=0.002)


@pytest.mark.parametrize("delay, refused", [(0.99, False), (1.01, True)])
def test_delay_past_one_period_is_refused(tmp_path, monkeypatch, capsys, delay, refused):
    fft_files(tmp_path, *staircase(tran.fft_codes(), delay=delay * PERIOD, edge=1e-15))
    status, _, err = run(tmp_path, "fft", monkeypatch, capsys)
    assert (status == 1 and "one clock period" in err) == refused


def test_output_that_moves_before_the_clock_is_refused(tmp_path, monkeypatch, capsys):
    fft_files(tmp_path, *staircase(tran.fft_codes(), delay=-0.1 * PERIOD))
    status, _, err = run(tmp_path, "fft", monkeypatch, capsys)
    assert status == 1 and "outside 0 to one clock period" in err


def test_output_without_the_full_scale_step_is_refused(tmp_path, monkeypatch, capsys):
    time, value = staircase(tran.fft_codes())
    value = np.where(time <= tran.delay_clock() + 1e-8 + 1e-12, 0.0, value)
    fft_files(tmp_path, time, value)
    status, _, err = run(tmp_path, "fft", monkeypatch, capsys)
    assert status == 1 and "does not rise within one clock period" in err


def test_transient_that_ends_at_the_last_edge_is_refused(tmp_path, monkeypatch, capsys):
    # the last shifted window ends past a transient that stops at the last falling edge
    time, value = staircase(tran.fft_codes(), delay=0.07 * PERIOD)
    keep = time <= falling_edge(len(played(tran.fft_codes())), FS)
    fft_files(tmp_path, time[keep], value[keep])
    status, _, err = run(tmp_path, "fft", monkeypatch, capsys)
    assert status == 1 and "outside the waveform" in err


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


def ripple_wave(tones, delay=0.0):
    """A staircase of the codes with tones added: (bin, dBFS) pairs, each in phase with the
    first window of the record."""
    codes = tran.fft_codes()
    time, value = staircase(codes, delay=delay, edge=1e-12)
    fine = finer(time, 40001)
    stepped = np.interp(fine, time, value)
    start = tran.record_windows(delay=delay)[0][0]
    for bin_, level_dbfs in tones:
        amplitude = FULL / 2 * 10 ** (level_dbfs / 20)
        stepped += amplitude * np.sin(2 * np.pi * tran.ripple_frequency(bin_=bin_)
                                      * (fine - start))
    return fine, stepped


def averaged(level_dbfs, bin_):
    # the per-period average scales a tone by sin(pi f / fs) / (pi f / fs): -0.18 dB in bin 29
    x = math.pi * bin_ / 256
    return level_dbfs + 20 * math.log10(math.sin(x) / x)


def test_ripple_bins_are_the_ripple_and_its_products_with_the_tone():
    assert tran.ripple_bins() == [3, 16, 29, 42, 55]


def test_ripple_spur_by_hand(tmp_path, monkeypatch, capsys):
    fft_files(tmp_path, *ripple_wave([(29, -70.0)]), bench="ripple")
    status, figures, _ = run(tmp_path, "ripple", monkeypatch, capsys)
    assert status == 0
    assert figures["spur_dbfs"] == pytest.approx(averaged(-70, 29), abs=0.1)
    assert figures["spur_bin"] == 29
    assert figures["gain_mv"] == pytest.approx(FULL / 255 * 1e3, rel=1e-3)
    assert figures["harmonic_dbfs"] < -100
    assert set(figures) == {"spur_dbfs", "spur_bin", "harmonic_dbfs", "harmonic_bin",
                            "gain_mv", "window_delay_ns"}


@pytest.mark.parametrize("bins", [(16, 42), (42, 16), (3, 55), (55, 3)])
def test_ripple_spur_takes_the_greater_sideband(tmp_path, monkeypatch, capsys, bins):
    high, low = bins
    fft_files(tmp_path, *ripple_wave([(high, -68.0), (low, -72.0)], delay=0.7e-9),
              bench="ripple")
    _, figures, _ = run(tmp_path, "ripple", monkeypatch, capsys)
    assert figures["spur_bin"] == high
    assert figures["spur_dbfs"] == pytest.approx(averaged(-68, high), abs=0.1)
    assert figures["window_delay_ns"] == pytest.approx(0.7005, abs=1e-4)


def test_ripple_spur_reads_only_its_bins(tmp_path, monkeypatch, capsys):
    # the same tone in bin 31, which is none of 3, 16, 29, 42 and 55, leaves them with their
    # rounding only
    fft_files(tmp_path, *ripple_wave([(31, -70.0)]), bench="ripple")
    _, figures, _ = run(tmp_path, "ripple", monkeypatch, capsys)
    assert figures["spur_dbfs"] < -100


def test_a_harmonic_never_reads_as_the_ripple_spur(tmp_path, monkeypatch, capsys):
    # an ideal record with a third harmonic at -57 dBc and no ripple: the spur stays at its
    # rounding, and the harmonic is printed as its own figure, in bin 39
    fft_files(tmp_path, *ripple_wave([(39, -57.0)]), bench="ripple")
    _, figures, _ = run(tmp_path, "ripple", monkeypatch, capsys)
    assert figures["spur_dbfs"] < -100
    assert figures["harmonic_bin"] == 39
    assert figures["harmonic_dbfs"] == pytest.approx(averaged(-57, 39), abs=0.1)


@pytest.mark.parametrize("bins", [(39, 65), (65, 39)])
def test_greatest_harmonic_in_either_order(tmp_path, monkeypatch, capsys, bins):
    high, low = bins
    fft_files(tmp_path, *ripple_wave([(high, -60.0), (low, -66.0)]), bench="ripple")
    _, figures, _ = run(tmp_path, "ripple", monkeypatch, capsys)
    assert figures["harmonic_bin"] == high
    assert figures["harmonic_dbfs"] == pytest.approx(averaged(-60, high), abs=0.1)


def test_fft_prints_the_residual_in_the_ripple_bins(tmp_path, monkeypatch, capsys):
    fft_files(tmp_path, *ripple_wave([(42, -75.0), (26, -65.0)]))
    _, figures, _ = run(tmp_path, "fft", monkeypatch, capsys)
    assert figures["residual_spur_bin"] == 42
    assert figures["residual_spur_dbfs"] == pytest.approx(averaged(-75, 42), abs=0.1)
    assert figures["residual_harmonic_bin"] == 26
    assert figures["residual_harmonic_dbfs"] == pytest.approx(averaged(-65, 26), abs=0.1)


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
    # the full-scale step, then a tone in bin 40 in place of the record
    time, value = staircase(tran.fft_codes())
    fine = finer(time, 20001)
    value = np.interp(fine, time, value)
    record = fine > tran.delay_clock() + 1.1e-8
    value[record] = 0.01 * np.sin(2 * np.pi * 40 / 256 * FS * fine[record])
    fft_files(tmp_path, fine, value)
    status, _, err = run(tmp_path, "fft", monkeypatch, capsys)
    assert status == 1 and "not the largest" in err
