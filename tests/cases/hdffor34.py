# ------------------------------------------------------------------------
# hdffor34.py   the 34-device hdffor and its placement at 0f12800
# ------------------------------------------------------------------------
# Each latch made its own clock from ckb. Placed by the stage model of
# 0f12800 in the order clock gate, master, slave; its routing was proved
# infeasible with its slave's nets alone (the cells datasheet, Section 11).
# Written from place_stages at that commit; columns give x in nm, the
# finger in each row and its flip.

SCHEMATIC = """\
* ------------------------------------------------------------------------
* hdffor.spice   hardened trailing-edge flop, clock active for D + Q
* ------------------------------------------------------------------------
* Q takes D at the falling edge of CLK. The clock runs only while D or Q
* is high: one OAI gate forms ckb = !(CLK*(D + sb)), with the slave node
* sb for Q, as the ffor structure of the gated flip-flop paper, Section
* III-A. Each latch inverts ckb for itself, so that only ckb, not ck as
* well, passes between the stages (the cells datasheet, Section 11).
* The latches are hdffg's: an input inverter on D, the slave read from
* m, and Q from s (the cells datasheet, Section 12).
* Storage nodes: m and mb in the master, s and sb in the slave.

.subckt hdffor Q CLK D VDD VSS

* ---- clock gate: ckb = !(CLK*(D + sb)) ----------------------------------
* ckb rises through XMP_G0 at the trailing edge; the series pair only
* holds ckb high while D and Q are low.
XMN_G0  ckb   CLK  ng1   VSS  sg13_lv_nmos  w=0.42u  l=0.13u  ng=1  m=1
XMN_G1  ng1   D    VSS   VSS  sg13_lv_nmos  w=0.42u  l=0.13u  ng=1  m=1
XMN_G3  ng1   sb   VSS   VSS  sg13_lv_nmos  w=0.42u  l=0.13u  ng=1  m=1
XMP_G0  ckb   CLK  VDD   VDD  sg13_lv_pmos  w=1.07u  l=0.13u  ng=1  m=1
XMP_G1  pg1   D    VDD   VDD  sg13_lv_pmos  w=0.63u  l=0.13u  ng=1  m=1
XMP_G3  ckb   sb   pg1   VDD  sg13_lv_pmos  w=0.63u  l=0.13u  ng=1  m=1

* ---- input: di = !D --------------------------------------------------------
XMN_I0  di    D    VSS   VSS  sg13_lv_nmos  w=0.42u  l=0.13u  ng=1  m=1
XMP_I0  di    D    VDD   VDD  sg13_lv_pmos  w=0.42u  l=0.13u  ng=1  m=1

* ---- master: open while ckm is high, m = D ---------------------------------
XMN_M0  nm1   di   VSS   VSS  sg13_lv_nmos  w=0.42u  l=0.13u  ng=1  m=1
XMN_M1  m     ckm  nm1   VSS  sg13_lv_nmos  w=0.42u  l=0.13u  ng=1  m=1
XMP_M0  pm1   di   VDD   VDD  sg13_lv_pmos  w=0.42u  l=0.13u  ng=1  m=1
XMP_M1  m     ckb  pm1   VDD  sg13_lv_pmos  w=0.42u  l=0.13u  ng=1  m=1
XMN_M2  mb    m    VSS   VSS  sg13_lv_nmos  w=0.42u  l=0.13u  ng=1  m=1
XMP_M2  mb    m    VDD   VDD  sg13_lv_pmos  w=0.42u  l=0.13u  ng=1  m=1
XMN_M3  nm2   mb   VSS   VSS  sg13_lv_nmos  w=0.42u  l=0.13u  ng=1  m=1
XMN_M4  m     ckb  nm2   VSS  sg13_lv_nmos  w=0.42u  l=0.13u  ng=1  m=1
XMP_M3  pm2   mb   VDD   VDD  sg13_lv_pmos  w=0.42u  l=0.13u  ng=1  m=1
XMP_M4  m     ckm  pm2   VDD  sg13_lv_pmos  w=0.42u  l=0.13u  ng=1  m=1

XMN_M5  ckm   ckb  VSS   VSS  sg13_lv_nmos  w=0.74u  l=0.13u  ng=1  m=1
XMP_M5  ckm   ckb  VDD   VDD  sg13_lv_pmos  w=0.42u  l=0.13u  ng=1  m=1

* ---- slave: open while cks is low, s = !D ----------------------------------
XMN_S0  ns1   m    VSS   VSS  sg13_lv_nmos  w=0.42u  l=0.13u  ng=1  m=1
XMN_S1  s     ckb  ns1   VSS  sg13_lv_nmos  w=0.42u  l=0.13u  ng=1  m=1
XMP_S0  ps1   m    VDD   VDD  sg13_lv_pmos  w=0.84u  l=0.13u  ng=1  m=1
XMP_S1  s     cks  ps1   VDD  sg13_lv_pmos  w=0.84u  l=0.13u  ng=1  m=1
XMN_S2  sb    s    VSS   VSS  sg13_lv_nmos  w=0.42u  l=0.13u  ng=1  m=1
XMP_S2  sb    s    VDD   VDD  sg13_lv_pmos  w=0.42u  l=0.13u  ng=1  m=1
XMN_S3  ns2   sb   VSS   VSS  sg13_lv_nmos  w=0.42u  l=0.13u  ng=1  m=1
XMN_S4  s     cks  ns2   VSS  sg13_lv_nmos  w=0.42u  l=0.13u  ng=1  m=1
XMP_S3  ps2   sb   VDD   VDD  sg13_lv_pmos  w=0.42u  l=0.13u  ng=1  m=1
XMP_S4  s     ckb  ps2   VDD  sg13_lv_pmos  w=0.42u  l=0.13u  ng=1  m=1

XMN_S5  cks   ckb  VSS   VSS  sg13_lv_nmos  w=0.74u  l=0.13u  ng=1  m=1
XMP_S5  cks   ckb  VDD   VDD  sg13_lv_pmos  w=0.42u  l=0.13u  ng=1  m=1

* ---- output: Q = !s --------------------------------------------------------
XMN_Q0  Q     s    VSS   VSS  sg13_lv_nmos  w=0.74u  l=0.13u  ng=1  m=1
XMP_Q0  Q     s    VDD   VDD  sg13_lv_pmos  w=1.07u  l=0.13u  ng=1  m=1

.ends hdffor
"""

SITES       = 23
NMOS_BOTTOM = 490
PMOS_TOP    = 3300

# (x, PMOS finger, flipped, NMOS finger, flipped)
COLUMNS = [
    (  450, 'XMP_G0',  False, 'XMN_G0',  False),
    ( 1470, 'XMP_G3',  True,  'XMN_G3',  False),
    ( 1980, 'XMP_G1',  True,  'XMN_G1',  True),
    ( 2490, 'XMP_I0',  False, 'XMN_I0',  False),
    ( 3510, 'XMP_M5',  True,  'XMN_M5',  True),
    ( 4020, 'XMP_M0',  False, 'XMN_M0',  False),
    ( 4415, 'XMP_M1',  False, 'XMN_M1',  False),
    ( 4925, 'XMP_M4',  True,  'XMN_M4',  True),
    ( 5320, 'XMP_M3',  True,  'XMN_M3',  True),
    ( 5830, 'XMP_M2',  False, 'XMN_M2',  False),
    ( 6850, 'XMP_S5',  True,  'XMN_S5',  True),
    ( 7360, 'XMP_S0',  False, 'XMN_S0',  False),
    ( 7755, 'XMP_S1',  False, 'XMN_S1',  False),
    ( 8265, 'XMP_S4',  True,  'XMN_S4',  True),
    ( 8660, 'XMP_S3',  True,  'XMN_S3',  True),
    ( 9170, 'XMP_S2',  False, 'XMN_S2',  False),
    (10190, 'XMP_Q0',  False, 'XMN_Q0',  False),
]

MERGED_N    = [0, 1, 1, 0, 1, 1, 1, 1, 1, 0, 1, 1, 1, 1, 1, 0]
MERGED_P    = [0, 1, 1, 0, 1, 1, 1, 1, 1, 0, 1, 1, 1, 1, 1, 0]
CONTACTED_N = [1, 1, 1, 1, 1, 0, 1, 0, 1, 1, 1, 0, 1, 0, 1, 1]
CONTACTED_P = [1, 0, 1, 1, 1, 0, 1, 0, 1, 1, 1, 0, 1, 0, 1, 1]

STAGE_COLUMNS = {'clock': [0, 3], 'master': [4, 9], 'slave': [10, 16]}
