# ------------------------------------------------------------------------
# test_generator.py   asg place on good, broken and unroutable inputs
# ------------------------------------------------------------------------

import dataclasses
import subprocess
import sys
from pathlib import Path

import pytest

import klayout.db as db

from assuredgates import netlist, rules, template
from assuredgates.layout import devices, diffusion_lengths
from assuredgates.place.model import Finger, Placement, place, row_limits
from assuredgates.route.elements import RouteError
from assuredgates.route.grid import build_grid, elements
from assuredgates.route.model import route

sys.path.insert(0, str(Path(__file__).parent))
from cases import bad_inputs, row_bounds  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]


def asg(*args, cwd=ROOT):
    return subprocess.run([sys.executable, "-m", "assuredgates.cli", "--root", str(cwd), *args],
                          capture_output=True, text=True, cwd=ROOT)


# ---- repeatable builds ---------------------------------------------------

def test_two_builds_equal(project_copy, hnor4_1_placed):
    # The first build is the fixture's, which other tests share.
    one = (hnor4_1_placed / "build/gds/hnor4_1.gds").read_bytes()
    second = asg("place", "hnor4_1", "--rules", str(project_copy / "hard.yaml"), cwd=project_copy)
    assert second.returncode == 0, second.stderr
    assert (project_copy / "build/gds/hnor4_1.gds").read_bytes() == one


# ---- limits --------------------------------------------------------------

def test_unplaceable_rules_fail_without_gds(tmp_path):
    copy = bad_inputs.project(tmp_path, rules=bad_inputs.UNPLACEABLE_RULES,
                              schematics={"hnor4_1": (ROOT / "cells/hnor4_1.spice").read_text()})
    result = asg("place", "hnor4_1", "--rules", str(copy / "hard.yaml"), cwd=copy)
    assert result.returncode != 0
    assert "hnor4_1" in result.stderr and "infeasible" in result.stderr
    assert not (copy / "build/gds/hnor4_1.gds").exists()


def test_single_row_grid_is_unroutable():
    cell = netlist.read_cell(ROOT / "cells/hnor4_1.spice", "hnor4_1")
    tech = template.tech()
    placement = place(cell, tech, rules.read_rules(ROOT / "hard.yaml"))
    # A 2.52 um pitch leaves one Metal1 row between the rails.
    with pytest.raises(RouteError, match="routing infeasible"):
        route(cell, devices(placement, tech), tech, row_pitch=2520)


def test_unroutable_cli_writes_no_gds(tmp_path):
    copy = bad_inputs.project(tmp_path, schematics={"hnor4_1": (ROOT / "cells/hnor4_1.spice").read_text()})
    result = asg("place", "hnor4_1", "--rules", str(copy / "hard.yaml"), "--row-pitch", "2520",
                 "--tries", "1", cwd=copy)
    assert result.returncode != 0
    assert "hnor4_1" in result.stderr and "routing infeasible" in result.stderr
    assert not (copy / "build/gds/hnor4_1.gds").exists()


# ---- routing grid --------------------------------------------------------

def test_grid_keeps_pins_off_metal2_and_heads_clear():
    cell = netlist.read_cell(ROOT / "cells/hnor4_1.spice", "hnor4_1")
    tech = template.tech()
    geometry = devices(place(cell, tech, rules.read_rules(ROOT / "hard.yaml")), tech)
    grid = build_grid(cell, geometry, tech, metal2=True)
    ports = set(cell.ports)

    # Metal2 and Via1 for inner nets alone; access pads for pins alone
    upper = [e for e in elements(grid) if any(layer in ("Metal2", "Via1") for layer, _ in e.shapes)]
    assert upper and all(not set(e.nets) & ports for e in upper)
    pads = [pad for options in grid.pads.values() for pad in options]
    assert pads and all(set(pad.nets) <= ports for pad in pads)

    # every gate head Gat.c or more from both rows
    heads = [box for e in elements(grid) if e.name.startswith("gc")
             for layer, box in e.shapes if layer == "GatPoly"]
    assert heads
    assert min(box[1] - geometry.n_top for box in heads) >= tech.poly_endcap
    assert min(geometry.p_bottom - box[3] for box in heads) >= tech.poly_endcap


# ---- row bounds ----------------------------------------------------------

def test_row_limits_move_with_pSD_j_and_NW_d():
    tech = template.tech()
    hard = rules.read_rules(ROOT / "hard.yaml")
    base = row_limits(tech, hard)
    # NMOS from 0.48 um (pSD.j from the tap's pSD) to 1.44 um (NW.d)
    assert (base["n_bottom_min"], base["n_top_max"]) == (480, 1440)

    wider_psd = row_limits(dataclasses.replace(tech, psd_ngate=tech.psd_ngate + 5), hard)
    assert wider_psd["n_bottom_min"] == base["n_bottom_min"] + 5
    wider_well = row_limits(dataclasses.replace(tech, nwell_nactiv=tech.nwell_nactiv + 5), hard)
    assert wider_well["n_top_max"] == base["n_top_max"] - 5


def test_widest_nmos_sits_at_both_bounds(tmp_path):
    cell = netlist.read_cell(row_bounds.write(tmp_path), row_bounds.NAME)
    tech = template.tech()
    hard = rules.read_rules(ROOT / "hard.yaml")
    placement = place(cell, tech, hard)
    limits = row_limits(tech, hard)
    assert placement.nmos_bottom == limits["n_bottom_min"]
    assert placement.nmos_bottom + 960 == limits["n_top_max"]


# ---- broken inputs -------------------------------------------------------

@pytest.mark.parametrize("text, message", [
    (bad_inputs.GARBLED_SCHEMATIC, "unreadable length"),
    (bad_inputs.UNKNOWN_DEVICE, "unknown device 'nokit_nmos'"),
])
def test_broken_schematic_fails(tmp_path, text, message):
    copy = bad_inputs.project(tmp_path, schematics={"hai22_1": text})
    result = asg("place", "hai22_1", "--rules", str(copy / "hard.yaml"), cwd=copy)
    assert result.returncode != 0
    assert message in result.stderr
    assert not (copy / "build/gds/hai22_1.gds").exists()


def test_missing_cell_fails(tmp_path):
    copy = bad_inputs.project(tmp_path)
    result = asg("place", "hai99_1", "--rules", str(copy / "hard.yaml"), cwd=copy)
    assert result.returncode != 0
    assert "schematic missing" in result.stderr


@pytest.mark.parametrize("text, message", [
    (bad_inputs.GARBLED_RULES, "not readable YAML"),
    (bad_inputs.UNKNOWN_KEY_RULES, "unknown key 'enclosed_gates'"),
])
def test_broken_rules_fail(tmp_path, text, message):
    copy = bad_inputs.project(tmp_path, rules=text,
                              schematics={"hnor4_1": (ROOT / "cells/hnor4_1.spice").read_text()})
    result = asg("place", "hnor4_1", "--rules", str(copy / "hard.yaml"), cwd=copy)
    assert result.returncode != 0
    assert message in result.stderr


def test_missing_rules_fail(tmp_path):
    copy = bad_inputs.project(tmp_path, schematics={"hnor4_1": (ROOT / "cells/hnor4_1.spice").read_text()})
    result = asg("place", "hnor4_1", "--rules", str(copy / "absent.yaml"), cwd=copy)
    assert result.returncode != 0
    assert "rules file missing" in result.stderr


# ---- a wider diffusion beside a narrower gate ------------------------------

def series_pair(first_width, second_width):
    """Two PMOS fingers in series on an uncontacted shared node."""
    tech = template.tech()
    _, uncontacted, _, _ = diffusion_lengths(tech)
    fingers = {"a": Finger("a", "XA", "p", "mid", "ga", "VDD", first_width),
               "b": Finger("b", "XB", "p", "out", "gb", "mid", second_width),
               "c": Finger("c", "XC", "n", "out", "gc", "VSS", 420)}
    first = 400
    second = first + tech.gate_length + uncontacted
    columns = [{"x": first, "p": {"finger": "a", "flip": True}, "n": None},
               {"x": second, "p": {"finger": "b", "flip": True}, "n": None},
               {"x": second + 1000, "p": None, "n": {"finger": "c", "flip": False}}]
    placement = Placement("pair", 2400, 5, 490, 3300, columns,
                          {"n": [False, False], "p": [True, False]},
                          {"n": [False, False], "p": [False, False]}, fingers)
    return tech, placement, first, second


@pytest.mark.parametrize("first_width, second_width", [(840, 420), (420, 840)])
def test_wider_diffusion_keeps_its_width_up_to_the_narrower_gate(first_width, second_width):
    # The first drawings of hdffg's new latches stepped a wider diffusion
    # down at its own gate when the narrower gate came after it, which the
    # kit's LVS read as a 0.485 um device and DRC as Act.c and Gat.c.
    tech, placement, first, second = series_pair(first_width, second_width)
    activ = db.Region()
    for box in devices(placement, tech).activ:
        activ.insert(db.Box(*box))
    wide = max(first_width, second_width)
    low, high = first + tech.gate_length, second
    if first_width > second_width:
        high -= tech.poly_to_activ
    else:
        low += tech.poly_to_activ
    needed = db.Region(db.Box(low, 3300 - wide, high, 3300))
    assert (needed - activ).is_empty()

    # and no diffusion of the wider width within Gat.d of the narrower gate
    narrow_gate = second if first_width > second_width else first
    near = db.Region(db.Box(narrow_gate - tech.poly_to_activ + 1, 3300 - wide,
                            narrow_gate + tech.gate_length + tech.poly_to_activ - 1,
                            3300 - min(first_width, second_width)))
    assert (near & activ).is_empty()
