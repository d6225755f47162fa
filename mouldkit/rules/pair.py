from fractions import Fraction

import klayout.db as db

from .. import tech
from .result import Result

TOLERANCE = Fraction(str(tech.GRID))
ROLES = ("A", "B", "dummy")
TERMINALS = ("drain", "gate", "source")
TAPS = {"substrate": "p+ tap outside NWell", "well": "n+ tap in NWell"}


def um(value):
    return f"{float(value):.4f}"


def point(xy):
    return f"({um(xy[0])}, {um(xy[1])})"


def check(drawing, group):
    problem = role_problem(group)
    if problem:
        return [Result("devices", False, problem)] + unjudged(group, "the group's roles are unusable")
    members, result = devices(drawing, group)
    if not members["A"] or not members["B"]:
        return [result] + unjudged(group, "there are no A or B devices to judge")
    enclosed = [t for role in ROLES for t in members[role]]
    return [result, sizes(members), centroid(members), symmetry(members), ends(members)] + rings(drawing, group, enclosed, "a differential pair")


def unjudged(group, reason):
    names = ["sizes", "centroid", "symmetry", "ends"] + [f"{kind} ring" for kind in group.rings or ("rings",)]
    return [Result(name, False, f"not judged, because {reason}") for name in names]


def role_problem(group):
    for role in ROLES:
        if set(group.roles.get(role, {})) != set(TERMINALS):
            return f"role {role} must name exactly the nets {', '.join(TERMINALS)}"
    extra = set(group.roles) - set(ROLES)
    if extra:
        return f"unknown roles {', '.join(sorted(extra))}"
    gates = [group.roles[role]["gate"] for role in ROLES]
    if len(set(gates)) != len(gates):
        return f"roles A, B and dummy must have three different gate nets, not {', '.join(gates)}"
    return ""


# DEVICES
def devices(drawing, group):
    """Devices of the group by gate net, and whether their source and drain are on their role's nets."""
    by_gate = {group.roles[role]["gate"]: role for role in ROLES}
    members = {role: [] for role in ROLES}
    faults = []
    for transistor in drawing.transistors:
        role = by_gate.get(transistor.gate)
        if role is None:
            continue
        members[role].append(transistor)
        nets = group.roles[role]
        wanted = {nets["drain"], nets["source"]}
        if transistor.diffusions != wanted:
            found = ", ".join(sorted(name or "an unlabelled net" for name in transistor.diffusions))
            faults.append(f"{role} device at {transistor.where()} has source and drain on {found}, "
                          f"not {', '.join(sorted(wanted))}")

    faults[:0] = net_faults(drawing, {net for role in ROLES for net in group.roles[role].values()}, "role nets")
    for role in ("A", "B"):
        if not members[role]:
            faults.insert(0, f"no {role} device found (no gate on net {group.roles[role]['gate']})")
    polarities = {t.polarity for role in ROLES for t in members[role]}
    if len(polarities) > 1:
        faults.append("the group mixes nmos and pmos devices")

    counts = ", ".join(f"{role} {len(members[role])}" for role in ROLES)
    if faults:
        shown = "; ".join(faults[:4]) + (f"; and {len(faults) - 4} more" if len(faults) > 4 else "")
        return members, Result("devices", False, f"{counts}: {shown}")
    return members, Result("devices", True, f"{counts} {polarities.pop()} devices on their role nets")


def net_faults(drawing, nets, what):
    """Faults of the nets that the layout lacks or draws in separate pieces."""
    nets = sorted(nets)
    faults = []
    split = [f"{net} ({drawing.pieces[net]} pieces)" for net in nets if drawing.pieces[net] > 1]
    if split:
        faults.append(f"{what} drawn in separate pieces: {', '.join(split)}")
    missing = [net for net in nets if drawing.pieces[net] == 0]
    if missing:
        faults.append(f"{what} not in the layout: {', '.join(missing)}")
    return faults


# UNIT SIZES
def sizes(members):
    """Every A, B and dummy device must be one and the same unit, or the centroid of the halves says nothing."""
    found = {}
    for role in members:
        for transistor in members[role]:
            found.setdefault(transistor.size, []).append((role, transistor))
    if len(found) == 1:
        (width, length), = found
        return Result("sizes", True, f"every device is W {um(width)} x L {um(length)} um")
    common = max(found, key=lambda size: (len(found[size]), size))
    odd = [f"{role} at {transistor.where()} is W {um(size[0])} x L {um(size[1])} um"
           for size, entries in found.items() if size != common for role, transistor in entries]
    return Result("sizes", False, f"{len(odd)} devices differ from W {um(common[0])} x L {um(common[1])} um: "
                                  f"{'; '.join(sorted(odd)[:4])}" + (f"; and {len(odd) - 4} more" if len(odd) > 4 else ""))


# CENTROID
def mean(points):
    return (sum(p[0] for p in points) / len(points), sum(p[1] for p in points) / len(points))


def centroid(members):
    a = mean([t.centre for t in members["A"]])
    b = mean([t.centre for t in members["B"]])
    dx, dy = a[0] - b[0], a[1] - b[1]
    passed = abs(dx) <= TOLERANCE and abs(dy) <= TOLERANCE
    return Result("centroid", passed, f"A {point(a)} B {point(b)} difference {point((dx, dy))} um, "
                                      f"limit {um(TOLERANCE)} um")


# SYMMETRY
def shift(mapping, transistor):
    x, y = mapping(*transistor.centre)
    return max(abs(x - transistor.centre[0]), abs(y - transistor.centre[1]))


def symmetry(members):
    cx, cy = mean([t.centre for role in ("A", "B") for t in members[role]])
    mappings = {
        f"mirror about x = {um(cx)}": lambda x, y: (2 * cx - x, y),
        f"mirror about y = {um(cy)}": lambda x, y: (x, 2 * cy - y),
        f"point reflection about {point((cx, cy))}": lambda x, y: (2 * cx - x, 2 * cy - y),
    }
    # The mirror along a single row's own axis leaves every device in place and would pass any row, so a mapping
    # that moves no device is left out.
    worst = {}
    for name, mapping in mappings.items():
        if all(shift(mapping, t) <= TOLERANCE for role in ("A", "B") for t in members[role]):
            continue
        offsets = []
        for role in ("A", "B"):
            targets = [t.centre for t in members[role]]
            for transistor in members[role]:
                x, y = mapping(*transistor.centre)
                offsets.append(min(max(abs(x - tx), abs(y - ty)) for tx, ty in targets))
        worst[name] = max(offsets)
    if not worst:
        return Result("symmetry", False, "every mapping leaves each A and B device in its own place")
    found = [name for name, offset in worst.items() if offset <= TOLERANCE]
    if found:
        return Result("symmetry", True, f"{'; '.join(found)} maps A onto A and B onto B, worst offset "
                                        f"{um(min(worst.values()))} um")
    offsets = ", ".join(f"{name} {um(offset)} um" for name, offset in worst.items())
    return Result("symmetry", False, f"no mirror or point reflection maps A onto A and B onto B within "
                                     f"{um(TOLERANCE)} um, worst offsets: {offsets}")


# DUMMIES AT THE ENDS
def rows_of(members):
    placed = sorted(((t.centre[1], t.centre[0], role, t) for role in members for t in members[role]),
                    key=lambda entry: entry[:2])
    rows = []
    for y, x, role, transistor in placed:
        if rows and y - rows[-1][0][0] <= TOLERANCE:
            rows[-1].append((y, x, role, transistor))
        else:
            rows.append([(y, x, role, transistor)])
    return [sorted(row, key=lambda entry: entry[1]) for row in rows]


def ends(members):
    rows = rows_of(members)
    edge = []
    for number, row in enumerate(rows):
        if len(rows) > 1 and number in (0, len(rows) - 1):
            edge.extend((number, entry) for entry in row)
        else:
            edge.extend((number, entry) for entry in (row[0], row[-1]))
    wrong = [f"{role} at {transistor.where()} in row {number + 1}"
             for number, (_, _, role, transistor) in edge if role != "dummy"]
    shape = f"{len(rows)} row{'s' if len(rows) > 1 else ''} of {', '.join(str(len(row)) for row in rows)} devices"
    if wrong:
        return Result("ends", False, f"{shape}, not a dummy: {'; '.join(sorted(set(wrong)))}")
    where = "first and last rows whole and both ends of every row" if len(rows) > 1 else "both ends"
    return Result("ends", True, f"{shape}, dummies at {where}")


# RINGS
def rings(drawing, group, transistors, what):
    """One result for each ring kind the group names, innermost first; each ring must also hold the ones inside it."""
    gates = db.Region()
    for transistor in transistors:
        gates.insert(transistor.box)
    return rings_around(drawing, group, drawing.activ.interacting(gates), what, "Activ")


def rings_around(drawing, group, activ, what, layer):
    """The ring results for a group whose shapes on one layer (its devices' Activ, its MIM plates) are `activ`."""
    if not group.rings:
        return [Result("rings", False, f"the group names no ring, and {what} needs at least one")]
    results = []
    inner = db.Region()
    inner_names = []
    for kind in group.rings:
        result, polygon = ring(drawing, group, kind, activ, inner, inner_names, layer)
        results.append(result)
        if polygon is not None:
            inner.insert(polygon)
            inner_names.append(kind)
    return results


def ring(drawing, group, kind, activ, inner, inner_names, layer="Activ"):
    taps = drawing.substrate_tap if kind == "substrate" else drawing.well_tap
    fault = f"group {group.name} is not inside a closed {kind} ring"
    box = activ.bbox()
    extent = f"its {layer} spans {point((drawing.um(box.left), drawing.um(box.bottom)))} to " \
             f"{point((drawing.um(box.right), drawing.um(box.top)))} um"
    holding = []
    for polygon in taps.each():
        for number in range(polygon.holes()):
            hole = db.Region(db.Polygon(list(polygon.each_point_hole(number))))
            if (activ - hole).is_empty():
                holding.append((polygon, hole))
    if not holding:
        count = taps.count()
        holes = sum(p.holes() for p in taps.each())
        return Result(f"{kind} ring", False, f"{fault}: no hole of the merged {TAPS[kind]} ({count} polygons, "
                                             f"{holes} holes) holds it, {extent}"), None

    enclosing = [(polygon, hole) for polygon, hole in holding if (inner - hole).is_empty()]
    if not enclosing:
        return Result(f"{kind} ring", False, f"{fault} that also holds its {' and '.join(inner_names)} ring"), None

    if kind == "well":
        covered = []
        for polygon, hole in enclosing:
            wells = drawing.nwell.interacting(db.Region(polygon))
            if any((activ - db.Region(well)).is_empty() for well in wells.each()):
                covered.append((polygon, hole))
        if not covered:
            return Result(f"{kind} ring", False, f"{fault}: the NWell under the n+ tap ring does not cover "
                                                 f"the group's Activ, {extent}"), None
        enclosing = covered

    polygon = enclosing[0][0]
    outline = polygon.bbox()
    text = f"inside a hole of the {TAPS[kind]} ring from {point((drawing.um(outline.left), drawing.um(outline.bottom)))}" \
           f" to {point((drawing.um(outline.right), drawing.um(outline.top)))} um"
    if kind == "well":
        text += ", under one NWell with the group"
    return Result(f"{kind} ring", True, text), polygon
