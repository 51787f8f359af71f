# ------------------------------------------------------------------------
# jumpers.py   gate contacts and poly jumpers in the channel
# ------------------------------------------------------------------------

from .elements import Arc, Element, RouteError, box_around, distance


def add_gates(grid, cell, devices, tech):
    """Gate terminals, their contacts in the channel, and the poly that
    joins cut gates and gate heads of one net."""
    columns, rows = grid.columns, grid.rows

    def m1(i, j):
        return f"m1_{i}_{j}"

    # gate contacts in the channel
    pad_poly = tech.cont // 2 + tech.cont_in_poly
    cont_half = tech.cont // 2
    m1_cont = (cont_half + tech.m1_cont_endcap, cont_half)
    # Keep each head Gat.c clear of both rows: a jog within Gat.c of the
    # diffusion bends the gate (the hardening datasheet, Table 1).
    head_clear = max(tech.poly_endcap, tech.poly_to_activ)

    def head_rows(gate):
        below, above = gate.channel
        for j, y in enumerate(rows):
            if y - cont_half - tech.polycont_activ < below or y + cont_half + tech.polycont_activ > above:
                continue
            if y - pad_poly - head_clear < below or y + pad_poly + head_clear > above:
                continue
            yield j, y

    poly_half = tech.gate_length // 2

    def add_heads(gate, vertex, name, nets, legal=None):
        i = columns.index(gate.x)
        for j, y in head_rows(gate):
            if legal is not None and j not in legal:
                continue
            # A gate of one row ends Gat.d short of the other row's widest
            # diffusion; a head beyond that end takes a stem of poly to it.
            stem = []
            if legal is None and y - pad_poly > gate.box[3]:
                stem = [("GatPoly", (gate.x - poly_half, gate.box[3], gate.x + poly_half, y))]
            if legal is None and y + pad_poly < gate.box[1]:
                stem = [("GatPoly", (gate.x - poly_half, y, gate.x + poly_half, gate.box[1]))]
            for turn, m1_pad_half in (("h", m1_cont), ("v", m1_cont[::-1])):
                element = Element(f"gc{turn}_{name}_{j}", [
                    ("Cont",    box_around(gate.x, y, cont_half, cont_half)),
                    ("GatPoly", box_around(gate.x, y, pad_poly, pad_poly)),
                    ("Metal1",  box_around(gate.x, y, *m1_pad_half)),
                ] + stem, set(nets))
                grid.arcs.append(Arc(element, (vertex(j), m1(i, j))))

    for gate in devices.gates:
        vertex = f"gate_{gate.key()}"
        grid.vertices[vertex] = None
        grid.terminals.setdefault(gate.net, []).append(vertex)
        if not gate.split:
            add_heads(gate, lambda j, vertex=vertex: vertex, gate.key(), {gate.net})

    # poly in the channel: a cut gate grows along its own line, and a
    # jumper joins gate heads of one net beyond Gat.c of every diffusion
    # (the architecture, Section 4.2)

    def clear(box, space):
        return all(distance(box, activ) >= space for activ in devices.activ)

    def p1(i, j):
        return f"p1_{i}_{j}"

    ends = []                                   # (x, {row: vertex}, nets) by gate column
    by_column = {}
    for gate in devices.gates:
        by_column.setdefault(gate.x, []).append(gate)
    for x, parts in sorted(by_column.items()):
        i = columns.index(x)
        if len(parts) == 1:
            gate = parts[0]
            vertex = f"gate_{gate.key()}"
            # a jumper meets the gate's own poly, which ends short of the
            # other row where the gate has one row
            ends.append((x, {j: vertex for j, y in enumerate(rows) if gate.box[1] <= y <= gate.box[3]},
                         {gate.net}))
            continue
        lower = next(gate for gate in parts if gate.kinds == "n")
        upper = next(gate for gate in parts if gate.kinds == "p")
        nets_here = {lower.net, upper.net}
        legal = [j for j, y in enumerate(rows)
                 if clear(box_around(x, y, poly_half, poly_half), tech.poly_endcap)]
        if not legal:
            raise RouteError(f"{cell.name}: no channel row for the cut gates at x = {x} nm")
        for j in legal:
            grid.vertices[p1(i, j)] = Element(p1(i, j), [("GatPoly", box_around(x, rows[j], poly_half, poly_half))],
                                              set(nets_here))
        for j, k in zip(legal, legal[1:]):
            if k == j + 1:
                element = Element(f"pv_{i}_{j}", [("GatPoly", (x - poly_half, rows[j] - poly_half,
                                                                x + poly_half, rows[k] + poly_half))],
                                  set(nets_here))
                grid.arcs.append(Arc(element, (p1(i, j), p1(i, k))))
        for gate, j in ((lower, legal[0]), (upper, legal[-1])):
            y = rows[j]
            if gate is lower:
                stem = (x - poly_half, min(gate.box[3], y - poly_half), x + poly_half, y + poly_half)
            else:
                stem = (x - poly_half, y - poly_half, x + poly_half, max(gate.box[1], y + poly_half))
            element = Element(f"pa_{gate.key()}", [("GatPoly", stem)], {gate.net})
            grid.arcs.append(Arc(element, (f"gate_{gate.key()}", p1(i, j))))
        add_heads(lower, lambda j, i=i: p1(i, j), f"c{i}", nets_here, set(legal))
        ends.append((x, {j: p1(i, j) for j in legal}, nets_here))

    for (x0, left, nets0), (x1, right, nets1) in zip(ends, ends[1:]):
        nets_both = nets0 & nets1
        if not nets_both:
            continue
        i = columns.index(x0)
        for j, y in enumerate(rows):
            if j not in left or j not in right:
                continue
            box = (x0 - poly_half, y - poly_half, x1 + poly_half, y + poly_half)
            if not clear(box, tech.poly_endcap):
                continue
            element = Element(f"pj_{i}_{j}", [("GatPoly", box)], set(nets_both))
            grid.arcs.append(Arc(element, (left[j], right[j])))
