# ------------------------------------------------------------------------
# compare.py   our gates against the kit's, by the same method
# ------------------------------------------------------------------------
# python3 -m assuredgates.char.compare prints the tables of the cells
# datasheet, Section 8, from build/char after asg char and asg char --kit.

import json
import sys
from pathlib import Path

from liberty.parser import parse_liberty
from liberty.types import EscapedString

from .run import CharError
from .spice import kit_path

PEERS   = {"hai22_1": "sg13g2_a22oi_1", "hnor4_1": "sg13g2_nor4_1"}
CORNERS = {"typ": "sg13g2_stdcell_typ_1p20V_25C", "slow": "sg13g2_stdcell_slow_1p08V_125C"}
KIT_LIB = "libs.ref/sg13g2_stdcell/lib/{}.lib"

# Table point of the comparison: slew and load index, as the Verilog view.
POINT   = (1, 1)


# ---- sources -------------------------------------------------------------

def characterised(folder, cell, corner):
    path = Path(folder) / f"{cell}_{corner}.json"
    try:
        return json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise CharError(f"no characterisation of {cell} at {corner}: {error}")


def text(value):
    return value.value if isinstance(value, EscapedString) else str(value)


def rows(group):
    return [[float(item) for item in text(row).split(",")] for row in group["values"]]


def kit_liberty(corner, cells):
    """The kit Liberty's slowest table of each arc, and its capacitances,
    leakage and energies, in the form of our characterisation."""
    path = kit_path(KIT_LIB.format(CORNERS[corner]))
    library = parse_liberty(path.read_text())
    found = {}
    for group in library.get_groups("cell"):
        name = text(group.args[0])
        if name not in cells:
            continue
        output = next(pin for pin in group.get_groups("pin") if text(pin["direction"]) == "output")
        arcs = {}
        for kind in ("timing", "internal_power"):
            for arc in output.get_groups(kind):
                pin = text(arc["related_pin"])
                entry = arcs.setdefault(pin, {})
                for table in ("cell_rise", "cell_fall", "rise_transition", "fall_transition",
                              "rise_power", "fall_power"):
                    for item in arc.get_groups(table):
                        values = rows(item)
                        old = entry.get(table)
                        # the slowest of the kit's conditional tables, point by point
                        entry[table] = values if old is None else [
                            [max(a, b) for a, b in zip(x, y)] for x, y in zip(old, values)]
        inputs = {text(pin.args[0]): {"rise_capacitance": float(pin["rise_capacitance"]),
                                      "fall_capacitance": float(pin["fall_capacitance"])}
                  for pin in group.get_groups("pin") if text(pin["direction"]) == "input"}
        leakage = [float(item["value"]) for item in group.get_groups("leakage_power")]
        found[name] = {"arcs": [{"pin": pin, **tables} for pin, tables in arcs.items()],
                       "inputs": inputs, "leakage": [{"value": value} for value in leakage]}
    missing = sorted(set(cells) - set(found))
    if missing:
        raise CharError(f"{missing[0]} not in {path}")
    return found


# ---- figures -------------------------------------------------------------

def arc_of(result, pin):
    return next(arc for arc in result["arcs"] if arc["pin"] == pin)


def figures(result, pin):
    """Delay, slew and energy at the point, and the pin's capacitance."""
    arc, (slew, load) = arc_of(result, pin), POINT
    capacitance = result["inputs"][pin]
    return {
        "delay rise":  arc["cell_rise"][slew][load] * 1000,
        "delay fall":  arc["cell_fall"][slew][load] * 1000,
        "slew rise":   arc["rise_transition"][slew][load] * 1000,
        "slew fall":   arc["fall_transition"][slew][load] * 1000,
        "energy":      (arc["rise_power"][slew][load] + arc["fall_power"][slew][load]) * 1000,
        "capacitance": (capacitance["rise_capacitance"] + capacitance["fall_capacitance"]) / 2 * 1000,
    }


def delay_ratios(ours, kit):
    """Worst and mean of our delay over the peer's, every arc and point."""
    ratios = []
    for arc in ours["arcs"]:
        peer = arc_of(kit, arc["pin"])
        for table in ("cell_rise", "cell_fall"):
            for mine, theirs in zip(arc[table], peer[table]):
                ratios += [a / b for a, b in zip(mine, theirs)]
    return max(ratios), sum(ratios) / len(ratios)


def mean_leakage(result):
    return sum(entry["value"] for entry in result["leakage"]) / len(result["leakage"])


# ---- tables --------------------------------------------------------------

def table(title, header, body, widths):
    lines = [f".. list-table:: {title}", "   :header-rows: 1", f"   :widths: {widths}", ""]
    for row in [header] + body:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return "\n".join(lines) + "\n"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = Path(argv[0]) if argv else Path("build/char")
    point = "slew 0.0966 ns, load 0.0234 pF"
    try:
        kit = {corner: kit_liberty(corner, list(PEERS.values())) for corner in CORNERS}
        body, summary, totals = [], [], []
        for cell, peer in PEERS.items():
            for corner in CORNERS:
                ours = characterised(folder, cell, corner)
                theirs = characterised(folder / "kit", peer, corner)
                worst, mean = delay_ratios(ours, theirs)
                summary.append([cell, corner, f"{worst:.3f}", f"{mean:.3f}"])
                totals.append([cell, corner, f"{mean_leakage(ours):.1f}",
                               f"{mean_leakage(theirs):.1f}",
                               f"{mean_leakage(ours) / mean_leakage(theirs):.2f}",
                               f"{mean_leakage(kit[corner][peer]):.1f}"])
                for pin in [arc["pin"] for arc in ours["arcs"]]:
                    mine, peers = figures(ours, pin), figures(theirs, pin)
                    listed = figures(kit[corner][peer], pin)
                    for name in mine:
                        body.append([f"{cell} {pin}", corner, name, f"{mine[name]:.2f}",
                                     f"{peers[name]:.2f}", f"{mine[name] / peers[name]:.3f}",
                                     f"{listed[name]:.2f}"])
    except (CharError, KeyError, StopIteration, ZeroDivisionError) as error:
        print(f"compare: {error!r}", file=sys.stderr)
        return 1

    print(table(f"Table 6. Each arc against its peer at {point} (ps, fF, fJ)",
                ["Arc", "Corner", "Figure", "Ours", "Peer", "Ratio", "Kit Liberty"], body,
                "16 8 14 14 14 14 20"))
    print(table("Table 7. Delay over the peer's, every arc and point",
                ["Cell", "Corner", "Worst", "Mean"], summary, "30 20 25 25"))
    print(table("Table 8. Mean leakage over the input states (pW)",
                ["Cell", "Corner", "Ours", "Peer", "Ratio", "Kit Liberty"], totals,
                "20 12 17 17 17 17"))
    return 0


if __name__ == "__main__":
    sys.exit(main())
