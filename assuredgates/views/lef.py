# ------------------------------------------------------------------------
# lef.py   LEF view of a finished cell, written from its GDS
# ------------------------------------------------------------------------
# The LEF is drawn from the GDS alone: the size from prBoundary, each pin
# from the merged Metal1 that carries the pin's label (Metal1.text), and
# the obstructions from every other Metal1 shape, all Via1 and all Metal2.
# Coordinates are written in um from integer nanometres, so two writes of
# one GDS are byte-identical.

import functools
import re
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from assuredgates import kit


class LefError(Exception):
    pass


NM_PER_UM = 1000            # LEF and GDS coordinates are kept in integer nm
SUPPLY_USES = {"VDD": "POWER", "VSS": "GROUND"}
OBS_LAYERS = ("Metal1", "Via1", "Metal2")     # written in this order


def lef_layer_name(key):
    """LEF name of a kit layer: the part of its .lyp name before the dot."""
    return kit.LAYER_NAMES[key].split(".")[0]


# ---- the kit's LEF: site and tracks --------------------------------------

def kit_lef(name):
    path = kit.kit_root() / "libs.ref" / "sg13g2_stdcell" / "lef" / name
    if not path.is_file():
        raise LefError(f"kit LEF missing: {path}")
    return path


@functools.lru_cache(maxsize=None)
def core_site():
    """(name, width_um, height_um) of the kit's standard-cell SITE."""
    path = kit_lef("sg13g2_stdcell.lef")
    text = path.read_text()
    match = re.search(r"^\s*SITE\s+(\S+)\s*$(.*?)^\s*END\s+\1\b", text,
                      re.MULTILINE | re.DOTALL)
    if not match:
        raise LefError(f"no SITE block in kit LEF {path}")
    size = re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", match.group(2))
    if not size:
        raise LefError(f"SITE {match.group(1)} has no SIZE in {path}")
    return match.group(1), float(size.group(1)), float(size.group(2))


@functools.lru_cache(maxsize=None)
def routing_track(layer="Metal2"):
    """(pitch_um, offset_um) of a routing layer in the kit's tech LEF."""
    path = kit_lef("sg13g2_tech.lef")
    text = path.read_text()
    match = re.search(rf"^LAYER\s+{re.escape(layer)}\s*$(.*?)^END\s+{re.escape(layer)}\b",
                      text, re.MULTILINE | re.DOTALL)
    if not match:
        raise LefError(f"no LAYER {layer} in kit LEF {path}")
    pitch = re.search(r"^\s*PITCH\s+([\d.]+)", match.group(1), re.MULTILINE)
    offset = re.search(r"^\s*OFFSET\s+([\d.]+)", match.group(1), re.MULTILINE)
    if not pitch:
        raise LefError(f"LAYER {layer} has no PITCH in {path}")
    return float(pitch.group(1)), float(offset.group(1)) if offset else 0.0


# ---- schematic: ports and their directions -------------------------------

@dataclass
class Port:
    name: str
    direction: str          # INPUT OUTPUT INOUT
    use: str                # SIGNAL POWER GROUND


def _spice_lines(text):
    """Logical lines of a SPICE deck: comments dropped, '+' lines joined."""
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = re.split(r"\s[$;]|^[$;]", raw, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise LefError(f"line {number}: continuation without a line before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((number, line))
    return lines


def _mos_kind(model):
    low = model.lower()
    if low.endswith("nmos"):
        return "nmos"
    if low.endswith("pmos"):
        return "pmos"
    return None


def read_ports(spice_path, cell_name):
    """Ports of .subckt cell_name in order, with direction and use.

    A port whose net touches only gate terminals is an INPUT, VDD is
    INOUT POWER, VSS is INOUT GROUND, every other port an OUTPUT.
    """
    path = Path(spice_path)
    if not path.is_file():
        raise LefError(f"schematic missing: {path}")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise LefError(f"schematic unreadable: {path}: {error}")
    ports = None
    devices = []
    for number, line in _spice_lines(text):
        words = line.split()
        head = words[0].lower()
        if ports is None:
            if head == ".subckt" and len(words) > 1 and words[1] == cell_name:
                ports = [w for w in words[2:] if "=" not in w]
                if not ports:
                    raise LefError(f"{path}:{number}: .subckt {cell_name} has no ports")
                if len(set(ports)) != len(ports):
                    raise LefError(f"{path}:{number}: .subckt {cell_name} repeats a port")
            continue
        if head == ".ends":
            break
        if head[0] in "xm":
            nodes = [w for w in words[1:] if "=" not in w]
            if len(nodes) < 2:
                raise LefError(f"{path}:{number}: instance {words[0]} has no model")
            model = nodes.pop()
            if _mos_kind(model) is None or len(nodes) != 4:
                raise LefError(f"{path}:{number}: instance {words[0]} is not a "
                               f"four-terminal MOS device (model {model}, "
                               f"{len(nodes)} nodes)")
            devices.append(nodes)
            continue
        if head.startswith(".param"):
            continue
        raise LefError(f"{path}:{number}: cannot read '{line}' inside .subckt {cell_name}")
    else:
        if ports is None:
            raise LefError(f"schematic {path} has no .subckt {cell_name}")
        raise LefError(f"schematic {path}: .subckt {cell_name} has no .ends")
    if not devices:
        raise LefError(f"schematic {path}: .subckt {cell_name} has no devices")
    for supply in SUPPLY_USES:
        if supply not in ports:
            raise LefError(f"schematic {path}: .subckt {cell_name} has no port {supply}")

    result = []
    for name in ports:
        if name in SUPPLY_USES:
            result.append(Port(name, "INOUT", SUPPLY_USES[name]))
            continue
        gate = sum(1 for d in devices if d[1] == name)
        other = sum(1 for d in devices for i in (0, 2, 3) if d[i] == name)
        if gate + other == 0:
            raise LefError(f"schematic {path}: port {name} of {cell_name} "
                           f"connects to no device")
        result.append(Port(name, "INPUT" if other == 0 else "OUTPUT", "SIGNAL"))
    return result


# ---- geometry ------------------------------------------------------------

def _slab_rects(polygon, transpose):
    """Non-overlapping rectangles of one Manhattan polygon (holes allowed).

    Horizontal slabs between successive vertex ordinates, each cut into
    x intervals, slabs of equal interval stacked into one rectangle.
    With transpose the polygon is cut in vertical slabs instead.
    """
    edges = []
    for edge in polygon.each_edge():
        x1, y1, x2, y2 = edge.x1, edge.y1, edge.x2, edge.y2
        if transpose:
            x1, y1, x2, y2 = y1, x1, y2, x2
        if x1 == x2 and y1 != y2:
            edges.append((x1, min(y1, y2), max(y1, y2)))
    ys = sorted({e[1] for e in edges} | {e[2] for e in edges})
    rects, running = [], {}                 # running: span -> bottom of its stack
    for low, high in zip(ys, ys[1:]):
        xs = sorted(e[0] for e in edges if e[1] <= low and e[2] >= high)
        spans = [(xs[i], xs[i + 1]) for i in range(0, len(xs) - 1, 2) if xs[i] < xs[i + 1]]
        now = {span: running.pop(span, low) for span in spans}
        rects += [(span[0], bottom, span[1], low) for span, bottom in running.items()]
        running = now
    if ys:
        rects += [(span[0], bottom, span[1], ys[-1]) for span, bottom in running.items()]
    if transpose:
        rects = [(y1, x1, y2, x2) for (x1, y1, x2, y2) in rects]
    return rects


def decompose(polygon):
    """Non-overlapping rectangles covering one Manhattan polygon exactly,
    the fewer of horizontal and vertical slabs, in a fixed order."""
    if not polygon.is_rectilinear():
        raise LefError(f"Metal1 polygon {polygon} is not Manhattan")
    best = None
    for transpose in (False, True):
        rects = sorted(_slab_rects(polygon, transpose), key=lambda r: (r[1], r[0], r[3], r[2]))
        if best is None or len(rects) < len(best):
            best = rects
    return best


def _polygon_key(polygon):
    box = polygon.bbox()
    return (box.bottom, box.left, box.top, box.right, polygon.num_points())


def _um(value, dbu):
    """Integer nm of a database value; LefError when off the 1 nm grid."""
    nm = value * dbu * NM_PER_UM
    if abs(nm - round(nm)) > 1e-6:
        raise LefError(f"coordinate {value * dbu} um is off the 1 nm grid")
    return int(round(nm))


def fmt(nm):
    """nm as um with up to three decimals, no trailing zeros: 0.33 -0.22 4."""
    sign = "-" if nm < 0 else ""
    whole, frac = divmod(abs(int(nm)), NM_PER_UM)
    if frac == 0:
        return f"{sign}{whole}"
    return f"{sign}{whole}." + f"{frac:03d}".rstrip("0")


# ---- GDS -----------------------------------------------------------------

@dataclass
class _Cell:
    name: str
    width: int                      # nm
    height: int                     # nm
    pins: dict = field(default_factory=dict)        # name -> list of rect lists (nm)
    obstructions: dict = field(default_factory=dict)  # LEF layer -> rects (nm)


def _load(gds_path, cell_name):
    path = Path(gds_path)
    if not path.is_file():
        raise LefError(f"GDS missing: {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LefError(f"GDS unreadable: {path}: {error}")
    cell = layout.cell(cell_name)
    if cell is None:
        tops = ", ".join(sorted(c.name for c in layout.top_cells())) or "none"
        raise LefError(f"GDS {path} has no cell {cell_name} (top cells: {tops})")
    return layout, cell


def _region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def _labels(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return []
    found = []
    iterator = cell.begin_shapes_rec(index)
    while not iterator.at_end():
        shape = iterator.shape()
        if shape.is_text():
            text = shape.text.transformed(iterator.trans())
            found.append((text.string, db.Point(text.x, text.y)))
        iterator.next()
    return sorted(found, key=lambda t: (t[0], t[1].y, t[1].x))


def _extract(gds_path, cell_name, ports):
    layout, cell = _load(gds_path, cell_name)
    dbu = layout.dbu
    layers = kit.layers()
    site_name, site_w, site_h = core_site()
    site_w, site_h = int(round(site_w * NM_PER_UM)), int(round(site_h * NM_PER_UM))

    # ---- size, from prBoundary
    boundary = _region(layout, cell, layers["prBoundary"]).merged()
    if boundary.is_empty():
        raise LefError(f"{cell_name}: no prBoundary {layers['prBoundary']} in {gds_path}")
    if boundary.count() != 1 or not next(boundary.each()).is_box():
        raise LefError(f"{cell_name}: prBoundary is not one rectangle")
    box = boundary.bbox()
    left, bottom = _um(box.left, dbu), _um(box.bottom, dbu)
    width, height = _um(box.width(), dbu), _um(box.height(), dbu)
    if (left, bottom) != (0, 0):
        raise LefError(f"{cell_name}: prBoundary starts at ({fmt(left)}, {fmt(bottom)}), "
                       f"not at the origin")
    if width <= 0 or width % site_w:
        raise LefError(f"{cell_name}: width {fmt(width)} um is not a multiple of "
                       f"the {site_name} width {fmt(site_w)} um")
    if height != site_h:
        raise LefError(f"{cell_name}: height {fmt(height)} um is not the "
                       f"{site_name} height {fmt(site_h)} um")
    result = _Cell(cell_name, width, height)

    # ---- pins: merged Metal1 that carries a label
    metal1 = sorted(_region(layout, cell, layers["Metal1"]).merged().each(), key=_polygon_key)
    owner = {}                              # polygon index -> port name
    names = {p.name for p in ports}
    for text, point in _labels(layout, cell, layers["Metal1_txt"]):
        hits = [i for i, poly in enumerate(metal1) if poly.inside(point)]
        if not hits:
            raise LefError(f"{cell_name}: label {text} at ({fmt(_um(point.x, dbu))}, "
                           f"{fmt(_um(point.y, dbu))}) is on no Metal1")
        if text not in names:
            continue                        # a label of an inner net: its metal is OBS
        for i in hits:
            if owner.setdefault(i, text) != text:
                raise LefError(f"{cell_name}: labels {owner[i]} and {text} are on "
                               f"one Metal1 shape (a short)")
    for port in ports:
        regions = [i for i in range(len(metal1)) if owner.get(i) == port.name]
        if not regions:
            raise LefError(f"{cell_name}: port {port.name} of the schematic has no "
                           f"label on Metal1 {layers['Metal1_txt']}")
        result.pins[port.name] = [
            [tuple(_um(v, dbu) for v in r) for r in decompose(metal1[i])] for i in regions]

    # ---- obstructions: other Metal1, all Via1, all Metal2
    obs = {lef_layer_name("Metal1"): [poly for i, poly in enumerate(metal1) if i not in owner]}
    for key in ("Via1", "Metal2"):
        obs[lef_layer_name(key)] = sorted(
            _region(layout, cell, layers[key]).merged().each(), key=_polygon_key)
    for layer in (lef_layer_name(k) for k in OBS_LAYERS):
        rects = []
        for poly in obs[layer]:
            rects.extend(tuple(_um(v, dbu) for v in r) for r in decompose(poly))
        if rects:
            result.obstructions[layer] = rects
    return result, site_name


# ---- writer --------------------------------------------------------------

def _rect_line(rect, indent):
    return " " * indent + "RECT " + " ".join(fmt(v) for v in rect) + " ;"


def write_lef(gds_path, spice_path, cell_name, out_path):
    """Write the LEF macro of cell_name from its GDS and schematic.

    Returns the path written.  Raises LefError on any inconsistency.
    """
    ports = read_ports(spice_path, cell_name)
    cell, site_name = _extract(gds_path, cell_name, ports)
    metal1 = lef_layer_name("Metal1")
    out = [
        f"# {cell_name}: written by assuredgates.views.lef from {Path(gds_path).name}",
        "VERSION 5.7 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        f"MACRO {cell_name}",
        "  CLASS CORE ;",
        "  ORIGIN 0 0 ;",
        f"  FOREIGN {cell_name} 0 0 ;",
        f"  SIZE {fmt(cell.width)} BY {fmt(cell.height)} ;",
        "  SYMMETRY X Y ;",
        f"  SITE {site_name} ;",
    ]
    for port in ports:
        out += [f"  PIN {port.name}",
                f"    DIRECTION {port.direction} ;",
                f"    USE {port.use} ;"]
        if port.use != "SIGNAL":
            out.append("    SHAPE ABUTMENT ;")
        for rects in cell.pins[port.name]:
            out += ["    PORT", f"      LAYER {metal1} ;"]
            out += [_rect_line(r, 8) for r in rects]
            out.append("    END")
        out.append(f"  END {port.name}")
    if cell.obstructions:
        out.append("  OBS")
        for layer, rects in cell.obstructions.items():
            out.append(f"    LAYER {layer} ;")
            out += [_rect_line(r, 6) for r in rects]
        out.append("  END")
    out += [f"END {cell_name}", "", "END LIBRARY", ""]
    path = Path(out_path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(out))
    return path


# ---- reader --------------------------------------------------------------

@dataclass
class Pin:
    name: str
    direction: str = None
    use: str = None
    shape: str = None
    ports: list = field(default_factory=list)   # each a list of (layer, (x1, y1, x2, y2))

    @property
    def rects(self):
        """All Metal1 rectangles of the pin, (x1, y1, x2, y2) in um."""
        metal1 = lef_layer_name("Metal1")
        return [r for port in self.ports for layer, r in port if layer == metal1]


@dataclass
class Obstruction:
    layer: str
    rects: list                                   # (x1, y1, x2, y2) in um


@dataclass
class Lef:
    name: str
    size: tuple = None                            # (width, height) in um
    site: str = None
    cls: str = None
    origin: tuple = None
    symmetry: tuple = ()
    pins: list = field(default_factory=list)
    obstructions: list = field(default_factory=list)

    def pin(self, name):
        for pin in self.pins:
            if pin.name == name:
                return pin
        raise KeyError(name)


def _tokens(text):
    text = re.sub(r"#[^\n]*", "", text)
    return re.findall(r'"[^"]*"|[^\s;]+|;', text)


class _Stream:
    def __init__(self, tokens, path):
        self.tokens, self.at, self.path = tokens, 0, path

    def next(self):
        if self.at >= len(self.tokens):
            raise LefError(f"{self.path}: LEF ends early")
        self.at += 1
        return self.tokens[self.at - 1]

    def done(self):
        return self.at >= len(self.tokens)

    def statement(self):
        """The words up to the next ';'."""
        words = []
        while True:
            word = self.next()
            if word == ";":
                return words
            words.append(word)

    def skip_block(self, name):
        """Skip to 'END name'."""
        while True:
            if self.next() == "END" and self.next() == name:
                return


def _geometry(stream):
    """LAYER/RECT statements up to END; returns list of (layer, rect)."""
    shapes, layer = [], None
    while True:
        word = stream.next()
        if word == "END":
            return shapes
        words = [word] + stream.statement()
        if words[0] == "LAYER":
            layer = words[1]
        elif words[0] == "RECT":
            values = words[1:]
            if values[0] == "MASK":
                values = values[2:]
            try:
                rect = tuple(float(v) for v in values)
            except ValueError:
                raise LefError(f"{stream.path}: bad RECT {' '.join(words)}")
            if len(rect) != 4 or layer is None:
                raise LefError(f"{stream.path}: bad RECT {' '.join(words)}")
            shapes.append((layer, rect))
        # POLYGON, VIA, WIDTH ... are skipped


def _macro(stream, name):
    lef = Lef(name)
    while True:
        word = stream.next()
        if word == "END":
            if stream.next() != name:
                raise LefError(f"{stream.path}: MACRO {name} closed by another END")
            return lef
        if word == "PIN":
            pin = Pin(stream.next())
            while True:
                word = stream.next()
                if word == "END":
                    if stream.next() != pin.name:
                        raise LefError(f"{stream.path}: PIN {pin.name} badly closed")
                    break
                if word == "PORT":
                    pin.ports.append(_geometry(stream))
                    continue
                words = stream.statement()
                if word == "DIRECTION":
                    pin.direction = words[0]
                elif word == "USE":
                    pin.use = words[0]
                elif word == "SHAPE":
                    pin.shape = words[0]
            lef.pins.append(pin)
            continue
        if word == "OBS":
            for layer, rect in _geometry(stream):
                if not lef.obstructions or lef.obstructions[-1].layer != layer:
                    lef.obstructions.append(Obstruction(layer, []))
                lef.obstructions[-1].rects.append(rect)
            continue
        words = stream.statement()
        if word == "SIZE":
            if len(words) != 3 or words[1] != "BY":
                raise LefError(f"{stream.path}: bad SIZE {' '.join(words)}")
            lef.size = (float(words[0]), float(words[2]))
        elif word == "SITE":
            lef.site = words[0]
        elif word == "CLASS":
            lef.cls = " ".join(words)
        elif word == "ORIGIN":
            lef.origin = tuple(float(v) for v in words)
        elif word == "SYMMETRY":
            lef.symmetry = tuple(words)


def read_lef(path, macro=None):
    """Read one MACRO of a LEF file: the named one, or the only one."""
    path = Path(path)
    if not path.is_file():
        raise LefError(f"LEF missing: {path}")
    stream = _Stream(_tokens(path.read_text()), path)
    found = []
    while not stream.done():
        word = stream.next()
        if word == "MACRO":
            name = stream.next()
            if macro is None or name == macro:
                found.append(_macro(stream, name))
            else:
                stream.skip_block(name)
        elif word in ("PROPERTYDEFINITIONS", "UNITS"):
            stream.skip_block(word)
        elif word in ("SITE", "LAYER", "VIA", "VIARULE", "NONDEFAULTRULE"):
            stream.skip_block(stream.next())
        elif word == "END":
            stream.next()                   # END LIBRARY
        elif word != ";":
            stream.statement()
    if not found:
        raise LefError(f"{path}: no MACRO {macro}" if macro else f"{path}: no MACRO")
    if len(found) > 1:
        raise LefError(f"{path}: {len(found)} macros, name one of them")
    return found[0]
