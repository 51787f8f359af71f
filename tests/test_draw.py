# ------------------------------------------------------------------------
# test_draw.py   Metal1 pieces grown to M1.d in the drawing
# ------------------------------------------------------------------------

import klayout.db as db
import pytest

from assuredgates import template
from assuredgates.draw.gds import DrawError, grow_to_area

TECH  = template.tech()
WIDTH = 4800                         # cell width, nm

# A piece 0.01 um2 under M1.d: the kit's Metal1 width, 500 nm long.
SHORT = (2000, 1600, 2000 + TECH.m1_width, 2100)


def ring(piece, gap, sides=("top", "bottom", "left", "right")):
    """Another net's Metal1 around the piece, gap from it on each side named."""
    x0, y0, x1, y1 = piece
    boxes = {"top":    (x0 - 600, y1 + gap, x1 + 600, y1 + gap + 200),
             "bottom": (x0 - 600, y0 - gap - 200, x1 + 600, y0 - gap),
             "left":   (x0 - gap - 200, y0 - 600, x0 - gap, y1 + 600),
             "right":  (x1 + gap, y0 - 600, x1 + gap + 200, y1 + 600)}
    region = db.Region()
    for side in sides:
        region.insert(db.Box(*boxes[side]))
    return region


def grown(others):
    metal1 = {"s": db.Region(db.Box(*SHORT)), "ck": others}
    return grow_to_area("hdffor", "s", metal1, TECH, WIDTH)


def test_the_short_piece_is_under_m1_d_by_0_01_um2():
    area = (SHORT[2] - SHORT[0]) * (SHORT[3] - SHORT[1])
    assert TECH.m1_area - area == 10_000


def test_a_short_piece_with_free_room_is_grown_to_m1_d():
    region = grown(db.Region())
    assert region.count() == 1 and region.area() >= TECH.m1_area


def test_a_short_piece_blocked_above_and_below_is_lengthened_sideways():
    region = grown(ring(SHORT, TECH.m1_space, ("top", "bottom")))
    box = region.bbox()
    assert region.area() >= TECH.m1_area
    assert (box.bottom, box.top) == (SHORT[1], SHORT[3]) and box.width() > TECH.m1_width


def test_a_short_piece_boxed_in_at_m1_b_fails_naming_the_net_and_area():
    with pytest.raises(DrawError, match=r"net s Metal1 area 0\.0800 um2 is under M1\.d and "
                                        r"can't be grown; boxed in by ck"):
        grown(ring(SHORT, TECH.m1_space))


def test_a_grown_piece_keeps_m1_b_from_the_other_net():
    others = ring(SHORT, TECH.m1_space + 60, ("top", "bottom", "left"))
    region = grown(others)
    assert region.area() >= TECH.m1_area
    assert region.separation_check(others, TECH.m1_space).is_empty()
