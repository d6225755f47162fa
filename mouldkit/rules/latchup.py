import heapq
import math
from fractions import Fraction

from .. import tech
from .layout import flat
from .result import Result
from .spacing import plural

CHECK = "LU.b"

# Boxes are bisected on a grid 1024 times finer than the database unit, so every corner and every squared
# distance stays a whole number and the comparison with the limit is exact.
SCALE = 1024
TOLERANCE = 1e-5   # um, the reported distance is at most this much short of the true one


class NotManhattan(ValueError):
    pass


def boxes(region, scale, dbu=1):
    """Boxes that tile a Manhattan region, as (left, bottom, right, top) on the fine grid."""
    tiles = []
    for polygon in region.each():
        for part in polygon.decompose_trapezoids():
            if not part.is_box():
                box = polygon.bbox()
                raise NotManhattan(f"the polygon within ({float(box.left * dbu):.4f}, {float(box.bottom * dbu):.4f}) "
                                   f"to ({float(box.right * dbu):.4f}, {float(box.top * dbu):.4f}) um is not Manhattan")
            box = part.bbox()
            tiles.append((box.left * scale, box.bottom * scale, box.right * scale, box.top * scale))
    return tiles


def square_distance(x, y, box):
    dx = max(box[0] - x, 0, x - box[2])
    dy = max(box[1] - y, 0, y - box[3])
    return dx * dx + dy * dy


def corners(box):
    return ((box[0], box[1]), (box[0], box[3]), (box[2], box[1]), (box[2], box[3]))


def bound(box, targets):
    """Upper bound of the squared distance to the nearest target over a box, the farthest corner, and the targets
    that can be nearest anywhere in the box."""
    points = corners(box)
    upper = min(max(square_distance(x, y, target) for x, y in points) for target in targets)
    far = max(points, key=lambda point: min(square_distance(*point, target) for target in targets))
    reach = min(square_distance(*far, target) for target in targets)
    near = [target for target in targets if box_distance(box, target) <= upper]
    return upper, far, reach, near


def box_distance(first, second):
    dx = max(second[0] - first[2], 0, first[0] - second[2])
    dy = max(second[1] - first[3], 0, first[1] - second[3])
    return dx * dx + dy * dy


def halves(box, axis):
    low, high = (box[0], box[2]) if axis == 0 else (box[1], box[3])
    middle = (low + high) // 2
    if axis == 0:
        return (box[0], box[1], middle, box[3]), (middle, box[1], box[2], box[3])
    return (box[0], box[1], box[2], middle), (box[0], middle, box[2], box[3])


def farthest(sources, targets, limit, tolerance):
    """Largest distance from a point of the source boxes to the nearest target box, by branch and bound.

    Returns the squared distance reached at a found point, that point, and whether the comparison with the squared
    limit was left undecided because a box straddling it could be split no further.
    """
    best, best_point = -1, None
    queue = []
    count = 0
    for source in sources:
        upper, far, reach, near = bound(source, targets)
        if reach > best:
            best, best_point = reach, far
        heapq.heappush(queue, (-upper, count, source, near))
        count += 1

    undecided = False
    while queue:
        upper, _, box, near = heapq.heappop(queue)
        upper = -upper
        if upper <= best:
            break
        straddles = best <= limit < upper
        if not straddles and math.sqrt(upper) - math.sqrt(best) <= tolerance:
            continue
        axes = [axis for axis in (0, 1) if box[axis + 2] - box[axis] >= 2]
        if not axes:
            undecided = undecided or straddles
            continue

        # Halving a box along a flat ridge between two parallel ties leaves both halves with the parent's bound, and
        # the boxes multiply. So the box is halved where its halves' bounds drop most.
        splits = []
        for axis in axes:
            children = [(child, bound(child, near)) for child in halves(box, axis)]
            uppers = [result[0] for _, result in children]
            splits.append((max(uppers), sum(uppers), -(box[axis + 2] - box[axis]), children))
        children = min(splits, key=lambda split: split[:3])[3]
        for child, (child_upper, far, reach, child_near) in children:
            if reach > best:
                best, best_point = reach, far
            if child_upper > best:
                heapq.heappush(queue, (-child_upper, count, child, child_near))
                count += 1
    return best, best_point, undecided


def nearest_point(point, targets):
    target = min(targets, key=lambda box: square_distance(*point, box))
    return (min(max(point[0], target[0]), target[2]), min(max(point[1], target[1]), target[3]))


def check(layout, top):
    dbu = Fraction(str(layout.dbu))
    drawn = {name: flat(layout, top, pair) for name, pair in
             (("activ", tech.ACTIV), ("psd", tech.PSD), ("nwell", tech.NWELL), ("cont", tech.CONT))}
    nplus = (drawn["activ"] - drawn["psd"] - drawn["nwell"]).merged()
    pplus = ((drawn["activ"] & drawn["psd"]) - drawn["nwell"]).merged()
    ties = pplus.overlapping(drawn["cont"])

    def um(xy):
        return f"({float(xy[0] * dbu / SCALE):.4f}, {float(xy[1] * dbu / SCALE):.4f})"

    if nplus.is_empty():
        return Result(CHECK, True, "no N+ Activ outside NWell")
    extent = nplus.bbox()
    spread = f"{plural(nplus.count(), 'N+ Activ polygon')} outside NWell within " \
             f"{um((extent.left * SCALE, extent.bottom * SCALE))} to {um((extent.right * SCALE, extent.top * SCALE))} um"
    if ties.is_empty():
        bare = f", and {plural(pplus.count(), 'p+ Activ polygon')} outside NWell without a contact" \
            if not pplus.is_empty() else ""
        return Result(CHECK, False, f"{spread} but no substrate tie (p+ Activ outside NWell with a contact){bare}")
    try:
        sources, targets = boxes(nplus, SCALE, dbu), boxes(ties, SCALE, dbu)
    except NotManhattan as error:
        return Result(CHECK, False, f"{error}, so the distance to a substrate tie is not measured")

    units = SCALE / float(dbu)
    limit = (Fraction(str(tech.LU_B)) / dbu * SCALE) ** 2
    if limit.denominator != 1:
        return Result(CHECK, False, f"the limit {tech.LU_B} um is not on the database grid")
    best, point, undecided = farthest(sources, targets, int(limit), TOLERANCE * units)
    distance = math.sqrt(best) / units
    text = f"largest distance {distance:.4f} um from N+ Activ at {um(point)} um to a tie at " \
           f"{um(nearest_point(point, targets))} um, limit {tech.LU_B:g} um ({plural(ties.count(), 'tie')})"
    if best > limit:
        return Result(CHECK, False, f"{text}: N+ Activ lies past the limit")
    if undecided:
        return Result(CHECK, False, f"{text}: the largest distance lies within 1/{SCALE} of a database unit of "
                                    f"the limit and is not decided")
    return Result(CHECK, True, text)
