# ------------------------------------------------------------------------
# test_stages.py   the stage file and the model that joins stages
# ------------------------------------------------------------------------

from pathlib import Path

import pytest

from assuredgates import netlist, template
from assuredgates.place.model import Finger, PlaceError
from assuredgates.place.stages import (Oriented, Stage, fixed_storage, input_pins, join, least_gap,
                                       passing, port_sides, read_stages)

ROOT = Path(__file__).resolve().parents[1]
ROWS = (490, 3300)          # NMOS bottom and PMOS top, nm
WIDE = {"n": 420, "p": 420}


def hdffg():
    return netlist.read_cell(ROOT / "cells" / "hdffg.spice", "hdffg")


# ---- stage file ----------------------------------------------------------

def stage_file(tmp_path, change):
    text = (ROOT / "cells" / "hdffg.yaml").read_text()
    path = tmp_path / "hdffg.yaml"
    path.write_text(change(text))
    return path


@pytest.mark.parametrize("change, message", [
    (lambda t: t.replace("XMN_G0, XMN_G1", "XMN_G0, XMN_M0, XMN_G1"), "XMN_M0 is named twice"),
    (lambda t: t.replace("XMN_G0, XMN_G1", "XMN_G1"),                 "XMN_G0 is in no stage"),
    (lambda t: t.replace("XMN_G0, XMN_G1", "XMN_G0, XMN_G9, XMN_G1"), "names XMN_G9, which is no device"),
    (lambda t: t.replace("[m,  s]", "[m,  nokit]"),                   "names nokit, which is no net"),
    (lambda t: t.replace("[m,  s]", "[m,  CLK]"),                     "storage net CLK has no drain"),
    (lambda t: t + "order: [slave]\n",                                "unknown key 'order'"),
    (lambda t: t.replace("  - name: slave\n", "  - name: slave\n    spare_columns: 1\n"),
     "stage slave takes spare columns or a split gap and gives no reason"),
    (lambda t: t.replace("  - name: slave\n", "  - name: slave\n    spare_columns: -1\n"),
     "spare_columns of stage slave must be a count"),
    (lambda t: t.replace("  - name: slave\n", "  - name: slave\n    order: 1\n"),
     "may give spare_columns or split_gap_um with a reason"),
    (lambda t: t.replace("stages:", "stages: [\n"),                   "not readable YAML"),
])
def test_bad_stage_file_fails(tmp_path, change, message):
    with pytest.raises(PlaceError, match=message):
        read_stages(stage_file(tmp_path, change), hdffg())


def test_committed_stage_file_reads():
    stages, pairs, _ = read_stages(ROOT / "cells" / "hdffg.yaml", hdffg())
    assert [stage.name for stage in stages] == ["input", "clock", "master", "slave"]
    assert ("m", "s") in pairs


# ---- storage spacing -----------------------------------------------------

def test_least_gap_across_rows_by_hand():
    # NMOS top 910, PMOS bottom 2880: 1970 apart, more than 1500.
    assert least_gap("n", "p", ROWS, 420, 420, 1500) is None
    # With a 2.0 um rule: sqrt(2000^2 - 1970^2) = 345.1, up to 350 on the grid.
    assert least_gap("n", "p", ROWS, 420, 420, 2000) == 350
    assert least_gap("p", "p", ROWS, 420, 420, 1500) == 1500


def single(name, net, fingers, right_net="VSS"):
    """A stage of one NMOS finger whose left diffusion is net."""
    fingers[name] = Finger(name, name, "n", right_net, "g", net, 420)
    column = {"x": 0, "n": {"finger": name, "flip": False}, "p": None}
    option = Oriented(name, False, [column], {"n": [], "p": []}, {"n": [], "p": []}, 0,
                      [("n", net, -300, 0), ("n", right_net, 130, 430)], dict(WIDE))
    return (option, option)


@pytest.mark.parametrize("gap, fails", [(1495, True), (1500, False)])
def test_storage_pair_within_a_stage(gap, fails):
    option = Oriented("master", False, [], {"n": [], "p": []}, {"n": [], "p": []}, 0,
                      [("n", "m", 0, 300), ("n", "s", 300 + gap, 600 + gap)], dict(WIDE))
    if fails:
        with pytest.raises(PlaceError, match="stage master: storage nets m and s"):
            fixed_storage(option, [("m", "s")], ROWS, 1500)
    else:
        fixed_storage(option, [("m", "s")], ROWS, 1500)


def test_join_holds_a_storage_pair_at_the_limit():
    fingers = {}
    options = [single("first", "m", fingers), single("second", "s", fingers)]
    positions, _, _, _, _ = join(options, fingers, template.tech(), ROWS, [("m", "s")], 1500)
    # s starts 300 left of the second gate, m ends at the first gate
    assert (positions[1] - 300) - positions[0] == 1500


# ---- flips ---------------------------------------------------------------

def two_columns(name, fingers, left_net, right_net):
    """A stage of two NMOS fingers, shareable at left_net or right_net."""
    fingers[f"{name}.a"] = Finger(f"{name}.a", name, "n", "x", "g", left_net, 420)
    fingers[f"{name}.b"] = Finger(f"{name}.b", name, "n", right_net, "g", "x", 420)
    plain = Oriented(name, False, [
        {"x": 0,   "n": {"finger": f"{name}.a", "flip": False}, "p": None},
        {"x": 430, "n": {"finger": f"{name}.b", "flip": False}, "p": None}],
        {"n": [True], "p": []}, {"n": [True], "p": []}, 430, [], dict(WIDE))
    mirrored = Oriented(name, True, [
        {"x": 0,   "n": {"finger": f"{name}.b", "flip": True}, "p": None},
        {"x": 430, "n": {"finger": f"{name}.a", "flip": True}, "p": None}],
        {"n": [True], "p": []}, {"n": [True], "p": []}, 430, [], dict(WIDE))
    return (plain, mirrored)


@pytest.mark.parametrize("left, right, flipped", [("VSS", "Q", False), ("Q", "VSS", True)])
def test_join_takes_the_flip_that_shares(left, right, flipped):
    fingers = {}
    # The first stage ends in VSS only unflipped; the second faces it with
    # VSS unflipped or flipped, as the case gives.
    first = two_columns("first", fingers, "Z", "VSS")
    second = two_columns("second", fingers, left, right)
    _, flips, shared, _, _ = join([first, second], fingers, template.tech(), ROWS, [], 1500)
    assert flips == [False, flipped]
    assert shared[0, "n"]


def test_join_keeps_a_stage_whose_ports_face_one_side():
    fingers = {}
    first = two_columns("first", fingers, "Z", "VSS")
    second = two_columns("second", fingers, "Q", "VSS")
    _, flips, shared, _, _ = join([first, second], fingers, template.tech(), ROWS, [], 1500,
                                  turnable=[True, False])
    assert flips == [False, False]
    assert not shared[0, "n"]


# ---- port sides ----------------------------------------------------------

def test_port_sides_of_hdffg():
    stages, _, _ = read_stages(ROOT / "cells" / "hdffg.yaml", hdffg())
    start, clock, master, slave = (port_sides(hdffg(), stages, index) for index in range(4))
    assert start == {"di": {"right"}}
    assert clock == {"ck": {"right"}, "ckb": {"right"}}
    assert master == {"di": {"left"}, "ck": {"left", "right"}, "ckb": {"left", "right"}, "m": {"right"}}
    assert slave == {"ck": {"left"}, "ckb": {"left"}, "m": {"left"}, "Q": {"right"}}


def hdffor():
    return netlist.read_cell(ROOT / "cells" / "hdffor.spice", "hdffor")


def test_a_pin_of_two_stages_leaves_each_toward_the_other(tmp_path):
    # hdffor with its input inverter moved into the master: D then has
    # gates in the clock gate and in the master.
    text = (ROOT / "cells" / "hdffor.yaml").read_text()
    text = text.replace(", XMN_I0, XMP_I0]", "]").replace("[XMN_M0,", "[XMN_I0, XMP_I0, XMN_M0,")
    path = tmp_path / "hdffor.yaml"
    path.write_text(text)
    stages, _, _ = read_stages(path, hdffor())
    assert port_sides(hdffor(), stages, 0)["D"] == {"right"}
    assert port_sides(hdffor(), stages, 1)["D"] == {"left"}


def test_nets_that_pass_over_a_stage():
    stages, _, _ = read_stages(ROOT / "cells" / "hdffor.yaml", hdffor())
    assert [passing(hdffor(), stages, index) for index in range(3)] == [[], ["m"], []]
    stages, _, _ = read_stages(ROOT / "cells" / "hdffg.yaml", hdffg())
    assert [passing(hdffg(), stages, index) for index in range(4)] == [[], ["di"], [], []]


def test_input_pins_are_the_ports_on_gates_alone():
    assert input_pins(hdffg()) == ["A", "CLK", "D"]
    assert input_pins(hdffor()) == ["CLK", "D"]


def test_an_output_of_the_first_stage_goes_left():
    cell = hdffg()
    stages = [Stage("slave", [d.name for d in cell.devices if "_S" in d.name or "_Q" in d.name]),
              Stage("rest", [d.name for d in cell.devices if not ("_S" in d.name or "_Q" in d.name)])]
    assert port_sides(cell, stages, 0)["Q"] == {"left"}


# ---- split columns -------------------------------------------------------

def clocked_inverter(tmp_path):
    import sys
    sys.path.insert(0, str(ROOT / "tests" / "cases"))
    import clocked_inverter as case
    path = tmp_path / "cinv.spice"
    path.write_text(case.SCHEMATIC)
    return netlist.read_cell(path, "cinv")


def pieces(placement, net):
    from assuredgates.layout import devices
    return [region for region in devices(placement, template.tech()).regions if region[1] == net]


def test_split_columns_keep_each_stack_in_one_piece(tmp_path):
    from assuredgates import rules
    from assuredgates.place.model import place
    cell, hard = clocked_inverter(tmp_path), rules.read_rules(ROOT / "hard.yaml")

    # One gate net a column: a, then ck and ckb each in a column of its own.
    joined = place(cell, template.tech(), hard, rows=ROWS)
    assert len(joined.columns) == 3

    # Split columns: ck over ckb in one column, both stacks whole.
    split = place(cell, template.tech(), hard, rows=ROWS, split=True)
    assert len(split.columns) == 2
    assert len(pieces(split, "p1")) == 1 and len(pieces(split, "n1")) == 1
    assert split.width < joined.width


def test_cut_gates_end_gat_c_past_their_own_diffusion(tmp_path):
    from assuredgates import rules
    from assuredgates.layout import devices
    from assuredgates.place.model import place
    cell, hard = clocked_inverter(tmp_path), rules.read_rules(ROOT / "hard.yaml")
    tech = template.tech()
    geometry = devices(place(cell, tech, hard, rows=ROWS, split=True), tech)
    cut = [gate for gate in geometry.gates if gate.split]
    assert sorted(gate.kinds for gate in cut) == ["n", "p"]
    lower = next(gate for gate in cut if gate.kinds == "n")
    upper = next(gate for gate in cut if gate.kinds == "p")
    assert lower.box[3] == geometry.n_top + tech.poly_endcap
    assert upper.box[1] == geometry.p_bottom - tech.poly_endcap
    assert (lower.net, upper.net) == ("ck", "ckb")


# ---- lanes ---------------------------------------------------------------

def most_lanes(placement, sides, cell):
    """Most nets that take a lane in one column, as the model counts."""
    from assuredgates.place.stages import lane_counts
    return max(len(nets) for nets in lane_counts(placement, sides, cell))


@pytest.mark.parametrize("spare", [0, -1])
def test_lanes_cap_the_nets_in_each_column(tmp_path, spare):
    from assuredgates import rules
    from assuredgates.place.model import place
    cell, hard = clocked_inverter(tmp_path), rules.read_rules(ROOT / "hard.yaml")
    sides = {"a": {"left"}, "y": {"right"}, "ck": {"left"}, "ckb": {"left"}}
    free = place(cell, template.tech(), hard, rows=ROWS, split=True, sides=sides)
    limit = most_lanes(free, sides, cell) + spare
    try:
        capped = place(cell, template.tech(), hard, rows=ROWS, split=True, sides=sides, lanes=limit)
    except PlaceError as error:
        assert spare < 0 and "infeasible" in str(error)
        return
    assert most_lanes(capped, sides, cell) <= limit


def test_a_spare_column_puts_the_clock_gates_in_columns_of_their_own(tmp_path):
    from assuredgates import rules
    from assuredgates.place.model import place
    cell, hard = clocked_inverter(tmp_path), rules.read_rules(ROOT / "hard.yaml")
    sides = {"a": {"left"}, "y": {"right"}, "ck": {"left"}, "ckb": {"left"}}

    def gates(placement):
        return [{placement.fingers[column[kind]["finger"]].gate
                 for kind in ("p", "n") if column[kind] is not None} for column in placement.columns]

    # ck under ckb in one column, then each in a column of its own
    split = place(cell, template.tech(), hard, rows=ROWS, split=True, sides=sides, lanes=2)
    assert {"ck", "ckb"} in gates(split)
    unsplit = place(cell, template.tech(), hard, rows=ROWS, split=True, sides=sides, lanes=2, spare=1)
    assert len(unsplit.columns) == len(split.columns) + 1
    assert all(len(nets) == 1 for nets in gates(unsplit))


@pytest.mark.parametrize("gap", [0, 480])
def test_a_split_gap_holds_two_split_columns_apart(gap):
    from assuredgates import rules
    from assuredgates.layout import diffusion_lengths
    from assuredgates.place.model import place
    from assuredgates.place.stages import stage_cell
    tech = template.tech()
    cell = hdffg()
    master = stage_cell(cell, Stage("master", [d.name for d in cell.devices if "_M" in d.name]))
    sides = {"ck": {"left", "right"}, "ckb": {"left", "right"}, "di": {"left"}, "m": {"right"}}
    placement = place(master, tech, rules.read_rules(ROOT / "hard.yaml"), rows=ROWS, split=True,
                      sides=sides, lanes=3, split_gap=gap)
    split = [k for k, column in enumerate(placement.columns)
             if len({placement.fingers[column[kind]["finger"]].gate for kind in ("p", "n")}) == 2]
    pairs = [(a, b) for a, b in zip(split, split[1:]) if b == a + 1]
    assert pairs
    contacted = diffusion_lengths(tech)[0]
    for a, b in pairs:
        pitch = placement.columns[b]["x"] - placement.columns[a]["x"]
        assert pitch >= tech.gate_length + contacted + gap
        if gap == 0:
            assert pitch < tech.gate_length + contacted + 480


# ---- lane counts of drawn placements ---------------------------------------

def hdffor34(tmp_path):
    """The 34-device hdffor's schematic, stages and placement at 0f12800."""
    import sys
    from assuredgates import rules
    from assuredgates.place.model import Placement, fold
    sys.path.insert(0, str(ROOT / "tests" / "cases"))
    import hdffor34 as case
    path = tmp_path / "hdffor.spice"
    path.write_text(case.SCHEMATIC)
    cell = netlist.read_cell(path, "hdffor")
    fingers = {f.name: f for f in fold(cell, template.tech(), rules.read_rules(ROOT / "hard.yaml"))}
    columns = [{"x": x, "p": {"finger": p, "flip": pf}, "n": {"finger": n, "flip": nf}}
               for x, p, pf, n, nf in case.COLUMNS]
    merged = {"n": [bool(v) for v in case.MERGED_N], "p": [bool(v) for v in case.MERGED_P]}
    contacted = {"n": [bool(v) for v in case.CONTACTED_N], "p": [bool(v) for v in case.CONTACTED_P]}
    placement = Placement("hdffor", case.SITES * 480, case.SITES, case.NMOS_BOTTOM, case.PMOS_TOP,
                          columns, merged, contacted, fingers,
                          {"stage_columns": case.STAGE_COLUMNS, "routing": "whole"})
    stages = [Stage(name, [fingers[columns[k][kind]["finger"]].device
                           for k in range(first, last + 1) for kind in ("p", "n")])
              for name, (first, last) in case.STAGE_COLUMNS.items()]
    return cell, placement, stages


def test_lane_counts_pass_hdffg_and_fail_the_34_device_slave(tmp_path):
    from assuredgates import rules
    from assuredgates.place.stages import LANES, lane_counts, place_stages
    cell = hdffg()
    placement = place_stages(cell, template.tech(), rules.read_rules(ROOT / "hard.yaml"),
                             ROOT / "cells" / "hdffg.yaml")
    assert max(len(nets) for nets in lane_counts(placement, {}, cell)) <= LANES

    # The slave's second split column, S4, holds the heads of ckb and cks
    # with s and sb passing: one net over the cap.
    cell, placement, _ = hdffor34(tmp_path)
    counts = lane_counts(placement, {}, cell)
    over = [k for k, nets in enumerate(counts) if len(nets) > LANES]
    first, last = placement.stats["stage_columns"]["slave"]
    assert counts[13] == ["ckb", "cks", "s", "sb"]
    assert 13 in over and first <= 13 <= last


def passing_on_metal2(tmp_path, end):
    """pass2 with n2 offered horizontal Metal2 from 0 to end um."""
    cell, stages = passing_cell(tmp_path, "TWO")
    stages.write_text(stages.read_text() + (
        "horizontal_metal2:\n"
        "  - rows_um: [1.68]\n"
        f"    from_um: 0.0\n"
        f"    to_um: {end}\n"
        "    nets: [n2]\n"
        "    reason: a test\n"))
    return cell, stages


def test_a_net_on_metal2_over_a_whole_stage_takes_no_lane(tmp_path):
    from assuredgates import rules
    from assuredgates.place.stages import place_stages
    cell, stages = passing_on_metal2(tmp_path, 20.0)
    placement = place_stages(cell, template.tech(), rules.read_rules(ROOT / "hard.yaml"), stages)
    assert placement.stats["metal2_over"] == {"middle": ["n2"]}


def test_a_net_on_metal2_over_part_of_a_stage_is_refused(tmp_path):
    from assuredgates import rules
    from assuredgates.place.stages import place_stages
    cell, stages = passing_on_metal2(tmp_path, 1.0)
    with pytest.raises(PlaceError, match=r"stage middle: n2 passes over it on horizontal Metal2, "
                                         r"but no span of pass2.yaml offers it over the stage's "
                                         r"whole gate range, x \d+\.\d+ to \d+\.\d+ um"):
        place_stages(cell, template.tech(), rules.read_rules(ROOT / "hard.yaml"), stages)


def most_over_a_pin(placement, sides, pin):
    """Most nets that pass over a gate column of pin, as the model counts."""
    slots, columns = {}, []
    for k, column in enumerate(placement.columns):
        for kind in ("n", "p"):
            if column[kind] is not None:
                finger = placement.fingers[column[kind]["finger"]]
                if finger.gate == pin:
                    columns.append(k)
                for net in (finger.drain, finger.gate, finger.source):
                    slots.setdefault(net, []).append(k)
    counts = []
    for k in columns:
        count = 0
        for net, places in slots.items():
            if net in ("VDD", "VSS", pin) or net.startswith(("n1", "p1")):
                continue
            low = -1 if "left" in sides.get(net, ()) else min(places)
            high = len(placement.columns) if "right" in sides.get(net, ()) else max(places)
            count += low < k < high
        counts.append(count)
    return max(counts)


@pytest.mark.parametrize("spare", [0, -1])
def test_pin_lanes_cap_the_nets_over_a_pin_column(tmp_path, spare):
    from assuredgates import rules
    from assuredgates.place.model import place
    cell, hard = clocked_inverter(tmp_path), rules.read_rules(ROOT / "hard.yaml")
    sides = {"y": {"right"}, "ck": {"left", "right"}, "ckb": {"left", "right"}}
    free = place(cell, template.tech(), hard, rows=ROWS, split=True, sides=sides, lanes=9)
    limit = most_over_a_pin(free, sides, "a") + spare
    try:
        capped = place(cell, template.tech(), hard, rows=ROWS, split=True, sides=sides, lanes=9,
                       pins=["a"], pin_lanes=limit)
    except PlaceError as error:
        assert spare < 0 and "9 Metal1 lanes" in str(error)
        return
    assert most_over_a_pin(capped, sides, "a") <= limit


# ---- nets over a pin's stage ---------------------------------------------

def passing_cell(tmp_path, name):
    import sys
    sys.path.insert(0, str(ROOT / "tests" / "cases"))
    import passing_nets as case
    text = getattr(case, name)
    cell_name = "pass2" if name == "TWO" else "pass3"
    spice = tmp_path / f"{cell_name}.spice"
    spice.write_text(text)
    cell = netlist.read_cell(spice, cell_name)
    left = [d.name for d in cell.devices if "_L" in d.name]
    right = [d.name for d in cell.devices if "_R" in d.name]
    stages = tmp_path / f"{cell_name}.yaml"
    stages.write_text(case.STAGES.format(left=", ".join(left), right=", ".join(right)))
    return cell, stages


@pytest.mark.parametrize("name, over", [("TWO", 2), ("THREE", 3)])
def test_lanes_count_the_nets_passing_over_a_stage(tmp_path, name, over):
    from assuredgates import rules
    from assuredgates.place.stages import LANES, place_stages
    cell, stages = passing_cell(tmp_path, name)
    listed, _, _ = read_stages(stages, cell)
    assert len(passing(cell, listed, 1)) == over
    hard = rules.read_rules(ROOT / "hard.yaml")

    # under the cap the stage places; three nets fill the stage's lanes
    if over < LANES:
        assert place_stages(cell, template.tech(), hard, stages).sites > 0
        return
    with pytest.raises(PlaceError, match=r"n1, n2, n4 pass over it, and only 3 Metal1 lanes"):
        place_stages(cell, template.tech(), hard, stages)
