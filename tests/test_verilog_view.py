# ------------------------------------------------------------------------
# test_verilog_view.py   specify delays of the view against the Liberty
# ------------------------------------------------------------------------

import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parent / "cases"))

import liberty_results                                             # noqa: E402
from assuredgates.views.liberty import write_library               # noqa: E402
from assuredgates.views.verilog import ViewError, verify_view, write_view   # noqa: E402

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture
def liberty(tmp_path):
    return write_library(liberty_results.corner_results(), tmp_path / "lib")


def view(cell, liberty, tmp_path, **point):
    return write_view(cell, ROOT / "cells" / f"{cell}.v", liberty,
                      tmp_path / "verilog" / f"{cell}.v", **point)


# ---- the written view ----------------------------------------------------

@pytest.mark.parametrize("cell", ["hnor4_1", "hai22_1"])
def test_written_view_passes(tmp_path, liberty, cell):
    path = view(cell, liberty, tmp_path)
    verify_view(path, liberty)
    text = path.read_text()
    assert "`timescale 1ns/1ps" in text and "slew 0.0966 ns and load 0.0234 pF" in text
    paths = re.findall(r"^        \(\w+ => Y\) = \(\d\.\d{3}, \d\.\d{3}\);$", text, re.M)
    assert len(paths) == 4


def test_point_off_the_index_refused(tmp_path, liberty):
    with pytest.raises(ViewError, match=r"hnor4_1: slew 0.1 is no point of its index"):
        view("hnor4_1", liberty, tmp_path, slew=0.1)


# ---- views that must fail ------------------------------------------------

def _from_transitions(path, tmp_path):
    results = liberty_results.corner_results()
    for arc in results[0]["arcs"]:
        arc["cell_rise"] = arc["rise_transition"]
    wrong = write_library(results, tmp_path / "wrong")
    view("hnor4_1", wrong, tmp_path)


def _rise_fall_swapped(path, tmp_path):
    path.write_text(re.sub(r"= \((\S+), (\S+)\);", r"= (\2, \1);", path.read_text()))


def _pin_b_missing(path, tmp_path):
    path.write_text(re.sub(r"\n *\(B => Y\)[^\n]*", "", path.read_text()))


def _banner_without_point(path, tmp_path):
    path.write_text(re.sub(r"\n// Delays are[^\n]*", "", path.read_text()))


@pytest.mark.parametrize("spoil, message", [
    (_from_transitions,     r"\(A => Y\) = \(0\.\d+, 0\.\d+\), the Liberty has cell_rise"),
    (_rise_fall_swapped,    r"\(A => Y\) = .*, the Liberty has cell_rise"),
    (_pin_b_missing,        r"0 specify lines for pin B, not one"),
    (_banner_without_point, r"the banner states no slew and load"),
])
def test_wrong_view_fails(tmp_path, liberty, spoil, message):
    path = view("hnor4_1", liberty, tmp_path)
    spoil(path, tmp_path)
    with pytest.raises(ViewError, match=message):
        verify_view(path, liberty)
