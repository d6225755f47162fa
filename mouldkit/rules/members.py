from fractions import Fraction

import klayout.db as db

SHOWN = 4   # devices named in one fault


def point(x, y):
    return f"({float(x):.4f}, {float(y):.4f})"


def ring_holes(drawing):
    """Holes of every closed tap ring of either kind, smallest first."""
    holes = []
    for taps in (drawing.substrate_tap, drawing.well_tap):
        for polygon in taps.each():
            for number in range(polygon.holes()):
                hole = db.Polygon(list(polygon.each_point_hole(number)))
                holes.append((hole.area(), hole))
    return [hole for _, hole in sorted(holes, key=lambda entry: entry[0])]


def listed_points(drawing, group):
    """Every unit centre the group file lists, in database units."""
    return [db.Point(round(Fraction(str(x)) / drawing.dbu), round(Fraction(str(y)) / drawing.dbu))
            for points in (group.units or {}).values() for x, y in points]


def inside(shape, hole):
    """Whether a transistor's gate or a capacitor's MIM lies in the hole."""
    return (db.Region(shape.box) - db.Region(hole)).is_empty()


def innermost(drawing, group):
    """The hole of the innermost closed tap ring that holds every listed unit centre, or None."""
    points = listed_points(drawing, group)
    if not points:
        return None
    return next((hole for hole in ring_holes(drawing) if all(hole.inside(p) for p in points)), None)


def around(drawing, shapes):
    """The hole of the innermost closed tap ring that holds every one of some transistors or capacitors, or None."""
    return next((hole for hole in ring_holes(drawing) if all(inside(shape, hole) for shape in shapes)), None)


def enclosed(drawing, group, gates):
    """The transistors that are the group's candidates on the gate nets `gates`, and the faults of the choice.

    A group is found by the unit centres its group file lists. Its candidates are the transistors inside the
    innermost closed tap ring, of either kind, that holds all of them, so a group placed in a larger cell is
    judged as in its own cell. A transistor in that ring whose gate is on no net of `gates` is a fault, because
    every group sits in a ring of its own.

    When no closed ring holds every listed centre, that is a fault, and the candidates are the transistors whose
    gate holds a listed centre. A group file that lists no centre at all leaves every transistor of the cell a
    candidate, as in a test cell of one group, and its units check fails.
    """
    points = listed_points(drawing, group)
    if not points:
        return [t for t in drawing.transistors if t.gate in gates], []

    hole = innermost(drawing, group)
    if hole is None:
        xs, ys = [drawing.um(p.x) for p in points], [drawing.um(p.y) for p in points]
        low, high = point(min(xs), min(ys)), point(max(xs), max(ys))
        where = f"at {low}" if low == high else f"within {low} to {high}"
        found = [t for t in drawing.transistors if t.gate in gates and any(t.box.contains(p) for p in points)]
        return found, [f"no closed ring holds the {len(points)} unit centre{'s' * (len(points) > 1)} the group "
                       f"file lists, {where} um, so only the devices on them are judged"]

    held = [t for t in drawing.transistors if inside(t, hole)]
    foreign = [t for t in held if t.gate not in gates]
    faults = []
    if foreign:
        box = hole.bbox()
        faults.append(f"{len(foreign)} device{'s' * (len(foreign) > 1)} in the ring from "
                      f"{point(drawing.um(box.left), drawing.um(box.bottom))} to "
                      f"{point(drawing.um(box.right), drawing.um(box.top))} um with a gate no role names: "
                      f"{listing(foreign)}")
    return [t for t in held if t.gate in gates], faults


def listing(transistors):
    """The gate net and place of some transistors, by net and from the bottom left."""
    ordered = sorted(transistors, key=lambda t: (t.gate, t.centre[1], t.centre[0]))
    shown = "; ".join(f"{t.gate or 'an unlabelled net'} at {t.where()}" for t in ordered[:SHOWN])
    return shown + (f"; and {len(ordered) - SHOWN} more" if len(ordered) > SHOWN else "")


def strays(drawing, group, members):
    """Transistors that no ring of the group may hold: those outside its innermost ring, or when there is none,
    those that are not its members."""
    hole = innermost(drawing, group)
    if hole is None:
        chosen = {id(t) for t in members}
        return [t for t in drawing.transistors if id(t) not in chosen]
    return [t for t in drawing.transistors if not inside(t, hole)]
