# ------------------------------------------------------------------------
# access.py   Via1 access points of a cell's pins on the Metal2 tracks
# ------------------------------------------------------------------------
#
# access_points(rects_um, ..., cell_width)   the access points of one pin
# check_pins(lef, minimum=2)                 counts per signal pin, or raise
#
# An access point is a place on a Metal2 track x = offset + k * pitch
# strictly inside the cell (0 < x < width: tracks on the cell edge are
# shared with the neighbours) where a Via1 square (V1.a) with its Metal1
# enclosure, V1.c on all sides and V1.c1 on two opposite sides (either
# pair), lies wholly inside the union of the pin's Metal1 rectangles.
# Along one track, points are taken greedily from the bottom, at least
# V1.a + V1.b apart centre to centre.

from pathlib import Path

from assuredgates import kit
from assuredgates.views import lef as lefview

UNITS_PER_UM = 2 * lefview.NM_PER_UM    # half nm, so a via's half side is whole


class AccessError(Exception):
    def __init__(self, message, counts=None, failing=()):
        super().__init__(message)
        self.counts = counts or {}
        self.failing = list(failing)


def _units(value):
    return int(round(value * UNITS_PER_UM))


def _um(units):
    return round(units / UNITS_PER_UM, 4)


def via_rules():
    """(V1.a, V1.b, V1.c, V1.c1) of the kit, in um."""
    values = kit.rules()
    return tuple(kit.rule(values, name) for name in ("V1_a", "V1_b", "V1_c", "V1_c1"))


def _covered(rects, left, right):
    """Closed y intervals over which [left, right] lies inside the rects."""
    ys = sorted({r[1] for r in rects} | {r[3] for r in rects})
    intervals = []
    for low, high in zip(ys, ys[1:]):
        reach = left
        for x1, x2 in sorted((r[0], r[2]) for r in rects if r[1] <= low and r[3] >= high):
            if x1 > reach:
                break
            reach = max(reach, x2)
        if reach < right:
            continue
        if intervals and intervals[-1][1] == low:
            intervals[-1][1] = high
        else:
            intervals.append([low, high])
    return intervals


def _centres(rects, x, half_x, half_y):
    """Closed y intervals of via centres on track x for one enclosure box."""
    return [(low + half_y, high - half_y)
            for low, high in _covered(rects, x - half_x, x + half_x)
            if high - low >= 2 * half_y]


def _tracks(pitch, offset, width):
    x = offset % pitch or pitch
    while x < width:
        yield x
        x += pitch


def access_points(rects_um, track_pitch=None, track_offset=None, *, cell_width):
    """Via1 access points (x, y) in um of one pin given by its Metal1 rects.

    rects_um: (x1, y1, x2, y2) rectangles in um, overlapping or not.
    track_pitch, track_offset: the Metal2 tracks, by default the kit's
    (tech LEF LAYER Metal2 PITCH and OFFSET, 0.48 and 0).
    Returns the points sorted by track then from the bottom.
    """
    if track_pitch is None or track_offset is None:
        kit_pitch, kit_offset = lefview.routing_track(lefview.lef_layer_name("Metal2"))
        track_pitch = kit_pitch if track_pitch is None else track_pitch
        track_offset = kit_offset if track_offset is None else track_offset
    pitch, offset, width = _units(track_pitch), _units(track_offset), _units(cell_width)
    if pitch <= 0 or width <= 0:
        raise AccessError(f"track pitch {track_pitch} and cell width {cell_width} "
                          f"must be positive")
    a, b, c, c1 = (_units(v) for v in via_rules())
    half = a // 2
    boxes = ((half + c1, half + c), (half + c, half + c1))     # (half_x, half_y)
    step = a + b
    rects = []
    for rect in rects_um:
        x1, y1, x2, y2 = (_units(v) for v in rect)
        rects.append((min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    points = []
    for x in _tracks(pitch, offset, width):
        intervals = sorted(i for hx, hy in boxes for i in _centres(rects, x, hx, hy))
        lowest = None
        for low, high in intervals:
            y = low if lowest is None else max(low, lowest)
            while y <= high:
                points.append((_um(x), _um(y)))
                lowest = y + step
                y = lowest
    return points


def check_pins(lef, minimum=2, track_pitch=None, track_offset=None):
    """Access-point count of every signal pin of a LEF macro (a Lef or a path).

    Supply pins (USE POWER or GROUND) are left out.  Returns {pin: count}
    in the order of the LEF; raises AccessError naming every pin with
    fewer than minimum points.
    """
    if isinstance(lef, (str, Path)):
        lef = lefview.read_lef(lef)
    if lef.size is None:
        raise AccessError(f"LEF macro {lef.name} has no SIZE")
    counts = {}
    for pin in lef.pins:
        if pin.use in ("POWER", "GROUND"):
            continue
        counts[pin.name] = len(access_points(pin.rects, track_pitch, track_offset,
                                             cell_width=lef.size[0]))
    failing = [name for name, count in counts.items() if count < minimum]
    if failing:
        detail = ", ".join(f"{name} has {counts[name]}" for name in failing)
        raise AccessError(f"{lef.name}: pins with fewer than {minimum} Via1 access "
                          f"points: {detail}", counts, failing)
    return counts
