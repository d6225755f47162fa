import math
from dataclasses import dataclass, field

import gdstk

from . import tech
from .groups import MatchedGroup

KINDS = ("substrate", "well")
NETS = {"substrate": "sub", "well": "well"}

# A ring keeps this far from everything it encloses. The largest of the rules between its tap and the enclosed
# layers sets it: pSD.j1 beside a thick NFET gate, measured from the ring's pSD edge (pSD.c1 beyond its Activ).
CLEARANCE = tech.snap(max(tech.ACT_B, tech.PSD_C1 + tech.PSD_D, tech.NW_F, tech.TGO_B, tech.M1_E,
                          tech.PSD_C1 + tech.PSD_J1))


class RingError(ValueError):
    pass


@dataclass
class Ring:
    kind: str
    net: str
    hole: tuple       # x0, y0, x1, y1: inner edge of the tap diffusion
    width: float      # tap diffusion and its Metal1

    @property
    def outer(self):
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
        x0, y0, x1, y1 = self.hole
        return (tech.snap(x0 - self.width / 2), tech.snap((y0 + y1) / 2))


@dataclass
class RingCell:
    name: str
    kind: str
    cell: gdstk.Cell
    pins: dict
    spice: str
    ports: tuple
    ring: Ring
    groups: list = field(default_factory=list)


def tap_width(contacts):
    """Narrowest tap that holds the given rows of contacts."""
    if not isinstance(contacts, int) or contacts < 1:
        raise RingError(f"a ring needs at least one row of contacts, not {contacts!r}")
    return tech.snap(contacts * tech.CNT_A + (contacts - 1) * tech.CNT_B + 2 * tech.CNT_C)


def _floor(value):
    return math.floor(value / tech.GRID + 1e-9) * tech.GRID


def _ceil(value):
    return math.ceil(value / tech.GRID - 1e-9) * tech.GRID


def _rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((tech.snap(x0), tech.snap(y0)), (tech.snap(x1), tech.snap(y1)),
                             layer=layer[0], datatype=layer[1]))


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
            _rect(cell, tech.CONT, x, y, x + tech.CNT_A, y + tech.CNT_A)


def draw(cell, kind, hole, net, contacts=1, width=None, label=True):
    """Draws a closed tap ring into cell whose diffusion's inner edge is the box hole."""
    if kind not in KINDS:
        raise RingError(f"unknown ring kind {kind!r}; choose from {', '.join(KINDS)}")
    least = tap_width(contacts)
    width = least if width is None else tech.snap(width)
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
        _rect(cell, tech.ACTIV, *side)
        _rect(cell, tech.METAL1, *side)
        if kind == "substrate":
            grow = tech.PSD_C1
            _rect(cell, tech.PSD, side[0] - grow, side[1] - grow, side[2] + grow, side[3] + grow)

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
        _rect(cell, tech.NWELL, ox0, oy0, ox1, oy1)

    if label:
        cell.add(gdstk.Label(net, ring.pin_point, layer=tech.METAL1[0], texttype=tech.TEXT))
    return ring


def check_order(kinds):
    kinds = tuple(kinds)
    for kind in kinds:
        if kind not in KINDS:
            raise RingError(f"unknown ring kind {kind!r}; choose from {', '.join(KINDS)}")
    if len(set(kinds)) != len(kinds):
        raise RingError(f"rings {kinds} name one kind twice")
    if "well" in kinds and kinds.index("well") != 0:
        raise RingError("a well ring must be the innermost ring, because a ring outside it would sit in its NWell")
    return kinds


def enclose(cell, kinds, nets, contacts=1, labels=None, width=None):
    """Draws each ring around all that the cell holds so far, innermost first."""
    kinds = check_order(kinds)
    nets = list(nets)
    labels = [True] * len(kinds) if labels is None else list(labels)
    if len(nets) != len(kinds) or len(labels) != len(kinds):
        raise RingError(f"rings {kinds} need one net and one label flag each, not {list(nets)} and {labels}")
    rings = []
    for kind, net, label in zip(kinds, nets, labels):
        (x0, y0), (x1, y1) = cell.bounding_box()
        hole = (x0 - CLEARANCE, y0 - CLEARANCE, x1 + CLEARANCE, y1 + CLEARANCE)
        rings.append(draw(cell, kind, hole, net, contacts, width, label))
    return rings


def guard_ring(kind, width, height, contacts=1, name=None, net=None):
    """A bare ring around an empty width x height hole, as a cell with its pin and subcircuit."""
    name = name or f"guard_ring_{kind}"
    net = net or NETS.get(kind, "")
    cell = gdstk.Cell(name)
    ring = draw(cell, kind, (0.0, 0.0, width, height), net, contacts)
    pins = {net: {"layer": tech.METAL1, "point": ring.pin_point}}
    spice = f"* {name}: written by mouldkit.rings.guard_ring from its parameters\n.subckt {name} {net}\n.ends\n"
    groups = [MatchedGroup("ring", "ring", "", {"ring": {"tap": net}}, (kind,), hole=ring.hole)]
    return RingCell(name, kind, cell, pins, spice, (net,), ring, groups)
