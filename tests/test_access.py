# ------------------------------------------------------------------------
# test_access.py   Via1 access points counted as the block router does
# ------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

from assuredgates import kit
from assuredgates.views import lef as lefview
from assuredgates.views.access import (AccessError, access_points, check_pins, kit_setup,
                                       read_vias)
from assuredgates.views.lef import Lef, Obstruction, Pin

sys.path.insert(0, str(Path(__file__).parent))
from cases import hai22_1_metal2_straps  # noqa: E402

RULES = kit.rules()
M1_B, V1_A, V1_B, M2_B = (kit.rule(RULES, k) for k in ("M1_b", "V1_a", "V1_b", "Mn_b"))
TRACK   = 0.48                  # first Metal2 track inside a cell
STRIP   = 0.16                  # M1.a, the narrowest pin strip
WIDTH   = 1.44                  # a three-site cell
STEP    = 0.005                 # the kit's drawing grid


def strip(x=TRACK, bottom=1.0, top=1.6, half=STRIP / 2):
    return (round(x - half, 3), bottom, round(x + half, 3), top)


def vias():
    return kit_setup()[0]


def via_half_widths():
    """Least half width of the narrowest Via1's Metal1 and Metal2 across x."""
    metal1 = min(v.metal1[2] for v in vias()) / 1000
    metal2 = min(v.metal2[2] for v in vias()) / 1000
    return metal1, metal2


# ---- the kit's vias ------------------------------------------------------

def test_narrowest_vias_are_the_single_cut_four():
    names = sorted(v.name for v in vias())
    assert names == ["Via1_XX", "Via1_XY", "Via1_YX", "Via1_YY"]
    # Via1_YY: 0.21 by 0.29 um of Metal1 and 0.20 by 0.29 of Metal2
    yy = next(v for v in vias() if v.name == "Via1_YY")
    assert (yy.metal1, yy.cut, yy.metal2) == ((-105, -145, 105, 145), (-95, -95, 95, 95),
                                              (-100, -145, 100, 145))


def test_missing_tech_lef_fails(tmp_path):
    with pytest.raises(AccessError, match="tech LEF missing"):
        read_vias(tmp_path / "absent.lef")


def test_tech_lef_without_via1_fails(tmp_path):
    path = tmp_path / "nokit_tech.lef"
    path.write_text("VERSION 5.7 ;\nLAYER Metal1\n  TYPE ROUTING ;\nEND Metal1\nEND LIBRARY\n")
    with pytest.raises(AccessError, match="no single-cut Via1 VIA"):
        read_vias(path)


def test_garbled_via_rect_fails(tmp_path):
    path = tmp_path / "nokit_tech.lef"
    path.write_text("VIA Via1_XX DEFAULT\n  LAYER Metal1 ;\n    RECT -0.145 -0.105 0.145 ;\n"
                    "  LAYER Via1 ;\n    RECT -0.095 -0.095 0.095 0.095 ;\n"
                    "  LAYER Metal2 ;\n    RECT -0.145 -0.1 0.145 0.1 ;\nEND Via1_XX\n")
    with pytest.raises(AccessError, match="bad RECT"):
        read_vias(path)


# ---- one pin -------------------------------------------------------------

def test_free_strip_counts_from_the_bottom():
    # A lone 0.6 um strip: points at its bottom and V1.a + V1.b above.
    points = access_points([strip()], cell_width=WIDTH)
    assert points == [(TRACK, 1.0), (TRACK, round(1.0 + V1_A + V1_B, 3))]


def test_edge_track_counts_zero():
    assert access_points([strip(x=0.96)], cell_width=0.96) == []
    assert len(access_points([strip(x=0.96)], cell_width=WIDTH)) == 2
    assert access_points([strip(x=0.0)], cell_width=0.96) == []


def test_off_track_pin_counts_zero():
    assert access_points([strip(x=0.7)], cell_width=WIDTH) == []


def test_metal1_beside_a_strip_takes_the_via_enclosure():
    # T4: the via's Metal1 sticks out of a 0.16 um strip, so another net's
    # Metal1 at M1.b from the strip is too near; it must clear the via.
    metal1_half, _ = via_half_widths()
    overhang = round(metal1_half - STRIP / 2, 3)
    edge = TRACK + STRIP / 2
    for gap, expected in ((M1_B, 0), (round(M1_B + overhang - STEP, 3), 0),
                          (round(M1_B + overhang, 3), 2)):
        other = (round(edge + gap, 3), 0.5, round(edge + gap + 0.2, 3), 2.0)
        found = access_points([strip()], {"Metal1": [other]}, cell_width=WIDTH)
        assert len(found) == expected, (gap, found)


def test_metal2_just_closer_than_m2b_blocks():
    _, metal2_half = via_half_widths()
    for gap, expected in ((round(M2_B - STEP, 3), 0), (M2_B, 2)):
        left = round(TRACK + metal2_half + gap, 3)
        other = (left, 0.5, round(left + 0.2, 3), 2.0)
        found = access_points([strip()], {"Metal2": [other]}, cell_width=WIDTH)
        assert len(found) == expected, (gap, found)


def test_via1_just_closer_than_v1b_blocks():
    # A 0.4 um strip holds one via, and the blocker runs beside all of it.
    for gap, expected in ((round(V1_B - STEP, 3), 0), (V1_B, 1)):
        left = round(TRACK + V1_A / 2 + gap, 3)
        other = (left, 1.0, round(left + V1_A, 3), round(1.0 + V1_A, 3))
        found = access_points([strip(bottom=0.9, top=1.3)], {"Via1": [other]}, cell_width=WIDTH)
        assert len(found) == expected, (gap, found)


def test_union_of_rects_counts():
    low, high = strip(top=1.3), strip(bottom=1.3)
    assert access_points([low, high], cell_width=WIDTH) == access_points([strip()], cell_width=WIDTH)


# ---- a whole macro -------------------------------------------------------

def _lef(order):
    pins = {"P": Pin("P", "INPUT", "SIGNAL", ports=[[("Metal1", strip(top=2.0))]]),
            "Q": Pin("Q", "OUTPUT", "SIGNAL", ports=[[("Metal1", strip(x=0.96, top=1.2))]]),
            "VDD": Pin("VDD", "INOUT", "POWER", ports=[[("Metal1", (0, 3.56, 1.44, 4.0))]])}
    return Lef("cell", size=(WIDTH, 3.78), pins=[pins[n] for n in order])


@pytest.mark.parametrize("order", [("P", "Q", "VDD"), ("VDD", "Q", "P")])
def test_check_pins_names_the_failing_pin(order):
    with pytest.raises(AccessError, match=r"Q has 1$") as caught:
        check_pins(_lef(order), minimum=2)
    assert caught.value.failing == ["Q"]
    assert caught.value.counts == {"P": 3, "Q": 1}
    assert check_pins(_lef(order), minimum=1) == {n: {"P": 3, "Q": 1}[n] for n in order
                                                  if n != "VDD"}


def test_obstruction_metal2_over_a_pin_blocks_it():
    lef = _lef(("P", "Q", "VDD"))
    lef.obstructions.append(Obstruction("Metal2", [(0.38, 0.5, 0.58, 2.5)]))
    with pytest.raises(AccessError, match="P has 0"):
        check_pins(lef, minimum=1)


def test_pin_on_metal2_fails():
    lef = _lef(("P", "Q", "VDD"))
    lef.pins[0].ports.append([("Metal2", (0.38, 1.0, 0.58, 2.0))])
    with pytest.raises(AccessError, match="pin P has shapes on Metal2"):
        check_pins(lef, minimum=1)


def test_first_landing_hai22_1_fails_on_a1_and_b1(tmp_path):
    # The LEF that stopped the trial block: its Metal2 straps cover A1 and B1.
    with pytest.raises(AccessError) as caught:
        check_pins(hai22_1_metal2_straps.write(tmp_path))
    assert caught.value.failing == ["A1", "B1"]
    assert caught.value.counts["A1"] == 0 and caught.value.counts["B1"] == 0


def test_missing_lef_fails(tmp_path):
    with pytest.raises(lefview.LefError, match="LEF missing"):
        check_pins(tmp_path / "absent.lef")


def test_hand_count_of_a_known_pin():
    # A 0.16 by 1.25 um strip at x 0.48 from y 1.0: points at 1.0, 1.41,
    # 1.82 and 2.23 (V1.a + V1.b = 0.41 apart), the last 0.02 below its top.
    assert access_points([strip(top=2.25)], cell_width=WIDTH) == [
        (TRACK, 1.0), (TRACK, 1.41), (TRACK, 1.82), (TRACK, 2.23)]
