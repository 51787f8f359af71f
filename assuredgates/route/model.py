# ------------------------------------------------------------------------
# model.py   cell routing as a Boolean CP-SAT model on a fine grid
# ------------------------------------------------------------------------

from dataclasses import dataclass

from ortools.sat.python import cp_model

from .. import template as frame
from ..netlist import SUPPLY_NETS
from ..solve import solve
from .contacts import most_contacts
from .elements import RouteError
from .grid import build_grid, elements, restrict
from .metal2 import metal1_area, offer_spans
from .prune import keep
from .spacing import add_conflicts


# ---- solver limits -------------------------------------------------------

CONFLICT_LIMIT = 400_000
PIN_ACCESS     = 2               # Via1 access points on Metal2 tracks per pin


# ---- routing -------------------------------------------------------------

@dataclass
class Routing:
    cell:     str
    shapes:   dict                # net -> list of (layer, box)
    stats:    dict


def route(cell, devices, tech, conflict_limit=CONFLICT_LIMIT, pin_access=PIN_ACCESS,
          row_pitch=frame.M1_ROW_PITCH, spans=(), flop=False, **passing):
    """Route on Metal1 alone, and with Metal2 only where that is proved
    infeasible (the architecture, Section 4.2)."""
    try:
        routing = route_layers(cell, devices, tech, conflict_limit, pin_access, row_pitch, False,
                               core=False, **passing)
        routing.stats["metal2"] = False
        return routing
    except RouteError as error:
        if "infeasible" not in str(error):
            raise
        first = str(error)
        first_stats = error.stats
    try:
        routing = route_layers(cell, devices, tech, conflict_limit, pin_access, row_pitch, True,
                               spans=spans, flop=flop, **passing)
    except RouteError as error:
        error.stats = dict(error.stats, metal1_alone=first_stats)
        raise
    routing.stats["metal2"] = True
    routing.stats["metal1_alone"] = first
    return routing


def route_stages(cell, devices, tech, windows, order, conflict_limit=CONFLICT_LIMIT,
                 pin_access=PIN_ACCESS, row_pitch=frame.M1_ROW_PITCH, spans=(), flop=False):
    """Route in the passes that the cell's source orders: each stage's own
    nets in its window, and "between", the nets of several stages over the
    whole cell. Each pass fixes its wiring for the next, the first chooses
    the supply straps, and every pass must close on its own."""
    # stage of every terminal
    places = {}
    for gate in devices.gates:
        places.setdefault(gate.net, set()).add(gate.x)
    for strap in devices.straps:
        places.setdefault(strap.net, set()).add(strap.x)

    def stage_of(x):
        return next(name for name, (low, high) in windows.items() if low <= x < high)

    nets = {name: [] for name in windows}
    nets["between"] = []
    for net, xs in sorted(places.items()):
        if net in SUPPLY_NETS:
            continue
        stages = {stage_of(x) for x in xs}
        nets[stages.pop() if len(stages) == 1 else "between"].append(net)
    if sorted(order) != sorted(nets):
        raise RouteError(f"{cell.name}: routing order {order} must name every stage and between once")

    # A stage pass leaves room for the straps of the nets between stages,
    # and the pass between stages for the straps of every stage's nets.
    def reserved(nets, name):
        if name != "between":
            return nets["between"]
        return sorted(net for stage, names in nets.items() if stage != "between" for net in names)

    # passes
    shapes, fixed, stats = {}, [], {}
    for number, name in enumerate(order):
        window = windows.get(name)
        try:
            routing = route(cell, devices, tech, conflict_limit, pin_access, row_pitch,
                            spans=spans, flop=flop, only=nets[name], window=window, fixed=fixed,
                            supplies=number == 0, reserve=reserved(nets, name))
        except RouteError as error:
            raise RouteError(f"pass {name} ({', '.join(nets[name]) or 'no net'}): {error}", error.stats)
        stats[name] = dict(routing.stats, nets=nets[name])
        for net, net_shapes in routing.shapes.items():
            shapes.setdefault(net, []).extend(net_shapes)
            fixed += [(net, layer, box) for layer, box in net_shapes]
    return Routing(cell.name, shapes, {"passes": stats})


def make_grid(cell, devices, tech, row_pitch, metal2, only=None, window=None, fixed=(),
              supplies=True, reserve=(), spans=(), flop=False):
    """The grid, with horizontal Metal2 where the cell's file offers it,
    left to a pass's nets and window where only names them."""
    grid = build_grid(cell, devices, tech, row_pitch, metal2, fixed)
    if spans and metal2:
        offer_spans(grid, cell, tech, spans, flop)
    if only is not None:
        restrict(grid, set(only), window, supplies, set(reserve))
    return grid


def route_layers(cell, devices, tech, conflict_limit, pin_access, row_pitch, metal2,
                 only=None, window=None, fixed=(), supplies=True, reserve=(), spans=(), flop=False,
                 core=True, edges=None):
    layers = "Metal1 and Metal2" if metal2 else "Metal1 alone"

    # grid, and the edge terminals of a stage routed alone
    def grid_now():
        grid = make_grid(cell, devices, tech, row_pitch, metal2, only, window, fixed, supplies,
                         reserve, spans, flop)
        if edges:
            from .diagnose import add_edges
            add_edges(grid, edges, window)
        return grid

    grid = grid_now()
    model, use, _ = build_model(cell, grid, tech, pin_access)

    # ---- feasibility -------------------------------------------------------
    # The routing is decided without an objective: proving the shortest
    # wiring took 200 to 480 s where a routing took 30 s. Dangling
    # branches are pruned afterwards.
    solver, status, stats = solve(model, conflict_limit)
    stats["rows"] = len(grid.rows)
    stats["columns"] = len(grid.columns)
    stats["metal2_offered"] = sum(1 for arc in grid.arcs if arc.element.name.startswith("h2_"))
    if status == cp_model.INFEASIBLE:
        message = (f"{cell.name}: routing infeasible in {layers} on the {row_pitch} nm grid "
                   f"({len(grid.columns)} columns, {len(grid.rows)} rows)")
        if core:
            stats["core"] = blocking_core(cell, grid_now(), tech, pin_access, conflict_limit)
            message += "; " + core_text(stats["core"])
        raise RouteError(message, stats)
    if status != cp_model.OPTIMAL:
        raise RouteError(f"{cell.name}: routing in {layers} not decided within {conflict_limit} "
                         f"conflicts (status {solver.StatusName(status)})", stats)

    # ---- contacts ----------------------------------------------------------
    solver, stats["contacts"] = most_contacts(cell, grid, model, use, solver, conflict_limit, layers)

    # ---- result ------------------------------------------------------------
    used = {(net, element.name) for element in elements(grid) for net in element.nets
            if (net, element.name) in use and solver.Value(use[net, element.name])}
    kept = keep(grid, used)
    shapes = {}
    for element in elements(grid):
        for net in element.nets:
            if (net, element.name) in kept:
                shapes.setdefault(net, []).extend(element.shapes)
    if stats["metal2_offered"]:
        stats["metal2_horizontal"] = metal2_report(grid, kept)
    return Routing(cell.name, shapes, stats)


def metal2_report(grid, kept):
    """Horizontal Metal2 arcs left after pruning, and their length."""
    count, length = 0, 0
    for arc in grid.arcs:
        if arc.element.name.startswith("h2_"):
            for net in arc.element.nets:
                if (net, arc.element.name) in kept:
                    box = arc.element.shapes[0][1]
                    count += 1
                    length += box[2] - box[0]
    return {"arcs": count, "length_um": round(length / 1000, 3)}


# ---- model ---------------------------------------------------------------

def build_model(cell, grid, tech, pin_access, core=False):
    """The routing model. For a core, each net's demand is a literal of
    its own: a net whose literal is false carries no flow and reaches no
    access point, while its straps stay, as the devices' contacts do."""
    nets = sorted(grid.terminals)
    model = cp_model.CpModel()
    active = {net: model.NewBoolVar(f"net_{net}") for net in nets} if core else None

    # Keep the flow equalities unconditional, as demands times a literal:
    # enforcement literals on them left the core undecided at the limit.
    def demand_of(net):
        return 1 if active is None else active[net]

    # usage of every element by every net that may use it
    use = {}
    for element in elements(grid):
        for net in sorted(element.nets):
            use[net, element.name] = model.NewBoolVar(f"u_{net}_{element.name}")
    by_element = {}
    for (net, name), var in use.items():
        by_element.setdefault(name, []).append((net, var))
    for name, entries in by_element.items():
        if len(entries) > 1:
            model.AddAtMostOne(var for _, var in entries)

    # arcs need both ends
    vertex_element = {name: e for name, e in grid.vertices.items() if e is not None}
    for arc in grid.arcs:
        for net in arc.element.nets:
            var = use[net, arc.element.name]
            for end in arc.ends:
                element = vertex_element.get(end)
                if element is None:
                    if end not in grid.terminals.get(net, []):
                        model.Add(var == 0)
                    continue
                end_var = use.get((net, element.name))
                if end_var is None:
                    model.Add(var == 0)
                else:
                    model.AddImplication(var, end_var)

    # one contact run a strap, and links only through it
    for vertex, variants in grid.straps.items():
        net = grid.strap_nets[vertex]
        usable = [use[net, v.name] for v in variants if (net, v.name) in use]
        if not usable:
            raise RouteError(f"{cell.name}: routing infeasible: every contact run of {vertex} "
                             f"({net}) is blocked")
        model.AddExactlyOne(usable)
    for arc in grid.arcs:
        if arc.element.requires:
            for net in arc.element.nets:
                model.AddImplication(use[net, arc.element.name], use[net, arc.element.requires])

    # spacing between elements
    add_conflicts(model, grid, tech, use)

    # Metal1 pieces at M1.d wherever horizontal Metal2 is offered: every
    # net with a Via1, since a route freed by the arcs may leave a piece
    # of another net's Metal1 short, as it left hdffor's cks
    if any(arc.element.name.startswith("h2_") for arc in grid.arcs):
        vias = {net for arc in grid.arcs if arc.element.name.startswith("via") for net in arc.element.nets}
        metal1_area(model, grid, tech, use, vias)

    # ---- connectivity: one Boolean flow per sink --------------------------
    pads = {}
    for net in nets:
        terminals = grid.terminals[net]
        root = terminals[0]
        sinks = [(t, None) for t in terminals[1:]]
        if net in cell.ports:
            for index in range(pin_access):
                choice = {}
                for vertex, options in grid.pads.items():
                    if (net, grid.vertices[vertex].name) not in use:
                        continue
                    for pad in options:
                        if net in pad.nets:
                            choice[vertex, pad.name] = model.NewBoolVar(f"pin_{net}_{index}_{pad.name}")
                if not choice:
                    raise RouteError(f"{cell.name}: pin {net} has no Metal2 track to reach")
                if active is None:
                    model.AddExactlyOne(choice.values())
                else:
                    model.Add(sum(choice.values()) == active[net])
                at_vertex = {}
                for (vertex, pad_name), var in choice.items():
                    at_vertex.setdefault(vertex, []).append(var)
                    pads.setdefault((net, vertex, pad_name), []).append(var)
                sinks.append((None, {v: sum(vs) for v, vs in at_vertex.items()}))
        for number, (sink, choice) in enumerate(sinks):
            inflow = {}
            for arc in grid.arcs:
                if net not in arc.element.nets:
                    continue
                arc_var = use[net, arc.element.name]
                a, b = arc.ends
                forward = model.NewBoolVar("")
                backward = model.NewBoolVar("")
                model.Add(forward + backward <= arc_var)
                inflow.setdefault(b, []).append(forward)
                inflow.setdefault(a, []).append(backward)
                inflow.setdefault(("out", a), []).append(forward)
                inflow.setdefault(("out", b), []).append(backward)
            vertices = {v for key in inflow for v in ([key[1]] if isinstance(key, tuple) else [key])}
            for vertex in sorted(vertices):
                balance = sum(inflow.get(vertex, [])) - sum(inflow.get(("out", vertex), []))
                demand = 0
                if vertex == root:
                    demand = -demand_of(net)
                elif sink is not None and vertex == sink:
                    demand = demand_of(net)
                elif choice is not None and vertex in choice:
                    demand = choice[vertex]
                model.Add(balance == demand)
            # A root with no wire would get no flow balance, and the model
            # would then be infeasible with no reason given.
            for end in (root, sink):
                if end is not None and end not in vertices:
                    raise RouteError(f"{cell.name}: routing infeasible: net {net} terminal {end} "
                                     f"has no reachable wire")

    # chosen pads are drawn, on their net, one via pitch apart on a track
    chosen = {}
    for (net, vertex, pad_name), choices in pads.items():
        model.Add(sum(choices) == use[net, pad_name])
        model.AddImplication(use[net, pad_name], use[net, grid.vertices[vertex].name])
        chosen.setdefault((net, vertex), []).extend(choices)
    via_pitch = tech.via + tech.via_space
    for (net, vertex), choices in chosen.items():
        i, j = (int(v) for v in vertex.split("_")[1:])
        above = [var for k in range(j + 1, len(grid.rows)) if grid.rows[k] - grid.rows[j] < via_pitch
                 for var in chosen.get((net, f"m1_{i}_{k}"), [])]
        model.Add(sum(choices) + sum(above) <= 1)
    for options in grid.pads.values():
        for pad in options:
            for net in pad.nets:
                if (net, pad.name) in use and not any(key[0] == net and key[2] == pad.name for key in pads):
                    model.Add(use[net, pad.name] == 0)
    return model, use, active


# ---- blocking core -------------------------------------------------------

def blocking_core(cell, grid, tech, pin_access, conflict_limit):
    """Nets that together can't route: the model again with a literal a
    net as assumptions, and CP-SAT's sufficient assumptions for its
    infeasibility. The set need not be least."""
    model, _, active = build_model(cell, grid, tech, pin_access, core=True)
    literals = [active[net] for net in sorted(active)]
    model.AddAssumptions(literals)
    solver, status, stats = solve(model, conflict_limit)
    result = {key: stats[key] for key in ("variables", "booleans", "constraints", "conflicts",
                                          "cpu_s", "status")}
    # a routing found blocks nothing; an undecided proof names no core
    if status in (cp_model.OPTIMAL, cp_model.FEASIBLE):
        result["nets"] = []
        return result
    if status != cp_model.INFEASIBLE:
        result["nets"] = None
        return result
    found = set(solver.SufficientAssumptionsForInfeasibility())
    names = [net for net in sorted(active) if active[net].Index() in found]
    result["nets"] = [{"net": net, "columns_um": columns_of(grid, net)} for net in names]
    return result


def columns_of(grid, net):
    """The span of a net's terminals, in um from the cell's left edge."""
    xs = []
    for vertex in grid.terminals.get(net, []):
        boxes = [box for variant in grid.straps.get(vertex, []) for layer, box in variant.shapes
                 if layer == "Metal1"]
        boxes += [box for arc in grid.arcs if vertex in arc.ends and arc.element.name.startswith("pa_")
                  for _, box in arc.element.shapes]
        boxes += [box for arc in grid.arcs if vertex in arc.ends and arc.element.name.startswith("gc")
                  for layer, box in arc.element.shapes if layer == "Cont"]
        xs += [x for box in boxes for x in (box[0], box[2])]
    if not xs:
        return None
    return [round(min(xs) / 1000, 3), round(max(xs) / 1000, 3)]


def core_text(core):
    if core.get("nets") is None:
        return (f"its blocking core was not found within the conflict limit "
                f"(status {core['status']})")
    if not core["nets"]:
        return "the solver found a routing when asked for the core, so it names no net"
    parts = []
    for entry in core["nets"]:
        span = entry["columns_um"]
        where = f" at x {span[0]:.3f} to {span[1]:.3f} um" if span else ""
        parts.append(f"{entry['net']}{where}")
    return "blocking core: " + ", ".join(parts)
