# ------------------------------------------------------------------------
# checker.py   hardening rules measured on a finished GDS
# ------------------------------------------------------------------------
# Shares no code or data with the generator (the architecture, Section 5):
# the rules file, the kit's layer map and its rule values are read here
# again, and the drains come from klayout.db's own device extraction.

import json
import os
import re
from pathlib import Path

import klayout.db as db
import yaml

from .geometry import GeometryError, boxes, farthest_point, least_distance


class HardenError(Exception):
    pass


KIT_NAME = "ihp-sg13g2"

# Distances closer than this are equal (database units).
EPSILON  = 1e-6

# ---- rules file ----------------------------------------------------------

LENGTHS = ("tap_distance_um", "storage_spacing_um", "np_spacing_um")
KEYS    = LENGTHS + ("straight_gates", "storage_nodes")


def read_rules(path):
    """hard.yaml as lengths in um, the gate rule and the storage pairs."""
    path = Path(path)
    if not path.is_file():
        raise HardenError(f"rules file missing: {path}")
    try:
        data = yaml.safe_load(path.read_text())
    except yaml.YAMLError as error:
        raise HardenError(f"{path}: can't read it as YAML ({error})")
    if not isinstance(data, dict):
        raise HardenError(f"{path}: holds no mapping of rules")

    # keys
    for key in data:
        if key not in KEYS:
            raise HardenError(f"{path}: unknown key '{key}'")
    for key in KEYS:
        if key not in data:
            raise HardenError(f"{path}: no '{key}'")

    # values
    rules = {}
    for key in LENGTHS:
        value = data[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
            raise HardenError(f"{path}: {key} is not a positive length ({value!r})")
        rules[key] = float(value)
    if not isinstance(data["straight_gates"], bool):
        raise HardenError(f"{path}: straight_gates is not true or false")
    rules["straight_gates"] = data["straight_gates"]
    pairs = data["storage_nodes"]
    if pairs is None:
        pairs = {}
    if not isinstance(pairs, dict):
        raise HardenError(f"{path}: storage_nodes is not a mapping of cell to pairs")
    for cell, listed in pairs.items():
        if not (isinstance(listed, list) and listed and all(
                isinstance(pair, list) and len(pair) == 2 and all(isinstance(n, str) for n in pair)
                for pair in listed)):
            raise HardenError(f"{path}: storage_nodes of {cell} is not a list of net pairs")
    rules["storage_nodes"] = {cell: [tuple(pair) for pair in listed] for cell, listed in pairs.items()}
    return rules


# ---- schematic -----------------------------------------------------------

def read_schematic(path, name):
    """The cell's subcircuit as a klayout.db netlist of 4-terminal MOS
    devices, for NetlistComparer to name the layout's nets."""
    path = Path(path)
    if not path.is_file():
        raise HardenError(f"schematic missing: {path}")
    netlist = db.Netlist()
    classes = {}
    for kind in ("NMOS", "PMOS"):
        classes[kind] = db.DeviceClassMOS4Transistor()
        classes[kind].name = kind
        netlist.add(classes[kind])
    circuit, nets, ports = None, {}, None

    def net(name):
        if name not in nets:
            nets[name] = circuit.create_net(name)
        return nets[name]

    lines = path.read_text().replace("\n+", " ").splitlines()
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt" and len(words) >= 2 and words[1] == name:
            circuit = db.Circuit()
            circuit.name = name
            netlist.add(circuit)
            ports = words[2:]
            continue
        if circuit is None:
            continue
        if head == ".ends":
            break
        parameters = dict(word.lower().split("=", 1) for word in words if "=" in word)
        plain = [word for word in words if "=" not in word]
        model = plain[5].lower() if head.startswith("x") and len(plain) >= 6 else ""
        kind = "NMOS" if model.endswith("nmos") else "PMOS" if model.endswith("pmos") else None
        if kind is None or "w" not in parameters or "l" not in parameters:
            raise HardenError(f"{path}, line {number}: not a MOS device line: {line.strip()}")
        device = circuit.create_device(classes[kind], plain[0])
        for terminal, node in zip(("D", "G", "S", "B"), plain[1:5]):
            device.connect_terminal(terminal, net(node))
        for key in ("w", "l"):
            try:
                device.set_parameter(key.upper(), micrometres(parameters[key]))
            except ValueError:
                raise HardenError(f"{path}, line {number}: length {parameters[key]!r} is not a length")
    if circuit is None:
        raise HardenError(f"{path}: no subcircuit {name}")
    for port in ports:
        pin = circuit.create_pin(port)
        circuit.connect_pin(pin, net(port))
    return netlist, nets


MICROMETRES = {"u": 1.0, "n": 1e-3, "": 1e6}


def micrometres(text):
    """A SPICE length with the u or n suffix, or in metres without one."""
    match = re.fullmatch(r"([-+0-9.eE]+)([un]?)", text)
    if not match:
        raise ValueError(text)
    return float(match.group(1)) * MICROMETRES[match.group(2)]


# ---- kit -----------------------------------------------------------------

LAYERS = {
    "Activ":   "Activ.drawing",
    "GatPoly": "GatPoly.drawing",
    "pSD":     "pSD.drawing",
    "NWell":   "NWell.drawing",
    "Cont":    "Cont.drawing",
    "Metal1":  "Metal1.drawing",
    "Via1":    "Via1.drawing",
    "Metal2":  "Metal2.drawing",
    "text1":   "Metal1.text",
    "text2":   "Metal2.text",
}


def kit_tech():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise HardenError("PDK_ROOT is not set")
    tech = Path(root) / KIT_NAME / "libs.tech" / "klayout" / "tech"
    if not tech.is_dir():
        raise HardenError(f"no {KIT_NAME} KLayout technology under PDK_ROOT ({root})")
    return tech


def kit_layers():
    """(layer, datatype) of each layer used, from the kit's layer properties."""
    path = kit_tech() / "sg13g2.lyp"
    try:
        text = path.read_text()
    except OSError as error:
        raise HardenError(f"kit layer properties unreadable: {error}")
    numbers = {}
    for name, layer, datatype in re.findall(r"<name>([^<]*)</name>\s*<source>(\d+)/(\d+)", text):
        numbers[name] = (int(layer), int(datatype))
    result = {}
    for key, name in LAYERS.items():
        if name not in numbers:
            raise HardenError(f"kit layer {name} not in {path}")
        result[key] = numbers[name]
    return result


def kit_endcap():
    """Gat.c in um, the zone in which a gate may not jog."""
    path = kit_tech() / "drc" / "rule_decks" / "sg13g2_tech_default.json"
    try:
        value = json.loads(path.read_text())["drc_rules"]["Gat_c"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise HardenError(f"kit rule Gat.c unreadable from {path}: {error!r}")
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
        raise HardenError(f"kit rule Gat.c is not a positive length ({value!r})")
    return float(value)


# ---- layout --------------------------------------------------------------

def read_layout(gds, top=None):
    gds = Path(gds)
    if not gds.is_file():
        raise HardenError(f"GDS missing: {gds}")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise HardenError(f"GDS unreadable: {gds}: {error}")
    if top is None:
        tops = list(layout.top_cells())
        if len(tops) != 1:
            raise HardenError(f"{gds}: {len(tops)} top cells; name the one to check")
        cell = tops[0]
    else:
        cell = layout.cell(top)
        if cell is None:
            raise HardenError(f"{gds}: no cell {top}")
    return layout, cell


class Extracted:
    """Flat regions in database units, and the drains with their nets."""

    def __init__(self):
        self.drains = []        # (kind, net name, Region)
        self.device_count = 0
        self.devices = []       # (n or p, W um, L um)
        self.netlist = None     # klayout.db netlist of the layout
        self.extractor = None   # the LayoutToNetlist that owns it


def flat_regions(result, layout, cell, numbers):
    def drawn(key):
        return db.Region(cell.begin_shapes_rec(layout.layer(*numbers[key]))).merged()

    activ, poly, psd, nwell = drawn("Activ"), drawn("GatPoly"), drawn("pSD"), drawn("NWell")
    pactiv, nactiv = activ & psd, activ - psd
    result.ndiff, result.ptap = nactiv - nwell, pactiv - nwell
    result.pdiff, result.ntap = pactiv & nwell, nactiv & nwell
    result.nwell, result.poly = nwell, poly
    ngate, pgate = result.ndiff & poly, result.pdiff & poly
    result.gates = (ngate + pgate).merged()
    result.device_diffusion = {"n": result.ndiff.interacting(ngate),
                               "p": result.pdiff.interacting(pgate)}


def extract(layout, cell, numbers):
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))

    def drawn(key):
        return l2n.make_layer(layout.layer(*numbers[key]), key)

    # drawn layers
    activ, poly, psd, nwell = drawn("Activ"), drawn("GatPoly"), drawn("pSD"), drawn("NWell")
    cont, metal1, via1, metal2 = drawn("Cont"), drawn("Metal1"), drawn("Via1"), drawn("Metal2")
    text1 = l2n.make_text_layer(layout.layer(*numbers["text1"]), "text1")
    text2 = l2n.make_text_layer(layout.layer(*numbers["text2"]), "text2")

    # diffusion by implant and well
    pactiv, nactiv = activ & psd, activ - psd
    pdiff, ntap = pactiv & nwell, nactiv & nwell
    ndiff, ptap = nactiv - nwell, pactiv - nwell
    pgate, ngate = pdiff & poly, ndiff & poly
    psource, nsource = pdiff - pgate, ndiff - ngate
    bulk = l2n.make_layer("bulk")
    for name, region in (("psource", psource), ("nsource", nsource), ("pgate", pgate),
                         ("ngate", ngate), ("ntap", ntap), ("ptap", ptap)):
        l2n.register(region, name)

    # devices
    l2n.extract_devices(db.DeviceExtractorMOS4Transistor("PMOS"),
                        {"SD": psource, "G": pgate, "P": poly, "W": nwell})
    l2n.extract_devices(db.DeviceExtractorMOS4Transistor("NMOS"),
                        {"SD": nsource, "G": ngate, "P": poly, "W": bulk})

    # connectivity
    for layer in (psource, nsource, poly, ntap, ptap, nwell, cont, metal1, via1, metal2):
        l2n.connect(layer)
    for layer in (psource, nsource, poly, ntap, ptap):
        l2n.connect(layer, cont)
    l2n.connect(nwell, ntap)
    l2n.connect(cont, metal1)
    l2n.connect(metal1, text1)
    l2n.connect(metal1, via1)
    l2n.connect(via1, metal2)
    l2n.connect(metal2, text2)
    l2n.connect_global(ptap, "SUBSTRATE")
    l2n.connect_global(bulk, "SUBSTRATE")

    # Join each source to a tap it abuts across a pSD edge, as the kit's LVS
    # does, since the salicide shorts them. The kit's sg13g2_dfrbpq_1 butts
    # three supply sources so. SalBlock would open the short, but neither
    # the kit's cells nor ours draw it, so it is not read.
    l2n.connect(nsource, ptap)
    l2n.connect(psource, ntap)
    l2n.extract_netlist()

    # Keep the extractor: the netlist is its own and goes with it.
    result = Extracted()
    result.extractor = l2n
    result.netlist = l2n.netlist()
    flat_regions(result, layout, cell, numbers)

    # nets that touch a tap are supplies
    circuit = l2n.netlist().circuit_by_name(cell.name)
    if circuit is None:
        raise HardenError(f"{cell.name}: extraction gave no circuit")
    supplies = set()
    for net in circuit.each_net():
        if not (l2n.shapes_of_net(net, ntap, True).is_empty()
                and l2n.shapes_of_net(net, ptap, True).is_empty()):
            supplies.add(net.cluster_id)

    # drains: source and drain nets of the devices that are not supplies
    devices = list(circuit.each_device())
    result.device_count = len(devices)
    result.devices = sorted((device.device_class().name[0].lower(),
                             round(device.parameter("W"), 4), round(device.parameter("L"), 4))
                            for device in devices)
    seen = set()
    for device in devices:
        cls = device.device_class()
        for terminal in ("S", "D"):
            net = device.net_for_terminal(cls.terminal_id(terminal))
            if net is None or net.cluster_id in supplies or net.cluster_id in seen:
                continue
            seen.add(net.cluster_id)
            name = net.expanded_name()
            for kind, layer in (("n", nsource), ("p", psource)):
                shapes = l2n.shapes_of_net(net, layer, True)
                if not shapes.is_empty():
                    result.drains.append((kind, name, shapes.merged()))
    return result


# ---- rule: tap distance --------------------------------------------------

def measure_tap(extracted, limit, dbu):
    """Worst drain-to-tap distance of each drain, against its own well's tap."""
    worst = None
    for kind, net, region in extracted.drains:
        for polygon in region.each():
            piece = db.Region(polygon)
            if kind == "n":
                taps = extracted.ptap
                if taps.is_empty():
                    raise HardenError(f"NMOS drain {net} has no substrate tap")
            else:
                wells = extracted.nwell.interacting(piece)
                taps = extracted.ntap.interacting(wells) if not wells.is_empty() else db.Region()
                if taps.is_empty():
                    raise HardenError(f"PMOS drain {net} has no n-well tap in its well")
            try:
                lower, upper, (x, y) = farthest_point(boxes(piece), boxes(taps))
            except GeometryError as error:
                raise HardenError(f"drain {net}: {error}")
            if worst is None or lower > worst["lower"]:
                worst = {"lower": lower, "upper": upper, "net": net, "kind": kind,
                         "x": x, "y": y}
    if worst is None:
        raise HardenError("no drain diffusion found")

    # Decide in database units; float noise under EPSILON is no distance.
    bound = round(limit / dbu, 6)
    if worst["lower"] > bound + EPSILON:
        verdict = "fail"
    elif worst["upper"] <= bound + EPSILON:
        verdict = "pass"
    else:
        verdict = "undecided"
    return {
        "limit_um":  limit,
        "worst_um":  round(worst["lower"] * dbu, 6),
        "upper_um":  round(worst["upper"] * dbu, 6),
        "margin_um": round(limit - worst["lower"] * dbu, 6) + 0.0,
        "verdict":   verdict,
        "place":     {"net": worst["net"], "device": "NMOS" if worst["kind"] == "n" else "PMOS",
                      "x_um": round(worst["x"] * dbu, 4), "y_um": round(worst["y"] * dbu, 4)},
    }


# ---- rule: n-p spacing ---------------------------------------------------

def measure_np(extracted, limit, dbu):
    nmos, pmos = extracted.device_diffusion["n"], extracted.device_diffusion["p"]
    if nmos.is_empty() or pmos.is_empty():
        raise HardenError("n-p spacing needs NMOS and PMOS device diffusion; one is missing")
    try:
        distance, (x, y) = least_distance(boxes(nmos), boxes(pmos))
    except GeometryError as error:
        raise HardenError(f"n-p spacing: {error}")
    return {
        "limit_um":  limit,
        "verdict":   "fail" if distance < round(limit / dbu, 6) - EPSILON else "pass",
        "worst_um":  round(distance * dbu, 6),
        "margin_um": round(distance * dbu - limit, 6) + 0.0,
        "place":     {"x_um": round(x * dbu, 4), "y_um": round(y * dbu, 4)},
    }


# ---- rule: storage spacing -----------------------------------------------

def measure_storage(extracted, cell_name, pairs, schematic, limit, dbu):
    """Least distance between the drain diffusion of each storage pair,
    with the schematic's net names put on the layout by NetlistComparer."""
    reference, nets = read_schematic(schematic, cell_name)
    layout = extracted.netlist.dup()
    layout.make_top_level_pins()
    layout.combine_devices()
    reference.combine_devices()
    cross = db.NetlistCrossReference()
    if not db.NetlistComparer().compare(layout, reference, cross):
        raise HardenError(f"the layout does not match {Path(schematic).name}, so its storage "
                          f"nets can't be named")

    # drain boxes of each named net
    drains = {}
    for kind, name, region in extracted.drains:
        drains.setdefault(name, db.Region()).insert(region)
    found = {}
    for net_name in sorted({name for pair in pairs for name in pair}):
        if net_name not in nets:
            raise HardenError(f"storage net {net_name} is no net of {cell_name}'s schematic")
        other = cross.other_net_for(nets[net_name])
        if other is None:
            raise HardenError(f"storage net {net_name} can't be found: no layout net matches it")
        region = drains.get(other.expanded_name())
        if region is None or region.is_empty():
            raise HardenError(f"storage net {net_name} has no drain diffusion in the layout")
        found[net_name] = boxes(region.merged())

    # each pair, nearest first
    measured = []
    for first, second in pairs:
        distance, (x, y) = least_distance(found[first], found[second])
        measured.append({"pair": [first, second], "distance_um": round(distance * dbu, 6),
                         "x_um": round(x * dbu, 4), "y_um": round(y * dbu, 4)})
    measured.sort(key=lambda item: (item["distance_um"], item["pair"]))
    worst = measured[0]
    return {
        "limit_um":  limit,
        "pairs":     measured,
        "worst_um":  worst["distance_um"],
        "margin_um": round(worst["distance_um"] - limit, 6) + 0.0,
        "verdict":   "fail" if worst["distance_um"] < limit - EPSILON * dbu else "pass",
        "place":     {"pair": worst["pair"], "x_um": worst["x_um"], "y_um": worst["y_um"]},
    }


# ---- rule: straight gates ------------------------------------------------

def straight_extension(gate, poly, activ):
    """Largest box of poly that carries the gate straight on in the
    direction in which it crosses its diffusion, or None if the gate
    crosses in neither direction."""
    # Horizontal gates are measured mirrored at 45 degrees, as vertical ones.
    for mirror in (db.Trans(), db.Trans(db.Trans.M45)):
        box = gate.bbox().transformed(mirror)
        local_poly, local_activ = poly.transformed(mirror), activ.transformed(mirror)
        left = db.Region(db.Box(box.left - 1, box.bottom, box.left, box.top))
        right = db.Region(db.Box(box.right, box.bottom, box.right + 1, box.top))
        if (local_activ & left).is_empty() or (local_activ & right).is_empty():
            continue

        # the column's first holes below and above the gate
        frame = local_poly.bbox().enlarged(1, 1)
        holes = db.Region(db.Box(box.left, frame.bottom, box.right, frame.top)) - local_poly
        low, high = frame.bottom, frame.top
        for hole in holes.each():
            edge = hole.bbox()
            if edge.top <= box.bottom:
                low = max(low, edge.top)
            elif edge.bottom >= box.top:
                high = min(high, edge.bottom)
        return db.Box(box.left, low, box.right, high).transformed(mirror.inverted())
    return None


def measure_gates(extracted, endcap, dbu):
    """Gates that are not one rectangle, or whose poly leaves its straight
    line closer than Gat.c to the gate's own diffusion, and poly off every
    straight line closer than Gat.c to any other device diffusion."""
    diffusion = extracted.device_diffusion["n"] + extracted.device_diffusion["p"]
    activ = extracted.ndiff + extracted.pdiff
    zone = endcap / dbu - EPSILON
    places, gates, allowed = [], [], db.Region()

    def where(x, y):
        return {"x_um": round(x * dbu, 4), "y_um": round(y * dbu, 4)}

    # each gate, and its straight line on
    for gate in extracted.gates.each():
        centre = gate.bbox().center()
        if not gate.is_box():
            places.append({"why": "gate is not one rectangle", **where(centre.x, centre.y)})
            continue
        extension = straight_extension(gate, extracted.poly, activ)
        if extension is None:
            places.append({"why": "gate crosses its diffusion in neither direction",
                           **where(centre.x, centre.y)})
            continue
        own = diffusion.interacting(db.Region(gate))
        gates.append((gate, extension, boxes(own)))
        allowed.insert(extension)

    # jogs: poly off every straight line
    jogs = [(jog, boxes(db.Region(jog))) for jog in (extracted.poly - allowed).each()]

    # gates with a jog near their own diffusion
    claimed = set()
    for gate, extension, own in gates:
        touching = db.Region(extension.enlarged(1, 1))
        nearest = None
        for index, (jog, pieces) in enumerate(jogs):
            if touching.interacting(db.Region(jog)).is_empty():
                continue
            distance, _ = least_distance(pieces, own)
            if distance < zone:
                claimed.add(index)
                nearest = distance if nearest is None else min(nearest, distance)
        if nearest is not None:
            centre = gate.bbox().center()
            places.append({"why": f"jog {nearest * dbu:.3f} um from its diffusion",
                           **where(centre.x, centre.y)})

    bent = len(places)

    # other poly near device diffusion
    near = boxes(diffusion)
    for index, (jog, pieces) in enumerate(jogs):
        if index in claimed:
            continue
        distance, (x, y) = least_distance(pieces, near)
        if distance < zone:
            places.append({"why": f"stray poly {distance * dbu:.3f} um from device diffusion",
                           **where(x, y)})

    places.sort(key=lambda place: (place["x_um"], place["y_um"], place["why"]))
    return {"endcap_um": endcap, "gates": sum(1 for _ in extracted.gates.each()),
            "bent": bent, "stray": len(places) - bent, "count": len(places), "places": places}


# ---- check ---------------------------------------------------------------

def check(gds, rules_path, top=None, schematic=None):
    """Every rule on one cell; raises HardenError on an unreadable input.
    The schematic names the storage nets, by default cells/CELL.spice
    beside the rules file."""
    rules = read_rules(rules_path)
    numbers = kit_layers()
    endcap = kit_endcap()
    layout, cell = read_layout(gds, top)
    dbu = layout.dbu

    extracted = extract(layout, cell, numbers)
    if extracted.device_count == 0:
        raise HardenError(f"{cell.name}: no device found in {gds}")
    if extracted.ptap.is_empty() and extracted.ntap.is_empty():
        raise HardenError(f"{cell.name}: no tap diffusion found in {gds}")

    try:
        tap = measure_tap(extracted, rules["tap_distance_um"], dbu)
        spacing = measure_np(extracted, rules["np_spacing_um"], dbu)
        gates = measure_gates(extracted, endcap, dbu)
        storage = {"pairs": [], "why": "no storage pair named for this cell"}
        if cell.name in rules["storage_nodes"]:
            if schematic is None:
                schematic = Path(rules_path).parent / "cells" / f"{cell.name}.spice"
            storage = measure_storage(extracted, cell.name, rules["storage_nodes"][cell.name],
                                      schematic, rules["storage_spacing_um"], dbu)
    except HardenError as error:
        raise HardenError(f"{cell.name}: {error}")

    # verdict
    failures = []
    if tap["verdict"] == "undecided":
        failures.append(f"tap distance undecided between {tap['worst_um']} and {tap['upper_um']} um")
    elif tap["verdict"] == "fail":
        failures.append(f"tap distance {tap['worst_um']:.3f} um over {tap['limit_um']:.2f} um")
    if spacing["verdict"] == "fail":
        failures.append(f"n-p spacing {spacing['worst_um']:.3f} um under {spacing['limit_um']:.2f} um")
    if storage.get("verdict") == "fail":
        pair = storage["place"]["pair"]
        failures.append(f"storage pair {pair[0]}-{pair[1]} {storage['worst_um']:.3f} um "
                        f"under {storage['limit_um']:.2f} um")
    if rules["straight_gates"] and gates["count"]:
        failures.append(f"{gates['bent']} bent gates and {gates['stray']} stray poly "
                        f"within Gat.c of device diffusion")

    return {
        "cell":           cell.name,
        "gds":            str(gds),
        "devices":        [{"kind": kind, "w_um": w, "l_um": l} for kind, w, l in extracted.devices],
        "drains":         len(extracted.drains),
        "tap_distance":   tap,
        "np_spacing":     spacing,
        "straight_gates": gates,
        "storage_spacing": storage,
        "failures":       failures,
    }


# ---- report --------------------------------------------------------------

def write_report(report, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(report, indent=2, sort_keys=True) + "\n")


def summary(report):
    tap, spacing, gates = report["tap_distance"], report["np_spacing"], report["straight_gates"]
    verdict = "FAIL" if report["failures"] else "PASS"
    storage = report["storage_spacing"]
    pairs = ""
    if storage["pairs"]:
        pairs = (f", storage {storage['worst_um']:.3f} um (margin {storage['margin_um']:+.3f}, "
                 f"{'-'.join(storage['place']['pair'])})")
    return (f"{report['cell']}: {verdict}  tap {tap['worst_um']:.3f} um (margin {tap['margin_um']:+.3f}), "
            f"n-p {spacing['worst_um']:.3f} um (margin {spacing['margin_um']:+.3f}), "
            f"bent gates {gates['bent']} of {gates['gates']}, stray poly {gates['stray']}{pairs}")
