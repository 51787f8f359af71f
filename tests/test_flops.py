# ------------------------------------------------------------------------
# test_flops.py   flop bench: search, picks, failures, kit checks
# ------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

from assuredgates.char import flops, nodecap, spice

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests" / "cases"))
import flop_results as cases  # noqa: E402

TYP = {"name": "typ", "process": "tt", "vdd": 1.20, "temp": 25}


# ---- bracketed search ------------------------------------------------------

def threshold(limit, calls=None):
    def passes(value):
        if calls is not None:
            calls.append(value)
        return value >= limit
    return passes


def test_search_passing_exactly_at_the_last_step():
    # Three halvings of [0, 1] reach 0.625 at the last step.
    calls = []
    assert flops.bracketed(threshold(0.625, calls), 0.0, 1.0, steps=3) == 0.625
    assert calls == [1.0, 0.0, 0.5, 0.75, 0.625]


def test_search_just_past_the_last_step():
    assert flops.bracketed(threshold(0.625 + 1e-9), 0.0, 1.0, steps=3) == 0.75


def test_search_at_the_default_steps_resolves_the_bracket():
    low, high = flops.HOLD_NS
    found = flops.bracketed(threshold(-0.0123), low, high)
    assert 0 <= found - (-0.0123) <= (high - low) / 2 ** flops.STEPS


@pytest.mark.parametrize("limit, message", [(2.0, "1.0 fails"), (-1.0, "0.0 passes")])
def test_bracket_without_a_crossing_fails(limit, message):
    with pytest.raises(flops.FlopError, match=message):
        flops.bracketed(threshold(limit), 0.0, 1.0, steps=3)


# ---- worse-of picks ----------------------------------------------------------

def test_worse_of_two_in_both_orders():
    assert flops.worse((1.0, "rise"), (2.0, "fall")) == (2.0, "fall")
    assert flops.worse((2.0, "rise"), (1.0, "fall")) == (2.0, "rise")


def test_worse_of_negative_holds_in_both_orders():
    assert flops.worse((-0.05, "rise"), (-0.02, "fall")) == (-0.02, "fall")
    assert flops.worse((-0.02, "rise"), (-0.05, "fall")) == (-0.02, "rise")


@pytest.mark.parametrize("mine, figure, expected", cases.PICKS)
def test_figures_take_the_worse_edge(mine, figure, expected):
    rows = dict(flops.figures("hdffg", mine, cases.KIT))
    assert rows[figure] == pytest.approx(expected)


# ---- failures --------------------------------------------------------------

def test_unknown_flop_fails():
    with pytest.raises(flops.FlopError, match="nokit_dff: not a flop"):
        flops.flop("nokit_dff")


def test_missing_kit_netlist_fails(tmp_path):
    with pytest.raises(flops.FlopError, match="kit netlist missing"):
        flops.bench(ROOT, ["hdffg"], ROOT / "cells" / "hdffg.spice", "", TYP, tmp_path,
                    kit_netlist=tmp_path / "absent.spice")


def test_failed_extraction_fails(tmp_path):
    # A root without kitpeers.toml: signoff extract refuses it.
    with pytest.raises(flops.FlopError, match="signoff extract"):
        flops.extract_kit(tmp_path, tmp_path / "out")


def test_netlist_without_the_flop_port_fails(tmp_path):
    netlist = tmp_path / "hdffg.spice"
    netlist.write_text(".subckt hdffg Q CLK D VDD VSS\n.ends hdffg\n")
    with pytest.raises(flops.FlopError, match="has no port A"):
        flops.ports_of(netlist, "hdffg")


def garbled_run(text):
    def run(folder, deck):
        Path(folder).mkdir(parents=True, exist_ok=True)
        (Path(folder) / "wave.txt").write_text(text)
        return text
    return run


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("time v(CLK) v(D) v(A) v(q) i(vdd) i(vCLK) i(vD) i(vA)\n0 0 0 0 0 0 0 0 0\n1e-9 0 0 nan 0 0 0 0 0\n",
     "not a row of 9 numbers"),
    ("time v(CLK) v(D) v(A) v(q)\n0 0 0 0 0\n1e-9 0 0 0 0\n", "expected"),
])
def test_garbled_waveform_fails(monkeypatch, tmp_path, text, message):
    monkeypatch.setattr(spice, "run", garbled_run(text))
    cell = flops.flop("hdffg")
    corner = dict(TYP, slew=0.0966, load=0.0234)
    with pytest.raises(flops.FlopError, match=message):
        flops.cycles(cell, ["Q", "CLK", "D", "A", "VDD", "VSS"], ROOT / "cells" / "hdffg.spice",
                     "", corner, tmp_path)


@pytest.mark.parametrize("text, message", [("leak = 1.0e-10\n", "no leakage or no Q"),
                                           ("q = 1.2\n", "no leakage or no Q"),
                                           ("leak = garbled\nq = 1.2\n", "not a number")])
def test_garbled_leakage_output_fails(monkeypatch, tmp_path, text, message):
    monkeypatch.setattr(spice, "run", lambda folder, deck: text)
    cell = flops.flop("hdffg")
    corner = dict(TYP, slew=0.0966, load=0.0234)
    with pytest.raises(flops.FlopError, match=message):
        flops.leakage(cell, ["Q", "CLK", "D", "A", "VDD", "VSS"], ROOT / "cells" / "hdffg.spice",
                      "", corner, tmp_path)


def test_input_changes_out_of_order_fail():
    wave = flops.Wave(0)
    wave.at(2.0, 1)
    with pytest.raises(flops.FlopError, match="not after the last one"):
        wave.at(1.0, 0)


# ---- the kit's flop against its own Liberty ------------------------------------

@pytest.fixture(scope="module")
def kit_typ(tmp_path_factory):
    folder = tmp_path_factory.mktemp("kit_flop")
    corner = flops.at_point(flops.locked_corner(ROOT, "typ"))
    netlist = flops.extract_kit(ROOT, folder)
    return flops.measure(flops.KIT_FLOP, netlist, spice.header(corner), corner, folder, 2), netlist


@pytest.mark.parametrize("edge, table", [("rise_ns", "cell_rise"), ("fall_ns", "cell_fall")])
def test_kit_clock_to_q_against_its_liberty(kit_typ, edge, table):
    # The bench's extracted flop runs at 0.89 to 0.95 of the kit's table,
    # as the gates did; a factor of 2 or the wrong CLK edge falls outside.
    liberty = cases.kit_table(table, flops.SLEW_INDEX, flops.LOAD_INDEX)
    assert 0.85 <= kit_typ[0][edge] / liberty <= 1.00


def test_kit_energy_against_its_liberty(kit_typ):
    # The CLK pin's internal energy for D = 0 held, rise plus fall, in fJ.
    liberty = cases.kit_clock_energy_d0(flops.SLEW_INDEX)
    assert kit_typ[0]["held_fJ"][0] == pytest.approx(liberty, rel=0.30)


def test_kit_leakage_against_its_liberty(kit_typ):
    for state in kit_typ[0]["leakage"]:
        liberty = cases.kit_leakage(state["CLK"], state["D"], state["Q"])
        assert state["pW"] == pytest.approx(liberty, rel=0.20), state


def test_kit_hold_against_a_deck_written_apart(kit_typ, tmp_path):
    # At the hold found Q keeps the old D within the bench's 10 % growth
    # of clock to Q; 25 ps sooner it does not.
    hold = kit_typ[0]["hold_ns"]["fall"]
    _, reference = cases.hold_deck(tmp_path / "late", kit_typ[1], 1.0)
    kept, delay = cases.hold_deck(tmp_path / "at", kit_typ[1], hold)
    assert kept > 0.9 * 1.2 and delay <= 1.10 * reference
    lost, delay = cases.hold_deck(tmp_path / "before", kit_typ[1], hold - 0.025)
    assert lost < 0.1 * 1.2 or delay is None or delay > 1.10 * reference


# ---- storage-node capacitance ------------------------------------------------

def test_node_capacitance_against_a_hand_value(tmp_path):
    # 10 fF by hand; the 10 kohm leak must not move it.
    netlist = ROOT / "tests" / "cases" / "node_rc.spice"
    value = nodecap.capacitance("probe_rc", ["VDD", "VSS"], netlist, spice.header(TYP), TYP,
                                {}, "x", tmp_path)
    assert value == pytest.approx(10.0, rel=0.01)


def test_node_capacitance_of_an_unknown_flop_fails(tmp_path):
    with pytest.raises(flops.FlopError, match="no states"):
        nodecap.storage_nodes("nokit_dff", ROOT / "cells" / "hdffg.spice", "", TYP, tmp_path)


@pytest.mark.parametrize("text, message", [("", "no capacitance"), ("farads = garbled\n", "not a number"),
                                           ("farads = -1e-15\n", "not positive")])
def test_garbled_capacitance_output_fails(monkeypatch, tmp_path, text, message):
    monkeypatch.setattr(spice, "run", lambda folder, deck: text)
    with pytest.raises(flops.FlopError, match=message):
        nodecap.capacitance("probe_rc", ["VDD", "VSS"], ROOT / "tests" / "cases" / "node_rc.spice",
                            "", TYP, {}, "x", tmp_path)


def test_node_missing_from_the_cell_fails(tmp_path):
    with pytest.raises(flops.FlopError, match="has no node sb"):
        nodecap.capacitance("probe_rc", ["VDD", "VSS"], ROOT / "tests" / "cases" / "node_rc.spice",
                            "", TYP, {}, "sb", tmp_path)
