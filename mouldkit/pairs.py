from dataclasses import dataclass, field

import gdstk

from . import rings as guard_rings
from . import tech
from .groups import MatchedGroup
from .pcells import Pcell, PcellCache

PORTS = ("d1", "d2", "g1", "g2", "s", "b")
NETS = {"A": ("d1", "g1"), "B": ("d2", "g2")}
MIN_LENGTH = 0.40  # three Metal1 verticals must pass over each unit

# ROUTING PITCHES (um)
HEAD = 0.43          # gate poly head beyond Activ
PAD_LOW = 0.15       # gate Metal1 pad beyond Activ
PAD_HIGH = 0.41
BUS_WIDTH = 0.30
BUS_PITCH = 0.55
FIRST_BUS = 0.81     # first bus centre beyond Activ
RAIL_WIDTH = 0.50
RAIL_GAP = 0.37
ROW_GAP = 0.30       # beyond the PCell outlines of two facing rows
JOIN_PITCH = 0.60


class PatternError(ValueError):
    pass


# PATTERN RULES
def check_interdigitated(pattern, dummies):
    pattern = pattern.upper()
    if not pattern or set(pattern) - set("AB"):
        raise PatternError(f"pattern {pattern!r} must hold only A and B")
    if pattern.count("A") != pattern.count("B"):
        raise PatternError(f"pattern {pattern} has {pattern.count('A')} A and {pattern.count('B')} B units")
    if pattern != pattern[::-1]:
        raise PatternError(f"pattern {pattern} is not mirror-symmetric")
    if not isinstance(dummies, int) or dummies < 1:
        raise PatternError(f"an interdigitated pair needs at least one dummy at each end, not {dummies!r}")
    return pattern


def centroid(rows, role):
    places = [(column, row) for row, text in enumerate(rows) for column, unit in enumerate(text) if unit == role]
    return (sum(p[0] for p in places) / len(places), sum(p[1] for p in places) / len(places))


def symmetries(rows):
    """Symmetries of the array that map every unit onto a unit of its own role."""
    width = len(rows[0])
    found = []
    if all(text == text[::-1] for text in rows):
        found.append("mirror_x")
    if all(rows[r] == rows[len(rows) - 1 - r] for r in range(len(rows))):
        found.append("mirror_y")
    if all(rows[r][c] == rows[len(rows) - 1 - r][width - 1 - c] for r in range(len(rows)) for c in range(width)):
        found.append("point")
    return found


def check_common_centroid(rows):
    rows = tuple(text.upper() for text in rows)
    if len(rows) != 2:
        raise PatternError(f"a common-centroid pair has two rows, not {len(rows)}")
    if len({len(text) for text in rows}) != 1 or not rows[0]:
        raise PatternError(f"rows {rows} differ in length")
    if set("".join(rows)) - set("AB"):
        raise PatternError(f"rows {rows} must hold only A and B")
    for text in rows:
        if text.count("A") != text.count("B"):
            raise PatternError(f"row {text} has unequal A and B counts")
    if centroid(rows, "A") != centroid(rows, "B"):
        raise PatternError(f"rows {rows} put A at {centroid(rows, 'A')} and B at {centroid(rows, 'B')}")
    if not symmetries(rows):
        raise PatternError(f"rows {rows} have no symmetry that maps A onto A and B onto B")
    return rows


# GEOMETRY OF ONE PCELL
@dataclass
class UnitShape:
    cell: gdstk.Cell
    activ_width: float
    width: float
    gate: tuple       # x0, x1
    source: tuple     # Metal1 strip x0, x1
    drain: tuple
    outline: tuple    # x0, y0, x1, y1 of the whole PCell

    @classmethod
    def of(cls, cell):
        def boxes(layer):
            return [p.bounding_box() for p in cell.polygons if (p.layer, p.datatype) == layer]

        activ = max(boxes(tech.ACTIV), key=lambda b: (b[1][0] - b[0][0]) * (b[1][1] - b[0][1]))
        gate = boxes(tech.GATPOLY)[0]
        strips = sorted(boxes(tech.METAL1), key=lambda b: b[0][0])
        (x0, y0), (x1, y1) = cell.bounding_box()
        return cls(cell, activ[1][0], activ[1][1], (gate[0][0], gate[1][0]),
                   (strips[0][0][0], strips[0][1][0]), (strips[-1][0][0], strips[-1][1][0]), (x0, y0, x1, y1))


@dataclass
class Unit:
    role: str         # A, B or D (dummy)
    name: str
    row: int
    column: int
    x: float          # Activ left edge before mirroring
    y: float          # Activ bottom edge
    mirror_x: bool
    mirror_y: bool


@dataclass
class Pair:
    name: str
    device: str
    width: float
    length: float
    cell: gdstk.Cell
    pins: dict
    spice: str
    groups: list
    units: list = field(default_factory=list)
    ports: tuple = PORTS
    rings: list = field(default_factory=list)


class Drawing:
    def __init__(self, name, device, shape, tap_cell, tap_height):
        self.cell = gdstk.Cell(name)
        self.device = device
        self.shape = shape
        self.tap_cell = tap_cell
        self.tap_height = tap_height
        self.pins = {}
        self.outlines = []

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((tech.snap(x0), tech.snap(x1)))
        y0, y1 = sorted((tech.snap(y0), tech.snap(y1)))
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def pin(self, net, layer, x, y):
        self.cell.add(gdstk.Label(net, (tech.snap(x), tech.snap(y)), layer=layer[0], texttype=tech.TEXT))
        self.pins[net] = {"layer": layer, "point": (tech.snap(x), tech.snap(y))}

    # unit-local coordinates to the cell's
    def to_x(self, unit, x):
        return unit.x + (self.shape.activ_width - x if unit.mirror_x else x)

    def to_y(self, unit, y):
        return unit.y + (self.shape.width - y if unit.mirror_y else y)

    def local_rect(self, unit, layer, x0, y0, x1, y1):
        self.rect(layer, self.to_x(unit, x0), self.to_y(unit, y0), self.to_x(unit, x1), self.to_y(unit, y1))

    def place(self, unit):
        shape = self.shape
        rotation = 0.0
        x_reflection = False
        origin = [unit.x, unit.y]
        if unit.mirror_x and unit.mirror_y:
            rotation, origin = 3.141592653589793, [unit.x + shape.activ_width, unit.y + shape.width]
        elif unit.mirror_x:
            rotation, x_reflection, origin[0] = 3.141592653589793, True, unit.x + shape.activ_width
        elif unit.mirror_y:
            x_reflection, origin[1] = True, unit.y + shape.width
        self.cell.add(gdstk.Reference(shape.cell, tuple(origin), rotation=rotation, x_reflection=x_reflection))
        x0, y0, x1, y1 = shape.outline
        xs = sorted((self.to_x(unit, x0), self.to_x(unit, x1)))
        ys = sorted((self.to_y(unit, y0), self.to_y(unit, y1)))
        self.outlines.append((xs[0], ys[0], xs[1], ys[1]))

        # GATE HEAD
        shape_width = shape.width
        gate_centre = (shape.gate[0] + shape.gate[1]) / 2
        half = tech.CONT_SIZE / 2
        contact_low = shape_width + tech.CONT_POLY_TO_ACTIV + 0.06
        self.local_rect(unit, tech.GATPOLY, shape.gate[0], shape_width, shape.gate[1], shape_width + HEAD)
        self.local_rect(unit, tech.CONT, gate_centre - half, contact_low, gate_centre + half,
                        contact_low + tech.CONT_SIZE)
        self.local_rect(unit, tech.METAL1, gate_centre - tech.METAL1_WIDTH / 2, shape_width + PAD_LOW,
                        gate_centre + tech.METAL1_WIDTH / 2, shape_width + PAD_HIGH)

        # DUMMY TIE
        if unit.role == "D":
            self.local_rect(unit, tech.METAL1, shape.source[0], shape_width - 0.10, shape.drain[1],
                            shape_width + PAD_HIGH)

    def terminal_x(self, unit, terminal):
        strip = {"s": self.shape.source, "d": self.shape.drain, "g": self.shape.gate}[terminal]
        return self.to_x(unit, (strip[0] + strip[1]) / 2)

    def vertical(self, unit, terminal, bus_y, reach_y):
        """Metal1 from a terminal across the whole bus stack to reach_y, with its via on bus_y."""
        x = self.terminal_x(unit, terminal)
        start = self.to_y(unit, self.shape.width + (0.30 if terminal == "g" else -0.05))
        half = tech.METAL1_WIDTH / 2
        self.rect(tech.METAL1, x - half, start, x + half, reach_y)
        self.via1(x, bus_y)
        return x

    def via1(self, x, y):
        half = tech.VIA_SIZE / 2
        self.rect(tech.VIA1, x - half, y - half, x + half, y + half)
        self.rect(tech.METAL1, x - half - tech.VIA_SIDE_ENCLOSURE, y - half - tech.VIA_ENDCAP,
                  x + half + tech.VIA_SIDE_ENCLOSURE, y + half + tech.VIA_ENDCAP)

    def via2(self, x, y):
        half = tech.VIA_SIZE / 2
        self.rect(tech.VIA2, x - half, y - half, x + half, y + half)

    def bus(self, y, x0, x1):
        self.rect(tech.METAL2, x0, y - BUS_WIDTH / 2, x1, y + BUS_WIDTH / 2)

    def tap(self, x0, x1, y0):
        """Body tap row with its Activ from x0 to x1 and bottom edge y0; returns its Metal1 bar's y range."""
        length = tech.microns(x1 - x0)
        cell = self.tap_cell(length)
        self.cell.add(gdstk.Reference(cell, (tech.snap(x0), tech.snap(y0))))
        (bx0, by0), (bx1, by1) = cell.bounding_box()
        self.outlines.append((x0 + bx0, y0 + by0, x0 + bx1, y0 + by1))
        strips = [p.bounding_box() for p in cell.polygons if (p.layer, p.datatype) == tech.METAL1]
        low = y0 + min(b[0][1] for b in strips)
        high = y0 + max(b[1][1] for b in strips)
        self.rect(tech.METAL1, x0, low, x1, high)
        return low, high

    def implants(self, rows):
        """Wells, pSD and thick oxide over the whole drawing, so that no implant edge falls between units."""
        device = tech.DEVICES[self.device]
        x0 = min(o[0] for o in self.outlines)
        y0 = min(o[1] for o in self.outlines)
        x1 = max(o[2] for o in self.outlines)
        y1 = max(o[3] for o in self.outlines)
        # Thick oxide must pass 0.27 um beyond every Activ, and the NWell 0.62 um beyond an ntap under it.
        grow = 0.40 if device.thick else 0.0
        x0, y0, x1, y1 = x0 - grow, y0 - grow, x1 + grow, y1 + grow
        if device.well:
            self.rect(tech.NWELL, x0, y0, x1, y1)
            pad = 0.30 if not device.thick else 0.40
            for low, high in rows:
                self.rect(tech.PSD, self.row_left - 0.18, low - pad, self.row_right + 0.18, high + pad)
        if device.thick:
            self.rect(tech.THICKGATEOX, x0, y0, x1, y1)


class Builder:
    """Places the units of one pair on a PCell cache and draws its wiring."""

    def __init__(self, device, width, length, cache=None):
        if device not in tech.DEVICES:
            raise ValueError(f"unknown device {device!r}; choose from {', '.join(tech.DEVICES)}")
        kind = tech.DEVICES[device]
        if length < max(MIN_LENGTH, kind.min_length):
            raise ValueError(f"L = {length} um is below {max(MIN_LENGTH, kind.min_length)} um, the shortest "
                             f"gate that leaves room for the gate, source and drain verticals")
        if width < 0.5:
            raise ValueError(f"W = {width} um is below 0.5 um, the narrowest unit the router draws")
        self.device = device
        self.kind = kind
        self.width = tech.snap(width)
        self.length = tech.snap(length)
        self.cache = PcellCache() if cache is None else cache
        self.unit_pcell = Pcell.of(kind.pcell, w=tech.microns(width), l=tech.microns(length), ng="1")
        self.tap_height = "1u" if kind.well else "0.5u"

    def tap_pcell(self, length):
        return Pcell.of(self.kind.tap, w=length, l=self.tap_height)

    # The pitch and tap length are worked out before klayout runs, so that one run makes every cell of a build.
    @property
    def activ_width(self):
        return tech.snap(2 * tech.SOURCE_DRAIN + self.length)

    @property
    def pitch(self):
        return tech.snap(max(self.activ_width + tech.ACTIV_SPACE, self.activ_width + 2 * self.kind.outline)
                         + tech.GRID)

    def span(self, columns):
        """Activ ends of the row and the rails beyond them."""
        right = (columns - 1) * self.pitch + self.activ_width
        return -RAIL_GAP - RAIL_WIDTH, right + RAIL_GAP + RAIL_WIDTH, right

    def pcells(self, columns):
        left, right, _ = self.span(columns)
        return [self.unit_pcell, self.tap_pcell(tech.microns(right - left))]

    def drawing(self, name, columns):
        self.cache.make(self.pcells(columns))
        shape = UnitShape.of(self.cache.cell(self.unit_pcell))
        x0, _, x1, _ = shape.outline
        if abs(shape.activ_width - self.activ_width) > 1e-6 or x1 - x0 > self.pitch - tech.GRID + 1e-6:
            raise ValueError(f"the kit's {self.kind.pcell} PCell is {shape.activ_width} um of Activ and "
                             f"{x1 - x0:.3f} um of outline wide, not the {self.activ_width} um and "
                             f"{self.activ_width + 2 * self.kind.outline:.3f} um that the placer assumes")
        drawing = Drawing(name, self.device, shape, lambda length: self.cache.cell(self.tap_pcell(length)),
                          self.tap_height)
        drawing.row_left, drawing.row_right = 0.0, self.span(columns)[2]
        return drawing

    def instance_line(self, unit, nets):
        model = self.kind.model
        return f"x{unit.name} {' '.join(nets)} {model} w={tech.microns(self.width)} l={tech.microns(self.length)} ng=1"

    def subcircuit(self, name, units, generator, ports=PORTS, nets=NETS):
        """One kit instance per unit; nets maps each role to its drain and gate, and dummies sit on b."""
        lines = [f"* {name}: written by {generator} from its parameters", f".subckt {name} {' '.join(ports)}"]
        for unit in units:
            if unit.role == "D":
                lines.append(self.instance_line(unit, ("b", "b", "b", "b")))
            else:
                drain, gate = nets[unit.role]
                lines.append(self.instance_line(unit, (drain, gate, "s", "b")))
        lines.append(".ends")
        return "\n".join(lines) + "\n"

    def groups(self, drawing, units, kinds):
        def gate_centre(unit):
            shape = drawing.shape
            x = drawing.to_x(unit, (shape.gate[0] + shape.gate[1]) / 2)
            y = drawing.to_y(unit, shape.width / 2)
            return (tech.snap(x), tech.snap(y))

        return [MatchedGroup("pair", "differential pair", self.kind.model,
                             {"A": {"drain": "d1", "gate": "g1", "source": "s"},
                              "B": {"drain": "d2", "gate": "g2", "source": "s"},
                              "dummy": {"drain": "b", "gate": "b", "source": "b"}},
                             tuple(kinds),
                             units={role: tuple(gate_centre(u) for u in units if u.role == key)
                                    for role, key in (("A", "A"), ("B", "B"), ("dummy", "D"))})]


def unit_name(role, row, column):
    return f"{'d' if role == 'D' else role.lower()}_r{row}c{column}"


def row_units(roles, row, y, mirror_y, pitch):
    half = len(roles) / 2
    return [Unit(role, unit_name(role, row, column), row, column, column * pitch, y, column >= half, mirror_y)
            for column, role in enumerate(roles)]


# RINGS
def ring_plan(device, kinds=None):
    """Ring kinds from the inside out and their nets; the ring that taps the body is b."""
    if device not in tech.DEVICES:
        raise ValueError(f"unknown device {device!r}; choose from {', '.join(tech.DEVICES)}")
    well = tech.DEVICES[device].well
    kinds = (("well", "substrate") if well else ("substrate",)) if kinds is None else guard_rings.check_order(kinds)
    if not kinds:
        raise ValueError("a matched group needs at least one ring around it")
    if "well" in kinds and not well:
        raise ValueError(f"a {device} pair sits in the substrate, so it takes no well ring")
    nets = ["b" if (kind == "well") == well else guard_rings.NETS[kind] for kind in kinds]
    return kinds, nets


def surround(drawing, kinds, nets, taps, rail_left, rail_right):
    """Rings around the drawing; Metal1 bridges at each tap row join the body ring to the end rails."""
    drawn = guard_rings.enclose(drawing.cell, kinds, nets, labels=[net != "b" for net in nets])
    for ring in drawn:
        if ring.net == "b":
            x0, _, x1, _ = ring.hole
            for low, high in taps:
                drawing.rect(tech.METAL1, x0 - ring.width, low, rail_left + RAIL_WIDTH, high)
                drawing.rect(tech.METAL1, rail_right - RAIL_WIDTH, low, x1 + ring.width, high)
        else:
            drawing.pins[ring.net] = {"layer": tech.METAL1, "point": ring.pin_point}
    return drawn


# INTERDIGITATED PAIR
def rise(drawing, unit, bus_y, reach):
    """Source, drain and gate verticals of one unit onto its buses; returns their x."""
    drain, gate = NETS[unit.role]
    return [drawing.vertical(unit, terminal, bus_y[net], reach) for terminal, net in (("s", "s"), ("d", drain), ("g", gate))]


def interdigitated_pcells(device, width, length, pattern="ABBA", dummies=1):
    pattern = check_interdigitated(pattern, dummies)
    return Builder(device, width, length, cache=False).pcells(len(pattern) + 2 * dummies)


def interdigitated(device, width, length, pattern="ABBA", dummies=1, name=None, cache=None, rings=None):
    pattern = check_interdigitated(pattern, dummies)
    kinds, nets = ring_plan(device, rings)
    name = name or f"pair_id_{device}"
    builder = Builder(device, width, length, cache)
    drawing, units = placed_row(builder, name, "D" * dummies + pattern + "D" * dummies)

    # BUSES ABOVE THE ROW
    # Every vertical crosses the whole stack and each half's buses have mirrored neighbours, so that both
    # halves carry the same wiring capacitance.
    row_buses(drawing, units, ("g1", "d1", "s", "d2", "g2"), lambda unit: NETS[unit.role])
    drawn = row_tap_and_rings(builder, drawing, units, kinds, nets)

    ports = PORTS + tuple(net for net in nets if net != "b")
    spice = builder.subcircuit(name, units, "mouldkit.pairs.interdigitated", ports)
    return Pair(name, device, builder.width, builder.length, drawing.cell, drawing.pins, spice,
                builder.groups(drawing, units, kinds), units, ports, drawn)


# ONE ROW
def placed_row(builder, name, roles):
    """The drawing and its units placed in one row, the right half mirrored."""
    drawing = builder.drawing(name, len(roles))
    units = row_units(roles, 0, 0.0, False, builder.pitch)
    for unit in units:
        drawing.place(unit)
    return drawing, units


def row_buses(drawing, units, order, drain_and_gate):
    """Metal2 buses above the row, bottom to top in order, and every unit's verticals onto its nets."""
    bus_y = {net: drawing.shape.width + FIRST_BUS + k * BUS_PITCH for k, net in enumerate(order)}
    xs = []
    for unit in units:
        if unit.role == "D":
            continue
        drain, gate = drain_and_gate(unit)
        for terminal, net in (("s", "s"), ("d", drain), ("g", gate)):
            xs.append(drawing.vertical(unit, terminal, bus_y[net], bus_y[order[-1]]))
    bus_left, bus_right = min(xs) - 0.30, max(xs) + 0.30
    for net in order:
        drawing.bus(bus_y[net], bus_left, bus_right)
        drawing.pin(net, tech.METAL2, bus_left + 0.15, bus_y[net])


def row_tap_and_rings(builder, drawing, units, kinds, nets):
    """The body tap below the row, the dummy ties, the implants and the rings; returns the rings."""
    shape = drawing.shape
    row_left, row_right, _ = builder.span(len(units))
    tap_top = shape.outline[1] - ROW_GAP - tap_outline_margin(builder)
    tap_height = float(builder.tap_height[:-1])
    low, high = drawing.tap(row_left, row_right, tap_top - tap_height)
    tie_dummies(drawing, units, row_left, row_right, low, shape.width + PAD_HIGH)
    drawing.pin("b", tech.METAL1, row_left + RAIL_WIDTH / 2, (low + high) / 2)
    drawing.implants([(0.0, shape.width)])
    return surround(drawing, kinds, nets, [(low, high)], row_left, row_right)


def tap_outline_margin(builder):
    return 0.24 if builder.kind.well else 0.03


def tie_dummies(drawing, units, rail_left, rail_right, low, high):
    """Joins the end dummies' ties to a Metal1 rail at each end of the row, and the rails to the tap."""
    for side in ("left", "right"):
        end = [u for u in units if u.role == "D" and ((u.column < len(units) / 2) == (side == "left"))]
        if side == "left":
            x0, x1 = rail_left, rail_left + RAIL_WIDTH
            reach = max(drawing.to_x(u, drawing.shape.drain[1]) for u in end)
        else:
            x0, x1 = rail_right - RAIL_WIDTH, rail_right
            reach = min(drawing.to_x(u, drawing.shape.drain[1]) for u in end)
        tie_low = min(drawing.to_y(u, drawing.shape.width - 0.10) for u in end)
        tie_high = max(drawing.to_y(u, drawing.shape.width + PAD_HIGH) for u in end)
        tie_low, tie_high = sorted((tie_low, tie_high))
        drawing.rect(tech.METAL1, min(x0, reach), tie_low, max(x1, reach), tie_high)
        drawing.rect(tech.METAL1, x0, min(low, tie_low), x1, max(high, tie_high))


# COMMON-CENTROID PAIR
def common_centroid_pcells(device, width, length, rows=("ABBA", "BAAB")):
    rows = check_common_centroid(rows)
    return Builder(device, width, length, cache=False).pcells(len(rows[0]) + 2)


def common_centroid(device, width, length, rows=("ABBA", "BAAB"), name=None, cache=None, rings=None):
    rows = check_common_centroid(rows)
    kinds, nets = ring_plan(device, rings)
    name = name or f"pair_cc_{device}"
    builder = Builder(device, width, length, cache)
    columns = len(rows[0]) + 2
    drawing = builder.drawing(name, columns)
    shape = drawing.shape
    pitch = builder.pitch
    row_left, row_right, _ = builder.span(columns)

    # ROWS FROM THE BOTTOM
    outline_low, outline_high = -shape.outline[1], shape.outline[3] - shape.width
    facing = outline_low + outline_high + ROW_GAP
    tap_gap = max(HEAD + ROW_GAP, max(outline_low, outline_high) + ROW_GAP) + tap_outline_margin(builder)
    tap_height = float(builder.tap_height[:-1])
    dummy_low = 0.0
    active_low = dummy_low + shape.width + facing
    buses = 10
    bus_base = active_low + shape.width + FIRST_BUS
    active_high = bus_base + (buses - 1) * BUS_PITCH + FIRST_BUS
    dummy_high = active_high + shape.width + facing

    units = []
    units += row_units("D" * columns, 0, dummy_low, True, pitch)
    units += row_units("D" + rows[0] + "D", 1, active_low, False, pitch)
    units += row_units("D" + rows[1] + "D", 2, active_high, True, pitch)
    units += row_units("D" * columns, 3, dummy_high, False, pitch)
    for unit in units:
        drawing.place(unit)

    # TWO BUS SETS IN THE MIDDLE CHANNEL
    lower = ("g1", "d1", "s", "d2", "g2")
    bus_y = [bus_base + k * BUS_PITCH for k in range(buses)]
    sets = ({net: bus_y[k] for k, net in enumerate(lower)},
            {net: bus_y[buses - 1 - k] for k, net in enumerate(lower)})
    xs = []
    for unit in units:
        if unit.role == "D":
            continue
        targets = sets[0] if unit.row == 1 else sets[1]
        xs.extend(rise(drawing, unit, targets, targets[lower[-1]]))
    bus_left, bus_right = min(xs) - 0.30, max(xs) + 0.30

    # Each net's two copies are joined on Metal3 beyond the right rail, clear of the Metal1 ties.
    join_base = row_right + 0.50
    for k, net in enumerate(lower):
        join_x = join_base + k * JOIN_PITCH
        for copy in sets:
            drawing.bus(copy[net], bus_left, join_x + 0.20)
            drawing.via2(join_x, copy[net])
        drawing.rect(tech.METAL3, join_x - 0.15, sets[0][net] - 0.20, join_x + 0.15, sets[1][net] + 0.20)
        drawing.pin(net, tech.METAL2, bus_left + 0.15, sets[0][net])

    # TAPS, DUMMY ROWS AND TIES
    bottom_low, bottom_high = drawing.tap(row_left, row_right, dummy_low - tap_gap - tap_height)
    top_low, top_high = drawing.tap(row_left, row_right, dummy_high + shape.width + tap_gap)
    for unit in units:
        if unit.row in (0, 3):
            low = drawing.to_y(unit, shape.width - 0.10)
            reach = bottom_high if unit.row == 0 else top_low
            drawing.rect(tech.METAL1, drawing.to_x(unit, shape.source[0]), low,
                         drawing.to_x(unit, shape.drain[1]), reach)
    for row in (1, 2):
        tie_dummies(drawing, [u for u in units if u.row == row], row_left, row_right, bottom_low, top_high)
    drawing.pin("b", tech.METAL1, row_left + RAIL_WIDTH / 2, (bottom_low + bottom_high) / 2)
    drawing.implants([(dummy_low, dummy_high + shape.width)])
    drawn = surround(drawing, kinds, nets, [(bottom_low, bottom_high), (top_low, top_high)], row_left, row_right)

    ports = PORTS + tuple(net for net in nets if net != "b")
    spice = builder.subcircuit(name, units, "mouldkit.pairs.common_centroid", ports)
    return Pair(name, device, builder.width, builder.length, drawing.cell, drawing.pins, spice,
                builder.groups(drawing, units, kinds), units, ports, drawn)


# ONE DEVICE IN ITS RINGS
def single_pcells(device, width, length):
    return Builder(device, width, length, cache=False).pcells(1)


def single(device, width, length, name=None, cache=None, rings=None):
    """One unit whose rings are its only body tap, with drain, gate and source on Metal2 buses."""
    kinds, nets = ring_plan(device, rings)
    if "b" not in nets:
        body = "well" if tech.DEVICES[device].well else "substrate"
        raise ValueError(f"a single {device} has no tap row, so its rings must include the {body} ring")
    name = name or f"single_{device}"
    builder = Builder(device, width, length, cache)
    drawing = builder.drawing(name, 1)
    shape = drawing.shape
    unit = Unit("A", "a", 0, 0, 0.0, 0.0, False, False)
    drawing.place(unit)

    # BUSES ABOVE THE DEVICE
    order = ("g", "d", "s")
    bus_y = {net: shape.width + FIRST_BUS + k * BUS_PITCH for k, net in enumerate(order)}
    xs = [drawing.vertical(unit, net, bus_y[net], bus_y[order[-1]]) for net in order]
    for net in order:
        drawing.bus(bus_y[net], min(xs) - 0.30, max(xs) + 0.30)
        drawing.pin(net, tech.METAL2, min(xs) - 0.15, bus_y[net])
    drawing.implants([(0.0, shape.width)])

    drawn = guard_rings.enclose(drawing.cell, kinds, nets)
    for ring in drawn:
        drawing.pins[ring.net] = {"layer": tech.METAL1, "point": ring.pin_point}
    ports = ("d", "g", "s") + tuple(nets)
    spice = "\n".join([f"* {name}: written by mouldkit.pairs.single from its parameters",
                       f".subckt {name} {' '.join(ports)}",
                       builder.instance_line(unit, ("d", "g", "s", "b")), ".ends"]) + "\n"
    centre = (tech.snap(drawing.to_x(unit, (shape.gate[0] + shape.gate[1]) / 2)), tech.snap(shape.width / 2))
    groups = [MatchedGroup("device", "guarded device", builder.kind.model, {"M": {"drain": "d", "gate": "g", "source": "s"}},
                           tuple(kinds), units={"M": (centre,)})]
    return Pair(name, device, builder.width, builder.length, drawing.cell, drawing.pins, spice, groups, [unit],
                ports, drawn)
