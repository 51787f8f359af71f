# ------------------------------------------------------------------------
# sources.py   cells to characterise, our own and the kit's
# ------------------------------------------------------------------------

import re
import subprocess
from pathlib import Path

from . import logic, spice
from .run import KIT_LIBERTY, Cell, CharError

SUPPLIES = ("VDD", "VSS")


# ---- extraction ----------------------------------------------------------

def extract(root, config, name, folder=None):
    """build/extracted/NAME.spice written by signoff extract, or
    FOLDER/extracted/NAME.spice with its logs beside, for a run that
    must not share the build's copy."""
    if folder is None:
        netlist = Path(root) / "build" / "extracted" / f"{name}.spice"
        options = []
    else:
        netlist = Path(folder) / "extracted" / f"{name}.spice"
        options = ["--out", str(Path(folder) / "extract"), "--to", str(Path(folder) / "extracted")]
    netlist.unlink(missing_ok=True)
    try:
        done = subprocess.run(["signoff", "extract", config, name, *options], cwd=root,
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    except OSError as error:
        raise CharError(f"{name}: can't run signoff extract: {error}")
    if done.returncode != 0 or not netlist.is_file():
        last = done.stdout.strip().splitlines()[-1:] or ["no output"]
        raise CharError(f"{name}: signoff extract {config} failed: {last[0]}")
    return netlist


def cell_from(name, netlist, function, output, area):
    try:
        ports = spice.ports(netlist, name)
    except spice.SpiceError as error:
        raise CharError(f"{name}: {error}")
    inputs = [port for port in ports if port not in (output, *SUPPLIES)]
    missing = [port for port in (output, *SUPPLIES) if port not in ports]
    if missing:
        raise CharError(f"{name}: extracted netlist has no port {missing[0]}")
    unknown = sorted(set(logic.inputs_of(function)) - set(inputs))
    if unknown:
        raise CharError(f"{name}: function names {unknown[0]}, which is no input port")
    return Cell(name, Path(netlist), function, output, inputs, ports, area)


# ---- our cells -----------------------------------------------------------

def lef_area(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise CharError(f"LEF unreadable: {error}")
    match = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", text, re.MULTILINE)
    if not match:
        raise CharError(f"{path}: no SIZE")
    return round(float(match.group(1)) * float(match.group(2)), 4)


def own_cell(root, name, netlist, output="Y"):
    root = Path(root)
    try:
        function = logic.verilog_function(root / "cells" / f"{name}.v", output)
    except logic.LogicError as error:
        raise CharError(f"{name}: {error}")
    return cell_from(name, netlist, function, output, lef_area(root / "lef" / f"{name}.lef"))


# ---- kit cells -----------------------------------------------------------

def kit_cell(name, netlist):
    """A kit cell, with its function and area read from the kit's Liberty."""
    text = spice.kit_path(KIT_LIBERTY).read_text()
    start = re.search(rf"^\s*cell\s*\(\s*\"?{re.escape(name)}\"?\s*\)\s*\{{", text, re.MULTILINE)
    if not start:
        raise CharError(f"{name}: not in the kit's Liberty")
    following = re.search(r"^\s*cell\s*\(", text[start.end():], re.MULTILINE)
    block = text[start.end(): start.end() + following.start()] if following else text[start.end():]
    area = re.search(r"\barea\s*:\s*([\d.]+)", block)
    output = re.search(r"pin\s*\(\s*\"?(\w+)\"?\s*\)\s*\{\s*direction\s*:\s*\"?output\"?\s*;"
                       r"\s*function\s*:\s*\"([^\"]+)\"", block)
    if not (area and output):
        raise CharError(f"{name}: no area or output function in the kit's Liberty")
    return cell_from(name, netlist, output.group(2), output.group(1), float(area.group(1)))
