"""Closed tap rings of substrate or NWell tie, drawn around what a cell holds or around an empty hole."""
import math
from dataclasses import dataclass, field

import gdstk

from . import arguments
from . import tech
from .groups import MatchedGroup

__all__ = ["draw", "enclose", "guard_ring", "tap_width", "check_order", "Ring", "RingCell", "RingError"]

KINDS = ("substrate", "well")
NETS = {"substrate": "sub", "well": "well"}

# A ring keeps this far from everything it encloses. The largest of the rules between its tap and the enclosed
# layers sets it: pSD.j1 beside a thick NFET gate, measured from the ring's pSD edge (pSD.c1 beyond its Activ).
CLEARANCE = tech.snap(max(tech.ACT_B, tech.PSD_C1 + tech.PSD_D, tech.NW_F, tech.TGO_B, tech.M1_E,
                          tech.PSD_C1 + tech.PSD_J1))


class RingError(arguments.ArgumentError):
    """A ring that can't be drawn as asked."""


@dataclass
class Ring:
    """One drawn ring: its kind, its net, the inner edge of its tap diffusion and its width in um."""
    kind: str
    net: str
    hole: tuple       # x0, y0, x1, y1: inner edge of the tap diffusion
    width: float      # tap diffusion and its Metal1

    @property
    def outer(self):
        """Outer edge of the tap diffusion and its Metal1."""
        x0, y0, x1, y1 = self.hole
        return (x0 - self.width, y0 - self.width, x1 + self.width, y1 + self.width)

    @property
    def outline(self):
        """Everything the ring draws, its NWell or pSD included."""
        grow = tech.NW_E if self.kind == "well" else tech.PSD_C1
        x0, y0, x1, y1 = self.outer
        return (x0 - grow, y0 - grow, x1 + grow, y1 + grow)

    @property
    def pin_point(self):
        """Where the ring's label sits: the middle of its left side, on the grid."""
        x0, y0, x1, y1 = self.hole
        return (tech.snap(x0 - self.width / 2), tech.snap((y0 + y1) / 2))


@dataclass
class RingCell:
    """A bare ring as a cell of its own, with its pin, subcircuit and matched group; source is the call that
    made it."""
    name: str
    kind: str
    cell: gdstk.Cell
    pins: dict
    spice: str
    ports: tuple
    ring: Ring
    groups: list = field(default_factory=list)
    source: str = ""


def tap_width(contacts):
    """Narrowest tap in um that holds the given rows of contacts.

    contacts: rows of contacts across the tap, a whole number of at least 1.

    Refuses (RingError) any other value, True and 1.0 among them.
    """
    contacts = arguments.whole("contacts", contacts, 1, "a ring needs at least one row of contacts",
                               error=RingError)
    return tech.snap(contacts * tech.CNT_A + (contacts - 1) * tech.CNT_B + 2 * tech.CNT_C)


def _floor(value):
    return math.floor(value / tech.GRID + 1e-9) * tech.GRID


def _ceil(value):
    return math.ceil(value / tech.GRID - 1e-9) * tech.GRID


def _positions(low, high):
    """Lower edges of as many contacts as fit between low and high at the Cont pitch, centred on the grid."""
    if high - low < tech.CNT_A - 1e-9:
        return []
    pitch = tech.CNT_A + tech.CNT_B
    count = int((high - low - tech.CNT_A) / pitch + 1e-9) + 1
    span = (count - 1) * pitch + tech.CNT_A
    start = low + _floor((high - low - span) / 2)
    return [tech.snap(start + k * pitch) for k in range(count)]


def _contacts(cell, x0, y0, x1, y1):
    for x in _positions(x0, x1):
        for y in _positions(y0, y1):
            tech.rectangle(cell, tech.CONT, x, y, x + tech.CNT_A, y + tech.CNT_A)


def draw(cell, kind, hole, net, contacts=1, width=None, label=True):
    """Draws a closed tap ring into cell whose diffusion's inner edge is the box hole.

    cell: the gdstk.Cell drawn into.
    kind: substrate (P+ tap in pSD) or well (N+ tap in its own NWell).
    hole: (x0, y0, x1, y1) in um, the inner edge of the tap diffusion, at least the Activ space of 0.21 um
    across; it is widened to the grid.
    net: the ring's net, a SPICE identifier, which its label carries.
    contacts: rows of contacts across the tap, at least 1, default 1.
    width: width of the tap and its Metal1 in um, default the narrowest that holds the contacts.
    label: True to label the ring's Metal1 with its net, default True.

    Returns the Ring. Refuses (RingError) each argument that is not as above.
    """
    arguments.instance("cell", cell, gdstk.Cell, error=RingError)
    kind = arguments.choice("kind", kind, KINDS, what="ring kind", error=RingError)
    hole = arguments.box("hole", hole, RingError)
    arguments.identifier("net", net, RingError)
    arguments.flag("label", label, RingError)
    least = tap_width(contacts)
    width = least if width is None else tech.snap(arguments.length("width", width, error=RingError))
    if width < least - 1e-9:
        raise RingError(f"a ring {width} um wide can't hold {contacts} rows of contacts; it needs {least} um")
    x0, y0, x1, y1 = _floor(hole[0]), _floor(hole[1]), _ceil(hole[2]), _ceil(hole[3])
    if x1 - x0 < tech.ACT_B or y1 - y0 < tech.ACT_B:
        raise RingError(f"the hole {hole} is narrower than the Activ space {tech.ACT_B} um")
    ring = Ring(kind, net, (x0, y0, x1, y1), width)

    # FOUR SIDES
    sides = [(x0 - width, y0 - width, x1 + width, y0), (x0 - width, y1, x1 + width, y1 + width),
             (x0 - width, y0, x0, y1), (x1, y0, x1 + width, y1)]
    for side in sides:
        tech.rectangle(cell, tech.ACTIV, *side)
        tech.rectangle(cell, tech.METAL1, *side)
        if kind == "substrate":
            grow = tech.PSD_C1
            tech.rectangle(cell, tech.PSD, side[0] - grow, side[1] - grow, side[2] + grow, side[3] + grow)

    # CONTACTS
    # The horizontal sides take the corners, and the vertical sides keep Cnt.b from their last contacts.
    inset = tech.CNT_C
    for side in sides[:2]:
        _contacts(cell, side[0] + inset, side[1] + inset, side[2] - inset, side[3] - inset)
    gap = tech.CNT_B - inset
    for side in sides[2:]:
        _contacts(cell, side[0] + inset, side[1] + gap, side[2] - inset, side[3] - gap)

    # WELL
    if kind == "well":
        ox0, oy0, ox1, oy1 = ring.outline
        tech.rectangle(cell, tech.NWELL, ox0, oy0, ox1, oy1)

    if label:
        cell.add(gdstk.Label(net, ring.pin_point, layer=tech.METAL1[0], texttype=tech.TEXT))
    return ring


def check_order(kinds):
    """The ring kinds as a tuple, innermost first, once they are known kinds in an order that can be drawn.

    kinds: a list or tuple of substrate and well, each at most once, the well ring innermost.

    Returns a tuple. Refuses (RingError) anything else, text among it.
    """
    kinds = arguments.sequence("rings", kinds, RingError)
    for kind in kinds:
        arguments.choice("rings", kind, KINDS, what="ring kind", error=RingError)
    if len(set(kinds)) != len(kinds):
        raise RingError(f"rings {kinds} name one kind twice")
    if "well" in kinds and kinds.index("well") != 0:
        raise RingError("a well ring must be the innermost ring, because a ring outside it would sit in its NWell")
    return kinds


def enclose(cell, kinds, nets, contacts=1, labels=None, width=None):
    """Draws each ring around all that the cell holds so far, innermost first.

    cell: the gdstk.Cell drawn into, which must hold shapes already; labels alone do not count.
    kinds: ring kinds from the inside out, as check_order takes them.
    nets: one net for each ring, SPICE identifiers.
    contacts: rows of contacts across each tap, at least 1, default 1.
    labels: one True or False for each ring, whether its Metal1 is labelled, default all True.
    width: width of each tap in um, default the narrowest that holds the contacts.

    Each ring keeps CLEARANCE (0.43 um) from everything inside it. Returns the list of Ring, innermost first.
    Refuses (RingError) an empty cell, which has nothing to enclose, and each argument that is not as above.
    """
    arguments.instance("cell", cell, gdstk.Cell, error=RingError)
    if not (cell.polygons or cell.paths or any(reference.bounding_box() for reference in cell.references)):
        raise RingError(f"cell {cell.name} holds no shapes, so enclose has nothing to draw its rings around")
    kinds = check_order(kinds)
    nets = list(arguments.sequence("nets", nets, RingError))
    for net in nets:
        arguments.identifier("nets", net, RingError)
    labels = [True] * len(kinds) if labels is None else list(arguments.sequence("labels", labels, RingError))
    for label in labels:
        arguments.flag("labels", label, RingError)
    if len(nets) != len(kinds) or len(labels) != len(kinds):
        raise RingError(f"rings {kinds} need one net and one label flag each, not {list(nets)} and {labels}")
    tap_width(contacts)
    rings = []
    for kind, net, label in zip(kinds, nets, labels):
        (x0, y0), (x1, y1) = cell.bounding_box()
        hole = (x0 - CLEARANCE, y0 - CLEARANCE, x1 + CLEARANCE, y1 + CLEARANCE)
        rings.append(draw(cell, kind, hole, net, contacts, width, label))
    return rings


def guard_ring(kind, width, height, contacts=1, name=None, net=None):
    """A bare ring around an empty width x height hole, as a cell with its pin and subcircuit.

    kind: substrate or well.
    width: width of the hole in um, at least 0.21 (Act.b).
    height: height of the hole in um, at least 0.21.
    contacts: rows of contacts across the tap, at least 1, default 1.
    name: the cell and subcircuit name, a SPICE and GDS identifier; by default one that carries the parameters,
    such as guard_ring_well_w2_h1p5, with _c2 for two rows of contacts and the net when it is not the kind's own.
    net: the ring's net and only port, default sub for a substrate ring and well for a well ring.

    Returns a RingCell. Refuses (RingError) each argument that is not as above, before anything is drawn.
    """
    if name is not None:
        arguments.identifier("name", name, RingError)
    kind = arguments.choice("kind", kind, KINDS, what="ring kind", error=RingError)
    width = arguments.length("width", width, tech.ACT_B, "the Activ space", error=RingError)
    height = arguments.length("height", height, tech.ACT_B, "the Activ space", error=RingError)
    contacts = arguments.whole("contacts", contacts, 1, error=RingError)
    net = NETS[kind] if net is None else arguments.identifier("net", net, RingError)
    source = arguments.call("mouldkit.rings.guard_ring", kind=kind, width=tech.snap(width),
                            height=tech.snap(height), contacts=contacts, net=net)
    if name is None:
        name = f"guard_ring_{kind}_w{tech.tag(width)}_h{tech.tag(height)}"
        name += (f"_c{contacts}" if contacts != 1 else "") + (f"_{net}" if net != NETS[kind] else "")
    cell = gdstk.Cell(name)
    ring = draw(cell, kind, (0.0, 0.0, width, height), net, contacts)
    pins = {net: {"layer": tech.METAL1, "point": ring.pin_point}}
    spice = f"* {name}: written by mouldkit.rings.guard_ring from its parameters\n.subckt {name} {net}\n.ends\n"
    groups = [MatchedGroup("ring", "ring", "", {"ring": {"tap": net}}, (kind,), hole=ring.hole)]
    return RingCell(name, kind, cell, pins, spice, (net,), ring, groups, source)
