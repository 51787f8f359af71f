# ------------------------------------------------------------------------
# nodecap.py   storage-node capacitance of a flop by AC admittance
# ------------------------------------------------------------------------

import argparse
import re
import sys
from pathlib import Path

from . import spice
from .flops import FlopError, locked_corner, ports_of

# Read the susceptance at one frequency: a keeper's conductance falls in
# the real part, while the Miller share of a gate-drain capacitance
# depends on the frequency, so the figure is given with it.
FREQUENCY_HZ = 1e9

# Each latch is read while it is open and driven, so that its operating
# point is the only one: master nodes with CLK high, slave nodes with CLK
# low, and the flop enabled (D high lets hdffor's clock run).
STATES = {
    "hdffg":  {"master": {"CLK": 1, "D": 1, "A": 1}, "slave": {"CLK": 0, "D": 1, "A": 1}},
    "hdffor": {"master": {"CLK": 1, "D": 1},         "slave": {"CLK": 0, "D": 1}},
}
NODES = {"master": ("m", "mb"), "slave": ("s", "sb")}


# ---- deck ------------------------------------------------------------------

def probed(netlist, name, node):
    """The netlist with a unit AC current source into one node of the
    cell. A source at the top level reaches an inner node as xcell.NODE
    but not a port, so the source goes inside the subcircuit."""
    try:
        text = Path(netlist).read_text()
    except OSError as error:
        raise FlopError(f"netlist unreadable: {error}")
    found = re.search(rf"^\.subckt\s+{re.escape(name)}\s.*?^\.ends\b", text,
                      re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not found:
        raise FlopError(f"{netlist}: no .subckt {name}")
    if not re.search(rf"\s{re.escape(node)}(\s|$)", found.group(0), re.IGNORECASE):
        raise FlopError(f"{netlist}: {name} has no node {node}")
    end = found.end() - len(".ends")
    return text[:end] + f"Iprobe 0 {node} DC 0 AC 1\n" + text[end:]


def deck(name, ports, netlist, header, corner, levels, node):
    """The cell at its operating point, with the probed netlist beside."""
    vdd = corner["vdd"]
    lines = [f"{name} capacitance of {node}", ".include probed.spice", header,
             spice.OPTIONS, f"Vdd VDD 0 {vdd}", "Vss VSS 0 0"]
    for pin, level in levels.items():
        lines.append(f"V{pin} {pin} 0 {level * vdd}")
    lines += [f"Xcell {' '.join(ports)} {name}",
              ".control", f"ac lin 1 {FREQUENCY_HZ:g} {FREQUENCY_HZ:g}",
              f"let admittance = 1 / v(xcell.{node})",
              f"let farads = imag(admittance) / (2 * pi * {FREQUENCY_HZ:g})",
              "print farads", "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def capacitance(name, ports, netlist, header, corner, levels, node, folder):
    """Capacitance of one node, in fF."""
    Path(folder).mkdir(parents=True, exist_ok=True)
    (Path(folder) / "probed.spice").write_text(probed(netlist, name, node))
    try:
        output = spice.run(folder, deck(name, ports, netlist, header, corner, levels, node))
    except spice.SpiceError as error:
        raise FlopError(f"{name} {node}: {error}")
    found = re.findall(r"^farads\s*=\s*(\S+)", output, re.MULTILINE)
    if len(found) != 1:
        raise FlopError(f"{name} {node}: ngspice printed no capacitance")
    try:
        value = float(found[0].rstrip(","))
    except ValueError:
        raise FlopError(f"{name} {node}: '{found[0]}' is not a number")
    if value <= 0:
        raise FlopError(f"{name} {node}: capacitance {value} F is not positive")
    return value * 1e15


def storage_nodes(name, netlist, header, corner, folder):
    """m, mb, s and sb of one flop, each with its latch open, in fF."""
    if name not in STATES:
        raise FlopError(f"{name}: no states for its storage nodes")
    ports = ports_of(netlist, name)
    found = {}
    for latch, nodes in NODES.items():
        for node in nodes:
            found[node] = capacitance(name, ports, netlist, header, corner, STATES[name][latch],
                                      node, Path(folder) / name / node)
    return found


# ---- command ---------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m assuredgates.char.nodecap",
                                     description="storage-node capacitance of flops")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--root", default=".")
    parser.add_argument("--corner", default="typ")
    parser.add_argument("--netlist", required=True)
    parser.add_argument("--out", default="build/nodecap")
    args = parser.parse_args(argv)
    try:
        corner = locked_corner(args.root, args.corner)
        header = spice.header(corner)
        for name in args.cells:
            for node, value in storage_nodes(name, args.netlist, header, corner, args.out).items():
                print(f"{name}_{node}_fF = {value:.4g}")
    except (FlopError, spice.SpiceError) as error:
        print(f"nodecap: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
