* ------------------------------------------------------------------------
* hdffor.spice   hardened trailing-edge flop, clock active for D + Q
* ------------------------------------------------------------------------
* Q takes D at the falling edge of CLK. The clock runs only while D or Q
* is high: one OAI gate forms ckb = !(CLK*(D + sb)), with the slave node
* sb for Q, as the ffor structure of the gated flip-flop paper, Section
* III-A. One inverter makes ck from ckb, and both clock the latches
* exactly where they clock hdffg's. Latches that inverted ckb for
* themselves left the slave no routing (the cells datasheet, Section 11).
* The latches are hdffg's: an input inverter on D, the slave read from
* m, and Q from s (the cells datasheet, Section 12).
* Storage nodes: m and mb in the master, s and sb in the slave.

.subckt hdffor Q CLK D VDD VSS

* ---- clock gate: ckb = !(CLK*(D + sb)), ck = !ckb ----------------------
* ckb rises through XMP_G0 at the trailing edge; the series pair only
* holds ckb high while D and Q are low.
XMN_G0  ckb   CLK  ng1   VSS  sg13_lv_nmos  w=0.42u  l=0.13u  ng=1  m=1
XMN_G1  ng1   D    VSS   VSS  sg13_lv_nmos  w=0.42u  l=0.13u  ng=1  m=1
XMN_G3  ng1   sb   VSS   VSS  sg13_lv_nmos  w=0.42u  l=0.13u  ng=1  m=1
XMP_G0  ckb   CLK  VDD   VDD  sg13_lv_pmos  w=1.07u  l=0.13u  ng=1  m=1
XMP_G1  pg1   D    VDD   VDD  sg13_lv_pmos  w=0.63u  l=0.13u  ng=1  m=1
XMP_G3  ckb   sb   pg1   VDD  sg13_lv_pmos  w=0.63u  l=0.13u  ng=1  m=1
XMN_G2  ck    ckb  VSS   VSS  sg13_lv_nmos  w=0.74u  l=0.13u  ng=1  m=1
XMP_G2  ck    ckb  VDD   VDD  sg13_lv_pmos  w=0.74u  l=0.13u  ng=1  m=1

* ---- input: di = !D --------------------------------------------------------
XMN_I0  di    D    VSS   VSS  sg13_lv_nmos  w=0.42u  l=0.13u  ng=1  m=1
XMP_I0  di    D    VDD   VDD  sg13_lv_pmos  w=0.42u  l=0.13u  ng=1  m=1

* ---- master: open while ck is high, m = D ----------------------------------
XMN_M0  nm1   di   VSS   VSS  sg13_lv_nmos  w=0.42u  l=0.13u  ng=1  m=1
XMN_M1  m     ck   nm1   VSS  sg13_lv_nmos  w=0.42u  l=0.13u  ng=1  m=1
XMP_M0  pm1   di   VDD   VDD  sg13_lv_pmos  w=0.42u  l=0.13u  ng=1  m=1
XMP_M1  m     ckb  pm1   VDD  sg13_lv_pmos  w=0.42u  l=0.13u  ng=1  m=1
XMN_M2  mb    m    VSS   VSS  sg13_lv_nmos  w=0.42u  l=0.13u  ng=1  m=1
XMP_M2  mb    m    VDD   VDD  sg13_lv_pmos  w=0.42u  l=0.13u  ng=1  m=1
XMN_M3  nm2   mb   VSS   VSS  sg13_lv_nmos  w=0.42u  l=0.13u  ng=1  m=1
XMN_M4  m     ckb  nm2   VSS  sg13_lv_nmos  w=0.42u  l=0.13u  ng=1  m=1
XMP_M3  pm2   mb   VDD   VDD  sg13_lv_pmos  w=0.42u  l=0.13u  ng=1  m=1
XMP_M4  m     ck   pm2   VDD  sg13_lv_pmos  w=0.42u  l=0.13u  ng=1  m=1

* ---- slave: open while ck is low, s = !D -----------------------------------
XMN_S0  ns1   m    VSS   VSS  sg13_lv_nmos  w=0.42u  l=0.13u  ng=1  m=1
XMN_S1  s     ckb  ns1   VSS  sg13_lv_nmos  w=0.42u  l=0.13u  ng=1  m=1
XMP_S0  ps1   m    VDD   VDD  sg13_lv_pmos  w=0.84u  l=0.13u  ng=1  m=1
XMP_S1  s     ck   ps1   VDD  sg13_lv_pmos  w=0.84u  l=0.13u  ng=1  m=1
XMN_S2  sb    s    VSS   VSS  sg13_lv_nmos  w=0.42u  l=0.13u  ng=1  m=1
XMP_S2  sb    s    VDD   VDD  sg13_lv_pmos  w=0.42u  l=0.13u  ng=1  m=1
XMN_S3  ns2   sb   VSS   VSS  sg13_lv_nmos  w=0.42u  l=0.13u  ng=1  m=1
XMN_S4  s     ck   ns2   VSS  sg13_lv_nmos  w=0.42u  l=0.13u  ng=1  m=1
XMP_S3  ps2   sb   VDD   VDD  sg13_lv_pmos  w=0.42u  l=0.13u  ng=1  m=1
XMP_S4  s     ckb  ps2   VDD  sg13_lv_pmos  w=0.42u  l=0.13u  ng=1  m=1

* ---- output: Q = !s --------------------------------------------------------
XMN_Q0  Q     s    VSS   VSS  sg13_lv_nmos  w=0.74u  l=0.13u  ng=1  m=1
XMP_Q0  Q     s    VDD   VDD  sg13_lv_pmos  w=1.07u  l=0.13u  ng=1  m=1

.ends hdffor
