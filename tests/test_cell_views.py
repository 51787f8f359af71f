# ------------------------------------------------------------------------
# test_cell_views.py   built cells: LEF against GDS, pin access
# ------------------------------------------------------------------------
# Reads build/ as make cells leaves it; a missing build fails.

from pathlib import Path

import klayout.db as db
import pytest

from assuredgates import kit
from assuredgates.views import access, lef

ROOT = Path(__file__).resolve().parents[1]
BUILT = ["hai22_1", "hnor4_1"]


def built(cell):
    gds = ROOT / "build" / "gds" / f"{cell}.gds"
    assert gds.is_file(), f"{gds} missing: run make cells first"
    return gds


def metal1(gds, cell):
    layout = db.Layout()
    layout.read(str(gds))
    layers = kit.layers()
    top = layout.cell(cell)
    region = db.Region(top.begin_shapes_rec(layout.find_layer(*layers["Metal1"])))
    boundary = db.Region(top.begin_shapes_rec(layout.find_layer(*layers["prBoundary"]))).bbox()
    return region.merged(), boundary


# ---- LEF against GDS -----------------------------------------------------

@pytest.mark.parametrize("cell", BUILT)
def test_lef_agrees_with_gds(cell, tmp_path):
    gds = built(cell)
    out = tmp_path / f"{cell}.lef"
    lef.write_lef(gds, ROOT / "cells" / f"{cell}.spice", cell, out)
    view = lef.read_lef(out)
    region, boundary = metal1(gds, cell)

    # size: 6 sites of 0.48 um by the 3.78 um row
    assert view.size == (boundary.width() / 1000, boundary.height() / 1000)
    assert view.site == "CoreSite"

    # pins and obstructions cover the Metal1 exactly
    covered = db.Region()
    for pin in view.pins:
        for rect in pin.rects:
            covered.insert(db.Box(*(round(v * 1000) for v in rect)))
    for obstruction in view.obstructions:
        if obstruction.layer == "Metal1":
            for rect in obstruction.rects:
                covered.insert(db.Box(*(round(v * 1000) for v in rect)))
    assert (covered.merged() ^ region).is_empty()

    # VSS: the rail from y = -0.22 to 0.22 um across the 2.88 um cell
    vss = view.pin("VSS")
    assert vss.use == "GROUND"
    assert any(rect == (0.0, -0.22, 2.88, 0.22) for rect in vss.rects)


def test_committed_lef_is_rebuilt_equal(tmp_path):
    for cell in BUILT:
        out = tmp_path / f"{cell}.lef"
        lef.write_lef(built(cell), ROOT / "cells" / f"{cell}.spice", cell, out)
        assert out.read_text() == (ROOT / "lef" / f"{cell}.lef").read_text()


# ---- pin access ----------------------------------------------------------

@pytest.mark.parametrize("cell", BUILT)
def test_every_pin_has_two_access_points(cell):
    counts = access.check_pins(ROOT / "lef" / f"{cell}.lef", minimum=2)
    assert all(count >= 2 for count in counts.values())
