# ------------------------------------------------------------------------
# passing_nets.py   three-stage cells with nets over a pin's stage
# ------------------------------------------------------------------------
# The left stage makes nets that only the right stage reads, so they pass
# over the middle stage, which holds input pin A's gate. TWO has two such
# nets, one under the lane cap, and THREE three, which fill it.

TWO = """\
* two nets, n1 and n2, pass over the stage of pin A
.subckt pass2 Y A B VDD VSS
XMN_L1  n1  B   VSS  VSS  sg13_lv_nmos  w=0.42u  l=0.13u  ng=1  m=1
XMP_L1  n1  B   VDD  VDD  sg13_lv_pmos  w=0.42u  l=0.13u  ng=1  m=1
XMN_L2  n2  n1  VSS  VSS  sg13_lv_nmos  w=0.42u  l=0.13u  ng=1  m=1
XMP_L2  n2  n1  VDD  VDD  sg13_lv_pmos  w=0.42u  l=0.13u  ng=1  m=1
XMN_M1  n3  A   VSS  VSS  sg13_lv_nmos  w=0.42u  l=0.13u  ng=1  m=1
XMP_M1  n3  A   VDD  VDD  sg13_lv_pmos  w=0.42u  l=0.13u  ng=1  m=1
XMN_R1  Y   n1  r1   VSS  sg13_lv_nmos  w=0.42u  l=0.13u  ng=1  m=1
XMN_R2  r1  n2  r2   VSS  sg13_lv_nmos  w=0.42u  l=0.13u  ng=1  m=1
XMN_R3  r2  n3  VSS  VSS  sg13_lv_nmos  w=0.42u  l=0.13u  ng=1  m=1
XMP_R1  Y   n1  VDD  VDD  sg13_lv_pmos  w=0.42u  l=0.13u  ng=1  m=1
XMP_R2  Y   n2  VDD  VDD  sg13_lv_pmos  w=0.42u  l=0.13u  ng=1  m=1
XMP_R3  Y   n3  VDD  VDD  sg13_lv_pmos  w=0.42u  l=0.13u  ng=1  m=1
.ends pass2
"""

THREE = """\
* three nets, n1, n2 and n4, pass over the stage of pin A
.subckt pass3 Y A B VDD VSS
XMN_L1  n1  B   VSS  VSS  sg13_lv_nmos  w=0.42u  l=0.13u  ng=1  m=1
XMP_L1  n1  B   VDD  VDD  sg13_lv_pmos  w=0.42u  l=0.13u  ng=1  m=1
XMN_L2  n2  n1  VSS  VSS  sg13_lv_nmos  w=0.42u  l=0.13u  ng=1  m=1
XMP_L2  n2  n1  VDD  VDD  sg13_lv_pmos  w=0.42u  l=0.13u  ng=1  m=1
XMN_L3  n4  n2  VSS  VSS  sg13_lv_nmos  w=0.42u  l=0.13u  ng=1  m=1
XMP_L3  n4  n2  VDD  VDD  sg13_lv_pmos  w=0.42u  l=0.13u  ng=1  m=1
XMN_M1  n3  A   VSS  VSS  sg13_lv_nmos  w=0.42u  l=0.13u  ng=1  m=1
XMP_M1  n3  A   VDD  VDD  sg13_lv_pmos  w=0.42u  l=0.13u  ng=1  m=1
XMN_R1  Y   n1  r1   VSS  sg13_lv_nmos  w=0.42u  l=0.13u  ng=1  m=1
XMN_R2  r1  n2  r2   VSS  sg13_lv_nmos  w=0.42u  l=0.13u  ng=1  m=1
XMN_R3  r2  n3  r3   VSS  sg13_lv_nmos  w=0.42u  l=0.13u  ng=1  m=1
XMN_R4  r3  n4  VSS  VSS  sg13_lv_nmos  w=0.42u  l=0.13u  ng=1  m=1
XMP_R1  Y   n1  VDD  VDD  sg13_lv_pmos  w=0.42u  l=0.13u  ng=1  m=1
XMP_R2  Y   n2  VDD  VDD  sg13_lv_pmos  w=0.42u  l=0.13u  ng=1  m=1
XMP_R3  Y   n3  VDD  VDD  sg13_lv_pmos  w=0.42u  l=0.13u  ng=1  m=1
XMP_R4  Y   n4  VDD  VDD  sg13_lv_pmos  w=0.42u  l=0.13u  ng=1  m=1
.ends pass3
"""

STAGES = """\
stages:
  - name: left
    devices: [{left}]
  - name: middle
    devices: [XMN_M1, XMP_M1]
  - name: right
    devices: [{right}]
routing: whole
"""
