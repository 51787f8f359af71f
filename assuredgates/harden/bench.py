# ------------------------------------------------------------------------
# bench.py   hardening figures of every built cell, for signoff
# ------------------------------------------------------------------------

import argparse
import os
import sys
import tomllib
from pathlib import Path

from .checker import HardenError, check, micrometres, write_report

CONFIG  = "signoff/assuredgates.toml"
RULES   = "hard.yaml"
REPORTS = "build/hard"

MODELS  = {"sg13_lv_nmos": "n", "sg13_lv_pmos": "p"}


# ---- configuration -------------------------------------------------------

def library(config):
    """Cell names and the layout and schematic path patterns of the
    configuration."""
    try:
        with Path(config).open("rb") as file:
            data = tomllib.load(file)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise HardenError(f"can't read {config}: {error}")
    section = data.get("library")
    if not isinstance(section, dict):
        raise HardenError(f"{config} has no [library]")
    cells, layout = section.get("cells"), section.get("layout")
    if not (isinstance(cells, list) and cells and all(isinstance(c, str) and c for c in cells)):
        raise HardenError(f"{config}: [library] cells is not a list of names")
    if not (isinstance(layout, str) and "{cell}" in layout):
        raise HardenError(f"{config}: [library] layout is not a path with {{cell}}")
    schematic = section.get("schematic")
    if not (isinstance(schematic, str) and "{cell}" in schematic):
        raise HardenError(f"{config}: [library] schematic is not a path with {{cell}}")
    return cells, layout, schematic


# ---- extracted netlist ---------------------------------------------------

def extracted_devices(path):
    """Transistors of each subcircuit of the extracted netlist, as sorted
    (n or p, W um, L um); every line must be understood."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise HardenError(f"extracted netlist unreadable: {error}")

    # join continuation lines
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    cells, current = {}, None
    for line_number, line in enumerate(lines, 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt" and len(words) >= 2 and current is None:
            current = words[1]
            cells[current] = []
        elif head == ".ends" and current is not None:
            current = None
        elif current is not None and head[0] in "xm":
            models = [word for word in words if word in MODELS]
            values = dict(word.split("=", 1) for word in words if "=" in word)
            try:
                cells[current].append((MODELS[models[0]], round(micrometres(values["w"]), 4),
                                       round(micrometres(values["l"]), 4)))
            except (IndexError, KeyError, ValueError):
                raise HardenError(f"{path}:{line_number}: device line not understood: {line.strip()}")
        elif current is not None and head[0] in "cr":
            continue
        else:
            raise HardenError(f"{path}:{line_number}: line not understood: {line.strip()}")
    if current is not None:
        raise HardenError(f"{path}: subcircuit {current} has no .ends")
    if not cells:
        raise HardenError(f"{path}: no subcircuit")
    return {name: sorted(devices) for name, devices in cells.items()}


def compare_devices(report, devices):
    """The checker's transistors against the kit extraction's, by W and L."""
    own = sorted((d["kind"], d["w_um"], d["l_um"]) for d in report["devices"])
    if own != devices:
        missing = sorted(set(devices) - set(own)) or sorted(set(own) - set(devices))
        raise HardenError(f"{report['cell']}: the checker finds {len(own)} transistors and the "
                          f"extracted netlist {len(devices)}; first difference {missing[:1]}")


# ---- figures -------------------------------------------------------------

def figure(value):
    """Every digit the checker kept, so a violation under 0.1 nm stays negative."""
    return format(value, ".6g") if isinstance(value, float) else str(value)


def worst(reports):
    """Least margins over the cells, with the cell, and the bent-gate total."""
    tap = min(reports, key=lambda report: report["tap_distance"]["margin_um"])
    spacing = min(reports, key=lambda report: report["np_spacing"]["margin_um"])
    figures = {
        "worst_tap_margin_um": (tap["tap_distance"]["margin_um"], tap["cell"]),
        "worst_np_margin_um":  (spacing["np_spacing"]["margin_um"], spacing["cell"]),
        "bent_gates":          (sum(report["straight_gates"]["count"] for report in reports), None),
    }

    # only the flops have storage pairs
    flops = [report for report in reports if report["storage_spacing"]["pairs"]]
    if flops:
        storage = min(flops, key=lambda report: report["storage_spacing"]["margin_um"])
        figures["worst_storage_margin_um"] = (storage["storage_spacing"]["margin_um"], storage["cell"])
    return figures


# ---- main ----------------------------------------------------------------

def main(argv=None):
    options = argparse.ArgumentParser(prog="assuredgates.harden.bench")
    options.add_argument("config", nargs="?", default=CONFIG)
    options.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"),
                         help="extracted netlist of every cell (default $SIGNOFF_NETLIST)")
    args = options.parse_args(argv)

    try:
        if not args.netlist:
            raise HardenError("no extracted netlist: give --netlist or run under signoff")
        cells, layout, schematic = library(args.config)
        extracted = extracted_devices(args.netlist)
        if sorted(extracted) != sorted(cells):
            raise HardenError(f"the extracted netlist holds {sorted(extracted)}, "
                              f"and [library] names {sorted(cells)}")

        # each cell
        reports = []
        for cell in cells:
            report = check(layout.replace("{cell}", cell), RULES, top=cell,
                           schematic=schematic.replace("{cell}", cell))
            write_report(report, Path(REPORTS) / f"{cell}.json")
            compare_devices(report, extracted[cell])
            if report["tap_distance"]["verdict"] == "undecided":
                raise HardenError(f"{cell}: tap distance undecided")
            reports.append(report)
    except HardenError as error:
        print(f"hardening bench: {error}", file=sys.stderr)
        return 2

    # each cell's figures
    for report in reports:
        cell = report["cell"]
        print(f"tap_margin_um_{cell} = {figure(report['tap_distance']['margin_um'])}")
        print(f"np_margin_um_{cell} = {figure(report['np_spacing']['margin_um'])}")
        print(f"bent_gates_{cell} = {report['straight_gates']['count']}")
        if report["storage_spacing"]["pairs"]:
            print(f"storage_margin_um_{cell} = {figure(report['storage_spacing']['margin_um'])}")

    # library figures of the locked spec rows
    for name, (value, cell) in worst(reports).items():
        print(f"{name} = {figure(value)}")
        if cell:
            print(f"* {name} from {cell}")
    if not any(report["storage_spacing"]["pairs"] for report in reports):
        print("* worst_storage_margin_um not measured: no cell has storage pairs in hard.yaml")
    return 0


if __name__ == "__main__":
    sys.exit(main())
