# ------------------------------------------------------------------------
# model.py   transistor placement as a CP-SAT integer program
# ------------------------------------------------------------------------

import math
from dataclasses import dataclass, field

from ortools.sat.python import cp_model

from .. import template as frame
from ..layout import diffusion_lengths
from ..solve import solve
from ..netlist import SUPPLY_NETS


class PlaceError(Exception):
    pass


# ---- solver limits -------------------------------------------------------
# Limits are conflict counts, never seconds, so a run is repeatable.

CONFLICT_LIMIT  = 2_000_000
GRID            = 5            # nm, the kit's drawing grid


@dataclass
class Finger:
    name:   str
    device: str
    kind:   str
    drain:  str
    gate:   str
    source: str
    width:  int


@dataclass
class Placement:
    cell:        str
    width:       int                 # nm
    sites:       int
    nmos_bottom: int                 # nm, outer edge of the NMOS row
    pmos_top:    int                 # nm, outer edge of the PMOS row
    columns:     list                # per slot: {"x", "p", "n"}
    merged:      dict                # row -> list of per-boundary flags
    contacted:   dict                # row -> list of per-boundary flags
    fingers:     dict                # finger name -> Finger
    stats:       dict = field(default_factory=dict)


def row_limits(tech, rules):
    """Outer-edge bounds of each row from the tap rule, pSD, NWell and
    straight gates."""
    straight = tech.poly_endcap + tech.poly_to_activ

    # NMOS: tap and its pSD below, the PMOS pSD and the NWell above
    nmos_bottom_min = max(frame.TAP_INSET + straight,
                          frame.PSD_BOTTOM[1] + tech.psd_ngate)
    nmos_top_max    = min(frame.PSD_UPPER[0] - tech.psd_ngate,
                          frame.NWELL_Y[0] - tech.nwell_nactiv,
                          frame.TAP_INSET + rules.tap_distance)

    # PMOS: pSD and the n-tap above, the tap rule below
    pmos_top_max    = min(frame.HEIGHT - frame.TAP_INSET - straight,
                          frame.PSD_UPPER[1] - tech.psd_pgate)
    pmos_bottom_min = frame.HEIGHT - frame.TAP_INSET - rules.tap_distance

    return {
        "n_bottom_min": nmos_bottom_min,
        "n_top_max":    nmos_top_max,
        "p_top_max":    pmos_top_max,
        "p_bottom_min": pmos_bottom_min,
    }


# ---- fingers -------------------------------------------------------------

def fold(cell, tech, rules):
    limits = row_limits(tech, rules)
    widest = {
        "n": limits["n_top_max"] - limits["n_bottom_min"],
        "p": limits["p_top_max"] - limits["p_bottom_min"],
    }
    fingers = []
    for device in cell.devices:
        count = math.ceil(device.width / widest[device.kind])
        width = device.width // count
        if width * count != device.width or width % GRID:
            raise PlaceError(f"{cell.name}: {device.name} w={device.width} nm can't fold "
                             f"into {count} fingers on the {GRID} nm grid")
        if width < 150:
            raise PlaceError(f"{cell.name}: {device.name} finger narrower than Act.a")
        for index in range(count):
            name = device.name if count == 1 else f"{device.name}.f{index + 1}"
            fingers.append(Finger(name, device.name, device.kind, device.drain,
                                  device.gate, device.source, width))
    return fingers


def internal_nets(cell, fingers):
    """Nets with two diffusion terminals and nothing else: shared, they need no contact."""
    diffusion, gates = {}, set()
    for finger in fingers:
        for net in (finger.drain, finger.source):
            diffusion[net] = diffusion.get(net, 0) + 1
        gates.add(finger.gate)
    return {net for net, count in diffusion.items()
            if count == 2 and net not in gates and net not in cell.ports
            and net not in SUPPLY_NETS}


def column_count(fingers):
    by_gate = {}
    for finger in fingers:
        by_gate.setdefault(finger.gate, {"p": 0, "n": 0})[finger.kind] += 1
    pairs = sum(min(c["p"], c["n"]) for c in by_gate.values())
    return len(fingers) - pairs


# ---- hints ---------------------------------------------------------------

def chain_order(fingers):
    """A greedy Euler-like chain: next finger shares the last diffusion net."""
    order, left = [], list(fingers)
    while left:
        current = left.pop(0)
        order.append(current)
        tail = current.drain
        while True:
            following = next((f for f in left if tail in (f.drain, f.source)), None)
            if following is None:
                break
            left.remove(following)
            order.append(following)
            tail = following.source if following.drain == tail else following.drain
    return order


# ---- model ---------------------------------------------------------------

def place(cell, tech, rules, conflict_limit=CONFLICT_LIMIT, min_sites=1, excluded=(), rows=None,
          split=False, sides=None, lanes=None, pins=(), pin_lanes=None, spare=0, split_gap=0):
    """The narrowest placement, proved optimal. rows, if given, fixes the
    NMOS bottom and PMOS top edges (nm), as a staged flop passes them.
    split lets a column hold two gate nets, cut in the channel, and then
    every series node must lie in one piece of diffusion. sides names the
    edges, "left" or "right", where a stage's port nets leave it, lanes
    caps the nets that take a lane in each column, and pin_lanes the nets
    that pass over the gate column of one of the cell's input pins. spare
    adds that many columns, each holding at least one device, and
    split_gap (nm) holds two split columns side by side further apart."""
    sides = sides or {}
    fingers = fold(cell, tech, rules)
    fixed_rows = rows
    rows = {"p": [f for f in fingers if f.kind == "p"],
            "n": [f for f in fingers if f.kind == "n"]}
    if not rows["p"] or not rows["n"]:
        raise PlaceError(f"{cell.name}: a cell needs both PMOS and NMOS devices")
    internal = internal_nets(cell, fingers)
    contacted, uncontacted, broken, contact_end = diffusion_lengths(tech)
    limits = row_limits(tech, rules)
    gate = tech.gate_length
    # With split columns any NMOS may stand over any PMOS, so the longer
    # row sets the column count.
    slots = max(len(rows["n"]), len(rows["p"])) if split else column_count(fingers)
    slots += spare
    unit = GRID

    model = cp_model.CpModel()
    max_x = (slots * (gate + broken) + 2 * contact_end) // unit + 10

    # slot positions, gate left edges in grid units
    xs = [model.NewIntVar(0, max_x, f"x{k}") for k in range(slots)]
    for k in range(slots - 1):
        model.Add(xs[k + 1] - xs[k] >= (gate + uncontacted) // unit)

    # assignment and flips
    assign, flip, normal, flipped = {}, {}, {}, {}
    for finger in fingers:
        flip[finger.name] = model.NewBoolVar(f"flip_{finger.name}")
        for k in range(slots):
            a = model.NewBoolVar(f"a_{finger.name}_{k}")
            assign[finger.name, k] = a
            af = model.NewBoolVar(f"af_{finger.name}_{k}")
            an = model.NewBoolVar(f"an_{finger.name}_{k}")
            model.Add(af + an == a)
            model.AddImplication(af, flip[finger.name])
            model.AddImplication(an, flip[finger.name].Not())
            # a and flip imply af; a and not flip imply an
            model.AddBoolOr([a.Not(), flip[finger.name].Not(), af])
            model.AddBoolOr([a.Not(), flip[finger.name], an])
            flipped[finger.name, k] = af
            normal[finger.name, k] = an
        model.AddExactlyOne(assign[finger.name, k] for k in range(slots))

    # one device a row and slot, and straight gates shared only by one net
    occupied = {}
    for kind, members in rows.items():
        for k in range(slots):
            occupied[kind, k] = model.NewBoolVar(f"occ_{kind}_{k}")
            model.Add(sum(assign[f.name, k] for f in members) == occupied[kind, k])
    for k in range(slots):
        model.AddBoolOr([occupied["p", k], occupied["n", k]])
        for p in rows["p"]:
            for n in rows["n"]:
                if p.gate != n.gate and not split:
                    model.AddBoolOr([assign[p.name, k].Not(), assign[n.name, k].Not()])

    # facing nets
    def side_net(members, k, net, right):
        terms = []
        for f in members:
            if right:
                if f.drain == net:
                    terms.append(normal[f.name, k])
                if f.source == net:
                    terms.append(flipped[f.name, k])
            else:
                if f.source == net:
                    terms.append(normal[f.name, k])
                if f.drain == net:
                    terms.append(flipped[f.name, k])
        return sum(terms)

    merged, merged_internal, joined = {}, {}, {}
    for kind, members in rows.items():
        nets = sorted({n for f in members for n in (f.drain, f.source)})
        for k in range(slots - 1):
            m = model.NewBoolVar(f"m_{kind}_{k}")
            mi = model.NewBoolVar(f"mi_{kind}_{k}")
            merged[kind, k], merged_internal[kind, k] = m, mi
            model.AddImplication(m, occupied[kind, k])
            model.AddImplication(m, occupied[kind, k + 1])
            internal_right = []
            for net in nets:
                right = side_net(members, k, net, True)
                left = side_net(members, k + 1, net, False)
                model.Add(m + right - left <= 1)
                if net in internal:
                    internal_right.append(right)
            model.AddImplication(mi, m)
            for net in nets:
                if split and net in internal:
                    shared = model.NewBoolVar(f"s_{kind}_{k}_{net}")
                    model.Add(shared <= m)
                    model.Add(shared <= side_net(members, k, net, True))
                    joined.setdefault((kind, net), []).append(shared)
            if internal_right:
                model.Add(mi <= sum(internal_right))
                model.Add(mi >= m + sum(internal_right) - 1)
            else:
                model.Add(mi == 0)

            # gate pitch by the diffusion between
            both = model.NewBoolVar(f"both_{kind}_{k}")
            model.AddBoolAnd([occupied[kind, k], occupied[kind, k + 1]]).OnlyEnforceIf(both)
            model.AddBoolOr([occupied[kind, k].Not(), occupied[kind, k + 1].Not(), both])
            model.Add(xs[k + 1] - xs[k] >= (gate + broken) // unit
                      - ((broken - contacted) // unit) * m
                      - ((contacted - uncontacted) // unit) * mi).OnlyEnforceIf(both)

        # a row broken by one empty column
        for k in range(slots - 2):
            gap = model.NewBoolVar(f"hole_{kind}_{k}")
            model.AddBoolAnd([occupied[kind, k], occupied[kind, k + 1].Not(),
                              occupied[kind, k + 2]]).OnlyEnforceIf(gap)
            model.AddBoolOr([occupied[kind, k].Not(), occupied[kind, k + 1],
                             occupied[kind, k + 2].Not(), gap])
            model.Add(xs[k + 2] - xs[k] >= (gate + broken) // unit).OnlyEnforceIf(gap)

    # With split columns, every series node joins in one piece.
    if split:
        for kind, members in rows.items():
            for net in sorted({n for f in members for n in (f.drain, f.source)} & internal):
                model.Add(sum(joined.get((kind, net), [])) >= 1)

    # cell edges
    model.Add(xs[0] >= (frame.SIDE_ACTIV + contact_end) // unit)
    sites = model.NewIntVar(min_sites, max(min_sites, max_x * unit // frame.SITE + 2), "sites")
    model.Add(sites * (frame.SITE // unit) >= xs[-1] + (gate + contact_end + frame.SIDE_ACTIV) // unit)

    # ---- rows in y -------------------------------------------------------
    wide_n = max(f.width for f in rows["n"])
    wide_p = max(f.width for f in rows["p"])
    n_bottom = model.NewIntVar(limits["n_bottom_min"] // unit, frame.HEIGHT // unit, "n_bottom")
    p_top = model.NewIntVar(0, limits["p_top_max"] // unit, "p_top")
    model.Add(n_bottom + wide_n // unit <= limits["n_top_max"] // unit)
    if fixed_rows is not None:
        model.Add(n_bottom == fixed_rows[0] // unit)
        model.Add(p_top == fixed_rows[1] // unit)

    # hardening: n-p spacing
    model.Add((p_top - wide_p // unit) - (n_bottom + wide_n // unit) >= rules.np_spacing // unit)

    # hardening: drain-to-tap distance of the inner edges
    model.Add(n_bottom + wide_n // unit <= (frame.TAP_INSET + rules.tap_distance) // unit)
    model.Add(p_top - wide_p // unit >= (frame.HEIGHT - frame.TAP_INSET - rules.tap_distance) // unit)

    # ---- objective -------------------------------------------------------
    spans = []
    signal = sorted({n for f in fingers for n in (f.drain, f.gate, f.source)} - set(SUPPLY_NETS))
    for net in signal:
        low = model.NewIntVar(0, max_x, f"lo_{net}")
        high = model.NewIntVar(0, max_x, f"hi_{net}")
        for f in fingers:
            if net in (f.drain, f.gate, f.source):
                for k in range(slots):
                    model.Add(low <= xs[k]).OnlyEnforceIf(assign[f.name, k])
                    model.Add(high >= xs[k]).OnlyEnforceIf(assign[f.name, k])
        # A port that leaves the stage spans to that edge.
        if "left" in sides.get(net, ()):
            model.Add(low <= xs[0])
        if "right" in sides.get(net, ()):
            model.Add(high >= xs[-1])
        spans.append(high - low)

    # ---- lanes -------------------------------------------------------------
    # Each net takes one Metal1 lane in each column that it passes over, a
    # port's edge counting as a slot beyond the row. At a split column the
    # gate net of each row takes one as well, since both heads stand in the
    # channel (the architecture, Section 4.1, review finding V3).
    if lanes is not None:
        counted = sorted(set(signal) - internal)
        crossing = {}
        for net in counted:
            low = model.NewIntVar(-1, slots, f"lo_slot_{net}")
            high = model.NewIntVar(-1, slots, f"hi_slot_{net}")
            for f in fingers:
                if net in (f.drain, f.gate, f.source):
                    for k in range(slots):
                        model.Add(low <= k).OnlyEnforceIf(assign[f.name, k])
                        model.Add(high >= k).OnlyEnforceIf(assign[f.name, k])
            if "left" in sides.get(net, ()):
                model.Add(low == -1)
            if "right" in sides.get(net, ()):
                model.Add(high == slots)
            # boundary b lies right of slot b; -1 is the left edge
            for b in range(-1, slots):
                before = model.NewBoolVar(f"before_{net}_{b}")
                after = model.NewBoolVar(f"after_{net}_{b}")
                model.Add(low <= b).OnlyEnforceIf(before)
                model.Add(low > b).OnlyEnforceIf(before.Not())
                model.Add(high >= b + 1).OnlyEnforceIf(after)
                model.Add(high < b + 1).OnlyEnforceIf(after.Not())
                crosses = model.NewBoolVar(f"cross_{net}_{b}")
                model.AddBoolAnd([before, after]).OnlyEnforceIf(crosses)
                model.AddBoolOr([before.Not(), after.Not(), crosses])
                crossing.setdefault(b, {})[net] = crosses

        # nets over each column
        passing = {}
        for k in range(slots):
            for net in counted:
                over = model.NewBoolVar(f"over_{net}_{k}")
                model.AddBoolAnd([crossing[k - 1][net], crossing[k][net]]).OnlyEnforceIf(over)
                model.AddBoolOr([crossing[k - 1][net].Not(), crossing[k][net].Not(), over])
                passing[net, k] = over

        # gate nets of each column, and the columns cut in two
        gate_nets = sorted({f.gate for f in fingers} & set(counted))
        gated = {}
        for k in range(slots):
            for net in gate_nets:
                here = model.NewBoolVar(f"gate_{net}_{k}")
                members = [assign[f.name, k] for f in fingers if f.gate == net]
                model.AddBoolOr(members).OnlyEnforceIf(here)
                model.AddBoolAnd([m.Not() for m in members]).OnlyEnforceIf(here.Not())
                gated[net, k] = here
        cuts = []
        for k in range(slots):
            cut = model.NewBoolVar(f"cut_{k}")
            cuts.append(cut)
            distinct = sum(gated[net, k] for net in gate_nets)
            model.Add(distinct == 2).OnlyEnforceIf(cut)
            model.Add(distinct <= 1).OnlyEnforceIf(cut.Not())
            taken = []
            for net in counted:
                if net not in gate_nets:
                    taken.append(passing[net, k])
                    continue
                head = model.NewBoolVar(f"head_{net}_{k}")
                model.AddBoolAnd([gated[net, k], cut]).OnlyEnforceIf(head)
                model.AddBoolOr([gated[net, k].Not(), cut.Not(), head])
                lane = model.NewBoolVar(f"lane_{net}_{k}")
                model.AddBoolOr([passing[net, k], head]).OnlyEnforceIf(lane)
                model.AddImplication(passing[net, k], lane)
                model.AddImplication(head, lane)
                taken.append(lane)
            model.Add(sum(taken) <= lanes)

        # Two split columns side by side stand split_gap further apart,
        # where their crossed heads leave the channel no room.
        if split_gap:
            for k in range(slots - 1):
                model.Add(xs[k + 1] - xs[k] >= (gate + contacted + split_gap) // unit
                          ).OnlyEnforceIf([cuts[k], cuts[k + 1]])

        # An input pin's two access points on one Metal2 track fill the
        # middle of the channel at its gate column.
        for pin in sorted(set(pins) & set(counted)):
            for k in range(slots):
                over = [passing[net, k] for net in counted if net != pin]
                model.Add(sum(over) <= pin_lanes).OnlyEnforceIf(gated[pin, k])

    gap = (p_top - wide_p // unit) - (n_bottom + wide_n // unit)
    inner_n = n_bottom + wide_n // unit
    # Weights make the order strict: width, row gap, net spans, then the
    # NMOS inner edge toward its tap, which fixes the vertical position.
    w_tie = 1
    w_span = 2 * frame.HEIGHT // unit
    w_gap = w_span * (len(signal) * max_x + 1)
    w_width = w_gap * (frame.HEIGHT // unit + 1)
    model.Minimize(w_width * sites + w_gap * gap + w_span * sum(spans) + w_tie * inner_n)

    # placements whose routing failed: each as its slots and flips
    for previous in excluded:
        literals = []
        for name, slot, is_flipped in previous:
            literals.append(assign[name, slot].Not())
            literals.append(flip[name].Not() if is_flipped else flip[name])
        model.AddBoolOr(literals)

    # hints from a chain order
    for kind, members in rows.items():
        for k, f in enumerate(chain_order(members)[:slots]):
            model.AddHint(assign[f.name, k], 1)

    # ---- solve -----------------------------------------------------------
    solver, status, stats = solve(model, conflict_limit)
    if status == cp_model.INFEASIBLE:
        lanes_text = "" if lanes is None else f", with {lanes} Metal1 lanes a column"
        if lanes is not None and pins:
            lanes_text += f" and {pin_lanes} over an input pin's column"
        raise PlaceError(f"{cell.name}: placement infeasible under hard.yaml "
                         f"(np_spacing {rules.np_spacing} nm, tap_distance {rules.tap_distance} nm)"
                         f"{lanes_text}")
    if status != cp_model.OPTIMAL:
        raise PlaceError(f"{cell.name}: placement not proved optimal within "
                         f"{conflict_limit} conflicts (status {solver.StatusName(status)})")

    # ---- result ----------------------------------------------------------
    columns = []
    for k in range(slots):
        column = {"x": solver.Value(xs[k]) * unit, "p": None, "n": None}
        for f in fingers:
            if solver.Value(assign[f.name, k]):
                column[f.kind] = {"finger": f.name, "flip": bool(solver.Value(flip[f.name]))}
        columns.append(column)
    merged_out = {kind: [bool(solver.Value(merged[kind, k])) for k in range(slots - 1)] for kind in rows}
    contacted_out = {kind: [not solver.Value(merged_internal[kind, k]) for k in range(slots - 1)]
                     for kind in rows}
    signature = tuple((f.name, k, bool(solver.Value(flip[f.name])))
                      for k in range(slots) for f in fingers if solver.Value(assign[f.name, k]))
    stats["signature"] = signature
    return Placement(
        cell        = cell.name,
        width       = solver.Value(sites) * frame.SITE,
        sites       = solver.Value(sites),
        nmos_bottom = solver.Value(n_bottom) * unit,
        pmos_top    = solver.Value(p_top) * unit,
        columns     = columns,
        merged      = merged_out,
        contacted   = contacted_out,
        fingers     = {f.name: f for f in fingers},
        stats       = stats,
    )
