* ------------------------------------------------------------------------
* hdffg.spice   hardened trailing-edge flop, clock gated by CLK*A
* ------------------------------------------------------------------------
* Q takes D at the falling edge of CLK while A is high, and holds while
* A is low. Clocked inverters join input, master and slave: no device
* has two storage nodes on its diffusion (review finding R5).
* Storage nodes: m and mb in the master, s and sb in the slave.

.subckt hdffg Q CLK D A VDD VSS

* ---- clock gate: ckb = !(CLK*A), ck = !ckb ------------------------------
XMN_G0  ckb   CLK  ng1   VSS  sg13_lv_nmos  w=0.74u  l=0.13u  ng=1  m=1
XMN_G1  ng1   A    VSS   VSS  sg13_lv_nmos  w=0.74u  l=0.13u  ng=1  m=1
XMP_G0  ckb   CLK  VDD   VDD  sg13_lv_pmos  w=0.74u  l=0.13u  ng=1  m=1
XMP_G1  ckb   A    VDD   VDD  sg13_lv_pmos  w=0.74u  l=0.13u  ng=1  m=1
XMN_G2  ck    ckb  VSS   VSS  sg13_lv_nmos  w=0.74u  l=0.13u  ng=1  m=1
XMP_G2  ck    ckb  VDD   VDD  sg13_lv_pmos  w=1.07u  l=0.13u  ng=1  m=1

* ---- master: open while ck is high --------------------------------------
XMN_M0  nm1   D    VSS   VSS  sg13_lv_nmos  w=0.42u  l=0.13u  ng=1  m=1
XMN_M1  m     ck   nm1   VSS  sg13_lv_nmos  w=0.42u  l=0.13u  ng=1  m=1
XMP_M0  pm1   D    VDD   VDD  sg13_lv_pmos  w=0.42u  l=0.13u  ng=1  m=1
XMP_M1  m     ckb  pm1   VDD  sg13_lv_pmos  w=0.42u  l=0.13u  ng=1  m=1
XMN_M2  mb    m    VSS   VSS  sg13_lv_nmos  w=0.42u  l=0.13u  ng=1  m=1
XMP_M2  mb    m    VDD   VDD  sg13_lv_pmos  w=0.42u  l=0.13u  ng=1  m=1
XMN_M3  nm2   mb   VSS   VSS  sg13_lv_nmos  w=0.42u  l=0.13u  ng=1  m=1
XMN_M4  m     ckb  nm2   VSS  sg13_lv_nmos  w=0.42u  l=0.13u  ng=1  m=1
XMP_M3  pm2   mb   VDD   VDD  sg13_lv_pmos  w=0.42u  l=0.13u  ng=1  m=1
XMP_M4  m     ck   pm2   VDD  sg13_lv_pmos  w=0.42u  l=0.13u  ng=1  m=1

* ---- slave: open while ck is low ----------------------------------------
XMN_S0  ns1   m    VSS   VSS  sg13_lv_nmos  w=0.42u  l=0.13u  ng=1  m=1
XMN_S1  s     ckb  ns1   VSS  sg13_lv_nmos  w=0.42u  l=0.13u  ng=1  m=1
XMP_S0  ps1   m    VDD   VDD  sg13_lv_pmos  w=0.42u  l=0.13u  ng=1  m=1
XMP_S1  s     ck   ps1   VDD  sg13_lv_pmos  w=0.42u  l=0.13u  ng=1  m=1
XMN_S2  sb    s    VSS   VSS  sg13_lv_nmos  w=0.42u  l=0.13u  ng=1  m=1
XMP_S2  sb    s    VDD   VDD  sg13_lv_pmos  w=0.63u  l=0.13u  ng=1  m=1
XMN_S3  ns2   sb   VSS   VSS  sg13_lv_nmos  w=0.42u  l=0.13u  ng=1  m=1
XMN_S4  s     ck   ns2   VSS  sg13_lv_nmos  w=0.42u  l=0.13u  ng=1  m=1
XMP_S3  ps2   sb   VDD   VDD  sg13_lv_pmos  w=0.42u  l=0.13u  ng=1  m=1
XMP_S4  s     ckb  ps2   VDD  sg13_lv_pmos  w=0.42u  l=0.13u  ng=1  m=1

* ---- output: Q = !sb ----------------------------------------------------
XMN_Q0  Q     sb   VSS   VSS  sg13_lv_nmos  w=0.74u  l=0.13u  ng=1  m=1
XMP_Q0  Q     sb   VDD   VDD  sg13_lv_pmos  w=1.07u  l=0.13u  ng=1  m=1

.ends hdffg
