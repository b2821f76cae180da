import re

import pytest

from padweave import gradient, segments
from padweave.layout.source_array import CORE
from padweave.metrics import Peak

WIDTH, HEIGHT = 5.6, 4.585


def exchange(core, line_a, line_b, start, stop):
    """The map with columns start to stop - 1 of two lines (counted from the top) exchanged."""
    lines = list(core)
    a, b = lines[line_a], lines[line_b]
    lines[line_a] = a[:start] + b[start:stop] + a[stop:]
    lines[line_b] = b[:start] + a[start:stop] + b[stop:]
    return tuple(lines)


def map_centroids():
    return gradient.centroids(gradient.unit_centres(gradient.places()))


# centroids

def test_unit_pitch():
    assert gradient.unit_pitch() == pytest.approx((WIDTH, HEIGHT), abs=1e-12)


def test_msb_centroids_at_centre():
    found = map_centroids()
    for name in segments.MSB_SOURCES:
        assert abs(found[name][0]) < 1e-9 and abs(found[name][1]) < 1e-9, name


def test_binary_centroids():
    found = map_centroids()
    for name in ("l3", "l2", "l1"):
        assert abs(found[name][0]) < 1e-9 and abs(found[name][1]) < 1e-9, name
    assert found["l0"] == pytest.approx((-WIDTH / 2, -HEIGHT / 2), abs=1e-9)


# hand calculations

def test_l0_under_0_degrees(capsys):
    # half a pitch left of the centre on a core 16 pitches wide
    expected = 1 - 0.01 * 0.5 / 16
    centres = gradient.unit_centres(gradient.places())
    weight = gradient.source_weights(centres, gradient.linear(0))["l0"]
    assert weight == pytest.approx(expected, abs=1e-12)

    assert gradient.main() == 0
    printed = re.search(r"^l0 offset at 0 deg: (\S+)", capsys.readouterr().out, re.M)
    assert float(printed.group(1)) == pytest.approx(expected - 1, abs=1e-9)


def test_row_by_row_at_90_degrees():
    # core row r is centred (r - 7.5) pitches from the middle of 16, so it deviates by
    # (r - 7.5) / 1600, and MSB source k on row k - 1 by (k - 8.5) / 1600. The binary sources
    # on row 15 deviate by 7.5 / 1600.
    # code 128 holds m1 to m8: 128 + 16 x (36 - 68) / 1600 = 127.68 units
    # code 255: 255 + 16 x (120 - 127.5) / 1600 + 15 x 7.5 / 1600 = 254.9953125 units
    # INL(128) = 127.68 x 255 / 254.9953125 - 128 = -0.31765 LSB
    expected = 127.68 * 255 / 254.9953125 - 128
    centres = gradient.unit_centres(gradient.places(gradient.row_by_row()))
    result = gradient.figures(gradient.source_weights(centres, gradient.linear(90)))
    assert result.inl.index == 128
    assert result.inl.sign * result.inl.magnitude == pytest.approx(expected, abs=1e-9)


def test_row_by_row_map():
    places = gradient.places(gradient.row_by_row())
    for index in range(1, 16):
        assert {row for row, _ in places[f"m{index}"]} == {index - 1}
    for name in segments.LSB_SOURCES:
        assert {row for row, _ in places[name]} == {15}


# ratio rule

def test_map_passes_ratio():
    found, passed = gradient.ratio_check(CORE)
    assert passed and found < 0.01


def test_ratio_just_above_a_quarter_fails():
    core = exchange(exchange(CORE, 2, 15, 1, 15), 1, 11, 0, 14)
    found, passed = gradient.ratio_check(core)
    assert 0.25 < found < 0.2525
    assert not passed
    assert gradient.main(core) == 1


def test_ratio_just_below_a_quarter_passes():
    core = exchange(exchange(CORE, 2, 15, 1, 15), 3, 11, 0, 16)
    found, passed = gradient.ratio_check(core)
    assert 0.2475 < found < 0.25
    assert passed
    assert gradient.main(core) == 0


def test_worst_in_both_orders():
    small, large = Peak(0.1, 3, 1), Peak(0.2, 5, -1)
    assert gradient.worst({0: small, 90: large}) == (90, large)
    assert gradient.worst({0: large, 90: small}) == (0, large)


def test_worst_angle_of_row_by_row():
    angle, peak = gradient.linear_worst(gradient.row_by_row())
    assert angle == 90 and peak.index == 128


def test_order_changes_only_the_quadratic_figures():
    chosen = gradient.study(CORE)
    plain = gradient.study(CORE, gradient.PLAIN_ORDER)
    assert chosen["linear 0 deg"].inl.magnitude == pytest.approx(plain["linear 0 deg"].inl.magnitude)
    assert chosen["quadratic"].inl.magnitude < plain["quadratic"].inl.magnitude


# garbled maps

@pytest.mark.parametrize("core", [
    CORE[:15],
    (CORE[0][:15] + "Z",) + CORE[1:],
    ("B" + CORE[0][1:],) + CORE[1:],
    None,
], ids=["15 rows", "unknown letter", "a source with 15 units", "missing"])
def test_garbled_map(core):
    with pytest.raises(ValueError):
        gradient.places(core)
    assert gradient.main(core) == 1


def test_order_not_a_permutation():
    with pytest.raises(ValueError):
        gradient.places(CORE, "AABCDEFGHIJKLMN")
