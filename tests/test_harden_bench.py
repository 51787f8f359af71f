# ------------------------------------------------------------------------
# test_harden_bench.py   signoff's hardening bench and its inputs
# ------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

from assuredgates.harden import bench
from assuredgates.harden.checker import HardenError

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests" / "cases"))
import extracted_netlists as netlists  # noqa: E402
import hard_layouts as layouts  # noqa: E402


def netlist_file(tmp_path, text, name="cells.spice"):
    path = tmp_path / name
    path.write_text(text)
    return path


# ---- extracted netlist ---------------------------------------------------

def test_devices_read_with_continuation(tmp_path):
    devices = bench.extracted_devices(netlist_file(tmp_path, netlists.PLAIN))
    assert devices == {"case": [("n", 0.47, 0.13), ("p", 0.9, 0.13)]}


@pytest.mark.parametrize("text, message", [
    (netlists.UNKNOWN_LINE,  "line not understood: Lw0"),
    (netlists.UNKNOWN_MODEL, "device line not understood"),
    (netlists.NO_WIDTH,      "device line not understood"),
    (netlists.NO_ENDS,       "has no .ends"),
    (netlists.NO_SUBCIRCUIT, "no subcircuit"),
])
def test_garbled_netlist_fails(tmp_path, text, message):
    with pytest.raises(HardenError, match=message):
        bench.extracted_devices(netlist_file(tmp_path, text))


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(HardenError, match="unreadable"):
        bench.extracted_devices(tmp_path / "none.spice")


@pytest.mark.parametrize("own, extracted", [
    ([("n", 0.47, 0.13)],                    [("n", 0.47, 0.13), ("p", 0.9, 0.13)]),
    ([("n", 0.47, 0.13), ("p", 0.9, 0.13)],  [("n", 0.47, 0.13)]),
    ([("n", 0.47, 0.13), ("p", 0.9, 0.13)],  [("n", 0.47, 0.13), ("p", 1.07, 0.13)]),
])
def test_device_mismatch_fails(own, extracted):
    report = {"cell": "case", "devices": [{"kind": k, "w_um": w, "l_um": l} for k, w, l in own]}
    with pytest.raises(HardenError, match="first difference"):
        bench.compare_devices(report, sorted(extracted))


# ---- worst over cells ----------------------------------------------------

def report(cell, tap, spacing, bent, storage=None):
    stored = {"pairs": [], "why": "none"} if storage is None else {"pairs": [{}], "margin_um": storage}
    return {"cell": cell, "tap_distance": {"margin_um": tap}, "np_spacing": {"margin_um": spacing},
            "straight_gates": {"count": bent}, "storage_spacing": stored}


@pytest.mark.parametrize("order", [1, -1])
def test_worst_over_cells_in_both_orders(order):
    reports = [report("first", -0.01, 0.2, 1, 0.3), report("second", 0.05, -0.1, 2),
               report("third", 0.1, 0.1, 0, -0.02)][::order]
    worst = bench.worst(reports)
    assert worst["worst_tap_margin_um"] == (-0.01, "first")
    assert worst["worst_np_margin_um"] == (-0.1, "second")
    assert worst["bent_gates"] == (3, None)
    assert worst["worst_storage_margin_um"] == (-0.02, "third")


def test_no_storage_figure_without_a_flop():
    assert "worst_storage_margin_um" not in bench.worst([report("gate", 0.1, 0.1, 0)])


def test_small_violation_prints_negative():
    assert bench.figure(-3.57e-07).startswith("-")
    assert bench.figure(0.0) == "0"
    assert bench.figure(2) == "2"


# ---- the bench as signoff runs it ----------------------------------------

def project(tmp_path, cells=("case",)):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "assuredgates.toml").write_text(
        "[library]\ncells = [" + ", ".join(f'"{c}"' for c in cells) + "]\n"
        'layout = "build/gds/{cell}.gds"\nschematic = "cells/{cell}.spice"\n')
    (tmp_path / "hard.yaml").write_text((ROOT / "hard.yaml").read_text())
    (tmp_path / "build" / "gds").mkdir(parents=True)
    return tmp_path


def test_bench_prints_the_spec_figures(tmp_path, monkeypatch, capsys):
    root = project(tmp_path)
    layouts.plain(root / "build" / "gds" / "case.gds", nmos_top=1551, pmos_bottom=2600)
    # The layout's NMOS runs from 600 to 1551 nm and its PMOS from 2600 to 3300.
    netlist = netlist_file(tmp_path, netlists.PLAIN.replace("w=0.47u", "w=0.951u").replace("w=0.9u", "w=0.7u"))
    monkeypatch.chdir(root)
    assert bench.main(["--netlist", str(netlist)]) == 0
    printed = capsys.readouterr().out
    assert "worst_tap_margin_um = -0.001\n" in printed
    assert "worst_np_margin_um = 0.049\n" in printed
    assert "bent_gates = 0\n" in printed
    assert (root / "build" / "hard" / "case.json").is_file()


def test_bench_prints_the_storage_figure_of_a_flop(tmp_path, monkeypatch, capsys):
    root = project(tmp_path)
    rules = root / "hard.yaml"
    rules.write_text(rules.read_text().replace("  hdffg:  [[m, s], [m, sb], [mb, s], [mb, sb]]",
                                               "  case: [[m, s], [m, t]]"))
    (root / "cells").mkdir()
    (root / "cells" / "case.spice").write_text(layouts.STORAGE_SCHEMATIC)
    layouts.storage(root / "build" / "gds" / "case.gds", 1495, 1290)
    monkeypatch.chdir(root)
    assert bench.main(["--netlist", str(netlist_file(tmp_path, netlists.STORAGE))]) == 0
    printed = capsys.readouterr().out
    assert "storage_margin_um_case = -0.005\n" in printed
    assert "worst_storage_margin_um = -0.005\n" in printed


def test_bench_fails_when_netlist_and_library_differ(tmp_path, monkeypatch, capsys):
    root = project(tmp_path, cells=("case", "other"))
    monkeypatch.chdir(root)
    netlist = netlist_file(tmp_path, netlists.PLAIN)
    assert bench.main(["--netlist", str(netlist)]) == 2
    assert "[library] names ['case', 'other']" in capsys.readouterr().err


def test_bench_fails_without_netlist(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    monkeypatch.chdir(project(tmp_path))
    assert bench.main([]) == 2
    assert "no extracted netlist" in capsys.readouterr().err


def test_bench_fails_on_a_missing_gds(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(project(tmp_path))
    assert bench.main(["--netlist", str(netlist_file(tmp_path, netlists.PLAIN))]) == 2
    assert "GDS missing" in capsys.readouterr().err
