# ------------------------------------------------------------------------
# test_poly_jumpers.py   cut gates, poly jumpers and loop pruning
# ------------------------------------------------------------------------

from assuredgates import template
from assuredgates.layout import Devices, Gate
from assuredgates.netlist import Cell
from assuredgates.route.elements import Arc, Element, Grid, distance
from assuredgates.route.grid import build_grid
from assuredgates.route.prune import keep, prune_loops

TECH = template.tech()
HALF = TECH.gate_length // 2


# ---- two cut columns ------------------------------------------------------

def crossed_pair(n_top):
    """Two cut columns of a clocked-inverter pair, ck over ckb and ckb over
    ck, with 0.42 um rows; n_top moves the NMOS inner edge."""
    n_bottom, p_bottom, p_top = n_top - 420, 2880, 3300
    gates, activ = [], []
    for slot, (x, lower, upper) in enumerate(((600, "ck", "ckb"), (1110, "ckb", "ck"))):
        left = x - HALF
        activ += [(left - 300, n_bottom, left + 430, n_top), (left - 300, p_bottom, left + 430, p_top)]
        gates.append(Gate(lower, slot, x, (left, n_bottom - 180, left + 130, n_top + 180), "n", True,
                          (n_top, p_bottom)))
        gates.append(Gate(upper, slot, x, (left, p_bottom - 180, left + 130, p_top + 180), "p", True,
                          (n_top, p_bottom)))
    devices = Devices(1920, activ, [], gates, n_top, p_bottom, n_bottom, p_top)
    return build_grid(Cell("pair", []), devices, TECH), devices


def jumpers(grid):
    return [arc.element for arc in grid.arcs if arc.element.name.startswith("pj_")]


def test_jumpers_join_the_crossed_nets_beyond_gat_c():
    grid, devices = crossed_pair(910)
    found = jumpers(grid)
    assert found
    assert {net for element in found for net in element.nets} == {"ck", "ckb"}
    for element in found:
        box = element.shapes[0][1]
        assert min(distance(box, activ) for activ in devices.activ) >= TECH.poly_endcap


def test_a_jumper_row_at_gat_c_is_kept_and_one_5_nm_closer_is_not():
    # The lowest row, 1260 nm: its jumper's lower edge is 65 nm below.
    at_limit = 1260 - HALF - TECH.poly_endcap
    rows = lambda grid: {int(e.name.split("_")[2]) for e in jumpers(grid)}
    lowest = min(rows(crossed_pair(at_limit)[0]))
    assert crossed_pair(at_limit)[0].rows[lowest] == 1260
    assert 1260 not in {crossed_pair(at_limit + 5)[0].rows[j] for j in rows(crossed_pair(at_limit + 5)[0])}


def test_cut_parts_grow_only_on_their_own_line():
    grid, devices = crossed_pair(910)
    for element in grid.vertices.values():
        if element is not None and element.name.startswith("p1_"):
            box = element.shapes[0][1]
            assert (box[0] + box[2]) // 2 in {gate.x for gate in devices.gates}
            assert box[2] - box[0] == TECH.gate_length


# ---- loops ---------------------------------------------------------------

def test_a_second_jumper_is_pruned_and_a_metal1_loop_stays():
    grid = Grid([], [])
    grid.terminals = {"ck": ["a", "b"]}
    poly = [Arc(Element(f"pj_0_{j}", [], {"ck"}), ("a", "b")) for j in (1, 2)]
    metal = [Arc(Element("h_0_1", [], {"ck"}), ("a", "c")), Arc(Element("h_1_1", [], {"ck"}), ("c", "b"))]
    grid.arcs = poly + metal
    kept = {("ck", arc.element.name) for arc in grid.arcs}
    left = prune_loops(grid, kept)
    assert sorted(name for _, name in left) == ["h_0_1", "h_1_1"]


def test_a_jumper_that_joins_is_kept():
    grid = Grid([], [])
    grid.terminals = {"ck": ["a", "b"]}
    grid.arcs = [Arc(Element("pj_0_1", [], {"ck"}), ("a", "b"))]
    assert prune_loops(grid, {("ck", "pj_0_1")}) == {("ck", "pj_0_1")}


def test_poly_nodes_left_alone_by_a_pruned_jumper_are_not_drawn():
    grid = Grid([], [])
    grid.terminals = {"ck": ["a", "b"]}
    for name in ("p1_0_1", "p1_1_1", "m1_0_1"):
        grid.vertices[name] = Element(name, [], {"ck"})
    grid.arcs = [Arc(Element("pa_0n", [], {"ck"}), ("a", "p1_0_1")),
                 Arc(Element("pj_0_1", [], {"ck"}), ("p1_0_1", "p1_1_1")),
                 Arc(Element("pa_1p", [], {"ck"}), ("p1_1_1", "b")),
                 Arc(Element("h_0_1", [], {"ck"}), ("a", "m1_0_1")),
                 Arc(Element("h_1_1", [], {"ck"}), ("m1_0_1", "b"))]
    used = {("ck", name) for name in grid.vertices} | {("ck", arc.element.name) for arc in grid.arcs}
    assert sorted(name for _, name in keep(grid, used)) == ["h_0_1", "h_1_1", "m1_0_1"]
