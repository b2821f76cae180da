import math
import re

import numpy as np
import pytest

from padweave import benches, metrics, waveform
from padweave.benches import nets, tran
from padweave.benches.__main__ import main
from test_benches import decode, sources


def tran_line(text):
    lines = [line for line in text.splitlines() if line.startswith(".tran")]
    assert len(lines) == 1
    return [float(word) for word in lines[0].split()[1:]]


# fft

def test_fft_bench_runs_the_step_the_record_and_one_more_period():
    step, stop, start, limit = tran_line(tran.fft_bench())
    assert step == limit == pytest.approx(1 / (20 * 100e6))
    assert start == 0
    # two samples of the full-scale step, two of warm-up, 256 of the record, the falling edge
    # at (k + 1) / fs that ends the last, and one period after it
    assert stop == pytest.approx((2 + tran.WARMUP + tran.N + 1 + 1) / 100e6)


def test_fft_bench_plays_the_step_then_the_record_and_holds_the_last_code():
    text = tran.fft_bench()
    found = sources(text)
    codes = np.concatenate([tran.DELAY_STEP, tran.fft_codes()[-tran.WARMUP:], tran.fft_codes()])
    middles = [benches.falling_edge(k, tran.FS) + 0.5 / tran.FS for k in range(codes.size)]
    assert np.array_equal(decode(found, np.array(middles)), codes)
    # nothing changes after the last falling edge, one period before the stop
    stop = tran_line(text)[1]
    last = max(points[-1, 0] for points in found.values())
    assert last < stop - 0.9 / tran.FS
    assert decode(found, np.array([stop])) == codes[-1]


def test_fft_bench_writes_both_outputs():
    text = tran.fft_bench()
    assert "save v(outp) v(outn)" in text
    assert "wrdata fft_out.txt v(outp) v(outn)" in text
    assert text.index("run") > text.index("save v(outp)")


def test_record_windows_start_at_the_falling_edge_after_the_warmup():
    starts, stops = tran.record_windows()
    assert len(starts) == len(stops) == 256
    # CLK falls at (k + 1) / fs, and the step and the warmup take the first four samples
    assert starts[0] == pytest.approx(50e-9)
    assert stops[-1] == pytest.approx(2.61e-6)
    assert np.allclose(stops - starts, 10e-9)
    assert np.allclose(starts[1:], stops[:-1])


def test_record_windows_shift_by_the_delay():
    starts, stops = tran.record_windows(delay=0.7e-9)
    assert starts[0] == pytest.approx(50.7e-9)
    assert stops[-1] == pytest.approx(2.6107e-6)


def test_delay_step_is_passed_at_the_second_falling_edge():
    # code 0 from the operating point, full scale passed at the edge at 20 ns
    assert tran.delay_clock() == pytest.approx(20e-9)
    assert tran.DELAY_STEP == (0, 255)


def test_fft_codes_are_the_generators():
    assert np.array_equal(tran.fft_codes(), benches.sine_codes(13, 256))


@pytest.mark.parametrize("m, n", [(16, 256), (13, 250)])
def test_fft_bench_refuses_what_coherent_refuses(m, n):
    with pytest.raises(ValueError):
        tran.fft_bench(m, n)


# ripple

def test_ripple_source_is_in_bin_29():
    text = tran.ripple_bench()
    source = [line for line in text.splitlines() if line.startswith("VVDDD")]
    assert source == ["VVDDD VDDD 0 dc {vdd} sin({vdd} 0.05 11328125 0 0 0)"]
    assert tran.ripple_frequency() == pytest.approx(29 / 256 * 100e6)
    assert "wrdata ripple_out.txt v(outp) v(outn)" in text
    # the source stands before the control block, which ngspice would not read as a device
    assert text.index("VVDDD") < text.index(".control")


@pytest.mark.parametrize("bin_", [13, 26, 39, 0, 128, -1])
def test_ripple_refuses_the_tone_its_harmonics_and_the_edges(bin_):
    with pytest.raises(ValueError):
        tran.ripple_bench(bin_=bin_)


@pytest.mark.parametrize("bin_", [1, 127])
def test_ripple_takes_the_first_and_last_inner_bins(bin_):
    assert tran.ripple_frequency(bin_=bin_) == pytest.approx(bin_ / 256 * 100e6)


@pytest.mark.parametrize("m, n, bin_, clash", [(3, 64, 24, "21"), (3, 64, 9, "9")])
def test_ripple_bins_refuse_a_product_on_a_harmonic(m, n, bin_, clash):
    # 24 - 3 = 21 is the seventh harmonic of bin 3; 9 is the third
    with pytest.raises(ValueError, match=f"bin {clash} on a harmonic"):
        tran.ripple_bins(m, n, bin_)


def test_ripple_bins_fold_into_the_first_zone():
    # 120 + 26 = 146 folds to 110 in a record of 256
    assert tran.ripple_bins(13, 256, 120) == [94, 107, 110, 120, 123]


@pytest.mark.parametrize("amplitude", [0, -0.05, float("nan")])
def test_ripple_refuses_an_amplitude_that_is_not_positive(amplitude):
    with pytest.raises(ValueError):
        tran.ripple_bench(amplitude=amplitude)


# settle

def test_settle_holds_each_code_20_ns():
    assert list(tran.settle_sequence()) == [0, 0, 255, 255, 0, 0]
    assert tran.settle_steps() == [(pytest.approx(30e-9), pytest.approx(50e-9), True),
                                   (pytest.approx(50e-9), pytest.approx(70e-9), False)]


def test_settle_bench_takes_20_ps_steps_to_the_end_of_the_last_hold():
    step, stop, _, limit = tran_line(tran.settle_bench())
    assert step == limit == pytest.approx(20e-12)
    assert stop == pytest.approx(70e-9)


def test_settle_bench_writes_every_channel():
    text = tran.settle_bench()
    written = [line for line in text.splitlines() if line.startswith("wrdata")][0].split()[2:]
    assert written == tran.settle_columns()
    assert len(written) == 4 + 3 * 19
    saved = " ".join(line[5:] for line in text.splitlines() if line.startswith("save "))
    assert saved.split() == written
    assert written[:4] == ["v(clk)", "v(vddd)", "v(outp)", "v(outn)"]
    assert "v(xdac.gpm15)" in written and "v(xdac.cl3)" in written
    assert not any("@" in vector for vector in written)


def test_settle_channels_are_the_switch_row():
    assert [name for name, _ in tran.CHANNELS] == [f"M{k}" for k in range(1, 16)] + \
        ["L3", "L2", "L1", "L0"]
    assert sum(units for _, units in tran.CHANNELS) == 255
    assert list(nets.CHANNELS) == [name for name, _ in tran.CHANNELS]


def test_settle_bench_checks_its_deck(monkeypatch):
    monkeypatch.setattr(tran, "settle_columns", lambda: ["v(clk)", "v(xdac.qm1)"])
    with pytest.raises(ValueError, match="v\\(xdac.qm1\\) is not in the list"):
        tran.settle_bench()


@pytest.mark.parametrize("changes", [{"codes": (0, 0, 255)}, {"hold": 0}, {"codes": (0,)},
                                     {"codes": (0, 256)}, {"codes": (-1, 255)}],
                         ids=["repeated code", "no hold", "one code", "past full scale",
                              "below zero"])
def test_settle_refuses(changes):
    with pytest.raises(ValueError):
        tran.settle_bench(**changes)


def test_settle_step_past_the_limit_is_refused():
    with pytest.raises(ValueError):
        tran.settle_bench(step=1 / (20 * 100e6) * 1.001)


# command line

@pytest.mark.parametrize("kind", ["fft", "ripple", "settle"])
def test_command_line_writes_the_same_text(tmp_path, kind):
    out = tmp_path / f"{kind}.spice"
    assert main([kind, "--out", str(out)]) == 0
    assert out.read_text() == tran.BENCHES[kind]()


# per-period average

TIME = np.linspace(0, 10, 11)


def test_window_mean_of_a_ramp_is_its_midpoint():
    means = waveform.window_means(TIME, 2 * TIME, [0.5, 2.25], [1.5, 7.75])
    assert means == pytest.approx([2.0, 10.0])


def test_window_mean_is_exact_between_points():
    # a triangle whose peak lies between the window ends; integral by hand
    time = np.array([0.0, 1.0, 2.0])
    value = np.array([0.0, 1.0, 0.0])
    assert waveform.window_means(time, value, [0.5], [1.5])[0] == pytest.approx(0.75)


def test_window_mean_of_a_step_weights_both_levels():
    time = np.array([0.0, 3.0, 3.0 + 1e-9, 10.0])
    value = np.array([1.0, 1.0, 4.0, 4.0])
    assert waveform.window_means(time, value, [2.0], [6.0])[0] == pytest.approx(3.25, rel=1e-8)


@pytest.mark.parametrize("starts, stops", [
    ([0.0], [10.0 + 1e-9]), ([-1e-9], [5.0]), ([5.0], [5.0]), ([6.0], [5.0]),
    ([1.0, 2.0], [3.0]), ([], []), ([float("nan")], [1.0])],
    ids=["past the end", "before the start", "empty window", "falling window",
         "unmatched", "no windows", "nan"])
def test_window_mean_refuses(starts, stops):
    with pytest.raises(ValueError):
        waveform.window_means(TIME, TIME, starts, stops)


def test_window_mean_takes_the_whole_waveform():
    assert waveform.window_means(TIME, TIME, [0.0], [10.0])[0] == pytest.approx(5.0)


# settling time

TAU = 0.3e-9
DELAY = 0.5e-9
STEP_TIME = np.arange(0, 20e-9, 2e-12)


def exponential(tau=TAU, delay=DELAY, full=0.8):
    after = np.clip(STEP_TIME - delay, 0, None)
    return full * (1 - np.exp(-after / tau))


def test_settling_of_one_pole_by_hand():
    # error full * exp(-(t - delay) / tau) reaches half an LSB of 255 at delay + tau ln(510)
    full = 0.8
    band = tran.settle_band(0.0, full)
    assert band == pytest.approx(full / 510)
    found = waveform.settling_time(STEP_TIME, exponential(), 0.0, STEP_TIME[-1], full, band)
    assert found == pytest.approx(DELAY + TAU * math.log(510), rel=1e-3)


@pytest.mark.parametrize("factor, settled", [(0.99, True), (1.01, False)])
def test_settling_band_edge_at_the_end(factor, settled):
    value = np.full(STEP_TIME.size, 1.0 + factor * 0.01)
    value[:100] = 0.0
    if settled:
        found = waveform.settling_time(STEP_TIME, value, 0.0, STEP_TIME[-1], 1.0, 0.01)
        assert found == pytest.approx(STEP_TIME[100], abs=2e-12)
    else:
        with pytest.raises(ValueError, match="not within"):
            waveform.settling_time(STEP_TIME, value, 0.0, STEP_TIME[-1], 1.0, 0.01)


def test_settling_counts_the_last_exit():
    value = np.ones(STEP_TIME.size)
    value[:100] = 0.0
    value[3000] = 1.5
    found = waveform.settling_time(STEP_TIME, value, 0.0, STEP_TIME[-1], 1.0, 0.01)
    assert found == pytest.approx(STEP_TIME[3001], abs=2e-12)


def test_settling_inside_the_band_from_the_start_is_zero():
    value = np.ones(STEP_TIME.size)
    assert waveform.settling_time(STEP_TIME, value, 1e-9, 10e-9, 1.0, 0.01) == 0.0


@pytest.mark.parametrize("start, stop, band", [
    (0.0, 30e-9, 0.01), (-1e-9, 10e-9, 0.01), (5e-9, 5e-9, 0.01), (0.0, 10e-9, 0.0),
    (0.0, 10e-9, float("nan"))])
def test_settling_refuses(start, stop, band):
    with pytest.raises(ValueError):
        waveform.settling_time(STEP_TIME, exponential(), start, stop, 0.8, band)


@pytest.mark.parametrize("low, high", [(0.3, 0.3), (0.0, float("nan"))])
def test_settle_band_refuses_no_step(low, high):
    with pytest.raises(ValueError):
        tran.settle_band(low, high)


def test_settle_band_in_either_order():
    assert tran.settle_band(0.8, 0.0) == tran.settle_band(0.0, 0.8)


def test_metrics_step_limit_is_the_fft_bench_step():
    assert tran_line(tran.fft_bench())[0] == metrics.max_step(tran.FS)


def test_bench_header_names_the_record_start():
    text = tran.fft_bench()
    start = float(re.search(r"the record starts at (\S+) s", text).group(1))
    assert start == pytest.approx(tran.record_windows()[0][0])
