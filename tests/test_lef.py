# ------------------------------------------------------------------------
# test_lef.py   the LEF view written from a GDS, and read back
# ------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parent / "cases"))

import lef_layouts                                          # noqa: E402
from assuredgates.views.lef import LefError, read_lef, write_lef   # noqa: E402

KIT_LEF = "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"


def test_two_pin_cell_read_back(tmp_path):
    gds, spice = lef_layouts.two_pin_cell(tmp_path)
    lef = read_lef(write_lef(gds, spice, "tcell", tmp_path / "tcell.lef"))
    assert lef.name == "tcell" and lef.site == "CoreSite" and lef.size == (1.44, 3.78)
    assert [(p.name, p.direction, p.use, p.shape) for p in lef.pins] == [
        ("Y", "OUTPUT", "SIGNAL", None), ("A", "INPUT", "SIGNAL", None),
        ("VDD", "INOUT", "POWER", "ABUTMENT"), ("VSS", "INOUT", "GROUND", "ABUTMENT")]
    # Y = bar 0.855..1.085 x 0.61..3.175 plus stub 1.085..1.3 x 1.52..1.85.
    # Horizontal slabs cut at y 0.61 1.52 1.85 3.175 give 3 rectangles,
    # vertical slabs cut at x 0.855 1.085 1.3 give 2: the bar whole and the
    # stub, (0.855, 0.61, 1.085, 3.175) and (1.085, 1.52, 1.3, 1.85).
    assert lef.pin("Y").rects == [(0.855, 0.61, 1.085, 3.175), (1.085, 1.52, 1.3, 1.85)]
    assert lef.pin("A").rects == [(0.31, 1.52, 0.625, 1.85)]
    # VSS: rail -0.22..0.22 full width and strap 0.33..0.59 up to 1.21 merge
    # to a T; horizontal slabs give the rail and the strap above it (2).
    assert lef.pin("VSS").rects == [(0.0, -0.22, 1.44, 0.22), (0.33, 0.22, 0.59, 1.21)]
    # the unlabelled Metal1 (under label n1, not a port), Via1 and Metal2
    assert [(o.layer, o.rects) for o in lef.obstructions] == [
        ("Metal1", [(0.1, 2.4, 0.6, 2.8)]), ("Via1", [(0.2, 2.5, 0.39, 2.69)]),
        ("Metal2", [(0.15, 2.45, 1.2, 2.74)])]


def test_two_writes_byte_identical(tmp_path):
    gds, spice = lef_layouts.two_pin_cell(tmp_path)
    one = write_lef(gds, spice, "tcell", tmp_path / "one.lef").read_bytes()
    two = write_lef(gds, spice, "tcell", tmp_path / "two.lef").read_bytes()
    assert one == two


def _no_label_a(tmp_path):
    labels = dict(lef_layouts.TWO_PIN_LABELS)
    del labels["A"]
    return lef_layouts.two_pin_cell(tmp_path, labels=labels)


def _label_in_air(tmp_path):
    return lef_layouts.two_pin_cell(
        tmp_path, labels={**lef_layouts.TWO_PIN_LABELS, "A": (0.2, 1.0)})


def _garbled_spice(tmp_path):
    gds, spice = lef_layouts.two_pin_cell(tmp_path)
    spice.write_text(".subckt tcell Y A VDD VSS\nXMN0 Y A\n.ends tcell\n")
    return gds, spice


def _no_top_cell(tmp_path):
    gds, spice = lef_layouts.two_pin_cell(tmp_path)
    lef_layouts.write_gds(gds, "other", 1.44, lef_layouts.TWO_PIN_METAL1, {})
    return gds, spice


def _no_gds(tmp_path):
    gds, spice = lef_layouts.two_pin_cell(tmp_path)
    gds.unlink()
    return gds, spice


@pytest.mark.parametrize("make, message", [
    (_no_gds, r"GDS missing: .*tcell\.gds"),
    (_no_top_cell, r"has no cell tcell \(top cells: other\)"),
    (_no_label_a, r"port A of the schematic has no label"),
    (_label_in_air, r"label A at \(0\.2, 1\) is on no Metal1"),
    (_garbled_spice, r"instance XMN0 is not a four-terminal MOS device"),
    (lambda d: lef_layouts.two_pin_cell(d, width=1.5), r"width 1\.5 um is not a multiple"),
    (lambda d: lef_layouts.two_pin_cell(d, boundary=False), r"no prBoundary"),
])
def test_bad_input_fails_clearly(tmp_path, make, message):
    gds, spice = make(tmp_path)
    with pytest.raises(LefError, match=message):
        write_lef(gds, spice, "tcell", tmp_path / "tcell.lef")


def test_reads_kit_lef():
    from assuredgates import kit
    lef = read_lef(kit.kit_root() / KIT_LEF, macro="sg13g2_inv_1")
    assert lef.size == (1.44, 3.78)
    assert lef.pin("Y").rects == [(0.855, 0.61, 1.085, 3.175)]
