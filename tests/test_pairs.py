import itertools
import re

import gdstk
import pytest

from mouldkit import pairs, tech
from mouldkit.pcells import PcellCache


@pytest.fixture(scope="module")
def cache(tmp_path_factory):
    return PcellCache(folder=str(tmp_path_factory.mktemp("pcells")))


@pytest.fixture(scope="module")
def built(cache):
    return {
        "id_nmos": pairs.interdigitated("lv_nmos", 1.0, 0.5, "ABBA", dummies=2, name="id_nmos", cache=cache),
        "id_pmos": pairs.interdigitated("lv_pmos", 1.25, 0.5, "ABBAABBA", name="id_pmos", cache=cache),
        "cc_nmos": pairs.common_centroid("lv_nmos", 1.0, 0.5, ("ABBA", "BAAB"), name="cc_nmos", cache=cache),
        "cc_pmos_hv": pairs.common_centroid("hv_pmos", 1.0, 0.5, ("AB", "BA"), name="cc_pmos_hv", cache=cache),
    }


# PATTERN RULES
@pytest.mark.parametrize("pattern", ["ABBA", "abba", "ABBAABBA", "BAAB", "BAABBAAB"])
def test_symmetric_patterns_are_taken(pattern):
    assert pairs.check_interdigitated(pattern, 1) == pattern.upper()


@pytest.mark.parametrize("pattern", ["ABAB", "AABB", "ABBAAB", "ABA", "AAAA", "", "ABCA", "ABBA "])
def test_other_patterns_are_refused(pattern):
    with pytest.raises(pairs.PatternError):
        pairs.check_interdigitated(pattern, 1)


@pytest.mark.parametrize("dummies", [0, -1, 1.5, None])
def test_interdigitated_pair_needs_a_dummy_at_each_end(dummies):
    with pytest.raises(pairs.PatternError):
        pairs.check_interdigitated("ABBA", dummies)


@pytest.mark.parametrize("rows", [("ABBA", "BAAB"), ("AB", "BA"), ("AABB", "BBAA"), ("ABBA", "ABBA")])
def test_common_centroid_arrays_are_taken(rows):
    assert pairs.check_common_centroid(rows) == rows


@pytest.mark.parametrize("rows", [("AABB", "AABB"), ("ABBA", "ABAB"), ("ABBA", "BAA"), ("AB", "BA", "AB"),
                                  ("AABB", "BABA"), ("AB",), ("AX", "XA"), ("AAB", "BBA")])
def test_other_arrays_are_refused(rows):
    with pytest.raises(pairs.PatternError):
        pairs.check_common_centroid(rows)


def test_symmetries_name_each_mapping():
    assert pairs.symmetries(("ABBA", "BAAB")) == ["mirror_x"]
    assert pairs.symmetries(("AB", "BA")) == ["point"]
    assert pairs.symmetries(("ABBA", "ABBA")) == ["mirror_x", "mirror_y", "point"]


def test_unknown_device_and_short_gate_are_refused(cache):
    with pytest.raises(ValueError, match="unknown device"):
        pairs.interdigitated("nokit_nmos", 1.0, 0.5, cache=cache)
    with pytest.raises(ValueError, match="below 0.4"):
        pairs.interdigitated("lv_nmos", 1.0, 0.35, cache=cache)
    with pytest.raises(ValueError, match="below 0.45"):
        pairs.interdigitated("hv_nmos", 1.0, 0.42, cache=cache)


# DRAWN CELLS
def flat_boxes(cell, layer):
    flat = cell.copy(cell.name + "_flat").flatten()
    return [p.bounding_box() for p in flat.polygons if (p.layer, p.datatype) == layer]


def overlaps(first, second):
    (ax0, ay0), (ax1, ay1) = first
    (bx0, by0), (bx1, by1) = second
    return min(ax1, bx1) - max(ax0, bx0) > 1e-6 and min(ay1, by1) - max(ay0, by0) > 1e-6


@pytest.mark.parametrize("key", ["id_nmos", "id_pmos", "cc_nmos", "cc_pmos_hv"])
def test_pcell_instances_never_overlap(built, key):
    references = built[key].cell.references
    boxes = [r.bounding_box() for r in references]
    assert len(boxes) == len(built[key].units) + (1 if key.startswith("id") else 2)
    for first, second in itertools.combinations(boxes, 2):
        assert not overlaps(first, second)


def test_overlap_test_sees_an_overlap():
    assert overlaps(((0, 0), (1, 1)), ((0.9, 0.5), (2, 2)))
    assert overlaps(((0.9, 0.5), (2, 2)), ((0, 0), (1, 1)))
    assert not overlaps(((0, 0), (1, 1)), ((1, 0), (2, 1)))


def test_dummies_sit_at_both_ends(built):
    roles = "".join(u.role for u in built["id_nmos"].units)
    assert roles == "DDABBADD"
    for row in range(4):
        text = "".join(u.role for u in built["cc_nmos"].units if u.row == row)
        assert text == ("DDDDDD" if row in (0, 3) else "D" + ("ABBA", "BAAB")[row - 1] + "D")


@pytest.mark.parametrize("key", ["id_nmos", "id_pmos", "cc_nmos", "cc_pmos_hv"])
def test_halves_share_one_centroid(built, key):
    units = built[key].groups[0].units
    assert len(units["A"]) == len(units["B"])
    for axis in (0, 1):
        a = sum(p[axis] for p in units["A"]) / len(units["A"])
        b = sum(p[axis] for p in units["B"]) / len(units["B"])
        assert a == pytest.approx(b, abs=tech.GRID)


def test_interdigitated_row_is_mirror_symmetric(built):
    units = built["id_pmos"].groups[0].units
    everything = units["A"] + units["B"] + units["dummy"]
    centre = (min(p[0] for p in everything) + max(p[0] for p in everything)) / 2
    for role in ("A", "B", "dummy"):
        mirrored = sorted((round(2 * centre - x, 3), y) for x, y in units[role])
        assert mirrored == sorted((round(x, 3), y) for x, y in units[role])


# NETLIST
@pytest.mark.parametrize("key", ["id_nmos", "id_pmos", "cc_nmos", "cc_pmos_hv"])
def test_subcircuit_follows_the_parameters(built, key):
    pair = built[key]
    lines = [line for line in pair.spice.splitlines() if line and not line.startswith("*")]
    ports = pairs.PORTS + (("sub",) if tech.DEVICES[pair.device].well else ())
    assert pair.ports == ports
    assert lines[0] == f".subckt {pair.name} {' '.join(ports)}"
    assert lines[-1] == ".ends"
    model = tech.DEVICES[pair.device].model
    instances = lines[1:-1]
    assert len(instances) == len(pair.units)
    counts = {"A": 0, "B": 0, "D": 0}
    for line in instances:
        assert " m=" not in line
        name, d, g, s, b, device, *params = line.split()
        assert device == model and b == "b"
        assert params == [f"w={tech.microns(pair.width)}", f"l={tech.microns(pair.length)}", "ng=1"]
        role = {"d1": "A", "d2": "B", "b": "D"}[d]
        counts[role] += 1
        assert (g, s) == {"A": ("g1", "s"), "B": ("g2", "s"), "D": ("b", "b")}[role]
    assert counts["A"] == counts["B"] == sum(u.role == "A" for u in pair.units)


# PINS
@pytest.mark.parametrize("key", ["id_nmos", "id_pmos", "cc_pmos_hv"])
def test_every_port_is_labelled_on_its_metal(built, key):
    pair = built[key]
    labels = {label.text: label for label in pair.cell.labels}
    assert set(labels) == set(pair.ports)
    for net, label in labels.items():
        layer = pair.pins[net]["layer"]
        assert (label.layer, label.texttype) == (layer[0], tech.TEXT)
        shapes = [p for p in pair.cell.polygons if (p.layer, p.datatype) == layer]
        assert any(p.contain(label.origin) for p in shapes), net


def test_wiring_stays_clear_of_other_nets(built):
    """Vias of different buses never share a Metal1 vertical."""
    pair = built["cc_nmos"]
    vias = flat_boxes(pair.cell, tech.VIA1)
    columns = {}
    for (x0, y0), (x1, y1) in vias:
        columns.setdefault(round((x0 + x1) / 2, 3), []).append(round((y0 + y1) / 2, 3))
    verticals = [p.bounding_box() for p in pair.cell.polygons
                 if (p.layer, p.datatype) == tech.METAL1 and p.bounding_box()[1][1] - p.bounding_box()[0][1] > 1.0
                 and p.bounding_box()[1][0] - p.bounding_box()[0][0] < 0.2]
    for (x0, y0), (x1, y1) in verticals:
        inside = [y for y in columns.get(round((x0 + x1) / 2, 3), []) if y0 - 0.2 <= y <= y1 + 0.2]
        assert len(inside) <= 2, (x0, y0, y1, inside)


def test_spice_names_are_unique(built):
    for pair in built.values():
        names = re.findall(r"^(x\S+)", pair.spice, flags=re.M)
        assert len(names) == len(set(names))


# BUILD
def test_build_makes_every_device_in_one_klayout_run(tmp_path, monkeypatch):
    from mouldkit import build

    runs = []
    original = PcellCache.make

    def counted(self, pcells):
        made = original(self, pcells)
        runs.append(len(made))
        return made

    monkeypatch.setattr(PcellCache, "make", counted)
    build.main(str(tmp_path))
    assert sum(1 for made in runs if made) == 1
    for name, _, _ in build.CELLS:
        assert (tmp_path / "gds" / f"{name}.gds").stat().st_size > 0
        assert (tmp_path / "spice" / f"{name}.spice").read_text().startswith(f"* {name}:")
        cell = gdstk.read_rawcells(str(tmp_path / "gds" / f"{name}.gds"))
        assert name in cell


def test_pcell_plan_matches_what_the_generator_asks_for(cache):
    planned = set(pairs.common_centroid_pcells("lv_pmos", 1.25, 0.5, ("ABBA", "BAAB")))
    asked = []
    original = cache.make

    def record(pcells):
        asked.extend(pcells)
        return original(pcells)

    cache.make = record
    try:
        pairs.common_centroid("lv_pmos", 1.25, 0.5, ("ABBA", "BAAB"), cache=cache)
    finally:
        del cache.make
    assert set(asked) == planned
