# ------------------------------------------------------------------------
# test_metal2.py   horizontal Metal2 spans, M1.d and the blocking core
# ------------------------------------------------------------------------

import json
import subprocess
import sys
from pathlib import Path

import pytest
from ortools.sat.python import cp_model

from assuredgates import netlist, rules, template
from assuredgates.layout import devices
from assuredgates.netlist import Cell
from assuredgates.place.model import place
from assuredgates.route.elements import Arc, Element, Grid, RouteError, box_around
from assuredgates.route.grid import build_grid
from assuredgates.route.metal2 import Span, metal1_area, offer_spans, read_spans
from assuredgates.route.model import blocking_core, route
from assuredgates.route.spacing import clash

sys.path.insert(0, str(Path(__file__).parent))
from cases import bad_inputs  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
TECH = template.tech()
TRACKS = [240, 720, 1200, 1680]
ROWS = [1260, 1470, 1680]
FLOP = Cell("flop", ["Q", "CLK", "VDD", "VSS"], [])


# ---- a grid of Metal2 nodes ----------------------------------------------

def metal2_grid(fixed=()):
    grid = Grid(list(TRACKS), list(ROWS))
    half = TECH.m2_width // 2
    for i, x in enumerate(TRACKS):
        for j, y in enumerate(ROWS):
            grid.vertices[f"m2_{i}_{j}"] = Element(f"m2_{i}_{j}", [("Metal2", box_around(x, y, half, half))],
                                                   ["m", "s"])
    grid.terminals = {"m": ["a"], "s": ["b"], "Q": ["c"]}
    grid.fixed = list(fixed)
    return grid


def offered(grid):
    return {arc.element.name: arc.element.nets for arc in grid.arcs if arc.element.name.startswith("h2_")}


def test_arcs_join_neighbouring_tracks_inside_the_span_alone():
    grid = metal2_grid()
    offer_spans(grid, FLOP, TECH, [Span(1470, 700, 1300)], flop=True)
    assert offered(grid) == {"h2_1_1": ["m", "s"]}


def test_arcs_go_to_inner_nets_alone():
    grid = metal2_grid()
    offer_spans(grid, FLOP, TECH, [Span(1470, 0, 2000)], flop=True)
    assert offered(grid) and all(nets == ["m", "s"] for nets in offered(grid).values())


def test_an_arc_for_a_pin_net_is_refused():
    with pytest.raises(RouteError, match="refused for pin net Q"):
        offer_spans(metal2_grid(), FLOP, TECH, [Span(1470, 0, 2000, ("Q",))], flop=True)


def test_an_arc_in_a_gate_cell_is_refused():
    with pytest.raises(RouteError, match="offered only in a flop"):
        offer_spans(metal2_grid(), FLOP, TECH, [Span(1470, 0, 2000)], flop=False)


def test_an_arc_off_the_metal1_rows_is_refused():
    with pytest.raises(RouteError, match="no Metal1 row"):
        offer_spans(metal2_grid(), FLOP, TECH, [Span(1500, 0, 2000)], flop=True)


# ---- spacing -------------------------------------------------------------

@pytest.mark.parametrize("gap, nets", [(TECH.m2_space - 5, []), (TECH.m2_space, ["m", "s"])])
def test_an_arc_near_another_nets_metal2(gap, nets):
    # Metal2 of net x ends gap under the arc between tracks 0 and 1 at row 1.47 um.
    bottom = 1470 - TECH.m2_width // 2
    shape = ("x", "Metal2", (300, bottom - gap - 200, 600, bottom - gap))
    grid = metal2_grid(fixed=[shape])
    offer_spans(grid, FLOP, TECH, [Span(1470, 0, 800)], flop=True)
    assert offered(grid)["h2_0_1"] == nets


@pytest.mark.parametrize("gap, kinds", [(TECH.m2_space - 5, {"metal"}), (TECH.m2_space, set())])
def test_two_arcs_on_rows_apart(gap, kinds):
    width = TECH.m2_width
    low = Element("low", [("Metal2", (0, 0, 960, width))], ["m"])
    high = Element("high", [("Metal2", (0, width + gap, 960, 2 * width + gap))], ["s"])
    assert clash(low, high, TECH) == kinds
    assert clash(high, low, TECH) == kinds


# ---- M1.d ----------------------------------------------------------------

def via_vertex(arcs_used, further=False):
    """A via at m1_0_1 with Metal1 arcs up and down, as many used as asked,
    and a wire on from the upper arc's far end when further is set."""
    grid = Grid([240], ROWS)
    half = TECH.m1_width // 2
    via_half = TECH.via // 2
    pad = box_around(240, 1470, via_half + TECH.m1_via_enc, via_half + TECH.m1_via_endcap)
    via = Element("viav_0_1", [("Via1", box_around(240, 1470, via_half, via_half)), ("Metal1", pad)], ["m"])
    up = Element("v_0_1", [("Metal1", (240 - half, 1470 - half, 240 + half, 1680 + half))], ["m"])
    down = Element("v_0_0", [("Metal1", (240 - half, 1260 - half, 240 + half, 1470 + half))], ["m"])
    on = Element("h_0_2", [("Metal1", (240 - half, 1680 - half, 720 + half, 1680 + half))], ["m"])
    grid.arcs = [Arc(via, ("m1_0_1", "m2_0_1")), Arc(up, ("m1_0_1", "m1_0_2")),
                 Arc(down, ("m1_0_0", "m1_0_1")), Arc(on, ("m1_0_2", "m1_1_2"))]
    model = cp_model.CpModel()
    use = {("m", e.name): model.NewBoolVar(e.name) for e in (via, up, down, on)}
    metal1_area(model, grid, TECH, use, {"m"})
    model.Add(use["m", "viav_0_1"] == 1)
    model.Add(use["m", "v_0_1"] == int(arcs_used >= 1))
    model.Add(use["m", "v_0_0"] == int(arcs_used >= 2))
    model.Add(use["m", "h_0_2"] == int(further))
    return cp_model.CpSolver().Solve(model)


def test_a_via_with_one_short_arc_is_under_m1d():
    # Hand count: pad 0.21 x 0.29 = 0.0609 um2, and a 0.21 um arc adds
    # 0.16 x 0.145 = 0.0232 um2 past it, 0.0841 in all against 0.09.
    assert via_vertex(1) == cp_model.INFEASIBLE
    assert via_vertex(2) in (cp_model.OPTIMAL, cp_model.FEASIBLE)


def test_a_wire_past_the_arcs_far_end_counts():
    # The wire on adds 0.16 x 0.48 um past the arc, over M1.d in all.
    assert via_vertex(1, further=True) in (cp_model.OPTIMAL, cp_model.FEASIBLE)
    assert via_vertex(0, further=True) == cp_model.INFEASIBLE


# ---- stage file ----------------------------------------------------------

@pytest.mark.parametrize("entry, message", [
    ({"row_um": 1.47, "from_um": 1.0, "to_um": 2.0},                      "gives no reason"),
    ({"row_um": 1.47, "from_um": 2.0, "to_um": 1.0, "reason": "core"},    "ends before it starts"),
    ({"row_um": 1.47, "to_um": 1.0, "reason": "core"},                     "needs row_um"),
    ({"from_um": 1.0, "to_um": 2.0, "reason": "core"},                     "needs row_um"),
    ({"row_um": 1.47, "from_um": 1.0, "to_um": 2.0, "reason": "core", "nets": "m"}, "list of net names"),
])
def test_a_broken_span_fails(entry, message):
    with pytest.raises(RouteError, match=message):
        read_spans([entry], "flop.yaml")


def test_a_span_over_several_rows():
    spans = read_spans([{"rows_um": [1.47, 1.68], "from_um": 1.0, "to_um": 2.0, "nets": ["s"],
                         "reason": "core"}], "flop.yaml")
    assert spans == [Span(1470, 1000, 2000, ("s",)), Span(1680, 1000, 2000, ("s",))]
    with pytest.raises(RouteError, match="needs row_um or rows_um"):
        read_spans([{"row_um": 1.47, "rows_um": [1.68], "from_um": 1.0, "to_um": 2.0,
                     "reason": "core"}], "flop.yaml")


# ---- blocking core -------------------------------------------------------

def hnor4_1():
    cell = netlist.read_cell(ROOT / "cells/hnor4_1.spice", "hnor4_1")
    return cell, devices(place(cell, TECH, rules.read_rules(ROOT / "hard.yaml")), TECH)


def test_an_unroutable_cell_names_its_blocking_nets():
    # Three Metal1 rows at 0.84 um: A can't leave its gate for its pin.
    cell, geometry = hnor4_1()
    with pytest.raises(RouteError, match=r"blocking core: A at x 0\.\d+ to 0\.\d+ um") as failed:
        route(cell, geometry, TECH, row_pitch=840)
    core = failed.value.stats["core"]
    names = [entry["net"] for entry in core["nets"]]
    assert core["status"] == "INFEASIBLE" and "A" in names and set(names) <= {"A", "B", "C", "D", "Y"}


def test_a_routable_cell_names_no_net():
    cell, geometry = hnor4_1()
    grid = build_grid(cell, geometry, TECH, metal2=True)
    core = blocking_core(cell, grid, TECH, 2, 400_000)
    assert core["nets"] == []


def test_a_failed_proof_writes_its_figures(tmp_path):
    copy = bad_inputs.project(tmp_path, schematics={"hnor4_1": (ROOT / "cells/hnor4_1.spice").read_text()})
    result = subprocess.run([sys.executable, "-m", "assuredgates.cli", "--root", str(copy), "place", "hnor4_1",
                             "--rules", str(copy / "hard.yaml"), "--row-pitch", "840", "--tries", "1"],
                            capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 1 and "blocking core" in result.stderr
    report = json.loads((copy / "build/place/hnor4_1.json").read_text())
    figures = report["routing_failed"]
    assert figures["status"] == "INFEASIBLE"
    assert figures["booleans"] > 0 and figures["constraints"] > 0 and figures["cpu_s"] >= 0
    assert figures["conflicts"] >= 0 and figures["core"]["nets"]
    assert not (copy / "build/gds/hnor4_1.gds").exists()
