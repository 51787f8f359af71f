# ------------------------------------------------------------------------
# geometry.py   exact distances between boxes, in database units
# ------------------------------------------------------------------------

import heapq
import math

import klayout.db as db


class GeometryError(Exception):
    pass


# Boxes examined by one farthest-point search: a count, so runs repeat.
SEARCH_LIMIT = 200_000

# The search stops when its bounds are this close (database units).
TOLERANCE = 0.01


# ---- boxes ---------------------------------------------------------------

def boxes(region):
    """Manhattan region as boxes; anything else is refused."""
    result = []
    for polygon in region.merged().each():
        for piece in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids):
            if not piece.is_box():
                raise GeometryError(f"shape {polygon} is not Manhattan")
            result.append(piece.bbox())
    return result


def point_to_box(x, y, box):
    dx = max(box.left - x, 0, x - box.right)
    dy = max(box.bottom - y, 0, y - box.top)
    return math.hypot(dx, dy)


def box_to_box(first, second):
    """Distance between two boxes, and the midpoint of its nearest points."""
    dx = max(second.left - first.right, first.left - second.right, 0)
    dy = max(second.bottom - first.top, first.bottom - second.top, 0)

    # nearest points along each axis
    def middle(low_a, high_a, low_b, high_b):
        if high_a < low_b:
            return (high_a + low_b) / 2
        if high_b < low_a:
            return (high_b + low_a) / 2
        return (max(low_a, low_b) + min(high_a, high_b)) / 2

    x = middle(first.left, first.right, second.left, second.right)
    y = middle(first.bottom, first.top, second.bottom, second.top)
    return math.hypot(dx, dy), (x, y)


# ---- least distance ------------------------------------------------------

def least_distance(first, second):
    """Least distance between two lists of boxes, with its place."""
    if not first or not second:
        raise GeometryError("least distance asked of an empty set")
    best = None
    for a in first:
        for b in second:
            distance, place = box_to_box(a, b)
            if best is None or distance < best[0]:
                best = (distance, place)
    return best


# ---- farthest point ------------------------------------------------------

def farthest_point(region_boxes, targets, limit=None):
    """Largest distance from any point of region_boxes to the nearest of
    targets: the best corner found, an upper bound within TOLERANCE of it,
    and the corner's place.

    Branch and bound over boxes. The distance to one target box is convex,
    so its largest value on a box lies at a corner. The least over targets
    of those corner maxima bounds the box from above, and the corners
    themselves bound it from below. Boxes split in four until the two
    bounds meet, or until the limit on boxes examined is reached.
    """
    if not region_boxes:
        raise GeometryError("farthest point asked of an empty region")
    if not targets:
        raise GeometryError("farthest point asked with no target")
    limit = SEARCH_LIMIT if limit is None else limit

    def corners(box):
        return ((box.left, box.bottom), (box.left, box.top),
                (box.right, box.bottom), (box.right, box.top))

    def bounds(box):
        points = corners(box)
        lower, where = -1.0, None
        for x, y in points:
            value = min(point_to_box(x, y, target) for target in targets)
            if value > lower:
                lower, where = value, (x, y)
        upper = min(max(point_to_box(x, y, target) for x, y in points) for target in targets)
        return lower, where, upper

    # start from the region's own boxes
    best, best_place = -1.0, None
    queue = []
    for index, box in enumerate(region_boxes):
        lower, where, upper = bounds(box)
        if lower > best:
            best, best_place = lower, where
        heapq.heappush(queue, (-upper, index, box.left, box.bottom, box.right, box.top))

    # split while a box may hold more than the best corner
    examined, serial = len(queue), len(queue)
    while queue:
        upper = -queue[0][0]
        if upper <= best + TOLERANCE:
            return best, max(best, upper), best_place
        if examined >= limit:
            raise GeometryError(f"farthest point undecided after {limit} boxes "
                                f"(between {best:.3f} and {upper:.3f} database units)")
        _, _, left, bottom, right, top = heapq.heappop(queue)
        middle_x, middle_y = (left + right) / 2, (bottom + top) / 2
        for part in ((left, bottom, middle_x, middle_y), (middle_x, bottom, right, middle_y),
                     (left, middle_y, middle_x, top), (middle_x, middle_y, right, top)):
            piece = db.DBox(*part)
            lower, where, piece_upper = bounds(piece)
            examined += 1
            if lower > best:
                best, best_place = lower, where
            if piece_upper > best + TOLERANCE:
                serial += 1
                heapq.heappush(queue, (-piece_upper, serial, *part))
    return best, best, best_place
