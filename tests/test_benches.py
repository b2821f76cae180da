import re
import numpy as np
import pytest

from padweave import benches, metrics, segments, spice
from padweave.benches.__main__ import main
from padweave.metrics import HarmonicFolding

FS = 100e6
PERIOD = 1 / FS
VDD = 1.8


def sources(text):
    """Breakpoints of every PWL source in the text, with {vdd} read as VDD."""
    joined = re.sub(r"\n\+ ", " ", text)
    found = {}
    for name, node, body in re.findall(r"^(V\S+) (\S+) 0 pwl\(([^)]*)\)", joined, re.M):
        words = body.replace("{vdd}", str(VDD)).split()
        points = np.array(words, dtype=float).reshape(-1, 2)
        found[node] = points
    return found


def level(points, time):
    return np.interp(time, points[:, 0], points[:, 1])


def decode(found, time, bits=8):
    return sum((level(found[f"D{bit}"], time) > VDD / 2) << bit for bit in range(bits))


# code sequence

def test_sine_codes_span_the_full_scale():
    codes = benches.sine_codes(13, 256)
    assert codes.dtype.kind == "i"
    assert (codes.min(), codes.max()) == (0, 255)
    assert codes[0] == 128
    assert codes.mean() == pytest.approx(127.5, abs=0.05)


def test_sine_codes_hold_one_tone():
    codes = benches.sine_codes(13, 256)
    power = metrics.spectrum(metrics.remove_dc(codes), 13)
    assert int(np.argmax(power)) == 13
    assert power[13] == pytest.approx(127.5**2 / 2, rel=1e-3)


# refusals, all before any text is written

@pytest.mark.parametrize("m, n, error, reason", [
    (13, 200, ValueError, "not a power of two"),
    (12, 256, HarmonicFolding, "is even"),
    (16, 256, HarmonicFolding, "share the factor 16"),
    (15, 240, ValueError, "share the factor 15"),
    (128, 256, HarmonicFolding, "not between 0 and n / 2"),
    (129, 256, ValueError, "not between 0 and n / 2"),
])
def test_generator_refuses_a_pair(m, n, error, reason):
    with pytest.raises(error, match=reason):
        benches.sine_bench(m, n, FS)
    with pytest.raises(error, match=reason):
        benches.sine_codes(m, n)


def test_widths_at_the_edges():
    one = benches.sine_codes(13, 256, 1)
    assert (one.min(), one.max(), one[0]) == (0, 1, 1)
    sixteen = benches.sine_codes(13, 256, 16)
    assert (sixteen.min(), sixteen.max()) == (0, 65535)
    for bits in (0, 17):
        with pytest.raises(ValueError, match="between 1 and 16"):
            benches.sine_codes(13, 256, bits)


def test_generator_accepts_the_edges_of_the_rule():
    assert benches.sine_codes(127, 256).size == 256
    assert benches.sine_codes(7, 16).size == 16


def test_maximum_step_just_past_a_twentieth_of_the_period_is_refused():
    limit = 1 / (20 * FS)
    assert benches.tran_card(256, FS, limit).endswith(f" 0 {limit:.10g}")
    with pytest.raises(ValueError, match="past 1 / \\(20 fs\\)"):
        benches.tran_card(256, FS, limit * 1.001)
    with pytest.raises(ValueError, match="past 1 / \\(20 fs\\)"):
        benches.sine_bench(13, 256, FS, step=limit * 1.001)


@pytest.mark.parametrize("step", [0, -1e-12, float("nan"), "20p"])
def test_bad_step_is_refused(step):
    with pytest.raises(ValueError, match="step must be"):
        benches.tran_card(256, FS, step)


def test_tran_card_covers_every_sample():
    assert benches.tran_card(260, FS) == ".tran 5e-10 2.61e-06 0 5e-10"
    assert benches.tran_card(10, FS, 20e-12) == ".tran 2e-11 1.1e-07 0 2e-11"


@pytest.mark.parametrize("warmup", [-1, 257, 2.0])
def test_bad_warmup_is_refused(warmup):
    with pytest.raises(ValueError, match="warmup"):
        benches.sine_bench(13, 256, FS, warmup)


@pytest.mark.parametrize("codes", [[], np.array([], dtype=int), [256], [-1], [1.5], [[1, 2]],
                                   [0, 256], [256, 0], [-1, 5], [5, -1]])
def test_stimulus_refuses_bad_codes(codes):
    with pytest.raises(ValueError, match="codes"):
        benches.stimulus(codes, FS)


def test_single_code_and_a_constant_bit():
    found = sources("\n".join(benches.stimulus([5], FS)))
    assert found["D0"].tolist() == [[0.0, VDD]] and found["D1"].tolist() == [[0.0, 0.0]]
    found = sources("\n".join(benches.stimulus([3, 5, 7], FS)))
    assert found["D7"].tolist() == [[0.0, 0.0]]


def test_warmup_of_a_whole_record_is_accepted():
    text = benches.sine_bench(13, 256, FS, warmup=256)
    assert text.rstrip().endswith(".tran 5e-10 5.13e-06 0 5e-10")


def test_fastest_rate_leaves_room_for_the_data_edge():
    fastest = benches.fastest_rate()
    assert fastest == pytest.approx(0.5 / 300e-12, rel=1e-12, abs=0)
    for node, points in sources("\n".join(benches.stimulus([0, 255, 0, 255], fastest))).items():
        assert points[0, 0] == 0, node
        assert np.all(np.diff(points[:, 0]) > 0), node
    with pytest.raises(ValueError, match="no room for the data edge"):
        benches.stimulus([0, 255], fastest * 1.001)
    with pytest.raises(ValueError, match="no room for the data edge"):
        benches.sine_bench(13, 256, fastest * 1.001)


def test_breakpoints_start_at_zero_and_rise():
    for node, points in sources(benches.sine_bench(13, 256, FS)).items():
        assert points[0, 0] == 0, node
        assert np.all(np.diff(points[:, 0]) > 0), node


@pytest.mark.parametrize("left_out", ["--m", "--n", "--fs", "--out"])
def test_command_without_an_option_is_a_usage_error(tmp_path, left_out):
    options = {"--m": "13", "--n": "256", "--fs": "100e6", "--out": str(tmp_path / "s.spice")}
    argv = ["sine"] + [word for key, value in options.items() if key != left_out
                       for word in (key, value)]
    with pytest.raises(SystemExit) as caught:
        main(argv)
    assert caught.value.code == 2
    assert not (tmp_path / "s.spice").exists()


def test_command_makes_its_folder_and_starts_without_warmup(tmp_path):
    out = tmp_path / "new" / "deeper" / "stimulus.spice"
    assert main(["sine", "--m", "13", "--n", "256", "--fs", "100e6", "--out", str(out)]) == 0
    assert out.read_text().rstrip().endswith(".tran 5e-10 2.57e-06 0 5e-10")


def test_command_writes_nothing_for_a_refused_pair(tmp_path, capsys):
    out = tmp_path / "stimulus.spice"
    assert main(["sine", "--m", "16", "--n", "256", "--fs", "100e6", "--out", str(out)]) == 2
    assert not out.exists()
    assert "share the factor 16" in capsys.readouterr().err


def test_command_writes_the_bench(tmp_path):
    out = tmp_path / "stimulus.spice"
    assert main(["sine", "--m", "13", "--n", "256", "--fs", "100e6", "--warmup", "4",
                         "--out", str(out)]) == 0
    text = out.read_text()
    assert text.startswith("* written by python3 -m padweave.benches sine")
    assert text.rstrip().endswith(".tran 5e-10 2.61e-06 0 5e-10")


# timing

def test_each_sample_latches_its_own_code():
    codes = benches.sine_codes(13, 256)
    found = sources(benches.sine_bench(13, 256, FS, warmup=4))
    sequence = np.concatenate([codes[-4:], codes])
    for sample, code in enumerate(sequence):
        edge = benches.falling_edge(sample, FS)
        # the clock is high before the falling edge and low after it
        assert level(found["CLK"], edge - 0.2 * PERIOD) == VDD
        assert level(found["CLK"], edge + 0.2 * PERIOD) == 0
        # data stays put from its launch until after the next rising edge
        for offset in (-0.45, 0, 0.45):
            assert decode(found, edge + offset * PERIOD) == code, (sample, offset)


def test_data_is_launched_200_ps_after_the_rising_edge():
    found = sources("\n".join(benches.stimulus([0, 255, 0], FS)))
    rising = benches.falling_edge(1, FS) - PERIOD / 2
    clock = found["CLK"]
    assert level(clock, rising) == pytest.approx(VDD / 2)
    assert level(clock, rising - 50e-12) == pytest.approx(0, abs=1e-9)
    assert level(clock, rising + 50e-12) == pytest.approx(VDD)
    for bit in range(8):
        data = found[f"D{bit}"]
        assert level(data, rising + 200e-12) == pytest.approx(VDD / 2)
        assert level(data, rising + 150e-12) == pytest.approx(0, abs=1e-9)
        assert level(data, rising + 250e-12) == pytest.approx(VDD)


def test_clock_has_half_duty_and_ends_on_a_falling_edge():
    found = sources("\n".join(benches.stimulus([3, 5, 7], FS)))
    clock = found["CLK"]
    # low for half of every period, the half period before the first rising edge included
    time = np.linspace(0, 4 * PERIOD, 40001)
    assert np.mean(level(clock, time) > VDD / 2) == pytest.approx(0.5, abs=1e-3)
    assert level(clock, 0.25 * PERIOD) == 0 and level(clock, 0.75 * PERIOD) == VDD
    assert clock[-1, 0] == pytest.approx(benches.stop_time(3, FS) + 50e-12)


@pytest.mark.live
def test_ngspice_reads_the_stimulus(tmp_path):
    loads = "\n".join(f"R{bit} D{bit} 0 1meg" for bit in range(8))
    columns = " ".join(f"v(d{bit})" for bit in range(8))
    deck = f"""stimulus read back
.param vdd={VDD}
{loads}
RCLK CLK 0 1meg
{benches.sine_bench(13, 256, FS, warmup=2)}
.control
run
set wr_singlescale
set wr_vecnames
wrdata levels.txt v(clk) {columns}
.endc
.end
"""
    table = spice.run(tmp_path / "run", deck, "levels.txt")
    time = np.asarray(table["time"])
    codes = benches.sine_codes(13, 256)
    codes = np.concatenate([codes[-2:], codes])
    assert time[-1] == pytest.approx(benches.stop_time(codes.size, FS))
    for sample, code in enumerate(codes):
        middle = benches.falling_edge(sample, FS) + PERIOD / 2
        bits = [np.interp(middle, time, table[f"v(d{bit})"]) > VDD / 2 for bit in range(8)]
        assert sum(bit << index for index, bit in enumerate(bits)) == code, sample


def test_ideal_bench_record_leaves_room_under_the_rows():
    # the 256-point record of the fft bench, quantised but otherwise ideal
    record = metrics.remove_dc(benches.sine_codes(13, 256))
    assert metrics.sfdr(record, 13) == pytest.approx(58.88, abs=0.01)
    assert metrics.enob(record, 13) == pytest.approx(7.905, abs=0.001)


# DC benches

def decoded(text, count, columns=""):
    """Codes that the bit sources of a DC bench give at each index, evaluated in ngspice."""
    columns = " ".join(f"v(d{bit})" for bit in range(8)) + columns
    deck = f"""code sources read back
.param vdd={VDD}
{chr(10).join(line for line in text.splitlines() if line.startswith(("v", "b", "+")))}
.control
set wr_singlescale
set wr_vecnames
dc vindex 0 {count - 1} 1
wrdata bits.txt v(code) {columns}
.endc
.end
"""
    return deck


def sweep_points(codes):
    return [codes[0], *codes, codes[-1]]


@pytest.mark.parametrize("name, codes", [("static", list(range(256))),
                                         ("mc", segments.mc_codes()),
                                         ("psrr", [128, 255])])
@pytest.mark.live
def test_ngspice_reads_the_code_sources(tmp_path, name, codes):
    text = benches.BENCHES[name]()
    sweep = name != "psrr"
    points = sweep_points(codes) if sweep else codes
    tests = " v(testoutp) v(testoutn)" if sweep else ""
    table = spice.run(tmp_path / "run", decoded(text, len(points), tests), "bits.txt")
    assert np.allclose(table["v(code)"], points)
    for row, code in enumerate(points):
        levels = [table[f"v(d{bit})"][row] for bit in range(8)]
        assert all(level in (0.0, pytest.approx(VDD)) for level in levels), (code, levels)
        assert sum((level > VDD / 2) << bit for bit, level in enumerate(levels)) == code
    if sweep:
        # the test current at the second and the last point only
        expected = np.zeros((2, len(points)))
        expected[0, 1] = expected[1, -1] = benches.TEST_CURRENT
        assert np.array_equal([table["v(testoutp)"], table["v(testoutn)"]], expected)


def index_map(text):
    """Index and code pairs of the pwl code source."""
    joined = re.sub(r"\n\+ ", " ", text)
    body = re.search(r"^bcode code 0 v = pwl\(v\(index\),([^)]*)\)", joined, re.M).group(1)
    return np.array(body.split(","), dtype=float).reshape(-1, 2)


def test_load_sources_at_the_repeated_codes():
    # each threshold lies half way between a load point and the code point next to it
    for name, count in [("static", 256), ("mc", len(segments.mc_codes()))]:
        lines = benches.BENCHES[name]().splitlines()
        assert "btestoutp testoutp 0 v = 0.001*(v(index) > 0.5)*(v(index) < 1.5)" in lines
        assert f"btestoutn testoutn 0 v = 0.001*(v(index) > {count + 0.5:g})" in lines
        assert "gtestoutp 0 outp testoutp 0 1" in lines
        assert "gtestoutn 0 outn testoutn 0 1" in lines


@pytest.mark.parametrize("name, codes", [("static", list(range(256))),
                                         ("mc", segments.mc_codes())])
def test_sweep_repeats_its_end_codes_for_the_loads(name, codes):
    text = benches.BENCHES[name]()
    pairs = index_map(text)
    assert pairs[:, 0].tolist() == list(range(len(codes) + 2))
    assert pairs[:, 1].tolist() == sweep_points(codes)
    lines = text.splitlines()
    assert f"dc vindex 0 {len(codes) + 1} 1" in lines
    assert (f"wrdata {name}_codes.txt v(code) v(outp) v(outn) i(vdda) v(testoutp) v(testoutn)"
            in lines)
    assert not any(line.startswith(("dc itest", "alter")) for line in lines)


def test_psrr_bench_lines():
    lines = benches.psrr_bench().splitlines()
    assert "alter @vdda[acmag] = 1" in lines
    assert lines.count("ac lin 1 1e+06 1e+06") == 2
    assert "print psrr_db" in lines and "print psrr_fs_db" in lines


@pytest.mark.parametrize("codes", [[], [0, 0, 1], [3, 2], [0, 256], [-1, 4], [0, 1.5],
                                   [0, True]])
def test_code_sources_refuse_bad_codes(codes):
    with pytest.raises(ValueError):
        benches.code_sources(codes)


@pytest.mark.parametrize("codes", [[1, 2, 255], [0, 2, 254]])
def test_sweep_must_span_the_full_scale(codes):
    with pytest.raises(ValueError, match="full scale"):
        benches.sweep_bench("static", codes)


@pytest.mark.parametrize("codes, frequency", [([128], 1e6), ([1, 2, 3], 1e6), ([128, 255], 0),
                                              ([128, 255], -1e6)])
def test_psrr_bench_refuses(codes, frequency):
    with pytest.raises(ValueError):
        benches.psrr_bench(codes, frequency)


@pytest.mark.parametrize("name", ["static", "mc", "psrr"])
def test_command_writes_a_dc_bench(tmp_path, name):
    out = tmp_path / f"{name}.spice"
    assert main([name, "--out", str(out)]) == 0
    assert out.read_text() == benches.BENCHES[name]()
