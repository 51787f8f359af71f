# ------------------------------------------------------------------------
# test_generator.py   asg place on good, broken and unroutable inputs
# ------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import pytest

from assuredgates import netlist, rules, template
from assuredgates.layout import devices
from assuredgates.place.model import place
from assuredgates.route.model import RouteError, route

sys.path.insert(0, str(Path(__file__).parent))
from cases import bad_inputs  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]


def asg(*args, cwd=ROOT):
    return subprocess.run([sys.executable, "-m", "assuredgates.cli", "--root", str(cwd), *args],
                          capture_output=True, text=True, cwd=ROOT)


# ---- repeatable builds ---------------------------------------------------

def test_two_builds_equal(tmp_path):
    copy = bad_inputs.project(tmp_path, schematics={"hnor4_1": (ROOT / "cells/hnor4_1.spice").read_text()})
    first = asg("place", "hnor4_1", "--rules", str(copy / "hard.yaml"), cwd=copy)
    assert first.returncode == 0, first.stderr
    one = (copy / "build/gds/hnor4_1.gds").read_bytes()
    second = asg("place", "hnor4_1", "--rules", str(copy / "hard.yaml"), cwd=copy)
    assert second.returncode == 0, second.stderr
    assert (copy / "build/gds/hnor4_1.gds").read_bytes() == one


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
    result = asg("place", "hnor4_1", "--rules", str(copy / "hard.yaml"), "--row-pitch", "2520", cwd=copy)
    assert result.returncode != 0
    assert "hnor4_1" in result.stderr and "routing infeasible" in result.stderr
    assert not (copy / "build/gds/hnor4_1.gds").exists()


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
