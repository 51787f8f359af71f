* ------------------------------------------------------------------------
* hdffg.spice   hardened trailing-edge flop, clock gated by CLK*A
* ------------------------------------------------------------------------
* Q takes D at the falling edge of CLK while A is high, and holds while
* A is low. Clocked inverters join input, master and slave: no device
* has two storage nodes on its diffusion (review finding R5).
* Storage nodes: m and mb in the master, s and sb in the slave.
*
* The clock gate is sized for the trailing edge, which sets clock to Q:
* ckb rises through XMP_G0 at the PMOS limit, while the NAND's other
* devices stay at 0.42 um to save clock energy (the cells datasheet,
* Section 12).

.subckt hdffg Q CLK D A VDD VSS

* ---- clock gate: ckb = !(CLK*A), ck = !ckb ------------------------------
XMN_G0  ckb   CLK  ng1   VSS  sg13_lv_nmos  w=0.42u  l=0.13u  ng=1  m=1
XMN_G1  ng1   A    VSS   VSS  sg13_lv_nmos  w=0.42u  l=0.13u  ng=1  m=1
XMP_G0  ckb   CLK  VDD   VDD  sg13_lv_pmos  w=1.07u  l=0.13u  ng=1  m=1
XMP_G1  ckb   A    VDD   VDD  sg13_lv_pmos  w=0.42u  l=0.13u  ng=1  m=1
XMN_G2  ck    ckb  VSS   VSS  sg13_lv_nmos  w=0.74u  l=0.13u  ng=1  m=1
XMP_G2  ck    ckb  VDD   VDD  sg13_lv_pmos  w=0.74u  l=0.13u  ng=1  m=1

* ---- input: di = !D --------------------------------------------------------
* Delay D by one gate, so that the master has closed before a late D
* reaches it: the hold is met on the data side.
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
* The input PMOS pair is twice the inner size, since s rises through it
* and drives Q's inverter directly.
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

.ends hdffg
