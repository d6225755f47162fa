from fractions import Fraction

import klayout.db as db

from .pair import net_faults, ring
from .result import Result

ROLE = "ring"
TERMINAL = "tap"


def check(drawing, group):
    if set(group.roles) != {ROLE} or set(group.roles[ROLE]) != {TERMINAL}:
        return [Result("tap", False, f"a bare ring has exactly one role {ROLE} with the net {TERMINAL}")] + \
            unjudged(group, "the group's roles are unusable")
    if not group.rings:
        return [Result("rings", False, "the group names no ring, and a bare ring needs at least one")]
    if group.hole is None:
        return [Result("tap", False, "the group file gives no hole, so there is no box for the ring to hold")] + \
            unjudged(group, "there is no hole to judge")

    net = group.roles[ROLE][TERMINAL]
    faults = net_faults(drawing, {net}, "the tap net")
    results = [Result("tap", not faults, "; ".join(faults) or f"net {net} is drawn in one piece")]

    # RINGS AROUND THE HOLE
    box = db.Box(*(round(Fraction(str(value)) / drawing.dbu) for value in group.hole))
    hole = db.Region(box)
    inner = db.Region()
    inner_names = []
    on_net = drawing.net_diffusion.get(net, db.Region())
    for kind in group.rings:
        result, polygon = ring(drawing, group, kind, hole, inner, inner_names, "hole")
        if polygon is not None:
            inner.insert(polygon)
            inner_names.append(kind)
            if db.Region(polygon).interacting(on_net).is_empty():
                result = Result(result.check, False, f"{result.text}, but that ring is not on net {net}")
        results.append(result)
    return results


def unjudged(group, reason):
    return [Result(f"{kind} ring", False, f"not judged, because {reason}") for kind in group.rings or ("rings",)]
