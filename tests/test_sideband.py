import math

import numpy as np
import pytest

from padweave import post, sideband, spice
from padweave.benches import falling_edge, tran

FS = tran.FS
BENCH = """** sch_path: fft.sch
xdac D7 D6 D5 D4 D3 D2 D1 D0 CLK IREF OUTP OUTN VDDA 0 VDDD 0 dac8
VDDA VDDA 0 dc {vdd}
VDDD VDDD 0 dc {vdd}
.include build/stimulus/fft.spice
.end
"""


def test_sideband_by_hand():
    # 20 ps of delay modulation on a 5.078 MHz full-scale tone: pi x 5.078e6 x 20e-12 is
    # 3.19e-4 of full scale in each sideband, -69.92 dBFS
    assert sideband.sideband_dbfs(20e-12, 13 / 256 * 100e6) == pytest.approx(-69.92, abs=0.01)


def test_twice_the_modulation_is_6_db_more():
    tone = 13 / 256 * 100e6
    assert sideband.sideband_dbfs(40e-12, tone) - sideband.sideband_dbfs(20e-12, tone) \
        == pytest.approx(6.02, abs=0.01)


@pytest.mark.parametrize("modulation", [0, float("nan")])
def test_no_modulation_is_refused(modulation):
    with pytest.raises(ValueError):
        sideband.sideband_dbfs(modulation, 5e6)


@pytest.mark.parametrize("order", [1, -1])
def test_estimate_takes_half_the_change_of_the_mean_delay(order):
    # a lower VDDD gives the longer delay; the sense of the difference does not change the level
    low, high = (640e-12, 644e-12), (600e-12, 604e-12)
    modulation, level = sideband.estimate(*((low, high)[::order]))
    assert modulation == pytest.approx(order * 20e-12)
    assert level == pytest.approx(sideband.sideband_dbfs(20e-12, 13 / 256 * 100e6))


def test_deck_moves_vddd_and_plays_the_two_steps():
    text = sideband.deck(BENCH, -0.05, spice.CONDITIONS["tt"])
    assert "VDDD VDDD 0 dc {vdd + -0.05}" in text
    assert ".include build/stimulus" not in text
    tran_line = [line for line in text.splitlines() if line.startswith(".tran")]
    assert tran_line == [".tran 2e-11 5e-08 0 2e-11"]
    assert "wrdata out.txt v(outp) v(outn)" in text


def test_deck_plays_a_smaller_step():
    text = sideband.deck(BENCH, 0.05, spice.CONDITIONS["tt"], top=15)
    # D4 to D7 stay low, and D0 to D3 rise with the step and fall with it
    assert "VD7 D7 0 pwl(\n+ 0 0)" in text
    assert "VD3 D3 0 pwl(\n+ 0 0 1.515e-08 0 1.525e-08 {vdd} 2.515e-08 {vdd} 2.525e-08 0)" in text
    assert sideband.codes(15) == (0, 15, 0)


@pytest.mark.parametrize("top", [0, 256, -1])
def test_step_to_no_other_code_is_refused(top):
    with pytest.raises(ValueError):
        sideband.codes(top)


@pytest.mark.parametrize("spoil", ["VDDD VDDD 0 dc {vdd}\n", ".include build/stimulus/fft.spice\n"])
def test_deck_refuses_a_bench_without_its_lines(spoil):
    with pytest.raises(ValueError, match="expected 1"):
        sideband.deck(BENCH.replace(spoil, ""), 0.05, spice.CONDITIONS["tt"])


def test_deck_refuses_a_bench_with_two_supplies():
    with pytest.raises(ValueError, match="holds 2 lines"):
        sideband.deck(BENCH + "VDDD VDDD 0 dc {vdd}\n", 0.05, spice.CONDITIONS["tt"])


def two_steps(rising, falling, full=0.8):
    up, down = falling_edge(1, FS) + rising, falling_edge(2, FS) + falling
    time = np.array([0, up, up + 1e-15, down, down + 1e-15, falling_edge(4, FS)])
    value = np.array([0, 0, full, full, 0, 0]) - full / 2
    return {"time": time, "v(outp)": value / 2, "v(outn)": -value / 2}


def test_edge_delays_of_both_steps():
    rising, falling = sideband.edge_delays(two_steps(620e-12, 650e-12))
    assert rising == pytest.approx(620e-12, abs=1e-15)
    assert falling == pytest.approx(650e-12, abs=1e-15)


def test_edge_delay_past_one_period_is_refused():
    with pytest.raises(ValueError, match="one clock period"):
        sideband.edge_delays(two_steps(620e-12, 10.5e-9))


def test_step_delay_refuses_no_step():
    time = np.array([0, 1e-7])
    with pytest.raises(ValueError, match="does not step"):
        post.step_delay(time, np.array([0.3, 0.3]), falling_edge(1, FS))


def test_step_delay_of_a_falling_step_by_hand():
    # a straight fall from 0.8 V to 0 over 200 ps, starting 500 ps after the edge, crosses
    # 0.4 V at 600 ps
    clock = falling_edge(1, FS)
    time = np.array([0, clock + 500e-12, clock + 700e-12, 1e-7])
    value = np.array([0.8, 0.8, 0.0, 0.0])
    assert post.step_delay(time, value, clock) == pytest.approx(600e-12, abs=1e-16)
    assert math.isclose(post.step_delay(time, -value, clock), 600e-12, abs_tol=1e-16)
