# ------------------------------------------------------------------------
# netlist.py   hand-written cell schematics, read for the generator
# ------------------------------------------------------------------------

import re
from dataclasses import dataclass, field
from pathlib import Path


class NetlistError(Exception):
    pass


# ---- kit devices ---------------------------------------------------------

DEVICE_KINDS = {
    "sg13_lv_nmos": "n",
    "sg13_lv_pmos": "p",
}

SUPPLY_NETS = ("VDD", "VSS")


@dataclass
class Device:
    name:   str
    kind:   str
    drain:  str
    gate:   str
    source: str
    bulk:   str
    width:  int                 # nm
    length: int                 # nm


@dataclass
class Cell:
    name:    str
    ports:   list
    devices: list = field(default_factory=list)

    def nets(self):
        names = set()
        for device in self.devices:
            names.update((device.drain, device.gate, device.source))
        return sorted(names)

    def inputs(self):
        diffusion = {n for d in self.devices for n in (d.drain, d.source)}
        return [p for p in self.ports if p not in SUPPLY_NETS and p not in diffusion]

    def outputs(self):
        inputs = set(self.inputs())
        return [p for p in self.ports if p not in SUPPLY_NETS and p not in inputs]


# ---- values --------------------------------------------------------------

SCALE = {"": 1e9, "u": 1e3, "n": 1.0, "m": 1e6}


def length_nm(text, where):
    match = re.fullmatch(r"([0-9]*\.?[0-9]+)(u|n|m)?", text.strip().lower())
    if not match:
        raise NetlistError(f"{where}: unreadable length '{text}'")
    value = float(match.group(1)) * SCALE[match.group(2) or ""]
    nm = round(value)
    if abs(value - nm) > 1e-6 or nm % 5:
        raise NetlistError(f"{where}: length '{text}' is off the 5 nm grid")
    return nm


# ---- reader --------------------------------------------------------------

def read_cell(path, name=None):
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"schematic missing: {path}")
    text = path.read_text()

    # join continuation lines
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())

    cell = None
    closed = False
    for number, line in enumerate(lines, 1):
        words = line.split()
        keyword = words[0].lower()
        where = f"{path.name}: '{line}'"

        if keyword == ".subckt":
            if cell is not None:
                raise NetlistError(f"{path.name}: more than one .subckt")
            if len(words) < 3:
                raise NetlistError(f"{where}: .subckt without ports")
            cell = Cell(words[1], words[2:])
            continue

        if keyword == ".ends":
            if cell is None:
                raise NetlistError(f"{where}: .ends before .subckt")
            closed = True
            continue

        if cell is None or closed:
            raise NetlistError(f"{where}: line outside the .subckt")

        if keyword[0] != "x":
            raise NetlistError(f"{where}: only X instances of kit devices are read")
        cell.devices.append(read_device(words, where))

    if cell is None:
        raise NetlistError(f"{path.name}: no .subckt found")
    if not closed:
        raise NetlistError(f"{path.name}: .subckt {cell.name} has no .ends")
    if name is not None and cell.name != name:
        raise NetlistError(f"{path.name}: holds {cell.name}, not {name}")
    if not cell.devices:
        raise NetlistError(f"{path.name}: {cell.name} has no device")
    for supply in SUPPLY_NETS:
        if supply not in cell.ports:
            raise NetlistError(f"{path.name}: {cell.name} has no port {supply}")
    check_bulks(cell, path)
    return cell


def read_device(words, where):
    nodes = [w for w in words[1:] if "=" not in w]
    params = dict(w.lower().split("=", 1) for w in words[1:] if "=" in w)
    if len(nodes) != 5:
        raise NetlistError(f"{where}: a transistor needs four nodes and a model")
    drain, gate, source, bulk, model = nodes
    if model not in DEVICE_KINDS:
        raise NetlistError(f"{where}: unknown device '{model}'")
    for key in ("w", "l"):
        if key not in params:
            raise NetlistError(f"{where}: no {key}=")
    for key in ("ng", "m"):
        if params.get(key, "1") != "1":
            raise NetlistError(f"{where}: {key} other than 1 is not drawn; write each finger")
    unknown = set(params) - {"w", "l", "ng", "m"}
    if unknown:
        raise NetlistError(f"{where}: unknown parameter {sorted(unknown)[0]}")
    return Device(words[0], DEVICE_KINDS[model], drain, gate, source, bulk,
                  length_nm(params["w"], where), length_nm(params["l"], where))


def check_bulks(cell, path):
    # Tap strips tie each well to its rail, so a bulk elsewhere can't be drawn.
    for device in cell.devices:
        wanted = "VSS" if device.kind == "n" else "VDD"
        if device.bulk != wanted:
            raise NetlistError(f"{path.name}: {device.name} bulk on {device.bulk}, not {wanted}")
