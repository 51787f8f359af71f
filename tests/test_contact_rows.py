# ------------------------------------------------------------------------
# test_contact_rows.py   strap contacts set against the Metal1 routing rows
# ------------------------------------------------------------------------

import dataclasses
from pathlib import Path

import pytest

from assuredgates import netlist, rules, template
from assuredgates.layout import LayoutError, devices, free_rows, make_strap, stacked
from assuredgates.place.model import place
from assuredgates.route.grid import build_grid
from assuredgates.route.model import route

ROOT = Path(__file__).resolve().parents[1]
TECH = template.tech()
ROWS = template.metal1_rows(TECH)
HALF = TECH.m1_width // 2


def one_contact(bottom, kind="p", net="inner"):
    """A one-contact strap whose contact starts at bottom (nm)."""
    return stacked(TECH, kind, net, 0, bottom, 1)


# ---- the M1.b limit ------------------------------------------------------

# A run's Metal1 reaches M1.c1 past its contact; a row is free of it where
# the row's own wire keeps M1.b.
@pytest.mark.parametrize("gap, free", [(TECH.m1_space, 1), (TECH.m1_space - 5, 0)])
def test_row_above_a_run_at_and_past_m1b(gap, free):
    row = 3150
    top = row - HALF - gap
    strap = one_contact(top - TECH.m1_cont_endcap - TECH.cont)
    assert strap.box[3] == top
    assert free_rows(strap, [row], TECH) == free


@pytest.mark.parametrize("gap, free", [(TECH.m1_space, 1), (TECH.m1_space - 5, 0)])
def test_row_below_a_run_at_and_past_m1b(gap, free):
    row = 630
    bottom = row + HALF + gap
    strap = one_contact(bottom + TECH.m1_cont_endcap)
    assert strap.box[1] == bottom
    assert free_rows(strap, [row], TECH) == free


def test_a_supply_run_to_its_rail_frees_no_row_below():
    strap = one_contact(2000, kind="n", net="VSS")
    assert free_rows(strap, [630], TECH) == 0
    assert free_rows(strap, [3150], TECH) == 1


# ---- the stack's place ---------------------------------------------------

def test_tap_rule_pmos_stack_steps_down_to_free_the_top_row():
    # hai22_1's 1.07 um PMOS under the tap rule: centred, the run of the
    # lower two contacts ends 175 nm under row 3.15 um's wire.
    strap = make_strap(TECH, "p", "net3", 0, 2230, 3300, ROWS)
    assert strap.contacts[0][1] == 2340
    centred = stacked(TECH, "p", "net3", 0, 2345, 3)
    assert free_rows(strap, ROWS, TECH) > free_rows(centred, ROWS, TECH)


def test_stack_stays_centred_where_no_step_frees_more():
    # the same PMOS 10 nm lower, as without the tap rule
    assert make_strap(TECH, "p", "net3", 0, 2220, 3290, ROWS).contacts[0][1] == 2335


# A 0.74 um NMOS leaves 100 nm of room: starts 560 to 660, centre 610. A
# row at 1410 is free only of stacks at 600 or lower, one at 310 only of
# stacks at 620 or higher: the best lies below the centre, then above it.
@pytest.mark.parametrize("row, start", [(1410, 600), (310, 620)])
def test_most_free_rows_on_either_side_of_the_centre(row, start):
    assert make_strap(TECH, "n", "inner", 0, 490, 1230, [row]).contacts[0][1] == start


def test_diffusion_too_narrow_for_a_contact_fails():
    narrow = TECH.cont + 2 * TECH.cont_in_activ - 5
    with pytest.raises(LayoutError, match="holds no contact"):
        make_strap(TECH, "n", "inner", 0, 490, 490 + narrow, ROWS)


# ---- rows 5 nm apart -----------------------------------------------------

# hai22_1's first 6-site placement routed 10 nm below the tap rule's rows
# and was proved unroutable at them while its stacks were centred.
@pytest.fixture(scope="module")
def hai22_1():
    cell = netlist.read_cell(ROOT / "cells" / "hai22_1.spice", "hai22_1")
    relaxed = dataclasses.replace(rules.read_rules(ROOT / "hard.yaml"), tap_distance=20000)
    return cell, relaxed


@pytest.mark.parametrize("rows", [(485, 3295), (490, 3300)])
def test_hai22_1_routes_on_the_same_grid_5_nm_apart(hai22_1, rows):
    cell, relaxed = hai22_1
    placement = place(cell, TECH, relaxed, rows=rows)
    geometry = devices(placement, TECH)
    assert placement.sites == 6
    assert build_grid(cell, geometry, TECH).rows == ROWS
    route(cell, geometry, TECH)
