* ------------------------------------------------------------------------
* hnor4_1.spice   hardened four-input NOR
* ------------------------------------------------------------------------
* Y = !(A + B + C + D)
* PMOS at 1.07 um, the widest that the tap rule and pSD.i leave unfolded.

.subckt hnor4_1 Y A B C D VDD VSS

* ---- pull-down: four in parallel ----------------------------------------
XMN0  Y     A  VSS   VSS  sg13_lv_nmos  w=0.74u  l=0.13u  ng=1  m=1
XMN1  Y     B  VSS   VSS  sg13_lv_nmos  w=0.74u  l=0.13u  ng=1  m=1
XMN2  Y     C  VSS   VSS  sg13_lv_nmos  w=0.74u  l=0.13u  ng=1  m=1
XMN3  Y     D  VSS   VSS  sg13_lv_nmos  w=0.74u  l=0.13u  ng=1  m=1

* ---- pull-up: four in series --------------------------------------------
XMP0  net3  A  VDD   VDD  sg13_lv_pmos  w=1.07u  l=0.13u  ng=1  m=1
XMP1  net2  B  net3  VDD  sg13_lv_pmos  w=1.07u  l=0.13u  ng=1  m=1
XMP2  net1  C  net2  VDD  sg13_lv_pmos  w=1.07u  l=0.13u  ng=1  m=1
XMP3  Y     D  net1  VDD  sg13_lv_pmos  w=1.07u  l=0.13u  ng=1  m=1

.ends hnor4_1
