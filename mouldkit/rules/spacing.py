import math
from dataclasses import dataclass
from fractions import Fraction

import klayout.db as db

from .layout import LayoutError, flat
from .result import Result

REACH = 10   # um, how far beside a wide line spaces are measured
SHOWN = 4


@dataclass(frozen=True)
class Gap:
    rule: str
    distance: float   # database units, a whole number on Manhattan edges
    limit: int        # database units
    dbu: float
    where: tuple      # middle of the gap in um

    @property
    def under(self):
        return self.distance < self.limit

    @property
    def margin(self):
        return (self.distance - self.limit) * self.dbu

    def text(self):
        return f"{self.rule} space {self.distance * self.dbu:.4f} um at ({self.where[0]:.4f}, {self.where[1]:.4f}), " \
               f"limit {self.limit * self.dbu:.2f} um"


def database_units(value, dbu):
    units = Fraction(str(value)) / dbu
    if units.denominator != 1:
        raise LayoutError(f"{value} um is not a whole number of {float(dbu)} um database units")
    return int(units)


def nearest_on(point, edge):
    x1, y1, x2, y2 = edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y
    length = (x2 - x1) ** 2 + (y2 - y1) ** 2
    t = 0 if length == 0 else min(1, max(0, ((point[0] - x1) * (x2 - x1) + (point[1] - y1) * (y2 - y1)) / length))
    return x1 + t * (x2 - x1), y1 + t * (y2 - y1)


def gap_between(first, second):
    """Euclidean distance between two edges that do not cross, and the middle of the gap where they face each
    other, in database units."""
    ends = [((point.x, point.y), edge) for point, edge in
            ((first.p1, second), (first.p2, second), (second.p1, first), (second.p2, first))]
    distance = min(math.dist(point, nearest_on(point, edge)) for point, edge in ends)

    x1, y1, x2, y2 = first.p1.x, first.p1.y, first.p2.x, first.p2.y
    length = math.hypot(x2 - x1, y2 - y1)
    ux, uy = (x2 - x1) / length, (y2 - y1) / length
    along = sorted(((point.x - x1) * ux + (point.y - y1) * uy) for point in (second.p1, second.p2))
    low, high = max(0, along[0]), min(length, along[1])
    middle = (low + high) / 2 if low <= high else length / 2
    point = (x1 + middle * ux, y1 + middle * uy)
    other = nearest_on(point, second)
    return distance, ((point[0] + other[0]) / 2, (point[1] + other[1]) / 2)


def gaps(metal, dbu, rule, width, run, limit):
    """Parts wider than `width` and every space beside them whose parallel run exceeds `run`, out to REACH."""
    # Like the kit's deck, the part wider than the rule's width is what survives shrinking and regrowing by half
    # of it, and a line exactly that wide vanishes.
    half = database_units(Fraction(str(width)) / 2, dbu)
    wide = metal.sized(-half).sized(half)
    if wide.is_empty():
        return 0, []

    # Shielding is off, because with it a wide line hides the wide line facing it: its own edge lies on the
    # metal that would shield it.
    pairs = metal.separation_check(wide, database_units(REACH, dbu), False, db.Metrics.Euclidian, None,
                                   database_units(run, dbu) + 1, None, False)
    found = {}
    for pair in pairs.each():
        distance, (x, y) = gap_between(pair.first, pair.second)
        key = (round(2 * x), round(2 * y))   # the middle of a gap lies on the half database unit
        found[key] = min(found.get(key, math.inf), distance)
    scale = float(dbu)
    limit = database_units(limit, dbu)
    return wide.count(), [Gap(rule, distance, limit, scale, (key[0] * scale / 2, key[1] * scale / 2))
                          for key, distance in sorted(found.items())]


def plural(count, word):
    return f"{count} {word}{'s' * (count != 1)}"


def check(layout, top, name, layer, rules):
    dbu = Fraction(str(layout.dbu))
    metal = flat(layout, top, layer)
    clauses = []
    found = []
    for rule, width, run, limit in rules:
        parts, rule_gaps = gaps(metal, dbu, rule, width, run, limit)
        if not parts:
            clauses.append((None, f"{rule} no line wider than {width:g} um"))
        elif not rule_gaps:
            clauses.append((None, f"{rule} {plural(parts, 'part')} wider than {width:g} um, none with a parallel run "
                                  f"over {run:g} um within {REACH} um"))
        else:
            least = min(rule_gaps, key=lambda gap: (gap.margin, gap.where))
            clauses.append((least, f"{rule} margin {least.margin:.4f} um, {least.text()}"))
        found.extend(rule_gaps)

    check_name = f"wide-line spacing {name}"
    under = sorted((gap for gap in found if gap.under), key=lambda gap: (gap.margin, gap.where))
    if under:
        shown = "; ".join(gap.text() for gap in under[:SHOWN])
        more = f"; and {len(under) - SHOWN} more" if len(under) > SHOWN else ""
        return Result(check_name, False, f"{plural(len(under), 'space')} under the limit, smallest margin "
                                         f"{under[0].margin:.4f} um: {shown}{more}")
    if not found:
        return Result(check_name, True, f"no pair applies: {'; '.join(text for _, text in clauses)}")
    least = min((gap for gap, _ in clauses if gap is not None), key=lambda gap: (gap.margin, gap.where))
    rest = [text for gap, text in clauses if gap is not least]
    return Result(check_name, True, "; ".join([f"smallest margin {least.margin:.4f} um, {least.text()}"] + rest))


def checks(layout, top, table):
    return [check(layout, top, name, layer, rules) for name, (layer, rules) in table.items()]
