import contextlib
import io
import json
import random
import re
import subprocess
import sys
from dataclasses import dataclass
from fractions import Fraction
from pathlib import Path

import gdstk
import pytest

from mouldkit import build, caps, mirrors, pairs, rings, rows, tech
from mouldkit.groups import MatchedGroup
from mouldkit.pcells import PcellCache
from mouldkit.rules import caparray, layout, mirror, pair, run
from mouldkit.rules.pair import sizes as pair_sizes
from mouldkit.rules.pair import symmetry
from report_lines import parse_lines

ROOT = Path(__file__).resolve().parents[1]
TOTAL = re.compile(r"rules (PASS|FAIL): (\d+) cells, (\d+) checks, (\d+) failed")
UNIT_LABEL = (51, 0)   # the kit's device label at each unit's gate centre


@pytest.fixture(scope="module")
def cache(tmp_path_factory):
    cache = PcellCache(folder=str(tmp_path_factory.mktemp("pcells")))
    cache.make([pcell for _, generator, parameters in build.CELLS
                for pcell in build.PLANS[generator](**{k: v for k, v in parameters.items() if k != "rings"})])
    return cache


@pytest.fixture(scope="module")
def made(cache):
    return {name: generator(name=name, cache=cache, **parameters) for name, generator, parameters in build.CELLS}


# REPORT
@dataclass
class Report:
    status: int
    lines: list
    verdict: str

    def only(self, check):
        found = [line for line in self.lines if line.check == check]
        assert len(found) == 1, (check, self.lines)
        return found[0]

    def failed(self):
        return [line for line in self.lines if not line.passed]


def parse(status, text):
    total, lines = parse_lines(status, text, TOTAL)
    return Report(status, lines, total[1])


def rules(root):
    printed = io.StringIO()
    with contextlib.redirect_stdout(printed):
        status = run.main([str(root / "gds"), str(root / "groups")])
    return parse(status, printed.getvalue())


def assert_fails(report, check, words=""):
    assert report.status == 1 and report.verdict == "FAIL"
    line = report.only(check)
    assert not line.passed and words in line.text, line
    return line


# A BUILT CELL TO DAMAGE
class Copy:
    def __init__(self, pair, root):
        build.write(pair, root)
        self.pair = pair
        self.root = root
        self.gds = root / "gds" / f"{pair.name}.gds"
        self.json = root / "groups" / f"{pair.name}.json"
        self.library = gdstk.read_gds(str(self.gds))
        self.top = next(cell for cell in self.library.top_level() if cell.name == pair.name)
        self.data = json.loads(self.json.read_text())

    @property
    def group(self):
        return self.data["groups"][0]

    def units(self, role):
        """References of one role, bottom row first and left to right."""
        wanted = [tuple(point) for point in self.group["units"][role]]
        found = []
        for reference in self.top.references:
            labels = reference.get_labels(depth=0, layer=UNIT_LABEL[0], texttype=UNIT_LABEL[1])
            if labels and any(abs(labels[0].origin[0] - x) < 1e-6 and abs(labels[0].origin[1] - y) < 1e-6
                              for x, y in wanted):
                found.append((labels[0].origin[1], labels[0].origin[0], reference))
        assert len(found) == len(wanted)
        return [reference for _, _, reference in sorted(found, key=lambda entry: entry[:2])]

    def centre(self, reference):
        x, y = reference.get_labels(depth=0, layer=UNIT_LABEL[0], texttype=UNIT_LABEL[1])[0].origin
        return f"({x:.4f}, {y:.4f})"

    def delete(self, role, indices, listed=False):
        """Removes the units of one role at the given places of the units() order, and from the group file too
        when listed is set."""
        references = self.units(role)
        places = {index % len(references) for index in indices}
        self.remove([references[index] for index in places])
        if listed:
            points = sorted(self.group["units"][role], key=lambda point: (point[1], point[0]))
            self.group["units"][role] = [point for index, point in enumerate(points) if index not in places]
        return [self.centre(references[index]) for index in sorted(places)]

    def move(self, references, dx, dy):
        for reference in references:
            reference.origin = (reference.origin[0] + dx, reference.origin[1] + dy)

    def remove(self, references):
        self.top.remove(*references)

    def label(self, net):
        labels = [label for label in self.top.labels if label.text == net]
        assert len(labels) == 1, net
        return labels[0]

    def ring(self, kind):
        drawn = getattr(self.pair, "rings", None) or [self.pair.ring]
        return next(ring for ring in drawn if ring.kind == kind)

    def open_ring(self, kind, side):
        ring = self.ring(kind)
        x0, y0, x1, y1 = ring.hole
        width = ring.width
        box = {"bottom": (x0 - width, y0 - width, x1 + width, y0), "top": (x0 - width, y1, x1 + width, y1 + width),
               "left": (x0 - width, y0, x0, y1), "right": (x1, y0, x1 + width, y1)}[side]
        found = [p for p in self.top.polygons if (p.layer, p.datatype) == tech.ACTIV
                 and all(abs(a - b) < 1e-6 for a, b in zip((*p.bounding_box()[0], *p.bounding_box()[1]), box))]
        assert len(found) == 1
        self.top.remove(*found)

    def slit_ring(self, kind, side, gap):
        """Cuts the ring's tap diffusion across one side, leaving a slit gap um wide at the side's middle."""
        ring = self.ring(kind)
        x0, y0, x1, y1 = ring.hole
        width = ring.width
        middle = tech.snap((y0 + y1) / 2)
        box = {"left": (x0 - width, y0, x0, y1), "right": (x1, y0, x1 + width, y1)}[side]
        found = [p for p in self.top.polygons if (p.layer, p.datatype) == tech.ACTIV
                 and all(abs(a - b) < 1e-6 for a, b in zip((*p.bounding_box()[0], *p.bounding_box()[1]), box))]
        assert len(found) == 1
        self.top.remove(*found)
        layer = dict(layer=tech.ACTIV[0], datatype=tech.ACTIV[1])
        self.top.add(gdstk.rectangle((box[0], box[1]), (box[2], middle), **layer),
                     gdstk.rectangle((box[0], middle + gap), (box[2], box[3]), **layer))

    def remove_ring(self, kind):
        for side in ("bottom", "top", "left", "right"):
            self.open_ring(kind, side)

    def cut_nwell(self, kind="well", inset=0.10, width=0.20):
        """Cuts a frame out of the top cell's NWell just inside the ring's hole, clear of every unit."""
        x0, y0, x1, y1 = self.ring(kind).hole
        outer = gdstk.rectangle((x0 + inset, y0 + inset), (x1 - inset, y1 - inset))
        inner = gdstk.rectangle((x0 + inset + width, y0 + inset + width), (x1 - inset - width, y1 - inset - width))
        frame = gdstk.boolean(outer, inner, "not")
        wells = [p for p in self.top.polygons if (p.layer, p.datatype) == tech.NWELL]
        self.top.remove(*wells)
        self.top.add(*gdstk.boolean(wells, frame, "not", layer=tech.NWELL[0], datatype=tech.NWELL[1]))

    def judge(self):
        self.library.write_gds(str(self.gds))
        self.json.write_text(json.dumps(self.data))
        return rules(self.root)


@pytest.fixture
def copy(made, tmp_path):
    return lambda name: Copy(made[name], tmp_path)


# BUILT CELLS
def test_every_built_cell_passes(made, tmp_path):
    for pair in made.values():
        build.write(pair, tmp_path)
    report = rules(tmp_path)
    assert report.status == 0 and report.verdict == "PASS"
    assert sorted({line.cell for line in report.lines}) == sorted(made)
    for name, pair in made.items():
        checks = [line.check for line in report.lines if line.cell == name]
        rings = [f"{kind} ring" for kind in pair.groups[0].rings]
        if pair.groups[0].kind == "differential pair":
            assert checks == ["devices", "units", "sizes", "centroid", "symmetry", "ends"] + rings
        elif pair.groups[0].kind == "current mirror":
            assert checks == ["devices", "units", "sizes", "centroid", "ends"] + rings
        elif pair.groups[0].kind == "capacitor array":
            assert checks == ["units", "sizes", "grid", "centroid", "dummy ring", "shield"] + rings
        else:
            assert checks == ["devices", "units"] + rings


def test_command_line_prints_the_same_and_exits_by_verdict(made, tmp_path):
    build.write(made["guard_ring_well"], tmp_path)
    command = [sys.executable, "-m", "mouldkit.rules", str(tmp_path / "gds"), str(tmp_path / "groups")]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0
    assert parse(done.returncode, done.stdout).verdict == "PASS"

    (tmp_path / "groups" / "guard_ring_well.json").write_text("{")
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert done.returncode == 1
    assert parse(done.returncode, done.stdout).only("read").passed is False

    done = subprocess.run(command[:-1], cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert done.returncode == 2 and done.stdout == ""


# CENTROID
# Every unit of a role moves by the same step, so the centroid difference is exactly the step. A moves only in x
# and B only in y, because a unit moved up overlaps the gate head drawn in the top cell, which widens its gate
# once it has also moved sideways.
@pytest.mark.parametrize("a_step, b_step, passed", [
    ((0.005, 0.0), (0.0, 0.0), True),
    ((0.006, 0.0), (0.0, 0.0), False),
    ((0.010, 0.0), (0.0, 0.0), False),
    ((0.0, 0.0), (0.0, -0.005), True),
    ((0.0, 0.0), (0.0, -0.006), False),
    ((0.0, 0.0), (0.0, 0.010), False),
    ((-0.005, 0.0), (0.0, 0.005), True),
    ((0.005, 0.0), (0.0, -0.010), False),
    ((0.010, 0.0), (0.0, -0.005), False),
    ((-0.010, 0.0), (0.0, 0.005), False),
    ((-0.005, 0.0), (0.0, 0.010), False),
])
def test_centroid_limit_is_one_grid_step(copy, a_step, b_step, passed):
    cell = copy("pair_cc_nmos_lv")
    cell.move(cell.units("A"), *a_step)
    cell.move(cell.units("B"), *b_step)
    line = cell.judge().only("centroid")
    difference = (a_step[0] - b_step[0], a_step[1] - b_step[1])
    assert line.passed is passed, line
    assert f"difference ({difference[0]:.4f}, {difference[1]:.4f}) um".replace("-0.0000", "0.0000") in line.text


# SYMMETRY
# One unit moves in y. The mirror about x of ABBA over BAAB then finds it exactly that far from its partner, and
# the point reflection of AB over BA half that far, because the centre moves with it.
@pytest.mark.parametrize("name, role, end, dy, offset, passed", [
    ("pair_cc_nmos_lv", "A", 0, 0.005, 0.005, True),
    ("pair_cc_nmos_lv", "A", 0, 0.006, 0.006, False),
    ("pair_cc_nmos_lv", "A", -1, -0.006, 0.006, False),
    ("pair_cc_nmos_lv", "B", 0, 0.006, 0.006, False),
    ("pair_cc_nmos_lv", "B", -1, 0.005, 0.005, True),
    ("pair_cc_nmos_lv", "B", -1, -0.006, 0.006, False),
    ("pair_cc_pmos_hv", "A", 0, 0.010, 0.005, True),
    ("pair_cc_pmos_hv", "A", -1, -0.012, 0.006, False),
    ("pair_cc_pmos_hv", "B", 0, 0.012, 0.006, False),
    ("pair_cc_pmos_hv", "B", -1, -0.010, 0.005, True),
])
def test_symmetry_limit_is_one_grid_step(copy, name, role, end, dy, offset, passed):
    cell = copy(name)
    cell.move([cell.units(role)[end]], 0.0, dy)
    line = cell.judge().only("symmetry")
    mapping = r"mirror about x = \S+" if name == "pair_cc_nmos_lv" else r"point reflection about \(\S+, \S+\)"
    assert line.passed is passed, line
    if passed:
        assert re.match(mapping, line.text) and f"worst offset {offset:.4f} um" in line.text, line
    else:
        assert re.search(rf"{mapping} {offset:.4f} um", line.text), line


def test_array_without_symmetry_fails_though_centroids_match(cache, tmp_path, monkeypatch):
    monkeypatch.setattr(pairs, "check_common_centroid", lambda rows: tuple(rows))
    pair = pairs.common_centroid("hv_nmos", 1.0, 0.5, ("AABBBA", "BBAAAB"), name="pair_cc_skew", cache=cache)
    report = Copy(pair, tmp_path).judge()
    assert report.only("centroid").passed
    assert report.only("ends").passed
    assert_fails(report, "symmetry", "no mirror or point reflection")


def test_row_without_symmetry_fails_though_centroids_match(cache, tmp_path, monkeypatch):
    monkeypatch.setattr(pairs, "check_interdigitated", lambda pattern, dummies: pattern)
    pair = pairs.interdigitated("lv_pmos", 1.25, 0.5, "BAABABBA", name="pair_id_skew", cache=cache)
    report = Copy(pair, tmp_path).judge()
    assert report.only("centroid").passed
    assert_fails(report, "symmetry", "no mirror or point reflection")


# One A and one B unit trade places, so the centroids part by one unit pitch in the sense of the swap. The
# generator's own unit list gives the pitch to compare with.
@pytest.mark.parametrize("generator, pattern, sense", [
    ("interdigitated", "BABA", 1),
    ("interdigitated", "ABAB", -1),
    ("common_centroid", ("ABBA", "BABA"), 1),
    ("common_centroid", ("ABBA", "ABAB"), -1),
])
def test_halves_swapped_in_one_unit_move_the_centroid(cache, tmp_path, monkeypatch, generator, pattern, sense):
    monkeypatch.setattr(pairs, "check_interdigitated", lambda pattern, dummies: pattern)
    monkeypatch.setattr(pairs, "check_common_centroid", lambda rows: tuple(rows))
    pair = getattr(pairs, generator)("lv_nmos", 1.0, 0.5, pattern, name="pair_swapped", cache=cache)
    xs = sorted({x for role in pair.groups[0].units.values() for x, _ in role})
    shift = (xs[1] - xs[0]) * sense / (2 if generator == "common_centroid" else 1)
    line = assert_fails(Copy(pair, tmp_path).judge(), "centroid", "difference")
    assert f"difference ({shift:.4f}, 0.0000) um" in line.text, line


def test_devices_on_one_point_have_no_symmetry():
    centre = (Fraction(1), Fraction(1))
    members = {role: [layout.Transistor("nmos", role, frozenset(), None, centre, (1, 1))] for role in ("A", "B")}
    result = symmetry(members)
    assert not result.passed and "in its own place" in result.text


# DUMMIES AT THE ENDS
@pytest.mark.parametrize("name, end, role", [
    ("pair_id_nmos_lv", 0, "A"),
    ("pair_id_nmos_lv", -1, "A"),
    ("pair_id_baab", 0, "B"),
    ("pair_id_baab", -1, "B"),
])
def test_unit_at_a_row_end_fails(made, cache, tmp_path, name, end, role):
    if name == "pair_id_baab":
        pair = pairs.interdigitated("lv_nmos", 1.0, 0.5, "BAAB", name=name, cache=cache)
    else:
        pair = made[name]
    cell = Copy(pair, tmp_path)
    cell.remove([cell.units("dummy")[end]])
    line = assert_fails(cell.judge(), "ends", f"not a dummy: {role} at")
    assert line.text.count(" at ") == 1


def test_role_swap_puts_a_units_at_the_ends(copy):
    cell = copy("pair_id_nmos_lv")
    roles = cell.group["roles"]
    roles["A"]["gate"], roles["dummy"]["gate"] = roles["dummy"]["gate"], roles["A"]["gate"]
    report = cell.judge()
    assert_fails(report, "devices", "has source and drain on b")
    assert_fails(report, "ends", "not a dummy: A at")


@pytest.mark.parametrize("row", [0, -1])
def test_first_and_last_rows_must_be_whole_dummies(copy, row):
    cell = copy("pair_cc_nmos_lv")
    dummies = cell.units("dummy")
    y = dummies[row].origin[1]
    cell.remove([unit for unit in dummies if abs(unit.origin[1] - y) < 1e-6])
    line = assert_fails(cell.judge(), "ends", "3 rows")
    assert re.search(r"not a dummy: [AB] at", line.text)


# The outer rows of pair_cc_nmos_lv are dummies 0 to 5 and 10 to 15, and the second row's ends are dummies 6 and 7.
@pytest.mark.parametrize("index, shape, words", [
    (0, "5, 6, 6, 6", "no device in the outer dummy rows at {where} in row 1"),
    (2, "5, 6, 6, 6", "empty position at {where} in row 1"),
    (12, "6, 6, 6, 5", "empty position at {where} in row 4"),
    (15, "6, 6, 6, 5", "no device in the outer dummy rows at {where} in row 4"),
    (6, "6, 5, 6, 6", "not a dummy: A at {where} in row 2"),
])
def test_dummy_missing_from_an_array_fails(copy, index, shape, words):
    cell = copy("pair_cc_nmos_lv")
    row_end = cell.centre(cell.units("A")[0])
    where, = cell.delete("dummy", [index])
    line = assert_fails(cell.judge(), "ends", f"4 rows of {shape} devices")
    assert words.format(where=row_end if "not a dummy" in words else where) in line.text, line


# pair_id_nmos_hv has two dummies at each end, so losing either leaves the row's ends unequal, and losing the
# inner one also leaves an empty position beside the A unit at the row end.
@pytest.mark.parametrize("index, counts, empty", [
    (0, (1, 2), False), (1, (1, 2), True), (-2, (2, 1), True), (-1, (2, 1), False)])
def test_dummy_missing_from_a_double_end_fails(copy, index, counts, empty):
    cell = copy("pair_id_nmos_hv")
    where, = cell.delete("dummy", [index])
    report = cell.judge()
    assert report.only("units").passed is False
    line = assert_fails(report, "ends", "1 row of 7 devices")
    left, right = counts
    assert f"row 1 ends in {left} dumm{'y' if left == 1 else 'ies'} on the left and {right} on the right" in line.text
    assert (f"empty position at {where} in row 1" in line.text) is empty, line


# The dummy at the right end moves sideways, so its space to its neighbour is off the row's pitch by the step.
@pytest.mark.parametrize("dx, passed", [(0.005, True), (0.006, False), (-0.005, True), (-0.006, False)])
def test_pitch_limit_is_one_grid_step(copy, dx, passed):
    cell = copy("pair_id_nmos_lv")
    cell.move([cell.units("dummy")[-1]], dx, 0.0)
    report = cell.judge()
    assert report.only("sizes").passed
    line = report.only("ends")
    assert line.passed is passed, line
    if not passed:
        assert "off the 1.3950 um pitch: dummy at" in line.text
        assert f"{1.395 + dx:.4f} um from its neighbour" in line.text


def row(*entries, y=0):
    """Synthetic devices of one row from (x, role) pairs, x in um."""
    return {role: [layout.Transistor("nmos", role, frozenset(), None, (Fraction(str(x)), Fraction(y)), (1, 1))
                   for x, other in entries if other == role] for role in ("A", "B", "dummy")}


def joined(*rows):
    return {role: [t for part in rows for t in part[role]] for role in ("A", "B", "dummy")}


# In a row of three the spacings 1 and 2 um tie, so the smaller one is the pitch. The empty position is found on
# either side.
@pytest.mark.parametrize("xs, empty", [((0, 1, 2, 4, 5), "(3.0000, 0.0000)"), ((0, 1, 3, 4, 5), "(2.0000, 0.0000)"),
                                       ((0, 1, 3), "(2.0000, 0.0000)"), ((0, 2, 3), "(1.0000, 0.0000)")])
def test_empty_position_is_found_either_side(xs, empty):
    roles = ["dummy", "A", "B", "A", "dummy"] if len(xs) == 5 else ["dummy", "A", "dummy"]
    line = pair.ends(row(*zip(xs, roles)))
    assert not line.passed
    assert f"on a 1.0000 um pitch, empty position at {empty} in row 1" in line.text, line


@pytest.mark.parametrize("xs, where", [((0, 1, 1, 2), "B at (1.0000, 0.0000)"),
                                       ((0, 0, 0, 0), "B at (0.0000, 0.0000)")])
def test_devices_on_one_position_fail(xs, where):
    line = pair.ends(row(*zip(xs, ["dummy", "A", "B", "dummy"])))
    assert not line.passed
    assert f"on the position of its neighbour: {where} in row 1" in line.text, line


@pytest.mark.parametrize("left, right", [(2, 1), (1, 2)])
def test_unequal_end_dummies_fail_in_either_order(left, right):
    roles = ["dummy"] * left + ["A", "B", "B", "A"] + ["dummy"] * right
    line = pair.ends(row(*enumerate(roles)))
    assert not line.passed
    assert f"ends in {left} dumm{'y' if left == 1 else 'ies'} on the left and {right} on the right" in line.text


@pytest.mark.parametrize("step, passed", [("0.005", True), ("0.006", False), ("-0.005", True), ("-0.006", False)])
def test_synthetic_pitch_limit_is_one_grid_step(step, passed):
    xs = [0, 1, 2, 3, 4, 5 + float(step)]
    line = pair.ends(row(*zip(xs, ["dummy", "A", "B", "B", "A", "dummy"])))
    assert line.passed is passed, line


# A device of an inner row beyond the outer rows' last column leaves both outer rows short of that column.
@pytest.mark.parametrize("extra", [-1, 6])
def test_outer_rows_must_hold_every_column(extra):
    outer = ["dummy"] * 6
    inner = ["dummy", "A", "B", "B", "A", "dummy"]
    members = joined(row(*enumerate(outer), y=0), row(*enumerate(inner), y=1), row(*enumerate(inner[::-1]), y=2),
                     row(*enumerate(outer), y=3), row((extra, "dummy"), y=1))
    line = pair.ends(members)
    assert not line.passed
    assert f"no device in the outer dummy rows at ({extra:.4f}, 0.0000) in row 1; ({extra:.4f}, 3.0000) in row 4" \
        in line.text, line


# RINGS
@pytest.mark.parametrize("name, side", [
    ("pair_id_nmos_lv", "right"),
    ("pair_id_nmos_lv", "left"),
    ("pair_id_nmos_lv", "top"),
    ("pair_id_nmos_lv", "bottom"),
    ("guard_ring_substrate", "right"),
    ("pair_cc_pmos_hv", "left"),
])
def test_opened_substrate_ring_fails(copy, name, side):
    cell = copy(name)
    cell.open_ring("substrate", side)
    assert_fails(cell.judge(), "substrate ring", "not inside a closed substrate ring")


@pytest.mark.parametrize("kind, name, side, gap, passed", [
    ("substrate", "pair_id_nmos_lv", "right", 0.0, True),
    ("substrate", "pair_id_nmos_lv", "right", 0.005, False),
    ("substrate", "pair_id_nmos_lv", "left", 0.005, False),
    ("substrate", "pair_cc_pmos_lv", "left", 0.005, False),
    ("well", "pair_cc_pmos_lv", "right", 0.005, False),
])
def test_ring_with_a_gap_of_one_grid_step(copy, kind, name, side, gap, passed):
    cell = copy(name)
    cell.slit_ring(kind, side, gap)
    line = cell.judge().only(f"{kind} ring")
    assert line.passed is passed, line
    if not passed:
        assert f"not inside a closed {kind} ring" in line.text


# The guarded device's well ring is its only ring, so no closed ring holds its unit and its devices fail too.
@pytest.mark.parametrize("name, held", [("guard_ring_well", False), ("pair_cc_pmos_lv", True)])
def test_opened_well_ring_fails(copy, name, held):
    cell = copy(name)
    cell.open_ring("well", "right")
    report = cell.judge()
    assert_fails(report, "well ring", "not inside a closed well ring")
    assert report.only("devices").passed is held
    assert ("no closed ring holds the 1 unit centre the group file lists" in report.only("devices").text) is not held
    assert len(report.failed()) == 2 - held


@pytest.mark.parametrize("name", ["guard_ring_well", "pair_id_pmos_lv"])
def test_well_ring_apart_from_the_devices_nwell_fails(copy, name):
    cell = copy(name)
    cell.cut_nwell()
    report = cell.judge()
    assert_fails(report, "well ring", "not inside a closed well ring: the NWell under the n+ tap ring does not cover")
    assert len(report.failed()) == 1


def test_well_ring_without_nwell_fails(copy):
    cell = copy("guard_ring_well")
    cell.top.remove(*[p for p in cell.top.polygons if (p.layer, p.datatype) == tech.NWELL])
    assert_fails(cell.judge(), "well ring", "not inside a closed well ring: no hole")


# The well ring's NWell would cut any substrate ring inside it, so only a group that lists the substrate ring
# first can have an outer ring that misses the inner one.
def test_rings_listed_outside_in_fail(copy):
    cell = copy("pair_id_pmos_lv")
    cell.group["rings"] = ["substrate", "well"]
    report = cell.judge()
    assert report.only("substrate ring").passed
    assert_fails(report, "well ring", "not inside a closed well ring that also holds its substrate ring")


def test_ring_missing_from_the_layout_fails(copy):
    cell = copy("pair_id_pmos_lv")
    cell.remove_ring("substrate")
    report = cell.judge()
    assert report.only("well ring").passed
    assert_fails(report, "substrate ring", "not inside a closed substrate ring")


def test_ring_the_layout_never_drew_fails(copy):
    cell = copy("pair_id_nmos_lv")
    cell.group["rings"] = ["well", "substrate"]
    report = cell.judge()
    assert_fails(report, "well ring", "not inside a closed well ring")
    assert report.only("substrate ring").passed


@pytest.mark.parametrize("name", ["pair_id_nmos_lv", "guard_ring_substrate"])
def test_group_without_rings_fails(copy, name):
    cell = copy(name)
    cell.group["rings"] = []
    assert_fails(cell.judge(), "rings", "names no ring")


# GUARDED DEVICE
# The listed centres only find the ring, so a centre anywhere in its hole will do, and one a grid step beyond
# its inner edge finds no ring.
@pytest.mark.parametrize("side, step, held", [(0, 0.005, True), (0, -0.005, False), (2, -0.005, True),
                                              (2, 0.005, False)])
def test_listed_centre_one_grid_step_from_the_ring(copy, side, step, held):
    cell = copy("guard_ring_substrate")
    x = round(cell.ring("substrate").hole[side] + step, 6)
    cell.group["units"]["M"] = [[x, cell.group["units"]["M"][0][1]]]
    report = cell.judge()
    line = report.only("devices")
    assert line.passed is held, line
    if not held:
        assert f"no closed ring holds the 1 unit centre the group file lists, at ({x:.4f}, " in line.text


def test_guarded_device_without_its_gate_net_fails(copy):
    cell = copy("guard_ring_substrate")
    cell.top.remove(cell.label("g"))
    report = cell.judge()
    assert_fails(report, "devices", "no device found")
    assert_fails(report, "substrate ring", "not judged")


def test_guarded_device_on_wrong_nets_fails(copy):
    cell = copy("guard_ring_substrate")
    cell.label("s").text = "d"
    assert_fails(cell.judge(), "devices", "has source and drain on d, not d, s")


@pytest.mark.parametrize("units, words", [
    ([[0.0, 0.0], [1.0, 0.0]], "M has 1 units, the group file lists 2"),
    ([], "M has 1 units, the group file lists 0"),
])
def test_guarded_device_count_differs_from_the_group_file(copy, units, words):
    cell = copy("guard_ring_substrate")
    cell.group["units"]["M"] = units
    assert_fails(cell.judge(), "units", words)


def test_guarded_device_without_listed_units_fails(copy):
    cell = copy("guard_ring_well")
    cell.group.pop("units")
    assert_fails(cell.judge(), "units", "lists no units")


def test_guarded_device_needs_one_role_with_three_nets(copy):
    cell = copy("guard_ring_well")
    cell.group["roles"]["M"].pop("source")
    assert_fails(cell.judge(), "devices", "exactly one role M")


# BARE RINGS
def bare(kind, root):
    return Copy(rings.guard_ring(kind, 3.0, 2.0, name=f"bare_ring_{kind}"), root)


@pytest.mark.parametrize("kind, net", [("substrate", "sub"), ("well", "well")])
def test_whole_bare_ring_passes(tmp_path, kind, net):
    report = bare(kind, tmp_path).judge()
    assert report.status == 0 and report.verdict == "PASS"
    assert [(line.cell, line.group, line.check) for line in report.lines] == [
        (f"bare_ring_{kind}", "ring", "tap"), (f"bare_ring_{kind}", "ring", f"{kind} ring")]
    assert report.only("tap").text == f"net {net} is drawn in one piece"


@pytest.mark.parametrize("kind", ["substrate", "well"])
@pytest.mark.parametrize("side", ["bottom", "top", "left", "right"])
def test_bare_ring_without_a_side_fails(tmp_path, kind, side):
    cell = bare(kind, tmp_path)
    cell.open_ring(kind, side)
    assert_fails(cell.judge(), f"{kind} ring", f"group ring is not inside a closed {kind} ring: no hole")


@pytest.mark.parametrize("kind", ["substrate", "well"])
@pytest.mark.parametrize("side, gap, passed", [("left", 0.0, True), ("left", 0.005, False), ("right", 0.005, False)])
def test_bare_ring_with_a_gap_of_one_grid_step(tmp_path, kind, side, gap, passed):
    cell = bare(kind, tmp_path)
    cell.slit_ring(kind, side, gap)
    line = cell.judge().only(f"{kind} ring")
    assert line.passed is passed, line
    if not passed:
        assert f"not inside a closed {kind} ring" in line.text


# The group's hole grows past the ring's inner edge by one grid step on one side.
@pytest.mark.parametrize("kind", ["substrate", "well"])
@pytest.mark.parametrize("side, step", [(0, -0.005), (1, -0.005), (2, 0.005), (3, 0.005)])
def test_hole_past_the_inner_edge_fails(tmp_path, kind, side, step):
    cell = bare(kind, tmp_path)
    cell.group["hole"][side] = round(cell.group["hole"][side] + step, 6)
    assert_fails(cell.judge(), f"{kind} ring", f"not inside a closed {kind} ring")


@pytest.mark.parametrize("kind", ["substrate", "well"])
def test_hole_inside_the_inner_edge_passes(tmp_path, kind):
    cell = bare(kind, tmp_path)
    x0, y0, x1, y1 = cell.group["hole"]
    cell.group["hole"] = [x0 + 1, y0 + 0.5, x1 - 1, y1 - 0.5]
    assert cell.judge().status == 0


@pytest.mark.parametrize("kind", ["substrate", "well"])
def test_bare_ring_without_its_hole_fails(tmp_path, kind):
    cell = bare(kind, tmp_path)
    cell.group.pop("hole")
    report = cell.judge()
    assert_fails(report, "tap", "gives no hole")
    assert_fails(report, f"{kind} ring", "not judged")


@pytest.mark.parametrize("kind, net", [("substrate", "sub"), ("well", "well")])
def test_bare_ring_without_its_net_label_fails(tmp_path, kind, net):
    cell = bare(kind, tmp_path)
    cell.top.remove(cell.label(net))
    report = cell.judge()
    assert_fails(report, "tap", f"the tap net not in the layout: {net}")
    assert_fails(report, f"{kind} ring", f"but that ring is not on net {net}")


# The label moves to a Metal1 square of its own outside the ring, so the net exists in one piece but not on the tap.
@pytest.mark.parametrize("kind, net", [("substrate", "sub"), ("well", "well")])
def test_bare_ring_on_another_net_fails(tmp_path, kind, net):
    cell = bare(kind, tmp_path)
    cell.top.add(gdstk.rectangle((10, 10), (11, 11), layer=tech.METAL1[0], datatype=tech.METAL1[1]))
    cell.label(net).origin = (10.5, 10.5)
    report = cell.judge()
    assert report.only("tap").passed
    assert_fails(report, f"{kind} ring", f"but that ring is not on net {net}")


# Without its contacts the ring's Metal1 and its label are apart from the tap diffusion.
@pytest.mark.parametrize("kind, net", [("substrate", "sub"), ("well", "well")])
def test_bare_ring_without_contacts_fails(tmp_path, kind, net):
    cell = bare(kind, tmp_path)
    cell.top.remove(*[p for p in cell.top.polygons if (p.layer, p.datatype) == tech.CONT])
    report = cell.judge()
    assert report.only("tap").passed
    assert_fails(report, f"{kind} ring", f"but that ring is not on net {net}")


@pytest.mark.parametrize("kind, net", [("substrate", "sub"), ("well", "well")])
def test_bare_ring_net_in_two_pieces_fails(tmp_path, kind, net):
    cell = bare(kind, tmp_path)
    cell.top.add(gdstk.rectangle((10, 10), (11, 11), layer=tech.METAL1[0], datatype=tech.METAL1[1]),
                 gdstk.Label(net, (10.5, 10.5), layer=tech.METAL1[0], texttype=tech.TEXT))
    report = cell.judge()
    assert_fails(report, "tap", f"the tap net drawn in separate pieces: {net} (2 pieces)")
    assert report.only(f"{kind} ring").passed


def test_bare_well_ring_over_a_cut_nwell_fails(tmp_path):
    cell = bare("well", tmp_path)
    cell.cut_nwell()
    assert_fails(cell.judge(), "well ring", "the NWell under the n+ tap ring does not cover the group's hole")


def test_bare_well_ring_without_nwell_fails(tmp_path):
    cell = bare("well", tmp_path)
    cell.top.remove(*[p for p in cell.top.polygons if (p.layer, p.datatype) == tech.NWELL])
    assert_fails(cell.judge(), "well ring", "not inside a closed well ring: no hole")


@pytest.mark.parametrize("kind, other", [("substrate", "well"), ("well", "substrate")])
def test_bare_ring_of_the_other_kind_fails(tmp_path, kind, other):
    cell = bare(kind, tmp_path)
    cell.group["rings"] = [other]
    assert_fails(cell.judge(), f"{other} ring", f"not inside a closed {other} ring")


@pytest.mark.parametrize("change, check, words", [
    (lambda group: group.update(rings=[]), "rings", "names no ring"),
    (lambda group: group["roles"].update(ring={"drain": "sub"}), "tap", "exactly one role ring"),
    (lambda group: group["roles"].update(guard={"tap": "sub"}), "tap", "exactly one role ring"),
])
def test_bare_ring_group_faults_fail(tmp_path, change, check, words):
    cell = bare("substrate", tmp_path)
    change(cell.group)
    assert_fails(cell.judge(), check, words)


# PAIR DEVICES
def test_pair_with_a_role_net_missing_fails(copy):
    cell = copy("pair_id_nmos_lv")
    cell.top.remove(cell.label("d1"))
    assert_fails(cell.judge(), "devices", "role nets not in the layout: d1")


def test_pair_without_b_devices_is_not_judged(copy):
    cell = copy("pair_id_nmos_lv")
    cell.top.remove(cell.label("g2"))
    report = cell.judge()
    assert_fails(report, "devices", "no B device found")
    for check in ("sizes", "centroid", "symmetry", "ends", "substrate ring"):
        assert_fails(report, check, "not judged")


# UNIT COUNTS
# Two units of one half go, one each side of its centroid, so the centroid and the symmetry still pass.
@pytest.mark.parametrize("listed, words", [
    (False, "B has 2 units, the group file lists 4; the halves differ, A has 4 units and B 2"),
    (True, "A 4, B 2, dummy 2: the halves differ, A has 4 units and B 2"),
])
def test_half_short_of_two_units_fails(copy, listed, words):
    cell = copy("pair_id_pmos_lv")
    cell.delete("B", [0, -1], listed)
    report = cell.judge()
    assert report.only("centroid").passed and report.only("symmetry").passed
    assert_fails(report, "units", words)


@pytest.mark.parametrize("role", ["A", "dummy"])
def test_role_count_off_the_group_file_fails(copy, role):
    cell = copy("pair_cc_nmos_lv")
    cell.group["units"][role] = cell.group["units"][role][:-1]
    listed = len(cell.group["units"][role])
    assert_fails(cell.judge(), "units", f"{role} has {listed + 1} units, the group file lists {listed}")


@pytest.mark.parametrize("change, words", [
    (lambda group: group.pop("units"), "the group file lists no units to compare with"),
    (lambda group: group["units"].pop("dummy"), "the group file lists no units of dummy"),
    (lambda group: group["units"].update(C=[[0, 0]]), "units of unknown roles C"),
])
def test_pair_group_without_its_unit_list_fails(copy, change, words):
    cell = copy("pair_id_nmos_lv")
    change(cell.group)
    assert_fails(cell.judge(), "units", words)


def pair_group(counts):
    return MatchedGroup("pair", "differential pair", "", {}, ("substrate",),
                        units={role: ((0, 0),) * count for role, count in counts.items()})


@pytest.mark.parametrize("a, b", [(2, 3), (3, 2)])
def test_unequal_halves_fail_in_either_order(a, b):
    members = joined(row(*enumerate(["dummy"] + ["A"] * a + ["B"] * b + ["dummy"])))
    line = pair.units(members, pair_group({"A": a, "B": b, "dummy": 2}))
    assert not line.passed
    assert line.text == f"A {a}, B {b}, dummy 2: the halves differ, A has {a} units and B {b}"


def test_no_a_devices_still_judges_the_counts(copy):
    cell = copy("pair_id_nmos_lv")
    cell.top.remove(cell.label("g1"))
    report = cell.judge()
    assert_fails(report, "units", "A has 0 units, the group file lists 2")
    assert_fails(report, "sizes", "not judged")


# UNIT SIZES
# Activ drawn under the gate head beyond one unit lengthens that unit's gate region by the head's overlap, so
# the extractor reads a longer L for it while its centre hardly moves.
def lengthen_gate(cell, role, index, height=0.05):
    x, y = cell.group["units"][role][index]
    parameters = next(parameters for name, _, parameters in build.CELLS if name == cell.pair.name)
    length, top = parameters["length"], y + parameters["width"] / 2
    cell.top.add(gdstk.rectangle((x - length / 2, top), (x + length / 2, top + height),
                                 layer=tech.ACTIV[0], datatype=tech.ACTIV[1]))


@pytest.mark.parametrize("name, role, index", [
    ("pair_id_nmos_lv", "A", 0), ("pair_id_nmos_lv", "B", -1), ("pair_id_nmos_lv", "dummy", 0),
    ("pair_cc_pmos_hv", "A", -1), ("pair_cc_pmos_hv", "dummy", -1)])
def test_one_unit_of_another_size_fails(copy, name, role, index):
    cell = copy(name)
    lengthen_gate(cell, role, index)
    line = assert_fails(cell.judge(), "sizes", "1 devices differ")
    assert line.text.split(": ", 1)[1].startswith(f"{role} at ")


def unit(size, x=0):
    return layout.Transistor("nmos", "g", frozenset(("d", "s")), None, (Fraction(x), Fraction(0)), size)


DBU = Fraction(1, 1000)


@pytest.mark.parametrize("sizes, passed, odd", [
    ([(1, Fraction(1, 2)), (1, Fraction(1, 2)), (1, Fraction(1, 2))], True, ""),
    ([(1, Fraction(1, 2)), (1, Fraction(1, 2)), (1, Fraction(1, 2) + DBU)], False, "0.5010"),
    ([(1, Fraction(1, 2) + DBU), (1, Fraction(1, 2)), (1, Fraction(1, 2))], False, "0.5010"),
    ([(1, Fraction(1, 2)), (1 + DBU, Fraction(1, 2)), (1, Fraction(1, 2))], False, "W 1.0010"),
    ([(1 - DBU, Fraction(1, 2)), (1, Fraction(1, 2)), (1, Fraction(1, 2))], False, "W 0.9990"),
])
def test_sizes_name_the_units_off_the_common_size_in_either_order(sizes, passed, odd):
    members = {"A": [unit(sizes[0], 0)], "B": [unit(sizes[1], 1)], "dummy": [unit(sizes[2], 2)]}
    result = pair_sizes(members)
    assert result.passed is passed
    assert odd in result.text
    if not passed:
        assert result.text.startswith("1 devices differ from W 1.0000 x L 0.5000 um")


def test_sizes_of_two_halves_split_evenly_fail_in_either_order():
    small, large = (1, Fraction(1, 2)), (1, Fraction(1, 2) + DBU)
    first = pair_sizes({"A": [unit(small)], "B": [unit(large)], "dummy": []})
    second = pair_sizes({"A": [unit(large)], "B": [unit(small)], "dummy": []})
    assert not first.passed and not second.passed
    assert first.text.split(":")[0] == second.text.split(":")[0]


# INPUTS
def garble_gds(cell):
    cell.gds.write_bytes(random.Random(1).randbytes(4096))


def truncate_gds(cell):
    cell.gds.write_bytes(cell.gds.read_bytes()[:2000])


def garble_json(cell):
    cell.json.write_text('{"cell": "guard_ring_well", "groups": [')


def edit(change):
    def damage(cell):
        change(cell.data)
        cell.json.write_text(json.dumps(cell.data))
    return damage


@pytest.mark.parametrize("damage, check", [
    pytest.param(lambda cell: cell.gds.unlink(), "read", id="no gds"),
    pytest.param(lambda cell: cell.json.unlink(), "read", id="no json"),
    pytest.param(garble_gds, "read", id="garbled gds"),
    pytest.param(truncate_gds, "read", id="truncated gds"),
    pytest.param(garble_json, "read", id="garbled json"),
    pytest.param(edit(lambda data: data.update(cell="guard_ring_substrate")), "read", id="json of another cell"),
    pytest.param(edit(lambda data: data["groups"][0].pop("rings")), "read", id="no rings"),
    pytest.param(edit(lambda data: data["groups"][0].update(rings=["moat"])), "read", id="unknown ring"),
    pytest.param(edit(lambda data: data["groups"][0].update(kind="resistor ladder")), "kind", id="unknown kind"),
    pytest.param(edit(lambda data: data.update(groups=data["groups"][0])), "read", id="groups not a list"),
    pytest.param(edit(lambda data: data["groups"][0].update(name="guarded device")), "read", id="name of two words"),
    pytest.param(edit(lambda data: data["groups"][0].update(name="")), "read", id="empty name"),
])
def test_missing_or_garbled_input_fails(made, copy, damage, check):
    cell = copy("guard_ring_well")
    build.write(made["guard_ring_substrate"], cell.root)
    damage(cell)
    report = rules(cell.root)
    line = assert_fails(report, check)
    assert line.cell == "guard_ring_well"
    assert all(line.passed for line in report.lines if line.cell == "guard_ring_substrate")


def test_empty_gds_folder_fails(tmp_path):
    (tmp_path / "gds").mkdir()
    (tmp_path / "groups").mkdir()
    report = rules(tmp_path)
    assert report.status == 1 and report.verdict == "FAIL"
    assert report.only("read").text.startswith("no GDS in")


def test_missing_folders_fail(tmp_path):
    report = rules(tmp_path / "nowhere")
    assert report.status == 1 and report.verdict == "FAIL"


def test_crash_in_a_check_fails(copy, monkeypatch):
    def crash(drawing, group):
        raise ZeroDivisionError("planted")

    monkeypatch.setitem(run.KINDS, "guarded device", crash)
    report = copy("guard_ring_well").judge()
    assert_fails(report, "error", "ZeroDivisionError: planted")


def test_cell_without_matched_groups_fails_and_names_the_cell(copy):
    cell = copy("pair_cc_pmos_lv")
    cell.data["groups"] = []
    report = cell.judge()
    assert report.status == 1 and report.verdict == "FAIL"
    assert [(line.cell, line.group, line.check, line.passed, line.text) for line in report.lines] == [
        ("pair_cc_pmos_lv", "-", "groups", False, "the group file of pair_cc_pmos_lv lists no matched group")]


# CAPACITOR ARRAYS
def unit_references(cell, column, row):
    pitch = cell.pair.pitch
    return [reference for reference in cell.top.references
            if abs(reference.origin[0] - column * pitch) < 1e-6 and abs(reference.origin[1] - row * pitch) < 1e-6]


def rebuilt(cache, tmp_path, name="cap_array_small"):
    parameters = next(parameters for cell, _, parameters in build.CELLS if cell == name)
    made = caps.array(name=name, cache=cache, **parameters)
    build.write(made, tmp_path)
    return rules(tmp_path)


@pytest.mark.parametrize("name", ["cap_array_small", "cap_array_7bit"])
def test_deleted_dummy_ring_names_the_missing_dummies(cache, tmp_path, monkeypatch, name):
    monkeypatch.setattr(caps, "ring_positions", lambda columns, rows: [])
    line = assert_fails(rebuilt(cache, tmp_path, name), "dummy ring", "missing dummies: ")
    assert "outer positions hold group units: c" in line.text


def test_removed_ring_dummy_leaves_a_hole_in_the_grid(copy):
    cell = copy("cap_array_small")
    cell.remove(unit_references(cell, 0, 3))
    assert_fails(cell.judge(), "grid", "1 empty")


def test_removed_core_unit_fails_its_group_count(copy):
    cell = copy("cap_array_small")
    unit = next(cap for cap in cell.pair.units if cap.role == "c4")
    cell.remove(unit_references(cell, unit.column, unit.row))
    report = cell.judge()
    assert_fails(report, "units", "group c4 has 7 units, not 8")


def test_swapped_units_of_two_groups_move_both_centroids(cache, tmp_path, monkeypatch):
    assign = caps.assign

    def swapped(sizes, rows, columns, tracks):
        placed = assign(sizes, rows, columns, tracks)
        first = next(where for where, net in sorted(placed.items()) if net == "c4")
        second = next(where for where, net in sorted(placed.items()) if net == "c3")
        placed[first], placed[second] = "c3", "c4"
        return placed

    monkeypatch.setattr(caps, "assign", swapped)
    line = assert_fails(rebuilt(cache, tmp_path), "centroid")
    assert "group c3" in line.text and "group c4" in line.text


@pytest.mark.parametrize("distance, passed", [(1, True), (2, False)])
def test_second_single_unit_is_held_to_one_pitch_from_the_centre(cache, tmp_path, monkeypatch, distance, passed):
    assign = caps.assign

    def moved(sizes, rows, columns, tracks):
        placed = assign(sizes, rows, columns, tracks)
        old = next(where for where, net in placed.items() if net == "c1")
        new = next(where for where, net in sorted(placed.items())
                   if net == caps.SPARE and max(abs(where[0] - 2), abs(where[1] - 2)) == distance)
        placed[old], placed[new] = caps.SPARE, "c1"
        return placed

    monkeypatch.setattr(caps, "assign", moved)
    report = rebuilt(cache, tmp_path)
    line = report.only("centroid")
    assert line.passed is passed, line
    assert "c1" in line.text and f" {distance * 4}.0000 um" in line.text


def test_top_plate_outside_the_shield_fails(copy):
    cell = copy("cap_array_small")
    x = cell.pair.pitch * 3 + cell.pair.unit / 2
    strips = [p for p in cell.top.polygons if (p.layer, p.datatype) == tech.TOPMETAL2
              and abs((p.bounding_box()[0][0] + p.bounding_box()[1][0]) / 2 - x) < 1e-6
              and p.bounding_box()[1][0] - p.bounding_box()[0][0] < 2.5]
    assert len(strips) == 1
    cell.remove(strips)
    assert_fails(cell.judge(), "shield", "outside TopMetal2 on shield")


def test_opened_substrate_ring_around_an_array_fails(copy):
    cell = copy("cap_array_7bit")
    cell.open_ring("substrate", "left")
    report = cell.judge()
    assert_fails(report, "substrate ring", "its MIM spans")
    assert_fails(report, "units", "no closed ring holds the ")


@pytest.mark.parametrize("change, check, words", [
    (lambda group: group["sizes"].update(c4=7), "units", "group c4 has 8 units, not 7"),
    (lambda group: group["roles"].pop("dummy"), "units", "needs a dummy role"),
    (lambda group: group["roles"]["dummy"].update(top="top"), "units", "both plates on the shield"),
    (lambda group: group["roles"]["c2"].update(top="shield"), "units", "share one top plate"),
    (lambda group: group["roles"]["c2"].update(bottom="c3"), "units", "bottom-plate net of its own"),
    (lambda group: group["roles"]["spare"].update(bottom="c0"), "units", "a spare must"),
    (lambda group: group["roles"]["c4"].update(bottom="c9"), "units", "nets not in the layout: c9"),
    (lambda group: group.pop("sizes"), "units", "unit count of every group"),
    (lambda group: group["sizes"].pop("c0"), "units", "c0 is in one only"),
])
def test_capacitor_group_faults_fail(copy, change, check, words):
    cell = copy("cap_array_small")
    change(cell.group)
    assert_fails(cell.judge(), check, words)


@pytest.mark.parametrize("sizes", [{"c0": 0}, {"c0": "1"}, {"c0": True}, [], {}])
def test_garbled_sizes_fail_to_read(copy, sizes):
    cell = copy("cap_array_small")
    cell.group["sizes"] = sizes
    assert_fails(cell.judge(), "read", "sizes")


def capacitor(x, y, bottom="a", top="t", size=(Fraction(2), Fraction(2))):
    return layout.Capacitor(top, bottom, None, (Fraction(x), Fraction(y)), size)


def ring_of(inner, shield="s", top="t", exits=()):
    members = []
    for x in range(5):
        for y in range(5):
            if x in (0, 4) or y in (0, 4):
                members.append(capacitor(4 * x, 4 * y, shield, top if (x, y) in exits else shield))
            else:
                members.append(capacitor(4 * x, 4 * y, inner.get((x, y), "a")))
    return members


NETS = {"top": "t", "shield": "s", "groups": {"a": 8, "b": 1}}


@pytest.mark.parametrize("exits, passed", [((), True), (((4, 2),), True), (((4, 2), (0, 2)), False),
                                           (((0, 2), (4, 2)), False)])
def test_at_most_one_dummy_carries_the_top_plate(exits, passed):
    members = ring_of({(2, 2): "b"}, exits=exits)
    grid, result = caparray.positions(members)
    assert result.passed
    line = caparray.dummy_ring(members, grid, NETS)
    assert line.passed is passed, line


@pytest.mark.parametrize("dx, passed", [(Fraction(1, 200), True), (Fraction(6, 1000), False),
                                        (-Fraction(1, 200), True), (-Fraction(6, 1000), False)])
def test_centroid_limit_is_one_grid_step_for_an_even_group(dx, passed):
    members = ring_of({(1, 1): "b", (3, 3): "b", (2, 2): "c"})
    grid, _ = caparray.positions(members)
    moved = [capacitor(c.centre[0] + (dx if c.bottom == "b" else 0), c.centre[1], c.bottom, c.top) for c in members]
    nets = {"top": "t", "shield": "s", "groups": {"a": 6, "b": 2, "c": 1}}
    line = caparray.centroid(None, moved, grid, nets)
    assert line.passed is passed, line


@pytest.mark.parametrize("first, second, passed", [
    ((Fraction(2), Fraction(2)), (Fraction(2), Fraction(2)), True),
    ((Fraction(2), Fraction(2)), (Fraction(2), Fraction(2) + DBU), False),
    ((Fraction(2) + DBU, Fraction(2)), (Fraction(2), Fraction(2)), False),
])
def test_mim_sizes_name_the_odd_unit_in_either_order(first, second, passed):
    members = [capacitor(0, 0, size=first)] + [capacitor(4 * k, 0, size=second) for k in range(1, 3)]
    members = members if first == (Fraction(2), Fraction(2)) else members[::-1]
    line = caparray.sizes(members)
    assert line.passed is passed
    if not passed:
        assert line.text.startswith("1 MIMs differ from")


def test_units_off_the_grid_fail():
    members = ring_of({})
    members[7] = capacitor(members[7].centre[0] + Fraction(1, 100), members[7].centre[1], "a")
    grid, line = caparray.positions(members)
    assert grid is None and not line.passed


# CURRENT MIRRORS
@pytest.mark.parametrize("dx, passed", [(0.005, True), (0.006, False), (-0.005, True), (-0.010, False)])
def test_output_centroid_limit_is_one_grid_step(copy, dx, passed):
    cell = copy("mirror_nmos_lv")
    cell.move(cell.units("out2"), dx, 0.0)
    line = cell.judge().only("centroid")
    assert line.passed is passed, line


def test_reference_off_the_centre_fails(cache, tmp_path, monkeypatch):
    monkeypatch.setattr(mirrors, "pattern", lambda counts: "RABBRBAB")
    parameters = next(parameters for name, _, parameters in build.CELLS if name == "mirror_nmos_lv")
    build.write(mirrors.current_mirror(name="mirror_nmos_lv", cache=cache, **parameters), tmp_path)
    line = assert_fails(rules(tmp_path), "centroid")
    assert "out1 off by" in line.text


@pytest.mark.parametrize("end", [0, -1])
def test_output_at_a_row_end_fails(copy, end):
    cell = copy("mirror_pmos_hv")
    cell.remove([cell.units("dummy")[end]])
    assert_fails(cell.judge(), "ends", "not a dummy: out1 at")


@pytest.mark.parametrize("change, words", [
    (lambda roles: roles["reference"].update(gate="out1"), "diode-connected"),
    (lambda roles: roles["out1"].update(gate="b2"), "share the reference's gate"),
    (lambda roles: roles.pop("dummy"), "needs the roles"),
    (lambda roles: roles["out2"].update(drain="out1"), "drains of their own"),
    (lambda roles: roles["dummy"].update(gate="in"), "dummies' gate"),
    (lambda roles: [roles.pop("out1"), roles.pop("out2")], "at least one output"),
    (lambda roles: roles["out1"].update(drain="out9"), "role nets not in the layout: out9"),
])
def test_mirror_role_faults_fail(copy, change, words):
    cell = copy("mirror_nmos_lv")
    change(cell.group["roles"])
    report = cell.judge()
    assert report.status == 1
    assert any(words in line.text for line in report.failed()), report.failed()


def mirror_unit(x, drain="out1", gate="in"):
    return layout.Transistor("nmos", gate, frozenset((drain, "s")), None, (Fraction(x), Fraction(0)), (1, 1))


@pytest.mark.parametrize("first, second", [(0, Fraction(1, 100)), (Fraction(1, 100), 0)])
def test_worst_output_centroid_fails_in_either_order(first, second):
    members = {"reference": [mirror_unit(5, "in"), mirror_unit(6, "in")],
               "out1": [mirror_unit(4 + first), mirror_unit(7 + first)],
               "out2": [mirror_unit(3 + second, "out2"), mirror_unit(8 + second, "out2")], "dummy": []}
    line = mirror.centroid(members, ["out1", "out2"])
    assert not line.passed
    assert "0.0100" in line.text


# Two units of out2 go, one each side of the centre, so the centroids still pass. With the group file edited to
# match, the ratio alone is short, and with its ratios made 1:1:1 as well the counts pass and the gaps fail.
@pytest.mark.parametrize("listed, ratios, words", [
    (False, None, "out2 has 2 units, the group file lists 4; out2 has 2 units, but its ratio 2:1 on the "
                  "reference's 2 asks for 4"),
    (True, None, "dummy 2: out2 has 2 units, but its ratio 2:1 on the reference's 2 asks for 4"),
    (True, [1, 1, 1], ""),
])
def test_mirror_output_short_of_its_ratio_fails(copy, listed, ratios, words):
    cell = copy("mirror_nmos_lv")
    cell.delete("out2", [0, -1], listed)
    if ratios:
        cell.group["ratios"] = ratios
    report = cell.judge()
    assert report.only("centroid").passed
    if words:
        assert_fails(report, "units", words)
    else:
        assert report.only("units").passed
        assert_fails(report, "ends", "empty positions at")


def test_mirror_outputs_swapped_fail(copy):
    cell = copy("mirror_nmos_lv")
    first, second = cell.label("out1"), cell.label("out2")
    first.text, second.text = "out2", "out1"
    report = cell.judge()
    assert report.only("devices").passed and report.only("centroid").passed
    line = assert_fails(report, "units", "out1 has 4 units, the group file lists 2")
    assert "out2 has 2 units, the group file lists 4" in line.text


@pytest.mark.parametrize("change, words", [
    (lambda group: group.pop("units"), "lists no units to compare with"),
    (lambda group: group.pop("ratios"), "lists no ratios to compare with"),
    (lambda group: [group.pop("ratios"), group.pop("units")], "lists no units and no ratios"),
    (lambda group: group.update(ratios=[1, 1]), "lists 2 ratios for the reference and 2 outputs"),
    (lambda group: group.update(ratios=[1, 2, 1]), "out1 has 2 units, but its ratio 2:1"),
])
def test_mirror_group_without_counts_or_ratios_fails(copy, change, words):
    cell = copy("mirror_nmos_lv")
    change(cell.group)
    assert_fails(cell.judge(), "units", words)


def mirror_group(ratios, counts):
    return MatchedGroup("mirror", "current mirror", "", {}, ("substrate",), ratios=tuple(ratios),
                        units={role: ((0, 0),) * count for role, count in counts.items()})


# A reference ratio other than 1 asks each output for its share of the reference's units.
@pytest.mark.parametrize("counts, passed", [
    ({"reference": 2, "out1": 3, "dummy": 2}, True),
    ({"reference": 2, "out1": 4, "dummy": 2}, False),
    ({"reference": 4, "out1": 3, "dummy": 2}, False),
])
def test_mirror_ratio_of_whole_numbers_other_than_one(counts, passed):
    members = {role: [mirror_unit(k) for k in range(count)] for role, count in counts.items()}
    line = mirror.units(members, mirror_group((2, 3), counts), ["out1"])
    assert line.passed is passed, line


# The script judges where each unit sits, not which way it faces, so a mirror whose reference units all face one way
# and whose outputs face the other passes. Implant shadowing and the drain side would then differ between them.
@pytest.mark.xfail(strict=True, reason="listed miss: the script does not judge the units' orientation")
def test_units_facing_one_way_fail(cache, tmp_path, monkeypatch):
    row_units = rows.row_units

    def one_way(roles, row, y, mirror_y, pitch):
        units = row_units(roles, row, y, mirror_y, pitch)
        for unit in units:
            unit.mirror_x = unit.role != "R"
        return units

    monkeypatch.setattr(rows, "row_units", one_way)
    parameters = next(parameters for name, _, parameters in build.CELLS if name == "mirror_nmos_lv")
    build.write(mirrors.current_mirror(name="mirror_nmos_lv", cache=cache, **parameters), tmp_path)
    report = rules(tmp_path)
    assert report.status == 1, [line.text for line in report.lines]
