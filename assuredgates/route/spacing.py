# ------------------------------------------------------------------------
# spacing.py   spacing conflicts between routing elements
# ------------------------------------------------------------------------

from .elements import distance, touches
from .grid import CUTS, SPACING, elements


def add_conflicts(model, grid, tech, use):
    items = [e for e in elements(grid) if e.nets]
    buckets = bucket(items)
    for a, b, kinds in near_pairs(items, buckets, tech):
        pair_constraint(model, a, b, use, kinds)


CELL = 1000


def bucket(items):
    buckets = {}
    for element in items:
        for _, box in element.all_shapes():
            for bx in range((box[0] - 300) // CELL, (box[2] + 300) // CELL + 1):
                for by in range((box[1] - 300) // CELL, (box[3] + 300) // CELL + 1):
                    buckets.setdefault((bx, by), []).append(element)
    return buckets


def candidates(element, buckets):
    found = {}
    for _, box in element.all_shapes():
        for bx in range(box[0] // CELL, box[2] // CELL + 1):
            for by in range(box[1] // CELL, box[3] // CELL + 1):
                for other in buckets.get((bx, by), []):
                    found[id(other)] = other
    return found.values()


def clash(a, b, tech):
    """The kinds of crowding between two elements: 'cut' for cuts too close,
    whatever their nets, and 'metal' for shapes that two nets can't share."""
    kinds = set()
    for layer_a, box_a in a.all_shapes():
        for layer_b, box_b in b.all_shapes():
            if layer_a != layer_b:
                continue
            space = getattr(tech, SPACING[layer_a])
            if layer_a in CUTS:
                if distance(box_a, box_b) < space and box_a != box_b:
                    kinds.add("cut")
            elif distance(box_a, box_b) < space or touches(box_a, box_b):
                kinds.add("metal")
    return kinds


def near_pairs(items, buckets, tech):
    seen = set()
    for a in items:
        for b in candidates(a, buckets):
            if b is a:
                continue
            key = (a.name, b.name) if a.name < b.name else (b.name, a.name)
            if key in seen:
                continue
            seen.add(key)
            kinds = clash(a, b, tech)
            if kinds:
                yield a, b, kinds


def pair_constraint(model, a, b, use, kinds):
    # cuts: never both, whatever the nets
    if "cut" in kinds:
        model.Add(sum(use[n, a.name] for n in a.nets if (n, a.name) in use)
                  + sum(use[n, b.name] for n in b.nets if (n, b.name) in use) <= 1)
    # metal: never two nets
    if "metal" in kinds:
        for net in a.nets:
            if (net, a.name) not in use:
                continue
            others = [use[m, b.name] for m in b.nets if m != net and (m, b.name) in use]
            if others:
                model.Add(use[net, a.name] + sum(others) <= 1)

