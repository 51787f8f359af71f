# ------------------------------------------------------------------------
# test_cell_views.py   committed LEF views: pin access by our count
# ------------------------------------------------------------------------
# signoff's lef and rebuilt checks judge the LEF against the GDS and the
# build; this file holds only the project's own access count.

from pathlib import Path

import pytest

from assuredgates.views import access

ROOT  = Path(__file__).resolve().parents[1]
CELLS = sorted(path.stem for path in (ROOT / "lef").glob("*.lef"))


def test_every_committed_cell_is_counted():
    assert CELLS == ["hai22_1", "hdffg", "hnor4_1"]


@pytest.mark.parametrize("cell", CELLS)
def test_every_pin_has_two_access_points(cell):
    counts = access.check_pins(ROOT / "lef" / f"{cell}.lef", minimum=2)
    assert counts and all(count >= 2 for count in counts.values())
