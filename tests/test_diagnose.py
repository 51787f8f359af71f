# ------------------------------------------------------------------------
# test_diagnose.py   unreachable terminals and a stage routed alone
# ------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import pytest

from assuredgates import template
from assuredgates.layout import devices
from assuredgates.netlist import Cell
from assuredgates.route.diagnose import least_core, stage_alone
from assuredgates.route.elements import Arc, Element, Grid, RouteError, box_around
from assuredgates.route.model import build_model

sys.path.insert(0, str(Path(__file__).parent))
from test_stages import hdffor34  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
TECH = template.tech()


# ---- a terminal that no wire reaches ---------------------------------------

def two_terminals(wired):
    """Net a with terminals t0, its root, and t1; wired names those that
    have an arc to the one Metal1 node."""
    grid = Grid([1000], [1680])
    half = TECH.m1_width // 2
    grid.vertices = {"t0": None, "t1": None,
                     "m1_0_0": Element("m1_0_0", [("Metal1", box_around(1000, 1680, half, half))], ["a"])}
    grid.arcs = [Arc(Element(f"link_{name}", [], ["a"]), (name, "m1_0_0")) for name in wired]
    grid.terminals = {"a": ["t0", "t1"]}
    return grid


@pytest.mark.parametrize("wired, missing", [(["t1"], "t0"), (["t0"], "t1")])
def test_a_terminal_with_no_wire_is_named(wired, missing):
    with pytest.raises(RouteError, match=f"net a terminal {missing} has no reachable wire"):
        build_model(Cell("c", [], []), two_terminals(wired), TECH, 0)


def test_both_terminals_wired_build_a_model():
    model, use, _ = build_model(Cell("c", [], []), two_terminals(["t0", "t1"]), TECH, 0)
    assert ("a", "m1_0_0") in use


# ---- a stage alone ---------------------------------------------------------

def test_a_stage_that_routes_alone_names_no_core():
    done = subprocess.run([sys.executable, "-m", "assuredgates.cli", "place", "hdffg",
                           "--stage", "input"], capture_output=True, text=True, cwd=ROOT)
    assert done.returncode == 0, done.stderr
    assert "stage input alone: routes, no core" in done.stdout


def test_the_34_device_slave_alone_names_a_core(tmp_path):
    cell, placement, stages = hdffor34(tmp_path)
    result = stage_alone(cell, placement, devices(placement, TECH), TECH, stages, "slave")
    assert not result["routed"]
    core = {entry["net"] for entry in result["proof"]["core"]["nets"]}
    assert {"ckb", "cks"} <= core


def test_an_unknown_stage_exits_2():
    done = subprocess.run([sys.executable, "-m", "assuredgates.cli", "place", "hdffg",
                           "--stage", "nokit"], capture_output=True, text=True, cwd=ROOT)
    assert done.returncode == 2
    assert "no stage nokit; the stages are input, clock, master, slave" in done.stderr


# ---- least core by deletion --------------------------------------------------

class Blocked:
    """A prover under which a set of nets fails when it holds every net of
    one of the blocking sets; unknown, where named, is undecided."""

    def __init__(self, *blocking, unknown=()):
        self.blocking, self.unknown = [set(b) for b in blocking], set(unknown)

    def prove(self, nets):
        if set(nets) == self.unknown:
            return "UNKNOWN", {"conflicts": 0, "cpu_s": 0.0}
        failed = any(block <= set(nets) for block in self.blocking)
        return ("INFEASIBLE" if failed else "OPTIMAL"), {"conflicts": 0, "cpu_s": 0.0}


@pytest.mark.parametrize("core", [["a", "b", "c", "d"], ["d", "c", "b", "a"]])
def test_deletion_keeps_the_nets_each_needed(core):
    assert least_core(Blocked({"b", "d"}), core)["nets"] == ["b", "d"]


def test_deletion_finds_one_of_two_blocking_sets():
    assert least_core(Blocked({"a", "b"}, {"c", "d"}), ["a", "b", "c", "d"])["nets"] == ["c", "d"]


def test_an_undecided_step_keeps_its_net():
    # Without c the rest is undecided, so c stays though a and b block alone.
    result = least_core(Blocked({"a", "b"}, unknown={"a", "b"}), ["a", "b", "c"])
    assert result["nets"] == ["a", "b", "c"]
    assert [step["status"] for step in result["steps"]] == ["OPTIMAL", "OPTIMAL", "UNKNOWN"]


def test_a_core_that_routes_is_refused():
    with pytest.raises(RouteError, match="the core a, c is not proved unroutable"):
        least_core(Blocked({"a", "b"}), ["a", "c"])
