import contextlib
import hashlib
import io
import itertools
import re

import gdstk
import pytest

from mouldkit import arguments, build, pairs, tech
from mouldkit.pcells import PcellCache
from mouldkit.rules import run
from report_lines import parse_lines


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
        "id_pmos_split": pairs.interdigitated("lv_pmos", 1.25, 0.5, "ABBAABBA", cache=cache, sources="split"),
        "cc_nmos_split": pairs.common_centroid("lv_nmos", 1.0, 0.5, ("ABBA", "BAAB"), cache=cache,
                                               sources="split"),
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


@pytest.mark.parametrize("key", ["id_nmos", "id_pmos", "cc_nmos", "cc_pmos_hv", "id_pmos_split", "cc_nmos_split"])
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


@pytest.mark.parametrize("key", ["id_nmos", "id_pmos", "cc_nmos", "cc_pmos_hv", "id_pmos_split", "cc_nmos_split"])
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
@pytest.mark.parametrize("key", ["id_nmos", "id_pmos", "cc_pmos_hv", "id_pmos_split", "cc_nmos_split"])
def test_every_port_is_labelled_on_its_metal(built, key):
    pair = built[key]
    labels = {label.text: label for label in pair.cell.labels}
    assert set(labels) == set(pair.ports)
    for net, label in labels.items():
        layer = pair.pins[net]["layer"]
        assert (label.layer, label.texttype) == (layer[0], tech.TEXT)
        shapes = [p for p in pair.cell.polygons if (p.layer, p.datatype) == layer]
        assert any(p.contain(label.origin) for p in shapes), net


@pytest.mark.parametrize("key", ["cc_nmos", "cc_nmos_split"])
def test_wiring_stays_clear_of_other_nets(built, key):
    """Vias of different buses never share a Metal1 vertical."""
    pair = built[key]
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


@pytest.mark.parametrize("sources", ["common", "split"])
def test_pcell_plan_matches_what_the_generator_asks_for(cache, sources):
    planned = set(pairs.common_centroid_pcells("lv_pmos", 1.25, 0.5, ("ABBA", "BAAB"), sources=sources))
    asked = []
    original = cache.make

    def record(pcells):
        asked.extend(pcells)
        return original(pcells)

    cache.make = record
    try:
        pairs.common_centroid("lv_pmos", 1.25, 0.5, ("ABBA", "BAAB"), cache=cache, sources=sources)
    finally:
        del cache.make
    assert set(asked) == planned


# SPLIT SOURCES
SWAP = {"g1": "g2", "d1": "d2", "s1": "s2", "g2": "g1", "d2": "d1", "s2": "s1"}


@pytest.mark.parametrize("key", ["id_pmos_split", "cc_nmos_split"])
def test_split_pair_gives_each_half_its_own_source(built, key):
    pair = built[key]
    lines = [line for line in pair.spice.splitlines() if line and not line.startswith("*")]
    ports = pairs.SPLIT_PORTS + (("sub",) if tech.DEVICES[pair.device].well else ())
    assert pair.ports == ports
    assert lines[0] == f".subckt {pair.name} {' '.join(ports)}"
    counts = {"A": 0, "B": 0, "D": 0}
    for line in lines[1:-1]:
        name, d, g, s, b, *_ = line.split()
        role = {"d1": "A", "d2": "B", "b": "D"}[d]
        counts[role] += 1
        assert (g, s, b) == {"A": ("g1", "s1", "b"), "B": ("g2", "s2", "b"), "D": ("b", "b", "b")}[role], line
    assert counts["A"] == counts["B"] == sum(u.role == "A" for u in pair.units)
    assert counts["D"] == sum(u.role == "D" for u in pair.units)
    assert pair.groups[0].roles == {"A": {"drain": "d1", "gate": "g1", "source": "s1"},
                                    "B": {"drain": "d2", "gate": "g2", "source": "s2"},
                                    "dummy": {"drain": "b", "gate": "b", "source": "b"}}


def bus_order(pair):
    """Nets of the labelled Metal2 buses from the bottom up, with their heights."""
    found = sorted((pin["point"][1], net) for net, pin in pair.pins.items() if pin["layer"] == tech.METAL2)
    return [net for _, net in found], [y for y, _ in found]


@pytest.mark.parametrize("key", ["id_pmos_split", "cc_nmos_split"])
def test_split_buses_are_mirrored_between_the_halves(built, key):
    order, heights = bus_order(built[key])
    assert order == ["g1", "d1", "s1", "s2", "d2", "g2"]
    assert [SWAP[net] for net in reversed(order)] == order
    steps = {round(high - low, 3) for low, high in zip(heights, heights[1:])}
    assert len(steps) == 1


def test_split_bus_copies_are_mirrored_and_joined_on_metal3(built):
    """The upper bus set of a common-centroid pair runs top down as the labelled one runs bottom up."""
    pair = built["cc_nmos_split"]
    order, heights = bus_order(pair)
    joins = sorted(p.bounding_box() for p in pair.cell.polygons if (p.layer, p.datatype) == tech.METAL3)
    assert len(joins) == len(order) == 6
    lower = {round(y0 + 0.20, 3): round(y1 - 0.20, 3) for (_, y0), (_, y1) in joins}
    upper = [lower[round(y, 3)] for y in heights]
    assert upper == sorted(upper, reverse=True)
    assert min(upper) > max(heights)
    middle = (heights[-1] + upper[-1]) / 2
    assert [round(2 * middle - y, 3) for y in upper] == [round(y, 3) for y in heights]


@pytest.mark.parametrize("sources", ["both", "Split", "", None, 1, ("split",)])
def test_other_sources_are_refused(cache, sources, monkeypatch):
    def no_klayout(self, pcells):
        raise AssertionError("klayout ran before the arguments were checked")

    monkeypatch.setattr(PcellCache, "make", no_klayout)
    calls = [lambda: pairs.interdigitated("lv_nmos", 1.0, 0.5, cache=cache, sources=sources),
             lambda: pairs.common_centroid("lv_nmos", 1.0, 0.5, cache=cache, sources=sources),
             lambda: pairs.interdigitated_pcells("lv_nmos", 1.0, 0.5, sources=sources),
             lambda: pairs.common_centroid_pcells("lv_nmos", 1.0, 0.5, sources=sources)]
    for call in calls:
        with pytest.raises(arguments.ArgumentError, match="sources"):
            call()


def test_default_name_carries_split_sources(built, cache):
    assert built["id_pmos_split"].name == "pair_id_lv_pmos_w1p25_l0p5_abbaabba_d1_split"
    assert built["cc_nmos_split"].name == "pair_cc_lv_nmos_w1_l0p5_abba_baab_split"
    common = pairs.interdigitated("lv_pmos", 1.25, 0.5, "ABBAABBA", cache=cache)
    assert common.name == "pair_id_lv_pmos_w1p25_l0p5_abbaabba_d1"
    ringed = pairs.interdigitated("lv_pmos", 1.25, 0.5, "ABBAABBA", cache=cache, rings=("well",), sources="split")
    assert ringed.name == "pair_id_lv_pmos_w1p25_l0p5_abbaabba_d1_split_rings_well"


# LAYOUT RULES ON SPLIT PAIRS
TOTAL = re.compile(r"rules (PASS|FAIL): (\d+) cells, (\d+) checks, (\d+) failed")


def judged(root):
    printed = io.StringIO()
    with contextlib.redirect_stdout(printed):
        status = run.main([str(root / "gds"), str(root / "groups")])
    total, lines = parse_lines(status, printed.getvalue(), TOTAL)
    return total[1], lines


def test_split_pairs_pass_the_layout_rules(built, tmp_path):
    for key in ("id_pmos_split", "cc_nmos_split"):
        build.write(built[key], tmp_path)
    verdict, lines = judged(tmp_path)
    assert verdict == "PASS"
    for key, rings in (("id_pmos_split", ["well ring", "substrate ring"]), ("cc_nmos_split", ["substrate ring"])):
        checks = [line.check for line in lines if line.cell == built[key].name]
        assert checks == ["devices", "units", "sizes", "centroid", "symmetry", "ends"] + rings


@pytest.mark.parametrize("key", ["id_pmos_split", "cc_nmos_split"])
def test_source_wired_to_the_other_half_fails_the_layout_rules(built, tmp_path, key):
    """One A unit's source via moves from the s1 bus to the s2 bus, which its vertical also crosses."""
    pair = built[key]
    cell = pair.cell.copy(pair.name)
    s1, s2 = (pair.pins[net]["point"][1] for net in ("s1", "s2"))
    vias = sorted((p for p in cell.polygons if (p.layer, p.datatype) == tech.VIA1
                   and abs((p.bounding_box()[0][1] + p.bounding_box()[1][1]) / 2 - s1) < 1e-6),
                  key=lambda p: p.bounding_box()[0][0])
    # The labelled bus set is the one of the single row, or of the lower row of an array.
    assert len(vias) == sum(u.role == "A" for u in pair.units if u.row in (0, 1))
    vias[0].translate(0, s2 - s1)
    patched = pairs.Pair(**{**vars(pair), "cell": cell, "source": pair.source + " with one source rewired"})
    build.write(patched, tmp_path)
    verdict, lines = judged(tmp_path)
    assert verdict == "FAIL"
    failed = [line for line in lines if not line.passed]
    assert [line.check for line in failed] == ["devices"], failed
    assert "A device at" in failed[0].text and "has source and drain on d1, s2, not d1, s1" in failed[0].text


# COMMON PAIRS AS BEFORE
# Digests of the netlist, group file and top-cell drawing of two test cells, taken from make build before the
# sources option existed. A deliberate change of the common pairs must renew them.
BEFORE = {
    "pair_id_pmos_lv": (pairs.interdigitated, ("lv_pmos", 1.25, 0.5, "ABBAABBA"),
                        "38bb22001ca7d14a", "0f62570e7472ef6c", "c074b36a2208aa1f"),
    "pair_cc_nmos_lv": (pairs.common_centroid, ("lv_nmos", 1.0, 0.5, ("ABBA", "BAAB")),
                        "e75f0a8148992aca", "7d2d309807d2262d", "fbedde7e767073be"),
}


def drawn_digest(cell):
    """Digest of a cell's own shapes, labels and references, on a 0.5 nm grid and in no particular order."""
    def grid(value):
        return round(value / 0.0005)

    records = [("polygon", p.layer, p.datatype, tuple((grid(x), grid(y)) for x, y in p.points))
               for p in cell.polygons]
    records += [("label", label.text, label.layer, label.texttype, grid(label.origin[0]), grid(label.origin[1]))
                for label in cell.labels]
    records += [("reference", r.cell.name, grid(r.origin[0]), grid(r.origin[1]), round(r.rotation, 6),
                 r.x_reflection) for r in cell.references]
    return hashlib.sha256(repr(sorted(records, key=repr)).encode()).hexdigest()[:16]


def short_digest(text):
    return hashlib.sha256(text.encode()).hexdigest()[:16]


@pytest.mark.parametrize("name", list(BEFORE))
def test_common_pair_is_drawn_as_before(cache, name):
    generator, parameters, spice, groups, drawn = BEFORE[name]
    default = generator(*parameters, name=name, cache=cache)
    common = generator(*parameters, name=name, cache=cache, sources="common")
    for pair in (default, common):
        assert pair.ports == pairs.PORTS + (("sub",) if tech.DEVICES[pair.device].well else ())
        assert short_digest(pair.spice) == spice
        assert short_digest(build.group_text(pair)) == groups
        assert drawn_digest(pair.cell) == drawn
    assert default.source == common.source
