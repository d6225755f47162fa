"""Common-centroid arrays of the kit's cap_cmim units, one group per bottom-plate net, inside a dummy ring and under a
TopMetal2 shield.
"""
import hashlib
import math
import numbers
from dataclasses import dataclass, field, replace

import gdstk

from . import arguments
from . import rings as guard_rings
from . import tech
from .groups import MatchedGroup
from .pcells import Pcell, PcellCache

__all__ = ["array", "CapArray", "CapUnit", "ArrayError", "binary", "core_shape", "assign", "side_by_side",
           "array_pcells"]

SHIELD = "shield"
TOP = "top"
SPARE = "spare"
DUMMY = "dummy"

# KIT RULES USED HERE (um), named as in the kit's layout rules
MIM_C = 0.60     # MIM.c   Metal5 enclosure of MIM
M5_E = 0.24      # M5.e    Metal5 space beside a line wider than 0.39 um
TV1_A = 0.42     # TV1.a   TopVia1 size
TV1_C = 0.10     # TV1.c   Metal5 enclosure of TopVia1
TV1_D = 0.42     # TV1.d   TopMetal1 enclosure of TopVia1
TM1_A = 1.64     # TM1.a   TopMetal1 width
TM1_B = 1.64     # TM1.b   TopMetal1 space
TV2_A = 0.90     # TV2.a   TopVia2 size
TV2_C = 0.50     # TV2.c   TopMetal1 enclosure of TopVia2
TM2_A = 2.00     # TM2.a   TopMetal2 width
TM2_B = 2.00     # TM2.b   TopMetal2 space

# WIRING (um)
TRACK_WIDTH = 0.20     # Metal3 bottom-plate track
TRACK_PITCH = 0.41
TRACK_MARGIN = 0.065   # track edge inside the plate edge
VIA_SIZE = tech.VIA_SIZE
BUS_WIDTH = 0.20       # Metal2 group bus
PAD = 0.40             # Metal4 landing pad between Via4 and Via3
BUS_PITCH = 0.45
BAND = TV2_A + 2 * TV2_C   # TopMetal1 over the dummy ring, wide enough for TopVia2
HALF = TM1_A / 2
EXIT_LENGTH = 3.0      # top-plate wire beyond the ring band
PIN_DROP = 1.0         # bus ends below the ring's Metal5


class ArrayError(arguments.ArgumentError):
    """Group sizes, a shape or a pitch that no array can take."""


@dataclass
class CapUnit:
    """One placed cap_cmim unit: its role, position and the nets of its bottom and top plates."""
    role: str      # group net, "dummy" or "spare"
    column: int    # position, the dummy ring at 0 and columns + 1
    row: int
    bottom: str
    top: str

    @property
    def name(self):
        """Instance name, such as xu_r3c4 for a group unit, xd_ for a dummy and xs_ for a spare."""
        prefix = {DUMMY: "d", SPARE: "s"}.get(self.role, "u")
        return f"x{prefix}_r{self.row}c{self.column}"


@dataclass
class CapArray:
    """A drawn capacitor array with its pins, netlist, matched group, units and rings.

    name: the cell and subcircuit name.
    unit: side of one cap_cmim in um.
    pitch: unit pitch in um.
    sizes: {group net: unit count}.
    rows, columns: the core, dummy ring not counted.
    cell, pins, spice, groups, units, ports, rings: as for a MOS primitive (mouldkit.rows.MosCell).
    source: the call that made it.
    """
    name: str
    unit: float
    pitch: float
    sizes: dict
    rows: int                      # core rows, dummy ring not counted
    columns: int
    cell: gdstk.Cell
    pins: dict
    spice: str
    groups: list
    units: list = field(default_factory=list)
    ports: tuple = ()
    rings: list = field(default_factory=list)
    source: str = ""


# SIZES
def binary(bits):
    """Groups c0 to c{bits} of 1, 1, 2 ... 2**(bits - 1) units, the first being the fixed unit.

    bits: a whole number of at least 1.

    Returns the sizes dict. Refuses (ArrayError) any other value.
    """
    if isinstance(bits, bool) or not isinstance(bits, int) or bits < 1:
        raise ArrayError(f"bits = {bits!r}: a binary array needs at least one bit")
    return {f"c{k}": 1 if k == 0 else 2 ** (k - 1) for k in range(bits + 1)}


def check_sizes(sizes):
    """The group sizes as a dict, once every group has a name and a unit count that an array can take.

    sizes: {group net: unit count}, each net one word that is a SPICE identifier and not top, shield, sub, dummy
    or spare, each count a whole number of at least 1.

    Returns a dict in the given order. Refuses (ArrayError) anything else, a list among it.
    """
    sizes = arguments.mapping("sizes", sizes, ArrayError)
    if not sizes:
        raise ArrayError("sizes {} hold no group, and an array needs at least one group")
    folded = [str(net).casefold() for net in sizes]
    if len(set(folded)) != len(folded):
        raise ArrayError(f"sizes {sizes} name groups that differ only in case, which SPICE takes for one net")
    for net, count in sizes.items():
        if (not isinstance(net, str) or not arguments.IDENTIFIER.fullmatch(net)
                or net.casefold() in (TOP, SHIELD, "sub", DUMMY, SPARE)):
            raise ArrayError(f"group name {net!r} must be one word, a SPICE identifier, and not {TOP}, {SHIELD}, "
                             f"sub, {DUMMY} or {SPARE}")
        if isinstance(count, bool) or not isinstance(count, numbers.Integral) or count < 1:
            raise ArrayError(f"group {net} needs a whole number of units, not {count!r}")
        sizes[net] = int(count)
    return sizes


def core_shape(sizes, aspect=2.0):
    """Odd rows and columns that hold the groups, with the fewest spares and then the squarest shape.

    Each odd group but the first leaves the partner of its odd unit spare, and with no odd group the centre is spare.

    sizes: as check_sizes takes them.
    aspect: the largest ratio of the longer side to the shorter, a number above 0, default 2.

    Returns (rows, columns). Refuses (ArrayError) sizes that check_sizes refuses, and an aspect that no odd shape
    meets.
    """
    sizes = check_sizes(sizes)
    aspect = arguments.number("aspect", aspect, above=0, error=ArrayError)
    odd = sum(size % 2 for size in sizes.values())
    needed = sum(sizes.values()) + (odd - 1 if odd else 1)
    best = None
    for rows in range(1, 2 * math.isqrt(needed) + 3, 2):
        columns = math.ceil(needed / rows)
        columns += 1 - columns % 2
        if max(rows, columns) > aspect * min(rows, columns):
            continue
        key = (rows * columns - needed, columns - rows if columns >= rows else 2 * (rows - columns))
        if best is None or key < best[0]:
            best = (key, rows, columns)
    if best is None:
        raise ArrayError(f"no odd shape within an aspect ratio of {aspect} holds {needed} positions")
    return best[1], best[2]


# COMMON-CENTROID ASSIGNMENT
def spiral_pairs(rows, columns):
    """Point-symmetric pairs of core positions about the centre, nearest first."""
    cx, cy = (columns - 1) / 2, (rows - 1) / 2
    pairs = []
    for y in range(rows):
        for x in range(columns):
            dx, dy = x - cx, y - cy
            if (dx, dy) == (0, 0):
                continue
            angle = math.atan2(dy, dx) % (2 * math.pi)
            if angle >= math.pi - 1e-9:
                continue
            pairs.append((dx * dx + dy * dy, round(angle, 9), (x, y), (columns - 1 - x, rows - 1 - y)))
    pairs.sort()
    return [(first, second) for _, _, first, second in pairs]


def assign(sizes, rows, columns, tracks):
    """{(column, row): group net or "spare"} in core coordinates, every group's centroid on the centre.

    The first group of odd size takes the centre. Each further odd group takes one half of the nearest free pair
    and leaves the other half spare. Pairs are then dealt out nearest first to the group furthest behind its
    share, so that every group spreads over the array like the array itself. A row holds at most `tracks`
    bottom-plate nets, spares counting as one.

    sizes: as check_sizes takes them.
    rows, columns: the core, both odd whole numbers.
    tracks: bottom-plate tracks under a row, a whole number of at least 1.

    Refuses (ArrayError) a core without a centre, one too small for the groups and one whose rows can't hold
    their groups' tracks.
    """
    sizes = check_sizes(sizes)
    rows = arguments.whole("rows", rows, 1, error=ArrayError)
    columns = arguments.whole("columns", columns, 1, error=ArrayError)
    tracks = arguments.whole("tracks", tracks, 1, error=ArrayError)
    if rows % 2 == 0 or columns % 2 == 0:
        raise ArrayError(f"a {rows} x {columns} core has no centre position; both must be odd")
    if sum(sizes.values()) > rows * columns:
        raise ArrayError(f"{sum(sizes.values())} units do not fit a {rows} x {columns} core")
    centre = ((columns - 1) // 2, (rows - 1) // 2)
    pairs = spiral_pairs(rows, columns)
    placed = {}

    # ODD GROUPS
    odd = [net for net in sorted(sizes, key=lambda n: (sizes[n], list(sizes).index(n))) if sizes[net] % 2]
    if odd:
        placed[centre] = odd[0]
    else:
        placed[centre] = SPARE
    for net in odd[1:]:
        first, second = pairs.pop(0)
        placed[first], placed[second] = net, SPARE

    # SPARE PAIRS AT THE OUTSIDE
    needed = {net: size // 2 for net, size in sizes.items()}
    spare_pairs = len(pairs) - sum(needed.values())
    if spare_pairs < 0:
        raise ArrayError(f"a {rows} x {columns} core is {-2 * spare_pairs} positions short")
    for first, second in pairs[len(pairs) - spare_pairs:]:
        placed[first], placed[second] = SPARE, SPARE
    pairs = pairs[:len(pairs) - spare_pairs]

    def nets_in(row):
        return {net for (x, y), net in placed.items() if y == row and net != SPARE}

    # PAIRS BY SHARE
    total = sum(needed.values())
    given = {net: 0 for net in sizes}
    order = list(sizes)
    for number, (first, second) in enumerate(pairs, start=1):
        behind = sorted((net for net in order if given[net] < needed[net]),
                        key=lambda net: (given[net] - needed[net] * number / total, order.index(net)))
        for net in behind:
            if all(len(nets_in(row) | {net}) <= tracks for row in {first[1], second[1]}):
                break
        else:
            raise ArrayError(f"a {rows} x {columns} core can't place the groups with {tracks} bottom-plate "
                             f"tracks a row; choose another shape")
        placed[first], placed[second] = net, net
        given[net] += 1
    for y in range(rows):
        if len(nets_in(y)) > tracks:
            raise ArrayError(f"row {y} of the core needs {len(nets_in(y))} bottom-plate tracks, more than {tracks}")
    return placed


# GEOMETRY
class Layout:
    """The cell that array() draws into, with the position centres of its core and dummy ring."""

    def __init__(self, name, unit, pitch, columns, rows):
        self.cell = gdstk.Cell(name)
        self.unit = unit
        self.pitch = pitch
        self.columns = columns
        self.rows = rows
        self.pins = {}

    def rect(self, layer, x0, y0, x1, y1):
        """A rectangle on layer, its corners on the grid."""
        tech.rectangle(self.cell, layer, x0, y0, x1, y1)

    def square(self, layer, x, y, size):
        """A square of side size centred on x, y."""
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def pin(self, net, layer, x, y):
        """The pin label of net on layer, also listed in pins."""
        tech.label(self.cell, self.pins, net, layer, x, y)

    def x(self, column):
        """Centre of a position's column; the dummy ring is column 0 and columns + 1."""
        return column * self.pitch + self.unit / 2

    def y(self, row):
        """Centre of a position's row; the dummy ring is row 0 and rows + 1."""
        return row * self.pitch + self.unit / 2

    @property
    def plate(self):
        """Half the Metal5 bottom plate, the unit's half side plus MIM.c."""
        return self.unit / 2 + MIM_C

    def tracks(self):
        """Bottom-plate track centres under one plate, relative to the position centre."""
        usable = 2 * (self.plate - TRACK_MARGIN) - TRACK_WIDTH
        count = int(usable / TRACK_PITCH + 1e-9) + 1
        return [tech.snap(-usable / 2 + k * TRACK_PITCH) for k in range(count)]


def check_unit(unit):
    """The unit as a float, once the kit can draw a cap_cmim of that side.

    unit: side of one cap_cmim in um, at least 1.14 with an area of at least 1.3 um2 (MIM.a, MIM.f), so 1.145
    on the grid.

    Refuses (ArrayError) any other value.
    """
    unit = arguments.length("unit", unit, error=ArrayError)
    if unit < 1.14 or unit * unit < 1.3:
        raise ArrayError(f"a {unit} um unit is below the kit's smallest MIM (MIM.a 1.14 um, MIM.f 1.3 um2)")
    return unit


def check_pitch(unit, pitch):
    """Refuses (ArrayError) a unit that check_unit refuses and a pitch that the plates and the top metals can't
    keep.

    unit: side of one cap_cmim in um, as check_unit takes it.
    pitch: unit pitch in um, at least the larger of the Metal5 plate width plus M5.e and the TopMetal1 and
    TopMetal2 width plus space (4.0 um for a 2 um unit).
    """
    unit = check_unit(unit)
    pitch = arguments.length("pitch", pitch, error=ArrayError)
    plate = unit + 2 * MIM_C
    least = max(plate + M5_E, TM1_A + TM1_B, TM2_A + TM2_B)
    if pitch < least - 1e-9:
        raise ArrayError(f"a {pitch} um pitch is below {least:.2f} um, which Metal5 plates of {plate:.2f} um "
                         f"(MIM.c) and M5.e, or the TopMetal1 and TopMetal2 width and space rules, need")


def check_vias(unit_cell, unit):
    """The PCell's Vmim must lie under the TopMetal1 mesh line over the unit's centre, with TV1.d around it."""
    reach = HALF - TV1_D
    for polygon in unit_cell.polygons:
        if (polygon.layer, polygon.datatype) != tech.VMIM:
            continue
        (x0, y0), (x1, y1) = polygon.bounding_box()
        if max(abs(x0 - unit / 2), abs(x1 - unit / 2), abs(y0 - unit / 2), abs(y1 - unit / 2)) > reach + 1e-9:
            raise ArrayError(f"the kit's cmim PCell of {unit} um puts a Vmim at {x0:.2f}, {y0:.2f}, outside the "
                             f"TopMetal1 line over the unit's centre")


def unit_pcell(unit):
    """The cmim PCell of one unit of the given side in um; refuses (ArrayError) what check_unit refuses."""
    size = tech.microns(check_unit(unit))
    return Pcell.of("cmim", w=size, l=size)


def array_pcells(unit=2.0, **_):
    """The PCells that array() asks for with this unit; the other arguments of array() are taken and ignored.

    unit: side of one cap_cmim in um, default 2.

    Returns a list of Pcell. Refuses (ArrayError) what check_unit refuses.
    """
    return [unit_pcell(unit)]


def ring_positions(columns, rows):
    """Dummy ring positions in order around the array, counter-clockwise from the lower left corner."""
    columns = arguments.whole("columns", columns, 1, error=ArrayError)
    rows = arguments.whole("rows", rows, 1, error=ArrayError)
    last_x, last_y = columns + 1, rows + 1
    path = [(x, 0) for x in range(last_x + 1)]
    path += [(last_x, y) for y in range(1, last_y + 1)]
    path += [(x, last_y) for x in range(last_x - 1, -1, -1)]
    path += [(0, y) for y in range(last_y - 1, 0, -1)]
    return path


def array_name(sizes, unit, pitch, rows, columns, kinds):
    """Default name of an array: its group count, unit count, unit and pitch, and a digest of every parameter,
    such as cap_array_g5_n16_u2_p4_5d41c2."""
    text = repr((list(sizes.items()), tech.snap(unit), tech.snap(pitch), rows, columns, tuple(kinds)))
    digest = hashlib.sha256(text.encode()).hexdigest()[:6]
    return f"cap_array_g{len(sizes)}_n{sum(sizes.values())}_u{tech.tag(unit)}_p{tech.tag(pitch)}_{digest}"


def array(sizes, name=None, unit=2.0, pitch=4.0, rows=None, columns=None, cache=None, rings=("substrate",)):
    """Common-centroid array of cap_cmim units, one group per bottom-plate net, with a dummy ring and a shield.

    sizes: {group net: unit count} in port order, such as binary(4); each net a SPICE identifier other than top,
    shield, sub, dummy and spare, each count at least 1.
    name: the cell and subcircuit name, a SPICE and GDS identifier; by default one that carries the group and
    unit counts, the unit and the pitch and a digest of all parameters, such as cap_array_g5_n16_u2_p4_5d41c2.
    unit: side of one cap_cmim in um, at least 1.14 with an area of at least 1.3 um2, default 2.
    pitch: unit pitch in um, default 4; see check_pitch for its least value.
    rows, columns: the core, dummy ring not counted, both odd; both None (the default) for the shape that
    core_shape picks.
    cache: the PcellCache that makes the kit's cells, default a new one under build/pcells.
    rings: ring kinds from the inside out, substrate only, default ("substrate",).

    Each group's centroid is the centre of the core. Returns a CapArray with ports top, the group nets in order,
    shield and sub. Every argument is checked before anything is drawn or klayout runs. Refuses (ArrayError or
    RingError, both ValueError) sizes that check_sizes refuses, a unit or pitch that check_pitch refuses, only
    one of rows and columns, a core that assign refuses, a name that is not an identifier, a cache of another
    type and a well ring.
    """
    if name is not None:
        arguments.cell_name(name)
    sizes = check_sizes(sizes)
    unit = tech.snap(arguments.length("unit", unit, error=ArrayError))
    pitch = tech.snap(arguments.length("pitch", pitch, error=ArrayError))
    check_pitch(unit, pitch)
    kinds = guard_rings.check_order(rings)
    if "well" in kinds:
        raise ArrayError(f"rings {kinds} hold a well ring, but a capacitor array sits on the substrate, so it "
                         f"takes no well ring")
    arguments.instance("cache", cache, PcellCache, optional=True)
    if (rows is None) != (columns is None):
        raise ArrayError(f"rows {rows!r} and columns {columns!r} must be given together, or both left None")
    if rows is None:
        rows, columns = core_shape(sizes)
    source = arguments.call("mouldkit.caps.array", sizes=sizes, unit=unit, pitch=pitch, rows=rows,
                            columns=columns, rings=kinds)
    name = name or array_name(sizes, unit, pitch, rows, columns, kinds)
    layout = Layout(name, unit, pitch, columns, rows)
    track_offsets = layout.tracks()
    placed = assign(sizes, rows, columns, len(track_offsets))

    cache = PcellCache() if cache is None else cache
    pcell = unit_pcell(unit)
    cache.make([pcell])
    unit_cell = cache.cell(pcell)
    check_vias(unit_cell, unit)
    middle = (rows + 1) // 2
    exit_position = (columns + 1, middle)

    # UNITS
    units = [CapUnit(net, x + 1, y + 1, SHIELD if net == SPARE else net, TOP) for (x, y), net in sorted(placed.items())]
    units += [CapUnit(DUMMY, x, y, SHIELD, TOP if (x, y) == exit_position else SHIELD)
              for x, y in ring_positions(columns, rows)]
    for cap in units:
        layout.cell.add(gdstk.Reference(unit_cell, (tech.snap(cap.column * pitch), tech.snap(cap.row * pitch))))

    draw_ring_plates(layout, [cap for cap in units if cap.role == DUMMY], exit_position)
    draw_top_plates(layout, exit_position)
    draw_shield(layout, exit_position)
    draw_bottom_plates(layout, units, sizes, track_offsets)
    draw_shield_tie(layout)

    drawn = guard_rings.enclose(layout.cell, kinds, [guard_rings.NETS[kind] for kind in kinds])
    for ring in drawn:
        layout.pins[ring.net] = {"layer": tech.METAL1, "point": ring.pin_point}

    ports = (TOP,) + tuple(sizes) + (SHIELD,) + tuple(ring.net for ring in drawn)
    size = tech.microns(unit)
    lines = [f"* {name}: written by mouldkit.caps.array from its parameters", f".subckt {name} {' '.join(ports)}"]
    lines += [f"{cap.name} {cap.top} {cap.bottom} cap_cmim w={size} l={size}" for cap in units]
    lines.append(".ends")
    roles = {net: {"top": TOP, "bottom": net} for net in sizes}
    roles[DUMMY] = {"top": SHIELD, "bottom": SHIELD}
    roles[SPARE] = {"top": TOP, "bottom": SHIELD}
    groups = [MatchedGroup("array", "capacitor array", "cap_cmim", roles, tuple(kinds), sizes=dict(sizes))]
    return CapArray(name, unit, pitch, sizes, rows, columns, layout.cell, layout.pins, "\n".join(lines) + "\n",
                    groups, units, ports, drawn, source)


def draw_ring_plates(layout, dummies, exit_position):
    """Metal5 bridges along the dummy ring and TopVia1 from each bridge to the band, so both plates meet."""
    plate = layout.plate
    places = {(cap.column, cap.row) for cap in dummies}
    for cap in dummies:
        for step in ((1, 0), (0, 1)):
            other = (cap.column + step[0], cap.row + step[1])
            if other not in places:
                continue
            x0, y0 = layout.x(cap.column), layout.y(cap.row)
            x1, y1 = layout.x(other[0]), layout.y(other[1])
            if step == (1, 0):
                layout.rect(tech.METAL5, x0 + plate, y0 - plate, x1 - plate, y0 + plate)
            else:
                layout.rect(tech.METAL5, x0 - plate, y0 + plate, x0 + plate, y1 - plate)
            # The band is broken where the top-plate wire leaves, so no TopVia1 lands beside the exit dummy.
            if exit_position in ((cap.column, cap.row), other):
                continue
            layout.square(tech.TOPVIA1, (x0 + x1) / 2, (y0 + y1) / 2, TV1_A)


def band_box(layout):
    """Outer and inner edges of the TopMetal1 band over the dummy ring."""
    inner = (layout.x(0) + HALF, layout.y(0) + HALF, layout.x(layout.columns + 1) - HALF,
             layout.y(layout.rows + 1) - HALF)
    grow = BAND - HALF
    outer = (layout.x(0) - grow, layout.y(0) - grow, layout.x(layout.columns + 1) + grow,
             layout.y(layout.rows + 1) + grow)
    return outer, inner


def draw_top_plates(layout, exit_position):
    """TopMetal1 mesh over the core, one line over every column and row, and the walled exit through the ring.

    Every unit sees the same top-plate metal over its plate margins, so no row or column carries more
    parasitic capacitance than another.
    """
    outer, inner = band_box(layout)
    end = layout.pitch - HALF - TM1_B
    low, high = layout.y(1) - end, layout.y(layout.rows) + end
    left, right_end = layout.x(1) - end, layout.x(layout.columns) + end
    for column in range(1, layout.columns + 1):
        layout.rect(tech.TOPMETAL1, layout.x(column) - HALF, low, layout.x(column) + HALF, high)
    for row in range(1, layout.rows + 1):
        layout.rect(tech.TOPMETAL1, left, layout.y(row) - HALF, right_end, layout.y(row) + HALF)
    ym = layout.y(exit_position[1])
    right = outer[2] + EXIT_LENGTH
    layout.rect(tech.TOPMETAL1, right_end, ym - HALF, right, ym + HALF)
    layout.pin(TOP, tech.TOPMETAL1, right - HALF, ym)

    # BAND AND WALLS
    gap = HALF + TM1_B
    x0, y0, x1, y1 = outer
    ix0, iy0, ix1, iy1 = inner
    layout.rect(tech.TOPMETAL1, x0, y0, x1, iy0)
    layout.rect(tech.TOPMETAL1, x0, iy1, x1, y1)
    layout.rect(tech.TOPMETAL1, x0, iy0, ix0, iy1)
    layout.rect(tech.TOPMETAL1, ix1, iy0, x1, ym - gap)
    layout.rect(tech.TOPMETAL1, ix1, ym + gap, x1, iy1)
    for sign in (1, -1):
        layout.rect(tech.TOPMETAL1, ix1, ym + sign * gap, right, ym + sign * (gap + BAND))
    layout.pin(SHIELD, tech.TOPMETAL1, x0 + BAND / 2, (y0 + y1) / 2)


def draw_shield(layout, exit_position):
    """TopMetal2 over every top-plate wire, tied to the band and walls by TopVia2."""
    outer, inner = band_box(layout)
    grow = TM2_A / 2
    ym = layout.y(exit_position[1])
    x0, y0, x1, y1 = outer[0] - 0.02, outer[1] - 0.02, outer[2] + 0.02, outer[3] + 0.02
    tx0, ty0 = layout.x(0) + grow, layout.y(0) + grow
    tx1, ty1 = layout.x(layout.columns + 1) - grow, layout.y(layout.rows + 1) - grow
    right = outer[2] + EXIT_LENGTH
    wall = HALF + TM1_B + BAND

    # BAND, MESH AND EXIT
    layout.rect(tech.TOPMETAL2, x0, y0, x1, ty0)
    layout.rect(tech.TOPMETAL2, x0, ty1, x1, y1)
    layout.rect(tech.TOPMETAL2, x0, ty0, tx0, ty1)
    layout.rect(tech.TOPMETAL2, tx1, ty0, x1, ty1)
    for column in range(1, layout.columns + 1):
        layout.rect(tech.TOPMETAL2, layout.x(column) - grow, ty0, layout.x(column) + grow, ty1)
    for row in range(1, layout.rows + 1):
        layout.rect(tech.TOPMETAL2, tx0, layout.y(row) - grow, tx1, layout.y(row) + grow)
    layout.rect(tech.TOPMETAL2, tx1, ym - wall, right, ym + wall)

    # TOPVIA2 ON THE BAND AND WALLS
    centre = BAND / 2 - HALF     # band centre line beyond the position centre, outwards
    gap = HALF + TM1_B
    for column in range(layout.columns + 2):
        layout.square(tech.TOPVIA2, layout.x(column), layout.y(0) - centre, TV2_A)
        layout.square(tech.TOPVIA2, layout.x(column), layout.y(layout.rows + 1) + centre, TV2_A)
    for row in range(1, layout.rows + 1):
        layout.square(tech.TOPVIA2, layout.x(0) - centre, layout.y(row), TV2_A)
        if abs(layout.y(row) - ym) >= gap + TV2_A / 2 + TV2_C - 1e-9:
            layout.square(tech.TOPVIA2, layout.x(layout.columns + 1) + centre, layout.y(row), TV2_A)
    for sign in (1, -1):
        layout.square(tech.TOPVIA2, right - TV2_C - TV2_A, ym + sign * (gap + BAND / 2), TV2_A)


def draw_bottom_plates(layout, units, sizes, offsets):
    """Metal3 tracks under each core row, one per group, onto Metal2 buses left of the array, under a Metal4 plane.

    Each group unit drops Via4 and Via3 from its plate's left margin, clear of the MIM, onto its group's track,
    through a hole in the plane. The plane is on the shield net, so no track sees the top-plate mesh through the
    gaps between plates. Dummies and spares drop Via4 onto the plane.
    """
    core = [cap for cap in units if cap.role in sizes]
    order = list(sizes)
    ring_left = layout.x(0) - layout.plate
    first = ring_left - M5_E - (TV1_A / 2 + TV1_C) - BUS_PITCH
    buses = {net: tech.snap(first - BUS_PITCH * k) for k, net in enumerate(reversed(order))}
    via_x = layout.unit / 2 + 0.16    # left of the MIM, the hole in the plane inside the plate
    hole = PAD + 2 * M5_E
    plane = gdstk.rectangle((layout.x(0) - layout.plate, layout.y(0) - layout.plate),
                            (layout.x(layout.columns + 1) + layout.plate, layout.y(layout.rows + 1) + layout.plate))
    holes = []
    reach = {}
    for row in range(1, layout.rows + 1):
        row_units = [cap for cap in core if cap.row == row]
        nets = [net for net in order if any(cap.bottom == net for cap in row_units)]
        for slot, net in enumerate(nets):
            y = layout.y(row) + offsets[slot]
            xs = [layout.x(cap.column) - via_x for cap in row_units if cap.bottom == net]
            for x in xs:
                layout.square(tech.VIA4, x, y, VIA_SIZE)
                layout.square(tech.METAL4, x, y, PAD)
                layout.square(tech.VIA3, x, y, VIA_SIZE)
                holes.append(gdstk.rectangle((tech.snap(x - hole / 2), tech.snap(y - hole / 2)),
                                             (tech.snap(x + hole / 2), tech.snap(y + hole / 2))))
            left = buses[net] - VIA_SIZE / 2 - tech.VIA_ENDCAP
            layout.rect(tech.METAL3, left, y - TRACK_WIDTH / 2, max(xs) + VIA_SIZE / 2 + tech.VIA_ENDCAP,
                        y + TRACK_WIDTH / 2)
            layout.square(tech.VIA2, buses[net], y, VIA_SIZE)
            low, high = reach.get(net, (y, y))
            reach[net] = (min(low, y), max(high, y))
    for cap in units:
        if cap.bottom == SHIELD:
            layout.square(tech.VIA4, layout.x(cap.column) - via_x, layout.y(cap.row), VIA_SIZE)
    for shape in gdstk.boolean(plane, holes, "not", layer=tech.METAL4[0], datatype=tech.METAL4[1]):
        layout.cell.add(shape)

    bottom = layout.y(0) - layout.plate - PIN_DROP
    for net, x in buses.items():
        top = reach[net][1] + VIA_SIZE / 2 + tech.VIA_ENDCAP
        layout.rect(tech.METAL2, x - BUS_WIDTH / 2, bottom, x + BUS_WIDTH / 2, top)
        layout.pin(net, tech.METAL2, x, bottom + 0.1)
    return buses


def tie_height(layout):
    """Height of the shield tie, on the centre line of the band's top side."""
    return layout.y(layout.rows + 1) + (BAND / 2 - HALF)


def draw_shield_tie(layout):
    """Joins the Metal4 plane to the band at the upper left corner, apart from the dummy ring: Via4, TopVia1, a tab."""
    outer, inner = band_box(layout)
    x = layout.x(0) - layout.plate - M5_E - (TV1_A / 2 + TV1_C)
    y = tie_height(layout)
    layout.square(tech.METAL5, x, y, TV1_A + 2 * TV1_C)
    layout.square(tech.VIA4, x, y, VIA_SIZE)
    layout.rect(tech.METAL4, x - PAD / 2, y - PAD / 2, layout.x(0) - layout.plate + 0.01, y + PAD / 2)
    layout.square(tech.TOPVIA1, x, y, TV1_A)
    layout.rect(tech.TOPMETAL1, x - TV1_A / 2 - TV1_D, layout.y(layout.rows + 1) - HALF, outer[0] + 0.01,
                layout.y(layout.rows + 1) - HALF + BAND)


# BOTH SIDES IN ONE CELL
def side_by_side(made, name, sides=("p", "n"), gap=10.0):
    """Copies of one array placed side by side in a cell of their own, each pin labelled with its side.

    The substrate rings of the copies are one net through the substrate, so their pin keeps its name.

    made: the CapArray to copy.
    name: the new cell's name, a SPICE and GDS identifier other than the array's own.
    sides: one suffix for each copy, left to right, default ("p", "n"); each port becomes PORT_SIDE.
    gap: space between the copies' outlines in um, above 0, default 10.

    Returns a CapArray whose subcircuit holds the array's and one instance of it for each side. Refuses
    (ArgumentError) each argument that is not as above, and two sides that are the same.
    """
    arguments.instance("made", made, CapArray)
    arguments.cell_name(name)
    if name.casefold() == made.name.casefold():
        raise arguments.ArgumentError(f"name {name!r} is the array's own, and one library can't hold two cells "
                                      f"of one name")
    sides = arguments.sequence("sides", sides)
    if not sides or len({str(side).casefold() for side in sides}) != len(sides):
        raise arguments.ArgumentError(f"sides {sides!r} must name each copy once")
    for side in sides:
        if not isinstance(side, str):
            raise arguments.ArgumentError(f"sides must be texts such as 'p', not {side!r}")
        arguments.identifier("sides", f"{TOP}_{side}")
    renamed = [f"{port}_{side}".casefold() for side in sides for port in made.ports
               if port not in guard_rings.NETS.values()]
    if len(set(renamed)) != len(renamed):
        raise arguments.ArgumentError(f"sides {sides!r} give two ports of {made.name} one name, which would join "
                                      f"their nets")
    gap = arguments.number("gap", gap, above=0, most=tech.GDS_EXTENT, unit=" um")
    source = arguments.call("mouldkit.caps.side_by_side", made=made.source or made.name, name=name, sides=sides,
                            gap=gap)
    cell = gdstk.Cell(name)
    (x0, y0), (x1, y1) = made.cell.bounding_box()
    pins = {}
    ports = []
    lines = [f"* {name}: written by mouldkit.caps.side_by_side from its parameters", made.spice.rstrip(),
             ""]
    instances = []
    for number, side in enumerate(sides):
        dx = number * (x1 - x0 + gap)
        cell.add(gdstk.Reference(made.cell, (tech.snap(dx), 0.0)))
        nets = []
        for port in made.ports:
            net = port if port in guard_rings.NETS.values() else f"{port}_{side}"
            nets.append(net)
            layer, (x, y) = made.pins[port]["layer"], made.pins[port]["point"]
            size = TM1_A if layer in (tech.TOPMETAL1,) else tech.METAL1_WIDTH
            x = tech.snap(x + dx)
            cell.add(gdstk.rectangle((tech.snap(x - size / 2), tech.snap(y - size / 2)),
                                     (tech.snap(x + size / 2), tech.snap(y + size / 2)), layer=layer[0],
                                     datatype=layer[1]))
            cell.add(gdstk.Label(net, (x, y), layer=layer[0], texttype=tech.TEXT))
            pins.setdefault(net, {"layer": layer, "point": (x, y)})
            if net not in ports:
                ports.append(net)
        instances.append(f"x{side} {' '.join(nets)} {made.name}")
    lines += [f".subckt {name} {' '.join(ports)}", *instances, ".ends"]
    groups = [replace(group, name=f"{group.name}_{side}",
                      roles={role: {terminal: net if net in guard_rings.NETS.values() else f"{net}_{side}"
                                    for terminal, net in nets.items()} for role, nets in group.roles.items()},
                      sizes={f"{net}_{side}": size for net, size in group.sizes.items()})
              for side in sides for group in made.groups]
    return CapArray(name, made.unit, made.pitch, made.sizes, made.rows, made.columns, cell, pins,
                    "\n".join(lines) + "\n", groups, made.units * len(sides), tuple(ports), made.rings, source)
