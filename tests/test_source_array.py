from collections import Counter

import pytest

from padweave import segments
from padweave.layout import source_array as array
from padweave.layout.unit_source import plan
from padweave.tech import sky130 as tech

CENTRE = (7.5, 7.5)


def mirrors(row, column):
    return {(row, column), (row, 15 - column), (15 - row, column), (15 - row, 15 - column)}


def quadrant(row, column):
    return (row >= 8, column >= 8)


# the map

def test_map_holds_every_unit_once():
    places = array.placement()
    assert [len(places[name]) for name in array.SWITCH_ROW] == [16] * 15 + [8, 4, 2, 1]
    assert {name: segments.UNITS[name.lower()] for name in array.SWITCH_ROW} == \
        {name: len(spots) for name, spots in places.items()}
    symbols = Counter("".join(array.CORE))
    assert symbols[array.DUMMY] == 1 and sum(symbols.values()) == 256
    assert sorted(array.THERMOMETER_ORDER) == sorted(set("".join(array.CORE)) - set(array.BINARY) - {array.DUMMY})


def test_msb_sources_have_four_mirrored_units_in_each_quadrant():
    places = array.placement()
    for name in array.SWITCH_ROW[:15] + ("L3", "L2"):
        spots = set(places[name])
        assert all(mirrors(*spot) <= spots for spot in spots), name
        counts = Counter(quadrant(*spot) for spot in spots)
        assert set(counts.values()) == {len(spots) // 4} and len(counts) == 4, name


def test_small_binary_sources_sit_at_the_centre():
    places = array.placement()
    first, second = places["L1"]
    assert (first[0] + second[0], first[1] + second[1]) == (15, 15)
    assert first[0] != second[0] and first[1] != second[1]
    (row, column), = places["L0"]
    assert {row, column} <= {7, 8}


def test_every_centroid_of_a_mirrored_source_is_the_centre():
    places = array.placement()
    for name in array.SWITCH_ROW[:15] + ("L3", "L2", "L1"):
        spots = places[name]
        centroid = (sum(row for row, _ in spots) / len(spots), sum(column for _, column in spots) / len(spots))
        assert centroid == CENTRE, name


@pytest.mark.parametrize("change", ["short", "unknown", "missing"])
def test_a_garbled_map_is_refused(change):
    core = list(array.CORE)
    if change == "short":
        core = core[:15]
    elif change == "unknown":
        core[0] = "Z" + core[0][1:]
    else:
        core[0] = core[0][:15]
    with pytest.raises(ValueError):
        array.placement(tuple(core))


# drain lines

def test_each_column_fits_the_unit_tracks():
    tracks = array.drain_tracks(array.placement(), len(plan().tracks))
    busiest = max(Counter(column for _, column in tracks).values())
    assert busiest <= len(plan().tracks)


def test_a_column_with_more_lines_than_tracks_is_refused():
    places = array.placement()
    with pytest.raises(ValueError, match="drain lines"):
        array.drain_tracks(places, 7)
    assert array.drain_tracks(places, 8)


def test_risers_rise_in_switch_row_order_clear_of_the_drain_lines():
    cell = array.source_array()
    unit = cell.info["unit"]
    tracks = cell.info["tracks"]
    risers = [cell.info["risers"][name] for name in array.SWITCH_ROW]
    assert risers == sorted(risers)
    assert all(b - a >= tech.VIA1_SIZE + tech.MET2_SPACE for a, b in zip(risers, risers[1:]))
    lines = {(column + 1) * unit.width + unit.tracks[track] for (_, column), track in tracks.items()}
    assert all(abs(x - line) >= tech.VIA1_SIZE + tech.MET2_SPACE for x in risers for line in lines)


def test_ports_and_units():
    cell = array.source_array()
    assert cell.port_names == ["VDDA", "VSSA", "VBP", "VBC"] + list(array.SWITCH_ROW)
    names = Counter(instance.cell.name.split("_t")[0] for instance in cell.instances)
    assert names == {"unit_source": 255, "unit_source_dummy": 18 * 18 - 255}
    top = cell.bbox.y2
    drains = [port for port in cell.ports if port.name in array.SWITCH_ROW]
    assert all(port.box.y2 == top and port.layer == tech.MET2 for port in drains)
    assert [port.box.x1 for port in drains] == sorted(port.box.x1 for port in drains)


def test_each_live_unit_lands_on_its_channel_line():
    cell = array.source_array()
    unit = cell.info["unit"]
    tracks = cell.info["tracks"]
    owner = {spot: name for name, spots in cell.info["places"].items() for spot in spots}
    met2 = cell.boxes(tech.MET2)
    for instance in cell.instances:
        row, column = instance.y // unit.height - 1, instance.x // unit.width - 1
        name = owner.get((row, column))
        if name is None:
            assert instance.cell.name == "unit_source_dummy"
            continue
        x = instance.x + unit.tracks[tracks[name, column]]
        line = [box for box in met2 if box.x1 == x and box.y1 <= instance.y + unit.drain_strap.y1
                and box.y2 > cell.info["array"].y2]
        assert len(line) == 1, (name, row, column)


def test_units_keep_their_tap_strips():
    cell = array.source_array()
    strips = [box for box in cell.boxes(tech.NTAP) if cell.info["inner"].contains(box)]
    assert len(strips) == 18 * 18
