* ------------------------------------------------------------------------
* hai22_1.spice   hardened AND-OR-invert, two pairs
* ------------------------------------------------------------------------
* Y = !(A1*A2 + B1*B2)
* PMOS at 1.07 um, the widest that the tap rule and pSD.i leave unfolded.

.subckt hai22_1 Y A1 A2 B1 B2 VDD VSS

* ---- pull-down: two series pairs ----------------------------------------
XMN0  Y     A1  net2  VSS  sg13_lv_nmos  w=0.74u  l=0.13u  ng=1  m=1
XMN1  net2  A2  VSS   VSS  sg13_lv_nmos  w=0.74u  l=0.13u  ng=1  m=1
XMN2  Y     B2  net1  VSS  sg13_lv_nmos  w=0.74u  l=0.13u  ng=1  m=1
XMN3  net1  B1  VSS   VSS  sg13_lv_nmos  w=0.74u  l=0.13u  ng=1  m=1

* ---- pull-up: two parallel pairs in series ------------------------------
XMP0  net3  A1  VDD   VDD  sg13_lv_pmos  w=1.07u  l=0.13u  ng=1  m=1
XMP1  net3  A2  VDD   VDD  sg13_lv_pmos  w=1.07u  l=0.13u  ng=1  m=1
XMP2  Y     B1  net3  VDD  sg13_lv_pmos  w=1.07u  l=0.13u  ng=1  m=1
XMP3  Y     B2  net3  VDD  sg13_lv_pmos  w=1.07u  l=0.13u  ng=1  m=1

.ends hai22_1
