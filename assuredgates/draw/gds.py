# ------------------------------------------------------------------------
# gds.py   a placed and routed cell drawn with klayout.db
# ------------------------------------------------------------------------

from pathlib import Path

import klayout.db as db

from .. import kit
from .. import template as frame
from ..netlist import SUPPLY_NETS


class DrawError(Exception):
    pass


DBU = 0.001


def box(shape):
    return db.Box(*shape)


# ---- frame ---------------------------------------------------------------

def draw_frame(layout, cell, layers, tech, width):
    def add(name, shape):
        cell.shapes(layers[name]).insert(box(shape))

    height = frame.HEIGHT
    add("prBoundary", (0, 0, width, height))

    # rails with their pins
    for y in (0, height):
        rail = (0, y - frame.RAIL_HALF, width, y + frame.RAIL_HALF)
        add("Metal1", rail)
        add("Metal1_pin", rail)

    # tap strips and their contacts
    for y in (0, height):
        add("Activ", (0, y - frame.TAP_HALF, width, y + frame.TAP_HALF))
        half = tech.cont // 2
        for x in range(frame.TAP_CONT_START, width - tech.cont, frame.TAP_CONT_PITCH):
            add("Cont", (x, y - half, x + tech.cont, y + half))

    # implant and well
    add("pSD", (-frame.PSD_OVERHANG, frame.PSD_BOTTOM[0], width + frame.PSD_OVERHANG, frame.PSD_BOTTOM[1]))
    add("pSD", (-frame.PSD_OVERHANG, frame.PSD_UPPER[0], width + frame.PSD_OVERHANG, frame.PSD_UPPER[1]))
    add("NWell", (-frame.NWELL_OVERHANG, frame.NWELL_Y[0], width + frame.NWELL_OVERHANG, frame.NWELL_Y[1]))


# ---- cell ----------------------------------------------------------------

def draw(cell_data, placement, devices, routing, tech, out_path):
    layers_numbers = kit.layers()
    layout = db.Layout()
    layout.dbu = DBU
    top = layout.create_cell(cell_data.name)
    layers = {name: layout.layer(*number) for name, number in layers_numbers.items()}
    width = placement.width

    draw_frame(layout, top, layers, tech, width)

    # devices
    for shape in devices.activ:
        top.shapes(layers["Activ"]).insert(box(shape))
    poly = {}
    for gate in devices.gates:
        poly.setdefault(gate.net, db.Region()).insert(box(gate.box))

    # rails; every strap comes with the routing
    metal1 = {}
    metal1.setdefault("VSS", db.Region()).insert(box((0, -frame.RAIL_HALF, width, frame.RAIL_HALF)))
    metal1.setdefault("VDD", db.Region()).insert(
        box((0, frame.HEIGHT - frame.RAIL_HALF, width, frame.HEIGHT + frame.RAIL_HALF)))

    # routed shapes
    cuts = {"Cont": db.Region(), "Via1": db.Region()}
    metal2 = {}
    for net, shapes in sorted(routing.shapes.items()):
        for layer, shape in shapes:
            if layer == "Metal1":
                metal1.setdefault(net, db.Region()).insert(box(shape))
            elif layer == "Metal2":
                metal2.setdefault(net, db.Region()).insert(box(shape))
            elif layer == "GatPoly":
                poly.setdefault(net, db.Region()).insert(box(shape))
            elif layer in cuts:
                cuts[layer].insert(box(shape))
            else:
                raise DrawError(f"{cell_data.name}: routed shape on unknown layer {layer}")

    # Close gaps narrower than the spacing inside each net, which M1.b,
    # M2.b and Gat.b read as a notch, as between two contacts on one gate.
    half_m1 = tech.m1_space // 2
    half_m2 = tech.m2_space // 2
    half_poly = tech.poly_space // 2
    for net in poly:
        poly[net] = poly[net].merged().sized(half_poly).sized(-half_poly)
    for net in metal1:
        metal1[net] = metal1[net].merged().sized(half_m1).sized(-half_m1)
    for net in sorted(metal1):
        metal1[net] = widen_necks(cell_data.name, net, metal1, tech, width)
    for net in metal2:
        metal2[net] = metal2[net].merged().sized(half_m2).sized(-half_m2)
    all_metal2 = db.Region()
    for net in metal2:
        all_metal2 += metal2[net]
    for net in sorted(metal2):
        others = all_metal2 - metal2[net]
        metal2[net] = fill_area(metal2[net], tech.m2_area, tech.m2_width, tech.m2_space, others)

    # minimum area
    for net in sorted(metal1):
        metal1[net] = grow_to_area(cell_data.name, net, metal1, tech, width)
        metal1[net] = widen_necks(cell_data.name, net, metal1, tech, width)
    for net, region in sorted(metal2.items()):
        for polygon in region.each():
            if polygon.area() < tech.m2_area:
                raise DrawError(f"{cell_data.name}: net {net} Metal2 area {polygon.area() / 1e6:.4f} um2 "
                                f"is under M2.d")

    # nets must not touch
    names = sorted(metal1)
    for index, first in enumerate(names):
        for second in names[index + 1:]:
            if not (metal1[first] & metal1[second]).is_empty():
                raise DrawError(f"{cell_data.name}: Metal1 of {first} and {second} overlap")

    for net in sorted(metal1):
        top.shapes(layers["Metal1"]).insert(metal1[net])
    for net in sorted(metal2):
        top.shapes(layers["Metal2"]).insert(metal2[net])
    for net in sorted(poly):
        top.shapes(layers["GatPoly"]).insert(poly[net])
    top.shapes(layers["Cont"]).insert(cuts["Cont"].merged())
    top.shapes(layers["Via1"]).insert(cuts["Via1"].merged())

    # pins and labels on each port's Metal1
    for port in cell_data.ports:
        region = metal1.get(port)
        if region is None or region.is_empty():
            raise DrawError(f"{cell_data.name}: port {port} has no Metal1")
        # A pin joins on Metal1 alone, so a second piece is an open.
        if region.merged().count() != 1:
            raise DrawError(f"{cell_data.name}: port {port} Metal1 is in "
                            f"{region.merged().count()} pieces")
        if port in SUPPLY_NETS:
            y = 0 if port == "VSS" else frame.HEIGHT
            point = db.Point(width // 2, y)
        else:
            top.shapes(layers["Metal1_pin"]).insert(region)
            point = label_point(region)
        top.shapes(layers["Metal1_txt"]).insert(db.Text(port, db.Trans(point)))

    # write
    out_path = Path(out_path)
    out_path.parent.mkdir(parents=True, exist_ok=True)
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    # Fix the library time stamps so two builds are equal byte for byte.
    options.gds2_write_timestamps = False
    layout.write(str(out_path), options)
    return out_path


def label_point(region):
    """The centre of the largest rectangle of the net's Metal1."""
    best = None
    for polygon in region.each():
        for piece in db.Region(polygon).decompose_convex():
            candidate = piece.bbox()
            if best is None or candidate.area() > best.area():
                best = candidate
    return best.center()


def fill_area(region, minimum, width, space, others_nets):
    """Lengthen short Metal2 pieces along their track until they meet M2.d,
    clear of other pieces and half a spacing inside the row."""
    low, high = space // 2, frame.HEIGHT - space // 2
    pieces = list(region.each())
    result = db.Region()
    for index, polygon in enumerate(pieces):
        if polygon.area() >= minimum:
            result.insert(polygon)
            continue
        bbox = polygon.bbox()
        others = db.Region()
        others += others_nets
        for other_index, other in enumerate(pieces):
            if other_index != index:
                others.insert(other)
        keep_out = others.sized(space - 1)
        extra = (minimum - polygon.area() + bbox.width() - 1) // bbox.width()
        extra = ((extra + 9) // 10) * 10
        grown = None
        for below in range(0, extra + 10, 10):
            candidate = db.Box(bbox.left, bbox.bottom - below, bbox.right, bbox.top + extra - below)
            if candidate.bottom < low or candidate.top > high:
                continue
            if (db.Region(candidate) & keep_out).is_empty():
                grown = candidate
                break
        if grown is None:
            raise DrawError(f"Metal2 piece at {bbox} is under M2.d and can't be lengthened")
        result.insert(polygon)
        result.insert(grown)
    return result.merged()


def keep_out_of_others(net, metal1, tech):
    """Where a net's Metal1 may not grow: within M1.b of any other net."""
    others = db.Region()
    for name, other in metal1.items():
        if name != net:
            others += other
    return others.sized(tech.m1_space - 1)


def grow_to_area(cell_name, net, metal1, tech, width=None):
    """Grow a piece under M1.d where the spacing to every other net, the
    rails and the cell's sides allow: lengthened up or down along its
    widest rectangle first, then left or right along its tallest, then
    widened on both sides of either."""
    region = metal1[net]
    keep_out = keep_out_of_others(net, metal1, tech)
    low = frame.RAIL_HALF + tech.m1_space
    high = frame.HEIGHT - frame.RAIL_HALF - tech.m1_space
    left = tech.m1_space // 2
    right = (width if width is not None else region.bbox().right + tech.m1_space) - tech.m1_space // 2
    result = db.Region()
    for polygon in region.each():
        if polygon.area() >= tech.m1_area:
            result.insert(polygon)
            continue
        grown = None
        for extension in extensions(polygon, tech.m1_area):
            if extension.bottom < low or extension.top > high:
                continue
            own = polygon.bbox()
            if extension.left < min(left, own.left) or extension.right > max(right, own.right):
                continue
            if (db.Region(extension) & keep_out).is_empty():
                grown = extension
                break
        if grown is None:
            near = sorted(name for name, other in metal1.items() if name != net
                          and not (other & db.Region(polygon.bbox()).sized(2 * tech.m1_space)).is_empty())
            boxed = f"; boxed in by {', '.join(near)}" if near else ""
            raise DrawError(f"{cell_name}: net {net} Metal1 area {polygon.area() / 1e6:.4f} um2 "
                            f"is under M1.d and can't be grown{boxed}")
        result.insert(polygon)
        result.insert(grown)
    return result.merged()


def extensions(polygon, minimum):
    """Boxes that bring a piece to the area minimum, in the order tried,
    on the 10 nm steps of the drawing."""
    pieces = [p.bbox() for p in db.Region(polygon).decompose_convex()]
    widest = max(pieces, key=lambda b: (b.width(), b.area()))
    tallest = max(pieces, key=lambda b: (b.height(), b.area()))
    missing = minimum - polygon.area()

    def step(sides, across):
        needed = (missing + sides * across - 1) // (sides * across)
        return (needed + 9) // 10 * 10

    # lengthened
    up_down = step(1, widest.width())
    yield db.Box(widest.left, widest.top, widest.right, widest.top + up_down)
    yield db.Box(widest.left, widest.bottom - up_down, widest.right, widest.bottom)
    sideways = step(1, tallest.height())
    yield db.Box(tallest.right, tallest.bottom, tallest.right + sideways, tallest.top)
    yield db.Box(tallest.left - sideways, tallest.bottom, tallest.left, tallest.top)

    # widened on both sides
    half = step(2, widest.width())
    yield db.Box(widest.left, widest.bottom - half, widest.right, widest.top + half)
    half = step(2, tallest.height())
    yield db.Box(tallest.left - half, tallest.bottom, tallest.right + half, tallest.top)


def widen_necks(cell_name, net, metal1, tech, width):
    """Fill the necks under M1.a where two pieces of a net meet at offset
    corners: square out each neck on one side, where the spacing to every
    other net and the cell's sides allow."""
    region = metal1[net]
    keep_out = keep_out_of_others(net, metal1, tech)
    margin = tech.m1_space // 2
    side = tech.m1_width
    for _ in range(6):
        necks = region.width_check(side)
        if necks.is_empty():
            return region
        for pair in necks.each():
            neck = pair.bbox()
            # widen in the thin direction first, then square out a corner
            spans = []
            if neck.width() < side:
                spans += [(neck.left, neck.bottom, neck.left + side, neck.top),
                          (neck.right - side, neck.bottom, neck.right, neck.top)]
            if neck.height() < side:
                spans += [(neck.left, neck.bottom, neck.right, neck.bottom + side),
                          (neck.left, neck.top - side, neck.right, neck.top)]
            for x0, y0 in ((neck.left, neck.bottom), (neck.right - side, neck.bottom),
                           (neck.left, neck.top - side), (neck.right - side, neck.top - side)):
                spans.append((x0, y0, x0 + side, y0 + side))
            for x0, y0, x1, y1 in spans:
                # on the kit's 5 nm drawing grid
                fill = db.Box(x0 // 5 * 5, y0 // 5 * 5, -(-x1 // 5) * 5, -(-y1 // 5) * 5)
                if fill.left < margin or fill.right > width - margin:
                    continue
                if not (db.Region(fill) & keep_out).is_empty():
                    continue
                trial = (region + db.Region(fill)).merged()
                if trial.width_check(side).count() < necks.count():
                    region = trial
                    break
    if not region.width_check(side).is_empty():
        raise DrawError(f"{cell_name}: net {net} Metal1 narrower than M1.a at "
                        f"{region.width_check(side).bbox()}")
    return region
