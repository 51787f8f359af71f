# ------------------------------------------------------------------------
# access.py   Via1 access points of a cell's pins on Metal2 tracks
# ------------------------------------------------------------------------

import functools
import math
import re
from dataclasses import dataclass
from pathlib import Path

from assuredgates import kit
from assuredgates.views import lef as lefview


class AccessError(Exception):
    def __init__(self, message, counts=None, failing=()):
        super().__init__(message)
        self.counts = counts or {}
        self.failing = list(failing)


# ---- kit values ----------------------------------------------------------

GRID = 5                    # nm, the kit's drawing grid, for via centres


@dataclass(frozen=True)
class Via:
    name:   str
    metal1: tuple           # (x1, y1, x2, y2) in nm about the centre
    cut:    tuple
    metal2: tuple


def _nm(value):
    return int(round(float(value) * lefview.NM_PER_UM))


def read_vias(path):
    """Single-cut Via1 definitions of a tech LEF, as Via records."""
    path = Path(path)
    if not path.is_file():
        raise AccessError(f"tech LEF missing: {path}")
    text = re.sub(r"#[^\n]*", "", path.read_text())
    metal1, cut, metal2 = (lefview.lef_layer_name(k) for k in ("Metal1", "Via1", "Metal2"))
    vias = []
    for match in re.finditer(r"^\s*VIA\s+(\S+)(?:\s+DEFAULT)?\s*$(.*?)^\s*END\s+\1\b",
                             text, re.MULTILINE | re.DOTALL | re.IGNORECASE):
        shapes, layer = {}, None
        for line in match.group(2).splitlines():
            words = line.replace(";", " ").split()
            if len(words) >= 2 and words[0] == "LAYER":
                layer = words[1]
            elif words and words[0] == "RECT":
                if len(words) != 5 or layer is None:
                    raise AccessError(f"{path}: VIA {match.group(1)}: bad RECT '{line.strip()}'")
                shapes.setdefault(layer, []).append(tuple(_nm(v) for v in words[1:]))
        if set(shapes) != {metal1, cut, metal2} or any(len(r) != 1 for r in shapes.values()):
            continue
        vias.append(Via(match.group(1), shapes[metal1][0], shapes[cut][0], shapes[metal2][0]))
    if not vias:
        raise AccessError(f"{path}: no single-cut {cut} VIA between {metal1} and {metal2}")
    return vias


def _area(rect):
    return (rect[2] - rect[0]) * (rect[3] - rect[1])


def narrowest(vias):
    """The vias of least Metal1 and Metal2 footprint: the block router's
    first choices, in their turns."""
    least = min(_area(v.metal1) + _area(v.metal2) for v in vias)
    return [v for v in vias if _area(v.metal1) + _area(v.metal2) == least]


@functools.lru_cache(maxsize=None)
def kit_setup():
    """(vias, spacings) of the kit: narrowest Via1 of its tech LEF, and
    M1.b, V1.b and M2.b in nm."""
    values = kit.rules()
    spacing = {lefview.lef_layer_name(layer): _nm(kit.rule(values, rule))
               for layer, rule in (("Metal1", "M1_b"), ("Via1", "V1_b"), ("Metal2", "Mn_b"))}
    return tuple(narrowest(read_vias(lefview.kit_lef("sg13g2_tech.lef")))), spacing


# ---- geometry ------------------------------------------------------------

def _shift(rect, x, y):
    return (rect[0] + x, rect[1] + y, rect[2] + x, rect[3] + y)


def _gap(a, b):
    """Euclidean gap between two boxes; 0 where they touch or overlap."""
    dx = max(a[0] - b[2], b[0] - a[2], 0)
    dy = max(a[1] - b[3], b[1] - a[3], 0)
    return math.hypot(dx, dy)


def _clear(rect, others, space):
    return all(_gap(rect, other) >= space and not _overlaps(rect, other) for other in others)


def _overlaps(a, b):
    return a[0] <= b[2] and b[0] <= a[2] and a[1] <= b[3] and b[1] <= a[3]


def _inside(rects, x, y):
    return any(r[0] <= x <= r[2] and r[1] <= y <= r[3] for r in rects)


def _tracks(pitch, offset, width):
    x = offset % pitch or pitch
    while x < width:
        yield x
        x += pitch


# ---- access points -------------------------------------------------------

def fits(x, y, blockers, vias, spacing):
    """The first via that sits at (x, y) clear of the blockers, or None."""
    metal1, cut, metal2 = (lefview.lef_layer_name(k) for k in ("Metal1", "Via1", "Metal2"))
    for via in vias:
        if not _clear(_shift(via.metal1, x, y), blockers.get(metal1, ()), spacing[metal1]):
            continue
        if not _clear(_shift(via.cut, x, y), blockers.get(cut, ()), spacing[cut]):
            continue
        if not _clear(_shift(via.metal2, x, y), blockers.get(metal2, ()), spacing[metal2]):
            continue
        return via
    return None


def access_points(rects_um, blockers_um=None, track_pitch=None, track_offset=None, *,
                  cell_width, vias=None, spacing=None):
    """Via1 access points (x, y) in um of one pin given by its Metal1 rects.

    A point lies on a Metal2 track strictly inside the cell, on the kit's
    drawing grid, inside the pin's Metal1. One of the narrowest Via1 placed
    there keeps its Metal1, cut and Metal2 clear of the blockers (LEF layer
    name -> rects in um: the cell's other Metal1, Via1 and Metal2) by the
    kit's spacing. Along one track points are taken from the bottom, at
    least V1.a + V1.b apart, as two vias on one track must be.
    """
    if track_pitch is None or track_offset is None:
        kit_pitch, kit_offset = lefview.routing_track(lefview.lef_layer_name("Metal2"))
        track_pitch = kit_pitch if track_pitch is None else track_pitch
        track_offset = kit_offset if track_offset is None else track_offset
    if vias is None or spacing is None:
        kit_vias, kit_spacing = kit_setup()
        vias = kit_vias if vias is None else vias
        spacing = kit_spacing if spacing is None else spacing
    pitch, offset, width = _nm(track_pitch), _nm(track_offset), _nm(cell_width)
    if pitch <= 0 or width <= 0:
        raise AccessError(f"track pitch {track_pitch} and cell width {cell_width} "
                          f"must be positive")

    # pin and blockers in nm
    rects = []
    for r in rects_um:
        x1, x2 = sorted((_nm(r[0]), _nm(r[2])))
        y1, y2 = sorted((_nm(r[1]), _nm(r[3])))
        rects.append((x1, y1, x2, y2))
    if not rects:
        return []
    blockers = {layer: [tuple(_nm(v) for v in r) for r in items]
                for layer, items in (blockers_um or {}).items()}
    cut = vias[0].cut
    step = (cut[2] - cut[0]) + spacing[lefview.lef_layer_name("Via1")]

    # candidates on each track, from the bottom
    low = min(r[1] for r in rects) // GRID * GRID
    high = max(r[3] for r in rects)
    points = []
    for x in _tracks(pitch, offset, width):
        if not any(r[0] <= x <= r[2] for r in rects):
            continue
        y, next_free = low, None
        while y <= high:
            if (next_free is None or y >= next_free) and _inside(rects, x, y) \
                    and fits(x, y, blockers, vias, spacing):
                points.append((x / lefview.NM_PER_UM, y / lefview.NM_PER_UM))
                next_free = y + step
            y += GRID
    return points


def blockers_of(lef, pin_name):
    """Every shape of a LEF macro that is not the named pin's: other pins'
    metal and the obstructions, by LEF layer."""
    found = {}
    for pin in lef.pins:
        if pin.name == pin_name:
            continue
        for port in pin.ports:
            for layer, rect in port:
                found.setdefault(layer, []).append(rect)
    for obstruction in lef.obstructions:
        found.setdefault(obstruction.layer, []).extend(obstruction.rects)
    return found


def check_pins(lef, minimum=2, track_pitch=None, track_offset=None):
    """Access-point count of every signal pin of a LEF macro (a Lef or a path).

    Supply pins (USE POWER or GROUND) are left out. Returns {pin: count}
    in the order of the LEF; raises AccessError naming every pin with
    fewer than minimum points, and on a pin with metal off Metal1.
    """
    if isinstance(lef, (str, Path)):
        lef = lefview.read_lef(lef)
    if lef.size is None:
        raise AccessError(f"LEF macro {lef.name} has no SIZE")
    metal1 = lefview.lef_layer_name("Metal1")
    counts = {}
    for pin in lef.pins:
        if pin.use in ("POWER", "GROUND"):
            continue
        layers = sorted({layer for port in pin.ports for layer, _ in port} - {metal1})
        if layers:
            raise AccessError(f"{lef.name}: pin {pin.name} has shapes on {', '.join(layers)}; "
                              f"pins are on {metal1} only")
        counts[pin.name] = len(access_points(pin.rects, blockers_of(lef, pin.name),
                                             track_pitch, track_offset,
                                             cell_width=lef.size[0]))
    failing = [name for name, count in counts.items() if count < minimum]
    if failing:
        detail = ", ".join(f"{name} has {counts[name]}" for name in failing)
        raise AccessError(f"{lef.name}: pins with fewer than {minimum} Via1 access "
                          f"points: {detail}", counts, failing)
    return counts
