# ------------------------------------------------------------------------
# stages.py   a flop placed stage by stage, then joined
# ------------------------------------------------------------------------

import math
from dataclasses import dataclass, field
from pathlib import Path

from ortools.sat.python import cp_model

from .. import template as frame
from ..layout import devices, diffusion_lengths
from ..netlist import SUPPLY_NETS, Cell
from ..rules import read_mapping
from ..solve import solve
from .model import (CONFLICT_LIMIT, GRID, Placement, PlaceError, fold, internal_nets, place,
                    row_limits)

STAGE_KEYS = ("stages", "storage_pairs", "routing", "horizontal_metal2")

# Metal1 lanes of a column, each net counted once. hdffg's slave routes
# with three at its split columns, and the 34-device hdffor's, with four
# at S4, does not (review finding V3). Three nets pass over an input
# pin's gate column as well, since the grid offers the pin's access
# points on every Metal1 row of a Metal2 track, and hdffor's clock gate
# routes with ck, ckb and sb over CLK (the cells datasheet, Section 11).
LANES     = 3
PIN_LANES = 3


# ---- stage file ----------------------------------------------------------

@dataclass
class Stage:
    name:      str
    devices:   list
    spare:     int = 0            # columns beyond the longer row, for unsplit gates
    split_gap: int = 0            # nm added between two split columns side by side


def read_stages(path, cell):
    """Stages in order and the storage pairs of cells/CELL.yaml, checked
    against the schematic."""
    path = Path(path)
    data = read_mapping(path, STAGE_KEYS, "stages", PlaceError)

    # stages
    entries = data.get("stages")
    if not isinstance(entries, list) or len(entries) < 2:
        raise PlaceError(f"{path}: stages must list two stages or more")
    known = {device.name for device in cell.devices}
    seen, stages = {}, []
    for entry in entries:
        if not (isinstance(entry, dict) and isinstance(entry.get("name"), str)
                and isinstance(entry.get("devices"), list)
                and set(entry) <= {"name", "devices", "spare_columns", "split_gap_um", "reason"}):
            raise PlaceError(f"{path}: a stage needs a name and a list of devices, and may give "
                             f"spare_columns or split_gap_um with a reason")
        spare = entry.get("spare_columns", 0)
        if not (isinstance(spare, int) and not isinstance(spare, bool) and spare >= 0):
            raise PlaceError(f"{path}: spare_columns of stage {entry['name']} must be a count")
        gap = entry.get("split_gap_um", 0)
        if not (isinstance(gap, (int, float)) and not isinstance(gap, bool) and gap >= 0):
            raise PlaceError(f"{path}: split_gap_um of stage {entry['name']} must be a length")
        if (spare or gap) and not (isinstance(entry.get("reason"), str) and entry["reason"].strip()):
            raise PlaceError(f"{path}: stage {entry['name']} takes spare columns or a split gap "
                             f"and gives no reason")
        for device in entry["devices"]:
            if device not in known:
                raise PlaceError(f"{path}: stage {entry['name']} names {device}, "
                                 f"which is no device of {cell.name}")
            if device in seen:
                raise PlaceError(f"{path}: {device} is named twice, "
                                 f"in stages {seen[device]} and {entry['name']}")
            seen[device] = entry["name"]
        stages.append(Stage(entry["name"], list(entry["devices"]), spare, round(gap * 1000)))
    missing = sorted(known - set(seen))
    if missing:
        raise PlaceError(f"{path}: {missing[0]} is in no stage")

    # storage pairs
    nets = set(cell.nets())
    diffusion = {net for device in cell.devices for net in (device.drain, device.source)}
    pairs = []
    for pair in data.get("storage_pairs") or []:
        if not (isinstance(pair, list) and len(pair) == 2 and all(isinstance(n, str) for n in pair)):
            raise PlaceError(f"{path}: storage pair {pair!r} is not two net names")
        for net in pair:
            if net not in nets:
                raise PlaceError(f"{path}: storage pair names {net}, which is no net of {cell.name}")
            if net not in diffusion or net in SUPPLY_NETS:
                raise PlaceError(f"{path}: storage net {net} has no drain diffusion")
        pairs.append(tuple(pair))

    # routing passes, or one model over the whole cell
    names = [stage.name for stage in stages]
    routing = data.get("routing", names + ["between"])
    if routing == "whole":
        return stages, pairs, routing
    if not (isinstance(routing, list) and sorted(routing) == sorted(names + ["between"])):
        raise PlaceError(f"{path}: routing must be whole or name every stage and between once")
    return stages, pairs, routing


def read_metal2(path):
    """The horizontal Metal2 spans that the stage file offers."""
    from ..route.metal2 import read_spans
    data = read_mapping(path, STAGE_KEYS, "stages", PlaceError)
    return read_spans(data.get("horizontal_metal2"), Path(path).name, PlaceError)


def stage_cell(cell, stage):
    """A stage as a cell of its own, whose ports are every net it shares."""
    devices = [device for device in cell.devices if device.name in stage.devices]
    inside = {net for device in devices for net in (device.drain, device.gate, device.source)}
    outside = {net for device in cell.devices if device.name not in stage.devices
               for net in (device.drain, device.gate, device.source)}
    ports = sorted((inside & outside) | (inside & set(cell.ports)))
    return Cell(f"{cell.name}.{stage.name}", ports, devices)


def input_pins(cell):
    """The cell's pins that only drive gates, each of which needs access points."""
    diffusion = {net for device in cell.devices for net in (device.drain, device.source)}
    return sorted(set(cell.ports) - diffusion - set(SUPPLY_NETS))


def stage_nets(cell, stage):
    """Every net on a terminal of the stage's devices."""
    return {net for device in cell.devices if device.name in stage.devices
            for net in (device.drain, device.gate, device.source)}


def passing(cell, stages, index):
    """Nets of an earlier and a later stage that pass over this one."""
    earlier = set().union(*(stage_nets(cell, stage) for stage in stages[:index]))
    later = set().union(*(stage_nets(cell, stage) for stage in stages[index + 1:]))
    return sorted((earlier & later) - stage_nets(cell, stages[index]) - set(SUPPLY_NETS))


def port_sides(cell, stages, index):
    """Edges where each net of a stage leaves it: left to an earlier stage,
    right to a later one. An output pin of the first or last stage goes to
    the cell's edge: its drains join in Metal1 across the channel, a wall
    that no other net can cross (review finding T2). An input pin of one
    stage alone has no side."""
    here = stage_nets(cell, stages[index]) - set(SUPPLY_NETS)
    earlier = set().union(*(stage_nets(cell, stage) for stage in stages[:index]))
    later = set().union(*(stage_nets(cell, stage) for stage in stages[index + 1:]))
    sides = {}
    for net in sorted(here):
        if net in earlier:
            sides.setdefault(net, set()).add("left")
        if net in later:
            sides.setdefault(net, set()).add("right")
    outputs = {net for device in cell.devices if device.name in stages[index].devices
               for net in (device.drain, device.source)} & set(cell.ports)
    for net in sorted(outputs - set(SUPPLY_NETS)):
        if index == len(stages) - 1:
            sides.setdefault(net, set()).add("right")
        elif index == 0:
            sides.setdefault(net, set()).add("left")
    return sides


# ---- rows of the cell ----------------------------------------------------

def cell_rows(cell, tech, rules):
    """NMOS bottom and PMOS top edges from the cell's widest fingers, as
    the gate model's objective sets them: least row gap, then the NMOS
    inner edge lowest (review finding T1)."""
    fingers = fold(cell, tech, rules)
    wide_n = max(f.width for f in fingers if f.kind == "n")
    wide_p = max(f.width for f in fingers if f.kind == "p")
    limits = row_limits(tech, rules)
    best = None
    for n_bottom in range(limits["n_bottom_min"], limits["n_top_max"] - wide_n + 1, GRID):
        n_top = n_bottom + wide_n
        if n_top > frame.TAP_INSET + rules.tap_distance:
            break
        for p_top in range(limits["p_top_max"], wide_p - 1, -GRID):
            p_bottom = p_top - wide_p
            if p_bottom < frame.HEIGHT - frame.TAP_INSET - rules.tap_distance:
                break
            gap = p_bottom - n_top
            if gap < rules.np_spacing:
                break
            key = (gap, n_top)
            if best is None or key < best[0]:
                best = (key, n_bottom, p_top)
    if best is None:
        raise PlaceError(f"{cell.name}: no row edges hold np_spacing and tap_distance "
                         f"for NMOS {wide_n} nm and PMOS {wide_p} nm")
    return best[1], best[2]


# ---- one stage, either way round -----------------------------------------

@dataclass
class Oriented:
    stage:    str
    flipped:  bool
    columns:  list               # {"x", "p", "n"}, x from the first gate's left edge
    merged:   dict
    contacted: dict
    span:     int                # last gate's left edge
    regions:  list               # (kind, net, x0, x1) from the first gate's left edge
    widest:   dict               # kind -> widest finger


def orient(name, placement, regions, tech, flipped):
    first = placement.columns[0]["x"]
    span = placement.columns[-1]["x"] - first
    gate = tech.gate_length
    if not flipped:
        columns = [dict(column, x=column["x"] - first) for column in placement.columns]
        shifted = [(kind, net, x0 - first, x1 - first) for kind, net, x0, x1, _ in regions]
        return Oriented(name, False, columns, placement.merged, placement.contacted, span, shifted,
                        widest(placement))

    # Mirror: the last gate comes first, and every finger turns round.
    columns = []
    for column in reversed(placement.columns):
        mirrored = {"x": span - (column["x"] - first), "p": None, "n": None}
        for kind in ("p", "n"):
            if column[kind] is not None:
                mirrored[kind] = {"finger": column[kind]["finger"], "flip": not column[kind]["flip"]}
        columns.append(mirrored)
    mirrored_regions = [(kind, net, span + gate - (x1 - first), span + gate - (x0 - first))
                        for kind, net, x0, x1, _ in regions]
    return Oriented(name, True, columns,
                    {kind: list(reversed(flags)) for kind, flags in placement.merged.items()},
                    {kind: list(reversed(flags)) for kind, flags in placement.contacted.items()},
                    span, mirrored_regions, widest(placement))


def widest(placement):
    result = {}
    for finger in placement.fingers.values():
        result[finger.kind] = max(result.get(finger.kind, 0), finger.width)
    return result


def edge(oriented, fingers, kind, right):
    """Index, x and facing net of the outermost column of a row at one side."""
    order = range(len(oriented.columns) - 1, -1, -1) if right else range(len(oriented.columns))
    for index in order:
        entry = oriented.columns[index][kind]
        if entry is not None:
            finger = fingers[entry["finger"]]
            left, right_net = (finger.drain, finger.source) if entry["flip"] else (finger.source, finger.drain)
            return index, oriented.columns[index]["x"], right_net if right else left
    return None


# ---- joining the stages --------------------------------------------------

def least_gap(first_kind, second_kind, rows, first_widest, second_widest, spacing):
    """Least horizontal gap between two storage diffusions that keeps them
    spacing apart, with the rows fixed; None when the rows alone do."""
    if first_kind == second_kind:
        return spacing
    n_widest = first_widest if first_kind == "n" else second_widest
    p_widest = second_widest if first_kind == "n" else first_widest
    rise = (rows[1] - p_widest) - (rows[0] + n_widest)
    if rise >= spacing:
        return None
    return math.ceil(math.sqrt(spacing * spacing - rise * rise) / GRID) * GRID


def fixed_storage(oriented, pairs, rows, spacing):
    """Pairs held within one stage, which no join can move apart."""
    for first, second in pairs:
        for kind_a, net_a, a0, a1 in oriented.regions:
            for kind_b, net_b, b0, b1 in oriented.regions:
                if (net_a, net_b) != (first, second):
                    continue
                need = least_gap(kind_a, kind_b, rows, oriented.widest[kind_a],
                                 oriented.widest[kind_b], spacing)
                if need is not None and max(b0 - a1, a0 - b1) < need:
                    raise PlaceError(f"stage {oriented.stage}: storage nets {first} and {second} "
                                     f"lie closer than storage_spacing_um within the stage")


def join(options, fingers, tech, rows, pairs, spacing, conflict_limit=CONFLICT_LIMIT,
         turnable=None):
    """Flips of the stages in their fixed order, and the diffusion shared at
    their boundaries: the narrowest cell, with storage pairs apart.
    turnable, one flag a stage, leaves out the flips of the others."""
    contacted, uncontacted, broken, contact_end = diffusion_lengths(tech)
    gate, unit = tech.gate_length, GRID
    count = len(options)
    model = cp_model.CpModel()
    limit = sum(option[0].span + gate + broken for option in options) // unit + 100

    positions = [model.NewIntVar(0, limit, f"x_{option[0].stage}") for option in options]
    flips = [model.NewBoolVar(f"flip_{option[0].stage}") for option in options]

    def orientation(index, flipped):
        return flips[index] if flipped else flips[index].Not()

    def both(first, a, second, b):
        literal = model.NewBoolVar(f"o_{first}{a}_{second}{b}")
        model.AddBoolAnd([orientation(first, a), orientation(second, b)]).OnlyEnforceIf(literal)
        model.AddBoolOr([orientation(first, a).Not(), orientation(second, b).Not(), literal])
        return literal

    # boundaries: poly spacing, and per row shared or broken diffusion
    merges = {}
    for index in range(count - 1):
        model.Add(positions[index + 1] - positions[index]
                  >= (options[index][0].span + gate + uncontacted) // unit)
        for kind in ("n", "p"):
            merge = model.NewBoolVar(f"merge_{index}_{kind}")
            merges[index, kind] = merge
            for a in (0, 1):
                for b in (0, 1):
                    literal = both(index, a, index + 1, b)
                    left = edge(options[index][a], fingers, kind, right=True)
                    right = edge(options[index + 1][b], fingers, kind, right=False)
                    if left is None or right is None:
                        model.AddImplication(literal, merge.Not())
                        continue
                    shareable = (left[0] == len(options[index][a].columns) - 1 and right[0] == 0
                                 and left[2] == right[2])
                    if not shareable:
                        model.AddImplication(literal, merge.Not())
                    model.Add(positions[index + 1] + right[1] // unit - positions[index] - left[1] // unit
                              >= (gate + broken) // unit - ((broken - contacted) // unit) * merge
                              ).OnlyEnforceIf(literal)

    # storage pairs between stages
    for first in range(count):
        for second in range(first + 1, count):
            for a in (0, 1):
                for b in (0, 1):
                    literal = None
                    one, other = options[first][a], options[second][b]
                    for net_a, net_b in pairs:
                        for kind_a, name_a, a0, a1 in one.regions:
                            for kind_b, name_b, b0, b1 in other.regions:
                                if {name_a, name_b} != {net_a, net_b}:
                                    continue
                                need = least_gap(kind_a, kind_b, rows, one.widest[kind_a],
                                                 other.widest[kind_b], spacing)
                                if need is None:
                                    continue
                                if literal is None:
                                    literal = both(first, a, second, b)
                                model.Add(positions[second] + b0 // unit - positions[first] - a1 // unit
                                          >= need // unit).OnlyEnforceIf(literal)

    # cell edges and width in sites
    model.Add(positions[0] >= (frame.SIDE_ACTIV + contact_end) // unit)
    sites = model.NewIntVar(1, limit * unit // frame.SITE + 2, "sites")
    model.Add(sites * (frame.SITE // unit) >= positions[-1] + options[-1][0].span // unit
              + (gate + contact_end + frame.SIDE_ACTIV) // unit)

    # A stage whose ports face its neighbours keeps its own model's side.
    for index, flippable in enumerate(turnable or [True] * count):
        if not flippable:
            model.Add(flips[index] == 0)

    # Narrowest first, then every stage as far left as it goes, which
    # makes the result one placement of many equal ones.
    model.Minimize(sites * (limit * count + 1) + sum(positions))
    solver, status, stats = solve(model, conflict_limit)
    if status == cp_model.INFEASIBLE:
        raise PlaceError("join: no flips and boundaries hold storage_spacing_um")
    if status != cp_model.OPTIMAL:
        raise PlaceError(f"join: not proved optimal within {conflict_limit} conflicts "
                         f"(status {solver.StatusName(status)})")
    chosen = [bool(solver.Value(flip)) for flip in flips]
    shared = {key: bool(solver.Value(value)) for key, value in merges.items()}
    return ([solver.Value(position) * unit for position in positions], chosen, shared,
            solver.Value(sites), stats)


# ---- the flop ------------------------------------------------------------

def place_stages(cell, tech, rules, stage_file, conflict_limit=CONFLICT_LIMIT):
    """Each stage proved optimal at the cell's row edges, then joined."""
    stages, pairs, routing = read_stages(stage_file, cell)
    rows = cell_rows(cell, tech, rules)
    spans = read_metal2(stage_file)

    # each stage alone
    options, fingers, stats = [], {}, {"rows_nm": list(rows), "stages": {}}
    on_metal2 = {}
    for index, stage in enumerate(stages):
        # A passing net that the file offers horizontal Metal2 takes no
        # Metal1 lane; the join must then find its span over the stage.
        over = passing(cell, stages, index)
        on_metal2[stage.name] = [net for net in over if offered(spans, cell, net)]
        over = [net for net in over if net not in on_metal2[stage.name]]
        if len(over) >= LANES:
            raise PlaceError(f"stage {stage.name}: {', '.join(over)} pass over it, "
                             f"and only {LANES} Metal1 lanes cross a strap")

        # Nets passing over the stage take lanes at a pin's column too: a
        # cap under zero leaves no placement for a stage with a pin's gate.
        placement = place(stage_cell(cell, stage), tech, rules, conflict_limit, rows=rows, split=True,
                          sides=port_sides(cell, stages, index), lanes=LANES - len(over),
                          pins=input_pins(cell), pin_lanes=PIN_LANES - len(over), spare=stage.spare,
                          split_gap=stage.split_gap)
        placement.stats.pop("signature", None)
        stats["stages"][stage.name] = dict(placement.stats, sites=placement.sites)
        regions = devices(placement, tech).regions
        pair = (orient(stage.name, placement, regions, tech, False),
                orient(stage.name, placement, regions, tech, True))
        fixed_storage(pair[0], pairs, rows, rules.storage_spacing)
        options.append(pair)
        fingers.update(placement.fingers)

    # flips and boundaries; a flip would turn sided ports away
    turnable = [all(side in (set(), {"left", "right"}) for side in
                    port_sides(cell, stages, index).values()) for index in range(len(stages))]
    positions, flips, shared, sites, stats["join"] = join(
        options, fingers, tech, rows, pairs, rules.storage_spacing, conflict_limit, turnable)

    # one placement of the whole cell
    columns, merged, contacted = [], {"n": [], "p": []}, {"n": [], "p": []}
    stats["stage_columns"] = {}
    for index, (position, flipped) in enumerate(zip(positions, flips)):
        chosen = options[index][flipped]
        stats["stage_columns"][stages[index].name] = [len(columns), len(columns) + len(chosen.columns) - 1]
        columns += [dict(column, x=position + column["x"]) for column in chosen.columns]
        for kind in ("n", "p"):
            merged[kind] += chosen.merged[kind]
            contacted[kind] += chosen.contacted[kind]
            if index < len(positions) - 1:
                merged[kind].append(shared[index, kind])
                contacted[kind].append(True)
    stats["order"] = [stage.name for stage in stages]
    stats["routing"] = routing
    stats["flipped"] = [stage.name for stage, flipped in zip(stages, flips) if flipped]
    stats["metal2_over"] = {name: nets for name, nets in on_metal2.items() if nets}
    placement = Placement(cell.name, sites * frame.SITE, sites, rows[0], rows[1], columns,
                          merged, contacted, fingers, stats)

    # spans over every stage that a Metal2 net passes
    for name, nets in on_metal2.items():
        first, last = stats["stage_columns"][name]
        low = placement.columns[first]["x"]
        high = placement.columns[last]["x"] + tech.gate_length
        for net in nets:
            if not covered(spans, cell, net, low, high):
                raise PlaceError(f"stage {name}: {net} passes over it on horizontal Metal2, but no "
                                 f"span of {Path(stage_file).name} offers it over the stage's whole "
                                 f"gate range, x {low / 1000:.3f} to {high / 1000:.3f} um")
    return placement


def offered(spans, cell, net):
    """Whether a span offers the net horizontal Metal2: an inner net that
    the span names, or any inner net where it names none."""
    if net in cell.ports or net in SUPPLY_NETS:
        return False
    return any(not span.nets or net in span.nets for span in spans)


def covered(spans, cell, net, low, high):
    """Whether the spans that offer the net reach from low to high (nm)
    without a gap, on any of their rows."""
    reach = low
    for span in sorted(spans, key=lambda span: span.start):
        if not offered([span], cell, net):
            continue
        if span.start <= reach:
            reach = max(reach, span.end)
    return reach >= high


def lane_counts(placement, sides, cell):
    """Nets that take a Metal1 lane in each column, as the placement model
    counts them: a net over the column, and each gate net of a split
    column. cell is the whole cell, or a stage as a cell of its own."""
    slots, gates = {}, []
    for k, column in enumerate(placement.columns):
        here = set()
        for kind in ("n", "p"):
            if column[kind] is None:
                continue
            finger = placement.fingers[column[kind]["finger"]]
            here.add(finger.gate)
            for net in (finger.drain, finger.gate, finger.source):
                slots.setdefault(net, set()).add(k)
        gates.append(here)

    # series nodes join in diffusion and take no lane
    counted = set(slots) - set(SUPPLY_NETS) - internal_nets(cell, placement.fingers.values())
    count = len(placement.columns)
    result = []
    for k in range(count):
        nets = set()
        for net in counted:
            low = -1 if "left" in sides.get(net, ()) else min(slots[net])
            high = count if "right" in sides.get(net, ()) else max(slots[net])
            if low < k < high:
                nets.add(net)
        if len(gates[k]) == 2:
            nets |= gates[k]
        result.append(sorted(nets))
    return result


def windows(placement, tech):
    """x range of each stage for its routing pass: to the middle of the
    gap to either neighbour, and to the cell's edge at the ends (nm)."""
    spans = list(placement.stats["stage_columns"].items())
    result = {}
    for index, (name, (first, last)) in enumerate(spans):
        low, high = 0, placement.width
        if index:
            previous_last = spans[index - 1][1][1]
            low = (placement.columns[previous_last]["x"] + tech.gate_length
                   + placement.columns[first]["x"]) // 2
        if index < len(spans) - 1:
            following = spans[index + 1][1][0]
            high = (placement.columns[last]["x"] + tech.gate_length
                    + placement.columns[following]["x"]) // 2
        result[name] = (low, high)
    return result
