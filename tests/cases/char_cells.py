# ------------------------------------------------------------------------
# char_cells.py   small netlists and waveforms for the char tests
# ------------------------------------------------------------------------

# An inverter in the form signoff extract writes, with one wire capacitor.
INVERTER = """\
* inv, written for the char tests
.subckt inv Y A VDD VSS
X0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
X1 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
C0 Y VSS 1f
.ends
"""

# The same with a model the kit doesn't have, which ngspice refuses.
UNKNOWN_MODEL = INVERTER.replace("sg13_lv_nmos", "nokit_nmos")

FUNCTION = "!A"

# wrdata of one edge: time, v(a), v(y), i(vdd), i(vtest)
WRDATA_HEADER = " time            v(a)            v(y)            i(vdd)          i(vtest)"
