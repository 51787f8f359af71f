# ------------------------------------------------------------------------
# test_flop_rows.py   hdffg's light-load Q edges against a fine step
# ------------------------------------------------------------------------
# The slow Liberty's CLK to Q tables at the lightest load are held to a run
# of the project's own row deck at a largest step of 1 ps, on hdffg drawn
# and extracted here, within the tolerance of signoff's arcs check.

import shutil
from pathlib import Path

import pytest

from assuredgates.char import flops, sequential
from assuredgates.char.run import kit_index
from assuredgates.views.liberty import read_library

ROOT = Path(__file__).resolve().parents[1]
SLOW = ROOT / "lib" / "assuredgates_slow_1p08V_125C.lib"

# ---- settings ----------------------------------------------------------------

SLEW_INDEX   = 1                 # 0.0966 ns
LOAD_INDEX   = 0                 # 0.001 pF
FINE_STEP_NS = 0.001             # a fiftieth of Q's edge there
SHARE        = 0.05              # signoff's arcs tolerance: 5 %
FLOOR_NS     = 0.002             # or 2 ps

# Liberty table: row field and edge
TABLES = {
    "cell_rise":       ("delay", "rise"),
    "cell_fall":       ("delay", "fall"),
    "rise_transition": ("slew",  "rise"),
    "fall_transition": ("slew",  "fall"),
}


def within(table, fine):
    """True when a tabled value is within 5 % of the fine run, or 2 ps."""
    return abs(table - fine) <= max(SHARE * abs(fine), FLOOR_NS)


# ---- tolerance ---------------------------------------------------------------

@pytest.mark.parametrize("table, fine, passes", [
    (0.05249, 0.0500, True),     # just inside 5 %
    (0.05251, 0.0500, False),    # just past 5 %
    (0.02199, 0.0200, True),     # just inside 2 ps, over 5 %
    (0.02201, 0.0200, False),    # just past 2 ps
    (0.0500,  0.0525, True),     # low by 2.5 ps, within 5 % of the run
    (0.0474,  0.0500, False),    # 2.6 ps low
])
def test_tolerance_at_its_limits(table, fine, passes):
    assert within(table, fine) == passes


# ---- the run -----------------------------------------------------------------

@pytest.fixture(scope="module")
def fine_row(hdffg_extracted, tmp_path_factory):
    """The row deck at slow, slew 0.0966 ns, with the lightest load's
    transient at the fine step and every other at its own."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH; this check can't run")
    corner = flops.locked_corner(ROOT, "slow")
    slews, loads = kit_index()
    steps = [sequential.row_step(load) for load in loads]
    steps[LOAD_INDEX] = FINE_STEP_NS
    cell = sequential.flop_cell("hdffg", hdffg_extracted, 1.0)
    return sequential.row_job(cell, corner, SLEW_INDEX, slews, loads,
                              tmp_path_factory.mktemp("row"), steps)


@pytest.mark.parametrize("name", list(TABLES))
def test_slow_light_load_matches_a_fine_step(fine_row, name):
    arc = read_library(SLOW)["hdffg"]["arcs"][0]
    field, edge = TABLES[name]
    table = arc[name][SLEW_INDEX][LOAD_INDEX]
    fine = fine_row["loads"][LOAD_INDEX][edge][field]
    assert within(table, fine), \
        f"{name}: Liberty {table * 1e3:.2f} ps, fine step {fine * 1e3:.2f} ps"
