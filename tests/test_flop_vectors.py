# ------------------------------------------------------------------------
# test_flop_vectors.py   signoff's vectors for hdffg keep A still
# ------------------------------------------------------------------------
# hdffg's A may move only while CLK is low (review finding R3); signoff's
# logic check runs the sequence of its [[cell]] entry as written.

import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def configured(cell):
    with (ROOT / "signoff" / "assuredgates.toml").open("rb") as file:
        entries = tomllib.load(file).get("cell", [])
    return next(entry["vectors"] for entry in entries if entry["name"] == cell)


def moves_of_a_with_clk_high(vectors):
    """Vectors, by index, that change A while CLK is high before or after."""
    state, found = {"CLK": "0", "A": "0", "D": "0"}, []
    for index, vector in enumerate(vectors):
        words = [word for word in vector.split() if word != "?"]
        change = dict(word.split("=") for word in words)
        assert set(change) <= set(state), f"vector {vector!r} names an unknown pin"
        after = dict(state, **change)
        if after["A"] != state["A"] and "1" in (state["CLK"], after["CLK"]):
            found.append(index)
        state = after
    return found


def test_hdffg_vectors_move_a_only_while_clk_is_low():
    assert moves_of_a_with_clk_high(configured("hdffg")) == []


@pytest.mark.parametrize("vectors, found", [
    (["A=1", "CLK=1", "A=0"],   [2]),     # A falls in the high phase
    (["CLK=1 A=1"],             [0]),     # A moves with the rising edge
    (["CLK=1", "CLK=0 A=1"],    [1]),     # A moves with the falling edge
    (["A=1", "CLK=1", "CLK=0"], []),
])
def test_a_move_in_the_high_phase_is_found(vectors, found):
    assert moves_of_a_with_clk_high(vectors) == found


def test_hdffg_vectors_capture_both_levels_and_hold_against_d():
    # Q after each falling edge, and whether A was high there.
    state, edges = {"CLK": "0", "A": "0", "D": "0"}, []
    for vector in configured("hdffg"):
        change = dict(word.split("=") for word in vector.split() if word != "?")
        if state["CLK"] == "1" and change.get("CLK") == "0":
            edges.append((state["A"], state["D"]))
        state = dict(state, **change)
    assert ("1", "1") in edges and ("1", "0") in edges
    assert any(a == "0" for a, _ in edges)
