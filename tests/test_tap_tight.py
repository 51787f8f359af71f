# ------------------------------------------------------------------------
# test_tap_tight.py   which cells sit at the tap limit (review R10)
# ------------------------------------------------------------------------
# The drop_tap_constraint fault bites only on a cell whose placement moves
# once the tap rule is gone. Each cell is placed twice, with hard.yaml and
# with a copy whose tap_distance_um is LU.a's 20 um, and the rows compared.

import tomllib
from pathlib import Path

import pytest

from assuredgates import netlist, rules, template
from assuredgates.place.model import place

ROOT = Path(__file__).resolve().parents[1]


def library_cells():
    """The gates of [library]: a flop's rows come from its stage placer's
    own edges, which the fault leaves alone, and the whole-cell model
    doesn't close on a flop."""
    with (ROOT / "signoff" / "assuredgates.toml").open("rb") as file:
        cells = tomllib.load(file)["library"]["cells"]
    return [cell for cell in cells if not (ROOT / "cells" / f"{cell}.yaml").is_file()]


def rows(cell_name, hard):
    cell = netlist.read_cell(ROOT / "cells" / f"{cell_name}.spice", cell_name)
    placement = place(cell, template.tech(), hard)
    return placement.nmos_bottom, placement.pmos_top


@pytest.fixture(scope="module")
def tightness(tmp_path_factory):
    relaxed_file = tmp_path_factory.mktemp("relaxed") / "hard.yaml"
    text = (ROOT / "hard.yaml").read_text()
    relaxed_text = text.replace("tap_distance_um:     1.40", "tap_distance_um:    20.00")
    assert relaxed_text != text, "hard.yaml's tap_distance_um line has moved"
    relaxed_file.write_text(relaxed_text)
    clean, relaxed = rules.read_rules(ROOT / "hard.yaml"), rules.read_rules(relaxed_file)

    found = {}
    for cell in library_cells():
        found[cell] = {"clean": rows(cell, clean), "relaxed": rows(cell, relaxed)}
    return found


def test_some_cell_has_a_tight_tap_constraint(tightness):
    tight = {cell: rows["clean"] != rows["relaxed"] for cell, rows in tightness.items()}
    print("tight tap constraint:", tight, tightness)
    assert any(tight.values()), f"no cell moves without the tap rule: {tightness}"


def test_without_the_rule_the_pmos_row_leaves_its_tap(tightness):
    # The PMOS outer edge falls with the row, so its inner edge passes
    # 1.40 um from the n-tap; the checker must see it.
    for cell, rows in tightness.items():
        if rows["clean"] != rows["relaxed"]:
            assert rows["relaxed"][1] < rows["clean"][1], cell
