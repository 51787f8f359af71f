# ------------------------------------------------------------------------
# prune.py   used elements kept: joined, no loops, no branches
# ------------------------------------------------------------------------

def keep(grid, used):
    """The used elements that carry signal: joined to a terminal, in no
    poly or Metal2 loop, and on no dangling branch."""
    kept = prune_loops(grid, reachable(grid, used))
    return prune_branches(grid, reachable(grid, kept))


# Arcs that a loop may lose, poly first, then Metal2. Metal1 loops stay:
# the drawing closes gaps under M1.b within a net, so taking a Metal1 arc
# out changes little but the shapes of cells already signed off.
LOOP_ORDER = ("pj_", "pv_", "pa_", "h2_", "w2_", "via")


def prune_loops(grid, kept):
    """Take away, net by net, every arc whose net stays joined without it:
    the routing is found without an objective, and its loops carry no
    signal but add poly, Metal2 and capacitance."""
    kept = set(kept)
    for net in sorted({key[0] for key in kept}):
        anchors = set(grid.terminals.get(net, []))
        anchors |= {v for v, pads in grid.pads.items() if any((net, p.name) in kept for p in pads)}
        arcs = [arc for arc in grid.arcs if (net, arc.element.name) in kept]
        rank = {prefix: index for index, prefix in enumerate(LOOP_ORDER)}

        def order(arc):
            prefix = next((p for p in LOOP_ORDER if arc.element.name.startswith(p)), "")
            return (rank.get(prefix, len(LOOP_ORDER)), arc.element.name)

        for arc in sorted(arcs, key=order):
            if not arc.element.name.startswith(LOOP_ORDER):
                continue
            kept.discard((net, arc.element.name))
            if not joined(arcs, net, kept, anchors):
                kept.add((net, arc.element.name))
    return kept


def joined(arcs, net, kept, anchors):
    """Whether the kept arcs of a net join all its anchors."""
    adjacent = {}
    for arc in arcs:
        if (net, arc.element.name) in kept:
            a, b = arc.ends
            adjacent.setdefault(a, []).append(b)
            adjacent.setdefault(b, []).append(a)
    anchors = sorted(anchors)
    if not anchors:
        return True
    seen, stack = {anchors[0]}, [anchors[0]]
    while stack:
        for other in adjacent.get(stack.pop(), []):
            if other not in seen:
                seen.add(other)
                stack.append(other)
    return all(anchor in seen for anchor in anchors)


def prune_branches(grid, kept):
    """Take away, net by net, wire ends that lead to no terminal and no
    access pad, until none is left."""
    vertex_element = {name: e for name, e in grid.vertices.items() if e is not None}
    kept = set(kept)
    for net in sorted({key[0] for key in kept}):
        anchors = set(grid.terminals.get(net, []))
        anchors |= {v for v, pads in grid.pads.items() if any((net, p.name) in kept for p in pads)}
        while True:
            degree = {}
            for arc in grid.arcs:
                if (net, arc.element.name) in kept:
                    for end in arc.ends:
                        degree.setdefault(end, []).append(arc)
            ends = [v for v, arcs in degree.items() if len(arcs) == 1 and v not in anchors]
            if not ends:
                break
            for vertex in ends:
                kept.discard((net, degree[vertex][0].element.name))
                element = vertex_element.get(vertex)
                if element is not None:
                    kept.discard((net, element.name))
    return kept


def reachable(grid, used):
    """The used elements joined to a terminal of their net; a piece that
    joins none carries no signal and is left out."""
    kept = {key for key in used if key[1].startswith("sv_")}
    vertex_element = {name: e for name, e in grid.vertices.items() if e is not None}
    for net in sorted({key[0] for key in used}):
        adjacent = {}
        for arc in grid.arcs:
            if (net, arc.element.name) in used:
                a, b = arc.ends
                adjacent.setdefault(a, []).append((b, arc.element.name))
                adjacent.setdefault(b, []).append((a, arc.element.name))
        seen = set(grid.terminals.get(net, []))
        stack = list(seen)
        while stack:
            vertex = stack.pop()
            for other, arc_name in adjacent.get(vertex, []):
                kept.add((net, arc_name))
                if other not in seen:
                    seen.add(other)
                    stack.append(other)
        for vertex in seen:
            element = vertex_element.get(vertex)
            if element is not None and (net, element.name) in used:
                kept.add((net, element.name))
            for pad in grid.pads.get(vertex, []):
                if (net, pad.name) in used:
                    kept.add((net, pad.name))
    return kept


