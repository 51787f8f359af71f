# ------------------------------------------------------------------------
# diagnose.py   why a flop does not route, outside CI
# ------------------------------------------------------------------------
# Review finding V1: the whole cell is routed first, and these runs only
# name where a failed cell blocks. A stage routed alone with its ports at
# its sides is held tighter than in the cell, so its verdict proves
# nothing about the cell.

from .. import template as frame
from ..netlist import SUPPLY_NETS
from ..solve import solve
from .elements import Arc, Element, RouteError
from .model import CONFLICT_LIMIT, PIN_ACCESS, build_model, make_grid, route_layers


# ---- a stage alone -------------------------------------------------------

def add_edges(grid, edges, window=None):
    """A terminal at each side where a net leaves the stage, joined to
    every node of its layer in the outermost column that the net may use,
    and by each poly jumper that crosses that side from a gate of the net
    inside. A terminal of the net outside the stage is dropped."""
    gate_nets = {vertex: net for net, vertices in grid.terminals.items() for vertex in vertices}
    if window is not None:
        jumpers(grid, edges, window, gate_nets)
    # terminals left without any wire of their net inside the window
    reached = {}
    for arc in grid.arcs:
        for net in arc.element.nets:
            for end, other in (arc.ends, arc.ends[::-1]):
                element = grid.vertices.get(other)
                if element is not None and net in element.nets:
                    reached.setdefault(net, set()).add(end)
    for net in list(grid.terminals):
        grid.terminals[net] = [vertex for vertex in grid.terminals[net]
                               if vertex in reached.get(net, ())]
    dropped = set()
    for vertex in list(grid.straps):
        net = grid.strap_nets[vertex]
        if net not in SUPPLY_NETS and vertex not in grid.terminals.get(net, []):
            for variant in grid.straps[vertex]:
                variant.nets = []
            del grid.straps[vertex]
            dropped.add(vertex)
    for arc in grid.arcs:
        if dropped & set(arc.ends):
            arc.element.nets = []

    for net, ends in sorted(edges.items()):
        for side, layer in sorted(ends):
            prefix = "m1_" if layer == "Metal1" else "m2_"
            nodes = [(int(name.split("_")[1]), name) for name, element in grid.vertices.items()
                     if element is not None and name.startswith(prefix) and net in element.nets]
            if not nodes:
                raise RouteError(f"{net} has no {layer} node inside the stage for its {side} side")
            column = min(nodes)[0] if side == "left" else max(nodes)[0]
            vertex = f"edge_{side}_{net}"
            if vertex not in grid.vertices:
                grid.vertices[vertex] = None
                grid.terminals.setdefault(net, []).append(vertex)
            for index, name in sorted(nodes):
                if index == column:
                    link = Element(f"el_{side}_{net}_{name}", [], [net])
                    grid.arcs.append(Arc(link, (vertex, name)))
    for net in [net for net, vertices in grid.terminals.items() if len(vertices) < 2
                and net not in edges]:
        del grid.terminals[net]


def jumpers(grid, edges, window, gate_nets):
    """Poly jumpers across the window's sides, each from its end inside
    the window to the side's terminal of the net there."""
    low, high = window
    for arc in grid.arcs:
        if not arc.element.name.startswith("pj_"):
            continue
        box = arc.element.shapes[0][1]
        for side, edge, outside in (("left", low, 0), ("right", high, 1)):
            if not box[0] < edge < box[2]:
                continue
            inside = arc.ends[1 - outside]
            element = grid.vertices.get(inside)
            nets = element.nets if element is not None else [gate_nets.get(inside)]
            for net in nets:
                if net is not None and (side, "Metal1") in edges.get(net, ()):
                    arc.element.nets = [net]
                    arc.ends = (inside, f"edge_{side}_{net}")
                    break


def stage_window(cell, placement, tech, stages, name):
    """A stage's window, its nets and the sides where each leaves it: its
    own nets, each port reaching the stage's side toward its other stage,
    and each net that passes over it from side to side, on Metal2 where
    the stage model put it there."""
    from ..place.stages import passing, port_sides, stage_nets, windows

    names = [stage.name for stage in stages]
    if name not in names:
        raise KeyError(name)
    index = names.index(name)
    window = windows(placement, tech)[name]
    own = stage_nets(cell, stages[index]) - set(SUPPLY_NETS)
    over = passing(cell, stages, index)
    on_metal2 = placement.stats.get("metal2_over", {}).get(name, [])

    # Edges: a port reaches its side on Metal1, or on Metal2 where it is
    # an inner net, as it may leave the stage in the whole cell.
    sides = port_sides(cell, stages, index)
    edges = {}
    for net in sorted(own):
        layers = ("Metal1",) if net in cell.ports else ("Metal1", "Metal2")
        edges[net] = {(side, layer) for side in sorted(sides.get(net, ())) for layer in layers}
    edges = {net: ends for net, ends in edges.items() if ends}
    for net in over:
        layer = "Metal2" if net in on_metal2 else "Metal1"
        edges[net] = {("left", layer), ("right", layer)}
    return window, sorted(own | set(over)), edges


def stage_alone(cell, placement, devices, tech, stages, name, spans=(),
                conflict_limit=CONFLICT_LIMIT, pin_access=PIN_ACCESS, row_pitch=frame.M1_ROW_PITCH):
    """Route one stage alone in its window, and name its core if it fails."""
    window, nets, edges = stage_window(cell, placement, tech, stages, name)
    span = [window[0] / 1000, window[1] / 1000]
    try:
        routing = route_layers(cell, devices, tech, conflict_limit, pin_access, row_pitch, True,
                               only=nets, window=window, supplies=True,
                               spans=spans, flop=True, core=True, edges=edges)
    except RouteError as error:
        return {"stage": name, "window_um": span, "routed": False, "error": str(error),
                "proof": error.stats}
    return {"stage": name, "window_um": span, "routed": True, "proof": routing.stats}


# ---- nets alone and the least core ---------------------------------------

class Prover:
    """A cell's model, or one stage's in its window, with a demand literal
    a net, built once and proved for any set of nets: the others carry no
    flow, while their straps stay as the devices' contacts do."""

    def __init__(self, cell, devices, tech, spans=(), conflict_limit=CONFLICT_LIMIT,
                 pin_access=PIN_ACCESS, row_pitch=frame.M1_ROW_PITCH, stage=None):
        if stage is None:
            self.grid = make_grid(cell, devices, tech, row_pitch, True, spans=spans, flop=True)
        else:
            placement, stages, name = stage
            window, nets, edges = stage_window(cell, placement, tech, stages, name)
            self.grid = make_grid(cell, devices, tech, row_pitch, True, only=nets, window=window,
                                  spans=spans, flop=True)
            add_edges(self.grid, edges, window)
        self.model, _, self.active = build_model(cell, self.grid, tech, pin_access, core=True)
        self.conflict_limit = conflict_limit
        self.nets = sorted(self.active)

    def prove(self, nets):
        """Status of a routing of these nets alone: OPTIMAL where they route."""
        unknown = sorted(set(nets) - set(self.active))
        if unknown:
            raise RouteError(f"no routing net {unknown[0]}")
        self.model.ClearAssumptions()
        self.model.AddAssumptions([self.active[net] if net in nets else self.active[net].Not()
                                   for net in self.nets])
        solver, status, stats = solve(self.model, self.conflict_limit)
        return solver.StatusName(status), stats


def nets_alone(prover):
    """Each net routed with every other net's flow removed. A net that
    fails alone has a terminal that no node reaches."""
    result = {}
    for net in prover.nets:
        status, stats = prover.prove({net})
        result[net] = {"status": status, "conflicts": stats["conflicts"], "cpu_s": stats["cpu_s"]}
    return result


def least_core(prover, core):
    """Drop one net of the core at a time and prove the rest again; a net
    whose removal lets the rest route is needed and stays."""
    kept, steps = sorted(core), []
    status, _ = prover.prove(set(kept))
    if status != "INFEASIBLE":
        raise RouteError(f"the core {', '.join(kept)} is not proved unroutable (status {status})")
    for net in sorted(core):
        trial = [other for other in kept if other != net]
        status, stats = prover.prove(set(trial))
        needed = status != "INFEASIBLE"
        steps.append({"without": net, "status": status, "conflicts": stats["conflicts"],
                      "cpu_s": stats["cpu_s"], "needed": needed})
        if not needed:
            kept = trial
    return {"nets": kept, "steps": steps}
