# ------------------------------------------------------------------------
# metal2.py   horizontal Metal2 spans of a flop, and M1.d
# ------------------------------------------------------------------------

from dataclasses import dataclass

from .elements import Arc, Element, Grid, RouteError
from .grid import crowd


@dataclass(frozen=True)
class Span:
    row:    int                   # Metal1 row, nm
    start:  int                   # left end, nm
    end:    int                   # right end, nm
    nets:   tuple = ()            # inner nets offered, all of them when empty


# ---- spans of the cell's file --------------------------------------------

def read_spans(entries, path, error=RouteError):
    """Spans of horizontal_metal2 in cells/CELL.yaml, each one Metal1 row
    or a list of them, two ends, the nets offered and the reason."""
    spans = []
    for entry in entries or []:
        keys = {"row_um", "rows_um", "from_um", "to_um", "nets", "reason"}
        if not (isinstance(entry, dict) and set(entry) <= keys
                and all(isinstance(entry.get(key), (int, float)) for key in ("from_um", "to_um"))):
            raise error(f"{path}: a horizontal_metal2 span needs row_um or rows_um, from_um and "
                        f"to_um, and may name nets and a reason: {entry!r}")

        # rows
        rows = entry.get("rows_um", [entry.get("row_um")])
        if ("row_um" in entry) == ("rows_um" in entry) or not (
                isinstance(rows, list) and rows and all(isinstance(row, (int, float)) for row in rows)):
            raise error(f"{path}: a horizontal_metal2 span needs row_um or rows_um, from_um and "
                        f"to_um, and may name nets and a reason: {entry!r}")
        where = f"row {rows[0]} um" if len(rows) == 1 else f"rows {rows[0]} to {rows[-1]} um"

        # reason, nets and ends
        if not isinstance(entry.get("reason"), str) or not entry["reason"].strip():
            raise error(f"{path}: the horizontal_metal2 span at {where} gives no reason")
        nets = entry.get("nets", [])
        if not (isinstance(nets, list) and all(isinstance(net, str) for net in nets)):
            raise error(f"{path}: nets of a horizontal_metal2 span must be a list of net names")
        start, end = round(entry["from_um"] * 1000), round(entry["to_um"] * 1000)
        if end <= start:
            raise error(f"{path}: the horizontal_metal2 span at {where} ends before it starts")
        spans += [Span(round(row * 1000), start, end, tuple(nets)) for row in rows]
    return spans


# ---- arcs ----------------------------------------------------------------

def offer_spans(grid, cell, tech, spans, flop):
    """Arcs between neighbouring Metal2 nodes of one row, inside the spans
    alone, for the inner nets of a flop."""
    if not flop:
        raise RouteError(f"{cell.name}: horizontal Metal2 refused: it is offered only in a flop")
    signal = set(grid.terminals)
    inner = sorted(net for net in signal if net not in cell.ports)
    half = tech.m2_width // 2
    added = Grid(grid.columns, grid.rows)

    for span in spans:
        # row and nets
        if span.row not in grid.rows:
            raise RouteError(f"{cell.name}: horizontal Metal2 refused at y {span.row / 1000} um, "
                             f"which is no Metal1 row")
        for net in span.nets:
            if net in cell.ports:
                raise RouteError(f"{cell.name}: horizontal Metal2 refused for pin net {net}: "
                                 f"pins are on Metal1 only")
            if net not in signal:
                raise RouteError(f"{cell.name}: horizontal Metal2 span names {net}, which is no signal net")
        nets = sorted(set(span.nets) or set(inner))
        j = grid.rows.index(span.row)

        # neighbouring tracks inside the span
        tracks = [i for i, x in enumerate(grid.columns)
                  if f"m2_{i}_{j}" in grid.vertices and span.start <= x <= span.end]
        for i, k in zip(tracks, tracks[1:]):
            x0, x1 = grid.columns[i], grid.columns[k]
            name = f"h2_{i}_{j}"
            if any(arc.element.name == name for arc in added.arcs):
                continue
            element = Element(name, [("Metal2", (x0 - half, span.row - half, x1 + half, span.row + half))],
                              set(nets))
            added.arcs.append(Arc(element, (f"m2_{i}_{j}", f"m2_{k}_{j}")))

    # crowding by fixed shapes, then the grid's fixed net order
    added.fixed = grid.fixed
    crowd(added, tech)
    for arc in added.arcs:
        arc.element.nets = sorted(arc.element.nets)
    grid.arcs += added.arcs


# ---- minimum area --------------------------------------------------------

def area(box):
    return max(box[2] - box[0], 0) * max(box[3] - box[1], 0)


def overlap(a, b):
    return area((max(a[0], b[0]), max(a[1], b[1]), min(a[2], b[2]), min(a[3], b[3])))


def metal1_area(model, grid, tech, use, nets):
    """Hold every Metal1 piece under a used Via1 of the given nets at M1.d:
    the via's pad, the Metal1 of the net's elements that meet at its
    vertex, and at most one element one step further must cover M1.d
    between them. The bound may ask for more Metal1 than the piece needs,
    never less."""
    variants = {v.name: v for options in grid.straps.values() for v in options}
    at_vertex, wires = {}, {}
    for arc in grid.arcs:
        if arc.element.name.startswith(("h_", "v_", "gc", "at_")):
            for end in arc.ends:
                at_vertex.setdefault(end, []).append(arc.element)
        if arc.element.name.startswith(("h_", "v_")):
            wires[arc.element.name] = arc.ends

    def metal1(element):
        shapes = element.shapes
        if element.requires:
            shapes = variants[element.requires].shapes if element.requires in variants else []
        return [box for layer, box in shapes if layer == "Metal1"]

    # Weigh each element 2 if it covers the need alone and 1 if it covers
    # half, since two halves still cover the whole: exact areas as weights
    # doubled the proof time of hdffor.
    def weight(extra, need):
        return 2 if extra >= need else 1 if 2 * extra >= need else 0

    for arc in grid.arcs:
        if not arc.element.name.startswith("via"):
            continue
        vertex = arc.ends[0]
        pad = next(box for layer, box in arc.element.shapes if layer == "Metal1")
        need = tech.m1_area - area(pad)
        for net in arc.element.nets:
            if net not in nets or (net, arc.element.name) not in use:
                continue

            # elements at the via's vertex
            terms, further = [], []
            for element in at_vertex.get(vertex, []):
                if (net, element.name) not in use:
                    continue
                boxes = metal1(element)
                extra = sum(area(box) - overlap(box, pad) for box in boxes)
                if weight(extra, need):
                    terms.append(weight(extra, need) * use[net, element.name])

                # one element past a wire's far end
                if element.name not in wires:
                    continue
                far = next(end for end in wires[element.name] if end != vertex)
                for other in at_vertex.get(far, []):
                    if other is element or (net, other.name) not in use:
                        continue
                    extra = sum(area(box) - overlap(box, pad) - sum(overlap(box, b) for b in boxes)
                                for box in metal1(other))
                    if not weight(extra, need):
                        continue
                    step = model.NewBoolVar("")
                    model.AddImplication(step, use[net, element.name])
                    model.AddImplication(step, use[net, other.name])
                    further.append(step)
                    terms.append(weight(extra, need) * step)
            if len(further) > 1:
                model.Add(sum(further) <= 1)
            model.Add(sum(terms) >= 2 * use[net, arc.element.name])
