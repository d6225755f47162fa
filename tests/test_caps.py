import json
import re
from fractions import Fraction

import pytest

from mouldkit import build, caps
from mouldkit.caps import ArrayError
from mouldkit.pcells import PcellCache

SMALL = caps.binary(4)
SEVEN = caps.binary(7)
ADC = dict(caps.binary(9), ca=400)


@pytest.fixture(scope="module")
def cache(tmp_path_factory):
    cache = PcellCache(folder=str(tmp_path_factory.mktemp("pcells")))
    cache.make(caps.array_pcells(unit=2.0) + caps.array_pcells(unit=3.0))
    return cache


@pytest.fixture(scope="module")
def small(cache):
    return caps.array(SMALL, name="cap_array_small", cache=cache)


# GROUP SIZES
def test_binary_groups():
    assert caps.binary(4) == {"c0": 1, "c1": 1, "c2": 2, "c3": 4, "c4": 8}
    assert sum(caps.binary(7).values()) == 128
    for bits in (0, -1, 2.0):
        with pytest.raises(ArrayError, match="at least one bit"):
            caps.binary(bits)


@pytest.mark.parametrize("sizes, message", [
    ({}, "at least one group"),
    ({"top": 1}, "one word"),
    ({"shield": 1}, "one word"),
    ({"two words": 1}, "one word"),
    ({"c0": 0}, "whole number"),
    ({"c0": 1.5}, "whole number"),
])
def test_bad_sizes_are_refused(sizes, message):
    with pytest.raises(ArrayError, match=message):
        caps.check_sizes(sizes)


# CORE SHAPE
@pytest.mark.parametrize("sizes, shape", [(SMALL, (5, 5)), (SEVEN, (9, 15)), (ADC, (25, 37)), ({"a": 14}, (3, 5)),
                                          ({"a": 1}, (1, 1)), ({"a": 1, "b": 1, "c": 1}, (3, 3))])
def test_core_shape_takes_fewest_spares_then_the_squarest(sizes, shape):
    rows, columns = caps.core_shape(sizes)
    assert (rows, columns) == shape
    assert rows % 2 == columns % 2 == 1
    caps.assign(sizes, rows, columns, tracks=8)


def test_core_shape_respects_the_aspect_limit():
    assert caps.core_shape(SMALL, aspect=1.0) == (5, 5)
    with pytest.raises(ArrayError, match="aspect"):
        caps.core_shape(SMALL, aspect=0.5)


# ASSIGNMENT
def centroid(placed, net):
    points = [where for where, name in placed.items() if name == net]
    return (Fraction(sum(p[0] for p in points), len(points)), Fraction(sum(p[1] for p in points), len(points)))


@pytest.mark.parametrize("sizes", [SMALL, SEVEN, ADC, {"a": 4, "b": 4}, {"a": 3, "b": 6}])
def test_every_even_group_and_the_first_odd_one_sit_on_the_centre(sizes):
    rows, columns = caps.core_shape(sizes)
    placed = caps.assign(sizes, rows, columns, tracks=8)
    centre = ((columns - 1) // 2, (rows - 1) // 2)
    for net, size in sizes.items():
        assert list(placed.values()).count(net) == size
    odd = [net for net in sizes if sizes[net] % 2]
    first_odd = min(odd, key=lambda net: (sizes[net], list(sizes).index(net))) if odd else None
    assert placed[centre] == (first_odd or caps.SPARE)
    for net in sizes:
        if sizes[net] % 2 == 0 or net == first_odd:
            assert centroid(placed, net) == centre, net
    assert len(placed) == rows * columns


def test_second_odd_group_is_next_to_the_centre_and_leaves_its_partner_spare():
    placed = caps.assign(SMALL, 5, 5, tracks=8)
    (x, y), = [where for where, net in placed.items() if net == "c1"]
    assert max(abs(x - 2), abs(y - 2)) == 1
    assert placed[(4 - x, 4 - y)] == caps.SPARE


def test_spares_take_the_outermost_positions():
    placed = caps.assign(SMALL, 5, 5, tracks=8)
    distance = {where: (where[0] - 2) ** 2 + (where[1] - 2) ** 2 for where in placed}
    spares = [where for where, net in placed.items() if net == caps.SPARE]
    grouped = [where for where, net in placed.items() if net not in (caps.SPARE,)]
    assert len(spares) == 9
    outer = [where for where in spares if distance[where] > 1]
    assert min(distance[where] for where in outer) >= max(distance[where] for where in grouped if distance[where] > 0)


@pytest.mark.parametrize("tracks", [4, 5])
def test_rows_hold_no_more_groups_than_tracks(tracks):
    placed = caps.assign(SEVEN, 9, 15, tracks=tracks)
    for row in range(9):
        assert len({net for (x, y), net in placed.items() if y == row and net != caps.SPARE}) <= tracks


@pytest.mark.parametrize("sizes, rows, columns, tracks, message", [
    (SMALL, 4, 5, 8, "no centre"),
    (SMALL, 5, 4, 8, "no centre"),
    (SMALL, 3, 5, 8, "do not fit"),
    (SMALL, 5, 5, 1, "tracks"),
])
def test_impossible_assignments_are_refused(sizes, rows, columns, tracks, message):
    with pytest.raises(ArrayError, match=message):
        caps.assign(sizes, rows, columns, tracks)


# PITCH
@pytest.mark.parametrize("unit, pitch, passed", [(2.0, 4.0, True), (2.0, 3.995, False), (1.145, 4.0, True),
                                                 (1.14, 4.0, False), (3.0, 4.44, True), (3.0, 4.435, False)])
def test_pitch_and_unit_limits(unit, pitch, passed):
    if passed:
        caps.check_pitch(unit, pitch)
    else:
        with pytest.raises(ArrayError):
            caps.check_pitch(unit, pitch)


def test_unit_whose_vias_leave_the_mesh_is_refused(cache):
    with pytest.raises(ArrayError, match="outside the TopMetal1 line"):
        caps.array(SMALL, unit=3.0, pitch=4.44, cache=cache)


def test_tracks_fit_under_one_plate():
    layout = caps.Layout("x", 2.0, 4.0, 1, 1)
    offsets = layout.tracks()
    assert len(offsets) == 8
    assert offsets[0] - caps.TRACK_WIDTH / 2 >= -layout.plate + caps.TRACK_MARGIN - 1e-9
    assert min(b - a for a, b in zip(offsets, offsets[1:])) == pytest.approx(caps.TRACK_PITCH)


# GENERATED CELL
def test_subcircuit_has_one_instance_per_unit_and_no_multiplier(small):
    lines = [line for line in small.spice.splitlines() if line.startswith("x")]
    assert len(lines) == len(small.units) == 7 * 7
    assert not any(re.search(r"\bm\s*=", line) for line in lines)
    assert small.spice.splitlines()[1] == ".subckt cap_array_small top c0 c1 c2 c3 c4 shield sub"
    plates = [line.split()[1:3] for line in lines]
    for net, size in SMALL.items():
        assert plates.count(["top", net]) == size


def test_ring_dummies_tie_both_plates_to_the_shield_but_one_under_the_exit(small):
    ring = [cap for cap in small.units if cap.role == caps.DUMMY]
    assert len(ring) == 4 * 6
    assert all(cap.bottom == caps.SHIELD for cap in ring)
    assert [(cap.column, cap.row) for cap in ring if cap.top == caps.TOP] == [(6, 3)]
    inner = {(cap.column, cap.row) for cap in small.units if cap.role != caps.DUMMY}
    assert inner == {(x, y) for x in range(1, 6) for y in range(1, 6)}


def test_groups_name_every_role_and_size(small):
    group, = small.groups
    assert group.kind == "capacitor array" and group.sizes == SMALL
    assert group.roles["dummy"] == {"top": "shield", "bottom": "shield"}
    assert group.roles["spare"] == {"top": "top", "bottom": "shield"}
    assert group.roles["c3"] == {"top": "top", "bottom": "c3"}
    json.dumps([group.to_json() for group in small.groups])


def test_pins_sit_on_their_layers(small):
    assert set(small.pins) == {"top", "shield", "sub", *SMALL}
    assert small.pins["top"]["layer"] == caps.tech.TOPMETAL1
    assert small.pins["c0"]["layer"] == caps.tech.METAL2


def test_well_ring_is_refused(cache):
    with pytest.raises(ArrayError, match="no well ring"):
        caps.array(SMALL, cache=cache, rings=("well", "substrate"))


def test_both_sides_in_one_cell_rename_each_port(small):
    both = caps.side_by_side(small, "pair_of_arrays")
    assert both.ports[:2] == ("top_p", "c0_p") and "sub" in both.ports and "top_n" in both.ports
    assert both.ports.count("sub") == 1
    assert [group.name for group in both.groups] == ["array_p", "array_n"]
    assert both.groups[1].sizes["c4_n"] == 8
    assert both.spice.count(" cap_cmim ") == len(small.units)


def test_build_lists_both_test_arrays():
    names = {name: parameters for name, generator, parameters in build.CELLS if generator is caps.array}
    assert names == {"cap_array_small": dict(sizes=SMALL, unit=2.0), "cap_array_7bit": dict(sizes=SEVEN, unit=2.0)}
