# ------------------------------------------------------------------------
# test_sequential.py   flop characterisation: searches, picks, failures
# ------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

from assuredgates.char import sequential
from assuredgates.char.run import CharError

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests" / "cases"))
import flop_netlists  # noqa: E402
from test_char import project  # noqa: E402


# ---- search ----------------------------------------------------------------

def run_search(search, limit, calls=None):
    """Drive one bisect against a pass rule: offset >= limit passes."""
    def evaluate(batch):
        if calls is not None:
            calls.extend(offset for _, offset in batch)
        return [offset >= limit for _, offset in batch]
    return sequential.drive({"one": search}, evaluate)["one"]


def test_search_passing_exactly_at_the_last_step():
    # Three halvings of [0, 1] reach 0.625 at the last step.
    calls = []
    assert run_search(sequential.bisect(0.0, 1.0, 3), 0.625, calls) == 0.625
    assert calls == [1.0, 0.0, 0.5, 0.75, 0.625]


def test_search_just_past_the_last_step():
    assert run_search(sequential.bisect(0.0, 1.0, 3), 0.625 + 1e-9) == 0.75


def test_bracket_moves_up_to_the_crossing():
    # [0, 1] fails at 1, so it moves to [1, 2] once and halves there.
    calls = []
    assert run_search(sequential.bisect(0.0, 1.0, 2), 1.5, calls) == 1.5
    assert calls == [1.0, 0.0, 2.0, 1.5, 1.25]


def test_bracket_moves_down_to_the_crossing():
    assert run_search(sequential.bisect(0.0, 1.0, 2), -0.5) == -0.5


@pytest.mark.parametrize("limit, message", [(9.0, "5 ns fails"), (-9.0, "-4 ns passes")])
def test_bracket_without_a_crossing_fails(limit, message):
    with pytest.raises(CharError, match=message):
        run_search(sequential.bisect(0.0, 1.0, 3, shifts=4), limit)


def test_floor_that_passes_is_the_figure():
    calls = []
    assert run_search(sequential.bisect(0.2, 1.2, 5, floor=True), -1.0, calls) == 0.2
    assert calls == [1.2, 0.2]


def test_floor_that_fails_is_searched_above():
    assert run_search(sequential.bisect(0.2, 1.2, 2, floor=True), 0.8) == 0.95


def test_searches_side_by_side_keep_their_own_verdicts():
    limits = {"rise": 0.3, "fall": 0.7}
    found = sequential.drive(
        {edge: sequential.bisect(0.0, 1.0, 4) for edge in limits},
        lambda batch: [offset >= limits[key] for key, offset in batch])
    assert found == {"rise": 0.3125, "fall": 0.75}


def test_short_batch_of_verdicts_fails():
    with pytest.raises(CharError, match="1 verdicts for 2 runs"):
        sequential.drive({"one": sequential.bisect(0.0, 1.0, 3)}, lambda batch: [True])


# ---- worse of two ------------------------------------------------------------

def test_worse_of_two_in_both_orders():
    assert sequential.worse((0.21, 0), (0.25, 1)) == (0.25, 1)
    assert sequential.worse((0.25, 0), (0.21, 1)) == (0.25, 0)


def test_worse_of_negative_values_in_both_orders():
    assert sequential.worse((-0.05, 0), (-0.02, 1)) == (-0.02, 1)
    assert sequential.worse((-0.02, 0), (-0.05, 1)) == (-0.02, 0)


# ---- function and stimulus ---------------------------------------------------

@pytest.mark.parametrize("state, value", [
    ({"A": 1, "D": 1, "IQ": 0}, 1), ({"A": 1, "D": 0, "IQ": 1}, 0),
    ({"A": 0, "D": 1, "IQ": 0}, 0), ({"A": 0, "D": 0, "IQ": 1}, 1),
])
def test_next_state_of_the_gated_flop(state, value):
    assert sequential.FLOPS["hdffg"].function_of(state) == value


def test_next_state_naming_an_unset_pin_fails():
    with pytest.raises(CharError, match="names IQ, which has no value"):
        sequential.next_value("(A&D) | (!A&IQ)", {"A": 1, "D": 0})


def gated_cell():
    return sequential.FlopCell(sequential.FLOPS["hdffg"], Path("none.spice"),
                               ["Q", "CLK", "D", "A", "VDD", "VSS"], 1.0)


def changes(run, pin):
    return [(round(time, 6), level) for time, level in run.waves[pin].changes]


def test_setup_run_moves_d_before_the_judged_edge():
    run = sequential.trial(gated_cell(), sequential.FLOPS["hdffg"].constraints[0], "rise", 0.2, 2.0)
    assert changes(run, "D") == [(3.8, 1)]
    assert changes(run, "CLK") == [(2.0, 1), (4.0, 0)]
    assert (run.judged, run.first, run.expect) == (4.0, 0, 1)


def test_hold_run_moves_d_after_the_judged_edge_and_keeps_old():
    run = sequential.trial(gated_cell(), sequential.FLOPS["hdffg"].constraints[1], "fall", -0.1, 2.0)
    assert changes(run, "D") == [(3.9, 0)]
    assert run.waves["D"].start == 1
    assert (run.first, run.expect) == (0, 1)


def test_leading_edge_setup_drops_a_before_clk_rises():
    run = sequential.trial(gated_cell(), sequential.FLOPS["hdffg"].constraints[2], 1, 0.3, 2.0)
    assert changes(run, "A") == [(1.7, 0)]
    assert (run.first, run.expect) == (1, 1)


def test_trailing_edge_hold_raises_a_after_clk_falls():
    run = sequential.trial(gated_cell(), sequential.FLOPS["hdffg"].constraints[4], 0, 0.05, 2.0)
    assert run.waves["A"].start == 0
    assert changes(run, "A") == [(4.05, 1)]
    assert (run.first, run.expect) == (0, 0)


def test_pulse_narrower_than_its_ramps_fails():
    cell = gated_cell()
    run = sequential.trial(cell, "pulse_rise", 0, 0.1, 2.0)
    ramps = {pin: 0.2 for pin in run.waves}
    instance = sequential.Instance("r0", run.waves, ramps, 0.02)
    with pytest.raises(CharError, match="CLK of r0: input changes closer than one ramp"):
        sequential.deck("pulse", cell, "", 1.2, [instance], run.stop, [(0.05, None)])


def row_instance(cell, tag):
    waves, _, _ = sequential.row_waves(cell, 2.0)
    return sequential.Instance(tag, waves, {pin: 0.161 for pin in waves}, 0.001)


def test_row_deck_runs_each_load_at_its_own_step():
    cell = gated_cell()
    text, _ = sequential.deck("row", cell, "", 1.2, [row_instance(cell, "row")], 24.0,
                              [(0.0045, 0.001), (0.02, 0.3)])
    lines = text.splitlines()
    first, second = lines.index("alter cload_row 0.001p"), lines.index("alter cload_row 0.3p")
    assert lines[first + 1] == "tran 0.00045n 24n 0 0.0045n"
    assert lines[first + 2].startswith("wrdata wave0.txt ")
    assert lines[second + 1] == "tran 0.002n 24n 0 0.02n"
    assert lines[second + 2].startswith("wrdata wave1.txt ")


def test_row_step_is_a_tenth_of_the_edge_held_to_the_row_step():
    # the gates' guess of an edge: 20 ps plus 25 ns per pF
    assert sequential.row_step(0.001) == pytest.approx(0.0045)
    assert sequential.row_step(0.0234) == sequential.STEP_NS


def test_a_load_for_several_instances_fails():
    cell = gated_cell()
    instances = [row_instance(cell, "l0"), row_instance(cell, "l1")]
    with pytest.raises(CharError, match="a load of 0.001 pF for 2 instances"):
        sequential.deck("row", cell, "", 1.2, instances, 24.0, [(0.0045, 0.001)])


def test_row_with_a_step_short_fails(tmp_path):
    corner = {"name": "typ", "vdd": 1.2}
    with pytest.raises(CharError, match="1 steps for 7 loads"):
        sequential.row_job(gated_cell(), corner, 1, *sequential.kit_index(), tmp_path, [0.001])


# ---- failures ----------------------------------------------------------------

def test_netlist_without_a_storage_node_fails(tmp_path):
    netlist = tmp_path / "hdffg.spice"
    netlist.write_text(flop_netlists.NO_SB)
    with pytest.raises(CharError, match="storage node sb is not in"):
        sequential.flop_cell("hdffg", netlist, 1.0)


def test_netlist_with_every_storage_node_is_taken(tmp_path):
    netlist = tmp_path / "hdffg.spice"
    netlist.write_text(flop_netlists.WHOLE)
    assert sequential.flop_cell("hdffg", netlist, 1.0).ports == ["Q", "CLK", "D", "A", "VDD", "VSS"]


def test_unknown_flop_fails(tmp_path):
    with pytest.raises(CharError, match="no sequential description"):
        sequential.flop_cell("nokit_dff", tmp_path / "x.spice", 1.0)


def flop_project(tmp_path, monkeypatch, netlist_text, ngspice=None):
    """A project of hdffg alone, as test_char builds one for a gate."""
    files = {f"cells/{name}": (ROOT / "cells" / name).read_text() for name in ("hdffg.v", "hdffg.yaml")}
    files["lef/hdffg.lef"] = "MACRO hdffg\n  SIZE 10.56 BY 3.78 ;\nEND hdffg\n"
    return project(tmp_path, monkeypatch, netlist_text, "hdffg", files, ngspice)


GARBLED_NGSPICE = """#!/bin/sh
printf 'time v(x)\\n0 1.2 garbled\\n' > wave0.txt
echo 'leak = not-a-number'
echo 'q = 0'
exit 0
"""


@pytest.mark.parametrize("netlist, ngspice, message", [
    (flop_netlists.NO_SB, None,            "storage node sb is not in"),
    (flop_netlists.WHOLE, GARBLED_NGSPICE, "hdffg typ"),
])
def test_failed_flop_char_writes_no_liberty(tmp_path, monkeypatch, capsys, netlist, ngspice, message):
    from assuredgates.cli import main
    root = flop_project(tmp_path, monkeypatch, netlist, ngspice)
    assert main(["--root", str(root), "char", "--corner", "typ", "--workers", "1"]) == 1
    assert message in capsys.readouterr().err
    assert not (root / "build" / "lib").exists()
    assert not (root / "build" / "verilog").exists()
