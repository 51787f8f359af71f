# ------------------------------------------------------------------------
# extracted_netlists.py   netlists as signoff extract writes them
# ------------------------------------------------------------------------
# The plain case follows the form of build/signoff/*/netlists/*.spice:
# Magic's X lines with sg13_lv models, coupling capacitors, a comment.

PLAIN = """\
* case, extracted by Magic
.subckt case Y A VDD VSS
X0 Y A VSS VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.47u l=0.13u pre_layout=0
X1 Y A VDD VDD sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=0.9u
+ l=0.13u pre_layout=0
Cw0 A Y 1.2e-16
.ends
"""

OTHER = PLAIN.replace("case", "other")

UNKNOWN_LINE = PLAIN.replace("Cw0 A Y 1.2e-16", "Lw0 A Y 1n")

UNKNOWN_MODEL = PLAIN.replace("sg13_lv_nmos", "nokit_nmos")

NO_WIDTH = PLAIN.replace(" w=0.47u", "")

NO_ENDS = PLAIN.replace(".ends\n", "")

NO_SUBCIRCUIT = "* nothing here\n"

# The storage case of hard_layouts.py: three NMOS and one PMOS.
STORAGE = """\
* case, extracted by Magic
.subckt case t m s y1 x y2 VSS VDD
X0 t g1 y1 VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.6u l=0.13u
X1 m g2 x VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.6u l=0.13u
X2 s g3 y2 VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.6u l=0.13u
X3 a g4 b VDD sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=0.9u l=0.13u
.ends
"""
