# ------------------------------------------------------------------------
# test_access.py   Via1 access points on the Metal2 tracks
# ------------------------------------------------------------------------

import pytest

from assuredgates import kit
from assuredgates.views.access import AccessError, access_points, check_pins
from assuredgates.views.lef import Lef, Pin

RULES = kit.rules()
A, B, C, C1 = (kit.rule(RULES, k) for k in ("V1_a", "V1_b", "V1_c", "V1_c1"))
NARROW = 0.005                                 # 5 nm short of a fit
TRACK = 0.48                                   # first Metal2 track inside a cell


def fitting(x=TRACK, y=1.0, extra_x=0.0, extra_y=0.0, vias=1):
    """A rect exactly holding `vias` vias on track x (V1.c1 above and below)."""
    half = A / 2 + C
    return (round(x - half, 4), y, round(x + half + extra_x, 4),
            round(y + A + 2 * C1 + (vias - 1) * (A + B) + extra_y, 4))


def test_just_wide_enough_counts_one():
    assert access_points([fitting()], cell_width=1.44) == [(TRACK, round(1.0 + A / 2 + C1, 4))]


@pytest.mark.parametrize("extra_x, extra_y", [(-NARROW, 0.0), (0.0, -NARROW)])
def test_five_nm_short_counts_zero(extra_x, extra_y):
    assert access_points([fitting(extra_x=extra_x, extra_y=extra_y)], cell_width=1.44) == []


def test_two_places_on_one_track():
    assert len(access_points([fitting(vias=2)], cell_width=1.44)) == 2
    assert len(access_points([fitting(vias=2, extra_y=-NARROW)], cell_width=1.44)) == 1


def test_union_of_rects_counts():
    # the fitting rect cut in two at mid height still holds the via
    x1, y1, x2, y2 = fitting()
    assert len(access_points([(x1, y1, x2, 1.1), (x1, 1.1, x2, y2)], cell_width=1.44)) == 1


def test_edge_track_counts_zero():
    on_edge = fitting(x=0.96)
    assert access_points([on_edge], cell_width=0.96) == []
    assert len(access_points([on_edge], cell_width=1.44)) == 1
    assert access_points([fitting(x=0.0)], cell_width=0.96) == []


def _lef(order):
    pins = {"P": Pin("P", "INPUT", "SIGNAL", ports=[[("Metal1", fitting(vias=3))]]),
            "Q": Pin("Q", "OUTPUT", "SIGNAL", ports=[[("Metal1", fitting(x=0.96))]]),
            "VDD": Pin("VDD", "INOUT", "POWER", ports=[[("Metal1", (0, 3.56, 1.44, 4.0))]])}
    return Lef("cell", size=(1.44, 3.78), pins=[pins[n] for n in order])


@pytest.mark.parametrize("order", [("P", "Q", "VDD"), ("VDD", "Q", "P")])
def test_check_pins_names_the_failing_pin(order):
    with pytest.raises(AccessError, match=r"Q has 1$") as caught:
        check_pins(_lef(order), minimum=2)
    assert caught.value.failing == ["Q"]
    assert caught.value.counts == {"P": 3, "Q": 1}
    assert check_pins(_lef(order), minimum=1) == {n: {"P": 3, "Q": 1}[n] for n in order
                                                  if n != "VDD"}
