# ------------------------------------------------------------------------
# test_route_passes.py   routing in passes: order, fixed cuts, windows
# ------------------------------------------------------------------------

from types import SimpleNamespace

import pytest

from assuredgates import template
from assuredgates.netlist import Cell
from assuredgates.route.elements import Element, Grid, RouteError
from assuredgates.route.grid import crowd, restrict
from assuredgates.route.model import route_stages


def test_order_must_name_every_stage_and_between():
    devices = SimpleNamespace(gates=[], straps=[])
    windows = {"master": (0, 1000), "slave": (1000, 2000)}
    with pytest.raises(RouteError, match="must name every stage and between once"):
        route_stages(Cell("flop", []), devices, template.tech(), windows, ["master", "between"])


@pytest.mark.parametrize("net, kept", [("m", ["m"]), ("s", [])])
def test_a_cut_drawn_earlier_for_the_same_net_is_the_same_cut(net, kept):
    cut = ("Cont", (0, 0, 160, 160))
    grid = Grid([], [])
    grid.vertices["head"] = Element("head", [cut], {net})
    grid.fixed.append(("m", *cut))
    crowd(grid, template.tech())
    assert sorted(grid.vertices["head"].nets) == kept


def test_window_keeps_only_the_pass_nets_inside_it():
    grid = Grid([], [])
    grid.vertices["inside"] = Element("inside", [("Metal1", (100, 0, 300, 160))], ["m", "s"])
    grid.vertices["across"] = Element("across", [("Metal1", (900, 0, 1100, 160))], ["m"])
    grid.terminals = {"m": ["a"], "s": ["b"]}
    restrict(grid, {"m"}, (0, 1000), supplies=False)
    assert grid.vertices["inside"].nets == ["m"]
    assert grid.vertices["across"].nets == []
    assert list(grid.terminals) == ["m"]
