"""Differential pairs, interdigitated in one row or common centroid in two, and a single device in its rings,
each drawn from the kit's PCells on the row engine of mouldkit.rows.
"""
from . import arguments
from . import rings as guard_rings
from . import rows as engine
from . import tech
from .groups import MatchedGroup
from .pcells import PcellCache

__all__ = ["interdigitated", "common_centroid", "single", "Pair", "PatternError", "check_interdigitated",
           "check_common_centroid", "interdigitated_pcells", "common_centroid_pcells", "single_pcells"]

PORTS = ("d1", "d2", "g1", "g2", "s", "b")
SPLIT_PORTS = ("d1", "d2", "g1", "g2", "s1", "s2", "b")
NETS = {"A": ("d1", "g1"), "B": ("d2", "g2")}
JOIN_PITCH = 0.60    # Metal3 joins of the common-centroid bus copies

# SOURCE OPTIONS
# Each option gives the source net of each half and the bus order from the bottom, mirror-symmetric between halves.
SOURCES = {"common": {"A": "s", "B": "s"}, "split": {"A": "s1", "B": "s2"}}
BUSES = {"common": ("g1", "d1", "s", "d2", "g2"), "split": ("g1", "d1", "s1", "s2", "d2", "g2")}


class PatternError(arguments.ArgumentError):
    """A pattern or row pair that does not make a matched pair."""


class Pair(engine.MosCell):
    """A differential pair or a single guarded device; see mouldkit.rows.MosCell for its fields."""


# PATTERN RULES
def check_interdigitated(pattern, dummies):
    """The pattern in capitals, once it is a row that an interdigitated pair can take.

    pattern: text of A and B, as many of each, mirror-symmetric (ABBA, ABBAABBA), in either case.
    dummies: dummy units at each end of the row, a whole number of at least 1.

    Returns the pattern in capitals. Refuses (PatternError) anything else.
    """
    if not isinstance(pattern, str):
        raise PatternError(f"pattern must be text such as 'ABBA', not {pattern!r}")
    pattern = pattern.upper()
    if not pattern or set(pattern) - set("AB"):
        raise PatternError(f"pattern {pattern!r} must hold only A and B")
    if pattern.count("A") != pattern.count("B"):
        raise PatternError(f"pattern {pattern} has {pattern.count('A')} A and {pattern.count('B')} B units")
    if pattern != pattern[::-1]:
        raise PatternError(f"pattern {pattern} is not mirror-symmetric")
    arguments.whole("dummies", dummies, 1, "an interdigitated pair needs at least one dummy at each end",
                    error=PatternError)
    return pattern


def centroid(rows, role):
    """Centroid (column, row) of one role's letters in rows of text."""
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
    """The two rows in capitals, once they make a common-centroid pair.

    rows: two texts of A and B of one length, each with as many A as B, whose A and B centroids meet and which
    have a mirror or point symmetry that maps A onto A and B onto B, such as ("ABBA", "BAAB") or ("AB", "BA").

    Returns the rows as a tuple in capitals. Refuses (PatternError) anything else, a single text among them.
    """
    rows = arguments.sequence("rows", rows, PatternError)
    if not all(isinstance(text, str) for text in rows):
        raise PatternError(f"rows must be texts such as ('ABBA', 'BAAB'), not {rows!r}")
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


def check_sources(sources):
    """The sources option, common (one source s for both halves) or split (s1 for half A, s2 for half B).

    Refuses (ArgumentError) anything else, naming the argument.
    """
    return arguments.choice("sources", sources, tuple(SOURCES))


def name_parts(sources):
    """Default name parts of the sources option: none for common, so that the names of common pairs stay."""
    return ["split"] if sources == "split" else []


def ports_of(sources, nets):
    """The pair's ports: the drains, gates and sources of its halves, b, and each ring net but b."""
    return (PORTS if sources == "common" else SPLIT_PORTS) + tuple(net for net in nets if net != "b")


# GROUPS
def pair_groups(builder, drawing, units, kinds, sources="common"):
    """The pair's one matched group, with the gate centre of every unit by role."""
    source = SOURCES[sources]
    return [MatchedGroup("pair", "differential pair", builder.kind.model,
                         {"A": {"drain": "d1", "gate": "g1", "source": source["A"]},
                          "B": {"drain": "d2", "gate": "g2", "source": source["B"]},
                          "dummy": {"drain": "b", "gate": "b", "source": "b"}},
                         tuple(kinds),
                         units={role: tuple(drawing.gate_centre(u) for u in units if u.role == key)
                                for role, key in (("A", "A"), ("B", "B"), ("dummy", "D"))})]


def made_pair(builder, name, drawing, spice, groups, units, ports, rings, source):
    """The Pair of a finished drawing."""
    return Pair(name=name, device=builder.device, width=builder.width, length=builder.length, cell=drawing.cell,
                pins=drawing.pins, spice=spice, groups=groups, units=units, ports=ports, rings=rings, source=source)


# INTERDIGITATED PAIR
def rise(drawing, unit, bus_y, reach, sources="common"):
    """Source, drain and gate verticals of one unit onto its buses; returns their x."""
    drain, gate = NETS[unit.role]
    source = SOURCES[sources][unit.role]
    return [drawing.vertical(unit, terminal, bus_y[net], reach)
            for terminal, net in (("s", source), ("d", drain), ("g", gate))]


def interdigitated_pcells(device, width, length, pattern="ABBA", dummies=1, sources="common"):
    """The PCells that interdigitated() asks for with these arguments, so that one klayout run can make them all.

    The arguments and what they refuse are those of interdigitated(). Returns a list of Pcell.
    """
    builder = engine.Builder(device, width, length, cache=False)
    pattern = check_interdigitated(pattern, dummies)
    check_sources(sources)
    return builder.pcells(len(pattern) + 2 * dummies)


def interdigitated(device, width, length, pattern="ABBA", dummies=1, name=None, cache=None, rings=None,
                   sources="common"):
    """An interdigitated differential pair in one mirror-symmetric row, dummies at both ends, inside its rings.

    device: lv_nmos, lv_pmos, hv_nmos or hv_pmos.
    width: gate width W of one unit in um, at least 0.5.
    length: gate length L of one unit in um, at least 0.4, and at least 0.45 for hv_nmos.
    pattern: the row of A and B units, as many of each and mirror-symmetric, default ABBA.
    dummies: dummy units at each end of the row, at least 1, default 1.
    name: the cell and subcircuit name, a SPICE and GDS identifier; by default one that carries the parameters,
    such as pair_id_lv_nmos_w1_l0p5_abba_d1, or pair_id_lv_nmos_w1_l0p5_abba_d1_split for split sources.
    cache: the PcellCache that makes the kit's cells, default a new one under build/pcells.
    rings: ring kinds from the inside out, default well and substrate for a PMOS, substrate for an NMOS.
    sources: common (default), where both halves share the source s, or split, where half A has its source on
    s1 and half B on s2. The buses run g1 d1 s d2 g2 from the row up, or g1 d1 s1 s2 d2 g2 when split.

    Returns a Pair with ports d1 d2 g1 g2 s b, or d1 d2 g1 g2 s1 s2 b when split, and sub when the substrate ring
    is not the body ring. Every argument is checked before anything is drawn or klayout runs. Refuses
    (ArgumentError, PatternError or RingError, all ValueError) an unknown device, W or L that is not a finite
    number or is below its limit, a pattern or dummy count that does not make a matched row, a name that is not
    an identifier, a cache of another type, rings that are not a possible order of known kinds and sources other
    than common or split.
    """
    if name is not None:
        arguments.cell_name(name)
    builder = engine.Builder(device, width, length, arguments.instance("cache", cache, PcellCache, optional=True))
    pattern = check_interdigitated(pattern, dummies)
    dummies = int(dummies)
    sources = check_sources(sources)
    kinds, nets = engine.ring_plan(device, rings)
    source = arguments.call("mouldkit.pairs.interdigitated", device=device, width=builder.width,
                            length=builder.length, pattern=pattern, dummies=dummies, rings=kinds,
                            **({"sources": sources} if sources != "common" else {}))
    name = name or engine.default_name("pair_id", builder, [pattern.lower(), f"d{dummies}", *name_parts(sources)],
                                       kinds)
    drawing, units = engine.placed_row(builder, name, "D" * dummies + pattern + "D" * dummies)

    # BUSES ABOVE THE ROW
    # Every vertical crosses the whole stack and each half's buses have mirrored neighbours, so that both
    # halves carry the same wiring capacitance.
    engine.row_buses(drawing, units, BUSES[sources], lambda unit: NETS[unit.role],
                     lambda unit: SOURCES[sources][unit.role])
    drawn = engine.row_tap_and_rings(builder, drawing, units, kinds, nets)

    ports = ports_of(sources, nets)
    spice = builder.subcircuit(name, units, "mouldkit.pairs.interdigitated", ports, NETS, SOURCES[sources])
    return made_pair(builder, name, drawing, spice, pair_groups(builder, drawing, units, kinds, sources), units,
                     ports, drawn, source)


# COMMON-CENTROID PAIR
def common_centroid_pcells(device, width, length, rows=("ABBA", "BAAB"), sources="common"):
    """The PCells that common_centroid() asks for with these arguments.

    The arguments and what they refuse are those of common_centroid(). Returns a list of Pcell.
    """
    builder = engine.Builder(device, width, length, cache=False)
    rows = check_common_centroid(rows)
    check_sources(sources)
    return builder.pcells(len(rows[0]) + 2)


def common_centroid(device, width, length, rows=("ABBA", "BAAB"), name=None, cache=None, rings=None,
                    sources="common"):
    """A common-centroid differential pair in two rows, between a dummy row below and one above, inside its rings.

    device: lv_nmos, lv_pmos, hv_nmos or hv_pmos.
    width: gate width W of one unit in um, at least 0.5.
    length: gate length L of one unit in um, at least 0.4, and at least 0.45 for hv_nmos.
    rows: the two rows of A and B units, bottom first, whose A and B centroids meet, default ("ABBA", "BAAB").
    name: the cell and subcircuit name, a SPICE and GDS identifier; by default one that carries the parameters,
    such as pair_cc_lv_nmos_w1_l0p5_abba_baab, or pair_cc_lv_nmos_w1_l0p5_abba_baab_split for split sources.
    cache: the PcellCache that makes the kit's cells, default a new one under build/pcells.
    rings: ring kinds from the inside out, default well and substrate for a PMOS, substrate for an NMOS.
    sources: common (default), where both halves share the source s, or split, where half A has its source on
    s1 and half B on s2. Each of the two bus sets holds every net, g1 d1 s d2 g2 or g1 d1 s1 s2 d2 g2 from its
    row towards the middle of the channel.

    Each row has one dummy at each end. Returns a Pair with ports d1 d2 g1 g2 s b, or d1 d2 g1 g2 s1 s2 b when
    split, and sub when the substrate ring is not the body ring. Every argument is checked before anything is
    drawn or klayout runs. Refuses (ArgumentError, PatternError or RingError, all ValueError) what
    interdigitated() refuses, with rows that do not make a common-centroid pair in place of the pattern.
    """
    if name is not None:
        arguments.cell_name(name)
    builder = engine.Builder(device, width, length, arguments.instance("cache", cache, PcellCache, optional=True))
    rows = check_common_centroid(rows)
    sources = check_sources(sources)
    kinds, nets = engine.ring_plan(device, rings)
    source = arguments.call("mouldkit.pairs.common_centroid", device=device, width=builder.width,
                            length=builder.length, rows=rows, rings=kinds,
                            **({"sources": sources} if sources != "common" else {}))
    name = name or engine.default_name("pair_cc", builder, [*(text.lower() for text in rows), *name_parts(sources)],
                                       kinds)
    columns = len(rows[0]) + 2
    drawing = builder.drawing(name, columns)
    shape = drawing.shape
    pitch = builder.pitch
    row_left, row_right, _ = builder.span(columns)

    # ROWS FROM THE BOTTOM
    outline_low, outline_high = -shape.outline[1], shape.outline[3] - shape.width
    facing = outline_low + outline_high + engine.ROW_GAP
    tap_gap = (max(engine.HEAD + engine.ROW_GAP, max(outline_low, outline_high) + engine.ROW_GAP)
               + engine.tap_outline_margin(builder))
    tap_height = float(builder.tap_height[:-1])
    dummy_low = 0.0
    active_low = dummy_low + shape.width + facing
    lower = BUSES[sources]
    buses = 2 * len(lower)
    bus_base = active_low + shape.width + engine.FIRST_BUS
    active_high = bus_base + (buses - 1) * engine.BUS_PITCH + engine.FIRST_BUS
    dummy_high = active_high + shape.width + facing

    units = []
    units += engine.row_units("D" * columns, 0, dummy_low, True, pitch)
    units += engine.row_units("D" + rows[0] + "D", 1, active_low, False, pitch)
    units += engine.row_units("D" + rows[1] + "D", 2, active_high, True, pitch)
    units += engine.row_units("D" * columns, 3, dummy_high, False, pitch)
    for unit in units:
        drawing.place(unit)

    # TWO BUS SETS IN THE MIDDLE CHANNEL
    bus_y = [bus_base + k * engine.BUS_PITCH for k in range(buses)]
    sets = ({net: bus_y[k] for k, net in enumerate(lower)},
            {net: bus_y[buses - 1 - k] for k, net in enumerate(lower)})
    xs = []
    for unit in units:
        if unit.role == "D":
            continue
        targets = sets[0] if unit.row == 1 else sets[1]
        xs.extend(rise(drawing, unit, targets, targets[lower[-1]], sources))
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
        engine.tie_dummies(drawing, [u for u in units if u.row == row], row_left, row_right, bottom_low, top_high)
    drawing.pin("b", tech.METAL1, row_left + engine.RAIL_WIDTH / 2, (bottom_low + bottom_high) / 2)
    drawing.implants([(dummy_low, dummy_high + shape.width)])
    drawn = engine.surround(drawing, kinds, nets, [(bottom_low, bottom_high), (top_low, top_high)], row_left,
                            row_right)

    ports = ports_of(sources, nets)
    spice = builder.subcircuit(name, units, "mouldkit.pairs.common_centroid", ports, NETS, SOURCES[sources])
    return made_pair(builder, name, drawing, spice, pair_groups(builder, drawing, units, kinds, sources), units,
                     ports, drawn, source)


# ONE DEVICE IN ITS RINGS
def single_pcells(device, width, length):
    """The PCells that single() asks for with these arguments; the arguments are those of single()."""
    return engine.Builder(device, width, length, cache=False).pcells(1)


def single(device, width, length, name=None, cache=None, rings=None):
    """One unit whose rings are its only body tap, with drain, gate and source on Metal2 buses.

    device: lv_nmos, lv_pmos, hv_nmos or hv_pmos.
    width: gate width W in um, at least 0.5.
    length: gate length L in um, at least 0.4, and at least 0.45 for hv_nmos.
    name: the cell and subcircuit name, a SPICE and GDS identifier; by default one that carries the parameters,
    such as single_lv_nmos_w1_l0p5.
    cache: the PcellCache that makes the kit's cells, default a new one under build/pcells.
    rings: ring kinds from the inside out, default well and substrate for a PMOS, substrate for an NMOS; they
    must include the ring that taps the body.

    Returns a Pair with ports d g s and one port for each ring, b being the body ring. Refuses (ArgumentError or
    RingError) what interdigitated() refuses, and rings without the body ring.
    """
    if name is not None:
        arguments.cell_name(name)
    builder = engine.Builder(device, width, length, arguments.instance("cache", cache, PcellCache, optional=True))
    kinds, nets = engine.ring_plan(device, rings)
    if "b" not in nets:
        body = "well" if tech.DEVICES[device].well else "substrate"
        raise arguments.ArgumentError(f"rings {kinds} leave a single {device} without a body tap; it has no tap "
                                      f"row, so its rings must include the {body} ring")
    source = arguments.call("mouldkit.pairs.single", device=device, width=builder.width, length=builder.length,
                            rings=kinds)
    name = name or engine.default_name("single", builder, [], kinds)
    drawing = builder.drawing(name, 1)
    shape = drawing.shape
    unit = engine.Unit("A", "a", 0, 0, 0.0, 0.0, False, False)
    drawing.place(unit)

    # BUSES ABOVE THE DEVICE
    order = ("g", "d", "s")
    bus_y = {net: shape.width + engine.FIRST_BUS + k * engine.BUS_PITCH for k, net in enumerate(order)}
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
    groups = [MatchedGroup("device", "guarded device", builder.kind.model, {"M": {"drain": "d", "gate": "g", "source": "s"}},
                           tuple(kinds), units={"M": (drawing.gate_centre(unit),)})]
    return made_pair(builder, name, drawing, spice, groups, [unit], ports, drawn, source)
