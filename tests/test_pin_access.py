# ------------------------------------------------------------------------
# test_pin_access.py   OpenROAD pin access on a row of our cells
# ------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parent / "cases"))

import hai22_1_metal2_straps                                  # noqa: E402
import pin_access_logs                                        # noqa: E402
from assuredgates.views import pin_access                     # noqa: E402
from assuredgates.views.lef import read_lef                   # noqa: E402
from assuredgates.views.pin_access import (FLIPS, PinAccessError,   # noqa: E402
                                           read_pass, run)

ROOT = Path(__file__).resolve().parents[1]
LEFS = sorted((ROOT / "lef").glob("*.lef"))
STRAPPED = ("A1", "B1")                  # under hai22_1's own Metal2 straps


# ---- the committed cells -------------------------------------------------

def test_committed_cells_reach_every_pin(tmp_path):
    assert LEFS, f"no LEF in {ROOT / 'lef'}"
    result = run(LEFS, tmp_path)
    failing = [line for p in result.failing for line in p.lines]
    assert result.ok, "\n".join(failing + result.kit_lines + result.problems)
    assert result.passes == 1

    # every signal pin of every cell, in every flip
    expected = {(lef.name, flip, pin.name)
                for lef in map(read_lef, LEFS) for flip in FLIPS
                for pin in lef.pins if pin.use not in ("POWER", "GROUND")}
    assert {(p.cell, p.orient, p.pin) for p in result.pins} == expected


# ---- a cell whose pins are covered ---------------------------------------

def test_metal2_straps_leave_a1_and_b1_no_access(tmp_path):
    lef = hai22_1_metal2_straps.write(tmp_path)
    result = run([lef], tmp_path / "run")
    assert not result.ok
    assert {(p.pin, p.orient) for p in result.failing} == {
        (pin, flip) for pin in STRAPPED for flip in FLIPS}
    for pin in STRAPPED:
        assert all("DRT-0073" in line and f"/{pin} (hai22_1)" in line
                   for line in result.verdict("hai22_1", "N", pin).lines)


# ---- a check that can't run fails ----------------------------------------

def test_missing_openroad_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(PinAccessError, match="openroad not found on PATH"):
        run([hai22_1_metal2_straps.write(tmp_path)], tmp_path / "run")


def test_missing_lef_fails(tmp_path):
    with pytest.raises(PinAccessError, match="LEF missing: .*nokit.lef"):
        run([tmp_path / "nokit.lef"], tmp_path / "run")


def test_garbled_lef_fails(tmp_path):
    with pytest.raises(PinAccessError, match="LEF unreadable: .*garbled.lef"):
        run([pin_access_logs.garbled(tmp_path)], tmp_path / "run")


def test_lef_openroad_rejects_fails(tmp_path):
    with pytest.raises(PinAccessError, match="(?s)openroad failed .*undefined layer .Metal9."):
        run([pin_access_logs.unknown_layer(tmp_path)], tmp_path / "run")


def test_silent_openroad_fails(tmp_path):
    fake = pin_access_logs.fake_openroad(tmp_path, "exit 0")
    with pytest.raises(PinAccessError, match="did not finish"):
        run([hai22_1_metal2_straps.write(tmp_path)], tmp_path / "run", openroad=str(fake))


def test_openroad_past_guard_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(pin_access, "GUARD_SECONDS", 1)
    fake = pin_access_logs.fake_openroad(tmp_path, "exec sleep 30")
    with pytest.raises(PinAccessError, match="ran past the 1 s guard"):
        run([hai22_1_metal2_straps.write(tmp_path)], tmp_path / "run", openroad=str(fake))


# ---- log -----------------------------------------------------------------

def test_finished_log_reads():
    log = read_pass(pin_access_logs.FINISHED, 0)
    assert log.finished and not log.no_access and not log.problems
    assert log.stats["stdCellPinCnt"] == 40 and log.tech_warnings == 2


def test_log_without_end_fails():
    with pytest.raises(PinAccessError, match="lacks .*Complete pin access.*did not finish"):
        read_pass(pin_access_logs.TRUNCATED, 0)


def test_log_without_end_and_exit_code_fails():
    with pytest.raises(PinAccessError, match="openroad exited 1"):
        read_pass(pin_access_logs.TRUNCATED, 1)


def test_no_access_log_names_the_pin():
    log = read_pass(pin_access_logs.NO_ACCESS, 1)
    assert [(i, p) for i, p, _, _ in log.no_access] == [("hai22_1_N", "A1")]


def test_unknown_line_in_pin_access_fails():
    with pytest.raises(PinAccessError, match="cannot read 'some pins skipped'"):
        read_pass(pin_access_logs.UNKNOWN_LINE, 0)
