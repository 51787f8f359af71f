# ------------------------------------------------------------------------
# test_compare.py   the comparison of our gates with the kit's
# ------------------------------------------------------------------------

import json

import pytest

from assuredgates.char import compare
from assuredgates.char.run import CharError


def result(delays, pin="A"):
    """A characterisation whose delay tables hold the given rows."""
    return {"arcs": [{"pin": pin, "cell_rise": delays, "cell_fall": delays}]}


@pytest.mark.parametrize("ours", [[[1.2, 1.0]], [[1.0, 1.2]]])
def test_worst_ratio_in_both_orders(ours):
    worst, mean = compare.delay_ratios(result(ours), result([[1.0, 1.0]]))
    assert worst == pytest.approx(1.2)
    assert mean == pytest.approx(1.1)


def test_missing_characterisation_fails(tmp_path):
    with pytest.raises(CharError, match="no characterisation of hnor4_1 at typ"):
        compare.characterised(tmp_path, "hnor4_1", "typ")


def test_garbled_characterisation_fails(tmp_path):
    (tmp_path / "hnor4_1_typ.json").write_text("{not json")
    with pytest.raises(CharError, match="no characterisation"):
        compare.characterised(tmp_path, "hnor4_1", "typ")


def test_kit_slowest_conditional_table_in_both_orders(monkeypatch, tmp_path):
    def library(first, second):
        groups = "".join(f"""
      timing () {{
        related_pin : "A";
        cell_rise (t) {{ index_1 ("1, 2"); index_2 ("1, 2"); values ("{row}", "1, 1"); }}
      }}""" for row in (first, second))
        return f"""library (nokit) {{
  cell (peer) {{
    pin (Y) {{ direction : output; function : "!A";{groups}
    }}
    pin (A) {{ direction : input; rise_capacitance : 0.001; fall_capacitance : 0.002; }}
    leakage_power () {{ value : 3; }}
  }}
}}"""
    path = tmp_path / "nokit.lib"
    monkeypatch.setattr(compare, "kit_path", lambda relative: path)
    for first, second in (("5, 1", "2, 3"), ("2, 3", "5, 1")):
        path.write_text(library(first, second))
        found = compare.kit_liberty("typ", ["peer"])["peer"]
        assert found["arcs"][0]["cell_rise"][0] == [5.0, 3.0]
        assert found["inputs"]["A"]["fall_capacitance"] == 0.002


def test_kit_cell_missing_fails(monkeypatch, tmp_path):
    path = tmp_path / "nokit.lib"
    path.write_text("library (nokit) { }\n")
    monkeypatch.setattr(compare, "kit_path", lambda relative: path)
    with pytest.raises(CharError, match="peer not in"):
        compare.kit_liberty("typ", ["peer"])
