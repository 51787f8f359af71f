* ------------------------------------------------------------------------
* hdffg_direct_clock.spice   hdffg study with latches on CLK and A
* ------------------------------------------------------------------------
* Not a cell: the latches that meet the flop targets before layout, kept
* for the cells datasheet, Section 12.4. The master's input NMOS and
* keeper PMOS and the slave's input PMOS and keeper NMOS take CLK and A
* themselves, so only ckb = !(CLK*A) comes from a gate and no ck exists.
* Its stages place only with five Metal1 lanes, one more than the channel
* holds. Storage nodes: m = D and mb in the master, s = !D and sb in the
* slave, as in hdffg.

.subckt hdffg Q CLK D A VDD VSS
XMN_G0  ckb   CLK  ng1   VSS  sg13_lv_nmos  w=0.42u  l=0.13u  ng=1  m=1
XMN_G1  ng1   A    VSS   VSS  sg13_lv_nmos  w=0.42u  l=0.13u  ng=1  m=1
XMP_G0  ckb   CLK  VDD   VDD  sg13_lv_pmos  w=0.63u  l=0.13u  ng=1  m=1
XMP_G1  ckb   A    VDD   VDD  sg13_lv_pmos  w=0.63u  l=0.13u  ng=1  m=1
XMN_I0  di    D    VSS   VSS  sg13_lv_nmos  w=0.42u  l=0.13u  ng=1  m=1
XMP_I0  di    D    VDD   VDD  sg13_lv_pmos  w=0.42u  l=0.13u  ng=1  m=1
XMN_M0  nm1   di   VSS   VSS  sg13_lv_nmos  w=0.42u  l=0.13u  ng=1  m=1
XMN_M1  m     CLK  nm3   VSS  sg13_lv_nmos  w=0.42u  l=0.13u  ng=1  m=1
XMN_M5  nm3   A    nm1   VSS  sg13_lv_nmos  w=0.42u  l=0.13u  ng=1  m=1
XMP_M0  pm1   di   VDD   VDD  sg13_lv_pmos  w=0.42u  l=0.13u  ng=1  m=1
XMP_M1  m     ckb  pm1   VDD  sg13_lv_pmos  w=0.42u  l=0.13u  ng=1  m=1
XMN_M2  mb    m    VSS   VSS  sg13_lv_nmos  w=0.42u  l=0.13u  ng=1  m=1
XMP_M2  mb    m    VDD   VDD  sg13_lv_pmos  w=0.42u  l=0.13u  ng=1  m=1
XMN_M3  nm2   mb   VSS   VSS  sg13_lv_nmos  w=0.42u  l=0.13u  ng=1  m=1
XMN_M4  m     ckb  nm2   VSS  sg13_lv_nmos  w=0.42u  l=0.13u  ng=1  m=1
XMP_M3  pm2   mb   VDD   VDD  sg13_lv_pmos  w=0.42u  l=0.13u  ng=1  m=1
XMP_M4  m     CLK  pm2   VDD  sg13_lv_pmos  w=0.42u  l=0.13u  ng=1  m=1
XMP_M5  m     A    pm2   VDD  sg13_lv_pmos  w=0.42u  l=0.13u  ng=1  m=1
XMN_S0  ns1   m    VSS   VSS  sg13_lv_nmos  w=1.06u  l=0.13u  ng=1  m=1
XMN_S1  s     ckb  ns1   VSS  sg13_lv_nmos  w=1.06u  l=0.13u  ng=1  m=1
XMP_S0  ps1   m    VDD   VDD  sg13_lv_pmos  w=0.84u  l=0.13u  ng=1  m=1
XMP_S1  s     CLK  ps1   VDD  sg13_lv_pmos  w=0.84u  l=0.13u  ng=1  m=1
XMP_S5  s     A    ps1   VDD  sg13_lv_pmos  w=0.42u  l=0.13u  ng=1  m=1
XMN_S2  sb    s    VSS   VSS  sg13_lv_nmos  w=0.42u  l=0.13u  ng=1  m=1
XMP_S2  sb    s    VDD   VDD  sg13_lv_pmos  w=0.42u  l=0.13u  ng=1  m=1
XMN_S3  ns2   sb   VSS   VSS  sg13_lv_nmos  w=0.42u  l=0.13u  ng=1  m=1
XMN_S6  ns3   A    ns2   VSS  sg13_lv_nmos  w=0.42u  l=0.13u  ng=1  m=1
XMN_S4  s     CLK  ns3   VSS  sg13_lv_nmos  w=0.42u  l=0.13u  ng=1  m=1
XMP_S3  ps2   sb   VDD   VDD  sg13_lv_pmos  w=0.42u  l=0.13u  ng=1  m=1
XMP_S4  s     ckb  ps2   VDD  sg13_lv_pmos  w=0.42u  l=0.13u  ng=1  m=1
XMN_Q0  Q     s    VSS   VSS  sg13_lv_nmos  w=0.74u  l=0.13u  ng=1  m=1
XMP_Q0  Q     s    VDD   VDD  sg13_lv_pmos  w=1.07u  l=0.13u  ng=1  m=1
.ends hdffg
