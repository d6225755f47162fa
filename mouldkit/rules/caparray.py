from collections import Counter
from fractions import Fraction

import klayout.db as db

from .members import around, inside
from .pair import TOLERANCE, net_faults, point, rings_around, um
from .result import Result

TERMINALS = ("bottom", "top")
DUMMY = "dummy"
SPARE = "spare"
CHECKS = ("units", "sizes", "grid", "centroid", "dummy ring", "shield")


def check(drawing, group):
    problem, nets = role_problem(group)
    if problem:
        return [Result("units", False, problem)] + unjudged(group, "the group's roles are unusable")
    members, result = units(drawing, group, nets)
    if not members:
        return [result] + unjudged(group, "there are no capacitors to judge")
    grid, grid_result = positions(members)
    results = [result, sizes(members), grid_result]
    if grid is None:
        results += [Result(name, False, "not judged, because the units are not on a full grid")
                    for name in ("centroid", "dummy ring")]
    else:
        results += [centroid(group, members, grid, nets), dummy_ring(members, grid, nets)]
    region = db.Region()
    for capacitor in members:
        region.insert(capacitor.box)
    return results + [shield(drawing, nets)] + rings_around(drawing, group, region, "a capacitor array", "MIM")


def unjudged(group, reason):
    names = list(CHECKS[1:]) + [f"{kind} ring" for kind in group.rings or ("rings",)]
    return [Result(name, False, f"not judged, because {reason}") for name in names]


def role_problem(group):
    """A problem with the roles, or "" and {"top", "shield", "groups": {net: size}}."""
    if not group.sizes:
        return "a capacitor array must give the unit count of every group", {}
    for role, nets in group.roles.items():
        if set(nets) != set(TERMINALS):
            return f"role {role} must name exactly the nets {', '.join(TERMINALS)}", {}
    if DUMMY not in group.roles:
        return f"a capacitor array needs a {DUMMY} role", {}
    extra = set(group.roles) - set(group.sizes) - {DUMMY, SPARE}
    if extra or set(group.sizes) - set(group.roles):
        wrong = sorted(extra | (set(group.sizes) - set(group.roles)))
        return f"roles and sizes must name the same groups; {', '.join(wrong)} is in one only", {}
    tops = {group.roles[name]["top"] for name in group.sizes}
    shield_net = group.roles[DUMMY]["bottom"]
    if len(tops) != 1:
        return f"every group must share one top plate, not {', '.join(sorted(tops))}", {}
    top = tops.pop()
    if group.roles[DUMMY]["top"] != shield_net or top == shield_net:
        return f"a dummy must have both plates on the shield net, apart from the top plate {top}", {}
    bottoms = [group.roles[name]["bottom"] for name in group.sizes]
    if len(set(bottoms)) != len(bottoms) or shield_net in bottoms or top in bottoms:
        return "every group must have a bottom-plate net of its own, apart from the top plate and the shield", {}
    if SPARE in group.roles and group.roles[SPARE] != {"top": top, "bottom": shield_net}:
        return f"a spare must have its top plate on {top} and its bottom plate on {shield_net}", {}
    return "", {"top": top, "shield": shield_net,
                "groups": {group.roles[name]["bottom"]: size for name, size in group.sizes.items()}}


# UNITS
def units(drawing, group, nets):
    """Capacitors whose top plate is on the array's top plate or the shield, and whether the groups hold their counts.

    They are taken inside the innermost closed ring around every MIM on the top plate, which is the array's own, so
    a shield net that other arrays of a larger cell share brings in only the array's own dummies.
    """
    top, shield_net, sizes = nets["top"], nets["shield"], nets["groups"]
    members = [c for c in drawing.capacitors if c.top in (top, shield_net)]
    faults = []
    plates = [c for c in members if c.top == top]
    hole = around(drawing, plates) if plates else None
    if hole is not None:
        members = [c for c in members if inside(c, hole)]
    elif plates:
        faults.append(f"no closed ring holds the {len(plates)} MIM{'s' * (len(plates) > 1)} on {top}, so every "
                      f"MIM on its nets is judged")
    for capacitor in members:
        if capacitor.bottom not in sizes and capacitor.bottom != shield_net:
            faults.append(f"unit at {capacitor.where()} has its bottom plate on "
                          f"{capacitor.bottom or 'an unlabelled net'}")
        elif capacitor.top == shield_net and capacitor.bottom != shield_net:
            faults.append(f"unit at {capacitor.where()} has its top plate on {shield_net} and its bottom plate on "
                          f"{capacitor.bottom}")
    counts = Counter(c.bottom for c in members)
    for net, size in sizes.items():
        if counts[net] != size:
            faults.append(f"group {net} has {counts[net]} units, not {size}")
    faults[:0] = net_faults(drawing, {top, shield_net, *sizes}, "nets")
    dummies = counts[shield_net]
    summary = (f"{len(members)} units, {sum(counts[net] for net in sizes)} in {len(sizes)} groups, {dummies} with the "
               f"bottom plate on {shield_net}")
    if not members:
        return members, Result("units", False, f"no MIM with its plate on {top} or {shield_net}")
    if faults:
        shown = "; ".join(faults[:4]) + (f"; and {len(faults) - 4} more" if len(faults) > 4 else "")
        return members, Result("units", False, f"{summary}: {shown}")
    return members, Result("units", True, f"{summary}, every group holds its count")


def sizes(members):
    found = {}
    for capacitor in members:
        found.setdefault(capacitor.size, []).append(capacitor)
    if len(found) == 1:
        (width, height), = found
        return Result("sizes", True, f"every MIM is {um(width)} x {um(height)} um")
    common = max(found, key=lambda size: (len(found[size]), size))
    odd = sorted(f"unit at {c.where()} is {um(size[0])} x {um(size[1])} um"
                 for size, entries in found.items() if size != common for c in entries)
    return Result("sizes", False, f"{len(odd)} MIMs differ from {um(common[0])} x {um(common[1])} um: "
                                  f"{'; '.join(odd[:4])}" + (f"; and {len(odd) - 4} more" if len(odd) > 4 else ""))


# GRID
def axis(values):
    """Evenly spaced positions that every value lies on within one grid step, or None."""
    values = sorted(set(values))
    merged = []
    for value in values:
        if merged and value - merged[-1][-1] <= TOLERANCE:
            merged[-1].append(value)
        else:
            merged.append([value])
    places = [sum(group) / len(group) for group in merged]
    if len(places) == 1:
        return places, None
    steps = [b - a for a, b in zip(places, places[1:])]
    if max(steps) - min(steps) > TOLERANCE:
        return None, None
    return places, sum(steps) / len(steps)


def positions(members):
    """{capacitor: (column, row)} on a full rectangular grid, or None with the reason."""
    columns, x_pitch = axis([c.centre[0] for c in members])
    rows, y_pitch = axis([c.centre[1] for c in members])
    if columns is None or rows is None:
        return None, Result("grid", False, f"the {len(members)} units are not on an evenly spaced grid")
    placed = {}
    for capacitor in members:
        column = min(range(len(columns)), key=lambda k: abs(columns[k] - capacitor.centre[0]))
        row = min(range(len(rows)), key=lambda k: abs(rows[k] - capacitor.centre[1]))
        placed[capacitor] = (column, row)
    taken = Counter(placed.values())
    doubled = [where for where, count in taken.items() if count > 1]
    holes = len(columns) * len(rows) - len(taken)
    if doubled or holes:
        return None, Result("grid", False, f"{len(columns)} x {len(rows)} positions hold {len(members)} units: "
                                           f"{holes} empty and {len(doubled)} doubled")
    pitches = ", ".join(f"{um(p)}" for p in (x_pitch, y_pitch) if p is not None)
    grid = {"columns": columns, "rows": rows, "pitch": max(p for p in (x_pitch, y_pitch, Fraction(0)) if p is not None),
            "placed": placed}
    return grid, Result("grid", True, f"{len(columns)} x {len(rows)} positions, every one a unit, pitch {pitches} um")


# CENTROID
def centroid(group, members, grid, nets):
    """Every group's centroid on the array's centre.

    A group of an odd number of units can be point-symmetric only if it holds the centre. Any further odd group must
    leave one unit off it, so it is allowed that unit's offset of at most one pitch, shared over its units.
    """
    columns, rows = grid["columns"], grid["rows"]
    cx, cy = (columns[0] + columns[-1]) / 2, (rows[0] + rows[-1]) / 2
    centre_unit = next((c for c in members if abs(c.centre[0] - cx) <= TOLERANCE and abs(c.centre[1] - cy) <= TOLERANCE),
                       None)
    strict = []
    loose = []
    faults = []
    for net in nets["groups"]:
        placed = [c for c in members if c.bottom == net]
        if not placed:
            faults.append(f"group {net} has no unit")
            continue
        x = sum(c.centre[0] for c in placed) / len(placed)
        y = sum(c.centre[1] for c in placed) / len(placed)
        offset = max(abs(x - cx), abs(y - cy))
        limit = TOLERANCE
        if len(placed) % 2 and (centre_unit is None or centre_unit.bottom != net):
            limit += grid["pitch"] / len(placed)
            loose.append(f"{net} {um(offset)} um")
        else:
            strict.append(offset)
        if offset > limit:
            faults.append(f"group {net} ({len(placed)} units) at {point((x, y))} is {um(offset)} um off, "
                          f"limit {um(limit)} um")
    text = f"array centre {point((cx, cy))}"
    if faults:
        shown = "; ".join(faults[:4]) + (f"; and {len(faults) - 4} more" if len(faults) > 4 else "")
        return Result("centroid", False, f"{text}: {shown}")
    text += f", largest offset {um(max(strict))} um, limit {um(TOLERANCE)} um" if strict else ""
    if loose:
        text += f"; odd groups off the centre, limit one pitch over their units: {', '.join(loose)}"
    return Result("centroid", True, text)


# DUMMY RING
def dummy_ring(members, grid, nets):
    """Every outer position holds a dummy with both plates on the shield, but one where the top-plate wire leaves."""
    last_column, last_row = len(grid["columns"]) - 1, len(grid["rows"]) - 1
    outer = [c for c, (column, row) in grid["placed"].items() if column in (0, last_column) or row in (0, last_row)]
    if last_column < 2 or last_row < 2:
        return Result("dummy ring", False, f"{len(grid['columns'])} x {len(grid['rows'])} positions leave no unit "
                                           f"inside a ring of dummies")
    missing = sorted(f"{c.bottom} at {c.where()}" for c in outer if c.bottom != nets["shield"])
    exits = [c for c in outer if c.bottom == nets["shield"] and c.top == nets["top"]]
    if missing:
        return Result("dummy ring", False, f"missing dummies: {len(missing)} of {len(outer)} outer positions hold group "
                                           f"units: {'; '.join(missing[:4])}" + (f"; and {len(missing) - 4} more" if len(missing) > 4 else ""))
    if len(exits) > 1:
        return Result("dummy ring", False, f"{len(exits)} dummies have their top plate on {nets['top']}, more than the "
                                           f"one under the top-plate exit: {'; '.join(sorted(c.where() for c in exits)[:4])}")
    text = f"{len(outer)} outer positions, every one a dummy on {nets['shield']}"
    if exits:
        text += f", one under the top-plate exit at {exits[0].where()}"
    return Result("dummy ring", True, text)


# SHIELD
def shield(drawing, nets):
    """TopMetal2 on the shield net over every TopMetal1 shape of the top plate."""
    top = drawing.net_metal.get((nets["top"], "topmetal1"), db.Region())
    cover = drawing.net_metal.get((nets["shield"], "topmetal2"), db.Region())
    if top.is_empty():
        return Result("shield", False, f"the top plate {nets['top']} has no TopMetal1 to judge")
    bare = (top - cover).merged()
    area = Fraction(bare.area()) * drawing.dbu * drawing.dbu
    total = Fraction(top.area()) * drawing.dbu * drawing.dbu
    if not bare.is_empty():
        box = bare.bbox()
        return Result("shield", False, f"{float(area):.4f} of {float(total):.2f} um2 of {nets['top']} TopMetal1 lies "
                                       f"outside TopMetal2 on {nets['shield']}, within "
                                       f"{point((drawing.um(box.left), drawing.um(box.bottom)))} to "
                                       f"{point((drawing.um(box.right), drawing.um(box.top)))} um")
    return Result("shield", True, f"{float(total):.2f} um2 of {nets['top']} TopMetal1, all under TopMetal2 on {nets['shield']}")
