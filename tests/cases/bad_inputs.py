# ------------------------------------------------------------------------
# bad_inputs.py   broken schematics and rule files for the tests
# ------------------------------------------------------------------------

GOOD_RULES = """\
tap_distance_um:     1.40
storage_spacing_um:  1.50
np_spacing_um:       1.00
straight_gates:      true
storage_nodes: {}
"""

# n-p spacing that can't fit between the taps of a 3.78 um row
UNPLACEABLE_RULES = GOOD_RULES.replace("np_spacing_um:       1.00", "np_spacing_um:       2.50")

GARBLED_RULES = "tap_distance_um: [1.40\nnp_spacing_um: 1.0\n"

UNKNOWN_KEY_RULES = GOOD_RULES + "enclosed_gates: true\n"

GARBLED_SCHEMATIC = """\
.subckt hai22_1 Y A1 A2 B1 B2 VDD VSS
XMN0  Y  A1  net2  VSS  sg13_lv_nmos  w=0.74u  l=
.ends hai22_1
"""

UNKNOWN_DEVICE = """\
.subckt hai22_1 Y A1 A2 B1 B2 VDD VSS
XMN0  Y  A1  net2  VSS  nokit_nmos  w=0.74u  l=0.13u
.ends hai22_1
"""


def project(tmp_path, rules=GOOD_RULES, schematics=None):
    """A project tree with the given rule file and schematics."""
    (tmp_path / "cells").mkdir()
    for name, text in (schematics or {}).items():
        (tmp_path / "cells" / f"{name}.spice").write_text(text)
    (tmp_path / "hard.yaml").write_text(rules)
    return tmp_path
