# ------------------------------------------------------------------------
# grid.py   the routing grid: elements, arcs, straps and pads
# ------------------------------------------------------------------------

from .. import template as frame
from ..layout import strap_runs
from ..netlist import SUPPLY_NETS
from .elements import Arc, Element, Grid, RouteError, box_around, distance, touches
from .jumpers import add_gates


# ---- grid ----------------------------------------------------------------

def build_grid(cell, devices, tech, row_pitch=frame.M1_ROW_PITCH, metal2=True, fixed=()):
    signal = sorted({g.net for g in devices.gates} | {s.net for s in devices.straps}
                    | set(cell.ports)) 
    signal = [n for n in signal if n not in SUPPLY_NETS]
    half = tech.m1_width // 2
    width = devices.width

    # rows clear of the rails
    rows = frame.metal1_rows(tech, row_pitch)
    if not rows:
        raise RouteError(f"{cell.name}: no Metal1 row fits between the rails")

    # columns at contacts, gates and Metal2 tracks
    tracks = [x for x in range(frame.M2_OFFSET, width, frame.M2_PITCH) if 0 < x < width]
    columns = sorted({s.x for s in devices.straps} | {g.x for g in devices.gates} | set(tracks))

    grid = Grid(columns, rows)

    # fixed shapes
    for gate in devices.gates:
        grid.fixed.append((gate.net, "GatPoly", gate.box))
    grid.fixed.append(("VSS", "Metal1", (0, -frame.RAIL_HALF, width, frame.RAIL_HALF)))
    grid.fixed.append(("VDD", "Metal1", (0, frame.HEIGHT - frame.RAIL_HALF, width,
                                         frame.HEIGHT + frame.RAIL_HALF)))

    nets = set(signal)

    # Pins are on Metal1 only, so Metal2 and Via1 serve inner nets alone
    # (the architecture, Section 4.2).
    inner = {net for net in signal if net not in cell.ports}

    # Metal1 nodes and wires
    def m1(i, j):
        return f"m1_{i}_{j}"
    for i, x in enumerate(columns):
        for j, y in enumerate(rows):
            grid.vertices[m1(i, j)] = Element(m1(i, j), [("Metal1", box_around(x, y, half, half))], set(nets))
    for j, y in enumerate(rows):
        for i in range(len(columns) - 1):
            x0, x1 = columns[i], columns[i + 1]
            element = Element(f"h_{i}_{j}", [("Metal1", (x0 - half, y - half, x1 + half, y + half))],
                              set(nets))
            grid.arcs.append(Arc(element, (m1(i, j), m1(i + 1, j))))
    for i, x in enumerate(columns):
        for j in range(len(rows) - 1):
            y0, y1 = rows[j], rows[j + 1]
            element = Element(f"v_{i}_{j}", [("Metal1", (x - half, y0 - half, x + half, y1 + half))],
                              set(nets))
            grid.arcs.append(Arc(element, (m1(i, j), m1(i, j + 1))))

    # Metal2 nodes, wires and vias on the tracks
    half2 = tech.m2_width // 2
    via_half = tech.via // 2
    m1_pad = (via_half + tech.m1_via_enc, via_half + tech.m1_via_endcap)
    m2_pad = (via_half + tech.m2_via_enc, via_half + tech.m2_via_endcap)
    for i, x in enumerate(columns):
        if x not in tracks:
            continue
        for j, y in enumerate(rows):
            name = f"m2_{i}_{j}"
            if metal2:
                grid.vertices[name] = Element(name, [("Metal2", box_around(x, y, half2, half2))], set(inner))
                # Via1 in both turns of the Metal1 endcap
                for turn, pad in (("v", m1_pad), ("h", m1_pad[::-1])):
                    via = Element(f"via{turn}_{i}_{j}", [
                        ("Via1",   box_around(x, y, via_half, via_half)),
                        ("Metal1", box_around(x, y, *pad)),
                        ("Metal2", box_around(x, y, *m2_pad)),
                    ], set(inner))
                    grid.arcs.append(Arc(via, (m1(i, j), name)))
            # An access pad is the via's Metal1 enclosure, in either turn.
            # Keep the access via's cut and Metal2 clear of the cell's own
            # Via1 and Metal2, or the block router finds the point blocked.
            grid.pads[m1(i, j)] = [
                Element(f"pad{turn}_{i}_{j}", [("Metal1", box_around(x, y, *half_sides))],
                        set(nets) - inner,
                        keepout=[("Via1",   box_around(x, y, via_half, via_half)),
                                 ("Metal2", box_around(x, y, *m2_pad))])
                for turn, half_sides in (("v", m1_pad), ("h", m1_pad[::-1]))]
        for j in range(len(rows) - 1 if metal2 else 0):
            y0, y1 = rows[j], rows[j + 1]
            element = Element(f"w2_{i}_{j}", [("Metal2", (x - half2, y0 - half2, x + half2, y1 + half2))],
                              set(inner))
            grid.arcs.append(Arc(element, (f"m2_{i}_{j}", f"m2_{i}_{j + 1}")))

    # gate terminals, contacts and channel poly
    add_gates(grid, cell, devices, tech)

    # diffusion straps, each a choice of contact runs: a short run frees a
    # routing row, and the drawing checks M1.d on the merged net
    for index, strap in enumerate(devices.straps):
        vertex = f"strap_{index}"
        supply = strap.net in SUPPLY_NETS
        if not supply:
            grid.vertices[vertex] = None
            grid.terminals.setdefault(strap.net, []).append(vertex)
        variants = []
        for number, contacts, box in strap_runs(strap, tech):
            shapes = [("Metal1", box)] + [("Cont", c) for c in contacts]
            variant = Element(f"sv_{index}_{number}", shapes, {strap.net},
                              len(strap.contacts) - len(contacts))
            variants.append(variant)
            if supply:
                continue
            for name, element in list(grid.vertices.items()):
                if element is None or not name.startswith("m1_"):
                    continue
                if touches(element.shapes[0][1], box):
                    link = Element(f"at_{index}_{number}_{name}", [], {strap.net})
                    link.requires = variant.name
                    grid.arcs.append(Arc(link, (vertex, name)))
        grid.straps[vertex] = variants
        grid.strap_nets[vertex] = strap.net

    # nets of ports with no device terminal can't be drawn
    for port in cell.ports:
        if port not in SUPPLY_NETS and port not in grid.terminals:
            raise RouteError(f"{cell.name}: port {port} reaches no device")

    grid.fixed += list(fixed)
    prune(grid, tech)
    return grid


def restrict(grid, nets, window, supplies, reserve=()):
    """Leave a pass only its nets, inside its window, and the supply
    straps it chooses; what other passes drew is fixed in the grid. The
    straps of reserve's nets in the window are drawn but not joined, so
    that the pass leaves them room for a later pass to join."""
    def inside(element):
        if window is None:
            return True
        return all(window[0] <= box[0] and box[2] <= window[1] for _, box in element.all_shapes())

    for vertex in list(grid.straps):
        variants = grid.straps[vertex]
        net = grid.strap_nets[vertex]
        supply = net in SUPPLY_NETS
        whole = all(inside(v) for v in variants)
        keep = ((supplies and supply) or (not supply and net in nets)
                or (not supply and net in reserve and whole))
        if not keep:
            for variant in variants:
                variant.nets = []
            del grid.straps[vertex]
    for element in elements(grid):
        if element.name.startswith("sv_"):
            continue
        element.nets = [net for net in element.nets if net in nets] if inside(element) else []
    grid.terminals = {net: vertices for net, vertices in grid.terminals.items() if net in nets}


SPACING = {
    "Metal1":  "m1_space",
    "Metal2":  "m2_space",
    "GatPoly": "poly_space",
    "Cont":    "cont_space",
    "Via1":    "via_space",
}

CUTS = ("Cont", "Via1")


def elements(grid):
    for element in grid.vertices.values():
        if element is not None:
            yield element
    for arc in grid.arcs:
        yield arc.element
    for pads in grid.pads.values():
        yield from pads
    for variants in grid.straps.values():
        yield from variants


def prune(grid, tech):
    """Take away the nets that would short or crowd a fixed shape."""
    crowd(grid, tech)

    # Keep nets in a fixed order, since the model's variable order, and so
    # its solution, follows them; set order changes from run to run.
    for element in elements(grid):
        element.nets = sorted(element.nets)


def crowd(grid, tech):
    for element in elements(grid):
        for layer, box in element.shapes:
            space = getattr(tech, SPACING[layer])
            for net, fixed_layer, fixed_box in grid.fixed:
                if fixed_layer != layer:
                    continue
                if layer in CUTS:
                    # A cut that an earlier pass drew for this net is the same cut.
                    if box == fixed_box and net in element.nets:
                        element.nets &= {net}
                        continue
                    if distance(box, fixed_box) < space:
                        element.nets = set()
                    continue
                if touches(box, fixed_box) or distance(box, fixed_box) < space:
                    element.nets &= {net}


