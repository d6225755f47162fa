import sys
from dataclasses import dataclass, field, replace
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from mouldkit import build, mirrors, pairs, rings, tech  # noqa: E402
from mouldkit.groups import MatchedGroup  # noqa: E402
from mouldkit.pcells import Pcell, PcellCache  # noqa: E402

NAME = "comparator"
SCHEMATIC = ROOT / "blocks/comparator/comparator.spice"
PORTS = ("inp", "inn", "reset", "idle", "outp", "outn", "vdd", "vss")

# ROUTING (um)
SPINE_WIDTH = 0.30
TRACK_WIDTH = 0.30
TRACK_PITCH = 0.55
FIRST_TRACK = 0.81      # first track centre above the tallest Activ of an own row
HEAD = 0.43             # gate poly beyond Activ
BLOCK_GAP = 0.60        # between the outer rings of two blocks
DEVICE_GAP = 0.60       # between the outlines of two own devices
FLAVOUR_GAP = 1.20      # between thin and thick devices of one row, for TGO.b
VIA_HALF = tech.VIA_SIZE / 2

# Each net that joins blocks runs on a vertical Metal3 spine. Mirrored nets sit at mirrored x about the axis of
# the input pair, so both halves see the same neighbours.
SPINES = {
    "vss": 0.0, "vdd": (-0.6, 0.6),
    "o1": -1.2, "o2": 1.2,
    "x1": -1.8, "x2": 1.8,
    "inp": -2.4, "inn": 2.4,
    "ap": -3.0, "an": 3.0,
    "bp": -3.6, "bn": 3.6,
    "outp": -4.2, "outn": 4.2,
    "reset": -4.8, "rb": 4.8,
    "cs": -5.4, "tail": 5.4,
    "idle": -6.0,
    "vb": -6.6, "nr": 6.6,
    "sap": -7.2, "san": 7.2,
}


def spine_xs(net):
    """The x of every spine of a net; vdd runs on two, one beside each latch node's spine."""
    x = SPINES[net]
    return x if isinstance(x, tuple) else (x,)


# LIBRARY BLOCKS
@dataclass
class Block:
    """One placed cell: its library or own drawing, its net map and where its axis and top land."""
    name: str
    cell: gdstk.Cell
    nets: dict                  # cell net -> comparator net
    axis: float                 # x of the cell's mirror axis in its own coordinates
    buses: dict                 # comparator net -> [y of a Metal2 bus or track in the cell]
    rings: list                 # (comparator net, Ring)
    groups: list = field(default_factory=list)
    origin: tuple = (0.0, 0.0)


def bare_copy(cell, name):
    """The cell under a new name without its labels; the comparator labels its nets in the top cell."""
    copy = cell.copy(name)
    copy.remove(*copy.labels)
    return copy


def library_block(made, nets):
    """A Block of a pair or mirror made by the library, its nets renamed to the comparator's."""
    width = tech.snap(2 * tech.SOURCE_DRAIN + made.length)
    xs = [unit.x for unit in made.units]
    axis = (min(xs) + max(xs) + width) / 2
    buses = {}
    for net, pin in made.pins.items():
        if pin["layer"] == tech.METAL2 and net in nets:
            buses.setdefault(nets[net], []).append(pin["point"][1])
    block_rings = [(nets[ring.net], ring) for ring in made.rings]
    groups = [renamed(group, nets) for group in made.groups]
    return Block(made.name, bare_copy(made.cell, made.name), nets, axis, buses, block_rings, groups)


def renamed(group, nets):
    roles = {role: {terminal: nets[net] for terminal, net in terminals.items()}
             for role, terminals in group.roles.items()}
    return replace(group, roles=roles)


def moved(group, dx, dy):
    units = {role: tuple((tech.snap(x + dx), tech.snap(y + dy)) for x, y in points)
             for role, points in group.units.items()}
    return replace(group, units=units)


def library_blocks(cache):
    """The matched parts of the comparator, from the library, top to bottom as they are placed."""
    pmos_rings = {"b": "vdd", "sub": "vss"}
    pair = pairs.common_centroid("lv_pmos", 1.25, 0.5, rows=("ABBAABBAABBAABBA", "BAABBAABBAABBAAB"),
                                 name="comparator_pair", cache=cache)
    neutralisation = pairs.interdigitated("lv_pmos", 1.25, 0.4, pattern="ABBAABBAABBAABBA", sources="split",
                                          name="comparator_neutralisation", cache=cache)
    integration = pairs.interdigitated("lv_pmos", 4.5, 1.0, pattern="ABBA", name="comparator_integration",
                                       cache=cache)
    latch_pmos = pairs.interdigitated("lv_pmos", 0.5, 0.5, pattern="ABBA", sources="split",
                                      name="comparator_latch_pmos", cache=cache)
    latch_nmos = pairs.interdigitated("lv_nmos", 0.5, 0.5, pattern="ABBA", name="comparator_latch_nmos",
                                      cache=cache)
    tail = mirrors.current_mirror("lv_pmos", 2.0, 4.0, ratios=(1, 28), reference_units=1, name="comparator_tail",
                                  cache=cache)
    bias = mirrors.current_mirror("hv_nmos", 2.0, 4.0, ratios=(1, 4), reference_units=2,
                                  name="comparator_bias_mirror", cache=cache)
    return {
        "pair": library_block(pair, {"d1": "x1", "d2": "x2", "g1": "inp", "g2": "inn", "s": "cs", **pmos_rings}),
        "neutralisation": library_block(neutralisation, {"d1": "x1", "s1": "x1", "g1": "inn", "d2": "x2",
                                                         "s2": "x2", "g2": "inp", **pmos_rings}),
        "integration": library_block(integration, {"d1": "vdd", "d2": "vdd", "s": "vdd", "g1": "x1", "g2": "x2",
                                                   **pmos_rings}),
        "latch_pmos": library_block(latch_pmos, {"d1": "o1", "g1": "o2", "s1": "x1", "d2": "o2", "g2": "o1",
                                                 "s2": "x2", **pmos_rings}),
        # The latch NMOS takes its halves the other way round from the latch PMOS, so that o1 and o2 each have
        # one outer bus, next to a ring, and both latch nodes carry the same wiring capacitance.
        "latch_nmos": library_block(latch_nmos, {"d1": "o2", "g1": "o1", "d2": "o1", "g2": "o2", "s": "vss",
                                                 "b": "vss"}),
        "tail": library_block(tail, {"in": "vb", "out1": "tail", "s": "vdd", **pmos_rings}),
        "bias": library_block(bias, {"in": "nr", "out1": "vb", "s": "vss", "b": "vss"}),
    }


def library_pcells():
    """Every PCell the library blocks ask for, so that one klayout run makes them."""
    return (pairs.common_centroid_pcells("lv_pmos", 1.25, 0.5, rows=("ABBAABBAABBAABBA", "BAABBAABBAABBAAB"))
            + pairs.interdigitated_pcells("lv_pmos", 1.25, 0.4, pattern="ABBAABBAABBAABBA")
            + pairs.interdigitated_pcells("lv_pmos", 4.5, 1.0, pattern="ABBA")
            + pairs.interdigitated_pcells("lv_pmos", 0.5, 0.5, pattern="ABBA")
            + pairs.interdigitated_pcells("lv_nmos", 0.5, 0.5, pattern="ABBA")
            + mirrors.mirror_pcells("lv_pmos", 2.0, 4.0, ratios=(1, 28), reference_units=1)
            + mirrors.mirror_pcells("hv_nmos", 2.0, 4.0, ratios=(1, 4), reference_units=2))


# OWN DEVICES
@dataclass(frozen=True)
class Device:
    name: str
    pcell: str
    w: float
    l: float
    drain: str
    gate: str
    source: str
    flip: bool = False      # mirrored in x, so the drain is on the left

    @property
    def thick(self):
        return self.pcell.endswith("HV")

    @property
    def pmos(self):
        return self.pcell.startswith("pmos")

    def pcell_of(self):
        return Pcell.of(self.pcell, w=tech.microns(self.w), l=tech.microns(self.l), ng="1")


# Both rows are mirror-symmetric about the axis, the p-side path on the left.
NMOS_ROW = (
    Device("xnap", "nmos", 1.0, 0.5, "ap", "o1", "sap"),
    Device("xnb2p", "nmosHV", 0.6, 0.45, "outp", "bp", "vss"),
    Device("xnb1p", "nmosHV", 0.6, 0.45, "bp", "ap", "vss"),
    Device("xnfp", "nmosHV", 1.0, 0.45, "sap", "rb", "vss"),
    Device("xn7", "nmosHV", 0.3, 0.45, "x1", "reset", "vss"),
    Device("xn5", "nmosHV", 0.3, 0.45, "o1", "reset", "vss"),
    Device("xnrb", "nmosHV", 0.3, 0.45, "rb", "reset", "vss"),
    Device("xn6", "nmosHV", 0.3, 0.45, "o2", "reset", "vss", True),
    Device("xn8", "nmosHV", 0.3, 0.45, "x2", "reset", "vss", True),
    Device("xnfn", "nmosHV", 1.0, 0.45, "san", "rb", "vss", True),
    Device("xnb1n", "nmosHV", 0.6, 0.45, "bn", "an", "vss", True),
    Device("xnb2n", "nmosHV", 0.6, 0.45, "outn", "bn", "vss", True),
    Device("xnan", "nmos", 1.0, 0.5, "an", "o2", "san", True),
)

PMOS_ROW = (
    Device("xpap", "pmos", 0.15, 0.5, "ap", "o1", "vdd"),
    Device("xpsp", "pmosHV", 0.3, 0.4, "sap", "rb", "vdd"),
    Device("xpb2p", "pmosHV", 1.0, 0.4, "outp", "bp", "vdd"),
    Device("xpb1p", "pmosHV", 1.0, 0.4, "bp", "ap", "vdd"),
    Device("xprb", "pmosHV", 0.3, 0.4, "rb", "reset", "vdd"),
    Device("xpb1n", "pmosHV", 1.0, 0.4, "bn", "an", "vdd", True),
    Device("xpb2n", "pmosHV", 1.0, 0.4, "outn", "bn", "vdd", True),
    Device("xpsn", "pmosHV", 0.3, 0.4, "san", "rb", "vdd", True),
    Device("xpan", "pmos", 0.15, 0.5, "an", "o2", "vdd", True),
)

IDLE_SWITCH = Device("xpi", "pmos", 1.0, 0.4, "cs", "idle", "tail")

REFERENCE = Device("xr", "pmosHV", 0.15, 300.0, "nr", "vss", "vdd")


def own_pcells():
    return [device.pcell_of() for device in NMOS_ROW + PMOS_ROW + (IDLE_SWITCH, REFERENCE)]


@dataclass
class Shape:
    """Where the kit's PCell of one device puts its Activ, gate and terminal strips."""
    activ: tuple        # x0, y0, x1, y1
    gate: tuple         # x0, x1
    left: tuple         # Metal1 strip x0, x1, y1
    right: tuple
    outline: tuple

    @classmethod
    def of(cls, cell):
        def boxes(layer):
            return [p.bounding_box() for p in cell.polygons if (p.layer, p.datatype) == layer]

        activ = boxes(tech.ACTIV)
        gate = boxes(tech.GATPOLY)[0]
        strips = sorted(boxes(tech.METAL1), key=lambda b: b[0][0])
        (x0, y0), (x1, y1) = cell.bounding_box()
        return cls((min(b[0][0] for b in activ), min(b[0][1] for b in activ), max(b[1][0] for b in activ),
                    max(b[1][1] for b in activ)),
                   (gate[0][0], gate[1][0]),
                   (strips[0][0][0], strips[0][1][0], strips[0][1][1]),
                   (strips[-1][0][0], strips[-1][1][0], strips[-1][1][1]),
                   (x0, y0, x1, y1))


class Row:
    """Own devices side by side in one row, gates up, their terminals on Metal2 tracks above them."""

    def __init__(self, name, devices, cache, centre, head_x=None):
        self.cell = gdstk.Cell(name)
        self.verticals = []         # (net, x, y0)
        self.gates = {}
        self.outlines = []
        self.thick = []
        shapes = [Shape.of(cache.cell(device.pcell_of())) for device in devices]

        # PLACE
        x = 0.0
        previous = None
        for device, shape in zip(devices, shapes):
            if previous is not None:
                x += FLAVOUR_GAP if previous.thick != device.thick else DEVICE_GAP
            x -= shape.outline[0]
            self.place(device, shape, cache.cell(device.pcell_of()), x, head_x)
            x += shape.outline[2]
            previous = device

        self.top = max(shape.activ[3] for shape in shapes)

        # TRACKS
        # The row's axis is the gate of its centre device, and each spine crosses it at its own x from there.
        self.axis = self.gates[centre]
        spines = {net: [x + self.axis for x in spine_xs(net)] for net in SPINES}
        nets = {net for net, _, _ in self.verticals}
        spans = {}
        for net in nets:
            xs = [x for name, x, _ in self.verticals if name == net] + list(spines.get(net, ()))
            spans[net] = (min(xs) - 0.30, max(xs) + 0.30)
        taken = []
        self.tracks = {}
        for net in sorted(nets, key=lambda net: (abs(order(net)), order(net), net)):
            low, high = spans[net]
            level = 0
            while any(k == level and low < h + 0.5 and high > l - 0.5 for k, l, h in taken):
                level += 1
            taken.append((level, low, high))
            self.tracks[net] = self.top + FIRST_TRACK + level * TRACK_PITCH
            rect(self.cell, tech.METAL2, low, self.tracks[net] - TRACK_WIDTH / 2, high,
                 self.tracks[net] + TRACK_WIDTH / 2)
        for net, x, y0 in self.verticals:
            rect(self.cell, tech.METAL1, x - tech.METAL1_WIDTH / 2, y0, x + tech.METAL1_WIDTH / 2, self.tracks[net])
            via1(self.cell, x, self.tracks[net])

        # WELLS, OXIDE AND RINGS
        if self.thick:
            box = bounds(self.thick)
            rect(self.cell, tech.THICKGATEOX, *box)
        pmos = devices[0].pmos
        if pmos:
            box = bounds(self.outlines)
            rect(self.cell, tech.NWELL, *box)
            kinds, nets = ("well", "substrate"), ("vdd", "vss")
        else:
            kinds, nets = ("substrate",), ("vss",)
        self.rings = rings.enclose(self.cell, kinds, nets, labels=[False] * len(kinds))

    def place(self, device, shape, pcell, x, head_x):
        ax0, ay0, ax1, ay1 = shape.activ
        if device.flip:
            self.cell.add(gdstk.Reference(pcell, (x + ax0 + ax1, 0.0), rotation=3.141592653589793,
                                          x_reflection=True))
            to_x = lambda local: x + ax0 + ax1 - local  # noqa: E731
        else:
            self.cell.add(gdstk.Reference(pcell, (x, 0.0)))
            to_x = lambda local: x + local  # noqa: E731
        ox = sorted((to_x(shape.outline[0]), to_x(shape.outline[2])))
        outline = (ox[0], shape.outline[1], ox[1], shape.outline[3])
        self.outlines.append(outline)
        if device.thick:
            self.thick.append(outline)

        # GATE HEAD
        if head_x is None:
            centre = to_x((shape.gate[0] + shape.gate[1]) / 2)
            g0, g1 = sorted((to_x(shape.gate[0]), to_x(shape.gate[1])))
        else:
            centre = head_x
            g0, g1 = head_x - 0.25, head_x + 0.25
        half = tech.CONT_SIZE / 2
        contact = ay1 + tech.CONT_POLY_TO_ACTIV + 0.06
        rect(self.cell, tech.GATPOLY, g0, ay1 - 0.05, g1, ay1 + HEAD)
        rect(self.cell, tech.CONT, centre - half, contact, centre + half, contact + tech.CONT_SIZE)
        rect(self.cell, tech.METAL1, centre - tech.METAL1_WIDTH / 2, ay1 + 0.15, centre + tech.METAL1_WIDTH / 2,
             ay1 + 0.41)
        self.verticals.append((device.gate, centre, ay1 + 0.30))
        self.gates[device.name] = centre

        # SOURCE AND DRAIN
        left, right = (device.drain, device.source) if device.flip else (device.source, device.drain)
        for net, strip in ((left, shape.left), (right, shape.right)):
            self.verticals.append((net, to_x((strip[0] + strip[1]) / 2), strip[2] - 0.05))


def order(net):
    """Nets nearest the axis take the lowest tracks, each mirrored pair on one track."""
    return min(spine_xs(net), key=abs) if net in SPINES else 99


def bounds(boxes):
    return (min(b[0] for b in boxes), min(b[1] for b in boxes), max(b[2] for b in boxes), max(b[3] for b in boxes))


def rect(cell, layer, x0, y0, x1, y1):
    tech.rectangle(cell, layer, x0, y0, x1, y1)


def via1(cell, x, y):
    rect(cell, tech.VIA1, x - VIA_HALF, y - VIA_HALF, x + VIA_HALF, y + VIA_HALF)
    rect(cell, tech.METAL1, x - VIA_HALF - tech.VIA_SIDE_ENCLOSURE, y - VIA_HALF - tech.VIA_ENDCAP,
         x + VIA_HALF + tech.VIA_SIDE_ENCLOSURE, y + VIA_HALF + tech.VIA_ENDCAP)


def via2(cell, x, y):
    rect(cell, tech.VIA2, x - VIA_HALF, y - VIA_HALF, x + VIA_HALF, y + VIA_HALF)


def own_block(name, devices, cache, centre, head_x=None):
    """A Block of own devices in one row, the gate of the device named centre on the axis."""
    row = Row(name, devices, cache, centre, head_x)
    buses = {net: [y] for net, y in row.tracks.items()}
    return Block(name, row.cell, {}, row.axis, buses, [(ring.net, ring) for ring in row.rings])


# ASSEMBLY
def make(cache=None):
    """The comparator's layout as a made cell that mouldkit.build.write takes."""
    cache = cache or PcellCache(folder=str(ROOT / "build/pcells"))
    cache.make(library_pcells() + own_pcells())
    library = library_blocks(cache)
    order = [library["pair"], library["neutralisation"], library["integration"], library["latch_pmos"],
             library["latch_nmos"], own_block("comparator_nmos_row", NMOS_ROW, cache, "xnrb"),
             own_block("comparator_pmos_row", PMOS_ROW, cache, "xprb"),
             own_block("comparator_idle_switch", (IDLE_SWITCH,), cache, "xpi"), library["tail"], library["bias"],
             own_block("comparator_reference", (REFERENCE,), cache, "xr", head_x=150.0)]

    top = gdstk.Cell(NAME)
    y = 0.0
    for block in order:
        (x0, y0), (x1, y1) = block.cell.bounding_box()
        dx, dy = -block.axis, y - y1
        block.origin = (dx, dy)
        top.add(gdstk.Reference(block.cell, (tech.snap(dx), tech.snap(dy))))
        y = dy + y0 - BLOCK_GAP

    # SPINES
    points = {}
    for block in order:
        dx, dy = block.origin
        for net, ys in block.buses.items():
            for bus_y in ys:
                points.setdefault(net, []).append((bus_y + dy, False))
        for net, ring in block.rings:
            if net in ("vdd", "vss"):
                x0, y0, x1, y1 = ring.hole
                for side in (y0 - ring.width / 2, y1 + ring.width / 2):
                    points.setdefault(net, []).append((side + dy, True))
    pins = {}
    for net, found in points.items():
        if net not in SPINES:
            continue
        ys = [point for point, _ in found]
        low, high = min(ys) - 0.30, max(ys) + 0.30
        for x in spine_xs(net):
            rect(top, tech.METAL3, x - SPINE_WIDTH / 2, low, x + SPINE_WIDTH / 2, high)
            for point, on_ring in found:
                via2(top, x, point)
                if on_ring:
                    via1(top, x, point)
                    rect(top, tech.METAL2, x - 0.15, point - 0.25, x + 0.15, point + 0.25)
        x = spine_xs(net)[0]
        top.add(gdstk.Label(net, (tech.snap(x), tech.snap(high - 0.15)), layer=tech.METAL3[0], texttype=tech.TEXT))
        pins[net] = {"layer": tech.METAL3, "point": (tech.snap(x), tech.snap(high - 0.15))}

    groups = []
    for block in order:
        for group in block.groups:
            groups.append(moved(replace(group, name=block.name.removeprefix("comparator_")), *block.origin))
    missing = [port for port in PORTS if port not in pins]
    if missing:
        raise RuntimeError(f"the comparator's layout has no spine for ports {', '.join(missing)}")
    return Made(NAME, top, {port: pins[port] for port in PORTS} | pins, SCHEMATIC.read_text(), groups)


@dataclass
class Made:
    name: str
    cell: gdstk.Cell
    pins: dict
    spice: str
    groups: list
    source: str = "blocks/comparator/layout.py"


def main():
    made = make()
    build.write(made, ROOT / "build")
    (x0, y0), (x1, y1) = made.cell.bounding_box()
    print(f"{NAME}: {x1 - x0:.1f} x {y1 - y0:.1f} um, {len(made.groups)} matched groups")


if __name__ == "__main__":
    main()
