import contextlib
import io
import re
from dataclasses import dataclass, field, replace

import gdstk
import pytest

from mouldkit import build, caps, pairs, rings, tech
from mouldkit.pcells import PcellCache
from mouldkit.rules import run
from report_lines import parse_lines

TOTAL = re.compile(r"rules (PASS|FAIL): (\d+) cells, (\d+) checks, (\d+) failed")
UNIT_LABEL = (51, 0)   # the kit's device label at each unit's gate centre
LATCH = dict(device="lv_nmos", width=1.0, length=0.5, pattern="ABBA")
INPUT = dict(device="hv_pmos", width=1.0, length=0.5, rows=("AB", "BA"))
ARRAY = dict(sizes=caps.binary(4), unit=2.0)
STEP = 0.60       # between the risers of one cell's buses
TRUNK_PITCH = 0.80
GAP = 3.0         # between the placed cells' outlines

# NETS OF THE COMPOSITE CELL
# Both pairs and the extra device share the gate nets inp and inn, and vss is the latch's body and dummy gate,
# the input pair's substrate ring and the extra device's source.
LATCH_NETS = {"d1": "x1", "d2": "x2", "g1": "inp", "g2": "inn", "s": "tail", "b": "vss"}
INPUT_NETS = {"d1": "o1", "d2": "o2", "g1": "inp", "g2": "inn", "s": "cs", "b": "vdd", "sub": "vss"}


@pytest.fixture(scope="module")
def cache(tmp_path_factory):
    cache = PcellCache(folder=str(tmp_path_factory.mktemp("pcells")))
    cache.make(pairs.interdigitated_pcells(**LATCH) + pairs.common_centroid_pcells(**INPUT)
               + caps.array_pcells(**ARRAY))
    return cache


# COMPOSITE CELL
@dataclass
class Placed:
    made: object
    origin: tuple
    nets: dict        # library net -> net of the composite cell


@dataclass
class Composite:
    """A top cell that places library cells and draws devices of its own, written as build.write writes a cell."""
    name: str
    cell: gdstk.Cell = None
    groups: list = field(default_factory=list)
    pins: dict = field(default_factory=dict)
    source: str = ""
    risers: list = field(default_factory=list)     # (net, x, y)
    extra: tuple = None                            # gate centre of the device drawn in the top cell
    labels: dict = field(default_factory=dict)     # net -> (layer, x, y) where no riser carries it

    def __post_init__(self):
        self.cell = gdstk.Cell(self.name)
        self.source = f"a composite test cell named {self.name}"

    @property
    def spice(self):
        return f".subckt {self.name} {' '.join(sorted(self.pins))}\n.ends\n"

    def rect(self, layer, x0, y0, x1, y1):
        tech.rectangle(self.cell, layer, x0, y0, x1, y1)

    def place(self, made, origin, nets, name):
        """Places a library cell, its group renamed and moved into the top cell, and its pins listed for labels."""
        self.cell.add(gdstk.Reference(made.cell, origin))
        group, = made.groups
        self.groups.append(replace(
            group, name=name,
            roles={role: {terminal: nets[net] for terminal, net in terminals.items()}
                   for role, terminals in group.roles.items()},
            units=group.units and {role: tuple((round(x + origin[0], 6), round(y + origin[1], 6)) for x, y in points)
                                   for role, points in group.units.items()}))
        placed = Placed(made, origin, nets)
        for net, pin in made.pins.items():
            if net in nets:
                x, y = pin["point"]
                self.labels.setdefault(nets[net], (pin["layer"], x + origin[0], y + origin[1]))
        return placed

    def rise(self, placed, net, step=0):
        """A riser from a placed cell's pin, moved step risers along its bus."""
        pin = placed.made.pins[net]
        x, y = pin["point"]
        if pin["layer"] == tech.METAL2:
            x += step * STEP
        self.riser(placed.nets[net], pin["layer"], x + placed.origin[0], y + placed.origin[1])

    def riser(self, net, layer, x, y):
        """Vias from layer up to Metal4 at x, y, whose Metal4 later runs up to the net's trunk."""
        half, pad = tech.VIA_SIZE / 2, 0.15
        start = tech.METAL_STACK.index(layer)
        for via, upper in zip(tech.VIA_STACK[start:3], tech.METAL_STACK[start + 1:4]):
            self.rect(via, x - half, y - half, x + half, y + half)
            self.rect(upper, x - pad, y - pad, x + pad, y + pad)
        self.risers.append((net, tech.snap(x), tech.snap(y)))

    def transistor(self, x, y, gate, source, drain):
        """An NMOS of W 1 x L 0.5 um with its Activ corner at x, y, each terminal rising to its net."""
        self.extra = (tech.snap(x + 0.75), tech.snap(y + 0.5))
        self.rect(tech.ACTIV, x, y, x + 1.5, y + 1.0)
        self.rect(tech.GATPOLY, x + 0.5, y - 0.2, x + 1.0, y + 1.6)
        for cx, cy, net in ((x + 0.25, y + 0.5, source), (x + 0.75, y + 1.4, gate), (x + 1.25, y + 0.5, drain)):
            self.rect(tech.CONT, cx - 0.08, cy - 0.08, cx + 0.08, cy + 0.08)
            self.rect(tech.METAL1, cx - 0.15, cy - 0.15, cx + 0.15, cy + 0.15)
            self.riser(net, tech.METAL1, cx, cy)

    def finish(self, split=(), unlabelled=()):
        """Metal4 from every riser up to its net's Metal5 trunk above the cell, and one label for each net.

        split: nets whose trunk is cut in the middle, each half labelled. unlabelled: nets left without a label.
        """
        by_net = {}
        for net, x, y in self.risers:
            by_net.setdefault(net, []).append((x, y))
        placed = sorted(self.risers, key=lambda riser: riser[1])
        for (net, x, _), (other, next_x, _) in zip(placed, placed[1:]):
            assert net == other or next_x - x >= 0.5, f"risers of {net} and {other} at {x} and {next_x} um touch"
        (_, _), (_, top) = self.cell.bounding_box()
        for number, (net, points) in enumerate(sorted(by_net.items())):
            y = tech.snap(top + 1.0 + number * TRUNK_PITCH)
            for x, low in points:
                self.rect(tech.METAL4, x - 0.10, low - 0.15, x + 0.10, y + 0.15)
                self.rect(tech.VIA4, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
            xs = sorted(x for x, _ in points)
            pieces = [xs]
            if net in split:
                middle = (xs[0] + xs[-1]) / 2
                pieces = [[x for x in xs if x < middle], [x for x in xs if x >= middle]]
            for piece in pieces:
                self.rect(tech.METAL5, piece[0] - 0.25, y - 0.15, piece[-1] + 0.25, y + 0.15)
                if net not in unlabelled:
                    tech.label(self.cell, self.pins, net, tech.METAL5, piece[0], y)
        for net, (layer, x, y) in self.labels.items():
            if net not in by_net and net not in unlabelled:
                tech.label(self.cell, self.pins, net, layer, x, y)

    def judge(self, root):
        build.write(self, root)
        return rules(root)


def rules(root):
    printed = io.StringIO()
    with contextlib.redirect_stdout(printed):
        status = run.main([str(root / "gds"), str(root / "groups")])
    _, lines = parse_lines(status, printed.getvalue(), TOTAL)
    return status, lines


def lines_of(lines, group):
    return {line.check: line for line in lines if line.group == group}


def outline(made):
    return made.cell.bounding_box()


def unit_references(made, point):
    """The references of a library cell whose unit label sits on a listed gate centre."""
    found = []
    for reference in made.cell.references:
        labels = reference.get_labels(depth=0, layer=UNIT_LABEL[0], texttype=UNIT_LABEL[1])
        if labels and all(abs(a - b) < 1e-6 for a, b in zip(labels[0].origin, point)):
            found.append(reference)
    return found


def open_rings(made, kind):
    """Removes the tap Activ of a library cell's ring of one kind."""
    ring = next(ring for ring in made.rings if ring.kind == kind)
    x0, y0, x1, y1 = ring.hole
    width = ring.width
    sides = [(x0 - width, y0 - width, x1 + width, y0), (x0 - width, y1, x1 + width, y1 + width),
             (x0 - width, y0, x0, y1), (x1, y0, x1 + width, y1)]
    found = [polygon for polygon in made.cell.polygons if (polygon.layer, polygon.datatype) == tech.ACTIV
             and any(all(abs(a - b) < 1e-6 for a, b in zip((*polygon.bounding_box()[0], *polygon.bounding_box()[1]),
                                                           side)) for side in sides)]
    assert len(found) == 4
    made.cell.remove(*found)


def composite(cache, extra=None, nets=("inp", "vss", "nr"), opened=()):
    """The latch and the input pair side by side, with an extra NMOS whose gate, source and drain are on nets.

    extra: the extra device's Activ corner, default left of the latch outside every ring. opened: (group, ring
    kind) of each library ring to remove. Returns the Composite and the latch and input pair as placed.
    """
    latch = pairs.interdigitated(name="latch_cell", cache=cache, **LATCH)
    pair = pairs.common_centroid(name="input_cell", cache=cache, **INPUT)
    for group, kind in opened:
        open_rings(latch if group == "latch" else pair, kind)
    top = Composite("duo")
    (lx0, ly0), (lx1, _) = outline(latch)
    (rx0, ry0), _ = outline(pair)
    left = top.place(latch, (0.0, 0.0), LATCH_NETS, "latch")
    right = top.place(pair, (tech.snap(lx1 - rx0 + GAP), tech.snap(ly0 - ry0)), INPUT_NETS, "input")
    for placed in (left, right):
        top.rise(placed, "g1", 0)
        top.rise(placed, "g2", 1)
    top.rise(left, "s", 2)
    top.rise(left, "d1", 3)
    top.rise(left, "b")
    top.rise(right, "sub")
    x, y = extra or (lx0 - 4.0, ly0 + 1.0)
    top.transistor(x, y, *nets)
    return top, left, right


def judged(top, root):
    top.finish()
    return top.judge(root)


# PASSING CELL
def test_composite_cell_passes_as_its_library_cells_do(cache, tmp_path):
    top, left, right = composite(cache)
    status, lines = judged(top, tmp_path / "duo")
    assert status == 0, [line for line in lines if not line.passed]
    for placed, group in ((left, "latch"), (right, "input")):
        build.write(placed.made, tmp_path / group)
        alone_status, alone = rules(tmp_path / group)
        assert alone_status == 0
        checks = lines_of(lines, group)
        assert list(checks) == [line.check for line in alone]
        for line in alone:
            if line.check in ("devices", "units", "sizes", "ends"):
                assert checks[line.check].text == line.text


# SHARED NETS
def label_on_trunk(top, net, other):
    label = next(label for label in top.cell.labels if label.text == net)
    top.cell.add(gdstk.Label(other, label.origin, layer=label.layer, texttype=label.texttype))


@pytest.mark.parametrize("change, words", [
    (dict(split=("vss",)), "role nets drawn in separate pieces: vss (2 pieces)"),
    (dict(unlabelled=("vss",)), "role nets not in the layout: vss"),
    (dict(unlabelled=("x2",)), "role nets not in the layout: x2"),
])
def test_shared_net_faults_fail(cache, tmp_path, change, words):
    top, _, _ = composite(cache)
    top.finish(**change)
    status, lines = top.judge(tmp_path)
    assert status == 1
    assert words in lines_of(lines, "latch")["devices"].text
    assert lines_of(lines, "input")["devices"].passed


def test_shared_net_labelled_as_another_fails(cache, tmp_path):
    top, _, _ = composite(cache)
    top.finish()
    label_on_trunk(top, "vss", "vdd")
    status, lines = top.judge(tmp_path)
    assert status == 1
    for group in ("latch", "input"):
        line = lines_of(lines, group)["devices"]
        assert not line.passed and "role nets labelled together with another net: vdd,vss" in line.text, line


# MEMBERS
def test_unit_moved_out_of_its_ring_fails(cache, tmp_path):
    top, left, _ = composite(cache)
    unit, = unit_references(left.made, left.made.groups[0].units["A"][0])
    unit.origin = (unit.origin[0], unit.origin[1] - 8.0)
    status, lines = judged(top, tmp_path)
    assert status == 1
    assert "A has 1 units, the group file lists 2" in lines_of(lines, "latch")["units"].text
    assert all(line.passed for line in lines if line.group == "input")


def test_group_without_its_ring_fails(cache, tmp_path):
    top, _, _ = composite(cache, opened=[("latch", "substrate")])
    status, lines = judged(top, tmp_path)
    checks = lines_of(lines, "latch")
    assert status == 1
    assert "no closed ring holds the 6 unit centres the group file lists" in checks["devices"].text
    assert "not inside a closed substrate ring: no hole" in checks["substrate ring"].text
    assert all(line.passed for line in lines if line.group == "input")


def test_device_listed_outside_every_ring_fails(cache, tmp_path):
    top, _, _ = composite(cache)
    top.groups.append(replace(top.groups[0], name="spare", kind="guarded device", roles={
        "M": {"drain": "nr", "gate": "inp", "source": "vss"}}, units={"M": (top.extra,)}))
    status, lines = judged(top, tmp_path)
    checks = lines_of(lines, "spare")
    assert status == 1
    assert "no closed ring holds the 1 unit centre the group file lists" in checks["devices"].text
    assert not checks["substrate ring"].passed
    assert all(line.passed for line in lines if line.group != "spare")


# The latch is drawn with rings 4 um clear of it, so a device of our own fits between the row and its ring.
@pytest.mark.parametrize("nets, check, words", [
    (("inp", "tail", "x1"), "units", "A has 3 units, the group file lists 2"),
    (("nr", "tail", "x1"), "devices", "1 device in the ring from"),
])
def test_device_inside_a_ring_fails(cache, tmp_path, monkeypatch, nets, check, words):
    monkeypatch.setattr(rings, "CLEARANCE", 4.0)
    hole = pairs.interdigitated(name="latch_cell", cache=cache, **LATCH).rings[0].hole
    top, _, _ = composite(cache, extra=(hole[0] + 0.5, hole[1] + 0.5), nets=nets)
    status, lines = judged(top, tmp_path)
    checks = lines_of(lines, "latch")
    assert status == 1
    assert not checks[check].passed and words in checks[check].text, checks[check]
    other = "devices" if check == "units" else "units"
    assert checks[other].passed and checks["sizes"].passed and checks["substrate ring"].passed
    assert all(line.passed for line in lines if line.group == "input")


# OUTER RING
# A ring around the whole cell holds every group, so a group whose own ring is gone is still inside a closed ring.
def test_composite_cell_inside_an_outer_ring_passes(cache, tmp_path):
    top, _, _ = composite(cache)
    top.finish()
    rings.enclose(top.cell, ["substrate"], ["guard"], labels=[False])
    status, lines = top.judge(tmp_path)
    assert status == 0, [line for line in lines if not line.passed]


def test_opened_ring_inside_an_outer_ring_fails(cache, tmp_path):
    top, _, right = composite(cache, opened=[("latch", "substrate")])
    top.finish()
    rings.enclose(top.cell, ["substrate"], ["guard"], labels=[False])
    status, lines = top.judge(tmp_path)
    line = lines_of(lines, "latch")["devices"]
    assert status == 1
    dummies = len(right.made.groups[0].units["dummy"])
    assert f"{dummies} devices in the ring from" in line.text and "with a gate no role names: vdd at" in line.text
    assert "has source and drain on cs, o1, not tail, x1" in line.text, line
    assert all(line.passed for line in lines if line.group == "input")


def test_opened_outer_ring_inside_an_outer_ring_fails(cache, tmp_path):
    top, _, _ = composite(cache, opened=[("input", "substrate")])
    top.finish()
    rings.enclose(top.cell, ["substrate"], ["guard"], labels=[False])
    status, lines = top.judge(tmp_path)
    failed = [(line.group, line.check) for line in lines if not line.passed]
    assert status == 1 and failed == [("input", "substrate ring")]
    line = lines_of(lines, "input")["substrate ring"]
    assert "not inside a closed substrate ring of its own" in line.text
    devices = sum(len(points) for points in top.groups[0].units.values()) + 1
    assert f"also holds {devices} devices outside the group's innermost ring: inn at" in line.text, line


# CAPACITOR ARRAYS
# Two arrays whose shields are one net, joined on TopMetal2 across their bottom bands.
def test_arrays_sharing_their_shield_pass(cache, tmp_path):
    array = caps.array(name="array_cell", cache=cache, **ARRAY)
    (x0, _), (x1, _) = outline(array)
    shift = tech.snap(x1 - x0 + GAP)
    top = Composite("arrays")
    for number, side in enumerate("pn"):
        nets = {net: net if net in ("shield", "sub") else f"{net}_{side}" for net in array.pins}
        top.place(array, (number * shift, 0.0), nets, f"array_{side}")
    band = min((polygon.bounding_box() for polygon in array.cell.polygons
                if (polygon.layer, polygon.datatype) == tech.TOPMETAL2), key=lambda box: box[0][1])
    (left, bottom), (right, high) = band
    top.rect(tech.TOPMETAL2, right - 1.0, bottom + 0.2, shift + left + 1.0, high - 0.2)
    top.finish()
    status, lines = top.judge(tmp_path)
    assert status == 0, [line for line in lines if not line.passed]
    for side in "pn":
        assert lines_of(lines, f"array_{side}")["units"].text.startswith(f"{len(array.units)} units")
