# ------------------------------------------------------------------------
# test_check.py   asg check against a stand-in signoff
# ------------------------------------------------------------------------

import shutil
import sys
from pathlib import Path

import pytest

from assuredgates.cli import main

ROOT   = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests" / "cases"))
import hard_layouts  # noqa: E402
CHECKS = ["run", "signoff/cell.toml", "-D", "cell=hai22_1", "--only", "drc,lvs,pex,logic"]


# ---- stand-in signoff ----------------------------------------------------

def stand_in(tmp_path, monkeypatch, output, status=0):
    folder = tmp_path / "bin"
    folder.mkdir()
    argv = tmp_path / "argv"
    script = folder / "signoff"
    script.write_text(f"#!/bin/sh\nprintf '%s\\n' \"$@\" > '{argv}'\n"
                      f"printf '%s' '{output}'\nexit {status}\n")
    script.chmod(0o755)
    monkeypatch.setenv("PATH", str(folder))
    return argv


def project(tmp_path, gds=True, nmos_top=1200, pmos_bottom=2400):
    """A project root with the locked limits, hard.yaml and, if asked, a
    GDS of hai22_1 that the hardening checker reads."""
    root = tmp_path / "project"
    (root / "signoff").mkdir(parents=True)
    shutil.copy(ROOT / "signoff" / "assuredgates.limits.toml", root / "signoff")
    shutil.copy(ROOT / "hard.yaml", root)
    if gds:
        (root / "build" / "gds").mkdir(parents=True)
        hard_layouts.plain(root / "build" / "gds" / "hai22_1.gds", nmos_top=nmos_top,
                           pmos_bottom=pmos_bottom, name="hai22_1")
    return root


def check(root, *options):
    return main(["--root", str(root), "check", "hai22_1", *options])


# ---- corners -------------------------------------------------------------

@pytest.mark.parametrize("corner, message", [
    ("slow",         "asg check can't run slow alone"),
    ("nokit",        "unknown corner nokit"),
    ("typ,,nokit",   "empty name"),
    ("",             "empty name"),
    ("typ,slow,typ", "names typ twice"),
])
def test_refused_corners_never_call_signoff(tmp_path, monkeypatch, capsys, corner, message):
    argv = stand_in(tmp_path, monkeypatch, "SIGNOFF PARTIAL\n")
    assert check(project(tmp_path), "--corner", corner) == 2
    assert message in capsys.readouterr().err
    assert not argv.exists()


@pytest.mark.parametrize("corner", [["--corner", "typ,slow"], ["--corner", "slow,typ"], []])
def test_whole_set_runs_drc_lvs_pex_logic(tmp_path, monkeypatch, corner):
    argv = stand_in(tmp_path, monkeypatch, "SIGNOFF PARTIAL\n")
    assert check(project(tmp_path), *corner) == 0
    assert argv.read_text().splitlines() == CHECKS


def test_missing_limits_fail(tmp_path, monkeypatch, capsys):
    argv = stand_in(tmp_path, monkeypatch, "SIGNOFF PARTIAL\n")
    assert check(tmp_path, "--corner", "typ,slow") == 2
    assert "can't read the corners" in capsys.readouterr().err
    assert not argv.exists()


# ---- output and verdict --------------------------------------------------

@pytest.mark.parametrize("verdict, status", [("SIGNOFF PARTIAL", 0), ("SIGNOFF FAIL", 1)])
def test_verdict_once_and_last(tmp_path, monkeypatch, capsys, verdict, status):
    stand_in(tmp_path, monkeypatch, f"drc  hai22_1  pass\n\n{verdict}\n\n", status)
    assert check(project(tmp_path), "--corner", "typ,slow") == status
    lines = capsys.readouterr().out.splitlines()
    assert lines.count(verdict) == 1 and lines[-1] == verdict
    assert "drc  hai22_1  pass" in lines


def test_missing_signoff_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    assert check(project(tmp_path), "--corner", "typ,slow") == 1
    assert "can't run signoff" in capsys.readouterr().err


@pytest.mark.parametrize("output, message", [
    ("",                  "signoff printed nothing"),
    ("drc  hai22_1  pass\n", "last line is no verdict"),
])
def test_no_verdict_fails(tmp_path, monkeypatch, capsys, output, message):
    stand_in(tmp_path, monkeypatch, output)
    assert check(project(tmp_path)) == 1
    assert message in capsys.readouterr().err


# ---- hardening checker first ---------------------------------------------

def test_hardening_failure_fails_check_after_signoff(tmp_path, monkeypatch, capsys):
    root = project(tmp_path, nmos_top=1551, pmos_bottom=2600)
    argv = stand_in(tmp_path, monkeypatch, "SIGNOFF PASS\n")
    assert check(root) == 1
    printed = capsys.readouterr()
    assert "tap distance 1.401 um over 1.40 um" in printed.err
    assert printed.out.rstrip().endswith("SIGNOFF PASS")
    assert argv.read_text().splitlines() == CHECKS


def test_unreadable_gds_fails_check(tmp_path, monkeypatch, capsys):
    stand_in(tmp_path, monkeypatch, "SIGNOFF PASS\n")
    assert check(project(tmp_path, gds=False)) == 1
    assert "GDS missing" in capsys.readouterr().err
