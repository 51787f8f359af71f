# ------------------------------------------------------------------------
# elements.py   routing elements, arcs, the grid and box geometry
# ------------------------------------------------------------------------

import math
from dataclasses import dataclass, field


class RouteError(Exception):
    """A routing that fails; stats holds the failed proof's figures."""
    def __init__(self, message, stats=None):
        super().__init__(message)
        self.stats = stats or {}


# ---- elements ------------------------------------------------------------

@dataclass
class Element:
    name:     str
    shapes:   list                # (layer, box)
    nets:     set                 # nets that may use it
    cost:     int = 0             # contacts a strap run leaves out
    requires: str = ""            # element that must be used with it
    keepout:  list = field(default_factory=list)    # (layer, box) kept clear, not drawn

    def all_shapes(self):
        return self.shapes + self.keepout


@dataclass
class Arc:
    element: Element
    ends:    tuple                # two vertex names


@dataclass
class Grid:
    columns:   list
    rows:      list
    vertices:  dict = field(default_factory=dict)   # name -> Element or None (terminal)
    arcs:      list = field(default_factory=list)
    pads:      dict = field(default_factory=dict)   # vertex -> Element (pin access)
    fixed:     list = field(default_factory=list)   # (net, layer, box)
    straps:    dict = field(default_factory=dict)   # vertex -> Element variants
    strap_nets: dict = field(default_factory=dict)  # vertex -> net
    terminals: dict = field(default_factory=dict)   # net -> vertex names


def box_around(x, y, half_x, half_y):
    return (x - half_x, y - half_y, x + half_x, y + half_y)


def distance(a, b):
    dx = max(a[0] - b[2], b[0] - a[2], 0)
    dy = max(a[1] - b[3], b[1] - a[3], 0)
    return math.hypot(dx, dy)


def touches(a, b):
    return a[0] <= b[2] and b[0] <= a[2] and a[1] <= b[3] and b[1] <= a[3]
