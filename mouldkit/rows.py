"""The row engine that the pairs and the current mirrors share: kit PCells placed in mirrored rows, their Metal2
buses, body taps, dummy ties, implants and rings.
"""
from dataclasses import dataclass, field

import gdstk

from . import arguments
from . import rings as guard_rings
from . import tech
from .pcells import Pcell, PcellCache

__all__ = ["MosCell", "Builder", "Unit", "ring_plan", "default_name", "placed_row", "row_buses", "row_tap_and_rings"]

MIN_LENGTH = 0.40  # three Metal1 verticals must pass over each unit
MIN_WIDTH = 0.50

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


@dataclass
class MosCell:
    """A drawn MOS primitive with its pins, netlist, matched groups, units and rings.

    name: the cell name, also the subcircuit's.
    device: one of tech.DEVICES.
    width, length: W and L of one unit in um, on the grid.
    cell: the gdstk cell.
    pins: {net: {"layer": (layer, datatype), "point": (x, y)}}.
    spice: the subcircuit text.
    groups: the list of MatchedGroup.
    units: the list of Unit, dummies included.
    ports: the subcircuit's ports in order.
    rings: the list of Ring, innermost first.
    source: the generator call that made it, which build.write names when two cells meet under one name.
    """
    name: str
    device: str
    width: float
    length: float
    cell: gdstk.Cell
    pins: dict
    spice: str
    groups: list
    units: list = field(default_factory=list)
    ports: tuple = ()
    rings: list = field(default_factory=list)
    source: str = ""


# GEOMETRY OF ONE PCELL
@dataclass
class UnitShape:
    """Where the kit's one-finger PCell puts its Activ, gate and source and drain strips, in its own coordinates."""
    cell: gdstk.Cell
    activ_width: float
    width: float
    gate: tuple       # x0, x1
    source: tuple     # Metal1 strip x0, x1
    drain: tuple
    outline: tuple    # x0, y0, x1, y1 of the whole PCell

    @classmethod
    def of(cls, cell):
        """The shape of a PCell's cell as the kit drew it."""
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
    """One placed PCell: its role, instance name, row and column, Activ corner and mirroring."""
    role: str         # A, B or D (dummy)
    name: str
    row: int
    column: int
    x: float          # Activ left edge before mirroring
    y: float          # Activ bottom edge
    mirror_x: bool
    mirror_y: bool


class Drawing:
    """The cell that a Builder draws into, with the pins and PCell outlines drawn so far."""

    def __init__(self, name, device, shape, tap_cell, tap_height):
        self.cell = gdstk.Cell(name)
        self.device = device
        self.shape = shape
        self.tap_cell = tap_cell
        self.tap_height = tap_height
        self.pins = {}
        self.outlines = []

    def rect(self, layer, x0, y0, x1, y1):
        """A rectangle on layer, its corners on the grid."""
        tech.rectangle(self.cell, layer, x0, y0, x1, y1)

    def pin(self, net, layer, x, y):
        """The pin label of net on layer, also listed in pins."""
        tech.label(self.cell, self.pins, net, layer, x, y)

    def to_x(self, unit, x):
        """The cell's x of a point at x in the unit's own coordinates, mirroring included."""
        return unit.x + (self.shape.activ_width - x if unit.mirror_x else x)

    def to_y(self, unit, y):
        """The cell's y of a point at y in the unit's own coordinates, mirroring included."""
        return unit.y + (self.shape.width - y if unit.mirror_y else y)

    def local_rect(self, unit, layer, x0, y0, x1, y1):
        """A rectangle given in the unit's own coordinates."""
        self.rect(layer, self.to_x(unit, x0), self.to_y(unit, y0), self.to_x(unit, x1), self.to_y(unit, y1))

    def gate_centre(self, unit):
        """The unit's gate centre in the cell, on the grid, as the matched groups list it."""
        x = self.to_x(unit, (self.shape.gate[0] + self.shape.gate[1]) / 2)
        return (tech.snap(x), tech.snap(self.to_y(unit, self.shape.width / 2)))

    def place(self, unit):
        """One PCell instance with its gate head, and the tie of a dummy."""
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
        """The cell's x of the middle of a unit's source (s), drain (d) or gate (g)."""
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
        """Via1 with its Metal1 landing."""
        half = tech.VIA_SIZE / 2
        self.rect(tech.VIA1, x - half, y - half, x + half, y + half)
        self.rect(tech.METAL1, x - half - tech.VIA_SIDE_ENCLOSURE, y - half - tech.VIA_ENDCAP,
                  x + half + tech.VIA_SIDE_ENCLOSURE, y + half + tech.VIA_ENDCAP)

    def via2(self, x, y):
        """Via2 centred on x, y."""
        half = tech.VIA_SIZE / 2
        self.rect(tech.VIA2, x - half, y - half, x + half, y + half)

    def bus(self, y, x0, x1):
        """A Metal2 bus centred on y from x0 to x1."""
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
    """Places the units of one pair or mirror on a PCell cache and draws its wiring.

    device: one of tech.DEVICES (lv_nmos, lv_pmos, hv_nmos, hv_pmos).
    width: gate width of one unit in um, at least 0.5.
    length: gate length of one unit in um, at least 0.4 and at least the kit's shortest gate of the device.
    cache: the PcellCache that makes the kit's cells, a new one under build/pcells when None, or False for a
    builder that only plans its PCells.

    Refuses (ArgumentError) an unknown device, W or L that is not a finite number or is below its limit, and a
    cache of another type.
    """

    def __init__(self, device, width, length, cache=None):
        device = arguments.choice("device", device, tuple(tech.DEVICES), what="device")
        kind = tech.DEVICES[device]
        shortest = max(MIN_LENGTH, kind.min_length)
        length = arguments.length("length", length, shortest, "the shortest gate that leaves room for the gate, "
                                                              "source and drain verticals")
        width = arguments.length("width", width, MIN_WIDTH, "the narrowest unit the router draws")
        if cache is not False:
            arguments.instance("cache", cache, PcellCache, optional=True)
        self.device = device
        self.kind = kind
        self.width = tech.snap(width)
        self.length = tech.snap(length)
        self.cache = PcellCache() if cache is None else cache
        self.unit_pcell = Pcell.of(kind.pcell, w=tech.microns(width), l=tech.microns(length), ng="1")
        self.tap_height = "1u" if kind.well else "0.5u"

    def tap_pcell(self, length):
        """The body tap PCell of the given Activ length (text such as '6.2u')."""
        return Pcell.of(self.kind.tap, w=length, l=self.tap_height)

    # The pitch and tap length are worked out before klayout runs, so that one run makes every cell of a build.
    @property
    def activ_width(self):
        """Activ length of one unit along the row in um."""
        return tech.snap(2 * tech.SOURCE_DRAIN + self.length)

    @property
    def pitch(self):
        """Unit pitch along the row in um, with Activ space and the PCell outlines kept apart."""
        return tech.snap(max(self.activ_width + tech.ACTIV_SPACE, self.activ_width + 2 * self.kind.outline)
                         + tech.GRID)

    def span(self, columns):
        """Activ ends of the row and the rails beyond them."""
        right = (columns - 1) * self.pitch + self.activ_width
        return -RAIL_GAP - RAIL_WIDTH, right + RAIL_GAP + RAIL_WIDTH, right

    def pcells(self, columns):
        """The PCells that a row of this many columns asks for."""
        left, right, _ = self.span(columns)
        return [self.unit_pcell, self.tap_pcell(tech.microns(right - left))]

    def drawing(self, name, columns):
        """Makes the PCells, which may run klayout, and returns an empty Drawing for a row of columns units."""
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
        """The netlist line of one unit on nets (drain, gate, source, body)."""
        model = self.kind.model
        return f"x{unit.name} {' '.join(nets)} {model} w={tech.microns(self.width)} l={tech.microns(self.length)} ng=1"

    def subcircuit(self, name, units, generator, ports, nets, sources=None):
        """One kit instance per unit; nets maps each role to its drain and gate, sources each role to its source
        (s for every role when None), and dummies sit on b."""
        lines = [f"* {name}: written by {generator} from its parameters", f".subckt {name} {' '.join(ports)}"]
        for unit in units:
            if unit.role == "D":
                lines.append(self.instance_line(unit, ("b", "b", "b", "b")))
            else:
                drain, gate = nets[unit.role]
                source = sources[unit.role] if sources else "s"
                lines.append(self.instance_line(unit, (drain, gate, source, "b")))
        lines.append(".ends")
        return "\n".join(lines) + "\n"


def unit_name(role, row, column):
    """Instance name of a unit, such as a_r0c3 or d_r1c0."""
    return f"{'d' if role == 'D' else role.lower()}_r{row}c{column}"


def row_units(roles, row, y, mirror_y, pitch):
    """Units of one row at height y, one per letter of roles, the right half mirrored in x."""
    half = len(roles) / 2
    return [Unit(role, unit_name(role, row, column), row, column, column * pitch, y, column >= half, mirror_y)
            for column, role in enumerate(roles)]


# RINGS
def ring_plan(device, kinds=None):
    """Ring kinds from the inside out and their nets; the ring that taps the body is b.

    device: one of tech.DEVICES.
    kinds: ring kinds, innermost first, or None for the device's default (well and substrate in NWell, substrate
    alone in the substrate).

    Returns (kinds, nets). Refuses an unknown device, kinds that are not a list or tuple of known kinds in a
    possible order, no ring at all and a well ring around a device in the substrate.
    """
    device = arguments.choice("device", device, tuple(tech.DEVICES), what="device")
    well = tech.DEVICES[device].well
    if kinds is None:
        kinds = ("well", "substrate") if well else ("substrate",)
    else:
        kinds = guard_rings.check_order(arguments.sequence("rings", kinds, guard_rings.RingError))
    if not kinds:
        raise arguments.ArgumentError("rings () leave no ring, and a matched group needs at least one around it")
    if "well" in kinds and not well:
        raise arguments.ArgumentError(f"rings {kinds} hold a well ring, but a {device} pair sits in the "
                                      f"substrate, so it takes no well ring")
    nets = ["b" if (kind == "well") == well else guard_rings.NETS[kind] for kind in kinds]
    return kinds, nets


def default_name(kind, builder, parts, kinds):
    """A cell name that carries every parameter that changes the geometry, such as
    pair_id_lv_nmos_w1_l0p5_abba_d1, with the rings added when they are not the device's default."""
    name = "_".join([kind, builder.device, f"w{tech.tag(builder.width)}", f"l{tech.tag(builder.length)}", *parts])
    return name + ring_tag(builder.device, kinds)


def ring_tag(device, kinds):
    """Name suffix for rings other than the device's default, such as _rings_well, and empty for the default."""
    return "" if tuple(kinds) == ring_plan(device)[0] else "_rings_" + "_".join(kinds)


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


# ONE ROW
def placed_row(builder, name, roles):
    """The drawing and its units placed in one row, the right half mirrored."""
    drawing = builder.drawing(name, len(roles))
    units = row_units(roles, 0, 0.0, False, builder.pitch)
    for unit in units:
        drawing.place(unit)
    return drawing, units


def row_buses(drawing, units, order, drain_and_gate, source=None):
    """Metal2 buses above the row, bottom to top in order, and every unit's verticals onto its nets; source gives
    a unit's source net, s for every unit when None."""
    bus_y = {net: drawing.shape.width + FIRST_BUS + k * BUS_PITCH for k, net in enumerate(order)}
    xs = []
    for unit in units:
        if unit.role == "D":
            continue
        drain, gate = drain_and_gate(unit)
        source_net = source(unit) if source else "s"
        for terminal, net in (("s", source_net), ("d", drain), ("g", gate)):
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
    """Space in um that the body tap's own pSD or NWell takes beyond its Activ (pSD.c1 or NW.e)."""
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

