# ------------------------------------------------------------------------
# test_harden.py   hardening checker on constructed layouts
# ------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

from assuredgates.harden.checker import HardenError, check, micrometres
from assuredgates.harden.geometry import GeometryError, farthest_point
from assuredgates.cli import main

ROOT  = Path(__file__).resolve().parents[1]
RULES = ROOT / "hard.yaml"
sys.path.insert(0, str(ROOT / "tests" / "cases"))
import hard_layouts as cases  # noqa: E402

import klayout.db as db  # noqa: E402


def run(path, rules=RULES):
    return check(path, rules, top="case")


# ---- tap distance --------------------------------------------------------

# hard.yaml's 1.40 um from the tap top at 150 nm puts the limit at 1550.
@pytest.mark.parametrize("top, verdict", [(1550, "pass"), (1551, "fail")])
def test_tap_distance_at_and_past_the_limit(tmp_path, top, verdict):
    report = run(cases.plain(tmp_path / "case.gds", nmos_top=top, pmos_bottom=2600))
    assert report["tap_distance"]["verdict"] == verdict
    assert report["tap_distance"]["worst_um"] == pytest.approx((top - 150) / 1000, abs=1e-6)
    assert bool(report["failures"]) == (verdict == "fail")


@pytest.mark.parametrize("first, second", [(1300, 1450), (1450, 1300)])
def test_tap_distance_takes_the_farther_drain(tmp_path, first, second):
    report = run(cases.two_nmos(tmp_path / "case.gds", first, second))
    worst = report["tap_distance"]
    assert worst["worst_um"] == pytest.approx(1.30, abs=1e-6)
    farther_x = 0.5 if first > second else 2.5
    assert farther_x <= worst["place"]["x_um"] <= farther_x + 0.71
    assert worst["place"]["device"] == "NMOS"


def test_pmos_drain_measured_to_the_n_tap(tmp_path):
    # PMOS bottom 2229 is 1401 nm below the n-tap at 3630.
    report = run(cases.plain(tmp_path / "case.gds", nmos_top=1000, pmos_bottom=2229))
    assert report["tap_distance"]["worst_um"] == pytest.approx(1.401, abs=1e-6)
    assert report["tap_distance"]["place"]["device"] == "PMOS"
    assert report["tap_distance"]["verdict"] == "fail"


# ---- hand calculations ---------------------------------------------------

def test_diagonal_distance_is_the_3_4_5_triangle(tmp_path):
    report = run(cases.diagonal(tmp_path / "case.gds"))
    assert abs(report["tap_distance"]["worst_um"] - 1.370) <= 0.001
    assert report["tap_distance"]["place"]["x_um"] == pytest.approx(1.822)
    assert report["tap_distance"]["place"]["y_um"] == pytest.approx(1.246)


def test_far_point_between_two_taps_lies_on_an_edge(tmp_path):
    report = run(cases.between_taps(tmp_path / "case.gds"))
    assert abs(report["tap_distance"]["worst_um"] - 1.192686) <= 0.001
    assert report["tap_distance"]["place"]["x_um"] == pytest.approx(1.2, abs=0.001)


def test_search_converges_off_the_corners():
    drain = [db.Box(430, 600, 2150, 800)]
    taps = [db.Box(0, -150, 200, 150), db.Box(2200, -150, 2400, 150)]
    lower, upper, (x, y) = farthest_point(drain, taps)
    assert lower <= 1192.686 <= upper + 0.001
    assert upper - lower <= 0.01
    assert (x, y) == (pytest.approx(1200, abs=0.05), 800)


def test_search_limit_is_undecided_not_a_pass():
    drain = [db.Box(430, 600, 2150, 800)]
    taps = [db.Box(0, -150, 200, 150), db.Box(2200, -150, 2400, 150)]
    with pytest.raises(GeometryError, match="undecided"):
        farthest_point(drain, taps, limit=3)


# ---- n-p spacing ---------------------------------------------------------

@pytest.mark.parametrize("gap, verdict", [(1000, "pass"), (999, "fail")])
def test_np_spacing_at_and_past_the_limit(tmp_path, gap, verdict):
    report = run(cases.plain(tmp_path / "case.gds", nmos_top=1200, pmos_bottom=1200 + gap))
    assert report["np_spacing"]["verdict"] == verdict
    assert report["np_spacing"]["worst_um"] == pytest.approx(gap / 1000, abs=1e-6)


@pytest.mark.parametrize("first, second", [(1100, 1200), (1200, 1100)])
def test_np_spacing_takes_the_nearer_pair(tmp_path, first, second):
    report = run(cases.two_pairs(tmp_path / "case.gds", first, second))
    assert report["np_spacing"]["worst_um"] == pytest.approx(1.100, abs=1e-6)
    nearer_x = 0.5 if first < second else 3.5
    assert nearer_x <= report["np_spacing"]["place"]["x_um"] <= nearer_x + 0.71


def test_np_spacing_diagonal(tmp_path):
    # NMOS ends at x = 1710; the PMOS starts 600 right and 800 above: 1000.
    report = run(cases.plain(tmp_path / "case.gds", nmos_top=1200, pmos_bottom=2000, pmos_x=2310))
    assert report["np_spacing"]["worst_um"] == pytest.approx(1.000, abs=1e-6)
    assert report["np_spacing"]["verdict"] == "pass"


# ---- straight gates ------------------------------------------------------

@pytest.mark.parametrize("turned", [False, True])
@pytest.mark.parametrize("distance, count", [(180, 0), (179, 1)])
def test_head_at_and_inside_gat_c(tmp_path, distance, count, turned):
    report = run(cases.head(tmp_path / "case.gds", distance, turned=turned))
    assert report["straight_gates"]["count"] == count
    assert bool(report["failures"]) == bool(count)


@pytest.mark.parametrize("heads", [1, 2])
def test_each_bent_gate_counts_once(tmp_path, heads):
    report = run(cases.head(tmp_path / "case.gds", 100, heads=heads))
    gates = report["straight_gates"]
    assert (gates["bent"], gates["stray"], gates["count"]) == (heads, 0, heads)


@pytest.mark.parametrize("distance, count", [(180, 0), (179, 1)])
def test_stray_poly_at_and_inside_gat_c(tmp_path, distance, count):
    report = run(cases.stray(tmp_path / "case.gds", distance))
    assert (report["straight_gates"]["bent"], report["straight_gates"]["stray"]) == (0, count)


def test_gate_that_steps_over_its_diffusion(tmp_path):
    report = run(cases.bent_gate(tmp_path / "case.gds"))
    assert "gate is not one rectangle" in [p["why"] for p in report["straight_gates"]["places"]]


def test_straight_gates_false_reports_but_passes(tmp_path):
    rules = tmp_path / "hard.yaml"
    rules.write_text(RULES.read_text().replace("straight_gates:      true", "straight_gates:      false"))
    report = run(cases.head(tmp_path / "case.gds", 100), rules)
    assert report["straight_gates"]["count"] == 1
    assert report["failures"] == []


# ---- inputs it can't read ------------------------------------------------

def test_missing_gds(tmp_path):
    with pytest.raises(HardenError, match="GDS missing"):
        run(tmp_path / "none.gds")


def test_garbled_gds(tmp_path):
    path = tmp_path / "case.gds"
    path.write_bytes(b"not a stream file")
    with pytest.raises(HardenError, match="GDS unreadable"):
        run(path)


@pytest.mark.parametrize("text, message", [
    ("tap_distance_um: [1.4\n",                        "can't read it as YAML"),
    ("- 1.40\n",                                       "no mapping"),
    (None,                                             "unknown key 'tap_distance_nm'"),
    ("tap_distance_um: 1.40\n",                        "no 'storage_spacing_um'"),
])
def test_bad_rules_file(tmp_path, text, message):
    rules = tmp_path / "hard.yaml"
    if text is None:
        text = RULES.read_text() + "tap_distance_nm: 1400\n"
    rules.write_text(text)
    with pytest.raises(HardenError, match=message):
        run(cases.plain(tmp_path / "case.gds"), rules)


def test_negative_length_refused(tmp_path):
    rules = tmp_path / "hard.yaml"
    rules.write_text(RULES.read_text().replace("np_spacing_um:       1.00", "np_spacing_um:       -1.00"))
    with pytest.raises(HardenError, match="np_spacing_um is not a positive length"):
        run(cases.plain(tmp_path / "case.gds"), rules)


def test_missing_rules_file(tmp_path):
    with pytest.raises(HardenError, match="rules file missing"):
        run(cases.plain(tmp_path / "case.gds"), tmp_path / "none.yaml")


def test_no_tap(tmp_path):
    with pytest.raises(HardenError, match="no tap diffusion"):
        run(cases.no_tap(tmp_path / "case.gds"))


def test_no_device(tmp_path):
    with pytest.raises(HardenError, match="no device"):
        run(cases.no_device(tmp_path / "case.gds"))


# ---- butted taps ---------------------------------------------------------

def test_source_butted_to_its_tap_is_no_drain(tmp_path):
    # The PMOS gives two drains, the NMOS one above its gate.
    report = run(cases.butted_source(tmp_path / "case.gds"))
    assert report["drains"] == 3
    assert report["devices"] == [{"kind": "n", "w_um": 0.6, "l_um": 0.13},
                                 {"kind": "p", "w_um": 0.9, "l_um": 0.13}]


# ---- storage spacing -----------------------------------------------------

STORED = "  hdffg:  [[m, s], [m, sb], [mb, s], [mb, sb]]"


def storage(tmp_path, t_gap, s_gap, pairs, schematic=cases.STORAGE_SCHEMATIC):
    """The storage case with its pairs in a copy of hard.yaml."""
    rules = tmp_path / "hard.yaml"
    text = RULES.read_text()
    assert STORED in text, "hard.yaml's storage_nodes line has moved"
    rules.write_text(text.replace(STORED, f"  case: {pairs}"))
    (tmp_path / "case.spice").write_text(schematic)
    gds = cases.storage(tmp_path / "case.gds", t_gap, s_gap)
    return check(gds, rules, top="case", schematic=tmp_path / "case.spice")


@pytest.mark.parametrize("gap, verdict", [(1500, "pass"), (1495, "fail")])
def test_storage_pair_at_and_past_the_limit(tmp_path, gap, verdict):
    report = storage(tmp_path, gap, 2000, "[[m, t]]")
    assert report["storage_spacing"]["verdict"] == verdict
    assert report["storage_spacing"]["worst_um"] == pytest.approx(gap / 1000, abs=1e-6)
    assert bool(report["failures"]) == (verdict == "fail")


@pytest.mark.parametrize("pairs", ["[[m, s], [m, t]]", "[[m, t], [m, s]]"])
@pytest.mark.parametrize("t_gap, s_gap, nearer", [(1600, 1290, "t"), (1800, 1080, "s")])
def test_storage_takes_the_nearer_pair(tmp_path, pairs, t_gap, s_gap, nearer):
    # m to t is t_gap, m to s is 420 + s_gap: 1600 and 1710, or 1800 and 1500.
    report = storage(tmp_path, t_gap, s_gap, pairs)["storage_spacing"]
    assert report["place"]["pair"] == ["m", nearer]
    assert report["worst_um"] == pytest.approx(min(t_gap, 420 + s_gap) / 1000, abs=1e-6)


@pytest.mark.parametrize("pairs, schematic, message", [
    ("[[m, nokit]]", cases.STORAGE_SCHEMATIC,                            "nokit is no net"),
    ("[[m, g1]]",    cases.STORAGE_SCHEMATIC,                            "g1 has no drain diffusion"),
    ("[[m, t]]",     cases.STORAGE_SCHEMATIC.replace("w=0.6u", "w=0.7u"), "does not match"),
    ("[[m, t]]",     cases.STORAGE_SCHEMATIC.replace("XMM  m", "XMM  nokit"), "m can't be found"),
    ("[[m, t]]",     cases.STORAGE_SCHEMATIC.replace("lv_nmos", "lv_res", 1),  "not a MOS device line"),
    ("[[m, t]]",     cases.STORAGE_SCHEMATIC.replace("w=0.6u", "w=six", 1), "not a length"),
    ("[[m, t]]",     cases.STORAGE_SCHEMATIC.replace("case", "other"),     "no subcircuit case"),
])
def test_storage_net_that_cant_be_named_fails(tmp_path, pairs, schematic, message):
    with pytest.raises(HardenError, match=message):
        storage(tmp_path, 1600, 1290, pairs, schematic)


def test_storage_without_schematic_fails(tmp_path):
    rules = tmp_path / "hard.yaml"
    rules.write_text(RULES.read_text().replace(STORED, "  case: [[m, t]]"))
    with pytest.raises(HardenError, match="schematic missing"):
        check(cases.storage(tmp_path / "case.gds", 1600, 1290), rules, top="case")


@pytest.mark.parametrize("entry", ["[m, s]", "[[m]]", "[[m, 1]]", "[]"])
def test_storage_pairs_that_are_not_pairs_fail(tmp_path, entry):
    rules = tmp_path / "hard.yaml"
    rules.write_text(RULES.read_text().replace(STORED, f"  case: {entry}"))
    with pytest.raises(HardenError, match="not a list of net pairs"):
        run(cases.plain(tmp_path / "case.gds"), rules)


def test_unknown_kit_under_pdk_root(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(HardenError, match="no ihp-sg13g2 KLayout technology"):
        run(tmp_path / "case.gds")


# ---- asg harden ----------------------------------------------------------

def test_asg_harden_exit_codes(tmp_path, capsys):
    (tmp_path / "build" / "gds").mkdir(parents=True)
    (tmp_path / "hard.yaml").write_text(RULES.read_text())
    good = cases.plain(tmp_path / "build" / "gds" / "case.gds")
    assert main(["--root", str(tmp_path), "harden", "case"]) == 0
    assert (tmp_path / "build" / "hard" / "case.json").is_file()

    cases.plain(good, nmos_top=1551, pmos_bottom=2600)
    assert main(["--root", str(tmp_path), "harden", "case"]) == 1
    assert "tap distance 1.401 um over 1.40 um" in capsys.readouterr().err

    good.unlink()
    assert main(["--root", str(tmp_path), "harden", "case"]) == 2


def test_asg_harden_reads_kit_cells(tmp_path, monkeypatch, capsys):
    (tmp_path / "hard.yaml").write_text(RULES.read_text())
    assert main(["--root", str(tmp_path), "harden", "--kit", "sg13g2_nand4_1"]) == 1
    assert "sg13g2_nand4_1: tap distance 1.500 um over 1.40 um" in capsys.readouterr().err
    assert (tmp_path / "build" / "hard" / "kit" / "sg13g2_nand4_1.json").is_file()

    monkeypatch.delenv("PDK_ROOT")
    assert main(["--root", str(tmp_path), "harden", "--kit", "sg13g2_nand4_1"]) == 2


def test_hard_yaml_names_the_stage_files_storage_pairs():
    # The checker reads hard.yaml and the generator the stage file; they
    # share no code (the architecture, Section 5), so hold them equal here.
    from assuredgates import netlist
    from assuredgates.place.stages import read_stages
    from assuredgates.harden.checker import read_rules
    named = read_rules(RULES)["storage_nodes"]
    for stage_file in sorted((ROOT / "cells").glob("*.yaml")):
        cell = netlist.read_cell(ROOT / "cells" / f"{stage_file.stem}.spice", stage_file.stem)
        _, pairs, _ = read_stages(stage_file, cell)
        if stage_file.stem in named:
            assert sorted(named[stage_file.stem]) == sorted(pairs), stage_file.stem


# ---- schematic lengths ---------------------------------------------------

@pytest.mark.parametrize("text, um", [("0.42u", 0.42), ("420.00n", 0.42), ("4.2e-07", 0.42)])
def test_lengths_in_um_nm_and_metres(text, um):
    assert micrometres(text) == pytest.approx(um, abs=1e-9)


@pytest.mark.parametrize("text", ["0.42mu", "420p", "", "u"])
def test_a_garbled_length_fails(text):
    with pytest.raises(ValueError):
        micrometres(text)
