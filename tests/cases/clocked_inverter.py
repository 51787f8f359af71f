# ------------------------------------------------------------------------
# clocked_inverter.py   one clocked inverter, for the split-column tests
# ------------------------------------------------------------------------

SCHEMATIC = """\
* clocked inverter: y = !a while ck is high
.subckt cinv y a ck ckb VDD VSS
XMN0  n1  a    VSS  VSS  sg13_lv_nmos  w=0.42u  l=0.13u  ng=1  m=1
XMN1  y   ck   n1   VSS  sg13_lv_nmos  w=0.42u  l=0.13u  ng=1  m=1
XMP0  p1  a    VDD  VDD  sg13_lv_pmos  w=0.42u  l=0.13u  ng=1  m=1
XMP1  y   ckb  p1   VDD  sg13_lv_pmos  w=0.42u  l=0.13u  ng=1  m=1
.ends cinv
"""
