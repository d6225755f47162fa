from collections import Counter
from fractions import Fraction

import klayout.db as db

from .. import tech
from .members import enclosed, listing, strays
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
    counted = units(members, group)
    if not members["A"] or not members["B"]:
        return [result, counted] + unjudged(group, "there are no A or B devices to judge")[1:]
    enclosed = [t for role in ROLES for t in members[role]]
    return [result, counted, sizes(members), centroid(members), symmetry(members), ends(members)] + rings(
        drawing, group, enclosed, "a differential pair")


def unjudged(group, reason):
    names = ["units", "sizes", "centroid", "symmetry", "ends"] + [f"{kind} ring" for kind in group.rings or ("rings",)]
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
    """Devices of the group by gate net, and whether their source and drain are on their role's nets.

    The devices are those inside the group's ring (members.enclosed), so a gate net that other groups or devices
    of a larger cell share brings in only the group's own.
    """
    by_gate = {group.roles[role]["gate"]: role for role in ROLES}
    members = {role: [] for role in ROLES}
    candidates, faults = enclosed(drawing, group, set(by_gate))
    for transistor in candidates:
        role = by_gate[transistor.gate]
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
    """Faults of the nets that the layout lacks, draws in separate pieces or joins to another label.

    The nets are those of the whole cell, so a net that other groups and devices outside every ring share is
    judged in one piece as long as it is drawn in one.
    """
    nets = sorted(nets)
    faults = []
    split = [f"{net} ({drawing.pieces[net]} pieces)" for net in nets if drawing.pieces[net] > 1]
    if split:
        faults.append(f"{what} drawn in separate pieces: {', '.join(split)}")

    # A net that carries two different labels is named by both, joined with a comma.
    joined = sorted({name for name in drawing.pieces if "," in name and set(name.split(",")) & set(nets)})
    if joined:
        faults.append(f"{what} labelled together with another net: {', '.join(joined)}")
    missing = [net for net in nets if drawing.pieces[net] == 0
               and not any(net in name.split(",") for name in joined)]
    if missing:
        faults.append(f"{what} not in the layout: {', '.join(missing)}")
    return faults


# UNIT COUNTS
def drawn_counts(members):
    return ", ".join(f"{role} {len(found)}" for role, found in members.items())


def listed_faults(members, group):
    """Faults of the roles whose drawn unit count differs from the group file's."""
    listed = group.counts()
    faults = []
    missing = [role for role in members if role not in listed]
    if missing:
        faults.append(f"the group file lists no units of {', '.join(missing)}")
    unknown = sorted(set(listed) - set(members))
    if unknown:
        faults.append(f"the group file lists units of unknown roles {', '.join(unknown)}")
    for role, found in members.items():
        if role in listed and len(found) != listed[role]:
            faults.append(f"{role} has {len(found)} units, the group file lists {listed[role]}")
    return faults


def units(members, group):
    """Every role holds the units the group file lists, and the halves hold as many as each other."""
    drawn = drawn_counts(members)
    if group.units is None:
        return Result("units", False, f"{drawn} drawn, but the group file lists no units to compare with")
    faults = listed_faults(members, group)
    if len(members["A"]) != len(members["B"]):
        faults.append(f"the halves differ, A has {len(members['A'])} units and B {len(members['B'])}")
    if faults:
        return Result("units", False, f"{drawn}: {'; '.join(faults)}")
    return Result("units", True, f"{drawn} as the group file lists, halves equal")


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


def pitch_of(rows):
    """The spacing most neighbours in a row share, the smaller one on a tie, or None where no two devices are
    apart. Devices within one grid step of each other share a position and give no spacing."""
    spacings = Counter(right[1] - left[1] for row in rows for left, right in zip(row, row[1:])
                       if right[1] - left[1] > TOLERANCE)
    if not spacings:
        return None
    return min(spacings, key=lambda spacing: (-spacings[spacing], spacing))


def columns_of(rows):
    """x of every column that a row uses, each column within one grid step of its first device."""
    columns = []
    for x in sorted(entry[1] for row in rows for entry in row):
        if not columns or x - columns[-1] > TOLERANCE:
            columns.append(x)
    return columns


def pitch_faults(rows, pitch):
    shared, off, empty = [], [], []
    for number, row in enumerate(rows, 1):
        for (y, x, _, _), (_, next_x, role, transistor) in zip(row, row[1:]):
            if next_x - x <= TOLERANCE:
                shared.append(f"{role} at {transistor.where()} in row {number}")
                continue
            steps = round((next_x - x) / pitch)
            if steps < 1 or abs(next_x - x - steps * pitch) > TOLERANCE:
                off.append(f"{role} at {transistor.where()} in row {number}, {um(next_x - x)} um from its "
                           f"neighbour")
            empty.extend(f"{point((x + k * pitch, y))} in row {number}" for k in range(1, steps))
    faults = []
    if shared:
        faults.append(f"on the position of its neighbour: {'; '.join(shared)}")
    if off:
        faults.append(f"off the {um(pitch)} um pitch: {'; '.join(off)}")
    if empty:
        faults.append(f"empty position{'s' * (len(empty) > 1)} at {'; '.join(empty)}")
    return faults


def column_faults(rows):
    columns = columns_of(rows)
    missing = []
    for number in (0, len(rows) - 1):
        y = rows[number][0][0]
        held = [entry[1] for entry in rows[number]]
        missing.extend(f"{point((x, y))} in row {number + 1}" for x in columns
                       if all(abs(x - other) > TOLERANCE for other in held))
    if missing:
        return [f"no device in the outer dummy rows at {'; '.join(missing)}"]
    return []


def end_dummies(row):
    """Dummies at the left and at the right end of one row."""
    roles = [entry[2] for entry in row]
    left = next((k for k, role in enumerate(roles) if role != "dummy"), len(roles))
    right = next((k for k, role in enumerate(reversed(roles)) if role != "dummy"), len(roles))
    return left, right


def ends(members):
    rows = rows_of(members)
    several = len(rows) > 1
    edge = []
    for number, row in enumerate(rows):
        if several and number in (0, len(rows) - 1):
            edge.extend((number, entry) for entry in row)
        else:
            edge.extend((number, entry) for entry in (row[0], row[-1]))
    wrong = [f"{role} at {transistor.where()} in row {number + 1}"
             for number, (_, _, role, transistor) in edge if role != "dummy"]
    faults = [f"not a dummy: {'; '.join(sorted(set(wrong)))}"] if wrong else []

    pitch = pitch_of(rows)
    faults += pitch_faults(rows, pitch)
    if several:
        faults += column_faults(rows)

    # The outer rows of an array are dummies throughout, so only the rows between them have two ends to compare.
    inner = rows[1:-1] if several else rows
    counts = []
    for number, row in enumerate(inner, 2 if several else 1):
        left, right = end_dummies(row)
        if row[0][2] != "dummy" or row[-1][2] != "dummy":
            continue
        counts.append(left)
        if left != right:
            faults.append(f"row {number} ends in {left} dumm{'y' if left == 1 else 'ies'} on the left and "
                          f"{right} on the right")

    shape = f"{len(rows)} row{'s' if several else ''} of {', '.join(str(len(row)) for row in rows)} devices"
    if pitch is not None:
        shape += f" on a {um(pitch)} um pitch"
    if faults:
        return Result("ends", False, f"{shape}, {'; '.join(faults)}")
    least, most = min(counts), max(counts)
    per_end = f"{least} dumm{'y' if least == 1 else 'ies'}" if least == most else f"{least} to {most} dummies"
    if several:
        return Result("ends", True, f"{shape}, whole dummy rows first and last, {per_end} at each end of the rows "
                                    f"between")
    return Result("ends", True, f"{shape}, {per_end} at each end")


# RINGS
def rings(drawing, group, transistors, what):
    """One result for each ring kind the group names, innermost first; each ring must also hold the ones inside it.

    Each ring must be the group's own, so the smallest closed ring of a kind that holds the group must hold no
    device outside the group's innermost ring (members.strays), as an outer ring of a larger cell would.
    """
    gates = db.Region()
    for transistor in transistors:
        gates.insert(transistor.box)
    return rings_around(drawing, group, drawing.activ.interacting(gates), what, "Activ",
                        strays(drawing, group, transistors))


def rings_around(drawing, group, activ, what, layer, others=()):
    """The ring results for a group whose shapes on one layer (its devices' Activ, its MIM plates) are `activ`,
    where no ring may hold a transistor of `others`."""
    if not group.rings:
        return [Result("rings", False, f"the group names no ring, and {what} needs at least one")]
    results = []
    inner = db.Region()
    inner_names = []
    for kind in group.rings:
        result, polygon = ring(drawing, group, kind, activ, inner, inner_names, layer, others)
        results.append(result)
        if polygon is not None:
            inner.insert(polygon)
            inner_names.append(kind)
    return results


def ring(drawing, group, kind, activ, inner, inner_names, layer="Activ", others=()):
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
                                                 f"the group's {layer}, {extent}"), None
        enclosing = covered

    polygon, hole = min(enclosing, key=lambda entry: entry[1].area())
    outline = polygon.bbox()
    held = [t for t in others if (db.Region(t.box) - hole).is_empty()]
    if held:
        return Result(f"{kind} ring", False, f"group {group.name} is not inside a closed {kind} ring of its own: "
                                             f"the {TAPS[kind]} ring from "
                                             f"{point((drawing.um(outline.left), drawing.um(outline.bottom)))} to "
                                             f"{point((drawing.um(outline.right), drawing.um(outline.top)))} um "
                                             f"also holds {len(held)} device{'s' * (len(held) > 1)} outside the "
                                             f"group's innermost ring: {listing(held)}"), None
    text = f"inside a hole of the {TAPS[kind]} ring from {point((drawing.um(outline.left), drawing.um(outline.bottom)))}" \
           f" to {point((drawing.um(outline.right), drawing.um(outline.top)))} um"
    if kind == "well":
        text += ", under one NWell with the group"
    return Result(f"{kind} ring", True, text), polygon
