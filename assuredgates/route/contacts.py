# ------------------------------------------------------------------------
# contacts.py   second pass: the most contacts on every strap
# ------------------------------------------------------------------------

from ortools.sat.python import cp_model

from ..solve import solve
from .elements import RouteError


def most_contacts(cell, grid, model, use, solver, conflict_limit, layers):
    """From a found routing, keep the most contacts on every strap; the
    pass is an optimisation and must be proved too."""
    values = [solver.Value(model.GetBoolVarFromProtoIndex(index))
              for index in range(len(model.Proto().variables))]
    missing = [variant.cost * use[net, variant.name] for variants in grid.straps.values()
               for variant in variants for net in variant.nets if variant.cost]
    model.Minimize(sum(missing))
    for index, value in enumerate(values):
        model.AddHint(model.GetBoolVarFromProtoIndex(index), value)
    solver, status, stats = solve(model, conflict_limit)
    if status != cp_model.OPTIMAL:
        raise RouteError(f"{cell.name}: contact pass in {layers} not proved within {conflict_limit} "
                         f"conflicts (status {solver.StatusName(status)})")
    stats = {key: stats[key] for key in ("conflicts", "cpu_s", "status")}
    stats["missing"] = int(solver.ObjectiveValue())
    return solver, stats
