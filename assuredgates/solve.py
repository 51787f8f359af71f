# ------------------------------------------------------------------------
# solve.py   one-worker CP-SAT solve with a conflict limit
# ------------------------------------------------------------------------

import time

from ortools.sat.python import cp_model

# Limits are conflict counts, never seconds, so a run is repeatable.
# Keep one worker on every machine: the interleaved search is
# deterministic at any worker count, but its batch size follows the
# count, and another batch gives another GDS, whose LEF is committed
# (review finding V4).
SEED = 1


def solve(model, conflict_limit):
    """Solve with one worker and a fixed seed; return the solver, status and sizes."""
    solver = cp_model.CpSolver()
    solver.parameters.num_workers = 1
    solver.parameters.random_seed = SEED
    solver.parameters.max_number_of_conflicts = conflict_limit
    started = time.process_time()
    status = solver.Solve(model)
    elapsed = time.process_time() - started
    proto = model.Proto()
    stats = {
        "variables":   len(proto.variables),
        "booleans":    sum(1 for v in proto.variables if list(v.domain) == [0, 1]),
        "constraints": len(proto.constraints),
        "conflicts":   solver.NumConflicts(),
        "cpu_s":       round(elapsed, 2),
        "status":      solver.StatusName(status),
    }
    return solver, status, stats
